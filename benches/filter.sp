snoq_filter alone: w0 from the lowpass phase, with the next stages as loads
.param vcm=1.4

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
* the bias cell's 2 uA into an nbias diode, as in snoq_bias
Ibias vdd nbias 2u
XMbias nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
Rpbias vdd pbias 1meg

* va from the kamp output, about 1/gm2
Vva va_source 0 dc {vcm} ac 1
Rva va_source va 50k

* released: hold switches off, kick level at vcm
Vpgood pgood 0 {vdd}
Vkick vkick 0 {vcm}

Xdut vdd 0 va lp bp vcm vkick pgood nbias pbias snoq_filter

* next stages on lp: 17 kamp unit inputs (27 fF each) and the output follower
Clp lp 0 0.5p
* on bp: the 540 kOhm divider to vcm, the damping pair and the output follower
Rbp bp vcm 540k
Cbp bp 0 0.3p

* Without a guess at the loop nodes, gmin stepping failed on the extracted cell and
* the operating point took 15 minutes of source stepping.
.nodeset v(lp)={vcm} v(bp)={vcm}

.control
set num_threads=1
op
let lp_mv = (v(lp) - v(vcm))*1e3
let bp_mv = (v(bp) - v(vcm))*1e3
print lp_mv bp_mv
ac dec 200 50k 2meg
let phase = cph(v(lp)/v(va))
* a failed meas keeps the old value, so start from zero
let f0 = 0
meas ac f0 when phase=-1.5707963
if f0 > 0
  let f0_khz = f0/1e3
  print f0_khz
else
  echo "no -90 degree point of lp over va"
end
.endc
.end
