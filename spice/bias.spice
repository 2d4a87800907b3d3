* ----------------------------------------------------------------------------
* bias.spice   Reference mirrors and replica gate lines
* ----------------------------------------------------------------------------
.subckt bias IREF NB VCG VCS VPAIR VP VDD VSS

* reference diode
XMref    IREF IREF VSS   VSS sg13_lv_nmos w=2u   l=0.3u  ng=1       ; the NB unit, 50 uA in one 2 um finger
XRnb     IREF NB   VSS       rppd         w=0.5u l=2u               ; 1 kohm, isolates the diode from RF on NB
XCnb     NB   VSS        cap_cmim         w=60u  l=60u              ; 5.4 pF, holds sink gates against drain RF

* PMOS mirror line
XMpref   VP   NB   VSS   VSS sg13_lv_nmos w=2u   l=0.3u  ng=1       ; one NB unit pulls 50 uA from the PMOS diode
XMpdio   VP   VP   VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; low density, so the outputs reach close to VDD
XCvp     VP   VDD        cap_cmim         w=20u  l=20u              ; 0.6 pF

* CG gate replica
* The replica stacks a CG finger over a copy of the CG sink whose drain sits
* one Vdsat above its own, so VCG leaves the sink just in saturation.
XMpcg1   VCG  VP   VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; 50 uA
XMrcg    VCG  VCG  SREP  VSS sg13_lv_nmos w=2u   l=0.3u  ng=1       ; one CG finger, the CG device is 50 of them
XMfol    VDD  VH   SREP  VSS sg13_lv_nmos w=4u   l=0.3u  ng=1       ; sets SREP one Vgs below VH
XMsrep   SREP NB   VSS   VSS sg13_lv_nmos w=4u   l=0.3u  ng=2       ; two NB units, copy of the CG sink
XMph     VH   VP   VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; 50 uA
XMh      VH   VH   VSS   VSS sg13_lv_nmos w=0.7u l=0.7u  ng=1       ; high density, its overdrive tracks the sink Vdsat
XCvcg    VCG  VSS        cap_cmim         w=30u  l=30u              ; 1.35 pF

* CS gate replica
XMpcs    VCS  VP   VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; 50 uA
XMrcs    VCS  VCS  VSS   VSS sg13_lv_nmos w=2u   l=0.13u ng=1       ; one finger of the CS devices
XCvcs    VCS  VSS        cap_cmim         w=30u  l=30u              ; 1.35 pF

* pair common-mode replica
* The replica finger runs at twice the pair density, so the tail sits a little
* above the rppd drop.
XMppr1   VPAIR VP  VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; 50 uA
XMppr2   VPAIR VP  VDD   VDD sg13_lv_pmos w=64u  l=1u    ng=8       ; 50 uA more
XMrpr    VPAIR VPAIR SPR VSS sg13_lv_nmos w=2u   l=0.13u ng=1       ; one pair finger at 50 uA/um
XRpr     SPR  VSS  VSS       rppd         w=0.5u l=5.5u             ; 0.29 V at 100 uA, tail headroom
XCvpr    VPAIR VSS       cap_cmim         w=30u  l=30u              ; 1.35 pF

.ends bias
