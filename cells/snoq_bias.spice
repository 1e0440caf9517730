* snoq_bias
.subckt snoq_bias vdd vss en vref nbias pbias pgood release
* constant-gm core, 2 uA a branch
xref nbias nbias vss vss sg13_hv_nmos w=10u l=2u ; contract nbias device
xwide pbias nbias source vss sg13_hv_nmos w=40u l=2u ng=4 ; four units, ratio 4
xrb source vss vss rppd w=0.5u l=14.75u b=3 ; R_B about 31 kOhm, sets 2.0 uA at tt
xmirror nbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ; matches pbias device
xpref pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ; contract pbias device
* enable
xenbp enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xenbn enb en vss vss sg13_hv_nmos w=1u l=0.5u
xoffn nbias enb vss vss sg13_hv_nmos w=2u l=0.5u ; clamps nbias when off
xoffp pbias en vdd vdd sg13_hv_pmos w=2u l=0.5u ; clamps pbias when off
* start-up, kicks while nbias carries less than the pull-up
* The long pull-up keeps its gate static and switches at the drain. Gated at the gate,
* its channel charge was dumped into start at the enable edge and drove it 0.5 V below
* vss, which stopped ngspice.
xstartp startlong vss vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xstarts start enb startlong vdd sg13_hv_pmos w=1u l=0.5u
xstartn start nbias vss vss sg13_hv_nmos w=10u l=2u ; nbias unit wins once running
xstartoff start enb vss vss sg13_hv_nmos w=1u l=0.5u
xkick pbias start nbias vss sg13_hv_nmos w=2u l=1u ; pbias into nbias
* The pull-up's channel charge is shared with this capacitor at enable, so start steps
* to about 1 V and then ramps; without it start jumped to 2.7 V and the kick drove
* nbias to 0.83 V and the circuit's supply to 3 mA.
xcstart start vss cap_cmim w=12.9u l=12.9u ; 0.25 pF
* power good, 6/5 of the diode's current against the wide branch's
* At small currents the wide branch sinks four times the diode's current and at the
* operating point the same, so sense rises where it carries 6/5 of the diode's, near
* half the settled current at any supply. A reference of its own (a long device, or
* Vgs over R) would move against 1/(mu R^2) with supply or temperature. A replica of
* the wide branch on nbias tripped 10 points lower than pbias at ff, 3.6 V, -40 C.
xsensecopy sensemirror nbias vss vss sg13_hv_nmos w=10u l=2u ; nbias unit, as the diode
xsensediode1 sensemirror sensemirror vdd vdd sg13_hv_pmos w=4u l=8u ; long, matched mirror
xsensediode2 sensemirror sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
xsensediode3 sensemirror sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
xsensediode4 sensemirror sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
xsensediode5 sensemirror sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
xsensep1 sense sensemirror vdd vdd sg13_hv_pmos w=4u l=8u ; three of five, 0.6 of the diode
xsensep2 sense sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
xsensep3 sense sensemirror vdd vdd sg13_hv_pmos w=4u l=8u
* pbias carries the wide branch's current, mirrored down so that good needs a source
xsensewide widemirror pbias vdd vdd sg13_hv_pmos w=10u l=2u ; half a pbias unit
xwidediode1 widemirror widemirror vss vss sg13_hv_nmos w=4u l=8u ; long, matched mirror
xwidediode2 widemirror widemirror vss vss sg13_hv_nmos w=4u l=8u
xwidesink1 sense widemirror vss vss sg13_hv_nmos w=4u l=8u
xwidesink2 sense widemirror vss vss sg13_hv_nmos w=4u l=8u
* Good needs the core's current to pull sense up. With no current sense stays low, and
* while the kick runs it is held low.
xsensekick sense start vss vss sg13_hv_nmos w=1u l=0.5u
xsenseoff sense enb vss vss sg13_hv_nmos w=1u l=0.5u
xsinvp senseinv sense vdd vdd sg13_hv_pmos w=1u l=0.5u
xsinvn senseinv sense vss vss sg13_hv_nmos w=1u l=0.5u
* Slewed to about 1 us, as the enable pin, so that the gate stacks behind it switch over
* several time steps.
xsenseslew senseinv senseb vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcsenseb senseb vss cap_cmim w=36.5u l=36.5u ; 2 pF
* pgood = nor(senseb, start, enb)
xnorp1 nor1 senseb vdd vdd sg13_hv_pmos w=3u l=0.5u
xnorp2 nor2 start nor1 vdd sg13_hv_pmos w=3u l=0.5u
xnorp3 pgood enb nor2 vdd sg13_hv_pmos w=3u l=0.5u
xnorn1 pgood senseb vss vss sg13_hv_nmos w=1u l=0.5u
xnorn2 pgood start vss vss sg13_hv_nmos w=1u l=0.5u
xnorn3 pgood enb vss vss sg13_hv_nmos w=1u l=0.5u
xpgoodbp pgoodb pgood vdd vdd sg13_hv_pmos w=1u l=0.5u
xpgoodbn pgoodb pgood vss vss sg13_hv_nmos w=1u l=0.5u
* supply good, vdd over 9 of 18 units against vref
* Rises at 1.2 x 17/8 = 2.55 V with the hysteresis unit shorted and falls at
* 1.2 x 18/9 = 2.40 V. Equal 250 kOhm units match the ratio, about 0.7 uA. With 500 kOhm
* units the rppd capacitance delayed the tap by 1.8 us, 60 mV of a 33 mV/us ramp.
xdivon divtop enb vdd vdd sg13_hv_pmos w=2u l=0.5u ; no divider current while off
xdivt1 divtop divt1 vss rppd w=0.5u l=48u b=9
xdivt2 divt1 divt2 vss rppd w=0.5u l=48u b=9
xdivt3 divt2 divt3 vss rppd w=0.5u l=48u b=9
xdivt4 divt3 divt4 vss rppd w=0.5u l=48u b=9
xdivt5 divt4 divt5 vss rppd w=0.5u l=48u b=9
xdivt6 divt5 divt6 vss rppd w=0.5u l=48u b=9
xdivt7 divt6 divt7 vss rppd w=0.5u l=48u b=9
xdivt8 divt7 divt8 vss rppd w=0.5u l=48u b=9
xdivt9 divt8 divtap vss rppd w=0.5u l=48u b=9
xdivb1 divtap divb1 vss rppd w=0.5u l=48u b=9
xdivb2 divb1 divb2 vss rppd w=0.5u l=48u b=9
xdivb3 divb2 divb3 vss rppd w=0.5u l=48u b=9
xdivb4 divb3 divb4 vss rppd w=0.5u l=48u b=9
xdivb5 divb4 divb5 vss rppd w=0.5u l=48u b=9
xdivb6 divb5 divb6 vss rppd w=0.5u l=48u b=9
xdivb7 divb6 divb7 vss rppd w=0.5u l=48u b=9
xdivb8 divb7 divlow vss rppd w=0.5u l=48u b=9
xdivh divlow vss vss rppd w=0.5u l=48u b=9 ; hysteresis unit
xhyst divlow supplyb vss vss sg13_hv_nmos w=2u l=0.5u ; shorts it until supply good
* comparator, biased from the core, so it only counts once pgood is up
xcomptail comptail nbias vss vss sg13_hv_nmos w=10u l=2u ; 2 uA
xcompa compdiode divtap comptail vss sg13_hv_nmos w=10u l=2u ; large pair, low offset
xcompb compout vref comptail vss sg13_hv_nmos w=10u l=2u
xcompdiode compdiode compdiode vdd vdd sg13_hv_pmos w=4u l=4u
xcompmirror compout compdiode vdd vdd sg13_hv_pmos w=4u l=4u
xcompreset compout pgoodb vss vss sg13_hv_nmos w=1u l=0.5u ; not good before pgood
* 2 uA into 0.5 pF slews compout over about 1 us, for the gates behind it.
xccompout compout vss cap_cmim w=18.3u l=18.3u
xsupinvp supplyfast compout vdd vdd sg13_hv_pmos w=1u l=4u ; long, compout moves slowly
xsupinvn supplyfast compout vss vss sg13_hv_nmos w=1u l=4u
* Slewed to about 1 us like release. Unslewed, supplyb fell 0.8 V in 40 ns through the
* hysteresis loop, and ngspice stopped there at ff_hot, codes 7 and 14.
xsupplyslew supplyfast supplyb vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcsupplyb supplyb vss cap_cmim w=36.5u l=36.5u ; 2 pF
xsupgoodp supplygood supplyb vdd vdd sg13_hv_pmos w=1u l=0.5u
xsupgoodn supplygood supplyb vss vss sg13_hv_nmos w=1u l=0.5u
* readyb = nand(pgood, supplygood), slewed
xreadyp1 readyfast pgood vdd vdd sg13_hv_pmos w=1u l=0.5u
xreadyp2 readyfast supplygood vdd vdd sg13_hv_pmos w=1u l=0.5u
xreadyn1 readyfast pgood readymid vss sg13_hv_nmos w=2u l=0.5u
xreadyn2 readymid supplygood vss vss sg13_hv_nmos w=2u l=0.5u
* Unslewed, readyb switched the delay and release gates within one step as supplygood
* rose, and ngspice stopped at tt, code 2.
xreadyslew readyfast readyb vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcreadyb readyb vss cap_cmim w=36.5u l=36.5u ; 2 pF
* release, about 12 us after pgood and supply good: a pbias copy into 1.5 pF, restarted
* while either is low. The references charge C1 and C2 through the hold switches and
* must settle before release. On a slow supply ramp pgood comes well below 2.7 V, where
* the gm units have no headroom yet.
* The source is switched at its drain. Switched at its source, the 5 fF source node
* jumped 2 V at pgood and stopped ngspice at ss_cold, code 0.
xdelayp charge pbias vdd vdd sg13_hv_pmos w=2u l=2u ; 0.2 uA
xdelaygate delay readyb charge vdd sg13_hv_pmos w=2u l=0.5u ; no charge before ready
xdelayc delay vss cap_cmim w=31.6u l=31.6u ; 1.5 pF
xdelayreset delay readyb vss vss sg13_hv_nmos w=1u l=0.5u
xwaitp waiting delay vdd vdd sg13_hv_pmos w=1u l=4u ; long, little crowbar current on the slow edge
xwaitn waiting delay vss vss sg13_hv_nmos w=1u l=4u
* release = nor(waiting, readyb), slewed
xrelp1 rel1 waiting vdd vdd sg13_hv_pmos w=3u l=0.5u
xrelp2 releasefast readyb rel1 vdd sg13_hv_pmos w=3u l=0.5u
xreln1 releasefast waiting vss vss sg13_hv_nmos w=1u l=0.5u
xreln2 releasefast readyb vss vss sg13_hv_nmos w=1u l=0.5u
* slewed to about 1 us, for the gates behind it
xreleaseslew releasefast release vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcrelease release vss cap_cmim w=36.5u l=36.5u ; 2 pF
* bias line decoupling, also slows the start-up edge that every mirror sees at once
xcnbias nbias vss cap_cmim w=25.8u l=25.8u ; 1 pF
xcpbias vdd pbias cap_cmim w=25.8u l=25.8u ; 1 pF
* wire loads
xwsource source vss cparasitic c=5f
xwstart start vss cparasitic c=5f
xwstartlong startlong vss cparasitic c=5f
xwsensemirror sensemirror vss cparasitic c=5f
xwwidemirror widemirror vss cparasitic c=5f
xcsense sense vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, slower pgood edge
xwdelay delay vss cparasitic c=5f
xwenb enb vss cparasitic c=5f
xwsenseinv senseinv vss cparasitic c=5f
xwdivtop divtop vss cparasitic c=5f
xwdivtap divtap vss cparasitic c=5f
xwdivlow divlow vss cparasitic c=5f
xwcomptail comptail vss cparasitic c=5f
xwcompdiode compdiode vss cparasitic c=5f
xwsupplyfast supplyfast vss cparasitic c=5f
xwsupplygood supplygood vss cparasitic c=5f
xwreadyfast readyfast vss cparasitic c=5f
xwreadymid readymid vss cparasitic c=5f
xwnor1 nor1 vss cparasitic c=5f
xwnor2 nor2 vss cparasitic c=5f
xwpgood pgood vss cparasitic c=5f
xwpgoodb pgoodb vss cparasitic c=5f
xwcharge charge vss cparasitic c=5f
xwwaiting waiting vss cparasitic c=5f
xwrel1 rel1 vss cparasitic c=5f
xwreleasefast releasefast vss cparasitic c=5f
.ends
