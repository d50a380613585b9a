*==============================================================================
* troq_bias.spice : reference mirrors and enable gating
*==============================================================================
* IREF is pushed into the pin and through a filter into the reference diode.
* The diode carries a replica of the tail switch in its source to keep the
* unit ratio of the core and coupler tail segments. With EN low the PMOS
* mirror starves and VBC, VBB and NBD are held at VSS. NBD is live only when
* EN and TEST are both high.

.subckt troq_bias IREF EN TEST NB VBC VBB NBD VPK ENT TE VDD VSS

* reference diode
XRIN  IREF  NB    VSS   rppd w=1u   l=8u                       ; 2 kohm, with XCNB filters pin noise above 15 MHz
XMR   NB    NB    rs    VSS  sg13_lv_nmos w=4u   l=0.5u        ; unit: 50 uA at about 0.2 V overdrive
XMRS  rs    VDD   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; replica of one unit of tail switch
XCNB  NB    VSS   cap_cmim w=60u l=60u                         ; 5.4 pF, twice the tail gates
XCNK  ENT   NB    cap_cmim w=12u l=12u                         ; returns the charge that the tail channels take at enable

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

* PMOS mirror fed from NB, on only with EN
XMF   pd    NB    fs    VSS  sg13_lv_nmos w=4u   l=0.5u        ; one unit, 50 uA
XMFS  fs    ENT   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; switch replica, gated by EN
XMPD  pd    pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; PMOS diode
XMP1  vbcr   pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; 50 uA to the VBC replica
XMP2  VBB   pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; 50 uA to the VBB replica
XMPO  pd    ENT   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u       ; shuts the mirror off with EN low

* VBC: coupler replica over 200 mV, so the coupler tail keeps its Vds
XMCR  vbcr  vbcr  vbcs  VSS  sg13_lv_nmos w=1u   l=0.13u       ; twice the coupler density, tail node 0.19 V or more at ss_cold
XRCR  vbcs  VSS   VSS   rppd w=0.5u l=7.7u                     ; 4 kohm, 0.2 V at 50 uA
XMCO  vbcr  enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; VBC to VSS with EN low
XRVB  vbcr  VBC   VSS   rppd w=0.5u l=4u                       ; isolates the replica from coupler gate kicks
XCVB  VBC   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF decoupling

* VBB: buffer replica at 1/16 of the buffer current
XMBR  VBB   VBB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; buffer device is 16u
XMBO  VBB   enb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; VBB to VSS with EN low
XCBB  VBB   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF decoupling

* NBD: own diode in test mode, so divider kicks stay off NB
XMP3  nbdf  pd    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u        ; 50 uA to the NBD diode
XMDS  NBD   teb   nbdf  VDD  sg13_lv_pmos w=2u   l=0.13u       ; on only with TE
XMD   NBD   NBD   VSS   VSS  sg13_lv_nmos w=4u   l=0.5u        ; plain unit diode, no switch replica
XNDO  NBD   teb   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u       ; NBD to VSS out of test mode
XCND  NBD   VSS   cap_cmim w=10u l=10u                         ; 0.15 pF against divider tail kicks

* VPK: bank park level near VDD/2
XRP1  VDD   VPK   VSS   rhigh w=0.5u l=220u                    ; 2 x 0.6 Mohm, 1.1 uA, also in power-down
XRP2  VPK   VSS   VSS   rhigh w=0.5u l=220u
XCPK  VPK   VSS   cap_cmim w=20u l=20u                         ; 0.6 pF against bank switching kicks
.ends troq_bias
