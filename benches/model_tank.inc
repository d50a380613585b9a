*==============================================================================
* model_tank.inc : core with its loads, tank coils left out
*==============================================================================
* As troq_core, less XLI and XLQ, so the model bench can drive the tank nodes
* or place the coils itself. tests/test_model.py keeps the two equal.

.subckt troq_model_tank VDD VSS IREF EN VTUNE B2 B1 B0 TEST OUT_IP OUT_IN OUT_QP OUT_QN
+ PKD_OUT PKD_REF tip tin tqp tqn

* bias and enables
XBIAS IREF EN TEST B2 B1 B0 nb vbc vbb nbd vpk ent te be2 be1 be0 bg2 bg1 bg0 VDD VSS troq_bias

* core
XCORE tip tin tqp tqn VTUNE bg2 bg1 bg0 be2 be1 be0 nb vbc vpk ent VDD VSS troq_qvco

* output buffers
XBIP  tin OUT_IP vbb VDD VSS troq_buf
XBIN  tip OUT_IN vbb VDD VSS troq_buf
XBQP  tqn OUT_QP vbb VDD VSS troq_buf
XBQN  tqp OUT_QN vbb VDD VSS troq_buf

* first divider and dummy
XD1   OUT_IP OUT_IN d1p d1n nbd VDD VSS troq_div2
XDQ   OUT_QP OUT_QN dqp dqn nbd VDD VSS troq_div2

* peak detector
XPK   tip tin tqp tqn nb ent PKD_OUT PKD_REF VDD VSS troq_pkdet

* wire loads
XWTIP tip VSS cparasitic c=15f
XWTIN tin VSS cparasitic c=15f
XWTQP tqp VSS cparasitic c=15f
XWTQN tqn VSS cparasitic c=15f
XWNB  nb  VSS cparasitic c=20f
XWOIP OUT_IP VSS cparasitic c=10f
XWOIN OUT_IN VSS cparasitic c=10f
XWOQP OUT_QP VSS cparasitic c=10f
XWOQN OUT_QN VSS cparasitic c=10f
.ends troq_model_tank
