* model_tran: TROQ transistor transient at band 4, VTUNE 0.6 V
*==============================================================================
* model_tran.sp : core with its loads, full-amplitude start, 10 ns
*==============================================================================
* The model bench puts the corner's header and netlist after the title line.
* Start at full amplitude in the right sequence as the quad bench does (0.9 pC
* across TIP-TIN at 0.2 ns, the same across TQP-TQN a quarter period later),
* so the last 4 ns are settled.

.include benches/troq_core.inc
.include benches/troq_pins.inc

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF troq_core

* controls: band 4, VTUNE 0.6 V
VVT   vts  0  0.6
RVT   vts  VTUNE 100
VB2   vb2  0  {vdd}
RB2   vb2  B2  1k
VB1   vb1  0  0
RB1   vb1  B1  1k
VB0   vb0  0  0
RB0   vb0  B0  1k
VEN   ven  0  {vdd}
REN   ven  EN  1k
VTST  vtst 0  0
RTST  vtst TEST 1k

* start state: 20 ps charge pulses
IFI   xdut.tin xdut.tip  pulse(0 45m 0.2n   2p 2p 18p 1)
IFQ   xdut.tqn xdut.tqp  pulse(0 45m 0.293n 2p 2p 18p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn)
tran 5p 10n 0 6p
wrdata model_tran.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn)
.endc
.end
