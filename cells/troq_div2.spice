* ----------------------------------------------------------------------------
* troq_div2.spice   CML master-slave divide-by-2
* ----------------------------------------------------------------------------
.subckt troq_div2 CKP CKN QP QN NBD VDD VSS

* ---- clock coupling and gate bias ------------------------------------------
* The clock pairs are AC-coupled and biased from a replica near 0.8 V. The data
* pairs hold their sources near 0.3 V at ss_cold, so a clock DC-coupled at
* VDD - 0.11 V would leave the clock pairs no drain-source voltage.
xcp    gp   CKP  cap_cmim w=10u  l=10u                 ; 150 fF, 0.8 of the swing reaches the gates
xcn    gn   CKN  cap_cmim w=10u  l=10u                 ; matches xcp
xrbp   gp   vcb  VSS  rppd w=0.5u l=19u b=0            ; 10 kohm, corner near 80 MHz
xrbn   gn   vcb  VSS  rppd w=0.5u l=19u b=0            ; matches xrbp

xmb1   pb   NBD  VSS  VSS  sg13_lv_nmos w=2u   l=0.5u  ; half a unit, 25 uA
xmp1   pb   pb   VDD  VDD  sg13_lv_pmos w=4u   l=0.5u  ; mirror, long for matching
xmp2   vcb  pb   VDD  VDD  sg13_lv_pmos w=4u   l=0.5u  ; matches xmp1
xmb2   vcb  vcb  ns   VSS  sg13_lv_nmos w=1.5u l=0.13u ; clock device at its balanced current density
xrs    ns   VSS  VSS  rppd w=0.5u l=16u b=0            ; 25 uA x 8 kohm puts the tails 0.2 V up

xwgp   gp   VSS  cparasitic c=2f                       ; clock net across both latches
xwgn   gn   VSS  cparasitic c=2f                       ; clock net across both latches

* ---- master latch, tracks while CKP is high --------------------------------
xrm1   VDD  mp   VSS  rppd w=1u l=5u b=0               ; 1.4 kohm, sets swing and free-running rate
xrm2   VDD  mn   VSS  rppd w=1u l=5u b=0               ; matches xrm1
xm1    mn   QN   cmt  VSS  sg13_lv_nmos w=10u  l=0.13u ; track gain at a high source node
xm2    mp   QP   cmt  VSS  sg13_lv_nmos w=10u  l=0.13u ; matches xm1
xm3    mn   mp   cmh  VSS  sg13_lv_nmos w=16u  l=0.13u ; hold gain, sets the free-running rate
xm4    mp   mn   cmh  VSS  sg13_lv_nmos w=16u  l=0.13u ; matches xm3
xm5    cmt  gp   tm   VSS  sg13_lv_nmos w=12u  l=0.13u ; steers the tail at 250 mVpp input
xm6    cmh  gn   tm   VSS  sg13_lv_nmos w=12u  l=0.13u ; matches xm5
xm7    tm   NBD  VSS  VSS  sg13_lv_nmos w=32u  l=0.5u ng=8 ; 8 units, 0.4 mA

xwmp   mp   VSS  cparasitic c=2f                       ; master to slave route
xwmn   mn   VSS  cparasitic c=2f                       ; master to slave route

* ---- slave latch, tracks while CKN is high ---------------------------------
xrs1   VDD  QP   VSS  rppd w=1u l=5u b=0               ; as xrm1
xrs2   VDD  QN   VSS  rppd w=1u l=5u b=0               ; as xrm1
xs1    QN   mp   sct  VSS  sg13_lv_nmos w=10u  l=0.13u ; as xm1
xs2    QP   mn   sct  VSS  sg13_lv_nmos w=10u  l=0.13u ; as xm1
xs3    QN   QP   sch  VSS  sg13_lv_nmos w=16u  l=0.13u ; as xm3
xs4    QP   QN   sch  VSS  sg13_lv_nmos w=16u  l=0.13u ; as xm3
xs5    sct  gn   ts   VSS  sg13_lv_nmos w=12u  l=0.13u ; as xm5
xs6    sch  gp   ts   VSS  sg13_lv_nmos w=12u  l=0.13u ; as xm5
xs7    ts   NBD  VSS  VSS  sg13_lv_nmos w=32u  l=0.5u ng=8 ; 8 units, 0.4 mA

xwqp   QP   VSS  cparasitic c=2f                       ; slave to master route
xwqn   QN   VSS  cparasitic c=2f                       ; slave to master route

.ends troq_div2
