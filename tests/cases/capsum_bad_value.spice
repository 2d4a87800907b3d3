* flat core with a capacitance that is no SPICE number
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
C1 PH0 VSS 3f
C2 PH90 VSS 3,2f
C3 PH180 VSS 3f
C4 PH270 VSS 3f
.ends core
