.subckt snoq_gmunit vdd vss inp inn out nbias on source1 source2
* input pair
XN1 g3 inp source1 vss sg13_hv_nmos w=7u l=3u ng=2 ; 3u for DIBL, 7u for va cap
XN2 out inn source2 vss sg13_hv_nmos w=7u l=3u ng=2 ; matches XN1, out near 6 fF

* degeneration, two thirds of 1/gm_unit
XR1 source1 source2 vss rppd w=0.5u l=504u ; 5 uS unit

* tails and enable
XT1 source1 nbias t vss sg13_hv_nmos w=10u l=2u ; 2 uA, nbias copy
XT2 source2 nbias t vss sg13_hv_nmos w=10u l=2u ; 2 uA, nbias copy
XS1 t on vss vss sg13_hv_nmos w=20u l=0.5u ; enable, 1 mV drop

* self-biased cascode mirror
XP1 a1 g1 vdd vdd sg13_hv_pmos w=4u l=2u ; mirror
XP2 a2 g1 vdd vdd sg13_hv_pmos w=4u l=2u ; mirror
XP3 g1 g3 a1 vdd sg13_hv_pmos w=4u l=1u ; cascode
XP4 out g3 a2 vdd sg13_hv_pmos w=4u l=1u ; cascode, small out cap
XR2 g1 g3 vss rppd w=0.5u l=300u ; 0.3 V keeps XP1 saturated
* Without this pull-up an off unit leaves the mirror gates floating, and the
* operating point of a kamp with off units converged to wrong states.
XP5 g1 on vdd vdd sg13_hv_pmos w=1u l=0.5u ; minimum, holds mirror off
.ends
