snoq_outbuf gain, phase, output level, supply and tap source resistance
.param vdd=3.3
.param code=0
vsup vdd 0 {vdd}
vcell vcellp 0 {vdd}
vcm vcm 0 1.4
ibn vdd nbias 2u
xbn nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
ibp pbias 0 2u
xbp pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u
* code pins through 1 kOhm
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}
rb0 b0 code0 1k
rb1 b1 code1 1k
rb2 b2 code2 1k
rb3 b3 code3 1k
vin in vcm dc 0 ac 1
xbuf vcellp 0 in code0 code1 code2 code3 vcm nbias pbias out snoq_outbuf
* electrode
cpad out 0 2p
rel out el 100
cel el 0 10p
cx out 0 0.5p
* test current into the tap for its source resistance
itap 0 xbuf.tap dc 0 ac 0
.csparam code={code}
.control
set num_threads=1
let vout_mv = 0
let idd_ua = 0
let g320 = 0
let g697 = 0
let p320 = 0
let p697 = 0
let tdelay = 0
op
let const.vout_mv = (v(out) - v(vcm))*1e3
let const.idd_ua = -i(vcell)*1e6
ac lin 3 1k 697k 348k
let g = v(out)/v(in)
let gtap = v(xbuf.tap)/v(xbuf.follower)
let gdb = mag(g)
let gph = 180*cph(g)/pi
let tph = 180*cph(gtap)/pi
let const.g320 = gdb[1]
let const.g697 = gdb[2]
let const.p320 = gph[1]
let const.p697 = gph[2]
let const.tdelay = -tph[2]/360/697e3*1e9
alter vin ac = 0
alter itap ac = 1
ac lin 3 1k 697k 348k
let zt = v(xbuf.tap)
let rtap = real(zt[0])/1e3
echo "vout_dc_mv = $&vout_mv"
echo "idd_ua = $&idd_ua"
echo "gain_320k = $&g320"
echo "gain_697k = $&g697"
echo "phase_320k_deg = $&p320"
echo "phase_697k_deg = $&p697"
echo "tap_source_kohm = $&rtap"
echo "tap_delay_ns = $&tdelay"
quit
.endc
.end
