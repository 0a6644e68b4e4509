* ============================================================================
* array.sp : sixteen columns with their data flops
* ============================================================================

.subckt array VDD VSS CLKD WEN PRE_B SAE VREF
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15

* ----------------------------------------------------------------------------
* Data capture on CLK rise
* ----------------------------------------------------------------------------
Xflop_din0  VDD VSS CLKD DIN0  D0  DB0  input_flop
Xflop_din1  VDD VSS CLKD DIN1  D1  DB1  input_flop
Xflop_din2  VDD VSS CLKD DIN2  D2  DB2  input_flop
Xflop_din3  VDD VSS CLKD DIN3  D3  DB3  input_flop
Xflop_din4  VDD VSS CLKD DIN4  D4  DB4  input_flop
Xflop_din5  VDD VSS CLKD DIN5  D5  DB5  input_flop
Xflop_din6  VDD VSS CLKD DIN6  D6  DB6  input_flop
Xflop_din7  VDD VSS CLKD DIN7  D7  DB7  input_flop
Xflop_din8  VDD VSS CLKD DIN8  D8  DB8  input_flop
Xflop_din9  VDD VSS CLKD DIN9  D9  DB9  input_flop
Xflop_din10 VDD VSS CLKD DIN10 D10 DB10 input_flop
Xflop_din11 VDD VSS CLKD DIN11 D11 DB11 input_flop
Xflop_din12 VDD VSS CLKD DIN12 D12 DB12 input_flop
Xflop_din13 VDD VSS CLKD DIN13 D13 DB13 input_flop
Xflop_din14 VDD VSS CLKD DIN14 D14 DB14 input_flop
Xflop_din15 VDD VSS CLKD DIN15 D15 DB15 input_flop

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
Cwire_clkd  CLKD  VSS 30f
Cwire_vref  VREF  VSS 15f

.ends array
