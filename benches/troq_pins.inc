*==============================================================================
* troq_pins.inc : supply, reference and loads of the macro benches
*==============================================================================
* The deck places XDUT (troq_top or troq_core), drives EN, TEST, VTUNE and
* B[2:0], and may set iref.

.param iref=50u

* supply through package and bond
VSUP  vsup  0      {vdd}
RSUP  vsup  VDD    0.1
CSUP  VDD   0      100p

* reference, 10 Mohm output resistance
IREF  0     IREF   {iref}
RIREF IREF  0      10meg

* mixer input loads
CLIP  OUT_IP  0  150f
CLIN  OUT_IN  0  150f
CLQP  OUT_QP  0  150f
CLQN  OUT_QN  0  150f
CPKO  PKD_OUT 0  1p
CPKR  PKD_REF 0  1p

* load replica: same rppd as the buffer load, to read its resistance here
IREP  0     rrep   1m
XRREP rrep  0      0     rppd w=2u l=7u
