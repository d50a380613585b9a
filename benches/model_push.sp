* model_push: TROQ frequency pushing of NB, VBC and VDD at band 4, VTUNE 0.6 V
*==============================================================================
* model_push.sp : small steps on the bias lines and the supply
*==============================================================================
* The model bench puts the corner's header and netlist after the title line,
* and sets the .param line and the supply's pwl below. The run starts at full
* amplitude as model_tran does. Each line then gets one pulse (up at its first
* edge, back at its second), and the frequency and the line's mean are read
* over the last part of every interval between edges.
* VBC goes first because its pushing is small, and the slow tail that the NB
* pulse leaves (about 40 kHz at tt) would swamp it. VDD goes last, because the
* peak detector and VPK are slow to follow it back.
* NB and VBC are stepped through 100 pF from a 1 ohm bench source. Their
* filters (0.5 Mohm) with the 100 pF hold the step for about 50 us, and the
* large capacitor holds each line while the others move.

.include benches/troq_core.inc
.include benches/troq_pins.inc

.param dnb=4m dvbc=10m edge=10n interval=4.5n rise=50p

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

* line steps
VPVB  pvb  0  pwl(0 0 {edge} 0 {edge+rise} {dvbc}
+                 {edge+interval} {dvbc} {edge+interval+rise} 0)
RPVB  pvb  qvb  1
CPVB  qvb  xdut.vbc 100p
VPNB  pnb  0  pwl(0 0 {edge+2*interval} 0 {edge+2*interval+rise} {dnb}
+                 {edge+3*interval} {dnb} {edge+3*interval+rise} 0)
RPNB  pnb  qnb  1
CPNB  qnb  xdut.nb  100p

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(xdut.nb) v(xdut.vbc) v(vdd)

* VSUP is DC in troq_pins.inc, so its step is set here
alter @vsup[pwl] = [ 0 1.2 28n 1.2 28.05n 1.21 32.5n 1.21 32.55n 1.2 ]

tran 5p 37n 0 6p
wrdata model_push.txt v(out_ip) v(out_in) v(xdut.nb) v(xdut.vbc) v(vdd)
.endc
.end
