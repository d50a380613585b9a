*==============================================================================
* troq_lc_core.spice : cross-coupled NMOS pair with band-weighted tail
*==============================================================================
* EN opens the tail at its source, so NB stays settled while the core is off.
* The band segments add tail current in step with the bank, 16 units at band 0
* to 37 at band 7, because the coil's parallel resistance falls with frequency
* and the closed bank switches add loss. Each segment has its own switch,
* driven by B AND EN, so every unit sees one switch of the reference's
* density. Each group also has its own cascode slice on VBC at the density of
* the reference's replica, which holds its units at the reference's drain
* voltage at every band code.
* The fixed capacitance goes to VSS rather than across the tank. The coil
* halves are not coupled, so the common mode resonates near twice the carrier,
* and with the capacitor across the tank its 2f swing added 0.1 V to the tank
* excursion at band 0.

.subckt troq_lc_core P N BE2 BE1 BE0 NB VBC ENT VDD VSS

* pair
XM1   P     N    tail  VSS  sg13_lv_nmos w=32u  l=0.13u ng=16  ; 20u started in 68 ns at ss_hot band 7
XM2   N     P    tail  VSS  sg13_lv_nmos w=32u  l=0.13u ng=16

* tail cascodes: two 2u fingers a unit, as the reference's replica
XMK   tail  VBC  td    VSS  sg13_lv_nmos w=64u  l=0.13u ng=32
XMK0  tail  VBC  d0    VSS  sg13_lv_nmos w=12u  l=0.13u ng=6
XMK1  tail  VBC  d1    VSS  sg13_lv_nmos w=24u  l=0.13u ng=12
XMK2  tail  VBC  d2    VSS  sg13_lv_nmos w=48u  l=0.13u ng=24

* tail: base and band segments of 8u/1u units at 50 uA, 2u of switch a unit;
* the unit's area holds the coupling-ratio spread near 0.5 % (design note 32)
XMT   td    NB   ts    VSS  sg13_lv_nmos w=128u  l=1u    ng=16  ; 16 units, 0.8 mA
XMS   ts    ENT  VSS   VSS  sg13_lv_nmos w=32u  l=0.13u ng=16
XMT0  d0    NB   s0    VSS  sg13_lv_nmos w=24u  l=1u    ng=3
XMS0  s0    BE0  VSS   VSS  sg13_lv_nmos w=6u   l=0.13u ng=3
XMT1  d1    NB   s1    VSS  sg13_lv_nmos w=48u  l=1u    ng=6
XMS1  s1    BE1  VSS   VSS  sg13_lv_nmos w=12u   l=0.13u ng=6
XMT2  d2    NB   s2    VSS  sg13_lv_nmos w=96u  l=1u    ng=12
XMS2  s2    BE2  VSS   VSS  sg13_lv_nmos w=24u   l=0.13u ng=12

* fixed tank capacitance
XCFP  P     VSS  cap_cmim w=24.2u l=24.2u                      ; 0.88 pF a node, sets the span top of the drawn core
XCFN  N     VSS  cap_cmim w=24.2u l=24.2u
.ends troq_lc_core
