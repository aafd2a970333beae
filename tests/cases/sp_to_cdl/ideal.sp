* an ideal resistor has no kit device behind it
.subckt ideal a b
R1 a b 1k
.ends ideal
