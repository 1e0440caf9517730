* SNOQ full-wave detector
.subckt snoq_agc_rectifier vdd vss inp inn vcm nbias pbias out
* degenerated pair, 2.3 uA peak difference at 200 mV
xm1 d1 inp s1 vss sg13_hv_nmos w=40u l=4u  ; 160 um2 for offset
xm2 x inn s2 vss sg13_hv_nmos w=40u l=4u  ; matches xm1
xr1 s1 tail vss rppd w=1u l=20u b=8  ; 49 kOhm, linear to 250 mV
xr2 s2 tail vss rppd w=1u l=20u b=8
xt tail nbias vss vss sg13_hv_nmos w=30u l=2u  ; 6 uA, half left at 250 mV
* mirror load
xp1 d1 d1 e1 vdd sg13_hv_pmos w=20u l=2u  ; small, d1 pole near 6 MHz
xp2 x d1 e2 vdd sg13_hv_pmos w=20u l=2u
xrp1 vdd e1 vss rppd w=1u l=32u b=9  ; 86 kOhm, 0.25 V sets the match
xrp2 vdd e2 vss rppd w=1u l=32u b=9
* class-AB split of the difference current at x
xma na vbn x vss sg13_hv_nmos w=20u l=1u  ; weak inversion, short crossover
* With its well at vdd the body effect left vbp at 0.18 V and xbpsink at the edge of triode.
xmb pb vbp x q sg13_hv_pmos w=20u l=1u  ; well at q
* gate bias, x rests at vcm and each side at about 60 nA
xbtop vbn pbias vdd vdd sg13_hv_pmos w=1u l=2u  ; 110 nA
xbn vbn vbn q vss sg13_hv_nmos w=40u l=1u  ; twice xma
xbp vbp vbp q q sg13_hv_pmos w=20u l=1u  ; matches xmb
xbpsink vbp nbias vss vss sg13_hv_nmos w=0.5u l=4u  ; 55 nA
xbd q q f vss sg13_hv_nmos w=5u l=1u  ; density of xbf, q at vcm
xbf vdd vcm f vss sg13_hv_nmos w=12u l=1u
xbfsink f nbias vss vss sg13_hv_nmos w=1u l=2u  ; 200 nA
* half-wave outputs, 1/16 through unit fingers
xna na na vdd vdd sg13_hv_pmos w=32u l=20u ng=16  ; low vsg keeps xma saturated
xnao nf na vdd vdd sg13_hv_pmos w=8u l=20u ng=4  ; 1/4
xnf nf nf vss vss sg13_hv_nmos w=4u l=40u ng=4  ; long for matching
xnfo summed nf vss vss sg13_hv_nmos w=1u l=40u  ; 1/4
xpb pb pb vss vss sg13_hv_nmos w=16u l=60u ng=16  ; long for matching
xpbo summed pb vss vss sg13_hv_nmos w=1u l=60u  ; 1/16
xcas out vcm summed vss sg13_hv_nmos w=2u l=1u  ; equal vds in every cell
* wire loads
xwd1 d1 vss cparasitic c=5f
xwx x vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwna na vss cparasitic c=5f
xwpb pb vss cparasitic c=5f
xwnf nf vss cparasitic c=5f
xwsummed summed vss cparasitic c=5f
xwq q vss cparasitic c=5f
.ends snoq_agc_rectifier
