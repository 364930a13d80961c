* Limiting amplifier, three cells

.subckt la inp inn outp outn vbn vdd vss

* first cell
x1 inp inn mid1p mid1n vbn vdd vss la_cell

* interstage wire
cwmid1p mid1p vss 10f
cwmid1n mid1n vss 10f

* second cell
x2 mid1p mid1n mid2p mid2n vbn vdd vss la_cell

* interstage wire
cwmid2p mid2p vss 10f
cwmid2n mid2n vss 10f

* output cell, sized for the slicers
x3 mid2p mid2n outp outn vbn vdd vss la_cell_out

.ends
