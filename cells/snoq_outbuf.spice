* SNOQ output chain
.subckt snoq_outbuf vdd vss in code0 code1 code2 code3 bandpass vcm release nbias pbias out
* The shared bias lines carry 0.6 mV of the oscillation, which the output amplifier's
* bias sources put into the high gain nodes of both chains alike. Each output amplifier
* has its own filtered copy, pole near 60 kHz. The follower stays on the shared lines,
* since its tail swings with the filter node, which differs between the chains.
xrnbias nbias nquiet vss rppd w=0.5u l=50u b=95 ; 2.5 MOhm
xcnbias nquiet vss cap_cmim w=25.8u l=25.8u ; 1 pF
xrpbias pbias pquiet vss rppd w=0.5u l=50u b=95 ; 2.5 MOhm
xcpbias vdd pquiet cap_cmim w=25.8u l=25.8u ; 1 pF
* Both resistors are bypassed until release. Charged through them, the capacitors would draw
* a large share of the core's 2 uA from the bias lines while it starts.
xbypassp pbias release pquiet vdd sg13_hv_pmos w=1u l=0.5u ; on while release is low
xholdp held release vdd vdd sg13_hv_pmos w=1u l=4u ; long, release moves slowly
xholdn held release vss vss sg13_hv_nmos w=1u l=4u
xbypassn nbias held nquiet vss sg13_hv_nmos w=1u l=0.5u
* gate-input follower, the filter node sees no load
xfol vdd vss in follower follower nbias pbias snoq_opamp
xsel vdd vss follower vcm code0 code1 code2 code3 bandpass tap snoq_tapsel
* Each loop closes here, between cells, so that stab_out can break it.
xamp vdd vss tap feedback drive nquiet pquiet snoq_outamp
xfeedback vss drive feedback vcm out snoq_outfeedback
* wire loads
xwfollower follower vss cparasitic c=10f
xwnquiet nquiet vss cparasitic c=5f
xwpquiet pquiet vss cparasitic c=5f
xwheld held vss cparasitic c=5f
.ends snoq_outbuf
