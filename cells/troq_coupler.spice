*==============================================================================
* troq_coupler.spice : quadrature coupler with cascoded coupling nodes
*==============================================================================
* The pair drains on its own coupling nodes (CP, CN), and cascodes with their
* gates at VDD carry the current into the tank, so the pair's drain and Miller
* capacitance stay off the tank. GP drives the device that feeds TP.
* The series gate resistors add the coupling-path lag that selects Q lagging I.

.subckt troq_coupler TP TN GP GN VBC NB ENT VDD VSS

* gate coupling
XRSP  GP    gsp   VSS  rppd w=0.5u l=16u                    ; 8.3 kohm, twice the least lag that ends a Q-leading state
XRSN  GN    gsn   VSS  rppd w=0.5u l=16u
XCAP  gsp   gatep cap_cmim w=6u l=6u                        ; 54 fF, about twice the gate load
XCAN  gsn   gaten cap_cmim w=6u l=6u
XRBP  gatep VBC   VSS  rppd w=0.5u l=40u                    ; 20 kohm bias feed, corner far below 2.4 GHz
XRBN  gaten VBC   VSS  rppd w=0.5u l=40u

* coupling pair and tail
XMCP  cp    gatep cs   VSS  sg13_lv_nmos w=20u  l=0.13u ng=10  ; switches fully on the attenuated tank drive
XMCN  cn    gaten cs   VSS  sg13_lv_nmos w=20u  l=0.13u ng=10
XMT   cs    NB    ts   VSS  sg13_lv_nmos w=64u  l=0.5u  ng=16  ; 16 units, m = 0.8/1.8 = 0.44
XMS   ts    ENT   VSS  VSS  sg13_lv_nmos w=16u  l=0.13u ng=4   ; 16 units of the 1u switch replica

* cascodes
XKP   TP    VDD   cp   VSS  sg13_lv_nmos w=40u  l=0.13u ng=20  ; low Vgs keeps the coupling node high
XKN   TN    VDD   cn   VSS  sg13_lv_nmos w=40u  l=0.13u ng=20
.ends troq_coupler
