* tune: TROQ tuning span and buffered swing, bands 0 to 7 at three controls
*==============================================================================
* tune.sp : whole circuit, one stepped transient over bands and VTUNE
*==============================================================================
* Start from a kick on I (95 aC into TIP), then 24 steps of 12 ns each:
* band 0 to 7, and inside each band VTUNE 0.2, 0.6 and 1.0 V. Two more steps
* at band 7 take VTUNE to VDD and to 0 V, outside its range. Step k starts
* at 15 ns + 12 ns * k, and its last 5 ns are measured. 327 ns in all.

.include cells/troq_top.spice
.include benches/troq_pins.inc

.param t0=15n step=12n edge=100p

* VTUNE: 0.2, 0.6, 1.0 V in each band, through 1 kohm
VVT  vts 0 pwl(0 0.2 {t0} 0.2
+ {t0+1*step} 0.2 {t0+1*step+edge} 0.6 {t0+2*step} 0.6 {t0+2*step+edge} 1.0
+ {t0+3*step} 1.0 {t0+3*step+edge} 0.2 {t0+4*step} 0.2 {t0+4*step+edge} 0.6
+ {t0+5*step} 0.6 {t0+5*step+edge} 1.0 {t0+6*step} 1.0 {t0+6*step+edge} 0.2
+ {t0+7*step} 0.2 {t0+7*step+edge} 0.6 {t0+8*step} 0.6 {t0+8*step+edge} 1.0
+ {t0+9*step} 1.0 {t0+9*step+edge} 0.2 {t0+10*step} 0.2 {t0+10*step+edge} 0.6
+ {t0+11*step} 0.6 {t0+11*step+edge} 1.0 {t0+12*step} 1.0 {t0+12*step+edge} 0.2
+ {t0+13*step} 0.2 {t0+13*step+edge} 0.6 {t0+14*step} 0.6 {t0+14*step+edge} 1.0
+ {t0+15*step} 1.0 {t0+15*step+edge} 0.2 {t0+16*step} 0.2 {t0+16*step+edge} 0.6
+ {t0+17*step} 0.6 {t0+17*step+edge} 1.0 {t0+18*step} 1.0 {t0+18*step+edge} 0.2
+ {t0+19*step} 0.2 {t0+19*step+edge} 0.6 {t0+20*step} 0.6 {t0+20*step+edge} 1.0
+ {t0+21*step} 1.0 {t0+21*step+edge} 0.2 {t0+22*step} 0.2 {t0+22*step+edge} 0.6
+ {t0+23*step} 0.6 {t0+23*step+edge} 1.0 {t0+24*step} 1.0 {t0+24*step+edge} {vdd}
+ {t0+25*step} {vdd} {t0+25*step+edge} 0)
RVT  vts VTUNE 1k

* band code: B0 toggles every band, B1 every two, B2 every four
VB0  vb0 0 pwl(0 0
+ {t0+3*step} 0 {t0+3*step+edge} {vdd} {t0+6*step} {vdd} {t0+6*step+edge} 0
+ {t0+9*step} 0 {t0+9*step+edge} {vdd} {t0+12*step} {vdd} {t0+12*step+edge} 0
+ {t0+15*step} 0 {t0+15*step+edge} {vdd} {t0+18*step} {vdd} {t0+18*step+edge} 0
+ {t0+21*step} 0 {t0+21*step+edge} {vdd})
RB0  vb0 B0 1k
VB1  vb1 0 pwl(0 0
+ {t0+6*step} 0 {t0+6*step+edge} {vdd} {t0+12*step} {vdd} {t0+12*step+edge} 0
+ {t0+18*step} 0 {t0+18*step+edge} {vdd})
RB1  vb1 B1 1k
VB2  vb2 0 pwl(0 0 {t0+12*step} 0 {t0+12*step+edge} {vdd})
RB2  vb2 B2 1k

* enabled, normal mode
VEN  ven  0 {vdd}
REN  ven  EN 1k
VTST vtst 0 0
RTST vtst TEST 1k

* start: kick on I
IKI  0 xdut.tip pulse(0 9.5u 1n 2p 2p 8p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(VDD)
tran 5p 327n 0 5p
wrdata tune_run.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.tip) v(xdut.tin) v(xdut.tqp) v(xdut.tqn) v(VDD)
.endc
.end
