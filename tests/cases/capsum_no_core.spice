* netlist of another cell
.subckt polyphase INP INN PH0 PH90 PH180 PH270 VTUNE BANDN VSS
C1 PH0 VSS 3f
C2 PH90 VSS 3f
C3 PH180 VSS 3f
C4 PH270 VSS 3f
.ends polyphase
