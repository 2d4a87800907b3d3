* ----------------------------------------------------------------------------
* tunedac.spice   replica-referred VTUNE generator, 10-bit ratio trim
* ----------------------------------------------------------------------------
* A replica of one network resistor carries I_R = (1050 + code) I_u, and the
* amplifier drives VTUNE until the replica's drain sits at V_D = 64 I_u R_A.
* The replica then holds R_A 64 / (1050 + code), free of IREF, threshold and
* mobility. Its gate is lifted V_D/2 above VTUNE, so that it copies the
* network's resistance at VDS = 0 rather than its V/I at V_D.

.subckt tunedac DACEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ CODE9 VTUNE PIN NB VDD VSS

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------
XMenp    ENB   DACEN VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
XMenn    ENB   DACEN VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* ----------------------------------------------------------------------------
* bias lines
* ----------------------------------------------------------------------------
* Each NB copy is a stack of four NB units, a composite device four times as
* long. One short finger moved I_u by 10 % from 1.08 V to 1.32 V through its
* output conductance, and a copy of another length followed the corners.
XMnu1    NU1   NB    VSS   VSS sg13_lv_nmos w=2u    l=0.3u
XMnu2    NU2   NB    NU1   VSS sg13_lv_nmos w=2u    l=0.3u
XMnu3    NU3   NB    NU2   VSS sg13_lv_nmos w=2u    l=0.3u
XMnu4    NU4   NB    NU3   VSS sg13_lv_nmos w=2u    l=0.3u             ; about 12.5 uA
XMnue    VPU   DACEN NU4   VSS sg13_lv_nmos w=0.5u  l=0.13u
XMud     VPU   VPU   VDD   VDD sg13_lv_pmos w=117u  l=10u   ng=390     ; 390 units, I_u = 32 nA
XMuoff   VPU   DACEN VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u
XCvpu    VPU   VDD         cap_cmim w=10u l=10u                        ; 0.15 pF

XMnb1    NB1   NB    VSS   VSS sg13_lv_nmos w=2u    l=0.3u
XMnb2    NB2   NB    NB1   VSS sg13_lv_nmos w=2u    l=0.3u
XMnb3    NB3   NB    NB2   VSS sg13_lv_nmos w=2u    l=0.3u
XMnb4    NB4   NB    NB3   VSS sg13_lv_nmos w=2u    l=0.3u
XMnbe    VPB   DACEN NB4   VSS sg13_lv_nmos w=1u    l=0.13u
XMbd     VPB   VPB   VDD   VDD sg13_lv_pmos w=64u   l=2u    ng=8       ; low density, the output load keeps its gain to 0.87 V at ss 85 C 1.08 V
XMboff   VPB   DACEN VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u

* ----------------------------------------------------------------------------
* reference, lift and replica
* ----------------------------------------------------------------------------
* R_A and the lift resistor are rppd with an rhigh tail of about a tenth.
* The mix runs at -110 ppm/C, which cancels the +160 ppm/C of plain rppd
* and the rest of the replica's drift against the tuned network.
XMref    VREF  VPU   VDD   VDD sg13_lv_pmos w=19.2u l=10u   ng=64      ; 64 units, V_D about 35 mV
XRa      VREF  RA1   VSS       rppd         w=0.5u  l=34u
XRat     RA1   VSS   VSS       rhigh        w=1u    l=1.3u
XMlift   VG    VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32      ; half the reference, V_D/2 on a copy of R_A
XRlift   VG    RL1   VSS       rppd         w=0.5u  l=34u
XRlt     RL1   VTUNE VSS       rhigh        w=1u    l=1.3u
XClift   VG    VTUNE       cap_cmim w=32u l=32u                        ; 1.5 pF, takes the lift's pole out of the loop

* replica, 2 x 2 network units
XMr1     DR    VG    RM1   VSS sg13_lv_nmos w=6.5u  l=0.8u
XMr2     RM1   VG    VSS   VSS sg13_lv_nmos w=6.5u  l=0.8u
XMr3     DR    VG    RM2   VSS sg13_lv_nmos w=6.5u  l=0.8u
XMr4     RM2   VG    VSS   VSS sg13_lv_nmos w=6.5u  l=0.8u

* loop probe, 0 V
Vloop    DR    DRI   0

