* snoq_outamp
.subckt snoq_outamp vdd vss inp inn out nbias pbias
* input stage, 4 uA tail
xtail tail nbias vss vss sg13_hv_nmos w=20u l=2u ng=2 ; two nbias units
xin1 x1 inn tail vss sg13_hv_nmos w=10u l=1u ; weak inversion, small, light load on the tap
xin2 gp inp tail vss sg13_hv_nmos w=10u l=1u ; matches xin1
xload1 x1 x1 vdd vdd sg13_hv_pmos w=3u l=0.5u ; one drive unit, so x1 sits near gp
xload2 gp x1 vdd vdd sg13_hv_pmos w=3u l=0.5u ; matches xload1
* floating class-AB control between the two output gates
xsource gp pbias vdd vdd sg13_hv_pmos w=20u l=2u ; one pbias unit
xfloatp gn pcontrol gp vdd sg13_hv_pmos w=3u l=0.5u ; density of xstackp2
xfloatn gp ncontrol gn vss sg13_hv_nmos w=1u l=0.5u ; density of xstackn2
* A short sink copied from the stack matched xsource better, but its output
* conductance on the swinging gate doubled H2, so the sink is a long nbias unit.
xsink gn nbias vss vss sg13_hv_nmos w=10u l=2u ; one nbias unit
* translinear stacks
xstackp1 pstack pstack vdd vdd sg13_hv_pmos w=3u l=0.5u ; one drive unit
xstackp2 pcontrol pcontrol pstack vdd sg13_hv_pmos w=6u l=0.5u ng=2 ; two units, half density
xstackpsink pcontrol nbias vss vss sg13_hv_nmos w=10u l=2u ; one nbias unit
xstackn1 nstack nstack vss vss sg13_hv_nmos w=1u l=0.5u ; one pull unit
xstackn2 ncontrol ncontrol nstack vss sg13_hv_nmos w=2u l=0.5u ng=2 ; two units, half density
xstacknsource ncontrol pbias vdd vdd sg13_hv_pmos w=20u l=2u ; one pbias unit
* Output stage, ten units of the stack bottoms. Their drains sit about a volt
* further from the rails than the diodes, so they carry 14 units, 28 uA at tt.
xdrive out gp vdd vdd sg13_hv_pmos w=30u l=0.5u ng=10 ; ten drive units
xpull out gn vss vss sg13_hv_nmos w=10u l=0.5u ng=10 ; ten pull units
* Miller compensation on both gates
xccp gp czp cap_cmim w=4.5u l=4.5u ; 30 fF, crossover 6 MHz into the electrode
xrzp czp out vss rppd w=0.5u l=20u b=0 ; 10 kOhm, most margin of 1, 10 and 20 kOhm
xccn gn czn cap_cmim w=4.5u l=4.5u ; matches xccp
xrzn czn out vss rppd w=0.5u l=20u b=0 ; matches xrzp
* off state, gp high and gn low while the bias is off
xlivep live pbias vdd vdd sg13_hv_pmos w=40u l=2u ng=2 ; two pbias units, as in snoq_opamp
xliven live vdd vss vss sg13_hv_nmos w=0.5u l=200u ; long, gate on vdd, as in snoq_opamp
* live swings 1.7 V as the bias comes up; at 0.1 V/ns the long pull-down's channel charge stopped
* ngspice at the enable edge (tt, -40 C, 3.6 V), so 0.4 pF slows it to 10 V/us
xclive live vss cap_cmim w=16.3u l=16.3u ; 0.4 pF
* Both holds follow live. With a separate nbias detector on gn, gn was let go
* 200 ns before gp and the output slewed at enable. The inverter switches high,
* close to where the gp hold gives way, and its long device keeps a static gate.
xdeadp dead live vdd vdd sg13_hv_pmos w=1u l=1u ; strong against the pull-down, high threshold
xdeadn dead live deadlong vss sg13_hv_nmos w=0.5u l=0.5u ; small, little channel charge
xdeadlong deadlong vdd vss vss sg13_hv_nmos w=0.5u l=20u ; long, a slow dead edge
xholdp gp live vdd vdd sg13_hv_pmos w=0.5u l=8u ; weak, beats leakage only
xholdn gn dead vss vss sg13_hv_nmos w=0.5u l=8u ; weak, beats leakage only
* The diode stacks float up from their rails with no current, and the floating
* pair then conducts from gp to gn, so both control nodes are held too.
xholdpcontrol pcontrol live vdd vdd sg13_hv_pmos w=0.5u l=8u ; weak, beats leakage only
xholdncontrol ncontrol dead vss vss sg13_hv_nmos w=0.5u l=8u ; weak, beats leakage only
* wire loads
xwx1 x1 vss cparasitic c=5f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwpcontrol pcontrol vss cparasitic c=5f
xwncontrol ncontrol vss cparasitic c=5f
xwdead dead vss cparasitic c=5f
xwdeadlong deadlong vss cparasitic c=5f
.ends snoq_outamp
