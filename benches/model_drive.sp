* model_drive: TROQ tank currents under a driven full swing
*==============================================================================
* model_drive.sp : I tank driven at the transient amplitude, Q still or in quadrature
*==============================================================================
* The model bench puts the corner's header and netlist after the title line,
* and sets freq, ai and aq (differential peak volts) in the .param line below.
* Each tank node is driven through 2 ohm with half the differential swing.
* Run 1 holds the Q tank at its bias, so the I tank current is that of the
* core and loads alone. Run 2 drives Q lagging I by 90 degrees, so the change
* is the current of the I coupler. Each run is 4 ns and the last 2 ns are read.

.include benches/model_tank.inc
.include benches/troq_pins.inc

.param freq=2.4g ai=1.0 aq=1.0 qon=0

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF tip tin tqp tqn troq_model_tank

* controls: band 4, VTUNE 0.6 V
VVT   VTUNE 0  0.6
VB2   B2   0  {vdd}
VB1   B1   0  0
VB0   B0   0  0
VEN   ven  0  {vdd}
REN   ven  EN  1k
VTST  TEST 0  0

* tank drivers, 2 ohm each, Q lagging I
VDIP  dip  0  sin({vdd} {ai/2} {freq} 0 0 0)
RDIP  dip  tip 2
VDIN  din  0  sin({vdd} {ai/2} {freq} 0 0 180)
RDIN  din  tin 2
VDQP  dqp  0  sin({vdd} {qon*aq/2} {freq} 0 0 -90)
RDQP  dqp  tqp 2
VDQN  dqn  0  sin({vdd} {qon*aq/2} {freq} 0 0 90)
RDQN  dqn  tqn 2

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dip) v(tip) v(din) v(tin) v(dqp) v(tqp) v(dqn) v(tqn)

alterparam qon=0
reset
tran 5p 4n 0 6p
wrdata model_drive_still.txt v(dip) v(tip) v(din) v(tin) v(dqp) v(tqp) v(dqn) v(tqn)

alterparam qon=1
reset
tran 5p 4n 0 6p
wrdata model_drive_quad.txt v(dip) v(tip) v(din) v(tin) v(dqp) v(tqp) v(dqn) v(tqn)
.endc
.end
