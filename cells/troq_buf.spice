*==============================================================================
* troq_buf.spice : common-source output buffer with capacitive tap
*==============================================================================
* The gate sees under half of the tank swing through CT over CG, so the
* stage stays class A and its mean current stays near the 0.8 mA bias.

.subckt troq_buf IN OUT VBB VDD VSS
XCT   IN    g     cap_cmim w=5.5u l=5.5u                      ; 45 fF tap, about 24 fF on the tank
XCG   g     VSS   cap_cmim w=5u   l=5u                        ; 37 fF, with the gate a 0.46 tap
XRB   g     VBB   VSS  rppd w=0.5u l=40u                      ; 20 kohm bias feed
XM1   OUT   g     VSS   VSS  sg13_lv_nmos w=12u l=0.13u ng=6  ; 12x the VBB replica, 0.8 mA for gain at ss_hot
XRL   VDD   OUT   VSS  rppd w=2u   l=2.77u                    ; 360 ohm load, pole near 2.4 GHz with 180 fF
.ends troq_buf
