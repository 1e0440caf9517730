.subckt snoq_damp vdd vss bp vcm vctl code0 code1 code2 code3 nbias
* pair on bp against vcm, output back onto bp
XN1 d1 vcm cs vss sg13_hv_nmos w=80u l=2u ng=8 ; weak inversion, gm follows tail
XN2 bp bp cs vss sg13_hv_nmos w=80u l=2u ng=8 ; matches XN1
XC1 cs vss cparasitic c=10f

* mirror load
XP1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=4u ; diode, long for match
XP2 bp d1 vdd vdd sg13_hv_pmos w=4u l=4u ; output onto bp

* continuous tail
* A single undegenerated tail keeps gd proportional to the tail current, so the code
* segments add to the vctl part instead of interacting with it.
XV1 cs vctl vss vss sg13_hv_nmos w=1u l=45u ; off below 0.6 V, 1.8 uA at 2 V

* code segments from nbias, width per bit
XA1 cs nbias sa vss sg13_hv_nmos w=0.58u l=8u ; bit 0, 0.45 uS
XA2 sa code0 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XB1 cs nbias sb vss sg13_hv_nmos w=1.06u l=8u ; bit 1, 0.90 uS
XB2 sb code1 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XD1 cs nbias sc vss sg13_hv_nmos w=1.98u l=8u ; bit 2, 1.79 uS
XD2 sc code2 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
XE1 cs nbias sd vss sg13_hv_nmos w=3.78u l=8u ; bit 3, 3.60 uS
XE2 sd code3 vss vss sg13_hv_nmos w=1u l=0.5u ; switch
.ends