* ----------------------------------------------------------------------------
* replica current, (1050 + code) units
* ----------------------------------------------------------------------------
* Every unit is a 0.3 um x 10 um PMOS finger in strong inversion, about
* 0.6 % sigma. All drains sit at V_D, so the ratio does not follow VDD.
XMk0     DR    VPU   VDD   VDD sg13_lv_pmos w=315u  l=10u   ng=1050

* binary bits
XMb0     B0    VPU   VDD   VDD sg13_lv_pmos w=0.3u  l=10u   ng=1
XMb1     B1    VPU   VDD   VDD sg13_lv_pmos w=0.6u  l=10u   ng=2
XMb2     B2    VPU   VDD   VDD sg13_lv_pmos w=1.2u  l=10u   ng=4
XMb3     B3    VPU   VDD   VDD sg13_lv_pmos w=2.4u  l=10u   ng=8
XMb4     B4    VPU   VDD   VDD sg13_lv_pmos w=4.8u  l=10u   ng=16
XMc0     B0    CODE0 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMc1     B1    CODE1 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMc2     B2    CODE2 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMc3     B3    CODE3 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMc4     B4    CODE4 DR    VSS sg13_lv_nmos w=1u    l=0.13u

* thermometer segments, 32 units each
* Segment k conducts when CODE9..CODE5 >= k, so each step of the upper bits
* adds one segment and a boundary step compares one segment with the 31
* binary units, a 3 sigma error near 0.3 LSB.
XMs01    S01   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs02    S02   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs03    S03   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs04    S04   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs05    S05   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs06    S06   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs07    S07   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs08    S08   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs09    S09   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs10    S10   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs11    S11   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs12    S12   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs13    S13   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs14    S14   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs15    S15   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs16    S16   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs17    S17   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs18    S18   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs19    S19   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs20    S20   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs21    S21   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs22    S22   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs23    S23   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs24    S24   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs25    S25   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs26    S26   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs27    S27   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs28    S28   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs29    S29   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs30    S30   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32
XMs31    S31   VPU   VDD   VDD sg13_lv_pmos w=9.6u  l=10u   ng=32

* segment switches
* The comparison CODE9..CODE5 >= k is made by the switches themselves. A
* segment whose bit of k is one passes a series switch shared with the
* segments above it, and one whose bit is zero has its own switch in
* parallel, 80 switches in all and no decoder.
XMt1   S01   CODE5 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt2   S01   CODE6 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt3   S01   CODE7 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt4   S01   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt5   S01   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt6   S02   CODE6 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt7   S02   CODE7 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt8   S02   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt9   S02   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt10  S03   CODE7 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt11  S03   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt12  S03   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt13  S03   CODE5 S02   VSS sg13_lv_nmos w=1u    l=0.13u
XMt14  S04   CODE7 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt15  S04   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt16  S04   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt17  S05   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt18  S05   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt19  S05   CODE5 S04   VSS sg13_lv_nmos w=1u    l=0.13u
XMt20  S05   CODE6 S04   VSS sg13_lv_nmos w=1u    l=0.13u
XMt21  S06   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt22  S06   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt23  S06   CODE6 S04   VSS sg13_lv_nmos w=1u    l=0.13u
XMt24  S07   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt25  S07   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt26  S07   CODE5 S06   VSS sg13_lv_nmos w=1u    l=0.13u
XMt27  S08   CODE8 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt28  S08   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt29  S09   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt30  S09   CODE5 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt31  S09   CODE6 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt32  S09   CODE7 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt33  S10   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt34  S10   CODE6 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt35  S10   CODE7 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt36  S11   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt37  S11   CODE7 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt38  S11   CODE5 S10   VSS sg13_lv_nmos w=1u    l=0.13u
XMt39  S12   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt40  S12   CODE7 S08   VSS sg13_lv_nmos w=1u    l=0.13u
XMt41  S13   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt42  S13   CODE5 S12   VSS sg13_lv_nmos w=1u    l=0.13u
XMt43  S13   CODE6 S12   VSS sg13_lv_nmos w=1u    l=0.13u
XMt44  S14   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt45  S14   CODE6 S12   VSS sg13_lv_nmos w=1u    l=0.13u
XMt46  S15   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt47  S15   CODE5 S14   VSS sg13_lv_nmos w=1u    l=0.13u
XMt48  S16   CODE9 DR    VSS sg13_lv_nmos w=1u    l=0.13u
XMt49  S17   CODE5 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt50  S17   CODE6 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt51  S17   CODE7 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt52  S17   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt53  S18   CODE6 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt54  S18   CODE7 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt55  S18   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt56  S19   CODE7 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt57  S19   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt58  S19   CODE5 S18   VSS sg13_lv_nmos w=1u    l=0.13u
XMt59  S20   CODE7 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt60  S20   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt61  S21   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt62  S21   CODE5 S20   VSS sg13_lv_nmos w=1u    l=0.13u
XMt63  S21   CODE6 S20   VSS sg13_lv_nmos w=1u    l=0.13u
XMt64  S22   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt65  S22   CODE6 S20   VSS sg13_lv_nmos w=1u    l=0.13u
XMt66  S23   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt67  S23   CODE5 S22   VSS sg13_lv_nmos w=1u    l=0.13u
XMt68  S24   CODE8 S16   VSS sg13_lv_nmos w=1u    l=0.13u
XMt69  S25   CODE5 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt70  S25   CODE6 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt71  S25   CODE7 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt72  S26   CODE6 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt73  S26   CODE7 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt74  S27   CODE7 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt75  S27   CODE5 S26   VSS sg13_lv_nmos w=1u    l=0.13u
XMt76  S28   CODE7 S24   VSS sg13_lv_nmos w=1u    l=0.13u
XMt77  S29   CODE5 S28   VSS sg13_lv_nmos w=1u    l=0.13u
XMt78  S29   CODE6 S28   VSS sg13_lv_nmos w=1u    l=0.13u
XMt79  S30   CODE6 S28   VSS sg13_lv_nmos w=1u    l=0.13u
XMt80  S31   CODE5 S30   VSS sg13_lv_nmos w=1u    l=0.13u

