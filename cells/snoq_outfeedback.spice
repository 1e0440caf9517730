* snoq_outfeedback
.subckt snoq_outfeedback vss drive feedback vcm out
* gain 6.23 = 1 + 104.6k/20k
xr1 drive feedback vss rppd w=1u l=406.9u ; 104.6 kOhm
xr2 feedback vcm vss rppd w=1u l=77.58u ; 20.0 kOhm
* phase lead across the upper resistor
xcc drive feedback cap_cmim w=7u l=7u ; 74 fF, zero at 21 MHz; 0.3 pF held the closed loop to 3.7 MHz
* isolation from the electrode, pole 12.7 MHz with 12.5 pF
xiso drive out vss rppd w=4u l=15.3u ; 1 kOhm
* wire loads
xwdrive drive vss cparasitic c=10f
xwfeedback feedback vss cparasitic c=5f
.ends snoq_outfeedback
