* flat core whose phase nets carry other names
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
C1 P0 VSS 3f
C2 P90 VSS 3f
C3 P180 VSS 3f
C4 P270 VSS 3f
C5 xpoly_NETP VSS 1f
C6 xpoly_NETN VSS 1f
.ends core
