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
XSbn    signt   signb   VSS   VSS sg13_lv_nmos w=1u   l=0.13u  ; true copy for the shunt switch and the phase gates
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
* of the detector moves by a fixed angle. A shunt is switched at its plate to
* VSS, where the switch has the full supply as drive at every corner. The idle
* shunt floats and leaves only its series parasitic on the gate.
* The weak-inversion detector's law is steeper than square at -20 dBm, so it
* moves the decision's null by about a fifth more than the AC weight at the
* gate. Ca is set between the two nulls.
XCc     IN      gate          cap_cmim w=6.3u l=6.3u               ; 60 fF, about 25 fF of load on AMPOUT
XCa     gate    shunta        cap_cmim w=3.81u l=3.81u             ; plus state shunt
XMag    shunta  signt   VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; 0.3 kohm, small against the 20 fF shunt
XCb     gate    shuntb        cap_cmim w=3.6u  l=3.6u              ; minus state shunt
XMbg    shuntb  signb   VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=2

* ----------------------------------------------------------------------------
* square-law detector
* ----------------------------------------------------------------------------
* Rg is kept low so the gate's DC settles in about 0.5 ns after the kick of
* the attenuator's switches at each state edge.
XMpb    pbias   VP      VDD   VDD sg13_lv_pmos w=64u  l=1u ng=8       ; 50 uA VP unit
XMpbs   vbd     calb    pbias VDD sg13_lv_pmos w=4u   l=0.13u         ; off with CAL low
XMrep   vbd     vbd     VSS   VSS sg13_lv_nmos w=100u l=0.13u ng=25   ; 6.25 times the detector, which then takes 8 uA
XMoff   vbd     calb    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u         ; holds the detector off with CAL low
XCbd    vbd     VSS           cap_cmim w=26u  l=26u                  ; 1 pF, RF ground at the foot of Rg
XRg     vbd     gate    VSS   rppd    w=0.5u  l=9.5u                  ; 5 kohm, five times the gate reactance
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
* blanking of the state edges
* ----------------------------------------------------------------------------
* Each chopper phase closes only once an RC copy of its own sign has crossed
* an inverter threshold, about 7 ns into the state, so the pair's outputs are
* parked on the replica while the attenuator's edge settles at the detector.
* A plus and a minus state both start on a rising edge of equal delay lines,
* so both integrate for the same time.
XRdt    signt   dlyt    VSS   rppd    w=0.5u  l=95u                   ; 50 kohm
XCdt    dlyt    VSS           cap_cmim w=10.6u l=10.6u               ; 165 fF, 8 ns with the 50 kohm
XRdb    signb   dlyb    VSS   rppd    w=0.5u  l=95u
XCdb    dlyb    VSS           cap_cmim w=10.6u l=10.6u
XDtn    dtb     dlyt    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XDtp    dtb     dlyt    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XDbn    dbb     dlyb    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XDbp    dbb     dlyb    VDD   VDD sg13_lv_pmos w=1u   l=0.13u

* phase gates, p1 = signt.dt and p2 = signb.db
XG1n1   p1n     signb   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG1n2   p1n     dtb     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG1p1   g1x     signb   VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XG1p2   p1n     dtb     g1x   VDD sg13_lv_pmos w=2u   l=0.13u
XG1in   p1p     p1n     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG1ip   p1p     p1n     VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XG2n1   p2n     signt   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG2n2   p2n     dbb     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG2p1   g2x     signt   VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XG2p2   p2n     dbb     g2x   VDD sg13_lv_pmos w=2u   l=0.13u
XG2in   p2p     p2n     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XG2ip   p2p     p2n     VDD   VDD sg13_lv_pmos w=1u   l=0.13u

* park while neither phase is closed
XGkn1   blank   p1n     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XGkn2   blank   p2n     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XGkp1   gkx     p1n     VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XGkp2   blank   p2n     gkx   VDD sg13_lv_pmos w=2u   l=0.13u
XGki    blankb  blank   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XGkp    blankb  blank   VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPkpn   dp      blank   vpl   VSS sg13_lv_nmos w=1u   l=0.13u
XPkpp   dp      blankb  vpl   VDD sg13_lv_pmos w=2u   l=0.13u
XPknn   dn      blank   vpl   VSS sg13_lv_nmos w=1u   l=0.13u
XPknp   dn      blankb  vpl   VDD sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* output chopper and integrating capacitors
* ----------------------------------------------------------------------------
XChpn1  dp      p1n     intp  VSS sg13_lv_nmos w=1u   l=0.13u
XChpp1  dp      p1p     intp  VDD sg13_lv_pmos w=2u   l=0.13u
XChnn1  dn      p1n     intn  VSS sg13_lv_nmos w=1u   l=0.13u
XChnp1  dn      p1p     intn  VDD sg13_lv_pmos w=2u   l=0.13u
XChpn2  dp      p2n     intn  VSS sg13_lv_nmos w=1u   l=0.13u
XChpp2  dp      p2p     intn  VDD sg13_lv_pmos w=2u   l=0.13u
XChnn2  dn      p2n     intp  VSS sg13_lv_nmos w=1u   l=0.13u
XChnp2  dn      p2p     intp  VDD sg13_lv_pmos w=2u   l=0.13u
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
* The latch hangs on inverters, because a NAND latch on outp and outn loads
* them by its own state and gave the comparator a hysteresis of over 12 mV.
XIon    onb     outn    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XIop    onb     outn    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XIpn    opb     outp    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XIpp    opb     outp    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQa1    qb      onb     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQa2    qb      q       VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQa3    qm1     onb     VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XQa4    qb      q       qm1   VDD sg13_lv_pmos w=2u   l=0.13u
XQb1    q       opb     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQb2    q       qb      VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQb3    qm2     opb     VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XQb4    q       qb      qm2   VDD sg13_lv_pmos w=2u   l=0.13u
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
