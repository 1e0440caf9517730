* SNOQ quadrature sine source
.subckt snoq vdd vss en code0 code1 code2 code3 vref out_lp out_bp

* The enable pin is slewed to about 1 us. With its nanosecond edge the gates behind it
* switched inside one time step, their Newton iterate left the transistor model's range,
* and ngspice stopped with "timestep too small".
xenfilter en enable vss rppd w=0.5u l=48u b=19 ; 500 kOhm
xcenable enable vss cap_cmim w=36.5u l=36.5u ; 2 pF

Xbias vdd vss enable vref nbias pbias pgood release snoq_bias
Xref vdd vss enable release vref nbias pbias vcm vcmref vpk vkick vpreset snoq_ref

* shadow oscillator core
Xfilter vdd vss va lp bp vcm vkick release nbias pbias snoq_filter
Xkamp vdd vss lp bpa va vcm code0 code1 code2 code3 nbias pbias snoq_kamp
Xatten bp bpa vcm vss snoq_atten

* amplitude loop
Xagc vdd vss enable release out_bp vpk vcmref vcm vpreset nbias pbias vctl snoq_agc
Xdamp vdd vss bp vcm vctl vpreset nbias pbias snoq_damp

* output chains; the bandpass chain is the same cell on its own tap
Xoutlp vdd vss lp code0 code1 code2 code3 vss vcm release nbias pbias out_lp snoq_outbuf
Xoutbp vdd vss bp vss vss vss vss vdd vcm release nbias pbias out_bp snoq_outbuf

* supply decoupling, 10 pF of MIM
Xdecap vdd vss cap_cmim w=81.6u l=81.6u
.ends snoq
