* ============================================================================
* column.sp : sixteen gain cells with precharge, write driver and sense amp
* ============================================================================

.subckt column VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF DIN DOUT

* ----------------------------------------------------------------------------
* Cells, row 0 next to the sense amplifier
* ----------------------------------------------------------------------------
Xcell0  WWL0  RWL0  WBL0  RBL0  VSS bitcell
Xcell1  WWL1  RWL1  WBL1  RBL1  VSS bitcell
Xcell2  WWL2  RWL2  WBL2  RBL2  VSS bitcell
Xcell3  WWL3  RWL3  WBL3  RBL3  VSS bitcell
Xcell4  WWL4  RWL4  WBL4  RBL4  VSS bitcell
Xcell5  WWL5  RWL5  WBL5  RBL5  VSS bitcell
Xcell6  WWL6  RWL6  WBL6  RBL6  VSS bitcell
Xcell7  WWL7  RWL7  WBL7  RBL7  VSS bitcell
Xcell8  WWL8  RWL8  WBL8  RBL8  VSS bitcell
Xcell9  WWL9  RWL9  WBL9  RBL9  VSS bitcell
Xcell10 WWL10 RWL10 WBL10 RBL10 VSS bitcell
Xcell11 WWL11 RWL11 WBL11 RBL11 VSS bitcell
Xcell12 WWL12 RWL12 WBL12 RBL12 VSS bitcell
Xcell13 WWL13 RWL13 WBL13 RBL13 VSS bitcell
Xcell14 WWL14 RWL14 WBL14 RBL14 VSS bitcell
Xcell15 WWL15 RWL15 WBL15 RBL15 VSS bitcell

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
Xprecharge VDD PRE_B RBL15 precharge
Xwrite     VDD VSS DIN WEN WBL0 write_driver
Xsense     VDD VSS SAE RBL0 VREF DOUT sense_amp

* ----------------------------------------------------------------------------
* Bitline wires, estimated
* ----------------------------------------------------------------------------
* One 4.6 um cell pitch of met1 is 4 ohm and 1.5 fF. The precharge sits
* beyond row 15, so row 15 is the cell farthest from the sense amplifier.
Rrbl1  RBL0  RBL1  4
Rrbl2  RBL1  RBL2  4
Rrbl3  RBL2  RBL3  4
Rrbl4  RBL3  RBL4  4
Rrbl5  RBL4  RBL5  4
Rrbl6  RBL5  RBL6  4
Rrbl7  RBL6  RBL7  4
Rrbl8  RBL7  RBL8  4
Rrbl9  RBL8  RBL9  4
Rrbl10 RBL9  RBL10 4
Rrbl11 RBL10 RBL11 4
Rrbl12 RBL11 RBL12 4
Rrbl13 RBL12 RBL13 4
Rrbl14 RBL13 RBL14 4
Rrbl15 RBL14 RBL15 4
Rwbl1  WBL0  WBL1  4
Rwbl2  WBL1  WBL2  4
Rwbl3  WBL2  WBL3  4
Rwbl4  WBL3  WBL4  4
Rwbl5  WBL4  WBL5  4
Rwbl6  WBL5  WBL6  4
Rwbl7  WBL6  WBL7  4
Rwbl8  WBL7  WBL8  4
Rwbl9  WBL8  WBL9  4
Rwbl10 WBL9  WBL10 4
Rwbl11 WBL10 WBL11 4
Rwbl12 WBL11 WBL12 4
Rwbl13 WBL12 WBL13 4
Rwbl14 WBL13 WBL14 4
Rwbl15 WBL14 WBL15 4
Crbl0  RBL0  VSS 1.5f
Crbl1  RBL1  VSS 1.5f
Crbl2  RBL2  VSS 1.5f
Crbl3  RBL3  VSS 1.5f
Crbl4  RBL4  VSS 1.5f
Crbl5  RBL5  VSS 1.5f
Crbl6  RBL6  VSS 1.5f
Crbl7  RBL7  VSS 1.5f
Crbl8  RBL8  VSS 1.5f
Crbl9  RBL9  VSS 1.5f
Crbl10 RBL10 VSS 1.5f
Crbl11 RBL11 VSS 1.5f
Crbl12 RBL12 VSS 1.5f
Crbl13 RBL13 VSS 1.5f
Crbl14 RBL14 VSS 1.5f
Crbl15 RBL15 VSS 1.5f
Cwbl0  WBL0  VSS 1.5f
Cwbl1  WBL1  VSS 1.5f
Cwbl2  WBL2  VSS 1.5f
Cwbl3  WBL3  VSS 1.5f
Cwbl4  WBL4  VSS 1.5f
Cwbl5  WBL5  VSS 1.5f
Cwbl6  WBL6  VSS 1.5f
Cwbl7  WBL7  VSS 1.5f
Cwbl8  WBL8  VSS 1.5f
Cwbl9  WBL9  VSS 1.5f
Cwbl10 WBL10 VSS 1.5f
Cwbl11 WBL11 VSS 1.5f
Cwbl12 WBL12 VSS 1.5f
Cwbl13 WBL13 VSS 1.5f
Cwbl14 WBL14 VSS 1.5f
Cwbl15 WBL15 VSS 1.5f
* periphery ends of the bitlines
Crbl_end RBL0 VSS 4f
Cwbl_end WBL0 VSS 4f

* ----------------------------------------------------------------------------
* Wordline wires across one column pitch, estimated
* ----------------------------------------------------------------------------
Cwwl0  WWL0  VSS 1f
Cwwl1  WWL1  VSS 1f
Cwwl2  WWL2  VSS 1f
Cwwl3  WWL3  VSS 1f
Cwwl4  WWL4  VSS 1f
Cwwl5  WWL5  VSS 1f
Cwwl6  WWL6  VSS 1f
Cwwl7  WWL7  VSS 1f
Cwwl8  WWL8  VSS 1f
Cwwl9  WWL9  VSS 1f
Cwwl10 WWL10 VSS 1f
Cwwl11 WWL11 VSS 1f
Cwwl12 WWL12 VSS 1f
Cwwl13 WWL13 VSS 1f
Cwwl14 WWL14 VSS 1f
Cwwl15 WWL15 VSS 1f
Crwl0  RWL0  VSS 1f
Crwl1  RWL1  VSS 1f
Crwl2  RWL2  VSS 1f
Crwl3  RWL3  VSS 1f
Crwl4  RWL4  VSS 1f
Crwl5  RWL5  VSS 1f
Crwl6  RWL6  VSS 1f
Crwl7  RWL7  VSS 1f
Crwl8  RWL8  VSS 1f
Crwl9  RWL9  VSS 1f
Crwl10 RWL10 VSS 1f
Crwl11 RWL11 VSS 1f
Crwl12 RWL12 VSS 1f
Crwl13 RWL13 VSS 1f
Crwl14 RWL14 VSS 1f
Crwl15 RWL15 VSS 1f

.ends column
