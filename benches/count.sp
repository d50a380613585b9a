TROQ count: test-mode count at the bands nearest 2.36 and 2.50 GHz, counter RTL in d_cosim
*==============================================================================
* count.sp : whole circuit in test mode, counter RTL in co-simulation
*==============================================================================
* The two runs are consecutive phases of one transient, because libvvp can't
* be started twice in one ngspice process. TEST falls 10 ns before each run ends,
* which resets the counter, and each run is written to its own table.
*
*   run  phase         TEST high   EN high     state
*   lo     0 - 330 ns   30 - 320   122 - 270   band_lo at vt_lo
*   hi   330 - 640 ns  340 - 630   432 - 580   band_hi at vt_hi
*
* The band and control of each run are those of this corner's row in
* benches/count_points.inc, nearest 2.36 GHz (lo) and 2.50 GHz (hi) by the
* tune bench at the same corner. A corner without a row stops the run.
*
* The window opens 17 to 18 reference cycles after TEST rises, at about 202
* and 512 ns. EN rises 80 ns before that, with a full-amplitude start in the
* right sequence 1 ns later, and falls about 28 ns after the window closes,
* once the DIV4 domain has handed the word back. DIV4 must run true for the
* 20 ns checked before the window. The tank is at full swing at once, but the
* buffer outputs grow with VBB and the dividers wait for NBD, so the first
* DIV4 edge came 12 to 38 ns after EN, latest at ss_hot in band 5 at 1.0 V.
* The VCO is off for the rest of the settle, which keeps the oscillating part
* of the run to 296 ns. Runs without IREF and with EN low are in countidle.sp.

* ---- settings ----------------------------------------------------------------
.include benches/count_points.inc
.param win=2                                   ; 4 reference cycles, 40 ns
.param iref=50u  edge=200p

.param t_hi=330n  t_stop=640n
.csparam t_hi={t_hi}
.csparam t_stop={t_stop}
.csparam edge={edge}
.csparam vsup={vdd}

.param w3={floor(win/8)}  w2={floor(win/4)-2*floor(win/8)}  w1={floor(win/2)-2*floor(win/4)}  w0={win-2*floor(win/2)}

* ---- macro and loads ---------------------------------------------------------
.include cells/troq_top.spice

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF DIV4 troq_top

VSUP  vsup    0       {vdd}
RSUP  vsup    VDD     0.1                      ; package and bond
CSUP  VDD     0       100p

CLIP  OUT_IP  0       150f                     ; mixer inputs
CLIN  OUT_IN  0       150f
CLQP  OUT_QP  0       150f
CLQN  OUT_QN  0       150f
CPKO  PKD_OUT 0       1p
CPKR  PKD_REF 0       1p
CDIV4 DIV4    0       5f                       ; counter clock input

* ---- start states -------------------------------------------------------------
* 0.9 pC across TIP-TIN 1 ns after each EN rise, and across TQP-TQN a quarter
* period later (about 0.85 V differential each, Q lagging I). Start-up itself is
* the startup bench's job.
IKICK xdut.tin xdut.tip pulse(0 {0.9e-12/20p} 123n     2p 2p 18p 310n)
IKICQ xdut.tqn xdut.tqp pulse(0 {0.9e-12/20p} 123.102n 2p 2p 18p 310n)

* ---- reference current -------------------------------------------------------
IIREF 0       IREF    {iref}
RIREF IREF    0       1meg

* ---- analog controls, each through 1 kohm ------------------------------------
* VTUNE and B[2:0] are written in the control section from the corner's row.
VEN   ven     0       pwl(0 0 122n 0 {122n+edge} {vdd} 270n {vdd} {270n+edge} 0
+                         432n 0 {432n+edge} {vdd} 580n {vdd} {580n+edge} 0)
REN   ven     EN      1k
VVT   vvt     0       pwl(0 0.2 1 0.2)
RVT   vvt     VTUNE   1k
VB2   vb2     0       pwl(0 0 1 0)
RB2   vb2     B2      1k
VB1   vb1     0       pwl(0 0 1 0)
RB1   vb1     B1      1k
VB0   vb0     0       pwl(0 0 1 0)
RB0   vb0     B0      1k

* TEST drives the macro and the counter
VTST  vtst    0       pwl(0 0
+                         30n 0         {30n+edge} {vdd}
+                         320n {vdd}    {320n+edge} 0
+                         340n 0        {340n+edge} {vdd}
+                         630n {vdd}    {630n+edge} 0)
RTST  vtst    TEST    1k
CTST  TEST    0       5f

* ---- counter pins ------------------------------------------------------------
VREF  vref    0       pulse(0 {vdd} 2n {edge} {edge} {5n-edge} 10n)
RREF  vref    REF_CLK 50
CREF  REF_CLK 0       5f
VRST  vrst    0       pwl(0 0 10n 0 {10n+edge} {vdd})
RRST  vrst    RST_N   1k
CRST  RST_N   0       5f
VW3   vw3     0       {w3*vdd}
RW3   vw3     WIN3    1k
VW2   vw2     0       {w2*vdd}
RW2   vw2     WIN2    1k
VW1   vw1     0       {w1*vdd}
RW1   vw1     WIN1    1k
VW0   vw0     0       {w0*vdd}
RW0   vw0     WIN0    1k

