* SNOQ span: fo at code 15 over fo at code 0
.param code=0
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran 10n 60u 0 10n uic
wrdata span_low.txt v(out_lp)
alterparam code=15
reset
tran 10n 60u 0 10n uic
wrdata span_high.txt v(out_lp)
.endc
.end
