snoq core net conductance on bp at the oscillation frequency, damping at the preset
.param vdd=3.3
Vdd vdd 0 {vdd}
Vcm vcm 0 1.4
Vkick vkick 0 1.47
Vpre vpreset 0 1.175
Vctl vctl 0 1.175
vhost host 0 1.2
rhost host vref 10k
Xbias vdd 0 vdd vref nbias pbias pgood release snoq_bias
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0

Xfilter vdd 0 va lp bp vcm vkick vdd nbias pbias snoq_filter
Xkamp vdd 0 lp bpa va vcm code0 code1 code2 code3 nbias pbias snoq_kamp
Xatten bp bpa vcm 0 snoq_atten
Xdamp vdd 0 bp vcm vctl vpreset nbias pbias snoq_damp
* the output chains' followers load bp and lp
Xfollowlp vdd 0 lp fl fl nbias pbias snoq_opamp
Xfollowbp vdd 0 bp fb fb nbias pbias snoq_opamp
Iprobe 0 bp dc 0 ac 1
* bp and lp held at vcm for the operating point only; 1 kH is open at the signal
Lholdbp bp vcm 1k
Lholdlp lp vcm 1k
.nodeset v(va)=1.4 v(bpa)=1.4 v(nbias)=0.6 v(pbias)=2.5

* The kit's OSDI devices get no gmin, and the sources of the units switched off float, so
* the operating point needs a shunt on every node; 1 TOhm does not move a figure.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
print v(bp) v(lp) v(va) v(bpa) v(vctl)
foreach code 0 5 10 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let v0 = b0*3.3
  let v1 = b1*3.3
  let v2 = b2*3.3
  let v3 = b3*3.3
  alter Vc0 dc = $&v0
  alter Vc1 dc = $&v1
  alter Vc2 dc = $&v2
  alter Vc3 dc = $&v3
  ac lin 801 200k 900k
  let y = 1/v(bp)
  let b = imag(y)
  let g = real(y)
  * the resonance is where the susceptance crosses zero rising
  meas ac fres when b=0 cross=1
  meas ac gnet find g at=$&fres
  let gnet_us = gnet*1e6
  let fres_khz = fres/1e3
  echo "code $code: fres_khz $&fres_khz gnet_us $&gnet_us"
  echo "gnet_us = $&gnet_us"
end
.endc
.end
