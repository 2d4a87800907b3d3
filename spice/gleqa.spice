* ----------------------------------------------------------------------------
* gleqa.spice   Gleqa top cell, direct-digital QPSK modulator
* ----------------------------------------------------------------------------

.subckt gleqa RFIN RFOUT I Q BAND VTUNE IREF CAL DACEN CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DSIGN DRESET DSTROBE CMP VDD VSS
Xbias     IREF NB VCG VCS VPAIR VP VDD VSS                   bias
Xbalun    RFIN OUTP OUTN NB VCG VDD VSS                      balun
Xcore     OUTP OUTN SELP SELN S0 S1 S2 S3 VTN BANDN VSS      core
Xdrv      I Q BAND CAL S0 S1 S2 S3 BANDN VDD VSS             gatedrv
Xamp      SELP SELN AMPOUT NB VCS VPAIR VDD VSS              diffamp
Xout      AMPOUT RFOUT NB VDD VSS                            outdrv
Xdet      AMPOUT CAL DSIGN DRESET DSTROBE CMP NB VP VDD VSS  caldet
Xdac      DACEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+         VTN VTUNE NB VDD VSS                               tunedac
.ends gleqa
