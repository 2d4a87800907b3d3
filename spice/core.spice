* ----------------------------------------------------------------------------
* core.spice   drawn core, polyphase network and selector
* ----------------------------------------------------------------------------
* The phase wires PH0 to PH270 belong to this cell, so that one extraction
* holds their crossings and their load on each phase node.

.subckt core INP INN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS
Xpoly   INP INN PH0 PH90 PH180 PH270 VTUNE BANDN VSS         polyphase
Xsel    PH0 PH90 PH180 PH270 SELP SELN S0 S1 S2 S3 VSS       selector
.ends core
