* SNOQ amplitude detector and replica
.subckt snoq_agc_detector vdd vss out_bp vcm vpk vcmref nbias pbias hold holdb det rep
* The rectifier reads out_bp against its own mean, so the DC of the output chain does not
* enter the amplitude. Against vcm, 50 mV sigma of out_bp's DC gave 169 mV at one sample.
xmeanr out_bp bpmean vss rppd w=0.5u l=48u b=19 ; 500 kOhm, 5 us with the 10 pF
xmeanc bpmean vss cap_cmim w=81.6u l=81.6u ; 10 pF, 10% ripple at 320 kHz, 0.5% on the reading
* The held kick leaves out_bp at its peak, 190 mV above its running mean. Charged there,
* the mean took 5 us to come down after release, the rectifier read that as amplitude, vctl
* fell 0.2 V below the preset and the envelope overshot by 10%. Held at vcm, the mean starts
* where out_bp will run.
xmeanholdn bpmean hold vcm vss sg13_hv_nmos w=1u l=0.5u
xmeanholdp bpmean holdb vcm vdd sg13_hv_pmos w=2u l=0.5u
xdet vdd vss out_bp bpmean vcm nbias pbias det snoq_agc_rectifier
* The replica runs on both signs, so the input offsets of its two cells average.
xrepp vdd vss vpk vcmref vcm nbias pbias flip snoq_agc_rectifier
xrepn vdd vss vcmref vpk vcm nbias pbias flip snoq_agc_rectifier
* flip at one half
xfd1 flip flip vdd vdd sg13_hv_pmos w=2u l=80u  ; long for matching
xfd2 flip flip vdd vdd sg13_hv_pmos w=2u l=80u
xfo rep flip vdd vdd sg13_hv_pmos w=2u l=80u
xwflip flip vss cparasitic c=10f
.ends snoq_agc_detector
