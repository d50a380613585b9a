* tune: TROQ tuning span, swing, supply current and stress over band steps
*==============================================================================
* tune.sp : core with its loads, 20 points in one stepped transient
*==============================================================================
* Start at full amplitude in the right sequence at 0.2 ns, in band 0 at 0.2 V.
* The points then run: band 0 at 0.6 V, a step to band 7 (0.6, 0.2 and
* 1.0 V), a step back to band 0 (0 V, 1.0 V and VDD), and bands 1 to 6 at 1.0
* and 0.2 V in odd bands and the reverse in even ones. The quad bench runs
* every band at 0.6 V as well. Point 0 lasts 10 ns and the others 7 ns, of
* which the last 4 ns are measured. 143 ns in all.
* The control ends 0 V and VDD are taken at band 0, whose swing is the largest,
* right after the step down from band 7, which turns every bank bit off.
* Every tank device's nodes and the supply current are saved.

.include benches/troq_core.inc
.include benches/troq_pins.inc

.csparam vsup={vdd}

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF troq_core

* controls: PWL written below, VTUNE through 100 ohm so it settles within a step
VVT   vts  0  pwl(0 0.2 1 0.2)
RVT   vts  VTUNE 100
VB2   vb2  0  pwl(0 0 1 0)
RB2   vb2  B2  1k
VB1   vb1  0  pwl(0 0 1 0)
RB1   vb1  B1  1k
VB0   vb0  0  pwl(0 0 1 0)
RB0   vb0  B0  1k
VEN   ven  0  {vdd}
REN   ven  EN  1k
VTST  vtst 0  0
RTST  vtst TEST 1k

* start state: 20 ps charge pulses
IFI   xdut.tin xdut.tip  pulse(0 45m 0.2n   2p 2p 18p 1)
IFQ   xdut.tqn xdut.tqp  pulse(0 45m 0.293n 2p 2p 18p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- points ------------------------------------------------------------------
compose band    values 0   0   7   7   7   0   0   0   1   1   2   2   3   3
+                      4   4   5   5   6   6
compose control values 0.2 0.6 0.6 0.2 1.0 0   1.0 1.2 1.0 0.2 0.2 1.0 1.0 0.2
+                      0.2 1.0 1.0 0.2 0.2 1.0
let control[7] = vsup
let first = 10e-9
let pitch = 7e-9
let edge  = 100e-12

* ---- stimulus ----------------------------------------------------------------
* Point k starts at first + (k - 1) * pitch with a ramp of one edge.
let bit2 = floor(band/4)*vsup
let bit1 = (floor(band/2) - 2*floor(band/4))*vsup
let bit0 = (band - 2*floor(band/2))*vsup
let n    = length(band)
let pwl_vt = vector(4*n - 2)
let pwl_b2 = vector(4*n - 2)
let pwl_b1 = vector(4*n - 2)
let pwl_b0 = vector(4*n - 2)
let pwl_vt[0] = 0
let pwl_vt[1] = control[0]
let pwl_b2[0] = 0
let pwl_b2[1] = bit2[0]
let pwl_b1[0] = 0
let pwl_b1[1] = bit1[0]
let pwl_b0[0] = 0
let pwl_b0[1] = bit0[0]
let k = 1
while k < n
  let start = first + (k - 1)*pitch
  let pwl_vt[4*k - 2] = start
  let pwl_vt[4*k - 1] = control[k - 1]
  let pwl_vt[4*k]     = start + edge
  let pwl_vt[4*k + 1] = control[k]
  let pwl_b2[4*k - 2] = start
  let pwl_b2[4*k - 1] = bit2[k - 1]
  let pwl_b2[4*k]     = start + edge
  let pwl_b2[4*k + 1] = bit2[k]
  let pwl_b1[4*k - 2] = start
  let pwl_b1[4*k - 1] = bit1[k - 1]
  let pwl_b1[4*k]     = start + edge
  let pwl_b1[4*k + 1] = bit1[k]
  let pwl_b0[4*k - 2] = start
  let pwl_b0[4*k - 1] = bit0[k - 1]
  let pwl_b0[4*k]     = start + edge
  let pwl_b0[4*k + 1] = bit0[k]
  let k = k + 1
end
alter @vvt[pwl] = pwl_vt
alter @vb2[pwl] = pwl_b2
alter @vb1[pwl] = pwl_b1
alter @vb0[pwl] = pwl_b0

* ---- run ---------------------------------------------------------------------
* The node list is that of benches/tank_devices.py.
let tstop = first + (n - 1)*pitch
set columns = ( i(vsup) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune) v(b2) v(b1) v(b0)
+ v(vdd) v(pkd_out) v(xdut.vpk)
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
tran 5p $&tstop 0 6p
wrdata tune_run.txt $columns
.endc
.end
