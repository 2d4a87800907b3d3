* flat core with two nets that end in _NETN
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
C1 PH0 VSS 3f
C2 PH90 VSS 3f
C3 PH180 VSS 3f
C4 PH270 VSS 3f
C5 PH0 xpoly_NETN 1f
C6 PH90 xsel_NETN 1f
C7 PH180 xpoly_NETP 1f
C8 PH270 xpoly_BK0 1f
C9 PH270 xpoly_BK90 1f
C10 PH270 xpoly_BK180 1f
C11 PH270 xpoly_BK270 1f
.ends core
