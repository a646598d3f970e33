* fixture: its circuit includes stand for cells that the netlist brings
.include ../circuits/cell.spice
.include ../circuits/top.spice

rload b 0 1k
xhelp b c vdd 0 helper ; drives the load stage
