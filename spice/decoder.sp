* ============================================================================
* decoder.sp : array input flops, strobes, predecoders and row drivers
* ============================================================================

.subckt decoder VDD VSS CLK ADDR0 ADDR1 ADDR2 ADDR3 WE RE
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ CLKD WEN PRE_B SAE CLK_SAE

* ----------------------------------------------------------------------------
* Input capture on CLK rise
* ----------------------------------------------------------------------------
Xflop_addr0 VDD VSS CLKD ADDR0 A0 A0B input_flop
Xflop_addr1 VDD VSS CLKD ADDR1 A1 A1B input_flop
Xflop_addr2 VDD VSS CLKD ADDR2 A2 A2B input_flop
Xflop_addr3 VDD VSS CLKD ADDR3 A3 A3B input_flop
Xflop_we    VDD VSS CLKD WE WE_Q WE_QB input_flop
Xflop_re    VDD VSS CLKD RE RE_Q RE_QB input_flop

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
Xtiming VDD VSS CLK WE_Q RE_Q CLKD WEN WWLEN RWLEN PRE_B SAE CLK_SAE timing

* ----------------------------------------------------------------------------
* Predecode, low pair selects the row within a group of four
* ----------------------------------------------------------------------------
Xpredecode_low  VDD VSS A0 A0B A1 A1B PL0 PL1 PL2 PL3 predecoder
Xpredecode_high VDD VSS A2 A2B A3 A3B PH0 PH1 PH2 PH3 predecoder

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
Xrow0  VDD VSS PL0 PH0 WWLEN RWLEN WWL0  RWL0  row_driver
Xrow1  VDD VSS PL1 PH0 WWLEN RWLEN WWL1  RWL1  row_driver
Xrow2  VDD VSS PL2 PH0 WWLEN RWLEN WWL2  RWL2  row_driver
Xrow3  VDD VSS PL3 PH0 WWLEN RWLEN WWL3  RWL3  row_driver
Xrow4  VDD VSS PL0 PH1 WWLEN RWLEN WWL4  RWL4  row_driver
Xrow5  VDD VSS PL1 PH1 WWLEN RWLEN WWL5  RWL5  row_driver
Xrow6  VDD VSS PL2 PH1 WWLEN RWLEN WWL6  RWL6  row_driver
Xrow7  VDD VSS PL3 PH1 WWLEN RWLEN WWL7  RWL7  row_driver
Xrow8  VDD VSS PL0 PH2 WWLEN RWLEN WWL8  RWL8  row_driver
Xrow9  VDD VSS PL1 PH2 WWLEN RWLEN WWL9  RWL9  row_driver
Xrow10 VDD VSS PL2 PH2 WWLEN RWLEN WWL10 RWL10 row_driver
Xrow11 VDD VSS PL3 PH2 WWLEN RWLEN WWL11 RWL11 row_driver
Xrow12 VDD VSS PL0 PH3 WWLEN RWLEN WWL12 RWL12 row_driver
Xrow13 VDD VSS PL1 PH3 WWLEN RWLEN WWL13 RWL13 row_driver
Xrow14 VDD VSS PL2 PH3 WWLEN RWLEN WWL14 RWL14 row_driver
Xrow15 VDD VSS PL3 PH3 WWLEN RWLEN WWL15 RWL15 row_driver

* ----------------------------------------------------------------------------
* Wires, estimated
* ----------------------------------------------------------------------------
* predecoded lines and enables run the 74 um height of the array
Cwire_pl0 PL0 VSS 15f
Cwire_pl1 PL1 VSS 15f
Cwire_pl2 PL2 VSS 15f
Cwire_pl3 PL3 VSS 15f
Cwire_ph0 PH0 VSS 15f
Cwire_ph1 PH1 VSS 15f
Cwire_ph2 PH2 VSS 15f
Cwire_ph3 PH3 VSS 15f
Cwire_wwlen WWLEN VSS 15f
Cwire_rwlen RWLEN VSS 15f

.ends decoder
