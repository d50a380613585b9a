*==============================================================================
* troq_bias.spice : reference, quiet bias lines and enable gating
*==============================================================================
* IREF is pushed into the pin and runs down one stack whatever EN does, so NB
* and VBC stay settled while the oscillator is off. The reference unit sits
* under a replica of the coupler pair and the core cascodes, whose gates are
* on VBC, so its drain is held where every tail unit's drain is held, and it
* sees one unit's switch in its source. NB and VBC reach the tails through
* 0.5 Mohm filters, whose corner lies far below the 1 MHz offset. With EN low
* the PMOS mirror starves and VBB and NBD are held at VSS. NBD is live only
* when EN and TEST are both high.

.subckt troq_bias IREF EN TEST B2 B1 B0 NB VBC VBB NBD VPK ENT TE BE2 BE1 BE0 BG2 BG1 BG0 VDD VSS

* reference stack
XRAB  IREF  nbr   VSS   rppd w=0.5u l=15.4u                    ; 8 kohm, 0.4 V lifts VBC over the unit's gate
XMC   nbr   IREF  x     VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  ; 2u fingers at half the pair's density match its 12u fingers
XMR   x     nbr   rs    VSS  sg13_lv_nmos w=8u   l=1u          ; unit: 50 uA, the area sets the tails' ratio spread
XMRS  rs    VDD   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u       ; one unit's switch

* NB and VBC filters
XRNB  nbr   NB    VSS   rhigh w=0.5u l=153u                    ; 0.5 Mohm, small enough that gate leakage leaves no offset
XCNB  NB    VSS   cap_cmim w=82u l=82u                         ; 10 pF, with the tail gates a corner near 15 kHz
XRVB  IREF  VBC   VSS   rhigh w=0.5u l=153u                    ; 0.5 Mohm
XCVB  VBC   VSS   cap_cmim w=37u l=37u                         ; 2 pF, corner near 0.15 MHz

* kick return: each enable line hands back the channel charge that its units take,
* so a band step leaves NB and VBC within a few millivolts
XCNK  ENT   NB    cap_cmim w=22.8u l=22.8u
XCVK  ENT   VBC   cap_cmim w=8u    l=8u
XCK0  BE0   NB    cap_cmim w=6.7u l=6.7u
XCK1  BE1   NB    cap_cmim w=9.7u l=9.7u
XCK2  BE2   NB    cap_cmim w=13.6u l=13.6u
XCV0  BE0   VBC   cap_cmim w=1.8u l=1.8u
XCV1  BE1   VBC   cap_cmim w=2.6u l=2.6u
XCV2  BE2   VBC   cap_cmim w=3.7u l=3.7u

* filter bypass for about 240 ns after EN rises, so what is left of the enable
* kick settles through the reference rather than through the filters
XRFD  ENT   byd   VSS   rhigh w=0.5u l=550u                    ; 1.5 Mohm
XCFD  byd   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF
XFDO  byd   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; rearms at once with EN low
XF1P  bydb  byd   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XF1N  bydb  byd   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XF2P1 bypb  ENT   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XF2P2 bypb  bydb  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u
XF2N1 bypb  ENT   byn   VSS  sg13_lv_nmos w=1u   l=0.13u
XF2N2 byn   bydb  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XF3P  byp   bypb  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XF3N  byp   bypb  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XBNN  nbr   byp   NB    VSS  sg13_lv_nmos w=8u   l=0.13u       ; wide: with NB near 0.5 V and VDD 1.08 V both halves
XBNP  nbr   bypb  NB    VDD  sg13_lv_pmos w=16u  l=0.13u       ; barely conduct at ss, and NB must be back within the bypass
XBVN  IREF  byp   VBC   VSS  sg13_lv_nmos w=8u   l=0.13u
XBVP  IREF  bypb  VBC   VDD  sg13_lv_pmos w=16u  l=0.13u

* enable logic
XI1P  enb   EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XI1N  enb   EN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u
XI2P  ENT   enb   VDD   VDD  sg13_lv_pmos w=16u  l=0.13u ng=4  ; drives every tail switch gate
XI2N  ENT   enb   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XNAP1 teb   EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XNAP2 teb   TEST  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XNAN1 teb   EN    nan   VSS  sg13_lv_nmos w=2u   l=0.13u
XNAN2 nan   TEST  VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XI3P  TE    teb   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XI3N  TE    teb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u

* band segment enables: BE = B and EN
XB0P1 b0b   B0    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB0P2 b0b   ENT   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB0N1 b0b   B0    b0n   VSS  sg13_lv_nmos w=2u   l=0.13u
XB0N2 b0n   ENT   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XB0IP BE0   b0b   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u
XB0IN BE0   b0b   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XB1P1 b1b   B1    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB1P2 b1b   ENT   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB1N1 b1b   B1    b1n   VSS  sg13_lv_nmos w=2u   l=0.13u
XB1N2 b1n   ENT   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XB1IP BE1   b1b   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u
XB1IN BE1   b1b   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XB2P1 b2b   B2    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB2P2 b2b   ENT   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u
XB2N1 b2b   B2    b2n   VSS  sg13_lv_nmos w=2u   l=0.13u
XB2N2 b2n   ENT   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u
XB2IP BE2   b2b   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u
XB2IN BE2   b2b   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u

* PMOS mirror fed from NB, on only with EN
XMF   fx    NB    fs    VSS  sg13_lv_nmos w=8u   l=1u          ; one unit, 50 uA
XMFC  pd    VBC   fx    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  ; holds the unit at x, as in the reference
XMFS  fs    ENT   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u       ; one unit's switch, gated by EN
XMPD  pd    pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; PMOS diode
XMP2  VBB   pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; 50 uA to the VBB replica
XMPO  pd    ENT   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u       ; shuts the mirror off with EN low

* VBB: buffer replica at 1/8 of the buffer current
XMBR  VBB   VBB   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u       ; buffer device is 16u
XMBO  VBB   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; VBB to VSS with EN low
XCBB  VBB   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF decoupling

* NBD: own diode in test mode, so divider kicks stay off NB
XMP3  nbdf  pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; 50 uA to the NBD diode
XMDS  NBD   teb   nbdf  VDD  sg13_lv_pmos w=2u   l=0.13u       ; on only with TE
XMD   NBD   NBD   VSS   VSS  sg13_lv_nmos w=4u   l=0.5u        ; the dividers' 4u/0.5u unit, whose tails have no switch
XNDO  NBD   teb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; NBD to VSS out of test mode
XCND  NBD   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF against divider tail kicks

* bank gates: each switch opens over about a nanosecond, a few periods of the swing
XRG0  B0    BG0   VSS   rppd w=0.5u l=30u                      ; 16 kohm into 2 x 60 fF
XRG1  B1    BG1   VSS   rppd w=0.5u l=15u
XRG2  B2    BG2   VSS   rppd w=0.5u l=7.7u

* VPK: bank plate level
XRP1  VDD   VPK   VSS   rhigh w=0.5u l=440u                    ; 1.2 Mohm
XRP2  VPK   VSS   VSS   rhigh w=0.5u l=190u                    ; 0.52 Mohm, VPK at 0.3 VDD
XCPK  VPK   VSS   cap_cmim w=20u l=20u                         ; 0.6 pF
.ends troq_bias
