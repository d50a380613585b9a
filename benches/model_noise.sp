* model_noise: TROQ noise current into the I tank at the bias point
*==============================================================================
* model_noise.sp : .noise of the core, loads and coils, at the carrier
*==============================================================================
* The model bench puts the corner's header and netlist after the title line,
* and sets the carrier in the control block. The output is across the I tank
* and the input a test current across it, so inoise is the tank's noise
* current density.
* The sparse solver is named, because KLU breaks .noise.

.include benches/model_tank.inc
.include benches/troq_pins.inc


XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF tip tin tqp tqn troq_model_tank
XLI   tip  tin  VDD  troq_ind
XLQ   tqp  tqn  VDD  troq_ind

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

ITST  tin  tip  dc 0 ac 1

.option sparse

.control
set num_threads=1
set sqrnoise
set carrier = 2.4e9
op
noise v(tip,tin) ITST lin 1 $carrier $carrier 1
setplot noise1
print all
.endc
.end
