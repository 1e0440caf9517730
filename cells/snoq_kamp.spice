.subckt snoq_kamp vdd vss lp bpa va vcm code0 code1 code2 code3 nbias pbias
* gm1 fixed, 2 units
XF1 vdd vss vcm lp va nbias vdd snoq_gmunit
XF2 vdd vss vcm lp va nbias vdd snoq_gmunit
* gm1 bit 0, 1 unit
XA1 vdd vss vcm lp va nbias code0 snoq_gmunit
* gm1 bit 1, 2 units
XB1 vdd vss vcm lp va nbias code1 snoq_gmunit
XB2 vdd vss vcm lp va nbias code1 snoq_gmunit
* gm1 bit 2, 4 units
XC1 vdd vss vcm lp va nbias code2 snoq_gmunit
XC2 vdd vss vcm lp va nbias code2 snoq_gmunit
XC3 vdd vss vcm lp va nbias code2 snoq_gmunit
XC4 vdd vss vcm lp va nbias code2 snoq_gmunit
* gm1 bit 3, 8 units
XD1 vdd vss vcm lp va nbias code3 snoq_gmunit
XD2 vdd vss vcm lp va nbias code3 snoq_gmunit
XD3 vdd vss vcm lp va nbias code3 snoq_gmunit
XD4 vdd vss vcm lp va nbias code3 snoq_gmunit
XD5 vdd vss vcm lp va nbias code3 snoq_gmunit
XD6 vdd vss vcm lp va nbias code3 snoq_gmunit
XD7 vdd vss vcm lp va nbias code3 snoq_gmunit
XD8 vdd vss vcm lp va nbias code3 snoq_gmunit
* gm2, load on va
XL1 vdd vss vcm va va nbias vdd snoq_gmunit
XL2 vdd vss vcm va va nbias vdd snoq_gmunit
* gmb, bandpass share
XG1 vdd vss bpa vcm va nbias vdd snoq_gmunit
XG2 vdd vss bpa vcm va nbias vdd snoq_gmunit
XG3 vdd vss bpa vcm va nbias vdd snoq_gmunit
XG4 vdd vss bpa vcm va nbias vdd snoq_gmunit
* pbias is spare, every unit mirrors nbias
XCVA va vss cparasitic c=20f ; va wiring, 23 outputs
.ends
