* ============================================================================
* replica.sp : replica column, rows 8 to 15 held off as dummies
* ============================================================================

.subckt replica VDD VSS CLKD WEN PRE_B SAE VREF
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ REP_D REP_Q

* ----------------------------------------------------------------------------
* Data capture on CLK rise
* ----------------------------------------------------------------------------
Xflop_d VDD VSS CLKD REP_D D DB input_flop

* ----------------------------------------------------------------------------
* Column, dummy rows with both wordlines at VSS
* ----------------------------------------------------------------------------
Xcolumn VDD VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 VSS VSS VSS VSS VSS VSS VSS VSS
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 VSS VSS VSS VSS VSS VSS VSS VSS
+ PRE_B WEN SAE VREF D REP_Q column

* ----------------------------------------------------------------------------
* Strobe wires, estimated
* ----------------------------------------------------------------------------
Cwire_pre_b PRE_B VSS 5f
Cwire_sae   SAE   VSS 5f
Cwire_wen   WEN   VSS 5f
Cwire_clkd  CLKD  VSS 10f

.ends replica
