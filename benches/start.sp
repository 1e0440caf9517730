* SNOQ start: enable to steady oscillation with the inner nodes of the start
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp) v(out_bp) v(en) v(xdut.bp) v(xdut.lp) v(xdut.va) v(xdut.vctl) v(xdut.pgood)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran 10n 130u 0 10n uic
wrdata start.txt v(out_lp) v(out_bp) v(en) v(xdut.bp) v(xdut.lp) v(xdut.va) v(xdut.vctl) v(xdut.pgood)
.endc
.end
