* ----------------------------------------------------------------------------
* caldet.spice   Calibration detector of the four CAL states
* ----------------------------------------------------------------------------
.subckt caldet IN CAL DSIGN DRESET DSTROBE CMP NB VP VDD VSS

* ----------------------------------------------------------------------------
* control inverters
* ----------------------------------------------------------------------------
XCan    calb    CAL     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XCap    calb    CAL     VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XSan    signb   DSIGN   VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XSap    signb   DSIGN   VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XSbn    signt   signb   VSS   VSS sg13_lv_nmos w=1u   l=0.13u  ; true copy, so both chopper phases see one gate delay
XSbp    signt   signb   VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XRan    resetb  DRESET  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XRap    resetb  DRESET  VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XRbn    resett  resetb  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XRbp    resett  resetb  VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XKan    clkb    DSTROBE VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XKap    clkb    DSTROBE VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XKbn    clk     clkb    VSS   VSS sg13_lv_nmos w=2u   l=0.13u  ; drives the latch tail and four precharge gates
XKbp    clk     clkb    VDD   VDD sg13_lv_pmos w=4u   l=0.13u

* ----------------------------------------------------------------------------
* input coupling and sign-weighted attenuator
* ----------------------------------------------------------------------------
* The A and C states (DSIGN high) see the larger shunt capacitor, so the null
* of the detector moves by a fixed angle. A shunt returns to the bypassed bias
* line vbd, and an idle one is shorted to the gate. Both sit at the gate's DC,
* so a toggle moves no charge onto the gate, whose DC the weak-inversion
* detector amplifies about ninefold. Each switch has an equal partner that
* toggles the other way, so their channel charge cancels.
XCc     IN      gate          cap_cmim w=6.3u l=6.3u               ; 60 fF, about 25 fF of load on AMPOUT
XCa     gate    shunta        cap_cmim w=3.89u l=3.89u             ; plus state shunt
XMag    shunta  signt   vbd   VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; 0.3 kohm, small against the 20 fF shunt
XMas    shunta  signb   gate  VSS sg13_lv_nmos w=2u l=0.13u
XCb     gate    shuntb        cap_cmim w=3.6u  l=3.6u              ; minus state shunt
XMbg    shuntb  signb   vbd   VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMbs    shuntb  signt   gate  VSS sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* square-law detector
* ----------------------------------------------------------------------------
XMpb    pbias   VP      VDD   VDD sg13_lv_pmos w=64u  l=1u ng=8       ; 50 uA VP unit
XMpbs   vbd     calb    pbias VDD sg13_lv_pmos w=4u   l=0.13u         ; off with CAL low
XMrep   vbd     vbd     VSS   VSS sg13_lv_nmos w=100u l=0.13u ng=25   ; 6.25 times the detector, which then takes 8 uA
XMoff   vbd     calb    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u         ; holds the detector off with CAL low
XCbd    vbd     VSS           cap_cmim w=26u  l=26u                  ; 1 pF, RF ground for the shunts
XRg     vbd     gate    VSS   rppd    w=0.5u  l=95u                   ; 50 kohm, far above the gate reactance
XMd     det     gate    VSS   VSS sg13_lv_nmos w=16u  l=0.13u ng=4    ; 8 uA, weak inversion for the steepest detector law
XRd     VDD     det     VSS   rppd    w=0.5u  l=71u                   ; 37.5 kohm, 0.3 V drop, and low enough that the pair's kicks die in 2 ns

* ----------------------------------------------------------------------------
* sampled reference
* ----------------------------------------------------------------------------
* The reference tracks the detector during reset and holds the last lead-in
* state, so the pair sees only the state differences at every carrier level.
XThn    det     resett  ref   VSS sg13_lv_nmos w=0.5u l=0.13u
XThp    det     resetb  ref   VDD sg13_lv_pmos w=1u   l=0.13u
XCh     ref     VSS           cap_cmim w=11.5u l=11.5u               ; 0.2 pF, settles in the lead-in round

* ----------------------------------------------------------------------------
* transconductance pair and current loads
* ----------------------------------------------------------------------------
* The load gates come from a replica of the tail and one pair side, so the
* loads return the tail current and the integrators hold their common mode.
XMp1    dp      det     tail  VSS sg13_lv_nmos w=8u   l=0.3u ng=2     ; small gate, since the detector drives it from 150 kohm
XMp2    dn      ref     tail  VSS sg13_lv_nmos w=8u   l=0.3u ng=2
XMts    tail    CAL     tsnk  VSS sg13_lv_nmos w=4u   l=0.13u         ; on the drain side, so it does not degenerate the mirror
XMt     tsnk    NB      VSS   VSS sg13_lv_nmos w=2u   l=0.3u          ; 50 uA NB unit
XMl1    dp      vpl     VDD   VDD sg13_lv_pmos w=32u  l=1u ng=4       ; half the replica diode
XMl2    dn      vpl     VDD   VDD sg13_lv_pmos w=32u  l=1u ng=4

