*==============================================================================
* troq_pins.inc : supply, reference and loads of the whole-circuit benches
*==============================================================================
* The deck sets vt, b2, b1, b0 (0 or 1) and iref, and drives EN and TEST.

.param iref=50u

* macro
XDUT VDD 0 IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF DIV4 troq_top

* supply through package and bond
VSUP  vsup  0      {vdd}
RSUP  vsup  VDD    0.1
CSUP  VDD   0      100p

* reference, 10 Mohm output resistance
IREF  0     IREF   {iref}
RIREF IREF  0      10meg

* mixer and counter input loads
CLIP  OUT_IP  0  150f
CLIN  OUT_IN  0  150f
CLQP  OUT_QP  0  150f
CLQN  OUT_QN  0  150f
CDIV4 DIV4    0  5f
CPKO  PKD_OUT 0  1p
CPKR  PKD_REF 0  1p

* load replica: same rppd as the buffer load, to read its resistance here
IREP  0     rrep   1m
XRREP rrep  0      0     rppd w=2u l=2.77u
