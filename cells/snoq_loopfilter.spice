.subckt snoq_loopfilter vss integrator sum zero vctl
* 20 kHz crossover for 0.47 nA/mV of detector and 5 uS/V of damping
xci integrator zero cap_cmim w=49.5u l=49.5u  ; 3.7 pF, zero at 0.3 of the crossover
xri zero sum vss rppd w=0.5u l=50u b=279  ; 7.2 MOhm, sets the crossover
xcp integrator sum cap_cmim w=10.5u l=10.5u  ; 0.17 pF, ripple pole 130 kHz
* ripple filter, second pole 210 kHz
xrf integrator vctl vss rppd w=0.5u l=50u b=57  ; 1.5 MOhm, light load on the integrator
xcf vctl vss cap_cmim w=18.3u l=18.3u  ; 0.5 pF
xwintegrator integrator vss cparasitic c=10f
xwzero zero vss cparasitic c=10f
xwvctl vctl vss cparasitic c=20f
.ends
