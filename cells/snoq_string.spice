* snoq_string
.subckt snoq_string vdd vss en vpk kicktap vcmref feedback vcm presettap
* 1.58 uA from vpk, units of 25 mV (15.78 kOhm); lengths allow for the bends and heads.
* Every tap drives gates only, so no load upsets vcmref.
xpk vpk kicktap vss rppd w=0.5u l=34.72u b=1 ; 2.293 units, vpk = vcmref + 2/pi of 200 mV
xkick kicktap vcmref vss rppd w=0.5u l=42.5u b=1 ; 2.8 units, 70 mV
xcm vcmref feedback vss rppd w=0.5u l=30.05u b=7 ; 8 units, vcmref = 56/48 vref
xbottom feedback bottom vss rppd w=0.5u l=30.45u ; 1 unit
xlow bottom vss vss rppd w=0.5u l=30u b=46 ; 47 units
* Preset tap at 47/56 of the filtered vcm, 47/48 vref. Taken from the string, it jumped with a
* vref step while vctl followed the slow vcm, and the damping stepped by about 0.6 uS. Retune by
* moving units between the pair, 56 in all.
xpresettop vcm presettap vss rppd w=0.5u l=30.05u b=8 ; 9 units
xpresetlow presettap vss vss rppd w=0.5u l=30u b=46 ; 47 units
* lead across the string
xlead vpk feedback cap_cmim w=14.1u l=14.1u ; 0.3 pF
* off state, string pulled to vss
xenbp enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xenbn enb en vss vss sg13_hv_nmos w=1u l=0.5u
xoff vpk enb vss vss sg13_hv_nmos w=1u l=0.5u
* wire loads
xwvpk vpk vss cparasitic c=20f
xwkicktap kicktap vss cparasitic c=10f
xwvcmref vcmref vss cparasitic c=20f
xwfeedback feedback vss cparasitic c=10f
xwbottom bottom vss cparasitic c=10f
xwpresettap presettap vss cparasitic c=10f
.ends
