* Segloc tank coil, lumped model of Q 12 at 8.5 and 10.5 GHz

* The kit has no inductor model, so the coil is two uncoupled 0.6 nH halves with
* series and parallel loss. With Rs/L = Rp^-1 L w1 w2 the two loss terms give
* exactly Q 12 at 8.5 and 10.5 GHz (12.06 at 9.5 GHz).
.subckt segloc_coil tank_p tank_n ct
l1 tank_p mid_p 0.6n
rs1 mid_p ct 1.475 $ half of the 2.95 ohm series loss
l2 tank_n mid_n 0.6n
rs2 mid_n ct 1.475
rp tank_p tank_n 1719 $ parallel loss, 12 (w1 + w2) L
.ends segloc_coil
