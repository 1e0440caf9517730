snoq_outbuf distortion with a clean sine at the input, from power-up
.include $ROOT/cells/snoq_outbuf.spice
.param vdd=3.3
.param code=0
.param freq=697k
* the tap times the input is 32.1 mV at every code
.param amplitude={32.1m/sqrt((4 + code)/19)}
* the run ends on a whole period; the last six are measured, the six before them check settling
.param periods={ceil(16u*freq) + 12}
.csparam freq={freq}
.csparam step={1/freq/256}
.csparam tstop={periods/freq}

* supply through 1 Ohm, the chain's share sensed by vchain
vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply vdd 1
vchain vdd chainvdd 0
ven enable 0 pulse(0 {vdd} 6u 10n 10n 1 2)
ren enable en 1k
vhost host 0 1.2
rhost host vref 10k
xbias vdd 0 en vref nbias pbias pgood release snoq_bias
vcm vcm 0 pwl(0 0 0.5u 1.4)
* code pins through 1 kOhm
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}
rb0 b0 code0 1k
rb1 b1 code1 1k
rb2 b2 code2 1k
rb3 b3 code3 1k
* the filter node through 10 kOhm
vin source vcm sin(0 {amplitude} {freq})
rin source in 10k
xbuf chainvdd 0 in code0 code1 code2 code3 0 vcm release nbias pbias out snoq_outbuf
* electrode
cpad out 0 2p
rel out el 100
cel el 0 10p
cx out 0 0.5p

.save v(in) v(vcm) v(out) v(xbuf.tap) i(vchain)
.control
set num_threads=1
let peak_ua = 0
let slew_ua_ns = 0
let off_na = 0
tran $&step $&tstop 0 $&step uic
if time[length(time)-1] < tstop*0.9999
  echo "error: the transient stopped early"
  quit 1
end
let idd = i(vchain)
let slew = abs(deriv(idd))
let slew_peak = -1
let idd_off = -1
meas tran slew_peak max slew from=5.95u to=16u
meas tran idd_off avg idd from=5u to=5.95u
let idd_peak = -1
meas tran idd_peak max idd from=5.95u to=16u
if idd_peak lt 0
  echo "error: no supply current after enable"
  quit 1
end
let const.peak_ua = idd_peak*1e6
let const.slew_ua_ns = slew_peak*1e-3
let const.off_na = idd_off*1e9
let wave_in = v(in) - v(vcm)
let wave_tap = v(xbuf.tap) - v(vcm)
let wave_out = v(out) - v(vcm)
linearize wave_in wave_tap wave_out
let omega = 2*pi*freq
let t = time
* last six periods and the six before them
let tend = tstop - step/2
let tmid = tstop - 6/freq - step/2
let tbegin = tstop - 12/freq - step/2
let last = (t ge tmid) * (t lt tend)
let before = (t ge tbegin) * (t lt tmid)
if mean(last) eq 0 or mean(before) eq 0
  echo "error: no samples in a window"
  quit 1
end
* the input, the tap and the output
foreach node in tap out
  let x = wave_$node
  let a1 = 2*mean(x*cos(omega*t)*last)/mean(last)
  let b1 = 2*mean(x*sin(omega*t)*last)/mean(last)
  let fundamental = sqrt(a1^2 + b1^2)
  let a1p = 2*mean(x*cos(omega*t)*before)/mean(before)
  let b1p = 2*mean(x*sin(omega*t)*before)/mean(before)
  let fundamentalp = sqrt(a1p^2 + b1p^2)
  let rest = 0
  let k = 2
  while k le 9
    let ak = 2*mean(x*cos(k*omega*t)*last)/mean(last)
    let bk = 2*mean(x*sin(k*omega*t)*last)/mean(last)
    let rest = rest + ak^2 + bk^2
    if k eq 2
      let h2 = 100*sqrt(ak^2 + bk^2)/fundamental
    end
    if k eq 3
      let h3 = 100*sqrt(ak^2 + bk^2)/fundamental
    end
    let k = k + 1
  end
  let thd = 100*sqrt(rest)/fundamental
  let peak_mv = 1e3*fundamental
  let settle = 100*(fundamental/fundamentalp - 1)
  let dc_mv = 1e3*mean(x*last)/mean(last)
  echo "thd_{$node}_pct = $&thd"
  echo "h2_{$node}_pct = $&h2"
  echo "h3_{$node}_pct = $&h3"
  echo "peak_{$node}_mv = $&peak_mv"
  echo "settle_{$node}_pct = $&settle"
  echo "dc_{$node}_mv = $&dc_mv"
  let lag_{$node} = 180/pi*ph(a1 + j(b1))
  let peak_mv_{$node} = peak_mv
end
let gain = peak_mv_out/peak_mv_in
let phase = lag_in - lag_out
echo "chain_gain = $&gain"
echo "chain_phase_deg = $&phase"
echo "idd_off_na = $&off_na"
echo "idd_enable_peak_ua = $&peak_ua"
echo "idd_enable_slew_ua_per_ns = $&slew_ua_ns"
quit 0
.endc
.end
