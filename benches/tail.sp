* tail: TROQ tail currents against their design values, every band code
*==============================================================================
* tail.sp : core with its loads, one short transient at each band code
*==============================================================================
* Each band starts from its own operating point, so no band step or enable
* edge kicks the filtered bias lines, and from full amplitude in the right
* sequence (0.9 pC across TIP-TIN at 0.2 ns, across TQP-TQN a quarter period
* later). Each run lasts 8 ns, and tail_post.py reads the last 4 ns. 64 ns in
* all. The probes are the tail groups of the extracted core, which
* layout/merge_parallel.py names from their drain and source nets.

.include benches/troq_core.inc
.include benches/troq_pins.inc

.param b2=0 b1=0 b0=0

XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF troq_core

* controls, each through its source resistance
VVT   vts  0  0.6
RVT   vts  VTUNE 100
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

* start state: 20 ps charge pulses
IFI   xdut.tin xdut.tip  pulse(0 45m 0.2n   2p 2p 18p 1)
IFQ   xdut.tqn xdut.tqp  pulse(0 45m 0.293n 2p 2p 18p 1)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- probes: four groups a tail --------------------------------------------
set probes = ( v(xdut.tip) v(xdut.tin)
+ @n.xdut.xcore.xnb_xci_td_xci_ts.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xci_d0_xci_s0.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xci_d1_xci_s1.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xci_d2_xci_s2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xcq_td_xcq_ts.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xcq_d0_xcq_s0.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xcq_d1_xcq_s1.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xcq_d2_xcq_s2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xki_cs_xki_ts.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xki_cs_xki_s0.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xki_cs_xki_s1.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xki_cs_xki_s2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xkq_cs_xkq_ts.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xkq_cs_xkq_s0.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xnb_xkq_cs_xkq_s1.nsg13_lv_nmos[ids] @n.xdut.xcore.xnb_xkq_cs_xkq_s2.nsg13_lv_nmos[ids] )
save $probes

* ---- one run a band ----------------------------------------------------------
foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 5p 8n 0 6p
  wrdata tail_b{$band}.txt $probes
end
.endc
.end
