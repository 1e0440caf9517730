* SNOQ filter cell: one VDTA and two grounded MIM capacitors
.subckt snoq_filter vdd vss va lp bp vcm vkick pgood nbias pbias

* gm3, va against lp into bp: three 5 uS units make 15 uS
Xgm3a vdd vss va lp bp nbias vdd gm3a_source1 gm3a_source2 snoq_gmunit
Xgm3b vdd vss va lp bp nbias vdd gm3b_source1 gm3b_source2 snoq_gmunit
Xgm3c vdd vss va lp bp nbias vdd gm3c_source1 gm3c_source2 snoq_gmunit

* gm4 X+ output, bp into lp
Xgm4a vdd vss bp vcm lp nbias vdd gm4a_source1 gm4a_source2 snoq_gmunit
Xgm4b vdd vss bp vcm lp nbias vdd gm4b_source1 gm4b_source2 snoq_gmunit
Xgm4c vdd vss bp vcm lp nbias vdd gm4c_source1 gm4c_source2 snoq_gmunit

* gm4 X- output, bp back onto bp
Xgm4d vdd vss vcm bp bp nbias vdd gm4d_source1 gm4d_source2 snoq_gmunit
Xgm4e vdd vss vcm bp bp nbias vdd gm4e_source1 gm4e_source2 snoq_gmunit
Xgm4f vdd vss vcm bp bp nbias vdd gm4f_source1 gm4f_source2 snoq_gmunit

* C1 = 13.4 pF and C2 = 6.7 pF from one 6.7 pF unit, a 2:1 ratio that matches. The
* plan has 15 and 7.5 pF; the gm inputs and va lag load the nodes, so the units shrank for fo(0)
XC1a bp vss cap_cmim w=66.8u l=66.8u
XC1b bp vss cap_cmim w=66.8u l=66.8u
XC2 lp vss cap_cmim w=66.8u l=66.8u

* start hold: bp at vkick and lp at vcm until pgood
XMinvn release pgood vss vss sg13_hv_nmos w=1u l=0.45u
XMinvp release pgood vdd vdd sg13_hv_pmos w=2u l=0.45u
XMkickn bp release vkick vss sg13_hv_nmos w=2u l=0.45u
XMkickp bp pgood vkick vdd sg13_hv_pmos w=4u l=0.45u
XMholdn lp release vcm vss sg13_hv_nmos w=2u l=0.45u
XMholdp lp pgood vcm vdd sg13_hv_pmos w=4u l=0.45u

.ends snoq_filter
