*==============================================================================
* troq_coupler.spice : quadrature coupler with cascoded coupling nodes
*==============================================================================
* The pair drains on its own coupling nodes (CP, CN), and cascodes with their
* gates at VDD carry the current into the tank, so the pair's drain and Miller
* capacitance stay off the tank. GP drives the device that feeds TP.
* The series gate resistors add the coupling-path lag that selects Q lagging I.
* The tail adds one, two and four units with the band bits, fewer than the
* core, because the pair's common source, which is the tail's drain, falls as
* the pair's current rises. The pair, with its gates on VBC, holds the tail at
* the reference's drain voltage.

.subckt troq_coupler TP TN GP GN BE2 BE1 BE0 VBC NB ENT VDD VSS

* gate coupling
XRSP  GP    gsp   VSS  rppd w=2u   l=3.6u                   ; 0.5 kohm, wide because the I-Q lag follows its mismatch
XRSN  GN    gsn   VSS  rppd w=2u   l=3.6u
XCAP  gsp   gatep cap_cmim w=10u l=10u                      ; 150 fF
XCAN  gsn   gaten cap_cmim w=10u l=10u
XRBP  gatep VBC   VSS  rppd w=0.5u l=40u                    ; 20 kohm bias feed, corner far below 2.4 GHz
XRBN  gaten VBC   VSS  rppd w=0.5u l=40u

* coupling pair
XMCP  cp    gatep cs   VSS  sg13_lv_nmos w=30u  l=0.13u ng=2   ; 15u fingers as drawn, sized so the tail drains sit where the replica puts its unit
XMCN  cn    gaten cs   VSS  sg13_lv_nmos w=30u  l=0.13u ng=2 

* tail: base and band segments of 8u/1u units at 50 uA, 2u of switch a unit;
* the unit's area holds the coupling-ratio spread near 0.5 % (design note 32)
XMT   cs    NB    ts   VSS  sg13_lv_nmos w=192u  l=1u    ng=24  ; 24 units, 1.2 mA
XMS   ts    ENT   VSS  VSS  sg13_lv_nmos w=48u  l=0.13u ng=24
XMT0  cs    NB    s0   VSS  sg13_lv_nmos w=8u  l=1u    ng=1
XMS0  s0    BE0   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMT1  cs    NB    s1   VSS  sg13_lv_nmos w=16u  l=1u    ng=2
XMS1  s1    BE1   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMT2  cs    NB    s2   VSS  sg13_lv_nmos w=32u  l=1u    ng=4
XMS2  s2    BE2   VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=4

* cascodes
XKP   TP    VDD   cp   VSS  sg13_lv_nmos w=64u  l=0.13u ng=32  ; low Vgs keeps the coupling node high
XKN   TN    VDD   cn   VSS  sg13_lv_nmos w=64u  l=0.13u ng=32
.ends troq_coupler
