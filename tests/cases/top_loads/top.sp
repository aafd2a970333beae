* two resistor blocks in series, for scripts/top_loads.py
.subckt top vcc vss a b
X1 vss a mid blk
X2 vss mid b blk
Xbuf b_buf b vcc vss sg13g2_buf_1
.ends top
