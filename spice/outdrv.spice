* ----------------------------------------------------------------------------
* outdrv.spice   50 ohm output follower with mirrored sink
* ----------------------------------------------------------------------------
.subckt outdrv IN RFOUT NB VDD VSS

* gate coupling
XCin    IN        gate          cap_cmim w=36u l=36u                 ; 2 pF against 0.1 pF of follower gate
XRg     VDD       gate   VSS  rppd    w=0.5u  l=15u                 ; 7.8 kohm, 16 ns with the coupler

* local sink line
* The sink gate takes NB through its own RC, so the output swing that its Cgd
* couples onto the gate stays here and does not reach the balun sinks.
XRnb    NB        nbl    VSS  rppd    w=0.5u  l=3.8u                ; 2 kohm from the shared NB line
XCnb    nbl       VSS           cap_cmim w=45u l=45u                 ; 3 pF, 15 times the sink Cgd

* follower and sink
XMf     VDD       gate   source VSS   sg13_lv_nmos w=400u l=0.13u ng=50 ; 20 uA/um, Vgs leaves sink headroom at 1.08 V
XMs     source    nbl    VSS  VSS     sg13_lv_nmos w=320u l=0.3u ng=160 ; 160 NB units, 8 mA

* output block
XCo1    source    RFOUT         cap_cmim w=45u l=45u                 ; 4 x 3 pF, above 10 pF at bcs
XCo2    source    RFOUT         cap_cmim w=45u l=45u
XCo3    source    RFOUT         cap_cmim w=45u l=45u
XCo4    source    RFOUT         cap_cmim w=45u l=45u

* wire loads
XWin    IN        VSS  cparasitic c=10f
XWgate  gate      VSS  cparasitic c=10f
XWsrc   source    VSS  cparasitic c=20f
XWrf    RFOUT     VSS  cparasitic c=20f

.ends outdrv
