* pomspike shaper coil, lumped (not drawn)
.subckt inductor a b
L1 a mid 3.8n       $ rings 170 fF near 6.25 GHz
R1 mid b 14.3       $ Q of 10 at 6 GHz: 2*pi*6G*3.8n/10
.ends inductor
