*==============================================================================
* troq_bank.spice : 3-bit binary MIM band bank, differential
*==============================================================================
* A bit high closes the NMOS between the bottom plates, so each node sees its
* MIM to a virtual ground. Every bottom plate sits at VPK (0.3 VDD) through its
* own resistor in both states, so no plate has to be recharged when a bit opens
* and the plates of an open bit swing about VPK, clear of the switch junctions.
* A park switch was tried and dropped, because it conducts more on the high
* half of the swing and pumps the open plates below VSS. The bit lines arrive
* through resistors in troq_bias, so a switch opens over a few periods and the
* plates do not keep the tank voltage of one instant.

.subckt troq_bank P N B2 B1 B0 VPK VDD VSS

* bit 0
XC0P  P    b0p  cap_cmim w=11.3u l=11.3u                   ; 190 fF, above binary to make up for its off-state share
XC0N  N    b0n  cap_cmim w=11.3u l=11.3u
XR0P  b0p  VPK  VSS  rhigh w=0.5u l=37u                    ; 100 kohm, 1 % of the tank loss over six plates
XR0N  b0n  VPK  VSS  rhigh w=0.5u l=37u
XS0   b0p  B0   b0n  VSS  sg13_lv_nmos w=24u  l=0.13u ng=4 ; twice the VSS-referred width, for its gate drive over VPK

* bit 1
XC1P  P    b1p  cap_cmim w=14.8u l=14.8u                   ; near twice bit 0 in effect
XC1N  N    b1n  cap_cmim w=14.8u l=14.8u
XR1P  b1p  VPK  VSS  rhigh w=0.5u l=37u
XR1N  b1n  VPK  VSS  rhigh w=0.5u l=37u
XS1   b1p  B1   b1n  VSS  sg13_lv_nmos w=48u  l=0.13u ng=8 ; near twice bit 0 in effect

* bit 2
XC2P  P    b2p  cap_cmim w=20.3u l=20.3u                   ; four times bit 0 in effect
XC2N  N    b2n  cap_cmim w=20.3u l=20.3u
XR2P  b2p  VPK  VSS  rhigh w=0.5u l=37u
XR2N  b2n  VPK  VSS  rhigh w=0.5u l=37u
XS2   b2p  B2   b2n  VSS  sg13_lv_nmos w=96u  l=0.13u ng=16 ; four times bit 0 in effect
.ends troq_bank
