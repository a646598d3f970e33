* the cell as a configuration's netlist brings it
.subckt cell a b vdd vss
rcell a b 1.5k
.ends
