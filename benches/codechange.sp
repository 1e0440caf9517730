* SNOQ codechange: code 15 to 0 while running, amplitude loop closed
.include $ROOT/benches/harness.spice
.param recode=0 trecode=70u
Vref vref_source 0 1.2

.save v(out_lp) v(out_bp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran 10n 160u 0 10n uic
wrdata codechange.txt v(out_lp) v(out_bp)
.endc
.end
