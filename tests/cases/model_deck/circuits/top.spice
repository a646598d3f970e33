* a level above the cell

.subckt top a b vdd vss
xcell a b vdd vss cell
.ends
