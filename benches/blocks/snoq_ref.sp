snoq_ref levels, supply current and vcm impedance
.include $ROOT/cells/snoq_outbuf.spice
.include $ROOT/cells/snoq_ref.spice
vsup supply 0 pwl(0 0 0.5u {vdd})
rsup supply vdd 1
* snoq_ref on a supply of its own, for its current
vcell cellsupply 0 pwl(0 0 0.5u {vdd})
rcell cellsupply vddref 1
ven ensource 0 pulse(0 {vdd} 2u 10n 10n 1 2)
ren ensource en 1k
vrelease releasesource 0 pulse(0 {vdd} 14u 10n 10n 1 2)
rrelease releasesource release 1k
vhost host 0 1.2
rhost host vref 10k
xbias vdd 0 en vref nbias pbias pgood biasrelease snoq_bias
xdut vddref 0 en release vref nbias pbias vcm vcmref vpk vkick vpreset snoq_ref
* current probe on vcm for its impedance
iprobe 0 vcm dc 0 ac 0

* The rest of the circuit as load. The oscillator is broken at va and at the chain inputs,
* which sit on a quiet source at the filter level. The K amplifier is not here: with it the
* operating point fails at ss, 2.7 V (gmin and source stepping, then a transient op). Its 21
* gates on vcm measured 0.63 to 0.92 pF from 1 to 30 MHz at tt and ss_cold, and this 1 pF
* moved every margin here as the cell itself did at tt, within 1.4 degrees.
vsignal signal 0 1.4
ckamp vcm 0 1p
* Filter and AGC stay held. Released without the oscillator, the filter's integrators
* leave an operating point that Newton misses at ss_cold, and the AGC runs into a rail.
* Held, they load vcm, vkick and vpreset more than the running circuit does.
xfilt vdd 0 signal lp bp vcm vkick 0 nbias pbias snoq_filter
xatten bp bpa vcm 0 snoq_atten
xagc vdd 0 en 0 out_bp vpk vcmref vcm vpreset nbias pbias vctl snoq_agc
xdamp vdd 0 bp vcm vctl vpreset nbias pbias snoq_damp
xoutlp vdd 0 signal vdd vdd vdd vdd 0 vcm release nbias pbias out_lp snoq_outbuf
xoutbp vdd 0 signal 0 0 0 0 vdd vcm release nbias pbias out_bp snoq_outbuf
* electrodes
cpadlp out_lp 0 2p
relp out_lp elp 100
celp elp 0 10p
cpadbp out_bp 0 2p
rebp out_bp ebp 100
cebp ebp 0 10p
cmutual out_lp out_bp 0.5p

.control
set num_threads=1
save vcm vcmref vpk vkick vpreset vdd vcell#branch
* en at 2 us, release at 14 us
tran 20n 44u
let failed = 0
let idd_off = 0
let idd = 0
let heldkick = 0
let heldpreset = 0
let heldcm = 0
let cm = 0
let pk = 0
let drift = 1
meas tran idd_off avg i(vcell) from=1.5u to=1.9u
meas tran idd avg i(vcell) from=40u to=44u
meas tran heldkick avg v(vkick) from=13.5u to=13.9u
meas tran heldcmref avg v(vcmref) from=13.5u to=13.9u
meas tran heldpreset avg v(vpreset) from=13.5u to=13.9u
meas tran heldcm avg v(vcm) from=13.5u to=13.9u
meas tran cm avg v(vcm) from=43u to=44u
meas tran cmref avg v(vcmref) from=43u to=44u
meas tran pk avg v(vpk) from=43u to=44u
meas tran cmearlier avg v(vcm) from=38u to=39u
let drift = abs(cm - cmearlier)*1e3
* vcm settles within 0.1 mV after release, or the levels are snapshots
if drift > 0.1
  echo "error: vcm still moves $&drift mV between 38 and 44 us"
  let failed = 1
end
let vcm_v = cm
let vpk_minus_vcmref_mv = (pk - cmref)*1e3
let vkick_minus_vcmref_mv = (heldkick - heldcmref)*1e3
let vcm_minus_vcmref_held_mv = (heldcm - heldcmref)*1e3
let vpreset_v = heldpreset
let idd_ua = -idd*1e6
let idd_off_ua = -idd_off*1e6
echo "vcm = $&vcm_v"
echo "vpk_minus_vcmref_mv = $&vpk_minus_vcmref_mv"
echo "vkick_minus_vcmref_mv = $&vkick_minus_vcmref_mv"
echo "vcm_minus_vcmref_held_mv = $&vcm_minus_vcmref_held_mv"
echo "vpreset = $&vpreset_v"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
set failures = "$&failed"
* impedance after release, enable and release held high
let supplyvalue = v(vdd)[length(v(vdd))-1]
set supplyvoltage = "$&supplyvalue"
alter @vsup[pwl] = [ 0 $supplyvoltage 1 $supplyvoltage ]
alter @vcell[pwl] = [ 0 $supplyvoltage 1 $supplyvoltage ]
alter @ven[pulse] = [ $supplyvoltage $supplyvoltage 0 10n 10n 1 2 ]
alter @vrelease[pulse] = [ $supplyvoltage $supplyvoltage 0 10n 10n 1 2 ]
alter iprobe ac = 1
save all
ac lin 3 320k 700k
let zvcm = mag(v(vcm))
let zlow = zvcm[0]
let zhigh = zvcm[2]
echo "zvcm_320k_ohm = $&zlow"
echo "zvcm_700k_ohm = $&zhigh"
if $failures > 0
  quit 1
end
quit 0
.endc
.end
