* SNOQ osc: whole circuit from enable until the envelope has settled, then eight more periods
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp) v(out_bp) v(en) i(vsense) v(xdut.vctl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false

* The envelope is read every 5 us from four 5 us windows of both outputs. Once it moves by
* less than 0.5% over those 20 us, the run goes on for eight periods and stops; at 0.7% a
* flat crest passed for settled. 250 us is the end of any run, so an envelope that never
* settles is written out and fails its row.
* Steps stay at 10 ns: with 20 ns, 12 to 16 of 56 starts stopped with "timestep too small"
* in the first microseconds after enable.
let check = 40u
let limit = 250u
let settled = 0
let tend = limit
stop when time > 40u
tran 10n 250u 0 10n uic
while check < limit
  let spread = 0
  foreach output out_lp out_bp
    let wave = v($output)
    let k = 0
    let top = 0
    let bottom = 10
    let last = 0
    while k < 4
      let from = check - 20u + k*5u
      let inside = (time ge from) * (time lt from + 5u)
      let swing = vecmax(wave*inside) - vecmin(wave*inside + (1 - inside)*10)
      if swing > top
        let top = swing
      end
      if swing < bottom
        let bottom = swing
      end
      let last = swing
      let k = k + 1
    end
    if (top - bottom)/last > spread
      let spread = (top - bottom)/last
    end
  end
  if settled = 0 and spread < 0.005
    let settled = 1
    let w2 = check - 10u
    meas tran middle avg v(out_lp) from=$&w2 to=$&check
    meas tran period trig v(out_lp) val=$&middle rise=1 from=$&w2 targ v(out_lp) val=$&middle rise=2 from=$&w2
    let tend = check + 8*period + 0.1u
  end
  delete all
  if settled = 1
    let check = tend
  else
    let check = check + 5u
  end
  if check >= limit
    let check = limit
  end
  stop when time > $&check
  resume
  if check >= tend
    break
  end
end
let stopped_us = check*1e6
echo "stop_us = $&stopped_us"
wrdata osc.txt v(out_lp) v(out_bp) v(en) i(vsense) v(xdut.vctl)
.endc
.end
