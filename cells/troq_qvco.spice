*==============================================================================
* troq_qvco.spice : quadrature VCO core, two tanks and couplers
*==============================================================================
* The I tank receives -gc*VQ and the Q tank +gc*VI, which selects the mode
* above resonance with Q lagging I by 90 degrees.

.subckt troq_qvco TIP TIN TQP TQN VTUNE B2 B1 B0 BE2 BE1 BE0 NB VBC VPK ENT VDD VSS

* cores
XCI   TIP TIN BE2 BE1 BE0 NB VBC ENT VDD VSS troq_lc_core
XCQ   TQP TQN BE2 BE1 BE0 NB VBC ENT VDD VSS troq_lc_core

* couplers: I from Q, Q from inverted I
XKI   TIP TIN TQP TQN BE2 BE1 BE0 VBC NB ENT VDD VSS troq_coupler
XKQ   TQP TQN TIN TIP BE2 BE1 BE0 VBC NB ENT VDD VSS troq_coupler

* varactors
XVIP  TIP VTUNE VSS troq_varactor
XVIN  TIN VTUNE VSS troq_varactor
XVQP  TQP VTUNE VSS troq_varactor
XVQN  TQN VTUNE VSS troq_varactor

* band banks
XBI   TIP TIN B2 B1 B0 VPK VDD VSS troq_bank
XBQ   TQP TQN B2 B1 B0 VPK VDD VSS troq_bank
.ends troq_qvco
