* core: drawn TROQ core alone, quadrature at every band code, VTUNE 0.6 V
*==============================================================================
* core.sp : extracted troq_qvco with coils, bias and tank loads, 8 points
*==============================================================================
* The extracted core (supplied by signoff) with its two lumped coils, the real
* bias block fed from a bench reference, and the four buffers and the peak
* detector as the tank loads, as troq_top places them.
* Start: 0.9 pC across TIP-TIN at 0.2 ns (about 0.85 V differential on I
* alone), so Q builds up through the coupling. Band 0 lasts 12 ns, bands 1 to 7
* follow at 6 ns each with 1 ns edges on the bits, and the last 4 ns of each
* band are measured. 54 ns in all.

.include cells/troq_ind.spice
.include cells/troq_bias.spice
.include cells/troq_buf.spice
.include cells/troq_pkdet.spice

.param iref=50u first=12n pitch=6n edge=1n
.csparam tstop={first+7*pitch}

* supply through package and bond
VSUP  vsup  0      {vdd}
RSUP  vsup  VDD    0.1
CSUP  VDD   0      100p

* reference current, 10 Mohm output resistance
IREF  0     iref   {iref}
RIREF iref  0      10meg

* bias and enables: enabled, normal mode
XBIAS iref en test b2 b1 b0 nb vbc vbb nbd vpk ent te be2 be1 be0 bg2 bg1 bg0 VDD 0 troq_bias
VEN   ven   0      {vdd}
REN   ven   en     1k
VTST  vtst  0      0
RTST  vtst  test   1k

* core, coils and tank loads
XCORE tip tin tqp tqn vtune bg2 bg1 bg0 be2 be1 be0 nb vbc vpk ent VDD 0 troq_qvco
XLI   tip tin VDD troq_ind
XLQ   tqp tqn VDD troq_ind
XBIP  tin out_ip vbb VDD 0 troq_buf
XBIN  tip out_in vbb VDD 0 troq_buf
XBQP  tqn out_qp vbb VDD 0 troq_buf
XBQN  tqp out_qn vbb VDD 0 troq_buf
XPK   tip tin tqp tqn nb ent pkd_out pkd_ref VDD 0 troq_pkdet
XWTIP tip 0 cparasitic c=15f
XWTIN tin 0 cparasitic c=15f
XWTQP tqp 0 cparasitic c=15f
XWTQN tqn 0 cparasitic c=15f
XWNB  nb  0 cparasitic c=20f
CLIP  out_ip 0 160f
CLIN  out_in 0 160f
CLQP  out_qp 0 160f
CLQN  out_qn 0 160f
CPKO  pkd_out 0 1p
CPKR  pkd_ref 0 1p

* VTUNE 0.6 V through 100 ohm
VVT   vts   0      0.6
RVT   vts   vtune  100

* band code k from first + (k-1)*pitch: B0 toggles every band, B1 every two, B2 every four
VB0   vb0   0 pwl(0 0
+ {first+0*pitch}       0 {first+0*pitch+edge} {vdd} {first+1*pitch}       {vdd} {first+1*pitch+edge} 0
+ {first+2*pitch}       0 {first+2*pitch+edge} {vdd} {first+3*pitch}       {vdd} {first+3*pitch+edge} 0
+ {first+4*pitch}       0 {first+4*pitch+edge} {vdd} {first+5*pitch}       {vdd} {first+5*pitch+edge} 0
+ {first+6*pitch}       0 {first+6*pitch+edge} {vdd})
RB0   vb0   b0     1k
VB1   vb1   0 pwl(0 0
+ {first+1*pitch}       0 {first+1*pitch+edge} {vdd} {first+3*pitch}       {vdd} {first+3*pitch+edge} 0
+ {first+5*pitch}       0 {first+5*pitch+edge} {vdd})
RB1   vb1   b1     1k
VB2   vb2   0 pwl(0 0 {first+3*pitch} 0 {first+3*pitch+edge} {vdd})
RB2   vb2   b2     1k

* start: kick on I
IKI   tin   tip    pulse(0 45m 0.2n 2p 2p 18p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tip) v(tin) v(tqp) v(tqn) v(b2) v(b1) v(b0)
tran 5p $&tstop 0 6p
wrdata core_run.txt v(tip) v(tin) v(tqp) v(tqn) v(b2) v(b1) v(b0)
.endc
.end
