snoq_damp block bench
.param vdd=3.3
.param vcm=1.4
.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibn vdd nbias 2u
XBN nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
Vctl vctl 0 1.0
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
Vcode codev 0 {code}

* two copies with bp held 5 mV either side of vcm give the slope
Vbpa bpa vcm dc 5m sin(0 0 320k)
Vbpb bpb vcm -5m
Vsa supa 0 {vdd}
XA supa 0 bpa vcm vctl code0 code1 code2 code3 nbias snoq_damp
XB vdd 0 bpb vcm vctl code0 code1 code2 code3 nbias snoq_damp

.options method=gear reltol=1e-4
.control
set num_threads=1

* gd against vctl at the deck's code
dc Vctl 0.3 2.2 0.01
let gd = -(i(Vbpa) - i(Vbpb))/0.01
let gd_us = gd*1e6
meas dc gd_v0p4 find gd_us at=0.4
meas dc gd_v0p6 find gd_us at=0.6
meas dc gd_v0p8 find gd_us at=0.8
meas dc gd_v1p0 find gd_us at=1.0
meas dc gd_v1p2 find gd_us at=1.2
meas dc gd_v1p4 find gd_us at=1.4
meas dc gd_v1p7 find gd_us at=1.7
meas dc gd_v2p0 find gd_us at=2.0
if gd_us[0] < 3
  meas dc vctl_3us when gd_us=3
end
meas dc vctl_15us when gd_us=15

* loop demand, 3 uS design excess plus 0.70 uS of va lag per unit of K
let need_us = 3 + 0.70*(2 + v(codev)[0])/2
set need = "$&need_us"
meas dc vctl_hold when gd_us=$need
print need_us
let idd = -i(Vsa)
meas dc idd_v2p0 find idd at=2.0
let idd_v2p0_ua = idd_v2p0*1e6
print idd_v2p0_ua

* monotonic check, smallest step of gd per 10 mV
let dg = gd_us[1,length(gd_us)-1] - gd_us[0,length(gd_us)-2]
let gd_min_step_us = vecmin(dg)
print gd_min_step_us

* segments, each bit alone against code 0, at vctl 1.0 V
alter Vctl dc = 1.0
alter Vc0 dc = 0
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
op
let g0 = -(i(Vbpa) - i(Vbpb))/0.01
set g0 = "$&g0"
alter Vc0 dc = {vdd}
op
let seg_bit0_us = (-(i(Vbpa) - i(Vbpb))/0.01 - $g0)*1e6
print seg_bit0_us
alter Vc0 dc = 0
alter Vc1 dc = {vdd}
op
let seg_bit1_us = (-(i(Vbpa) - i(Vbpb))/0.01 - $g0)*1e6
print seg_bit1_us
alter Vc1 dc = 0
alter Vc2 dc = {vdd}
op
let seg_bit2_us = (-(i(Vbpa) - i(Vbpb))/0.01 - $g0)*1e6
print seg_bit2_us
alter Vc2 dc = 0
alter Vc3 dc = {vdd}
op
let seg_bit3_us = (-(i(Vbpa) - i(Vbpb))/0.01 - $g0)*1e6
print seg_bit3_us

* 70 mV peak on bp at vctl 1.1 V and code 0, fundamental and third harmonic of the current
alter Vc3 dc = 0
alter Vctl dc = 1.1
op
let gss = -(i(Vbpa) - i(Vbpb))/0.01
set gss = "$&gss"
alter Vbpa dc = 0
alter @Vbpa[sin] = [ 0 70m 320k ]
tran 10n 9.375u 3.125u
linearize i(Vbpa)
let wt = 2*pi*320k*time
let ia = i(Vbpa) - mean(i(Vbpa))
let i1 = 2*sqrt(mean(ia*sin(wt))^2 + mean(ia*cos(wt))^2)
let i3 = 2*sqrt(mean(ia*sin(3*wt))^2 + mean(ia*cos(3*wt))^2)
let gd_70mv_ratio = i1/0.07/$gss
let hd3_current_pct = 100*i3/i1
print gd_70mv_ratio hd3_current_pct
.endc
.end
