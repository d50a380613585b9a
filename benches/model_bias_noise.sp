* model_bias_noise: TROQ noise on NB and VBC at the bias point, band 4, VTUNE 0.6 V
*==============================================================================
* model_bias_noise.sp : .noise of the bias lines at the model's offsets
*==============================================================================
* The model bench puts the corner's header and netlist after the title line.
* Each line is swept at five points a decade from 100 kHz to 10 MHz, the
* offsets of the model's curve, and run once more at 1 MHz with every device's
* share printed, so the bench can check that the filter resistors make noise.
* The input source is the model_noise test current, which only the input
* referred figures use.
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
set wr_singlescale
set wr_vecnames
op

* A sweep leaves its integrated plot current, so each spectrum is named
noise v(xdut.nb) ITST dec 5 100k 10meg
setplot noise1
wrdata model_bias_noise_nb.txt onoise_spectrum
noise v(xdut.nb) ITST lin 1 1meg 1meg 1
setplot noise3
echo ---- nb
print all

noise v(xdut.vbc) ITST dec 5 100k 10meg
setplot noise4
wrdata model_bias_noise_vbc.txt onoise_spectrum
noise v(xdut.vbc) ITST lin 1 1meg 1meg 1
setplot noise6
echo ---- vbc
print all
.endc
.end
