# Filter layout

`make -C layout layout` draws snoq_filter in Magic from the kit's generators and writes
build/layout/snoq_filter.gds. Magic leaves EXTBlock out of rppd, so `extblock.py` adds it.
`signoff run signoff/snoq_filter.toml` checks the cell, `make -C layout rules` runs our own
LU.b and wide-line spacing check, and `make -C layout plot` redraws doc/layout.png.

![snoq_filter](../doc/layout.png)

The cell is 345 um by 123 um. The five MIM units sit in a row on one vss bottom plate, a dummy
at each end and C2 between C1a and C1b. Below them run the bus channel (va, vcm, lp, bp, nbias
on Metal3) and the nine gm units, with the hold switches at the right end. Each gm unit is one
subcell, 33 um by 47 um: the rppd segments at the bottom, then the tail and enable row, the
input pair, and the pMOS row in its well. The input pair (N1 N2 N2 N1), the mirror fingers
(P1 P2 P2 P1) and the tail fingers are common-centroid. Tie rails run through every unit, so no
N+ area is further than 7 um from a tie.

R1 is 20 segments of 25.2 um and R2 12 segments of 25 um, joined head to head in Metal1. LVS
merges them into 504 um and 300 um, as in the schematic. In simulation each extra pair of heads
adds about 70 Ohm, so the drawn R1 and R2 come out 1.0% above a single resistor of the same
length.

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
