*==============================================================================
* troq_bank.spice : 3-bit binary MIM band bank, differential
*==============================================================================
* A bit high closes the NMOS between the bottom plates, so each node sees its
* MIM to a virtual ground. A bit low parks the bottom plates at VPK (near
* VDD/2) through PMOS, which keeps the switch junctions reverse biased under
* the swing and the off switch's gate-drain voltage well under 1.65 V.

.subckt troq_bank P N B2 B1 B0 VPK VDD VSS

* bit 0
XC0P  P    b0p  cap_cmim w=11.3u l=11.3u                   ; 190 fF, above binary to make up for its off-state share
XC0N  N    b0n  cap_cmim w=11.3u l=11.3u
XR0P  b0p  VPK  VSS  rhigh w=0.5u l=37u
XR0N  b0n  VPK  VSS  rhigh w=0.5u l=37u
XS0   b0p  B0   b0n  VSS  sg13_lv_nmos w=24u  l=0.13u ng=4 ; 40 ohm on, Q near 40 with 98 fF

* bit 1
XC1P  P    b1p  cap_cmim w=14.8u l=14.8u                   ; near twice bit 0 in effect
XC1N  N    b1n  cap_cmim w=14.8u l=14.8u
XR1P  b1p  VPK  VSS  rhigh w=0.5u l=37u
XR1N  b1n  VPK  VSS  rhigh w=0.5u l=37u
XS1   b1p  B1   b1n  VSS  sg13_lv_nmos w=48u  l=0.13u ng=8 ; near twice bit 0 in effect

* bit 2
XC2P  P    b2p  cap_cmim w=19.7u l=19.7u                   ; four times bit 0 in effect
XC2N  N    b2n  cap_cmim w=19.7u l=19.7u
XR2P  b2p  VPK  VSS  rhigh w=0.5u l=37u
XR2N  b2n  VPK  VSS  rhigh w=0.5u l=37u
XS2   b2p  B2   b2n  VSS  sg13_lv_nmos w=96u  l=0.13u ng=16 ; four times bit 0 in effect
.ends troq_bank
