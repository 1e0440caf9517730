* snoq_bias
.subckt snoq_bias vdd vss en nbias pbias pgood release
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
* weak reference, about 0.4 uA, independent of the core
* The long pull-ups keep their gates static and switch at the drain. Gated at the
* gate, their channel charge was dumped into weak and start at the enable edge and
* drove them 1.7 V and 0.5 V below vss, which stopped ngspice.
xweakp weaklong vss vdd vdd sg13_hv_pmos w=0.5u l=100u ; long, few tenths uA
xweaks weak enb weaklong vdd sg13_hv_pmos w=1u l=0.5u
xweakn weak weak vss vss sg13_hv_nmos w=1u l=4u
* start-up, kicks while nbias carries less than the weak current
xstartp startlong vss vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak pull-up
xstarts start enb startlong vdd sg13_hv_pmos w=1u l=0.5u
xstartn start nbias vss vss sg13_hv_nmos w=10u l=2u ; nbias unit wins once running
xstartoff start enb vss vss sg13_hv_nmos w=1u l=0.5u
xkick pbias start nbias vss sg13_hv_nmos w=2u l=1u ; pbias into nbias
* The pull-up's channel charge is shared with this capacitor at enable, so start steps
* to about 1 V and then ramps; without it start jumped to 2.7 V and the kick drove
* nbias to 0.83 V and the circuit's supply to 3 mA.
xcstart start vss cap_cmim w=12.9u l=12.9u ; 0.25 pF
* power good, pbias copy against twice the weak current
xsensep sense pbias vdd vdd sg13_hv_pmos w=20u l=2u ; 2 uA copy
xsensen sense weak vss vss sg13_hv_nmos w=2u l=4u ng=2 ; 2 x weak, trips near 40%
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
* release, about 12 us after pgood: a pbias copy into 1.5 pF, restarted while pgood is low.
* The references charge C1 and C2 through the hold switches and must settle before release.
* The source is switched at its drain. Switched at its source, the 5 fF source node
* jumped 2 V at pgood and stopped ngspice at ss_cold, code 0.
xdelayp charge pbias vdd vdd sg13_hv_pmos w=2u l=2u ; 0.2 uA
xdelaygate delay pgoodb charge vdd sg13_hv_pmos w=2u l=0.5u ; no charge before pgood, also on a slow ramp
xdelayc delay vss cap_cmim w=31.6u l=31.6u ; 1.5 pF
xpgoodbp pgoodb pgood vdd vdd sg13_hv_pmos w=1u l=0.5u
xpgoodbn pgoodb pgood vss vss sg13_hv_nmos w=1u l=0.5u
xdelayreset delay pgoodb vss vss sg13_hv_nmos w=1u l=0.5u
xwaitp waiting delay vdd vdd sg13_hv_pmos w=1u l=4u ; long, little crowbar current on the slow edge
xwaitn waiting delay vss vss sg13_hv_nmos w=1u l=4u
* release = nor(waiting, pgoodb), slewed
xrelp1 rel1 waiting vdd vdd sg13_hv_pmos w=3u l=0.5u
xrelp2 releasefast pgoodb rel1 vdd sg13_hv_pmos w=3u l=0.5u
xreln1 releasefast waiting vss vss sg13_hv_nmos w=1u l=0.5u
xreln2 releasefast pgoodb vss vss sg13_hv_nmos w=1u l=0.5u
* slewed to about 1 us, for the gates behind it
xreleaseslew releasefast release vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcrelease release vss cap_cmim w=36.5u l=36.5u ; 2 pF
* bias line decoupling, also slows the start-up edge that every mirror sees at once
xcnbias nbias vss cap_cmim w=25.8u l=25.8u ; 1 pF
xcpbias vdd pbias cap_cmim w=25.8u l=25.8u ; 1 pF
* wire loads
xwsource source vss cparasitic c=5f
xwstart start vss cparasitic c=5f
xwweak weak vss cparasitic c=5f
xwweaklong weaklong vss cparasitic c=5f
xwstartlong startlong vss cparasitic c=5f
xcsense sense vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, slower pgood edge
xwdelay delay vss cparasitic c=5f
xwenb enb vss cparasitic c=5f
xwsenseinv senseinv vss cparasitic c=5f
xwnor1 nor1 vss cparasitic c=5f
xwnor2 nor2 vss cparasitic c=5f
xwpgood pgood vss cparasitic c=5f
xwpgoodb pgoodb vss cparasitic c=5f
xwcharge charge vss cparasitic c=5f
xwwaiting waiting vss cparasitic c=5f
xwrel1 rel1 vss cparasitic c=5f
xwreleasefast releasefast vss cparasitic c=5f
.ends
