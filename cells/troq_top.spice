*==============================================================================
* troq_top.spice : TROQ macro, core with tank coils, buffers, test chain
*==============================================================================
* Each buffer takes the opposite tank node, so OUT_IP is in phase with TIP.
* The Q outputs carry a dummy divider, so both cores see the same load.

.subckt troq_top VDD VSS IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF DIV4

* bias and enables
XBIAS IREF EN TEST B2 B1 B0 nb vbc vbb nbd vpk ent te be2 be1 be0 bg2 bg1 bg0 VDD VSS troq_bias

* core and tank coils
XCORE tip tin tqp tqn VTUNE bg2 bg1 bg0 be2 be1 be0 nb vbc vpk ent VDD VSS troq_qvco
XLI   tip tin VDD troq_ind
XLQ   tqp tqn VDD troq_ind

* output buffers
XBIP  tin OUT_IP vbb VDD VSS troq_buf
XBIN  tip OUT_IN vbb VDD VSS troq_buf
XBQP  tqn OUT_QP vbb VDD VSS troq_buf
XBQN  tqp OUT_QN vbb VDD VSS troq_buf

* test chain and dummy
XD1   OUT_IP OUT_IN d1p d1n nbd VDD VSS troq_div2
XD2   d1p d1n d2p d2n nbd VDD VSS troq_div2
XC2C  d2p d2n nbd te DIV4 VDD VSS troq_c2c
XDQ   OUT_QP OUT_QN dqp dqn nbd VDD VSS troq_div2

* peak detector
XPK   tip tin tqp tqn nb ent PKD_OUT PKD_REF VDD VSS troq_pkdet

* wire loads
XWTIP tip VSS cparasitic c=15f                                  ; tank to buffer and detector
XWTIN tin VSS cparasitic c=15f
XWTQP tqp VSS cparasitic c=15f
XWTQN tqn VSS cparasitic c=15f
XWNB  nb  VSS cparasitic c=20f                                  ; bias line across the macro
XWOIP OUT_IP VSS cparasitic c=10f                               ; buffer to divider
XWOIN OUT_IN VSS cparasitic c=10f
XWOQP OUT_QP VSS cparasitic c=10f
XWOQN OUT_QN VSS cparasitic c=10f
.ends troq_top
