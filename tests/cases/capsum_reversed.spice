* capsum_known.spice with the nodes of every capacitor exchanged
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
XCINP INP xpoly_NETP cap_cmim w=57.7u l=57.7u
XC0A xpoly_NETP PH0 cap_cmim w=3.2u l=3.2u
XC90A xpoly_NETP PH90 cap_cmim w=3.2u l=3.2u
XC180A xpoly_NETN PH180 cap_cmim w=3.2u l=3.2u
XC270A xpoly_NETN PH270 cap_cmim w=3.2u l=3.2u
XB0A xpoly_NETP xpoly_BK0 cap_cmim w=3.2u l=3.2u
XR0 xpoly_NETP VTUNE PH0 VSS sg13_lv_nmos w=2.4u l=0.2u
XP0 PH0 S0 SELP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XW1 PH90 VSS cparasitic c=50f
* ground
C1 VSS PH0 3f
C2 PH180 VSS 2.5e-15
C3 VSS PH90 4fF
C4 VSS PH270 0.001p
C5 PH270 VSS
+ 0.75f
* bus opposite each node's capacitors
C6 xpoly_NETN PH0 0.8f
C7 PH180 xpoly_NETP 0.6f
C8 xpoly_NETN PH90 1.2f
C9 xpoly_NETP PH270 0.1f
* bank nets of the opposite bus
C10 xpoly_BK180 PH0 0.2f
C11 PH0 xpoly_BK270 0.3f
C12 xpoly_BK0 PH180 0.4f
C13 xpoly_BK90 PH180 0.05f
C14 xpoly_BK180 PH90 0.1f
C15 xpoly_BK90 PH270 0.25f
* own bus and own bank, in no pair sum
C16 xpoly_NETP PH0 5f
C17 xpoly_NETP PH90 7f
C18 xpoly_BK0 PH0 9f
C19 xpoly_BK90 PH90 9f
C21 VSS SELP 6f
* bank nets, counted in the low band only
C23 VSS xpoly_BK90 1f
C24 xpoly_NETN xpoly_BK0 0.3f
* within a pair
C20 PH180 PH0 2f
C22 PH90 PH270 0.5f
.ends core
