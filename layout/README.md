# Filter layout

`make -C layout layout` draws snoq_filter in Magic from the kit's generators and writes
build/layout/snoq_filter.gds. Magic leaves EXTBlock out of rppd, so `extblock.py` adds it.
`signoff run signoff/snoq_filter.toml` checks the cell, `make -C layout rules` runs our own
LU.b and wide-line spacing check, and `make -C layout plot` redraws doc/layout.png.

![snoq_filter](../doc/layout.png)

The cell is 345 um by 224 um. The resistors reach 100.5 um below its origin, the lower left of the
gm units' rows. The five MIM units sit in a row on one vss bottom plate, a dummy at each end and
C2 between C1a and C1b. Below them run the bus channel (va, vcm, lp, bp, nbias on Metal3) and the
nine gm units, with the hold switches at the right end. Each gm unit is one subcell, 33 um by
148 um: the rppd segments and the enable switch at the bottom, then the tail row, the input pair,
and the pMOS row in its well. The input pair (N1 N2 N2 N1), the mirror fingers (P1 P2 P2 P1) and
the tail fingers are common-centroid. S1 is one 20 um finger hanging from the vss rail, with a tie
strip beside it. Tie rails run through every unit, so no N+ area is further than 7 um from a tie.

R1 is 4 segments of 126 um, in two pairs under the ends of the input row, and R2 is 4 segments of
75 um beside them, joined head to head in Metal1. With an even count both ends of each resistor come
out at the top, just under the vss rail, and rise straight to the tracks they join. LVS merges them
into 504 um and 300 um, as in the schematic. In simulation each joint adds two heads of 70 Ohm, so at
tt the drawn R1 is 256.5 kOhm and R2 152.9 kOhm, 0.16% and 0.28% above a single resistor of the same
length. The extracted cell has 72 rppd, 170 MOS fingers and 5 MIM units, 1768 equations in
benches/filter.sp.

g3 sees R2 and the diode, so its capacitance lengthens the mirror's delay, and we keep its wiring
short. Its riser stands 1.8 um from that of source2, and the tracks over the input pair and the pMOS
row are spread to keep g3 further from out and source2. The table gives the extracted wiring of one
unit.

| Net | Wiring (fF) |
|---|---|
| g3 | 8.9 |
| g1 | 10.0 |
| source1 | 6.4 |
| source2 | 6.1 |

| Pin | Metal | Where |
|---|---|---|
| vss | Metal2 | spine at the left end |
| vdd | Metal1 | well tie rail, left end |
| va, vcm, lp, bp, nbias | Metal3 | bus ends on the left |
| pbias | Metal3 | a lone pin, unused inside |
| pgood | Metal3 | hold switch gates |
| vkick | Metal4 | kick switch riser |

The fault in tests/faults/layout_missing_via.patch leaves out the via from the input pair drains
to the output riser of each unit; LVS finds the drains of N2 cut off from lp and bp.
