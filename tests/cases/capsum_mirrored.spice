* capsum_known.spice with PH0 and PH90, PH180 and PH270 exchanged, and their bank nets
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
XCINP INP xpoly_NETP cap_cmim w=57.7u l=57.7u
XC0A xpoly_NETP PH90 cap_cmim w=3.2u l=3.2u
XC90A xpoly_NETP PH0 cap_cmim w=3.2u l=3.2u
XC180A xpoly_NETN PH270 cap_cmim w=3.2u l=3.2u
XC270A xpoly_NETN PH180 cap_cmim w=3.2u l=3.2u
XB0A xpoly_NETP xpoly_BK90 cap_cmim w=3.2u l=3.2u
XR0 xpoly_NETP VTUNE PH90 VSS sg13_lv_nmos w=2.4u l=0.2u
XP0 PH90 S0 SELP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XW1 PH0 VSS cparasitic c=50f
* ground
C1 PH90 VSS 3f
C2 VSS PH270 2.5e-15
C3 PH0 VSS 4fF
C4 PH180 VSS 0.001p
C5 VSS PH180
+ 0.75f
* bus opposite each node's capacitors
C6 PH90 xpoly_NETN 0.8f
C7 xpoly_NETP PH270 0.6f
C8 PH0 xpoly_NETN 1.2f
C9 PH180 xpoly_NETP 0.1f
* bank nets of the opposite bus
C10 PH90 xpoly_BK270 0.2f
C11 xpoly_BK180 PH90 0.3f
C12 PH270 xpoly_BK90 0.4f
C13 PH270 xpoly_BK0 0.05f
C14 PH0 xpoly_BK270 0.1f
C15 PH180 xpoly_BK0 0.25f
* own bus and own bank, in no pair sum
C16 PH90 xpoly_NETP 5f
C17 PH0 xpoly_NETP 7f
C18 PH90 xpoly_BK90 9f
C19 PH0 xpoly_BK0 9f
C21 SELP VSS 6f
* bank nets, counted in the low band only
C23 xpoly_BK0 VSS 1f
C24 xpoly_BK90 xpoly_NETN 0.3f
* within a pair
C20 PH90 PH270 2f
C22 PH180 PH0 0.5f
.ends core
