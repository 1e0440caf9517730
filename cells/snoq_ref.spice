* snoq_ref
.subckt snoq_ref vdd vss en vref nbias pbias vcm vcmref vpk vkick vpreset
* buffer, output at the top of the string
xamp vdd vss vref feedback vkick nbias pbias snoq_opamp
* string, 1.6 uA, segment 30 um (15.6 kOhm)
xkick vkick vpk vss rppd w=0.5u l=30.93u b=0 ; 25.4 mV
xpk vpk vcmref vss rppd w=0.5u l=26.9u b=1 ; 44.6 mV
xcm vcmref feedback vss rppd w=0.5u l=30u b=7 ; 8 segments, vcm = 56/48 vref
* vpreset tap: vpreset = vref * (b+1 of xpresetlow) / 48.
* Retune by moving segments between the pair, keeping 48 in all.
xpresethigh feedback vpreset vss rppd w=0.5u l=30u b=7 ; 8 segments
xpresetlow vpreset vss vss rppd w=0.5u l=30u b=39 ; 40 segments, 1.00 V, the settled vctl at tt
* feedforward across the taps, keeps the loop stable into the vcm load
xleadkick vkick vcmref cap_cmim w=23.1u l=23.1u ; 0.8 pF, lead over the vcm pole
xleadcm vcmref feedback cap_cmim w=18.3u l=18.3u ; 0.5 pF
* vcm follower: the transconductors, chains and string currents load vcm, and the
* string tap itself stays quiet for the replica, which reads vpk against vcmref
xfollow vdd vss vcmref vcm vcm nbias pbias snoq_opamp
xwvcm vcm vss cparasitic c=50f
* off state, string pulled to vss
xenbp enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xenbn enb en vss vss sg13_hv_nmos w=1u l=0.5u
xoff vkick enb vss vss sg13_hv_nmos w=1u l=0.5u
xoffcm vcm enb vss vss sg13_hv_nmos w=1u l=0.5u ; vcm starts from vss, not floating high
* wire loads
xwfeedback feedback vss cparasitic c=10f
xwvpreset vpreset vss cparasitic c=10f
.ends
