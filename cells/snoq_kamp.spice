.subckt snoq_kamp vdd vss lp bpa va vcm code0 code1 code2 code3 nbias pbias
* gm1 fixed, 2 units
XF1 vdd vss vcm lp va nbias vdd snoq_kunit
XF2 vdd vss vcm lp va nbias vdd snoq_kunit
* gm1 bit 0, 1 unit
XA1 vdd vss vcm lp va nbias code0 snoq_kunit
* gm1 bit 1, 2 units
XB1 vdd vss vcm lp va nbias code1 snoq_kunit
XB2 vdd vss vcm lp va nbias code1 snoq_kunit
* gm1 bit 2, 4 units
XC1 vdd vss vcm lp va nbias code2 snoq_kunit
XC2 vdd vss vcm lp va nbias code2 snoq_kunit
XC3 vdd vss vcm lp va nbias code2 snoq_kunit
XC4 vdd vss vcm lp va nbias code2 snoq_kunit
* gm1 bit 3, 8 units
XD1 vdd vss vcm lp va nbias code3 snoq_kunit
XD2 vdd vss vcm lp va nbias code3 snoq_kunit
XD3 vdd vss vcm lp va nbias code3 snoq_kunit
XD4 vdd vss vcm lp va nbias code3 snoq_kunit
XD5 vdd vss vcm lp va nbias code3 snoq_kunit
XD6 vdd vss vcm lp va nbias code3 snoq_kunit
XD7 vdd vss vcm lp va nbias code3 snoq_kunit
XD8 vdd vss vcm lp va nbias code3 snoq_kunit
* gm2, load on va
XL1 vdd vss vcm va va nbias vdd l1_source1 l1_source2 snoq_gmunit
XL2 vdd vss vcm va va nbias vdd l2_source1 l2_source2 snoq_gmunit
* gmb, bandpass share
XG1 vdd vss bpa vcm va nbias vdd snoq_kunit
XG2 vdd vss bpa vcm va nbias vdd snoq_kunit
XG3 vdd vss bpa vcm va nbias vdd snoq_kunit
XG4 vdd vss bpa vcm va nbias vdd snoq_kunit
* pbias is spare, every unit mirrors nbias
XCVA va vss cparasitic c=20f ; va wiring, 23 outputs
XWL1a l1_source1 vss cparasitic c=5f
XWL1b l1_source2 vss cparasitic c=5f
XWL2a l2_source1 vss cparasitic c=5f
XWL2b l2_source2 vss cparasitic c=5f
.ends
