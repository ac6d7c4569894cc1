* Segloc tank coil, lumped model of Q 12 at 8.5 and 10.5 GHz

* The kit has no inductor model, so the coil is two uncoupled 1.2 nH halves with
* series and parallel loss. With Rs/L = Rp^-1 L w1 w2 the two loss terms give
* exactly Q 12 at 8.5 and 10.5 GHz (12.06 at 9.5 GHz). The 2.4 nH differential
* inductance is for the locking range: it halves the core current for the same swing.
.subckt segloc_coil tank_p tank_n ct
l1 tank_p mid_p 1.2n
rs1 mid_p ct 2.95 $ half of the 5.9 ohm series loss
l2 tank_n mid_n 1.2n
rs2 mid_n ct 2.95
rp tank_p tank_n 3438 $ parallel loss, 12 (w1 + w2) L
.ends segloc_coil
