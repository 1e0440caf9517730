* SNOQ output chain
.subckt snoq_outbuf vdd vss in code0 code1 code2 code3 vcm nbias pbias out
* gate-input follower, the filter node sees no load
xfol vdd vss in follower follower nbias pbias snoq_opamp
xsel vdd vss follower vcm code0 code1 code2 code3 tap snoq_tapsel
* gain 6.23 = 1 + 104.6k/20k
xamp vdd vss tap feedback drive nbias pbias snoq_opamp
xr1 drive feedback vss rppd w=1u l=406.9u  ; 104.6 kOhm
xr2 feedback vcm vss rppd w=1u l=77.58u  ; 20.0 kOhm
* phase lead, the amplifier peaks 35% into the electrode without it
xcc drive feedback cap_cmim w=14.1u l=14.1u  ; 0.3 pF, zero at 5 MHz
* isolation from the electrode, pole 12.7 MHz with 12.5 pF
xiso drive out vss rppd w=4u l=15.3u  ; 1 kOhm
* wire loads
xwfollower follower vss cparasitic c=10f
xwdrive drive vss cparasitic c=10f
xwfeedback feedback vss cparasitic c=5f
.ends snoq_outbuf
