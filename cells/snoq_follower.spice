* snoq_follower
.subckt snoq_follower vdd vss inp inn out nbias pbias
* snoq_opamp with half as much input stage again, for the loop gain that holds vcm
* against the chain currents at 320 to 700 kHz
xtail tail nbias vss vss sg13_hv_nmos w=30u l=2u ng=3 ; three nbias units, 6 uA
xin1 x1 inn tail vss sg13_hv_nmos w=30u l=1u ng=3 ; weak inversion, gm/Id high
xin2 x2 inp tail vss sg13_hv_nmos w=30u l=1u ng=3
xload1 x1 x1 vdd vdd sg13_hv_pmos w=4.5u l=0.5u ; 3 uA, the density of the driver units
xload2 x2 x1 vdd vdd sg13_hv_pmos w=4.5u l=0.5u
* output stage, 18 uA class A
xdrive out x2 vdd vdd sg13_hv_pmos w=27u l=0.5u ng=9 ; six load units, zero offset
xsink out nbias vss vss sg13_hv_nmos w=90u l=2u ng=9 ; nine nbias units
* off state as in snoq_opamp: driver gate pulled up while pbias sits at vdd
xlivep live pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=2 ; 4 uA, two pbias units, as in snoq_opamp
xliven1 live vdd lower vss sg13_hv_nmos w=0.5u l=100u ; long, gate on vdd, not pbias
xliven2 lower vdd vss vss sg13_hv_nmos w=0.5u l=100u
xhold x2 live vdd vdd sg13_hv_pmos w=0.5u l=8u ; weak, beats leakage only
* Miller compensation
xcc x2 cz cap_cmim w=8u l=8u ; 96 fF
xrz cz out vss rppd w=0.5u l=40u b=0 ; 20 kOhm, zero above crossover
* wire loads
xwx1 x1 vss cparasitic c=5f
xwx2 x2 vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwlive live vss cparasitic c=5f
* lower sits between two devices that are off below their threshold and had no capacitance
* of its own. At ss, -40 C it ran to 8 V while the supply ramp passed 0.8 V, and ngspice
* stopped at ss_cold, code 13.
xwlower lower vss cparasitic c=5f
.ends
