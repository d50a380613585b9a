*==============================================================================
* troq_lc_core.spice : cross-coupled NMOS pair with band-weighted tail
*==============================================================================
* EN opens the tail at its source, so NB stays settled while the core is off.
* The band bits add binary tail segments in step with the bank, because the
* coil's parallel resistance falls with frequency and band 7 needs the most
* current for the same swing.
* The fixed capacitance goes to VSS rather than across the tank. The coil
* halves are not coupled, so the common mode resonates near twice the carrier,
* and with the capacitor across the tank its 2f swing added 0.1 V to the tank
* excursion at band 0.

.subckt troq_lc_core P N B2 B1 B0 NB ENT VDD VSS

* pair
XM1   P     N    tail  VSS  sg13_lv_nmos w=32u  l=0.13u ng=16  ; 20u started in 68 ns at ss_hot band 7
XM2   N     P    tail  VSS  sg13_lv_nmos w=32u  l=0.13u ng=16

* tail: base and band segments of 4u/0.5u units at 50 uA
XMT   tail  NB   ts    VSS  sg13_lv_nmos w=64u  l=0.5u  ng=16  ; 16 units, 0.8 mA at band 0
XMT0  tail  NB   s0    VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1   ; 1 unit a band step
XMS0  s0    B0   ts    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1   ; half the replica drop, the other half in XMS
XMT1  tail  NB   s1    VSS  sg13_lv_nmos w=8u   l=0.5u  ng=2
XMS1  s1    B1   ts    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
XMT2  tail  NB   s2    VSS  sg13_lv_nmos w=16u  l=0.5u  ng=4
XMS2  s2    B2   ts    VSS  sg13_lv_nmos w=8u   l=0.13u ng=4
XMS   ts    ENT  VSS   VSS  sg13_lv_nmos w=46u  l=0.13u ng=23  ; 2u a unit for all 23 units

* fixed tank capacitance
XCFP  P     VSS  cap_cmim w=24.2u l=24.2u                      ; 0.88 pF a node, sets the span top of the drawn core
XCFN  N     VSS  cap_cmim w=24.2u l=24.2u
.ends troq_lc_core
