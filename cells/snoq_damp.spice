.subckt snoq_damp vdd vss bp vcm vctl code0 code1 code2 code3 nbias
* pair on bp against vcm, output back onto bp
XN1 d1 vcm s1 vss sg13_hv_nmos w=80u l=2u ng=8 ; weak inversion, gm follows tail
XN2 bp bp s2 vss sg13_hv_nmos w=80u l=2u ng=8 ; matches XN1
* 50 kOhm in each source. Gd would otherwise fall with amplitude, which lets a large
* swing at high codes run away; this halves that compression where Gd is 10 uS.
XR1 s1 cs vss rppd w=0.5u l=96u ; 50 kOhm, keeps 1/Rs above the 15 uS range
XR2 s2 cs vss rppd w=0.5u l=96u
XC1 cs vss cparasitic c=10f

* mirror load
XP1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=4u ; diode, long for match
XP2 bp d1 vdd vdd sg13_hv_pmos w=4u l=4u ; output onto bp

* continuous tail
XV1 cs vctl vss vss sg13_hv_nmos w=1u l=45u ; off below 0.6 V, 1.8 uA at 2 V

* code segments from nbias, width per bit. They share the tail with the vctl part, so the
* degeneration makes them add less than their current; the widths come from whole-circuit runs.
XA1 cs nbias sa vss sg13_hv_nmos w=0.99u l=8u ; bit 0
XA2 sa code0 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XB1 cs nbias sb vss sg13_hv_nmos w=1.83u l=8u ; bit 1
XB2 sb code1 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XD1 cs nbias sc vss sg13_hv_nmos w=3.41u l=8u ; bit 2
XD2 sc code2 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XE1 cs nbias sd vss sg13_hv_nmos w=8.0u l=8u ; bit 3
XE2 sd code3 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
.ends
