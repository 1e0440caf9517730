snoq_ref levels and supply current
.param vdd=3.3
vsup supply 0 {vdd}
rsup supply vdd 1
ven en 0 {vdd}
vhost host 0 1.2
rhost host vref 10k
* bias stand-in
ibn vdd nbias 2u
xbn nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
ibp pbias 0 2u
xbp pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u
x1 vdd 0 en vref nbias pbias vcm vcmref vpk vkick vpreset snoq_ref
* user load on vcm
cvcm vcm 0 3p
* current probe on vcm for its impedance
iprobe 0 vcm dc 0 ac 1
.control
set num_threads=1
op
* bias stand-in draws 4 uA of the supply
let vcm_v = v(vcm)
let vpk_mv = (v(vpk) - v(vcmref))*1e3
let vkick_mv = (v(vkick) - v(vcmref))*1e3
let vpreset_v = v(vpreset)
let idd_ua = -i(vsup)*1e6 - 4
echo "vcm = $&vcm_v"
echo "vpk_minus_vcm_mv = $&vpk_mv"
echo "vkick_minus_vcm_mv = $&vkick_mv"
echo "vpreset = $&vpreset_v"
echo "idd_ua = $&idd_ua"
ac lin 3 320k 700k
let zvcm = mag(v(vcm))
let zlow = zvcm[0]
let zhigh = zvcm[2]
echo "zvcm_320k_ohm = $&zlow"
echo "zvcm_700k_ohm = $&zhigh"
.endc
.end