* load replica
XMrp    vpl     ref     rtail VSS sg13_lv_nmos w=16u  l=0.3u ng=4     ; both pair sides in one
XMrs    rtail   CAL     rsnk  VSS sg13_lv_nmos w=4u   l=0.13u
XMrt    rsnk    NB      VSS   VSS sg13_lv_nmos w=2u   l=0.3u          ; 50 uA NB unit
XMrl    vpl     vpl     VDD   VDD sg13_lv_pmos w=64u  l=1u ng=8
XMru    vpl     CAL     VDD   VDD sg13_lv_pmos w=1u   l=0.13u         ; holds the loads off with CAL low

* ----------------------------------------------------------------------------
* output chopper and integrating capacitors
* ----------------------------------------------------------------------------
XChpn1  dp      signt   intp  VSS sg13_lv_nmos w=1u   l=0.13u
XChpp1  dp      signb   intp  VDD sg13_lv_pmos w=2u   l=0.13u
XChnn1  dn      signt   intn  VSS sg13_lv_nmos w=1u   l=0.13u
XChnp1  dn      signb   intn  VDD sg13_lv_pmos w=2u   l=0.13u
XChpn2  dp      signb   intn  VSS sg13_lv_nmos w=1u   l=0.13u
XChpp2  dp      signt   intn  VDD sg13_lv_pmos w=2u   l=0.13u
XChnn2  dn      signb   intp  VSS sg13_lv_nmos w=1u   l=0.13u
XChnp2  dn      signt   intp  VDD sg13_lv_pmos w=2u   l=0.13u
XCip    intp    VSS           cap_cmim w=36u  l=36u mm_ok=1          ; 2 pF
XCin    intn    VSS           cap_cmim w=36u  l=36u mm_ok=1          ; 2 pF

* reset to the load replica, where the loads match the tail
XTrpn   intp    resett  vpl   VSS sg13_lv_nmos w=1u   l=0.13u
XTrpp   intp    resetb  vpl   VDD sg13_lv_pmos w=2u   l=0.13u
XTrnn   intn    resett  vpl   VSS sg13_lv_nmos w=1u   l=0.13u
XTrnp   intn    resetb  vpl   VDD sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* clocked comparator
* ----------------------------------------------------------------------------
XLt     ltail   clk     VSS   VSS sg13_lv_nmos w=4u   l=0.13u
XLi1    xp      intp    ltail VSS sg13_lv_nmos w=4u   l=0.5u          ; long input pair against offset
XLi2    xn      intn    ltail VSS sg13_lv_nmos w=4u   l=0.5u
XLn1    outn    outp    xp    VSS sg13_lv_nmos w=1u   l=0.13u
XLn2    outp    outn    xn    VSS sg13_lv_nmos w=1u   l=0.13u
XLp1    outn    outp    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XLp2    outp    outn    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XLr1    outn    clk     VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XLr2    outp    clk     VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XLr3    xp      clk     VDD   VDD sg13_lv_pmos w=0.5u l=0.13u
XLr4    xn      clk     VDD   VDD sg13_lv_pmos w=0.5u l=0.13u

* output latch, holds between strobes
XQa1    q       outn    qm1   VSS sg13_lv_nmos w=1u   l=0.13u
XQa2    qm1     qb      VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XQa3    q       outn    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQa4    q       qb      VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQb1    qb      outp    qm2   VSS sg13_lv_nmos w=1u   l=0.13u
XQb2    qm2     q       VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XQb3    qb      outp    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQb4    qb      q       VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQon    CMP     qb      VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XQop    CMP     qb      VDD   VDD sg13_lv_pmos w=2u   l=0.13u

* wire loads
XWin    IN      VSS  cparasitic c=5f
XWgate  gate    VSS  cparasitic c=2f
XWdet   det     VSS  cparasitic c=5f
XWdp    dp      VSS  cparasitic c=5f
XWdn    dn      VSS  cparasitic c=5f
XWintp  intp    VSS  cparasitic c=5f
XWintn  intn    VSS  cparasitic c=5f

.ends caldet
