* SNOQ osc: whole circuit from enable until the envelope of both outputs has settled
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp) v(out_bp) v(en) i(vsense) v(xdut.vctl) v(supply)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false

* Every 5 us from 40 us after the supply ramp the envelope of both outputs is read period by
* period over the last 20 us, or the last nine periods where those are longer, as measure.py reads
* it. The run stops once it moves by less than 0.5% there, so the eight periods that measure.py
* reads lie inside that still span. 250 us after the ramp is the end of any run, so an envelope
* that never settles is written out and fails its row. An output that does not oscillate at the
* first check fails the period measure, which voids the run.
* Steps of up to 20 ns read fo 0.03 to 0.26% below 10 ns (gear's integration error), the
* amplitude within 0.2 mV, THD within 0.007% and quadrature within 0.02 deg. 25 ns reads fo
* up to 0.44% low.
let supply = @vsupply[pwl]
let check = supply[2] + 40u
let limit = supply[2] + 250u
stop when time > $&check
tran 20n $&limit 0 20n uic
while check < limit
  let w10 = check - 10u
  meas tran middle avg v(out_lp) from=$&w10 to=$&check
  meas tran period trig v(out_lp) val=$&middle rise=1 from=$&w10 targ v(out_lp) val=$&middle rise=2 from=$&w10
  let span = 20u
  if 9*period > span
    let span = 9*period
  end
  let spread = 0
  foreach output out_lp out_bp
    let wave = v($output)
    let k = 0
    let top = 0
    let bottom = 10
    let last = 0
    while k*period < span
      let from = check - (k + 1)*period
      let inside = (time ge from) * (time lt from + period)
      let swing = vecmax(wave*inside) - vecmin(wave*inside + (1 - inside)*10)
      if swing > top
        let top = swing
      end
      if swing < bottom
        let bottom = swing
      end
      if k = 0
        let last = swing
      end
      let k = k + 1
    end
    if (top - bottom)/last > spread
      let spread = (top - bottom)/last
    end
  end
  if spread < 0.005
    break
  end
  delete all
  let check = check + 5u
  if check >= limit
    let check = limit
  end
  stop when time > $&check
  resume
end
let stopped_us = check*1e6
echo "stop_us = $&stopped_us"
wrdata osc.txt v(out_lp) v(out_bp) v(en) i(vsense) v(xdut.vctl) v(supply)
.endc
.end
