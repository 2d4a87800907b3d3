* ----------------------------------------------------------------------------
* tunedac.spice   10-bit VTUNE DAC scaled by IREF and rppd
* ----------------------------------------------------------------------------
.subckt tunedac DACEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ CODE9 VOUT NB VDD VSS

* enable buffers
XMenbp   ENB   DACEN VDD   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMenbn   ENB   DACEN VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMenp    EN    ENB   VDD   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMenn    EN    ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* NB gate line, switched without series drop
* A transmission gate carries no DC current, so the local NB copy is exact.
XMtgn    NB    EN    NBL   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtgp    NB    ENB   NBL   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMnboff  NBL   ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCnbl    NBL   VSS         cap_cmim w=10u l=10u                    ; 0.15 pF, holds the copy against switch edges

* reference leg, 25 uA
* The NB copy is a stack of four NB-sized fingers, a composite device of four
* times the length, because the output conductance of one short finger moves
* the reference by 0.1 % for each millivolt of VDS.
XMref1   NREF  NBL   NR1   VSS sg13_lv_nmos w=4u   l=0.3u  ng=2
XMref2   NR1   NBL   NR2   VSS sg13_lv_nmos w=4u   l=0.3u  ng=2
XMref3   NR2   NBL   NR3   VSS sg13_lv_nmos w=4u   l=0.3u  ng=2
XMref4   NR3   NBL   VSS   VSS sg13_lv_nmos w=4u   l=0.3u  ng=2
XMrefc   PD    VCN   NREF  VSS sg13_lv_nmos w=64u  l=1u    ng=16   ; wide, so VCN leaves the XMrgp cascode in saturation
XMpd     PD1   PD    VDD   VDD sg13_lv_pmos w=64u  l=4u    ng=8
XMpdc    PD    VCP   PD1   VDD sg13_lv_pmos w=96u  l=3u    ng=12
XMpdoff  PD    EN    VDD   VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* cascode gate lines
* Every PMOS cascode is 3 um long. With 1 um the legs into VX and NS
* gained 0.012 % on the reference over the supply range.
XMcpn    VCP   NBL   VSS   VSS sg13_lv_nmos w=0.8u l=4u    ng=1    ; long, its current follows VCP by 4 % instead of 6 %
XMcpd    VCP   VCP   VDD   VDD sg13_lv_pmos w=1u   l=2u    ng=1    ; long, so VCP sits a Vdsat below a Vsg

* regulated cascode of the reference
* The reference VDS follows VDD through the short device's output conductance,
* by 0.6 %/10 mV here, so a gain stage holds it at one Vgs of XMrg.
XMrg     VCN   NREF  VSS   VSS sg13_lv_nmos w=32u  l=8u    ng=8    ; long, DIBL at 2 um moved NREF by 0.35 mV
XMrgp    VCN1  PD    VDD   VDD sg13_lv_pmos w=16u  l=4u    ng=2    ; cascoded, so that the held VDS does not move
XMrgpc   VCN   VCP   VCN1  VDD sg13_lv_pmos w=24u  l=3u    ng=3
XCvcn    VCN   VSS         cap_cmim w=10u l=10u                    ; 0.15 pF, dominant pole of the local loop
XMcnoff  VCN   ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* start-up
* XMsu pulls VCN up while the reference carries no current. Once XMsk copies
* the reference it outruns the XMsl sink, about four to one, and lifts SU to VDD.
XMsk     SU    PD    VDD   VDD sg13_lv_pmos w=1u   l=4u    ng=1    ; 1/64 of the reference, 0.4 uA
XMsl     SU    NBL   VSS   VSS sg13_lv_nmos w=0.15u l=12u  ng=1    ; 0.1 uA, tracks the reference through NBL
XMsu     VCN   SU    VDD   VDD sg13_lv_pmos w=1u   l=1u    ng=1
XMsuoff  SU    EN    VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* unit line, 40 nA a finger
XMsp     NS1   PD    VDD   VDD sg13_lv_pmos w=16u  l=4u    ng=2    ; a quarter of the reference
XMspc    NS    VCP   NS1   VDD sg13_lv_pmos w=24u  l=3u    ng=3
XMsd     NS    NS    VSS   VSS sg13_lv_nmos w=78u  l=2u    ng=156  ; 156 unit fingers
XMsoff   NS    ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* amplifier reference, 0.2 V
XMxp     VX1   PD    VDD   VDD sg13_lv_pmos w=16u  l=4u    ng=2
XMxpc    VX    VCP   VX1   VDD sg13_lv_pmos w=24u  l=3u    ng=3
XRx      VX    VSS   VSS       rppd         w=0.5u l=68.5u           ; with the feedback resistor, the same rppd

