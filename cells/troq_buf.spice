*==============================================================================
* troq_buf.spice : common-source output buffer with capacitive tap
*==============================================================================
* The gate sees 0.71 of the tank swing through CT over CG, which keeps the
* stage near class A at the lowest bands, where the swing is least.

.subckt troq_buf IN OUT VBB VDD VSS
XCT   IN    g     cap_cmim w=9u   l=9u                        ; 121 fF tap, about 38 fF on the tank
XCG   g     VSS   cap_cmim w=5u   l=5u                        ; 37 fF, with the gate a 0.71 tap
XRB   g     VBB   VSS  rppd w=0.5u l=40u                      ; 20 kohm bias feed
XM1   OUT   g     VSS   VSS  sg13_lv_nmos w=16u l=0.13u ng=8  ; 8x the 2u VBB replica's 50 uA, 0.4 mA quiescent
XRL   VDD   OUT   VSS  rppd w=2u   l=7u                       ; about 0.9 kohm, sized for 500 mVpp at ss_hot
.ends troq_buf
