* a subcircuit call that is not a kit device
.subckt unknown a b
X1 a b my_buffer
.ends unknown
