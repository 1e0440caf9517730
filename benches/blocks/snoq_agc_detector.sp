snoq_agc detector against its replica
.param vdd=3.3
.param vrep=127.3m
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}
ibn aux nbias 2u
xbn nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
ibp pbias 0 2u
xbp pbias pbias aux aux sg13_hv_pmos w=20u l=2u

* references through their source impedance
vcm0 cm0 0 1.4
vpk0 pk0 0 {1.4 + vrep}
xrcm cm0 vcm 0 rppd w=2u l=7.5u  ; 1 kOhm, vcm follower
xrcmref cm0 vcmref 0 rppd w=1u l=38u  ; 10 kOhm, string tap
xrpk pk0 vpk 0 rppd w=1u l=38u

* out_bp: the output amplifier through 1 kOhm into the electrode
vsine src cm0 dc 0 sin(0 0.2 320k)
xrout src out_bp 0 rppd w=2u l=7.5u
cpad out_bp 0 2p
relec out_bp electrode 100
celec electrode 0 10p

xdut vdd 0 out_bp vcm vpk vcmref nbias pbias 0 vdd det rep snoq_agc_detector
* the integrator holds its input at vcm
vdet det cm0 0
vrep rep cm0 0

.options method=gear reltol=1e-4
.control
set num_threads=1

op
let idd_ua = -i(vsup)*1e6
print idd_ua

* each run settles 12 us, then two windows of five periods
set flist = ( 320k 320k 320k 320k 320k 320k 697k 697k )
set alist = ( 0.1 0.15 0.19 0.2 0.21 0.25 0.19 0.21 )
set n = 1
set worst = 0
repeat 8
  alter @vsine[sin] = [ 0 $alist[$n] $flist[$n] ]
  let t2 = 12u + 5/$flist[$n]
  let t3 = 12u + 10/$flist[$n]
  let step = 1/(200*$flist[$n])
  set t2 = "$&t2"
  set t3 = "$&t3"
  set step = "$&step"
  tran $step $t3 0 $step
  meas tran first avg vdet#branch from=12u to=$t2
  meas tran second avg vdet#branch from=$t2 to=$t3
  meas tran replica avg vrep#branch from=$t2 to=$t3
  meas tran top max v(out_bp) from=$t2 to=$t3
  meas tran bottom min v(out_bp) from=$t2 to=$t3
  let drift = 100*abs(second - first)/abs(second)
  let worse = max(drift, $worst)
  set worst = "$&worse"
  let det = -second
  let amp = (top - bottom)/2
  set det$n = "$&det"
  set rep$n = "$&replica"
  set amp$n = "$&amp"
  let next = $n + 1
  set n = "$&next"
end

* mean output against amplitude at 320 kHz
let mean_na_100 = $det1*1e9
let mean_na_150 = $det2*1e9
let mean_na_200 = $det4*1e9
let mean_na_250 = $det6*1e9
let replica_na = $rep4*1e9
let slope_low = ($det2 - $det1)/($amp2 - $amp1)
let slope_high = ($det6 - $det4)/($amp6 - $amp4)
let gain_250_ratio = slope_high/slope_low
compose ax values $amp1 $amp2 $amp4 $amp6
compose dy values $det1 $det2 $det4 $det6
let dx = ax - mean(ax)
let fit = mean(dy) + dx*mean(dx*(dy - mean(dy)))/mean(dx*dx)
let linearity_pct = 100*vecmax(abs(dy - fit))/$det4
print mean_na_100 mean_na_150 mean_na_200 mean_na_250 replica_na gain_250_ratio linearity_pct

* balance amplitude from the points either side of 200 mV
let gm320 = ($det5 - $det3)/($amp5 - $amp3)
let balance320 = $amp3 + ($rep4 - $det3)/gm320
let gm697 = ($det8 - $det7)/($amp8 - $amp7)
let balance697 = $amp7 + ($rep7 - $det7)/gm697
let residual_320k_pct = 100*(balance320 - 0.2)/0.2
let residual_697k_pct = 100*(balance697 - 0.2)/0.2
let gm_320k_na_per_mv = gm320*1e6
let gm_697k_na_per_mv = gm697*1e6
print residual_320k_pct residual_697k_pct gm_320k_na_per_mv gm_697k_na_per_mv

* offset in mV of out_bp amplitude, and referred to the replica's DC input
let balance_error_mv = 1000*(balance320 - 0.2)
let offset_mv = balance_error_mv*2/pi
let settle_pct = $worst
print balance_error_mv offset_mv settle_pct
.endc
.end
