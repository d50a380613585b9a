* skew: TROQ quadrature sensitivity to 10 fF more on the I tank
*==============================================================================
* skew.sp : I tank loaded by 10 fF, bands 0 and 3
*==============================================================================
* Two runs from a full-amplitude start in the right sequence at 0.2 ns: band 0
* until 15 ns, then band 3 until 27 ns, each measured over its last 5 ns.
* Run 1 is the reference. In run 2 a 10 fF cap_cmim loads each I tank node,
* its bottom plate grounded through RSKP and RSKN, which hold 1 Tohm in run 1.
* A third capacitor of the same size is charged by a ramp to read its value.

.include benches/troq_core.inc
.include benches/troq_pins.inc

.param rskew=1e12

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF troq_core

* controls: band 0, then band 3 (B1 and B0 rise at 15 ns)
VVT   vts  0  0.6
RVT   vts  VTUNE 100
VB2   vb2  0  0
RB2   vb2  B2  1k
VB1   vb1  0  pwl(0 0 15n 0 15.1n {vdd})
RB1   vb1  B1  1k
VB0   vb0  0  pwl(0 0 15n 0 15.1n {vdd})
RB0   vb0  B0  1k
VEN   ven  0  {vdd}
REN   ven  EN  1k
VTST  vtst 0  0
RTST  vtst TEST 1k

* start state: 20 ps charge pulses
IFI   xdut.tin xdut.tip  pulse(0 45m 0.2n   2p 2p 18p 1)
IFQ   xdut.tqn xdut.tqp  pulse(0 45m 0.293n 2p 2p 18p 1)

* added capacitance, 2.53 um square
XCSKP xdut.tip skp cap_cmim w=2.53u l=2.53u
XCSKN xdut.tin skn cap_cmim w=2.53u l=2.53u
RSKP  skp  0  {rskew}
RSKN  skn  0  {rskew}

* value of one: 1 V ramp over 1 ns
XCSKM skm  0  cap_cmim w=2.53u l=2.53u
VSKM  skm  0  pwl(0 0 1n 0 2n 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(b1) v(b0) i(vskm) v(skm)

tran 5p 27n 0 6p
wrdata skew_run1.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(b1) v(b0) i(vskm) v(skm)

alterparam rskew=1e-3
reset
tran 5p 27n 0 6p
wrdata skew_run2.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(b1) v(b0) i(vskm) v(skm)
.endc
.end
