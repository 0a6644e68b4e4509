* ============================================================================
* replica_decoder.sp : replica port capture, own strobes and eight row drivers
* ============================================================================

.subckt replica_decoder VDD VSS CLK REP_ADDR0 REP_ADDR1 REP_ADDR2 REP_WE REP_RE
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ CLKD WEN PRE_B SAE

* ----------------------------------------------------------------------------
* Clock, only in cycles that use the port
* ----------------------------------------------------------------------------
* The captured WE also enables the clock, so the cycle after a write captures
* REP_WE low and WEN releases WBL for the hold. A captured RE left high is
* harmless, because every read strobe also needs CLKD.
Xclock_gate VDD VSS CLK REP_WE REP_RE WE_Q GATED_CLK clock_gate

* ----------------------------------------------------------------------------
* Input capture on CLK rise
* ----------------------------------------------------------------------------
Xflop_addr0 VDD VSS CLKD REP_ADDR0 A0 A0B input_flop
Xflop_addr1 VDD VSS CLKD REP_ADDR1 A1 A1B input_flop
Xflop_addr2 VDD VSS CLKD REP_ADDR2 A2 A2B input_flop
Xflop_we    VDD VSS CLKD REP_WE WE_Q WE_QB input_flop
Xflop_re    VDD VSS CLKD REP_RE RE_Q RE_QB input_flop

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
* A timing instance of its own, so array traffic never strobes the replica
* and replica reads never fire the array's sense amplifiers.
Xtiming VDD VSS GATED_CLK WE_Q RE_Q CLKD WEN WWLEN RWLEN PRE_B SAE CLK_SAE timing

* ----------------------------------------------------------------------------
* Predecode, A2 selects the group
* ----------------------------------------------------------------------------
Xpredecode_low VDD VSS A0 A0B A1 A1B PL0 PL1 PL2 PL3 predecoder

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
Xrow0 VDD VSS PL0 A2B WWLEN RWLEN WWL0 RWL0 row_driver
Xrow1 VDD VSS PL1 A2B WWLEN RWLEN WWL1 RWL1 row_driver
Xrow2 VDD VSS PL2 A2B WWLEN RWLEN WWL2 RWL2 row_driver
Xrow3 VDD VSS PL3 A2B WWLEN RWLEN WWL3 RWL3 row_driver
Xrow4 VDD VSS PL0 A2  WWLEN RWLEN WWL4 RWL4 row_driver
Xrow5 VDD VSS PL1 A2  WWLEN RWLEN WWL5 RWL5 row_driver
Xrow6 VDD VSS PL2 A2  WWLEN RWLEN WWL6 RWL6 row_driver
Xrow7 VDD VSS PL3 A2  WWLEN RWLEN WWL7 RWL7 row_driver

* ----------------------------------------------------------------------------
* Wires, estimated
* ----------------------------------------------------------------------------
Cwire_pl0 PL0 VSS 8f
Cwire_pl1 PL1 VSS 8f
Cwire_pl2 PL2 VSS 8f
Cwire_pl3 PL3 VSS 8f
Cwire_a2  A2  VSS 8f
Cwire_a2b A2B VSS 8f
Cwire_wwlen WWLEN VSS 8f
Cwire_rwlen RWLEN VSS 8f
Cwire_gated_clk GATED_CLK VSS 5f

.ends replica_decoder