* amplifier, first stage
* The pair has its wells on TAIL. With the wells on VDD the body effect moved
* TAIL by 33 mV over the supply range and unbalanced the pair.
XMtail   TAIL  PD    VDD   VDD sg13_lv_pmos w=8u   l=4u    ng=1
XMina    AD    X     TAIL  TAIL sg13_lv_pmos w=16u  l=2u    ng=4
XMinb    O1    VX    TAIL  TAIL sg13_lv_pmos w=16u  l=2u    ng=4
XMlda    AD    AD    VSS   VSS sg13_lv_nmos w=8u   l=8u    ng=4
XMldb    O1    AD    VSS   VSS sg13_lv_nmos w=8u   l=8u    ng=4
XMo1off  O1    ENB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* amplifier, output stage
XMout    VOUT  O1    SO    VSS sg13_lv_nmos w=120u l=2u    ng=24   ; weak inversion, so O1 moves little with the load current
XMsw     SO    EN    VSS   VSS sg13_lv_nmos w=40u  l=0.13u ng=8    ; opens the source while DACEN is low, XMout leaked 1.5 uA at fast_hot
XMload   VOUT  PD    VDD   VDD sg13_lv_pmos w=512u l=8u    ng=64   ; 87 uA, long for 0.18 V of headroom at the top code
XRz      O1    CZ    VSS       rppd         w=0.5u l=10u
XCc      CZ    VOUT        cap_cmim w=32u l=32u                    ; 1.5 pF Miller capacitor
XCout    VOUT  VSS         cap_cmim w=36u l=36u                    ; 2 pF, holds VTUNE against the gate RF

* feedback resistor and offset sink
XRf      VOUT  X     VSS       rppd         w=0.5u l=22.5u
XMs0     X     EN    D0    VSS sg13_lv_nmos w=149.1u l=0.13u ng=497
XMb0     D0    NS    VSS   VSS sg13_lv_nmos w=248.5u l=2u  ng=497  ; offset, 497 units

* code sinks, one unit finger an LSB
* Each code switch has an EN switch in series. Without it the off sinks of
* every set bit leaked about 95 nA from VOUT while DACEN was low.
XMe1     X     EN    E1    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMs1     E1    CODE0 D1    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMb1     D1    NS    VSS   VSS sg13_lv_nmos w=0.5u  l=2u    ng=1
XMe2     X     EN    E2    VSS sg13_lv_nmos w=0.6u  l=0.13u ng=2
XMs2     E2    CODE1 D2    VSS sg13_lv_nmos w=0.6u  l=0.13u ng=2
XMb2     D2    NS    VSS   VSS sg13_lv_nmos w=1u    l=2u    ng=2
XMe3     X     EN    E3    VSS sg13_lv_nmos w=1.2u  l=0.13u ng=4
XMs3     E3    CODE2 D3    VSS sg13_lv_nmos w=1.2u  l=0.13u ng=4
XMb3     D3    NS    VSS   VSS sg13_lv_nmos w=2u    l=2u    ng=4
XMe4     X     EN    E4    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=8
XMs4     E4    CODE3 D4    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=8
XMb4     D4    NS    VSS   VSS sg13_lv_nmos w=4u    l=2u    ng=8
XMe5     X     EN    E5    VSS sg13_lv_nmos w=4.8u  l=0.13u ng=16
XMs5     E5    CODE4 D5    VSS sg13_lv_nmos w=4.8u  l=0.13u ng=16
XMb5     D5    NS    VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=16
XMe6     X     EN    E6    VSS sg13_lv_nmos w=9.6u  l=0.13u ng=32
XMs6     E6    CODE5 D6    VSS sg13_lv_nmos w=9.6u  l=0.13u ng=32
XMb6     D6    NS    VSS   VSS sg13_lv_nmos w=16u   l=2u    ng=32
XMe7     X     EN    E7    VSS sg13_lv_nmos w=19.2u l=0.13u ng=64
XMs7     E7    CODE6 D7    VSS sg13_lv_nmos w=19.2u l=0.13u ng=64
XMb7     D7    NS    VSS   VSS sg13_lv_nmos w=32u   l=2u    ng=64
XMe8     X     EN    E8    VSS sg13_lv_nmos w=38.4u l=0.13u ng=128
XMs8     E8    CODE7 D8    VSS sg13_lv_nmos w=38.4u l=0.13u ng=128
XMb8     D8    NS    VSS   VSS sg13_lv_nmos w=64u   l=2u    ng=128
XMe9     X     EN    E9    VSS sg13_lv_nmos w=76.8u l=0.13u ng=256
XMs9     E9    CODE8 D9    VSS sg13_lv_nmos w=76.8u l=0.13u ng=256
XMb9     D9    NS    VSS   VSS sg13_lv_nmos w=128u  l=2u    ng=256
XMe10    X     EN    E10   VSS sg13_lv_nmos w=153.6u l=0.13u ng=512
XMs10    E10   CODE9 D10   VSS sg13_lv_nmos w=153.6u l=0.13u ng=512
XMb10    D10   NS    VSS   VSS sg13_lv_nmos w=256u  l=2u    ng=512

* wire loads
XWout    VOUT  VSS  cparasitic c=20f
XWx      X     VSS  cparasitic c=30f
XWns     NS    VSS  cparasitic c=30f
XWo1     O1    VSS  cparasitic c=5f

.ends tunedac
