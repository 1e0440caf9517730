* SNOQ bench harness: pins driven through the source impedances of the plan, electrodes on the outputs
.include $ROOT/cells/snoq_outbuf.spice
.include $ROOT/cells/snoq.spice

* a deck may move the code to recode at trecode, after this include
.param recode={code} trecode=1
.param bit0={code-2*floor(code/2)} rebit0={recode-2*floor(recode/2)}
.param bit1={floor(code/2)-2*floor(code/4)} rebit1={floor(recode/2)-2*floor(recode/4)}
.param bit2={floor(code/4)-2*floor(code/8)} rebit2={floor(recode/4)-2*floor(recode/8)}
.param bit3={floor(code/8)} rebit3={floor(recode/8)}

* A row may ramp the supply slowly with en tied to vdd (tsupply, entied).
.param tsupply=0.5u entied=0
.param tenable={max(2u, tsupply + 1u)}

* supply through 1 Ohm, current sensed by Vsense
Vsupply supply 0 pwl(0 0 {tsupply} {vdd})
Vsense supply supply_sensed 0
Rsupply supply_sensed vdd 1
Ven en_source 0 pwl(0 0 {tsupply} {entied*vdd} {tenable} {entied*vdd} {tenable+10n} {vdd})
Ren en_source en 1k
* The code pins rise with the supply, as from a host on the same rail. Held at vdd from
* time zero, the code gates sat 2.7 V above a 0.8 V supply and ngspice stopped at ss_cold,
* codes 10, 12 and 13.
Vcode0 code0_source 0 pwl(0 0 {tsupply} {vdd*bit0} {trecode} {vdd*bit0} {trecode+10n} {vdd*rebit0})
Vcode1 code1_source 0 pwl(0 0 {tsupply} {vdd*bit1} {trecode} {vdd*bit1} {trecode+10n} {vdd*rebit1})
Vcode2 code2_source 0 pwl(0 0 {tsupply} {vdd*bit2} {trecode} {vdd*bit2} {trecode+10n} {vdd*rebit2})
Vcode3 code3_source 0 pwl(0 0 {tsupply} {vdd*bit3} {trecode} {vdd*bit3} {trecode+10n} {vdd*rebit3})
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rref vref_source vref 10k

Xdut vdd 0 en code0 code1 code2 code3 vref out_lp out_bp snoq

* electrode model
Cpadlp out_lp 0 2p
Relp out_lp elp 100
Celp elp 0 10p
Cpadbp out_bp 0 2p
Rebp out_bp ebp 100
Cebp ebp 0 10p
Cmutual out_lp out_bp 0.5p
