*==============================================================================
* troq_varactor.spice : inversion-mode MOS varactor, one tank node
*==============================================================================
* Gate on the tank (DC at VDD), source and drain on VTUNE, so capacitance
* falls as VTUNE rises and the frequency rises with VTUNE.

.subckt troq_varactor G VT VSS
XM1  VT  G  VT  VSS  sg13_lv_nmos w=72u l=0.5u ng=36   ; 36 um2: adjacent bands overlap at every corner (tune)
.ends troq_varactor
