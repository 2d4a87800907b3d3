* ----------------------------------------------------------------------------
* balun.spice   CG-CS active balun with source followers
* ----------------------------------------------------------------------------
.subckt balun RFIN OUTP OUTN NB VCG VCS VDD VSS

* input DC block
XCin     RFIN  IN    cap_cmim         w=100u l=100u         ; 15 pF
XMsin    IN    NB    VSS   VSS sg13_lv_nmos w=100u l=0.3u  ng=50  ; 50 NB units, 2.5 mA

* common-gate branch
XMcg     DCG   GCG   IN    VSS sg13_lv_nmos w=100u l=0.3u  ng=50  ; gm + gmb near 20 mS
XRcgf    VCG   GCG   VSS       rppd         w=0.5u l=5u
XCcg     GCG   VSS   cap_cmim         w=60u  l=60u          ; 5.4 pF gate ground
XRdcg    VDD   DCG   VSS       rppd         w=10u  l=3.5u          ; 100 ohm

* common-source branch
XCcs     IN    GCS   cap_cmim         w=45u  l=45u          ; 3 pF
XRcsf    VCS   GCS   VSS       rppd         w=0.5u l=10u
XMcs     DCS   GCS   VSS   VSS sg13_lv_nmos w=84u  l=0.13u ng=42  ; 2.5 mA from the VCS replica
XRdcs    VDD   DCS   VSS       rppd         w=10u  l=3.5u          ; 100 ohm

* followers
XCfp     DCG   GFP   cap_cmim         w=37u  l=37u          ; 2 pF
XRfp     VDD   GFP   VSS       rppd         w=0.5u l=10u
XMfp     VDD   GFP   OUTP  VSS sg13_lv_nmos w=300u l=0.13u ng=60
XMsp     OUTP  NB    VSS   VSS sg13_lv_nmos w=80u  l=0.3u  ng=40  ; 40 NB units, 2 mA

XCfn     DCS   GFN   cap_cmim         w=37u  l=37u          ; 2 pF
XRfn     VDD   GFN   VSS       rppd         w=0.5u l=10u
XMfn     VDD   GFN   OUTN  VSS sg13_lv_nmos w=300u l=0.13u ng=60
XMsn     OUTN  NB    VSS   VSS sg13_lv_nmos w=80u  l=0.3u  ng=40  ; 40 NB units, 2 mA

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
