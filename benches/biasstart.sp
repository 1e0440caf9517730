snoq_bias start in the whole circuit, from the en pin or on a slow supply ramp
* The whole circuit loads nbias and pbias while the core starts, the output chains' bias
* filters among them, whose resistive current a lumped capacitor does not model.
.param code=0
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2
.param vpass={min(2.7, vdd-0.01)}

vpar1 par_vdd 0 {vdd}
vpar2 par_pass 0 {vpass}
vpar3 par_tied 0 {entied}

.control
set num_threads=1
let val = @vpar1[dc]/2
set half = "$&val"
let val = @vpar2[dc]
set pass = "$&val"
let tied = @vpar3[dc]
set tied = "$&tied"
let supply = @vsupply[pwl]
let ramped = supply[2]
* the en pin's edge or the supply ramp, then release and a few us of running
let tstop = 32u
if tied > 0
  let tstop = ramped + 30u
end
set tstop = "$&tstop"
* On the ramp the logic swings with vdd, so its edges are read at half of vdd, and only once
* vdd has passed 1.5 V: below that the gates are not yet defined.
let tlogic = ramped*1.5/@vpar1[dc]
set tlogic = "$&tlogic"
save v(vdd) v(en) v(xdut.pgood) v(xdut.release) v(xdut.xbias.supplygood)
* as in osc
tran 20n $tstop 0 20n uic
let tedge = -1
let tpg = -1
let trel = -1
let tsupply = -1
let pghalf = v(xdut.pgood) - 0.5*v(vdd)
let relhalf = v(xdut.release) - 0.5*v(vdd)
let supplyhalf = v(xdut.xbias.supplygood) - 0.5*v(vdd)
meas tran tpg when pghalf=0 rise=1 td=$tlogic
meas tran trel when relhalf=0 rise=1 td=$tlogic
meas tran tsupply when supplyhalf=0 rise=1 td=$tlogic
if $tied > 0
  meas tran tedge when v(vdd)=$pass rise=1
else
  meas tran tedge when v(en)=$half rise=1
end
if tedge < 0 or tpg < 0 or trel < 0 or tsupply < 0
  echo "error: a measure failed"
  quit 1
end
* pgood, supply good and release must stay high once they rise
let pglow = -1
let supplylow = -1
let rellow = -1
let after = tpg + 1u
* release and supply good are slewed over about 1 us
let aftersupply = tsupply + 3u
let afterrel = trel + 3u
let pgmargin = v(xdut.pgood) - 0.9*v(vdd)
let supplymargin = v(xdut.xbias.supplygood) - 0.9*v(vdd)
let relmargin = v(xdut.release) - 0.9*v(vdd)
meas tran pglow min pgmargin from=$&after to=$tstop
meas tran supplylow min supplymargin from=$&aftersupply to=$tstop
meas tran rellow min relmargin from=$&afterrel to=$tstop
if pglow < 0 or supplylow < 0 or rellow < 0
  echo "error: pgood, supply good or release fell after rising"
  quit 1
end
* pgood rising before vdd reaches 2.7 V on the ramp counts as no wait
let start = (tpg - tedge)*1e6
if start < 0
  let start = 0
end
let release_delay = (trel - tpg)*1e6
let release_after_supply = (trel - tsupply)*1e6
echo "start_us = $&start"
echo "release_delay_us = $&release_delay"
echo "release_after_supply_us = $&release_after_supply"
if $tied > 0
  let vrelease = -1
  let vsupplygood = -1
  meas tran vrelease find v(vdd) at=trel
  meas tran vsupplygood find v(vdd) at=tsupply
  echo "release_vdd_v = $&vrelease"
  echo "supply_good_vdd_v = $&vsupplygood"
end
quit 0
.endc
.end
