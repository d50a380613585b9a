* three fingers of one device, the middle one drawn source to drain and with
* as = 0, one finger of another gate, a capacitor and a resistor
.subckt pair D G S B
X1 D G S B sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=0.13u pre_layout=0
X2 S G D B sg13_lv_nmos ad=3p pd=12u as=0 ps=0 w=4u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=6u as=4p ps=14u w=4u l=0.13u pre_layout=0
X4 D S G B sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u pre_layout=0
X5 D B cap_cmim l=6u w=6u
R1 G S 10
.ends pair
