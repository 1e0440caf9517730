snoq_damp block bench
.param vdd=3.3
.param vcm=1.4
.param vpreset=1.0

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vpre vpreset 0 {vpreset}
* the real bias cell, so the preset damping follows R_B as in the circuit
vhost host 0 1.2
rhost host vref 10k
Xbias vdd 0 vdd vref nbias pbias pgood release snoq_bias
Vctl vctl 0 {vpreset}

* two copies with bp held 5 mV either side of vcm give the slope
Vbpa bpa vcm dc 5m sin(0 0 320k)
Vbpb bpb vcm -5m
Vsa supa 0 {vdd}
XA supa 0 bpa vcm vctl vpreset nbias pbias snoq_damp
XB vdd 0 bpb vcm vctl vpreset nbias pbias snoq_damp

.options method=gear reltol=1e-4
.control
set num_threads=1

* gd against vctl
dc Vctl 0 2.2 0.01
let gd = -(i(Vbpa) - i(Vbpb))/0.01
let gd_us = gd*1e6
let x = v(vctl) - v(vpreset)
meas dc gd_preset_us find gd_us at=1.0
meas dc gd_m500_us find gd_us at=0.5
meas dc gd_m250_us find gd_us at=0.75
meas dc gd_p250_us find gd_us at=1.25
meas dc gd_p500_us find gd_us at=1.5
let slope = (gd_p250_us - gd_m250_us)/0.5
print slope
let idd = -i(Vsa)
meas dc idd_preset find idd at=1.0
let idd_ua = idd_preset*1e6
print idd_ua
let offset = (i(Vbpa) + i(Vbpb))/2
meas dc offset_na find offset at=1.0
let offset_current_na = offset_na*1e9
print offset_current_na
wrdata damp_gd.txt gd_us

* 70 mV peak on bp at the preset, fundamental and third harmonic of the current
alter Vctl dc = 1.0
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
