* model_spread: TROQ I-Q spread of one mismatch sample
*==============================================================================
* model_spread.sp : tank capacitance, tail ratio and coupler lag of I and Q
*==============================================================================
* The model bench puts the corner's header, with the kit's mismatch models
* and the sample's seed, and the netlist after the title line. The extracted
* core gives the capacitance of each tank at the bias point. Its tails can't
* be told apart by name, so the cores and couplers of the schematic are placed
* beside it on their own bias for the tail currents and the coupler's lag.

.include benches/model_tank.inc
.include benches/troq_pins.inc
.include cells/troq_lc_core.spice
.include cells/troq_coupler.spice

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

* tank drivers, 2 ohm each
VDIP  dip  0  dc {vdd} ac 0.5 0
RDIP  dip  tip 2
VDIN  din  0  dc {vdd} ac 0.5 180
RDIN  din  tin 2
VDQP  dqp  0  dc {vdd} ac 0 0
RDQP  dqp  tqp 2
VDQN  dqn  0  dc {vdd} ac 0 180
RDQN  dqn  tqn 2

* schematic cores and couplers on their own bias, drains read at VDD
ISRF  0    srf   50u
XBS   srf  EN   0    B2   B1   B0   nbs  vbcs vbbs nbds vpks ents tes
+ bes2 bes1 bes0 bgs2 bgs1 bgs0 VDD  0    troq_bias
XCI   cip  cin  bes2 bes1 bes0 nbs  vbcs ents VDD  0    troq_lc_core
XCQ   cqp  cqn  bes2 bes1 bes0 nbs  vbcs ents VDD  0    troq_lc_core
XKI   kip  kin  gip  gin  bes2 bes1 bes0 vbcs nbs  ents VDD 0 troq_coupler
XKQ   kqp  kqn  gqp  gqn  bes2 bes1 bes0 vbcs nbs  ents VDD 0 troq_coupler
VCIP  VDD  cip  0
VCIN  VDD  cin  0
VCQP  VDD  cqp  0
VCQN  VDD  cqn  0
VKIP  VDD  kip  0
VKIN  VDD  kin  0
VKQP  VDD  kqp  0
VKQN  VDD  kqn  0
VGIP  gip  0  dc {vdd} ac 0.5 0
VGIN  gin  0  dc {vdd} ac 0.5 180
VGQP  gqp  0  dc {vdd} ac 0.5 0
VGQN  gqn  0  dc {vdd} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vcip) i(vcin) i(vcqp) i(vcqn) i(vkip) i(vkin) i(vkqp) i(vkqn)
set carrier = 2.4e9
ac lin 1 $carrier $carrier
wrdata model_spread_i.txt v(dip) v(tip) v(din) v(tin) i(vkip) i(vkin) i(vkqp) i(vkqn)
alter @vdip[acmag] = 0
alter @vdin[acmag] = 0
alter @vdqp[acmag] = 0.5
alter @vdqn[acmag] = 0.5
ac lin 1 $carrier $carrier
wrdata model_spread_q.txt v(dqp) v(tqp) v(dqn) v(tqn)
.endc
.end
