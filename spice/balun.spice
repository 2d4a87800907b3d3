* ----------------------------------------------------------------------------
* balun.spice   CG-CS active balun with source followers
* ----------------------------------------------------------------------------
.subckt balun RFIN OUTP OUTN NB VCG VDD VSS

* local sink line
XRnb     NB    NBL   VSS       rppd         w=0.5u l=3.8u           ; 2 kohm from the shared NB line
XCnb     NBL   VSS   cap_cmim         w=36u  l=36u                  ; 2 pF, keeps later stages off these sinks

* input DC block and CG sink
XCin     RFIN  IN    cap_cmim         w=100u l=100u                 ; 15 pF, 4 ohm at 1.7 GHz beside the 50 ohm match
XMsin    IN    NBL   VSS   VSS sg13_lv_nmos w=100u l=0.3u  ng=50    ; 50 NB units, 2.5 mA

* common-gate branch
XMcg     DCG   GCG   IN    VSS sg13_lv_nmos w=100u l=0.3u  ng=50    ; gm + gmb near 20 mS, the 50 ohm match
XRcgf    VCG   GCG   VSS       rppd         w=0.5u l=5u             ; 2.6 kohm feed from the CG replica
XCcg     GCG   VSS   cap_cmim         w=60u  l=60u                  ; 5.4 pF, holds the gate at RF ground
XRdcg    VDD   DCG   VSS       rppd         w=10u  l=3.9u           ; 110 ohm, gain near 2.2 with the CG gm

* common-source branch
* Its gain matches the CG branch, so the two drains carry equal and opposite
* signals and the input noise of the CG device cancels. The CS device is made
* of NB units like the CG device and its sink, so the two gains track over
* the corners and the common mode of OUTP and OUTN stays 40 dB below their
* difference. What is left of it reaches RFOUT as carrier.
XCcs     IN    GCS   cap_cmim         w=45u  l=45u                  ; 3 pF, 16 ns with the feed
XRcsf    NBL   GCS   VSS       rppd         w=0.5u l=10u            ; 5.2 kohm feed from the sink line
XMcs     DCS   GCS   VSS   VSS sg13_lv_nmos w=106u l=0.3u  ng=53    ; 53 NB units, 2.65 mA, gm of the CG device plus its gmb
XRdcs    VDD   DCS   VSS       rppd         w=10u  l=3.9u           ; 110 ohm, same as the CG load
XCdcg    DCG   VSS   cap_cmim         w=3.5u l=3.5u                 ; 20 fF, matches the CS drain delay

* followers
XCfp     DCG   GFP   cap_cmim         w=37u  l=37u                  ; 2 pF against 0.1 pF of follower gate
XRfp     VDD   GFP   VSS       rppd         w=0.5u l=10u            ; 5.2 kohm, 10 ns with the coupler
XMfp     VDD   GFP   OUTP  VSS sg13_lv_nmos w=300u l=0.13u ng=60    ; 1/gm near 20 ohm, below R/16 with the 5 pF coupler
XMsp     OUTP  NBL   VSS   VSS sg13_lv_nmos w=80u  l=0.3u  ng=40    ; 40 NB units, 2 mA

XCfn     DCS   GFN   cap_cmim         w=37u  l=37u                  ; matches XCfp
XRfn     VDD   GFN   VSS       rppd         w=0.5u l=10u            ; matches XRfp
XMfn     VDD   GFN   OUTN  VSS sg13_lv_nmos w=300u l=0.13u ng=60    ; matches XMfp
XMsn     OUTN  NBL   VSS   VSS sg13_lv_nmos w=80u  l=0.3u  ng=40    ; matches XMsp

* wire loads
XWin     IN    VSS   cparasitic c=15f
XWrf     RFIN  VSS   cparasitic c=10f
XWdcg    DCG   VSS   cparasitic c=10f
XWdcs    DCS   VSS   cparasitic c=10f
XWgcs    GCS   VSS   cparasitic c=5f
XWgfp    GFP   VSS   cparasitic c=5f
XWgfn    GFN   VSS   cparasitic c=5f
XWop     OUTP  VSS   cparasitic c=10f
XWon     OUTN  VSS   cparasitic c=10f

.ends balun
