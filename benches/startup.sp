* startup: TROQ start-up from the enable edge, bands 0 and 7
*==============================================================================
* startup.sp : whole circuit, EN rising at 5 ns, four runs of 100 ns
*==============================================================================
* Runs 1 and 2 are band 0, runs 3 and 4 band 7, all at VTUNE 0.6 V.
* Runs 1 and 3 start from a kick on I: 95 aC into TIP 1 ns after EN.
* Runs 2 and 4 start from the kT/C level in the wrong sequence: 95 aC into
* TQP 1 ns after EN, then the same into TIP a quarter period later.
* EN is low for the first 5 ns, where the power-down current is read.

.include cells/troq_top.spice
.include benches/troq_pins.inc

.param vt=0.6 b2=0 b1=0 b0=0
.param ten=5n quarter=102p
.param qi=95e-18 qq=0

* controls, each through 1 kohm
VVT   vts  0  {vt}
RVT   vts  VTUNE 1k
VB2   vb2  0  {b2*vdd}
RB2   vb2  B2  1k
VB1   vb1  0  {b1*vdd}
RB1   vb1  B1  1k
VB0   vb0  0  {b0*vdd}
RB0   vb0  B0  1k
VEN   ven  0  pwl(0 0 {ten} 0 {ten+100p} {vdd})
REN   ven  EN  1k
VTST  vtst 0  0
RTST  vtst TEST 1k

* start states: 10 ps charge pulses
IKQ   0  xdut.tqp  pulse(0 {qq/10p}  {ten+1n}          2p 2p 8p 1)
IKI   0  xdut.tip  pulse(0 {qi/10p}  {ten+1n+quarter}  2p 2p 8p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.nb) i(vsup)

tran 10p 100n 0 10p
wrdata startup_run1.txt v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.nb) i(vsup)

alterparam qq=95e-18
reset
tran 10p 100n 0 10p
wrdata startup_run2.txt v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.nb) i(vsup)

alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam qq=0
reset
tran 10p 100n 0 10p
wrdata startup_run3.txt v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.nb) i(vsup)

alterparam qq=95e-18
reset
tran 10p 100n 0 10p
wrdata startup_run4.txt v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(xdut.nb) i(vsup)
.endc
.end
