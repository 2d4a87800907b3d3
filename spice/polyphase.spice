* ----------------------------------------------------------------------------
* polyphase.spice   single RC polyphase network tuned by VTUNE
* ----------------------------------------------------------------------------
* The network sits at 0 V DC. PH0 and PH180 take their resistor and capacitor
* from the same input, PH90 and PH270 from opposite inputs. A shunt load that
* is equal on all four nodes leaves the 90 degree condition (omega R C = 1)
* untouched, so only the branch R and C set the phase.

.subckt polyphase INP INN PH0 PH90 PH180 PH270 VTUNE BANDN VSS

* ----------------------------------------------------------------------------
* input coupling and returns
* ----------------------------------------------------------------------------
XCINP   INP   NETP  cap_cmim w=57.7u l=57.7u               ; 5 pF, |Zs| below R/16 with the follower at 1.7 GHz
XCINN   INN   NETN  cap_cmim w=57.7u l=57.7u               ; matches XCINP
XRRETP  NETP  VSS   VSS rppd w=0.5u l=3.8u                 ; 2 kohm return, 10 ns with the coupler
XRRETN  NETN  VSS   VSS rppd w=0.5u l=3.8u                 ; matches XRRETP

* ----------------------------------------------------------------------------
* branch resistors
* ----------------------------------------------------------------------------
* Triode NMOS with source and drain at 0 V, so VTUNE is the whole Vgs.
* The resistance rises with the drain-source swing (lateral field), which
* detunes the network at large carrier levels. A long channel holds that
* drift to about a quarter of what L = 0.2 um gives.
XR0     NETP  VTUNE PH0   VSS sg13_lv_nmos w=6.5u l=0.8u   ; L 0.8 um for the level drift, W for 0.64 V at tt and 0.86 V at ss 85 C 1.08 V
XR90    NETN  VTUNE PH90  VSS sg13_lv_nmos w=6.5u l=0.8u   ; one size for all four paths
XR180   NETN  VTUNE PH180 VSS sg13_lv_nmos w=6.5u l=0.8u
XR270   NETP  VTUNE PH270 VSS sg13_lv_nmos w=6.5u l=0.8u

* ----------------------------------------------------------------------------
* bridging capacitors
* ----------------------------------------------------------------------------
* The long channel is a distributed RC line, whose admittance lags by about
* omega R Cg / 6 and costs 1.2 dB between the symbol pairs. A capacitor of
* about Cg / 6 across each resistor cancels the lag. Both terms scale with
* omega R, so the cancellation holds in both bands and at every corner.
XCP0    NETP  PH0   cap_cmim w=2.53u l=2.53u mm_ok=1       ; 10 fF, a sixth of the 62 fF gate
XCP90   NETN  PH90  cap_cmim w=2.53u l=2.53u mm_ok=1
XCP180  NETN  PH180 cap_cmim w=2.53u l=2.53u mm_ok=1
XCP270  NETP  PH270 cap_cmim w=2.53u l=2.53u mm_ok=1

* ----------------------------------------------------------------------------
* branch capacitors, five 15.9 fF units each
* ----------------------------------------------------------------------------
* Units are separate instances so that each draws its own mismatch.
XC0A    NETP  PH0   cap_cmim w=3.2u l=3.2u mm_ok=1         ; 79 fF total, omega R C = 1 at 2.44 GHz
XC0B    NETP  PH0   cap_cmim w=3.2u l=3.2u mm_ok=1
XC0C    NETP  PH0   cap_cmim w=3.2u l=3.2u mm_ok=1
XC0D    NETP  PH0   cap_cmim w=3.2u l=3.2u mm_ok=1
XC0E    NETP  PH0   cap_cmim w=3.2u l=3.2u mm_ok=1
XC90A   NETP  PH90  cap_cmim w=3.2u l=3.2u mm_ok=1
XC90B   NETP  PH90  cap_cmim w=3.2u l=3.2u mm_ok=1
XC90C   NETP  PH90  cap_cmim w=3.2u l=3.2u mm_ok=1
XC90D   NETP  PH90  cap_cmim w=3.2u l=3.2u mm_ok=1
XC90E   NETP  PH90  cap_cmim w=3.2u l=3.2u mm_ok=1
XC180A  NETN  PH180 cap_cmim w=3.2u l=3.2u mm_ok=1
XC180B  NETN  PH180 cap_cmim w=3.2u l=3.2u mm_ok=1
XC180C  NETN  PH180 cap_cmim w=3.2u l=3.2u mm_ok=1
XC180D  NETN  PH180 cap_cmim w=3.2u l=3.2u mm_ok=1
XC180E  NETN  PH180 cap_cmim w=3.2u l=3.2u mm_ok=1
XC270A  NETN  PH270 cap_cmim w=3.2u l=3.2u mm_ok=1
XC270B  NETN  PH270 cap_cmim w=3.2u l=3.2u mm_ok=1
XC270C  NETN  PH270 cap_cmim w=3.2u l=3.2u mm_ok=1
XC270D  NETN  PH270 cap_cmim w=3.2u l=3.2u mm_ok=1
XC270E  NETN  PH270 cap_cmim w=3.2u l=3.2u mm_ok=1

* ----------------------------------------------------------------------------
* low-band bank, two units a branch
* ----------------------------------------------------------------------------
* BANDN high (BAND = 0) adds 0.4 C to every branch, so one resistor size
* tunes both bands. The returns keep the floating plate at 0 V when off.
XB0A    NETP  BK0   cap_cmim w=3.2u l=3.2u mm_ok=1         ; 2 of 5 units, 2.44/1.73 = 1.41
XB0B    NETP  BK0   cap_cmim w=3.2u l=3.2u mm_ok=1
XS0     BK0   BANDN PH0   VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; 170 ohm on, a few degrees in the bank branch
XRB0    BK0   VSS   VSS rppd w=0.5u l=38u                  ; 20 kohm keeps the plate at 0 V when off
XB90A   NETP  BK90  cap_cmim w=3.2u l=3.2u mm_ok=1
XB90B   NETP  BK90  cap_cmim w=3.2u l=3.2u mm_ok=1
XS90    BK90  BANDN PH90  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRB90   BK90  VSS   VSS rppd w=0.5u l=38u
XB180A  NETN  BK180 cap_cmim w=3.2u l=3.2u mm_ok=1
XB180B  NETN  BK180 cap_cmim w=3.2u l=3.2u mm_ok=1
XS180   BK180 BANDN PH180 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRB180  BK180 VSS   VSS rppd w=0.5u l=38u
XB270A  NETN  BK270 cap_cmim w=3.2u l=3.2u mm_ok=1
XB270B  NETN  BK270 cap_cmim w=3.2u l=3.2u mm_ok=1
XS270   BK270 BANDN PH270 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRB270  BK270 VSS   VSS rppd w=0.5u l=38u
.ends polyphase
