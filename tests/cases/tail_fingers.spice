* a base tail of three fingers, the middle one drawn source to drain, a band
* segment of one finger drawn with td on its drain side, a switch and a MIM
.subckt tail td ts s0 NB ENT VSS
X1 td NB ts VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X2 ts NB td VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 td NB ts VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X4 td NB s0 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5 ts ENT VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 td VSS cap_cmim l=6u w=6u
.ends tail
