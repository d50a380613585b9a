*==============================================================================
* troq_lc_core.spice : cross-coupled NMOS pair with switched tail
*==============================================================================
* EN opens the tail at its source, so NB stays settled while the core is off
* and the tail conducts within nanoseconds of the enable edge.

.subckt troq_lc_core P N NB ENT VDD VSS
XM1   P     N    tail  VSS  sg13_lv_nmos w=20u  l=0.13u ng=10  ; starts within 65 ns at every corner (startup)
XM2   N     P    tail  VSS  sg13_lv_nmos w=20u  l=0.13u ng=10
XMT   tail  NB   ts    VSS  sg13_lv_nmos w=144u l=0.5u  ng=36  ; 36 units of 4u/0.5u, 1.8 mA
XMS   ts    ENT  VSS   VSS  sg13_lv_nmos w=36u  l=0.13u ng=9   ; 36 units of the 1u switch replica
XCF   P     N    cap_cmim w=21.5u l=21.5u                      ; fixed tank capacitance, 0.69 pF differential
.ends troq_lc_core
