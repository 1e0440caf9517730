* SNOQ osc: whole circuit from enable to steady oscillation
.include $ROOT/benches/harness.spice
Vref vref_source 0 1.2

.save v(out_lp) v(out_bp) v(en) i(vsense)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran 10n 115u 0 10n uic
wrdata osc.txt v(out_lp) v(out_bp) v(en) i(vsense)
.endc
.end
