* snoq_ref
.subckt snoq_ref vdd vss en release vref nbias pbias vcm vcmref vpk vkick vpreset
* reference buffer and string
xbuffer vdd vss en vref feedback vpk nbias snoq_buffer
xstring vdd vss en vpk kicktap vcmref feedback vcm presettap snoq_string
* The held C1 and AGC integrator couple to vcm. Fed from the string taps, they
* would move vcmref and close a second loop around the vcm follower until release.
xkickbuffer vdd vss en kicktap vkick vkick nbias snoq_buffer
xpresetbuffer vdd vss en presettap vpreset vpreset nbias snoq_buffer
* vcm through its own buffer and a second-order filter shorted until release
xfilterbuffer vdd vss en vcmref filterin filterin nbias snoq_buffer
xfilter vdd vss en release filterin filtered vcm snoq_vcmfilter
* vcm follower, holds vcm against the chain and transconductor currents
xfollow vdd vss filtered vcm vcm nbias pbias snoq_follower
.ends
