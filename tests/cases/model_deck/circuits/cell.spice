* a cell, and subcircuits beside it that the cell's netlist does not hold

.subckt cell a b vdd vss
rcell a b 1k
.ends

.subckt helper a b vdd vss
xinner a b vdd vss inner
.ends

.subckt inner a b vdd vss
rinner a b 2k
.ends

.subckt unused a b
runused a b 3k
.ends
