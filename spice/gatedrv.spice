* ----------------------------------------------------------------------------
* gatedrv.spice   2-to-4 symbol decoder and select-line drivers
* ----------------------------------------------------------------------------

.subckt gatedrv I Q BAND CAL S0 S1 S2 S3 BANDN VDD VSS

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
* calibration select
* ----------------------------------------------------------------------------
XCAN    CALB  CAL   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
XCAP    CALB  CAL   VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XCBN    CALT  CALB  VSS   VSS sg13_lv_nmos w=1u   l=0.13u  ; four OAI gates, static during a run
XCBP    CALT  CALB  VDD   VDD sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* decode, symbol k selects line Sk
* ----------------------------------------------------------------------------
* Symbols: S0 = I.!Q, S1 = I.Q, S2 = !I.Q, S3 = !I.!Q (Gray map, +90 degrees a row).
* Each line is A.(B + CAL), an OAI and an inverter, so with CAL high the lines
* follow A alone: S0 = !Q, S1 = I, S2 = Q, S3 = !I, two adjacent phases a node.
* With CAL low the OAI is the NAND of A and B.
XNA0    NAND0 QB    MID0  VSS sg13_lv_nmos w=1u   l=0.13u  ; series pair at twice the width
XNB0    MID0  IT    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XNC0    MID0  CALT  VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA0    NAND0 QB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB0    NAND0 IT    PMD0  VDD sg13_lv_pmos w=2u   l=0.13u  ; series with the CAL device, twice the width
XPC0    PMD0  CALT  VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XON0    S0    NAND0 VSS   VSS sg13_lv_nmos w=2u   l=0.13u  ; 2 x 9 fF of switch gate, edge under 100 ps
XOP0    S0    NAND0 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS0    S0    VSS   cparasitic c=10f                       ; select line to two switches

XNA1    NAND1 IT    MID1  VSS sg13_lv_nmos w=1u   l=0.13u
XNB1    MID1  QT    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XNC1    MID1  CALT  VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA1    NAND1 IT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB1    NAND1 QT    PMD1  VDD sg13_lv_pmos w=2u   l=0.13u
XPC1    PMD1  CALT  VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XON1    S1    NAND1 VSS   VSS sg13_lv_nmos w=2u   l=0.13u
XOP1    S1    NAND1 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS1    S1    VSS   cparasitic c=10f

XNA2    NAND2 QT    MID2  VSS sg13_lv_nmos w=1u   l=0.13u
XNB2    MID2  IB    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XNC2    MID2  CALT  VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA2    NAND2 QT    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB2    NAND2 IB    PMD2  VDD sg13_lv_pmos w=2u   l=0.13u
XPC2    PMD2  CALT  VDD   VDD sg13_lv_pmos w=2u   l=0.13u
XON2    S2    NAND2 VSS   VSS sg13_lv_nmos w=2u   l=0.13u
XOP2    S2    NAND2 VDD   VDD sg13_lv_pmos w=4u   l=0.13u
XWS2    S2    VSS   cparasitic c=10f

XNA3    NAND3 IB    MID3  VSS sg13_lv_nmos w=1u   l=0.13u
XNB3    MID3  QB    VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XNC3    MID3  CALT  VSS   VSS sg13_lv_nmos w=1u   l=0.13u
XPA3    NAND3 IB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPB3    NAND3 QB    PMD3  VDD sg13_lv_pmos w=2u   l=0.13u
XPC3    PMD3  CALT  VDD   VDD sg13_lv_pmos w=2u   l=0.13u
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
