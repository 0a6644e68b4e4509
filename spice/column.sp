* ============================================================================
* column.sp : sixteen gain cells with precharge, write driver and sense amp
* ============================================================================

.subckt column VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF DIN DOUT

* ----------------------------------------------------------------------------
* Cells, row 0 next to the sense amplifier
* ----------------------------------------------------------------------------
Xcell0  WWL0  RWL0  WBL   RBL    VSS bitcell
Xcell1  WWL1  RWL1  WBL   RBL    VSS bitcell
Xcell2  WWL2  RWL2  WBL   RBL    VSS bitcell
Xcell3  WWL3  RWL3  WBL   RBL    VSS bitcell
Xcell4  WWL4  RWL4  WBL   RBL    VSS bitcell
Xcell5  WWL5  RWL5  WBL   RBL    VSS bitcell
Xcell6  WWL6  RWL6  WBL   RBL    VSS bitcell
Xcell7  WWL7  RWL7  WBL   RBL    VSS bitcell
Xcell8  WWL8  RWL8  WBL   RBL    VSS bitcell
Xcell9  WWL9  RWL9  WBL   RBL    VSS bitcell
Xcell10 WWL10 RWL10 WBL   RBL   VSS bitcell
Xcell11 WWL11 RWL11 WBL   RBL   VSS bitcell
Xcell12 WWL12 RWL12 WBL   RBL   VSS bitcell
Xcell13 WWL13 RWL13 WBL   RBL   VSS bitcell
Xcell14 WWL14 RWL14 WBL   RBL   VSS bitcell
Xcell15 WWL15 RWL15 WBL   RBL   VSS bitcell

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
Xprecharge VDD PRE_B RBL precharge
Xwrite     VDD VSS DIN WEN WBL write_driver
Xsense     VDD VSS SAE RBL VREF DOUT sense_amp

.ends column
