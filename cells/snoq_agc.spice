* SNOQ amplitude loop

.subckt snoq_agc vdd vss en pgood bp vpk vcmref vcm vpreset nbias pbias vctl
xdet vdd vss bp vcm vcm nbias pbias sum snoq_agc_rectifier
xrep vdd vss vpk vcmref vcm nbias pbias flip_cascode snoq_agc_rectifier
* replica turned into a source, self-cascoded so both sides see equal vsd
xpf flip flip vdd vdd sg13_hv_pmos w=2u l=4u
xpfc flip_cascode flip_cascode flip vdd sg13_hv_pmos w=2u l=4u
xpfo flip_out flip vdd vdd sg13_hv_pmos w=2u l=4u
xpfoc sum flip_cascode flip_out vdd sg13_hv_pmos w=2u l=4u

* integrator amplifier, sum held at vcm
xot tail pbias vdd vdd sg13_hv_pmos w=20u l=2u  ; 2 uA, gain at the ripple
xoa mirror vcm tail vdd sg13_hv_pmos w=20u l=1u
xob integrator sum tail vdd sg13_hv_pmos w=20u l=1u
xol mirror mirror vss vss sg13_hv_nmos w=4u l=2u
xom integrator mirror vss vss sg13_hv_nmos w=4u l=2u
* integrator, zero at 0.17 of the 15 kHz crossover
xci integrator zero cap_cmim w=92u l=92u  ; 12.7 pF, zero at 0.17 of the crossover
xri zero sum vss rppd w=0.5u l=50u b=187  ; 4.8 MOhm, 15 kHz crossover for 10 uS/V of damping at 70 mV
xcp integrator sum cap_cmim w=21u l=21u  ; 0.66 pF, ripple pole 100 kHz
* ripple filter, second pole 110 kHz
xrf integrator vctl vss rppd w=0.5u l=50u b=57  ; 1.5 MOhm, light load on the integrator
xcf vctl vss cap_cmim w=25u l=25.5u  ; 0.96 pF

* hold while en or pgood is low
xhp1 hold en vdd vdd sg13_hv_pmos w=1u l=0.5u
xhp2 hold pgood vdd vdd sg13_hv_pmos w=1u l=0.5u
xhn1 hold en stack vss sg13_hv_nmos w=1u l=0.5u
xhn2 stack pgood vss vss sg13_hv_nmos w=1u l=0.5u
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
xwflip flip_cascode vss cparasitic c=5f
xwintegrator integrator vss cparasitic c=10f
xwzero zero vss cparasitic c=10f
xwvctl vctl vss cparasitic c=20f
.ends snoq_agc
