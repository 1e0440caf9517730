snoq_tapsel tap ratio and source resistance per code
.param vdd=3.3
vsup vdd 0 {vdd}
vtop top 0 1.5
vbot bottom 0 1.4
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vband bandpass 0 0
xsel vdd 0 top bottom code0 code1 code2 code3 bandpass tap snoq_tapsel
* a copy with a test current for the source resistance
xres vdd 0 top bottom code0 code1 code2 code3 bandpass tapr snoq_tapsel
itest 0 tapr 1u
.csparam vdd={vdd}
.control
set num_threads=1
let rmax = 0
let rmin = 1e9
let k = 0
while k lt 16
  let b0 = vdd*(k%2)
  let b1 = vdd*(floor(k/2)%2)
  let b2 = vdd*(floor(k/4)%2)
  let b3 = vdd*(floor(k/8)%2)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  op
  let ratio = (v(tap) - 1.4)/0.1
  let rk = (v(tapr) - v(tap))/1u/1e3
  if rk gt rmax
    let const.rmax = rk
  end
  if rk lt rmin
    let const.rmin = rk
  end
  echo "tap_ratio_code$&k = $&ratio"
  echo "tap_source_kohm_code$&k = $&rk"
  let const.k = k + 1
end
* the bandpass chain's own tap
alter vband dc = $&vdd
op
let ratio = (v(tap) - 1.4)/0.1
let rk = (v(tapr) - v(tap))/1u/1e3
echo "tap_ratio_bandpass = $&ratio"
echo "tap_source_kohm_bandpass = $&rk"
if rk gt rmax
  let const.rmax = rk
end
if rk lt rmin
  let const.rmin = rk
end
echo "tap_source_kohm_max = $&rmax"
echo "tap_source_kohm_min = $&rmin"
quit
.endc
.end
