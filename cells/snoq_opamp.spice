* snoq_opamp
.subckt snoq_opamp vdd vss inp inn out nbias pbias
* input stage, 4 uA tail
xtail tail nbias vss vss sg13_hv_nmos w=20u l=2u ng=2 ; two nbias units
xin1 x1 inn tail vss sg13_hv_nmos w=20u l=1u ng=2 ; weak inversion, gm/Id high
xin2 x2 inp tail vss sg13_hv_nmos w=20u l=1u ng=2 ; weak inversion, gm/Id high
xload1 x1 x1 vdd vdd sg13_hv_pmos w=3u l=0.5u ; short, small x2 load
xload2 x2 x1 vdd vdd sg13_hv_pmos w=3u l=0.5u ; matches load1
* output stage, 18 uA class A
xdrive out x2 vdd vdd sg13_hv_pmos w=27u l=0.5u ng=9 ; nine load units, zero offset
xsink out nbias vss vss sg13_hv_nmos w=90u l=2u ng=9 ; nine nbias units, 12 uA electrode peak
* off state, driver gate pulled up while pbias sits at vdd. The pbias copy
* outruns the long pull-down only when the bias runs, so live is high then.
* At -40 C and 3.6 V one pbias unit against a 100 um pull-down left live at 1.05 V
* and held the running op-amp off. Two units against 200 um keep 2.2 times the
* pull-down's current at every corner.
xlivep live pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=2 ; 4 uA, two pbias units
xliven live vdd vss vss sg13_hv_nmos w=0.5u l=200u ; long, gate on vdd, not pbias, so the falling pbias cannot couple live below vss
* live swings 1.7 V as the bias comes up; at 0.1 V/ns the long pull-down's channel charge stopped
* ngspice at the enable edge (tt, -40 C, 3.6 V), so 0.4 pF slows it to 10 V/us
xclive live vss cap_cmim w=16.3u l=16.3u ; 0.4 pF
xhold x2 live vdd vdd sg13_hv_pmos w=0.5u l=8u ; weak, beats leakage only; a strong one made a sharp edge at start-up
* Miller compensation
xcc x2 cz cap_cmim w=8u l=8u ; 96 fF, loop crossover 5 MHz at gain 6.23
xrz cz out vss rppd w=0.5u l=40u b=0 ; 20 kOhm, zero above crossover
* wire loads
xwx1 x1 vss cparasitic c=5f
xwx2 x2 vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
.ends
