* ----------------------------------------------------------------------------
* gleqa.spice   Gleqa top cell, direct-digital QPSK modulator
* ----------------------------------------------------------------------------

.subckt gleqa RFIN RFOUT I Q BAND VTUNE IREF CAL VDD VSS
Xbias     IREF NB VCG VCS VPAIR VDD VSS                      bias
Xbalun    RFIN OUTP OUTN NB VCG VCS VDD VSS                  balun
Xcore     OUTP OUTN SELP SELN S0 S1 S2 S3 VTUNE BANDN VSS    core
Xdrv      I Q BAND CAL S0 S1 S2 S3 BANDN VDD VSS             gatedrv
Xamp      SELP SELN AMPOUT NB VCS VPAIR VDD VSS              diffamp
Xout      AMPOUT RFOUT NB VDD VSS                            outdrv
.ends gleqa
