* SNOQ agcstep: amplitude loop response to a 10% step of vref at 60 us
.include $ROOT/benches/harness.spice
Vref vref_source 0 pwl(0 1.2 60u 1.2 60.1u 1.32)

.save v(out_bp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran 10n 140u 0 10n uic
wrdata agcstep.txt v(out_bp)
.endc
.end
