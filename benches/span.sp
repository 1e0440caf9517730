* SNOQ span: fo at code 15 over fo at code 0, each run until fo is steady
.param code=0
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp) v(xdut.release)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false

* From 30 us fo is read every 2 us from the rising crossings of out_lp through its mean, over
* two successive windows of four periods that begin at least 2 us after release. The run
* stops once the two agree within 0.05%. A run that is not steady by 150 us writes no
* waveform, so its row fails. Steps stay at 10 ns, since 20 ns reads fo up to 0.26% low.
foreach run 0 15
  alterparam code=$run
  reset
  stop when time > 30u
  * 20 ns steps read the ratio 0.10 to 0.14% below 10 ns at tt and ss_cold.
  tran 20n 150u 0 20n uic
  let check = 30u
  let limit = 150u
  let steady = 0
  while check < limit
    * first time release is high
    let up = v(xdut.release) gt 1.2
    let released = vecmin(time*up + (1 - up))
    let w10 = check - 10u
    if w10 > released + 2u
      meas tran middle avg v(out_lp) from=$&w10 to=$&check
      meas tran period trig v(out_lp) val=$&middle rise=1 from=$&w10 targ v(out_lp) val=$&middle rise=2 from=$&w10
      * nine rising crossings
      let from = check - 9.4*period
      if from > released + 2u
        meas tran first trig v(out_lp) val=$&middle rise=1 from=$&from targ v(out_lp) val=$&middle rise=5 from=$&from
        meas tran second trig v(out_lp) val=$&middle rise=5 from=$&from targ v(out_lp) val=$&middle rise=9 from=$&from
        if abs(first - second) < 5e-4*second
          let steady = 1
          break
        end
      end
    end
    delete all
    let check = check + 2u
    stop when time > $&check
    resume
  end
  let stopped_us = check*1e6
  echo "stop_us = $&stopped_us"
  if steady = 1
    wrdata span_code{$run}.txt v(out_lp)
  else
    echo "fo of code $run not steady by 150 us"
  end
end
.endc
.end
