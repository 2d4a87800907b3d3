* ----------------------------------------------------------------------------
* diffamp.spice   SEL followers, differential pair and gain stage
* ----------------------------------------------------------------------------
.subckt diffamp SELP SELN OUT NB VCS VPAIR VDD VSS

* local sink line
* Sinks and tail take NB through their own RC, so that their drain signals
* do not reach the balun sinks on the shared NB line.
XRnb    NB        nbl    VSS  rppd    w=0.5u  l=3.8u                ; 2 kohm from the shared NB line
XCnb    nbl       VSS           cap_cmim w=36u l=36u                 ; 2 pF

* selector returns
XRselp  SELP      VSS    VSS  rppd    w=0.5u  l=38u                 ; 20 kohm, keeps SEL nodes at 0 V
XRseln  SELN      VSS    VSS  rppd    w=0.5u  l=38u                 ; 20 kohm, keeps SEL nodes at 0 V

* SEL followers
XCinp   SELP      gatep         cap_cmim w=16.3u l=16.3u mm_ok=1     ; 0.4 pF, 12 fF gate behind it
XCinn   SELN      gaten         cap_cmim w=16.3u l=16.3u mm_ok=1     ; 0.4 pF, 12 fF gate behind it
XRgp    VDD       gatep  VSS  rppd    w=0.5u  l=48u                 ; 25 kohm, 10 ns with the coupler
XRgn    VDD       gaten  VSS  rppd    w=0.5u  l=48u                 ; 25 kohm, 10 ns with the coupler
XMfp    VDD       gatep  sourcep VSS  sg13_lv_nmos w=40u l=0.13u ng=8   ; 1.5 mA, small Cgd at SEL
XMfn    VDD       gaten  sourcen VSS  sg13_lv_nmos w=40u l=0.13u ng=8   ; 1.5 mA, small Cgd at SEL
XMsp    sourcep   nbl    VSS  VSS     sg13_lv_nmos w=60u l=0.3u  ng=30  ; 30 NB units, 1.5 mA
XMsn    sourcen   nbl    VSS  VSS     sg13_lv_nmos w=60u l=0.3u  ng=30  ; 30 NB units, 1.5 mA

* pair coupling
XCpp    sourcep   pairp         cap_cmim w=51u l=51u mm_ok=1         ; 4 pF against the pair gate
XCpn    sourcen   pairn         cap_cmim w=51u l=51u mm_ok=1         ; 4 pF against the pair gate
XRpp    VPAIR     pairp  VSS  rppd    w=0.5u  l=7.5u                ; 3.9 kohm, 16 ns with the coupler
XRpn    VPAIR     pairn  VSS  rppd    w=0.5u  l=7.5u                ; 3.9 kohm, 16 ns with the coupler

* pair and tail
XMpp    drainp    pairp  tail VSS     sg13_lv_nmos w=128u l=0.13u ng=16 ; 23 uA/um, the density of the VPAIR replica
XMpn    drainn    pairn  tail VSS     sg13_lv_nmos w=128u l=0.13u ng=16 ; 23 uA/um, the density of the VPAIR replica
XMtail  tail      nbl    VSS  VSS     sg13_lv_nmos w=240u l=0.3u ng=120 ; 120 NB units, 6 mA

* loads
* Only drainn drives the gain stage. The drainp load is smaller, so that XMpp
* stays out of triode at 1.08 V, where its drain would otherwise swing within
* its Vdsat and bend the current that the tail steers into XMpn.
XRlp    VDD       drainp VSS  rppd    w=8u    l=3.0u                ; 100 ohm, 0.3 V drop at 3 mA
XRln    VDD       drainn VSS  rppd    w=8u    l=5.1u                ; 167 ohm, 0.5 V drop at 3 mA

* second gain stage
* Inverting, which turns every symbol alike. Its gate bias is the balun's CS
* replica, so its current follows IREF.
XCcs    drainn    csgate        cap_cmim w=36u l=36u                 ; 2 pF against 0.3 pF of gate and Miller
XRcs    VCS       csgate VSS  rppd    w=0.5u  l=9.6u                ; 5 kohm, 10 ns with the coupler
XMcs    OUT       csgate VSS  VSS     sg13_lv_nmos w=120u l=0.13u ng=60 ; 60 VCS replica fingers, 3 mA
XRlcs   VDD       OUT    VSS  rppd    w=8u    l=4.6u                ; 150 ohm, 0.45 V drop at 3 mA

* wire loads
XWselp  SELP      VSS  cparasitic c=5f
XWseln  SELN      VSS  cparasitic c=5f
XWgatep gatep     VSS  cparasitic c=5f
XWgaten gaten     VSS  cparasitic c=5f
XWsrcp  sourcep   VSS  cparasitic c=10f
XWsrcn  sourcen   VSS  cparasitic c=10f
XWpairp pairp     VSS  cparasitic c=10f
XWpairn pairn     VSS  cparasitic c=10f
XWtail  tail      VSS  cparasitic c=10f
XWdrain drainp    VSS  cparasitic c=10f
XWdrn   drainn    VSS  cparasitic c=10f
XWcsg   csgate    VSS  cparasitic c=5f
XWout   OUT       VSS  cparasitic c=15f

.ends diffamp
