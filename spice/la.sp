* Limiting amplifier, three cells. The chain is the drawn block: its wiring comes from the
* extraction, so no estimated wire loads stand here. make joins it with its cells' netlists
* into build/sch/la.spice, the chain's schematic.

.subckt la inp inn outp outn vbn vdd vss

* first cell
x1 inp inn mid1p mid1n vbn vdd vss la_cell

* second cell
x2 mid1p mid1n mid2p mid2n vbn vdd vss la_cell

* output cell, sized for the slicers
x3 mid2p mid2n outp outn vbn vdd vss la_cell_out

.ends
