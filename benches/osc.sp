* osc: TROQ quadrature at band 4, three control voltages, three stated starts
*==============================================================================
* osc.sp : whole circuit in quadrature, band 4
*==============================================================================
* Run 1: VTUNE 0.2 V, kick on I: 95 aC into TIP (45 uV, the kT/C level).
* Run 2: VTUNE 0.6 V, kT/C level in the wrong sequence: 95 aC into TQP, then
*        the same into TIP a quarter period later, so Q leads I.
* Run 3: VTUNE 1.0 V, full amplitude in the wrong sequence: 0.9 pC across
*        TQP-TQN, then across TIP-TIN a quarter period later (about 0.85 V
*        differential each).
* Each run is 40 ns, and the last 10 ns are measured. A run whose outputs have
* not settled within 1 dB 30 ns in gives no point. The drawn core settled by
* 26 ns at the slowest of the crossed corners (run 2, ff and 85 C at 1.08 V).

.include cells/troq_top.spice
.include benches/troq_pins.inc

XDUT  VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+     PKD_OUT PKD_REF DIV4 troq_top
CDIV4 DIV4 0 5f

.param vt=0.2 b2=1 b1=0 b0=0
.param quarter=102p
.param qi=0 qq=0 qiq=0 qqq=0

* controls, each through 1 kohm
VVT   vts  0  {vt}
RVT   vts  VTUNE 1k
VB2   vb2  0  {b2*vdd}
RB2   vb2  B2  1k
VB1   vb1  0  {b1*vdd}
RB1   vb1  B1  1k
VB0   vb0  0  {b0*vdd}
RB0   vb0  B0  1k
VEN   ven  0  {vdd}
REN   ven  EN  1k
VTST  vtst 0  0
RTST  vtst TEST 1k

* start states: 10 ps charge pulses
IKI   0        xdut.tip  pulse(0 {qi/10p}  1n             2p 2p 8p  1)
IKQ   0        xdut.tqp  pulse(0 {qq/10p}  {1n-quarter}   2p 2p 8p  1)
IFI   xdut.tin xdut.tip  pulse(0 {qiq/20p} 1n             2p 2p 18p 1)
IFQ   xdut.tqn xdut.tqp  pulse(0 {qqq/20p} {1n-quarter}   2p 2p 18p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(rrep)

alterparam vt=0.2
alterparam qi=95e-18
reset
tran 5p 40n 0 6p
wrdata osc_run1.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(rrep)

alterparam vt=0.6
alterparam qi=95e-18
alterparam qq=95e-18
reset
tran 5p 40n 0 6p
wrdata osc_run2.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(rrep)

alterparam vt=1.0
alterparam qi=0
alterparam qq=0
alterparam qiq=0.9e-12
alterparam qqq=0.9e-12
reset
tran 5p 40n 0 6p
wrdata osc_run3.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(rrep)
.endc
.end
