* ----------------------------------------------------------------------------
* selector.spice   eight-NMOS differential phase selector
* ----------------------------------------------------------------------------
* SELN always takes the phase opposite to SELP, so symbol 180 is symbol 0 with
* the pair exchanged. Both paths of a symbol use switches of one size.
* With two fingers the kit gives terminal d the shared middle diffusion, so the
* PH side, listed first, carries half the junction of the SEL side. The layout
* draws it so.

.subckt selector PH0 PH90 PH180 PH270 SELP SELN S0 S1 S2 S3 VSS

* ----------------------------------------------------------------------------
* SELP switches
* ----------------------------------------------------------------------------
XP0     PH0   S0  SELP  VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; 170 ohm at Vgs 1.2 V, small beside the 800 ohm branch
XP90    PH90  S1  SELP  VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; PH side on the shared middle diffusion
XP180   PH180 S2  SELP  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP270   PH270 S3  SELP  VSS sg13_lv_nmos w=4u l=0.13u ng=2

* ----------------------------------------------------------------------------
* SELN switches
* ----------------------------------------------------------------------------
XN180   PH180 S0  SELN  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XN270   PH270 S1  SELN  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XN0     PH0   S2  SELN  VSS sg13_lv_nmos w=4u l=0.13u ng=2
XN90    PH90  S3  SELN  VSS sg13_lv_nmos w=4u l=0.13u ng=2

.ends selector
