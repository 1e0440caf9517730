* SNOQ full-wave detector
.subckt snoq_agc_rectifier vdd vss inp inn vcm nbias pbias out
* split-source degenerated pair
xm1 d1 inp s1 vss sg13_hv_nmos w=10u l=1u  ; near weak inversion, high gm
xm2 d2 inn s2 vss sg13_hv_nmos w=10u l=1u
xrdeg s1 s2 vss rppd w=0.5u l=10u b=8  ; about 48 kOhm, the loop gain knob
xt1 s1 nbias vss vss sg13_hv_nmos w=7.5u l=2u  ; 1.5 uA
xt2 s2 nbias vss vss sg13_hv_nmos w=7.5u l=2u  ; 1.5 uA
* pair loads and copies
xp1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=2u
xp2 d2 d2 vdd vdd sg13_hv_pmos w=4u l=2u
xp1x x d1 vdd vdd sg13_hv_pmos w=4u l=2u  ; i1 into x
xp2y y d2 vdd vdd sg13_hv_pmos w=4u l=2u  ; i2 into y
xp1n n1 d1 vdd vdd sg13_hv_pmos w=4u l=2u
xp2n n2 d2 vdd vdd sg13_hv_pmos w=4u l=2u
xn1 n1 n1 vss vss sg13_hv_nmos w=4u l=2u
xn2 n2 n2 vss vss sg13_hv_nmos w=4u l=2u
xn1y y n1 vss vss sg13_hv_nmos w=4u l=2u  ; i1 out of y
xn2x x n2 vss vss sg13_hv_nmos w=4u l=2u  ; i2 out of x
* half-wave diodes
xdx x x vss vss sg13_hv_nmos w=8u l=2u
xdy y y vss vss sg13_hv_nmos w=8u l=2u
* clamps keep the idle diode near its knee
xcx vdd clamp x vss sg13_hv_nmos w=8u l=2u
xcy vdd clamp y vss sg13_hv_nmos w=8u l=2u
xsp clamp pbias vdd vdd sg13_hv_pmos w=0.5u l=8u  ; about 12 nA knee, soft corner below 0.1%
xsc clamp clamp knee vss sg13_hv_nmos w=8u l=2u  ; clamp replica
xsd knee knee vss vss sg13_hv_nmos w=8u l=2u  ; diode replica
* summed output, 1/16
xox summed x vss vss sg13_hv_nmos w=0.5u l=2u
xoy summed y vss vss sg13_hv_nmos w=0.5u l=2u
xcas out vcm summed vss sg13_hv_nmos w=2u l=1u  ; cascode, equal vds in both cells
.ends snoq_agc_rectifier
