* quad: TROQ quadrature at every band code and three controls
*==============================================================================
* quad.sp : core with its loads, 24 points in one stepped transient
*==============================================================================
* Start at full amplitude in the right sequence: 0.9 pC across TIP-TIN at
* 0.2 ns, then across TQP-TQN a quarter period later (about 0.85 V differential
* each, Q lagging I). Bands 0 to 7 follow in turn at VTUNE 0.2, 0.6 and 1.0 V,
* up in even bands and down in odd ones, so each step moves one control.
* Point 0 lasts 10 ns, the first point of each other band 6 ns and the rest
* 4 ns, and the last 2.5 ns of each are measured. 116 ns in all.
* Controls ramp over 1 ns. A band step of 100 ps switches the I and Q banks at
* different phases of their swing and kicks the lag, which with the first
* circuit's coupling still read 0.7 degree 3 to 7 ns after the step at tt.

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
compose band    values 0   0   0   1   1   1   2   2   2   3   3   3
+                      4   4   4   5   5   5   6   6   6   7   7   7
compose control values 0.2 0.6 1.0 1.0 0.6 0.2 0.2 0.6 1.0 1.0 0.6 0.2
+                      0.2 0.6 1.0 1.0 0.6 0.2 0.2 0.6 1.0 1.0 0.6 0.2
let first = 10e-9
let entry = 6e-9
let pitch = 4e-9
let edge  = 1e-9

* ---- stimulus ----------------------------------------------------------------
* Point k starts where point k - 1 ends, with a ramp of one edge.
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
let start = 0
let span = first
let k = 1
while k < n
  let start = start + span
  let span = pitch
  if band[k] ne band[k - 1]
    let span = entry
  end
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
let tstop = start + span
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune) v(b2) v(b1) v(b0)
tran 5p $&tstop 0 6p
wrdata quad_run.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vtune) v(b2) v(b1) v(b0)
.endc
.end
