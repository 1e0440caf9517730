* SNOQ agcstep: amplitude loop response to a 10% step of vref at 100 us
.include $ROOT/benches/harness.spice
* The step comes at 100 us. At 60 us the start at ff_hot, code 15 was still 6% high and
* falling, and the measure found no change of the amplitude with the step.
Vref vref_source 0 pwl(0 1.2 100u 1.2 100.1u 1.32)

.save v(out_bp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
* Steps of 20 ns read the overshoot within 0.5 points of 10 ns at tt and ss_cold, codes 0
* and 15, for half the CPU.
tran 20n 180u 0 20n uic
wrdata agcstep.txt v(out_bp)
.endc
.end
