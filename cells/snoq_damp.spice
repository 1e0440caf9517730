.subckt snoq_damp vdd vss bp vcm vctl vpreset nbias pbias
* pair on bp against vcm, output back onto bp
XN1 d1 vcm s1 vss sg13_hv_nmos w=40u l=2u ng=4 ; weak inversion, gm follows 1/R_B like the units
XN2 bp bp s2 vss sg13_hv_nmos w=40u l=2u ng=4
XR1 s1 s2 vss rppd w=0.5u l=389u ; 200 kOhm, 40% of the pair resistance at the preset
XC1 s1 vss cparasitic c=10f
XC2 s2 vss cparasitic c=10f
XP1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=4u ; long for match
XP2 bp d1 vdd vdd sg13_hv_pmos w=4u l=4u

* tails, a third of the diode current each
XT1 s1 tail vss vss sg13_hv_nmos w=2u l=4u
XT2 s2 tail vss vss sg13_hv_nmos w=2u l=4u
XT0 tail tail vss vss sg13_hv_nmos w=6u l=4u
* 1 uA taken off the V-to-I output puts the preset at a third of the range
XX1 tail nbias vss vss sg13_hv_nmos w=5u l=2u ; half an nbias unit

* V-to-I, its output 2 uA plus (vctl - vpreset)/300 kOhm
XV1 tail vpreset u1 vdd sg13_hv_pmos w=20u l=2u
XV2 dump vctl u2 vdd sg13_hv_pmos w=20u l=2u
XR2 u1 u2 vss rppd w=0.5u l=506u ; 260 kOhm
XC3 u1 vss cparasitic c=10f
XC4 u2 vss cparasitic c=10f
XU1 u1 pbias vdd vdd sg13_hv_pmos w=20u l=2u ; 2 uA, pbias copy
XU2 u2 pbias vdd vdd sg13_hv_pmos w=20u l=2u ; 2 uA, pbias copy
XD1 dump dump vss vss sg13_hv_nmos w=6u l=4u ; matches XT0
XCt tail vss cparasitic c=10f
.ends
