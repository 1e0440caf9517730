* snoq_buffer
.subckt snoq_buffer vdd vss en inp inn out nbias
* Input pair degenerated to 3.5 uS, so the loop crosses over near 0.5 MHz and stays
* stable with the 13 pF that the kick and preset outputs carry until release.
xin1 x1 inn s1 vss sg13_hv_nmos w=10u l=1u
xin2 x2 inp s2 vss sg13_hv_nmos w=10u l=1u
xdegeneration s1 s2 vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xtail1 s1 nbias vss vss sg13_hv_nmos w=5u l=2u ; half an nbias unit, 1 uA
xtail2 s2 nbias vss vss sg13_hv_nmos w=5u l=2u
xload1 x1 x1 vdd vdd sg13_hv_pmos w=8u l=1u ; weak inversion, like the driver
xload2 x2 x1 vdd vdd sg13_hv_pmos w=8u l=1u
* output stage, 2 uA class A
xdrive out x2 vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ; two load units, weak inversion for its gm into the held capacitor
xsink out nbias vss vss sg13_hv_nmos w=10u l=2u ; one nbias unit
* off state, driver held off
xoff x2 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
* Miller compensation
xcc x2 cz cap_cmim w=21.1u l=21.1u ; 0.67 pF
xrz cz out vss rppd w=0.5u l=48u b=3 ; 100 kOhm, zero near the held output pole; more peaks the light load
* wire loads
xwx1 x1 vss cparasitic c=5f
xwx2 x2 vss cparasitic c=5f
xws1 s1 vss cparasitic c=5f
xws2 s2 vss cparasitic c=5f
xwout out vss cparasitic c=10f
.ends