* ----------------------------------------------------------------------------
* amplifier
* ----------------------------------------------------------------------------
* The pair's wells sit on VDD. Their body effect lifts TAIL about 0.1 V, which
* keeps the pair saturated with its gates at V_D and its drains at the load's
* VGS at fast_hot.
XMtail   TAIL  VPB   VDD   VDD  sg13_lv_pmos w=96u  l=2u    ng=16      ; 19 uA
XMina    XA    VREF  TAIL  VDD  sg13_lv_pmos w=48u  l=2u    ng=8       ; moderate inversion, 55 mV of VDS to spare at ff 85 C 1.08 V
XMinb    X2    DRI   TAIL  VDD  sg13_lv_pmos w=48u  l=2u    ng=8
XMla     XA    XA    VSS   VSS  sg13_lv_nmos w=12u  l=4u               ; long, for a low offset
XMlb     X2    XA    VSS   VSS  sg13_lv_nmos w=12u  l=4u

* output stage
* XMo runs at the load's current density, so X2 sits at XA and the offset
* carries no systematic part. The cascode on NB adds 12 dB of gain, and
* with DACEN low it is switched off with XMo, and XMlo with its source switch.
XMoc     VTUNE NBC   OC    VSS  sg13_lv_nmos w=64u  l=0.5u  ng=8
XMocg    NB    DACEN NBC   VSS  sg13_lv_nmos w=0.5u l=0.13u
XMocoff  NBC   ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u            ; off with XMo, which halves the leakage at fast_hot
XMo      OC    X2    VSS   VSS  sg13_lv_nmos w=96u  l=4u    ng=12      ; eight loads, 75 uA
XMlo     VTUNE VPB   LO    VDD  sg13_lv_pmos w=384u l=2u    ng=64      ; 75 uA, for the second pole
XMlosw   LO    ENB   VDD   VDD  sg13_lv_pmos w=160u l=0.13u ng=32      ; wide, so its drop does not follow VDD
XMx2off  X2    ENB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRz      X2    CZ    VSS        rppd         w=0.5u l=5.5u             ; 2.9 kohm, above 1/gm of XMo, so the zero lies in the left half-plane
XCc      CZ    VTUNE       cap_cmim w=32u l=32u                        ; 1.5 pF, 64 deg at slow_cold code 0, the highest feedback factor
XCout    VTUNE VSS         cap_cmim w=36u l=36u                        ; 2 pF, holds VTUNE against the gate RF

* pin resistor, keeps a probe's capacitance out of the loop
XRpin    VTUNE PIN   VSS        rppd         w=0.5u l=38u              ; 19 kohm

* wire loads
XWdr     DR    VSS  cparasitic c=30f
XWvt     VTUNE VSS  cparasitic c=20f
XWx2     X2    VSS  cparasitic c=5f

.ends tunedac
