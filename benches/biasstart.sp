snoq_bias start from an en step and from a slow vdd ramp, and the power-good trip
.param vdd=3.3
.param ramp={100u*vdd/3.3}
.param vpass={min(2.7, vdd-0.01)}
.options method=gear reltol=1e-4

* en step, supply held
vsup1 supply1 0 {vdd}
rsup1 supply1 vdd1 1
ven1 enin1 0 dc 0 pwl(0 0 2u 0 2.01u {vdd})
ren1 enin1 en1 1k
vhost1 host1 0 1.2
rhost1 host1 vref1 10k
x1 vdd1 0 en1 vref1 nbias1 pbias1 pgood1 release1 snoq_bias
* estimated fan-out of the chip
cnb1 nbias1 0 5p
cpb1 pbias1 vdd1 5p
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

* vdd ramp, en tied to vdd
vsup2 supply2 0 pwl(0 0 {ramp} {vdd})
rsup2 supply2 vdd2 1
ren2 vdd2 en2 1k
vhost2 host2 0 1.2
rhost2 host2 vref2 10k
x2 vdd2 0 en2 vref2 nbias2 pbias2 pgood2 release2 snoq_bias
cnb2 nbias2 0 5p
cpb2 pbias2 vdd2 5p

* parameters read by the control block
vpar1 par_vdd 0 {vdd}
vpar2 par_ramp 0 {ramp*1e6}
vpar3 par_pass 0 {vpass}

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
let val = v(par_pass)
set pass = "$&val"
let val = v(par_ramp)*1e-6
set tramp = "$&val"
let val = v(par_ramp)*1e-6 + 30e-6
set tstop = "$&val"
let val = v(par_ramp)*1e-6 + 25e-6
set tread = "$&val"
let val = v(par_ramp)*1e-6*1.5/v(par_vdd)
set tlogic = "$&val"
save v(vdd1) v(en1) v(pgood1) v(release1) v(vdd2) v(pgood2) v(release2) v(x1.sense) v(x1.start) v(x2.supplygood) i(vmeter1) i(vsup1)
tran 10n $tstop
let tedge = -1
let tvdd = -1
let tpg1 = -1
let tpg2 = -1
let ibias = -1
let isup = 1
let trel1 = -1
let trel2 = -1
let tsupply2 = -1
meas tran tedge when v(en1)=$half rise=1
meas tran tpg1 when v(pgood1)=$half rise=1
meas tran tvdd when v(vdd2)=$pass rise=1
meas tran tpg2 when v(pgood2)=$half rise=1
meas tran ibias find i(vmeter1) at=$tread
meas tran isup find i(vsup1) at=$tread
meas tran trel1 when v(release1)=$half rise=1
* On the ramp the logic swings with vdd, so its edges are read at half of vdd, and
* only once vdd has passed 1.5 V: below that the gates are not yet defined.
let relhalf2 = v(release2) - 0.5*v(vdd2)
let supplyhalf2 = v(x2.supplygood) - 0.5*v(vdd2)
meas tran trel2 when relhalf2=0 rise=1 td=$tlogic
meas tran tsupply2 when supplyhalf2=0 rise=1 td=$tlogic
if tedge < 0 or tpg1 < 0 or tvdd < 0 or tpg2 < 0 or ibias < 0 or isup > 0 or trel1 < 0 or trel2 < 0 or tsupply2 < 0
  echo "error: a measure failed"
  quit 1
end
let vrelease = -1
let vsupply = -1
meas tran vrelease find v(vdd2) at=trel2
meas tran vsupply find v(vdd2) at=tsupply2
* pgood, supply good and release must stay high once they rise
let pglow1 = -1
let pglow2 = -1
let supplylow2 = -1
let rellow1 = -1
let rellow2 = -1
let val = tpg1 + 1u
set after1 = "$&val"
let val = tpg2 + 1u
set after2 = "$&val"
* release is slewed over about 1 us
let val = tsupply2 + 3u
set aftersupply2 = "$&val"
let val = trel1 + 3u
set afterrel1 = "$&val"
let val = trel2 + 3u
set afterrel2 = "$&val"
let margin1 = v(pgood1) - 0.9*v(vdd1)
let margin2 = v(pgood2) - 0.9*v(vdd2)
let supplymargin2 = v(x2.supplygood) - 0.9*v(vdd2)
let relmargin1 = v(release1) - 0.9*v(vdd1)
let relmargin2 = v(release2) - 0.9*v(vdd2)
meas tran pglow1 min margin1 from=$after1 to=$tstop
meas tran pglow2 min margin2 from=$after2 to=$tstop
meas tran supplylow2 min supplymargin2 from=$aftersupply2 to=$tstop
meas tran rellow1 min relmargin1 from=$afterrel1 to=$tstop
meas tran rellow2 min relmargin2 from=$afterrel2 to=$tstop
if pglow1 < 0 or pglow2 < 0
  echo "error: pgood fell after rising"
  quit 1
end
if supplylow2 < 0 or rellow1 < 0 or rellow2 < 0
  echo "error: supply good or release fell after rising"
  quit 1
end
let start_step = (tpg1 - tedge)*1e6
* pgood rising before vdd reaches 2.7 V counts as no wait
let start_ramp = (tpg2 - tvdd)*1e6
if start_ramp < 0
  let start_ramp = 0
end
* release should follow pgood after the settling delay
let release_step = (trel1 - tpg1)*1e6
let release_ramp = (trel2 - tpg2)*1e6
let release_after_supply = (trel2 - tsupply2)*1e6
let ibias_ua = ibias*1e6
let idd_ua = -isup*1e6
echo "start_us = $&start_step"
echo "start_us = $&start_ramp"
echo "release_delay_us = $&release_step"
echo "release_delay_us = $&release_ramp"
echo "release_after_supply_us = $&release_after_supply"
echo "release_vdd_v = $&vrelease"
echo "supply_good_vdd_v = $&vsupply"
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
