* ----------------------------------------------------------------------------
* gatedrv.spice   2-to-4 symbol decoder and select-line drivers
* ----------------------------------------------------------------------------

.subckt gatedrv I Q BAND S0 S1 S2 S3 BANDN VDD VSS

* ----------------------------------------------------------------------------
* input inverters
* ----------------------------------------------------------------------------
XIIN    IB    I     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u  ; minimum logic, light load on the data pins
XIIP    IB    I     VDD   VDD sg13_lv_pmos w=1u   l=0.13u  ; twice the NMOS width for even edges
XQIN    QB    Q     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQIP    QB    Q     VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XIBN    IT    IB    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u  ; true copies, so every NAND sees one gate delay
XIBP    IT    IB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XQBN    QT    QB    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XQBP    QT    QB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* decode, symbol k selects line Sk
* ----------------------------------------------------------------------------
* S0 = I.!Q, S1 = I.Q, S2 = !I.Q, S3 = !I.!Q (Gray map, +90 degrees a row)
XNA0    NAND0 IT    MID0  VSS sg13_lv_nmos w=1u   l=0.13u  ; series pair at twice the width
XNB0    MID0  QB    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA0    NAND0 IT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB0    NAND0 QB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XON0    S0    NAND0 VSS   VSS sg13_lv_nmos w=2u   l=0.13u  ; 2 x 9 fF of switch gate, edge under 100 ps
XOP0    S0    NAND0 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS0    S0    VSS   cparasitic c=10f                       ; select line to two switches

XNA1    NAND1 IT    MID1  VSS sg13_lv_nmos w=1u   l=0.13u
XNB1    MID1  QT    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA1    NAND1 IT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB1    NAND1 QT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XON1    S1    NAND1 VSS   VSS sg13_lv_nmos w=2u   l=0.13u
XOP1    S1    NAND1 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS1    S1    VSS   cparasitic c=10f

XNA2    NAND2 IB    MID2  VSS sg13_lv_nmos w=1u   l=0.13u
XNB2    MID2  QT    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA2    NAND2 IB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB2    NAND2 QT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XON2    S2    NAND2 VSS   VSS sg13_lv_nmos w=2u   l=0.13u
XOP2    S2    NAND2 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS2    S2    VSS   cparasitic c=10f

XNA3    NAND3 IB    MID3  VSS sg13_lv_nmos w=1u   l=0.13u
XNB3    MID3  QB    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA3    NAND3 IB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB3    NAND3 QB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XON3    S3    NAND3 VSS   VSS sg13_lv_nmos w=2u   l=0.13u
XOP3    S3    NAND3 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS3    S3    VSS   cparasitic c=10f

* ----------------------------------------------------------------------------
* band complement
* ----------------------------------------------------------------------------
XBAN    BANDB BAND  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XBAP    BANDB BAND  VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XBBN    BANDT BANDB VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XBBP    BANDT BANDB VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XBCN    BANDN BANDT VSS   VSS sg13_lv_nmos w=1u   l=0.13u  ; drives eight bank switch gates, static in use
XBCP    BANDN BANDT VDD   VDD sg13_lv_pmos w=2u   l=0.13u
.ends gatedrv
