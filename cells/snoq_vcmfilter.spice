* snoq_vcmfilter
.subckt snoq_vcmfilter vdd vss en release in out vcm
* two sections of 12.5 us
xiso in first vss rppd w=0.5u l=38u b=0 ; 20 kOhm, the held capacitors stay off the buffer
xr1 first middle vss rppd w=0.5u l=50u b=47 ; 1.25 MOhm
xc1 middle vss cap_cmim w=81.6u l=81.6u ; 10 pF
xr2 middle out vss rppd w=0.5u l=50u b=47 ; 1.25 MOhm
* The follower's input pair pulls its own input through its gate capacitance; 10 pF here
* keeps that from raising the vcm impedance, where 5 pF raised it 8%.
xc2 out vss cap_cmim w=81.6u l=81.6u ; 10 pF
* sections shorted until release; minimum gates, little charge injected
xholdp hold release vdd vdd sg13_hv_pmos w=1u l=0.45u
xholdn hold release vss vss sg13_hv_nmos w=1u l=0.45u
xshort1n first hold middle vss sg13_hv_nmos w=0.5u l=0.45u
xshort1p first release middle vdd sg13_hv_pmos w=0.5u l=0.45u
xshort2n middle hold out vss sg13_hv_nmos w=0.5u l=0.45u
xshort2p middle release out vdd sg13_hv_pmos w=0.5u l=0.45u
* off state, filter and vcm pulled to vss
xenbp enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xenbn enb en vss vss sg13_hv_nmos w=1u l=0.5u
xoff first enb vss vss sg13_hv_nmos w=1u l=0.5u
xoffcm vcm enb vss vss sg13_hv_nmos w=1u l=0.5u ; vcm starts from vss, not floating high
* The follower's output looks inductive and rings with the capacitance on vcm, 18 degrees
* of margin after release without this damper; 2 kOhm and 20 pF are the smallest that
* keep both states above 50 degrees
xdamperr vcm damper vss rppd w=1u l=7.5u ; 2 kOhm
xdamperc damper vss cap_cmim w=115u l=115u ; 20 pF
* wire loads
xwfirst first vss cparasitic c=10f
xwvcm vcm vss cparasitic c=50f
.ends
