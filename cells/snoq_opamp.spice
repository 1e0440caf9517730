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
xlivep live pbias vdd vdd sg13_hv_pmos w=20u l=2u ; 2 uA, one pbias unit
xliven live vdd vss vss sg13_hv_nmos w=0.5u l=100u ; long, well under the 2 uA copy; gate on vdd, not pbias, so the falling pbias cannot couple live below vss
xhold x2 live vdd vdd sg13_hv_pmos w=0.5u l=8u ; weak, beats leakage only; a strong one made a sharp edge at start-up
* Miller compensation
xcc x2 cz cap_cmim w=8u l=8u ; 96 fF, loop crossover 5 MHz at gain 6.23
xrz cz out vss rppd w=0.5u l=40u b=0 ; 20 kOhm, zero above crossover
* wire loads
xwx1 x1 vss cparasitic c=5f
xwx2 x2 vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwlive live vss cparasitic c=5f
.ends
