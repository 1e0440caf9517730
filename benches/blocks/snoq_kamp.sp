snoq_kamp block bench
.param vdd=3.3
.param vcm=1.4
.param code=15
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibn vdd nbias 2u
XBN nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
Ibp pbias 0 2u
XBP pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k

* lp is vcm plus a DC step and a sine, bpa held at vcm
Vlp lp vcm dc 0 sin(0 0 697k)
Vbpa bpa vcm dc 0
Iva 0 va dc 0 ac 1
Vsup sup 0 {vdd}
XDUT sup 0 lp bpa va vcm code0 code1 code2 code3 nbias pbias snoq_kamp

.options method=gear reltol=1e-4
.control
set num_threads=1

* K at the deck's code
dc Vlp -0.005 0.005 0.005
let k = -(v(va)[2] - v(va)[0])/0.01
let va_offset_mv = (v(va)[1] - 1.4)*1e3
let idd_ua = -i(Vsup)[1]*1e6
print k va_offset_mv idd_ua
dc Vbpa -0.005 0.005 0.01
let kb = (v(va)[1] - v(va)[0])/0.01
print kb

* va node at the deck's code
ac lin 1 1meg 1meg
let yva = 1/v(va)
let cva_ff = imag(yva)/(2*pi*1e6)*1e15
let gva_us = real(yva)*1e6
let fva_mhz = real(yva)/imag(yva)
print cva_ff gva_us fva_mhz

* K at codes 0 and 15
alter Vc0 dc = 0
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
dc Vlp -0.005 0.005 0.01
let k_code0 = -(v(va)[1] - v(va)[0])/0.01
print k_code0
alter Vc0 dc = {vdd}
alter Vc1 dc = {vdd}
alter Vc2 dc = {vdd}
alter Vc3 dc = {vdd}
dc Vlp -0.005 0.005 0.01
let k_code15 = -(v(va)[1] - v(va)[0])/0.01
print k_code15
set k15 = "$&k_code15"

* K against the va amplitude at code 15, fundamental over four periods
* lp is scaled by 1/K for va peaks of 32, 100, 200 and 290 mV, since gm2 carries the va swing
let alp = 0.032/$k15
set alpv = "$&alp"
alter @Vlp[sin] = [ 0 $alpv 697k ]
tran 5n 8.6083u 2.8694u
linearize v(va)
let wt = 2*pi*697k*time
let vac = v(va) - mean(v(va))
let kt = 2*sqrt(mean(vac*sin(wt))^2 + mean(vac*cos(wt))^2)/$alpv
set kt0 = "$&kt"
let alp = 0.1/$k15
set alpv = "$&alp"
alter @Vlp[sin] = [ 0 $alpv 697k ]
tran 5n 8.6083u 2.8694u
linearize v(va)
let wt = 2*pi*697k*time
let vac = v(va) - mean(v(va))
let kt = 2*sqrt(mean(vac*sin(wt))^2 + mean(vac*cos(wt))^2)/$alpv
set kt1 = "$&kt"
let alp = 0.2/$k15
set alpv = "$&alp"
alter @Vlp[sin] = [ 0 $alpv 697k ]
tran 5n 8.6083u 2.8694u
linearize v(va)
let wt = 2*pi*697k*time
let vac = v(va) - mean(v(va))
let kt = 2*sqrt(mean(vac*sin(wt))^2 + mean(vac*cos(wt))^2)/$alpv
set kt2 = "$&kt"
let alp = 0.29/$k15
set alpv = "$&alp"
alter @Vlp[sin] = [ 0 $alpv 697k ]
tran 5n 8.6083u 2.8694u
linearize v(va)
let wt = 2*pi*697k*time
let vac = v(va) - mean(v(va))
let kt = 2*sqrt(mean(vac*sin(wt))^2 + mean(vac*cos(wt))^2)/$alpv
set kt3 = "$&kt"
let k_small = $kt0
let k_100 = $kt1
let k_200 = $kt2
let k_290 = $kt3
let k_compression_pct = 100*(1 - k_290/k_small)
print k_small k_100 k_200 k_290 k_compression_pct
.endc
.end
