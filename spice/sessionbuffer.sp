* ============================================================================
* sessionbuffer.sp : 256-bit gain-cell macro with replica column
* ============================================================================

.subckt sessionbuffer VDD VSS CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VREF REP_ADDR0 REP_ADDR1 REP_ADDR2 REP_WE REP_RE REP_D REP_Q

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
Xdecoder VDD VSS CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ CLKD WEN_IN PRE_B SAE CLK_SAE decoder

* The data flops take a clock only in cycles that write, and DIN reaches
* them only while WE is high, so reads and idle cycles leave them, their
* clock wire and their masters still.
Xdata_clock VDD VSS CLKD WE VSS VSS DATA_CLK clock_gate

* WEN ends when CLK_SAE falls, after the write wordline is off, so WBL is
* low again within the write's own cycle
Xwrite_enable VDD VSS WEN_IN DATA_CLK CLK_SAE WEN wen_gate

Xarray VDD VSS DATA_CLK WE WEN PRE_B SAE VREF
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 array

* ----------------------------------------------------------------------------
* Replica port
* ----------------------------------------------------------------------------
Xreplica_decoder VDD VSS CLK REP_ADDR0 REP_ADDR1 REP_ADDR2 REP_WE REP_RE
+ REP_WWL0 REP_WWL1 REP_WWL2 REP_WWL3 REP_WWL4 REP_WWL5 REP_WWL6 REP_WWL7
+ REP_RWL0 REP_RWL1 REP_RWL2 REP_RWL3 REP_RWL4 REP_RWL5 REP_RWL6 REP_RWL7
+ REP_CLKD REP_WEN REP_PRE_B REP_SAE replica_decoder
Xreplica VDD VSS REP_CLKD REP_WEN REP_PRE_B REP_SAE VREF
+ REP_WWL0 REP_WWL1 REP_WWL2 REP_WWL3 REP_WWL4 REP_WWL5 REP_WWL6 REP_WWL7
+ REP_RWL0 REP_RWL1 REP_RWL2 REP_RWL3 REP_RWL4 REP_RWL5 REP_RWL6 REP_RWL7
+ REP_D REP_Q replica

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------
* 25 x 25 um of MIM, about 1.3 pF, holds VREF against 17 StrongARM kicks
Xdecouple_vref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

.ends sessionbuffer
