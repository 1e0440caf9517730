* SNOQ amplitude loop

.subckt snoq_agc vdd vss en release out_bp vpk vcmref vcm vpreset nbias pbias vctl
xdetector vdd vss out_bp vcm vpk vcmref nbias pbias hold holdb sum sum snoq_agc_detector

* integrator, sum held at vcm
xintegrator vdd vss vcm sum integrator pbias snoq_integrator
xloop vss integrator sum zero vctl snoq_loopfilter

* hold while en or release is low
xhp1 hold en vdd vdd sg13_hv_pmos w=1u l=0.5u
xhp2 hold release vdd vdd sg13_hv_pmos w=1u l=0.5u
xhn1 hold en stack vss sg13_hv_nmos w=1u l=0.5u
xhn2 stack release vss vss sg13_hv_nmos w=1u l=0.5u
xip holdb hold vdd vdd sg13_hv_pmos w=1u l=0.5u
xin holdb hold vss vss sg13_hv_nmos w=1u l=0.5u
* preset and reset switches
xsn1 vctl hold vpreset vss sg13_hv_nmos w=1u l=0.5u
xsp1 vctl holdb vpreset vdd sg13_hv_pmos w=1u l=0.5u
xsn2 integrator hold vpreset vss sg13_hv_nmos w=1u l=0.5u
xsp2 integrator holdb vpreset vdd sg13_hv_pmos w=1u l=0.5u
* small on the integrator side, the pmos wider to cancel the injected charge
xsn3 zero hold vcm vss sg13_hv_nmos w=0.5u l=0.5u
xsp3 zero holdb vcm vdd sg13_hv_pmos w=0.75u l=0.5u
xsn4 sum hold vcm vss sg13_hv_nmos w=0.5u l=0.5u
xsp4 sum holdb vcm vdd sg13_hv_pmos w=0.75u l=0.5u

* wire loads
xwsum sum vss cparasitic c=10f
.ends snoq_agc
