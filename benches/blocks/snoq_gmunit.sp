snoq_gmunit block bench
.param vdd=3.3
.param vcm=1.4

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibn vdd nbias 2u
XBN nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
Von on 0 {vdd}

* differential input around vcm, output held at vout
Vd vd 0 0
Bp inp 0 V = v(vcm) + v(vd)/2
Bn inn 0 V = v(vcm) - v(vd)/2
Vout out 0 {vcm}
Vsup sup 0 {vdd}
XDUT sup 0 inp inn out nbias on dut_source1 dut_source2 snoq_gmunit
* second copy for the input capacitance of inp
Vi2 inp2 0 {vcm}
Vo2 out2 0 {vcm}
XIN vdd 0 inp2 vcm out2 nbias on in_source1 in_source2 snoq_gmunit

.options method=gear reltol=1e-4
.control
set num_threads=1

* gm, tail and offset at zero input
dc Vd -0.01 0.01 0.01
let iout = i(Vout)
let gm_us = (iout[2] - iout[0])/0.02*1e6
let tail_ua = -i(Vsup)[1]*1e6
let offset_na = iout[1]*1e9
let gm0 = (iout[2] - iout[0])/0.02
let it0 = -i(Vsup)[1]
print gm_us tail_ua offset_na
set gm0 = "$&gm0"
set it0 = "$&it0"

* peak output at 290 mV
dc Vd -0.29 0.29 0.58
let ip = i(Vout)
let peak_over_tail = vecmax(abs(ip))/$it0
let gm_ratio_290 = (ip[1] - ip[0])/0.58/$gm0
print peak_over_tail gm_ratio_290

* output conductance at vcm and at the swing ends
dc Vout 1.09 1.71 0.01
let io = i(Vout)
let gout_us = (io[30] - io[32])/0.02*1e6
let gout_lo_us = (io[0] - io[2])/0.02*1e6
let gout_hi_us = (io[60] - io[62])/0.02*1e6
print gout_us gout_lo_us gout_hi_us

* gm at input common mode 1.1 V and 1.7 V
alter Vcm dc = 1.1
dc Vd -0.01 0.01 0.02
let ia = i(Vout)
let gm_cm_lo_us = (ia[1] - ia[0])/0.02*1e6
print gm_cm_lo_us
alter Vcm dc = 1.7
dc Vd -0.01 0.01 0.02
let ib = i(Vout)
let gm_cm_hi_us = (ib[1] - ib[0])/0.02*1e6
print gm_cm_hi_us

* output capacitance, on and off
alter Vcm dc = 1.4
alter Vout dc = 1.4
alter Vout acmag = 1
ac lin 1 1meg 1meg
let cout_ff = -imag(i(Vout))/(2*pi*1e6)*1e15
print cout_ff
alter Vout acmag = 0
alter Vi2 acmag = 1
ac lin 1 1meg 1meg
let cin_ff = -imag(i(Vi2))/(2*pi*1e6)*1e15
print cin_ff
alter Vi2 acmag = 0
alter Vout acmag = 1

* off state
alter Von dc = 0
ac lin 1 1meg 1meg
let cout_off_ff = -imag(i(Vout))/(2*pi*1e6)*1e15
print cout_off_ff
dc Vout 1.1 1.7 0.6
let ileak_off_na = vecmax(abs(i(Vout)))*1e9
let isup_off_na = vecmax(abs(i(Vsup)))*1e9
print ileak_off_na isup_off_na
.endc
.end
