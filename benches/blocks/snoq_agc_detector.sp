snoq_agc detector against its replica
.param vdd=3.3
.param freq=320k
.param apk=70m
.param vpk=44.6m
vsup vdd 0 {vdd}
vcm vcm 0 1.4
ibn vdd nbias 2u
xbn nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
ibp pbias 0 2u
xbp pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u

* sine, its peak as DC, and the replica at vpk
vsine bps vcm sin(0 {apk} {freq})
vpeak bpp vcm {apk}
vrepl bpr vcm {vpk}
xsine vdd 0 bps vcm vcm nbias pbias os snoq_agc_rectifier
xpeak vdd 0 bpp vcm vcm nbias pbias op snoq_agc_rectifier
xrepl vdd 0 bpr vcm vcm nbias pbias or snoq_agc_rectifier
vos os vcm 0
vop op vcm 0
vor or vcm 0

.options method=gear reltol=1e-4
.tran 2n {14/freq} {4/freq} 2n
.csparam freq={freq}
.control
set num_threads=1
run
let ios = -i(vos)
let iop = -i(vop)
let ior = -i(vor)
let t1 = 4/freq
let t2 = 14/freq
meas tran isine avg ios from=$&t1 to=$&t2
meas tran ipeak avg iop from=$&t1 to=$&t2
meas tran irepl avg ior from=$&t1 to=$&t2
if (isine gt 0) & (ipeak gt 0) & (irepl gt 0)
  let is_na = isine*1e9
  let ip_na = ipeak*1e9
  let ir_na = irepl*1e9
  let resid = 100*(irepl - isine)/isine
  let ratio = isine/ipeak
  echo "detector_sine_na = $&is_na"
  echo "detector_peak_na = $&ip_na"
  echo "replica_na = $&ir_na"
  echo "mean_to_peak = $&ratio"
  echo "detector_residual_pct = $&resid"
else
  echo "detector measure failed"
end
quit
.endc
.end
