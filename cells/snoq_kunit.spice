.subckt snoq_kunit vdd vss inp inn out nbias on
Xunit vdd vss inp inn out nbias on source1 source2 snoq_gmunit
* lead across the degeneration, matched to the va pole
XClead source1 source2 cap_cmim w=12.9u l=12.9u ; 0.25 pF, also covers the lag of gm3 on (1 + K) lp and the drawn va wiring
* wire loads, the unit itself is drawn without them
XWsource1 source1 vss cparasitic c=5f
XWsource2 source2 vss cparasitic c=5f
.ends
