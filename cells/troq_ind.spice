*==============================================================================
* troq_ind.spice : lumped 4 nH centre-tapped tank inductor
*==============================================================================
* The tank coil is not drawn, so this lumped model stands for it: 2 x 2 nH with
* 3.05 ohm a side gives Q = 10 at 2.43 GHz (Rp of about 610 ohm differential).

.subckt troq_ind P N CT
L1  P   p1  2n
R1  p1  CT  3.05
L2  N   n1  2n
R2  n1  CT  3.05
.ends troq_ind
