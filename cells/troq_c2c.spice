* ----------------------------------------------------------------------------
* troq_c2c.spice   CML to CMOS converter, gated by TE
* ----------------------------------------------------------------------------
.subckt troq_c2c INP INN NBD TE OUT VDD VSS

* ---- input coupling and gate bias ------------------------------------------
* The pair is AC-coupled and biased low, so its output falls below the gate
* threshold at ff_hot, where a DC-coupled input near VDD would hold it high.
xcp    gp   INP  cap_cmim w=8u   l=8u                  ; 100 fF, small loss at 600 MHz
xcn    gn   INN  cap_cmim w=8u   l=8u                  ; matches xcp
xrbp   gp   vcb  VSS  rppd w=0.5u l=19u b=0            ; 10 kohm, corner near 130 MHz
xrbn   gn   vcb  VSS  rppd w=0.5u l=19u b=0            ; matches xrbp

xb1    pb   NBD  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ; quarter unit, 12.5 uA
xb2    pb   pb   VDD  VDD  sg13_lv_pmos w=2u   l=0.5u  ; mirror, long for matching
xb3    vcb  pb   VDD  VDD  sg13_lv_pmos w=2u   l=0.5u  ; matches xb2
xb4    vcb  vcb  ns   VSS  sg13_lv_nmos w=1u   l=0.13u ; input device near its balanced density
xrs    ns   VSS  VSS  rppd w=0.5u l=32u b=0            ; 12.5 uA x 16 kohm puts the tail 0.2 V up

* ---- pair with mirror load ------------------------------------------------
xn1    xd   gp   tail VSS  sg13_lv_nmos w=8u   l=0.13u ; switches 0.3 mA on 0.7 Vpp input
xn2    xo   gn   tail VSS  sg13_lv_nmos w=8u   l=0.13u ; matches xn1
xt     tail NBD  VSS  VSS  sg13_lv_nmos w=24u  l=0.5u ng=6 ; 6 units, 0.3 mA
xp1    xd   xd   VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ; wide, low drop at ss_cold
xp2    xo   xd   VDD  VDD  sg13_lv_pmos w=16u  l=0.13u ; matches xp1

* Hold xo low when the tail is off, so OUT rests low with NBD at VSS.
xk     xo   VDD  VSS  VSS  sg13_lv_nmos w=0.15u l=4u   ; weak, under 10 uA against 0.3 mA

* ---- TE gate and output inverter ------------------------------------------
xa1    y    xo   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ; NAND pull-up
xa2    y    TE   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ; NAND pull-up, holds y high with TE low
xa3    y    xo   na   VSS  sg13_lv_nmos w=1u   l=0.13u ; stacked pull-down
xa4    na   TE   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ; stacked pull-down
xi1    OUT  y    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ; drives the counter clock input
xi2    OUT  y    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ; drives the counter clock input

xwxo   xo   VSS  cparasitic c=2f                       ; pair to gate route

.ends troq_c2c
