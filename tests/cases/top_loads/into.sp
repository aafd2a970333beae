* the schematic that includes the loads, without the buffer of the whole netlist
.subckt top vcc vss a b
X1 vss a mid blk
X2 vss mid b blk
.ends top
