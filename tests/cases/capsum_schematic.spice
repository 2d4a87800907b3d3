* hierarchical core as the schematic gives it, no C elements
.subckt polyphase INP INN PH0 PH90 PH180 PH270 VTUNE BANDN VSS
XCINP INP NETP cap_cmim w=57.7u l=57.7u
XC0A NETP PH0 cap_cmim w=3.2u l=3.2u
.ends polyphase
.subckt selector PH0 PH90 PH180 PH270 SELP SELN S0 S1 S2 S3 VSS
XP0 PH0 S0 SELP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XWPH0 PH0 VSS cparasitic c=8f
.ends selector
.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
Xpoly INP INN PH0 PH90 PH180 PH270 VTUNE BANDN VSS polyphase
Xsel PH0 PH90 PH180 PH270 SELP SELN S0 S1 S2 S3 VSS selector
.ends core
