* pomspike shaper coil, lumped (not drawn)
.subckt inductor a b
L1 a mid 4.9n       $ rings 132 fF near 6.25 GHz
R1 mid b 18.5       $ Q of 10 at 6 GHz: 2*pi*6G*4.9n/10
.ends inductor
