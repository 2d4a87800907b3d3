* flat core with devices and no wiring capacitance
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
XC0A xpoly_NETP PH0 cap_cmim w=3.2u l=3.2u
XC90A xpoly_NETP PH90 cap_cmim w=3.2u l=3.2u
XC180A xpoly_NETN PH180 cap_cmim w=3.2u l=3.2u
XC270A xpoly_NETN PH270 cap_cmim w=3.2u l=3.2u
XB0A xpoly_NETP xpoly_BK0 cap_cmim w=3.2u l=3.2u
XB90A xpoly_NETP xpoly_BK90 cap_cmim w=3.2u l=3.2u
XB180A xpoly_NETN xpoly_BK180 cap_cmim w=3.2u l=3.2u
XB270A xpoly_NETN xpoly_BK270 cap_cmim w=3.2u l=3.2u
C1 SELP VSS 6f
.ends core
