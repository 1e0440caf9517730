snoq_outbuf gain, phase, bandwidth, output level, supply and tap delay
.include $ROOT/cells/snoq_outbuf.spice
.param vdd=3.3
.param code=0
.csparam code={code}
.csparam high={vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 1
* the chain's share of the supply
vchain vdd chainvdd 0
ven enable 0 {vdd}
ren enable en 1k
vhost host 0 1.2
rhost host vref 10k
xbias vdd 0 en vref nbias pbias pgood release snoq_bias
vcm vcm 0 1.4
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
vin source vcm dc 0 ac 1
rin source in 10k
xbuf chainvdd 0 in code0 code1 code2 code3 0 vcm release nbias pbias out snoq_outbuf
* electrode
cpad out 0 2p
rel out el 100
cel el 0 10p
cx out 0 0.5p
* test current into the tap for its source resistance
itap 0 xbuf.tap dc 0 ac 0
* a second output amplifier, closed into its electrode, for the load on the tap
vload loadin vcm dc 0 ac 0
xloadamp vdd 0 loadin loadfeedback loaddrive nbias pbias snoq_outamp
xloadfeedback 0 loaddrive loadfeedback vcm loadpad snoq_outfeedback
cloadpad loadpad 0 2p
rloadelectrode loadpad loadelectrode 100
cloadelectrode loadelectrode 0 10p
cloadmutual loadpad 0 0.5p

* At ss_cold the operating point from zero failed at codes 1, 6, 11 and 12, with string
* nodes of snoq_tapsel singular from the first iteration. A start near vcm converges.
.nodeset v(xbuf.follower)=1.4 v(xbuf.tap)=1.4 v(xbuf.feedback)=1.4 v(xbuf.drive)=1.4 v(out)=1.4
.nodeset v(loadfeedback)=1.4 v(loaddrive)=1.4 v(loadpad)=1.4

.control
set num_threads=1
let vout_mv = 0
let idd_ua = 0
let iq_ua = 0
let delaymax = 0
let delaymin = 1e9
let k = 0
let delay = 0
let resistance = 0
let loadff = 0
op
let const.vout_mv = (v(out) - v(vcm))*1e3
let const.idd_ua = i(vchain)*1e6
* device currents, schematic only
let const.iq_ua = @n.xbuf.xamp.xdrive.nsg13_hv_pmos[ids]*1e6
let unit_ua = @n.xbias.xref.nsg13_hv_nmos[ids]*1e6
let iq_ratio = iq_ua/unit_ua
echo "vout_dc_mv = $&vout_mv"
echo "idd_ua = $&idd_ua"
echo "iq_ua = $&iq_ua"
echo "bias_unit_ua = $&unit_ua"
echo "iq_ratio = $&iq_ratio"

ac dec 50 1k 100meg
let chain = v(out)/v(in)
let amp = v(out)/v(xbuf.tap)
let tap = v(xbuf.tap)/v(xbuf.follower)
let chainmag = mag(chain)
let chainphase = 180/pi*cph(chain)
let ampmag = mag(amp)
let ampphase = 180/pi*cph(amp)
let tapmag = mag(tap)
let ampmag_1k = 1e9
let ampmag_320k = 1e9
let ampmag_697k = 1e9
let ampphase_697k = 1e9
let chainmag_320k = 1e9
let chainmag_697k = 1e9
let chainphase_320k = 1e9
let chainphase_697k = 1e9
let tapmag_1k = 1e9
meas ac ampmag_1k find ampmag at=1k
meas ac ampmag_320k find ampmag at=320k
meas ac ampmag_697k find ampmag at=697k
meas ac ampphase_697k find ampphase at=697k
meas ac chainmag_320k find chainmag at=320k
meas ac chainmag_697k find chainmag at=697k
meas ac chainphase_320k find chainphase at=320k
meas ac chainphase_697k find chainphase at=697k
meas ac tapmag_1k find tapmag at=1k
let unmeasured = ampmag_1k + ampmag_320k + ampmag_697k + ampphase_697k + chainmag_320k + chainmag_697k
let unmeasured = unmeasured + chainphase_320k + chainphase_697k + tapmag_1k
if unmeasured > 1e8
  echo "error: a gain or phase not measured"
  quit 1
end
let half = ampmag_1k/sqrt(2)
let bandwidth = -1
meas ac bandwidth when ampmag=$&half fall=1
let peaking = 0
meas ac peaking max ampmag from=1k to=100meg
if bandwidth < 0
  echo "error: bandwidth not measured"
  quit 1
end
let bandwidth_mhz = bandwidth/1e6
let peaking_db = 20*log10(peaking/ampmag_1k)
echo "gain_dc = $&ampmag_1k"
echo "gain_320k = $&ampmag_320k"
echo "gain_697k = $&ampmag_697k"
echo "tap_ratio = $&tapmag_1k"
echo "chain_gain_320k = $&chainmag_320k"
echo "chain_gain_697k = $&chainmag_697k"
echo "phase_320k_deg = $&chainphase_320k"
echo "phase_697k_deg = $&chainphase_697k"
echo "amplifier_phase_697k_deg = $&ampphase_697k"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "peaking_db = $&peaking_db"

* the load on the tap, from the second amplifier alone
alter vin ac = 0
alter vload ac = 1
ac lin 1 697k 697k
let const.loadff = imag(-i(vload)/v(loadin))/(2*pi*697e3)
let loadff_print = loadff*1e15
echo "tap_load_ff = $&loadff_print"
alter vload ac = 0

* tap delay and source resistance at every code
while k lt 16
  let bit0 = high*(k%2)
  let bit1 = high*(floor(k/2)%2)
  let bit2 = high*(floor(k/4)%2)
  let bit3 = high*(floor(k/8)%2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vin ac = 1
  alter itap ac = 0
  ac lin 1 697k 697k
  let const.delay = -cph(v(xbuf.tap)/v(xbuf.follower))/(2*pi*697e3)*1e9
  alter vin ac = 0
  alter itap ac = 1
  ac lin 1 1k 1k
  let const.resistance = real(v(xbuf.tap))/1e3
  let loaddelay = resistance*loadff*1e12
  echo "tap_delay_ns = $&delay"
  echo "tap_source_kohm = $&resistance"
  echo "tap_rc_ns = $&loaddelay"
  if delay > delaymax
    let const.delaymax = delay
  end
  if delay < delaymin
    let const.delaymin = delay
  end
  let const.k = k + 1
end
let spread = delaymax - delaymin
echo "tap_delay_spread_ns = $&spread"
quit 0
.endc
.end
