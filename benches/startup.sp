* startup: TROQ start-up from the enable edge, bands 0 and 7
*==============================================================================
* startup.sp : whole circuit from the enable edge, four runs
*==============================================================================
* Runs 1 and 2 are band 0, runs 3 and 4 band 7, all at VTUNE 0.6 V.
* Runs 1 and 3 start from a kick on I: 95 aC into TIP 1.1 ns after EN.
* Runs 2 and 4 start in the wrong sequence (Q leading I): 32 fC across TQP-TQN
* 1 ns after EN, then the same across TIP-TIN a quarter period later, about
* 30 mV differential on each tank. The enable edge leaves a few millivolts on
* both tanks in phase, which would drown a seed at the kT/C level, so the
* seed is set ten times above it and the post prints both.
* EN is low for the first 3 ns, where the power-down current is read. Each run
* lasts 54 ns, so a settling later than about 41 ns after EN can't be read and
* fails the row rather than pass it. Every tank device's nodes are saved for
* the worst voltage over each run.

.include cells/troq_top.spice
.include benches/troq_pins.inc

.param vt=0.6 b2=0 b1=0 b0=0
.param ten=3n quarter=95p                      ; band 0 near 2.6 GHz, 110p at band 7 near 2.3 GHz
.param qi=95e-18 qs=0

XDUT  VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+     PKD_OUT PKD_REF DIV4 troq_top
CDIV4 DIV4 0 5f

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

* start states: 10 ps charge pulses, the quarter period set for each band
IKI   0         xdut.tip  pulse(0 {qi/10p}  {ten+1n+quarter}  2p 2p 8p 1)
ISQ   xdut.tqn  xdut.tqp  pulse(0 {qs/10p}  {ten+1n}          2p 2p 8p 1)
ISI   xdut.tin  xdut.tip  pulse(0 {qs/10p}  {ten+1n+quarter}  2p 2p 8p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The node list after i(vsup) is that of benches/tank_devices.py.
set columns = ( i(vsup) v(vtune) v(b2) v(b1) v(b0) v(vdd) v(pkd_out) v(xdut.vpk)
+ v(xdut.bg0) v(xdut.bg1) v(xdut.bg2) v(xdut.nb)
+ v(xdut.tin) v(xdut.tip) v(xdut.tqn) v(xdut.tqp)
+ v(xdut.vbc) v(xdut.xcore.xbi_b0n) v(xdut.xcore.xbi_b0p) v(xdut.xcore.xbi_b1n)
+ v(xdut.xcore.xbi_b1p) v(xdut.xcore.xbi_b2n) v(xdut.xcore.xbi_b2p) v(xdut.xcore.xbq_b0n)
+ v(xdut.xcore.xbq_b0p) v(xdut.xcore.xbq_b1n) v(xdut.xcore.xbq_b1p) v(xdut.xcore.xbq_b2n)
+ v(xdut.xcore.xbq_b2p) v(xdut.xcore.xci_d0) v(xdut.xcore.xci_d1) v(xdut.xcore.xci_d2)
+ v(xdut.xcore.xci_s0) v(xdut.xcore.xci_s1) v(xdut.xcore.xci_s2) v(xdut.xcore.xci_tail)
+ v(xdut.xcore.xci_td) v(xdut.xcore.xci_ts) v(xdut.xcore.xcq_d0) v(xdut.xcore.xcq_d1)
+ v(xdut.xcore.xcq_d2) v(xdut.xcore.xcq_s0) v(xdut.xcore.xcq_s1) v(xdut.xcore.xcq_s2)
+ v(xdut.xcore.xcq_tail) v(xdut.xcore.xcq_td) v(xdut.xcore.xcq_ts) v(xdut.xcore.xki_cn)
+ v(xdut.xcore.xki_cp) v(xdut.xcore.xki_cs) v(xdut.xcore.xki_gaten) v(xdut.xcore.xki_gatep)
+ v(xdut.xcore.xkq_cn) v(xdut.xcore.xkq_cp) v(xdut.xcore.xkq_cs) v(xdut.xcore.xkq_gaten)
+ v(xdut.xcore.xkq_gatep) )
save $columns

tran 5p 54n 0 6p
wrdata startup_run1.txt $columns

alterparam qi=0
alterparam qs=32e-15
reset
tran 5p 54n 0 6p
wrdata startup_run2.txt $columns

alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam quarter=110p
alterparam qi=95e-18
alterparam qs=0
reset
tran 5p 54n 0 6p
wrdata startup_run3.txt $columns

alterparam qi=0
alterparam qs=32e-15
reset
tran 5p 54n 0 6p
wrdata startup_run4.txt $columns
.endc
.end
