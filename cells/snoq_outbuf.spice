* SNOQ output chain
.subckt snoq_outbuf vdd vss in code0 code1 code2 code3 vcm nbias pbias out
* gate-input follower, the filter node sees no load
xfol vdd vss in follower follower nbias pbias snoq_opamp
xsel vdd vss follower vcm code0 code1 code2 code3 tap snoq_tapsel
* Each loop closes here, between cells, so that stab_out can break it.
xamp vdd vss tap feedback drive nbias pbias snoq_outamp
xfeedback vss drive feedback vcm out snoq_outfeedback
* wire load
xwfollower follower vss cparasitic c=10f
.ends snoq_outbuf
