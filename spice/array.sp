* ============================================================================
* array.sp : sixteen columns with their data flops
* ============================================================================

.subckt array VDD VSS CLKD WE WEN PRE_B SAE VREF
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15

* ----------------------------------------------------------------------------
* Data capture on CLK rise
* ----------------------------------------------------------------------------
* DIN reaches the flops only while WE is high. The flops keep DIN_B, so each
* column takes its data from QB.
Xgate_din0  VDD VSS DIN0  WE DG0  din_gate
Xgate_din1  VDD VSS DIN1  WE DG1  din_gate
Xgate_din2  VDD VSS DIN2  WE DG2  din_gate
Xgate_din3  VDD VSS DIN3  WE DG3  din_gate
Xgate_din4  VDD VSS DIN4  WE DG4  din_gate
Xgate_din5  VDD VSS DIN5  WE DG5  din_gate
Xgate_din6  VDD VSS DIN6  WE DG6  din_gate
Xgate_din7  VDD VSS DIN7  WE DG7  din_gate
Xgate_din8  VDD VSS DIN8  WE DG8  din_gate
Xgate_din9  VDD VSS DIN9  WE DG9  din_gate
Xgate_din10 VDD VSS DIN10 WE DG10 din_gate
Xgate_din11 VDD VSS DIN11 WE DG11 din_gate
Xgate_din12 VDD VSS DIN12 WE DG12 din_gate
Xgate_din13 VDD VSS DIN13 WE DG13 din_gate
Xgate_din14 VDD VSS DIN14 WE DG14 din_gate
Xgate_din15 VDD VSS DIN15 WE DG15 din_gate

Xflop_din0  VDD VSS CLKD DG0  DQ0  D0  input_flop
Xflop_din1  VDD VSS CLKD DG1  DQ1  D1  input_flop
Xflop_din2  VDD VSS CLKD DG2  DQ2  D2  input_flop
Xflop_din3  VDD VSS CLKD DG3  DQ3  D3  input_flop
Xflop_din4  VDD VSS CLKD DG4  DQ4  D4  input_flop
Xflop_din5  VDD VSS CLKD DG5  DQ5  D5  input_flop
Xflop_din6  VDD VSS CLKD DG6  DQ6  D6  input_flop
Xflop_din7  VDD VSS CLKD DG7  DQ7  D7  input_flop
Xflop_din8  VDD VSS CLKD DG8  DQ8  D8  input_flop
Xflop_din9  VDD VSS CLKD DG9  DQ9  D9  input_flop
Xflop_din10 VDD VSS CLKD DG10 DQ10 D10 input_flop
Xflop_din11 VDD VSS CLKD DG11 DQ11 D11 input_flop
Xflop_din12 VDD VSS CLKD DG12 DQ12 D12 input_flop
Xflop_din13 VDD VSS CLKD DG13 DQ13 D13 input_flop
Xflop_din14 VDD VSS CLKD DG14 DQ14 D14 input_flop
Xflop_din15 VDD VSS CLKD DG15 DQ15 D15 input_flop

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
Xcolumn0  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D0 DOUT0 column
Xcolumn1  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D1 DOUT1 column
Xcolumn2  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D2 DOUT2 column
Xcolumn3  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D3 DOUT3 column
Xcolumn4  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D4 DOUT4 column
Xcolumn5  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D5 DOUT5 column
Xcolumn6  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D6 DOUT6 column
Xcolumn7  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D7 DOUT7 column
Xcolumn8  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D8 DOUT8 column
Xcolumn9  VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D9 DOUT9 column
Xcolumn10 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D10 DOUT10 column
Xcolumn11 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D11 DOUT11 column
Xcolumn12 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D12 DOUT12 column
Xcolumn13 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D13 DOUT13 column
Xcolumn14 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D14 DOUT14 column
Xcolumn15 VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B WEN SAE VREF D15 DOUT15 column

* ----------------------------------------------------------------------------
* Strobe wires across the 70 um width, estimated
* ----------------------------------------------------------------------------
Cwire_pre_b PRE_B VSS 15f
Cwire_sae   SAE   VSS 15f
Cwire_wen   WEN   VSS 15f
Cwire_we    WE    VSS 15f
Cwire_clkd  CLKD  VSS 30f
Cwire_vref  VREF  VSS 15f

.ends array
