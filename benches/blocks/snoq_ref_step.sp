snoq_ref vcm at release and after a 10% step of vref
.include $ROOT/cells/snoq_outbuf.spice
.include $ROOT/cells/snoq_ref.spice
vsup supply 0 pwl(0 0 0.5u {vdd})
rsup supply vdd 1
* en at 1 us, release 12 us later, vref 1.2 to 1.32 V at 30 us
ven ensource 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren ensource en 1k
vrelease releasesource 0 pulse(0 {vdd} 13u 10n 10n 1 2)
rrelease releasesource release 1k
vhost host 0 pwl(0 1.2 30u 1.2 30.01u 1.32)
rhost host vref 10k
xbias vdd 0 en vref nbias pbias pgood biasrelease snoq_bias
xdut vdd 0 en release vref nbias pbias vcm vcmref vpk vkick vpreset snoq_ref

* The rest of the circuit as load. The oscillator is broken at va and at the chain inputs,
* which follow vcm through 1 us, as the filter nodes do; a fixed level would draw 28 uA
* of chain current from vcm after the step. The K amplifier is not here: with it the
* operating point fails at ss, 2.7 V (gmin and source stepping, then a transient op). Its 21
* gates on vcm measured 0.63 to 0.92 pF from 1 to 30 MHz at tt and ss_cold.
rsignal vcm signal 100k
csignal signal 0 10p
ckamp vcm 0 1p
xfilt vdd 0 signal lp bp vcm vkick release nbias pbias snoq_filter
xatten bp bpa vcm 0 snoq_atten
* The AGC stays held: released without the oscillator, its integrator runs into a rail.
* Held, its switches load vcm and vpreset more than the running loop does.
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
save vcm vcmref
tran 10n 330u
let failed = 0
let held = 0
let heldearlier = 0
let released = 0
let releasedlater = 0
let start = 0
let final = 0
let finalearlier = 0
let after = 0
let t90 = -1
meas tran heldearlier avg v(vcm) from=11.5u to=11.95u
meas tran held avg v(vcm) from=12.5u to=12.95u
meas tran released avg v(vcm) from=13.5u to=14.5u
meas tran releasedlater avg v(vcm) from=28.5u to=29.95u
meas tran start avg v(vcm) from=29.5u to=29.99u
meas tran after find v(vcm) at=31u
meas tran finalearlier avg v(vcm) from=300u to=310u
meas tran final avg v(vcm) from=320u to=330u
let change = final - start
* the levels before release and at the end must have settled, or they are snapshots
let before_mv = abs(held - heldearlier)*1e3
if before_mv > 0.02
  echo "error: vcm moves $&before_mv mV in the 1 us before release"
  let failed = 1
end
let end_mv = abs(final - finalearlier)*1e3
let end_limit = abs(change)*0.5
if end_mv > end_limit
  echo "error: vcm moves $&end_mv mV over the last 20 us, more than 0.05% of its change"
  let failed = 1
end
let target = start + 0.9*change
meas tran t90 when v(vcm)=$&target rise=1 from=30u
let vcm_release_step_mv = (released - held)*1e3
let vcm_release_drift_mv = (releasedlater - held)*1e3
let vcm_change_mv = change*1e3
let vcm_rate_mv_per_us = (after - start)*1e3
let vcm_t90_us = (t90 - 30e-6)*1e6
echo "vcm_release_step_mv = $&vcm_release_step_mv"
echo "vcm_release_drift_mv = $&vcm_release_drift_mv"
echo "vcm_change_mv = $&vcm_change_mv"
echo "vcm_rate_mv_per_us = $&vcm_rate_mv_per_us"
echo "vcm_t90_us = $&vcm_t90_us"
set failures = "$&failed"
* Amplitude that the vcm ramp leaves on a lossless resonator at 320 kHz whose grounded
* capacitors C1 = 2 C2 hold their charge: sqrt(1 + C2/C1) times the 320 kHz part of dvcm/dt.
linearize v(vcm)
let last = length(v(vcm)) - 1
let before = last - 1
let dvcm = v(vcm)[1,$&last] - v(vcm)[0,$&before]
let moment = time[1,$&last]
let window = moment ge 30u
let omega = 2*pi*320e3
let inphase = mean(dvcm*cos(omega*moment)*window)*length(dvcm)
let quadrature = mean(dvcm*sin(omega*moment)*window)*length(dvcm)
let bp_kick_mv = sqrt(1.5)*sqrt(inphase^2 + quadrature^2)*1e3
echo "bp_kick_mv = $&bp_kick_mv"
if $failures > 0
  quit 1
end
quit 0
.endc
.end