* ---- counter in co-simulation ------------------------------------------------
* The threshold is one level, so a slow edge never passes through an unknown
* state, which Verilog would take as a second rising edge.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p
.model counter d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/cosim/troq_count_cosim.vvp"]

AIN   [REF_CLK RST_N TEST WIN3 WIN2 WIN1 WIN0 DIV4]
+     [d_ref d_rst d_test d_w3 d_w2 d_w1 d_w0 d_div4] logic_in
ACNT  [d_ref d_rst d_test d_w3 d_w2 d_w1 d_w0 d_div4]
+     [d_done d_err d_window d_c24 d_c23 d_c22 d_c21 d_c20 d_c19 d_c18 d_c17 d_c16 d_c15
+      d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] counter
AOUT  [d_done d_err d_window d_c24 d_c23 d_c22 d_c21 d_c20 d_c19 d_c18 d_c17 d_c16 d_c15
+      d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+     [done err window c24 c23 c22 c21 c20 c19 c18 c17 c16 c15
+      c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out

* ---- analysis ----------------------------------------------------------------
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- band and control of each run --------------------------------------------
let pwl_vt = vector(6)
let pwl_vt[0] = 0
let pwl_vt[1] = vt_lo
let pwl_vt[2] = t_hi
let pwl_vt[3] = vt_lo
let pwl_vt[4] = t_hi + 1e-9
let pwl_vt[5] = vt_hi
alter @vvt[pwl] = pwl_vt

let level_lo = vector(3)
let level_lo[0] = band_lo - 2*floor(band_lo/2)
let level_lo[1] = floor(band_lo/2) - 2*floor(band_lo/4)
let level_lo[2] = floor(band_lo/4)
let level_hi = vector(3)
let level_hi[0] = band_hi - 2*floor(band_hi/2)
let level_hi[1] = floor(band_hi/2) - 2*floor(band_hi/4)
let level_hi[2] = floor(band_hi/4)
let pwl_b = vector(6)
let pwl_b[0] = 0
let pwl_b[2] = t_hi
let pwl_b[4] = t_hi + edge
foreach bit 0 1 2
  let pwl_b[1] = level_lo[$bit]*vsup
  let pwl_b[3] = level_lo[$bit]*vsup
  let pwl_b[5] = level_hi[$bit]*vsup
  alter @vb{$bit}[pwl] = pwl_b
end

* XSPICE cuts trtol to 1 when the deck has code models. The count and the
* waveform it is judged against come from the same steps, so the default of 7,
* as in the analog benches, is kept.
set xtrtol=7
save v(out_ip) v(out_in) v(div4) v(test) v(window) v(done) v(err) v(vtune) v(b2) v(b1) v(b0)
+ v(c24) v(c23) v(c22) v(c21) v(c20) v(c19) v(c18) v(c17) v(c16) v(c15) v(c14) v(c13)
+ v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* One transient, without stop and resume, because d_cosim can't step back in
* time. The step limit is 50 ps, because a limit of 5 ps makes the idle part
* of the settle cost as much as the oscillating part. It reads the frequency
* about 0.14 % low, which does not move the count error: the count and the
* frequency it is judged against come from the same waveform.
tran 5p $&t_stop 0 50p
rusage time

let count = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17)
+ + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21)
+ + 4194304*v(c22) + 8388608*v(c23) + 16777216*v(c24)

* one table a run
* Each run takes the samples from its start to the first one at or after its
* end, and states its planned end in the column stop, so a short run shows.
* The columns band and control state its setting, which the post checks
* against VTUNE and B[2:0].
set tranplot = $curplot
let bounds = vector(3)
let bounds[1] = t_hi
let bounds[2] = t_stop
let run = 0
foreach name lo hi
  let first = length(time) * (1 - mean(time ge bounds[run]))
  let last = length(time) * (1 - mean(time ge bounds[run + 1]))
  let last = (last lt length(time)) * last + (last ge length(time)) * (length(time) - 1)
  let planned = bounds[run + 1]
  set first = "$&first"
  set last = "$&last"
  set planned = "$&planned"
  setplot new
  let time = {$tranplot}.time[$first, $last]
  settype time time
  let out_ip = {$tranplot}.v(out_ip)[$first, $last]
  let out_in = {$tranplot}.v(out_in)[$first, $last]
  let div4 = {$tranplot}.v(div4)[$first, $last]
  let test = {$tranplot}.v(test)[$first, $last]
  let window = {$tranplot}.v(window)[$first, $last]
  let done = {$tranplot}.v(done)[$first, $last]
  let err = {$tranplot}.v(err)[$first, $last]
  let count = {$tranplot}.count[$first, $last]
  let vtune = {$tranplot}.v(vtune)[$first, $last]
  let b2 = {$tranplot}.v(b2)[$first, $last]
  let b1 = {$tranplot}.v(b1)[$first, $last]
  let b0 = {$tranplot}.v(b0)[$first, $last]
  let stop = 0 * time + $planned
  let band = 0 * time + band_{$name}
  let control = 0 * time + vt_{$name}
  wrdata count_{$name}.txt out_ip out_in div4 test window done err count stop vtune b2 b1 b0 band control
  setplot $tranplot
  let run = run + 1
end
.endc
.end
