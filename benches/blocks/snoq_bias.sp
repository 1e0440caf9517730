snoq_bias power-good trip and supply-good thresholds
.param vdd=3.3
.options method=gear reltol=1e-4

* en step, supply held, for the settled core current
vsup1 supply1 0 {vdd}
rsup1 supply1 vdd1 1
ven1 enin1 0 dc 0 pwl(0 0 2u 0 2.01u {vdd})
ren1 enin1 en1 1k
vhost1 host1 0 1.2
rhost1 host1 vref1 10k
x1 vdd1 0 en1 vref1 nbias1 pbias1 pgood1 release1 snoq_bias
* reference current probe, off the supply
xprobe1 probe1 nbias1 0 0 sg13_hv_nmos w=10u l=2u
* drain held at the nbias level, as in the diode
eprobe1 probesup1 0 nbias1 0 1
vmeter1 probesup1 probe1 0

* nbias forced in the dc sweep only, open in the transient
vforce1 force1 0 dc 0
vclose1 close1 0 dc 0
sforce1 force1 nbias1 close1 0 forceswitch
.model forceswitch sw vt=0.5 vh=0.1 ron=1 roff=1e14

* en tied to vdd, for the supply-good sweeps
vsup2 supply2 0 dc {vdd}
rsup2 supply2 vdd2 1
ren2 vdd2 en2 1k
vhost2 host2 0 1.2
rhost2 host2 vref2 10k
x2 vdd2 0 en2 vref2 nbias2 pbias2 pgood2 release2 snoq_bias

vpar1 par_vdd 0 {vdd}

.control
set num_threads=1
op
* junction areas come from the kit's pre-layout formulas; zero would mean none are simulated
let junction_um2 = @n.x1.xref.nsg13_hv_nmos[as]*1e12
if junction_um2 le 0
  echo "error: the reference device has no junction area"
  quit 1
end
echo "junction_area_um2 = $&junction_um2"
let val = v(par_vdd)
set vddv = "$&val"
let val = v(par_vdd)/2
set half = "$&val"
save v(pgood1) v(x1.sense) v(x1.start) i(vmeter1) i(vsup1) v(vdd2) v(x2.supplygood)
* read 10 us after release, which comes about 25 us after enable at ss_cold
tran 10n 40u
let ibias = -1
let isup = 1
meas tran ibias find i(vmeter1) at=35u
meas tran isup find i(vsup1) at=35u
if ibias < 0 or isup > 0
  echo "error: a measure of the settled current failed"
  quit 1
end
let ibias_ua = ibias*1e6
let idd_ua = -isup*1e6
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
* each analysis below makes a new plot, so ibias goes on as a variable
set ibiasv = "$&ibias"

* power-good trip: nbias of x1 swept with its loop overridden, the core current read by
* the same probe as ibias
alter ven1 dc = $vddv
alter vclose1 dc = 1
dc vforce1 0.2 1.4 1m
let ttrip = -1
let tsense = -1
let tstart = -1
meas dc ttrip when v(pgood1)=$half rise=1
meas dc tsense when v(x1.sense)=$half rise=1
meas dc tstart when v(x1.start)=$half fall=1
if ttrip < 0 or tsense < 0 or tstart < 0
  echo "error: a measure of the power-good sweep failed"
  quit 1
end
let itrip = -1
let isense = -1
let istart = -1
meas dc itrip find i(vmeter1) at=ttrip
meas dc isense find i(vmeter1) at=tsense
meas dc istart find i(vmeter1) at=tstart
let trip_pct = 100*itrip/$ibiasv
let sense_pct = 100*isense/$ibiasv
let start_pct = 100*istart/$ibiasv
echo "pgood_trip_pct = $&trip_pct"
echo "sense_trip_pct = $&sense_pct"
echo "start_trip_pct = $&start_pct"

* supply-good thresholds of x2, vdd swept up and then down with en tied to it
dc vsup2 2.2 2.9 1m
let vrise = -1
let supplyhalf2 = v(x2.supplygood) - 0.5*v(vdd2)
meas dc vrise when supplyhalf2=0 rise=1
set vrisev = "$&vrise"
dc vsup2 2.9 2.2 -1m
let vfall = -1
let supplyhalf2 = v(x2.supplygood) - 0.5*v(vdd2)
meas dc vfall when supplyhalf2=0 fall=1
if $vrisev < 0 or vfall < 0
  echo "error: a measure of the supply-good sweeps failed"
  quit 1
end

echo "supply_rise_v = $vrisev"
echo "supply_fall_v = $&vfall"
quit 0
.endc
.end
