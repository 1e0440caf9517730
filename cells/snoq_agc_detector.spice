* SNOQ amplitude detector and replica
.subckt snoq_agc_detector vdd vss out_bp vcm vpk vcmref nbias pbias det rep
xdet vdd vss out_bp vcm vcm nbias pbias det snoq_agc_rectifier
* The replica runs on both signs, so the input offsets of its two cells average.
xrepp vdd vss vpk vcmref vcm nbias pbias flip snoq_agc_rectifier
xrepn vdd vss vcmref vpk vcm nbias pbias flip snoq_agc_rectifier
* flip at one half
xfd1 flip flip vdd vdd sg13_hv_pmos w=2u l=80u  ; long for matching
xfd2 flip flip vdd vdd sg13_hv_pmos w=2u l=80u
xfo rep flip vdd vdd sg13_hv_pmos w=2u l=80u
xwflip flip vss cparasitic c=10f
.ends snoq_agc_detector
