*==============================================================================
* troq_pkdet.spice : four-node peak detector with replica
*==============================================================================
* Each tank node drives a follower into one hold node, so OUT rides the
* highest tank peak. REF is the same circuit with its gates at VDD, the tank's
* DC level, so OUT - REF tracks the amplitude over supply and corner.

.subckt troq_pkdet TIP TIN TQP TQN NB ENT OUT REF VDD VSS

* followers
XF1   VDD   TIP   OUT   VSS  sg13_lv_nmos w=2u l=0.13u        ; small, adds about 3 fF to a tank node
XF2   VDD   TIN   OUT   VSS  sg13_lv_nmos w=2u l=0.13u
XF3   VDD   TQP   OUT   VSS  sg13_lv_nmos w=2u l=0.13u
XF4   VDD   TQN   OUT   VSS  sg13_lv_nmos w=2u l=0.13u
XCH   OUT   VSS   cap_cmim w=15u l=15u                        ; 0.34 pF hold, ripple under 10 mV
XMB   OUT   NB    bs    VSS  sg13_lv_nmos w=8u l=1u           ; one tail unit, 50 uA bleed
XMBS  bs    ENT   VSS   VSS  sg13_lv_nmos w=1u l=0.13u

* replica
XR1   VDD   VDD   REF   VSS  sg13_lv_nmos w=2u l=0.13u
XR2   VDD   VDD   REF   VSS  sg13_lv_nmos w=2u l=0.13u
XR3   VDD   VDD   REF   VSS  sg13_lv_nmos w=2u l=0.13u
XR4   VDD   VDD   REF   VSS  sg13_lv_nmos w=2u l=0.13u
XCR   REF   VSS   cap_cmim w=15u l=15u
XMRB  REF   NB    rbs   VSS  sg13_lv_nmos w=8u l=1u           ; matches XMB
XMRBS rbs   ENT   VSS   VSS  sg13_lv_nmos w=1u l=0.13u
.ends troq_pkdet
