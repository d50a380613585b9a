* model_small: TROQ tank and coil admittance at the bias point
*==============================================================================
* model_small.sp : small-signal admittance of the tank and of one coil
*==============================================================================
* The model bench puts the corner's header and netlist after the title line.
* The I tank nodes are held at their bias through 2 ohm drivers that carry
* the AC test signal in antiphase, and the Q tank is held quiet. Each band
* (4, then 0 and 3 for the skew prediction) is run with EN low, which leaves
* the losses of the loads and the cascodes without the negative conductance of
* the pairs, and with EN high. The coil is measured alone.

.include benches/model_tank.inc
.include benches/troq_pins.inc

.param en=0 b2=1 b1=0 b0=0

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF tip tin tqp tqn troq_model_tank

* controls: band from b2, b1 and b0, VTUNE 0.6 V
VVT   VTUNE 0  0.6
VB2   B2   0  {b2*vdd}
VB1   B1   0  {b1*vdd}
VB0   B0   0  {b0*vdd}
VEN   ven  0  {en*vdd}
REN   ven  EN  1k
VTST  TEST 0  0

* tank drivers, 2 ohm each
VDIP  dip  0  dc {vdd} ac 0.5 0
RDIP  dip  tip 2
VDIN  din  0  dc {vdd} ac 0.5 180
RDIN  din  tin 2
VDQP  dqp  0  {vdd}
RDQP  dqp  tqp 2
VDQN  dqn  0  {vdd}
RDQN  dqn  tqn 2

* coil alone, driven the same way
XLC   lcp  lcn  lcc  troq_ind
VLCC  lcc  0  {vdd}
VLP   dlp  0  dc {vdd} ac 0.5 0
RLP   dlp  lcp 2
VLN   dln  0  dc {vdd} ac 0.5 180
RLN   dln  lcn 2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam en=0
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_off_b4.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)

alterparam en=1
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_on_b4.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)

alterparam b2=0
alterparam en=0
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_off_b0.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)

alterparam en=1
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_on_b0.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)

alterparam b1=1
alterparam b0=1
alterparam en=0
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_off_b3.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)

alterparam en=1
reset
op
ac lin 8 1.8g 3.2g
wrdata model_small_on_b3.txt v(dip) v(tip) v(din) v(tin) v(dlp) v(lcp) v(dln) v(lcn)
.endc
.end
