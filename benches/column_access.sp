* column_access : read access and write time, farthest cell

* ============================================================================
* column_access.sp : read access and write time of one column
* ============================================================================

.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU cuts the run time of the large sparse matrix by about a fifth
.options klu

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd  VDD  0 {vdd}
Vbuf VBUF 0 {vdd}

* the chip's reference, seen through its 1 kohm source impedance
Vref vref_source 0 {vdd-0.2}
Rref vref_source vref 1k
Xdecouple_vref vref 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* ----------------------------------------------------------------------------
* One column with its decoder, strobes and data flop
* ----------------------------------------------------------------------------
Xdecoder VDD 0 clk addr0 addr1 addr2 addr3 we re
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ clkd wen_in pre_b sae clk_sae decoder
* the DIN gate inverts, so the column takes the flop's QB
Xflop_din VDD 0 data_clk din0_gated datab data input_flop
Xcolumn VDD 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b wen sae vref data dout0 column

* After the column, so that the column keeps the mismatch draws of the
* decks that have no clock gate, DIN gate or WEN gate
Xdata_clock VDD 0 clkd we 0 0 data_clk clock_gate
Xgate_din VDD 0 din0 we din0_gated din_gate
Xwrite_enable VDD 0 wen_in data_clk clk_sae wen wen_gate
Xload_dout dout0 0 0 VBUF VBUF doutb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* The other fifteen columns, as budgeted loads
* ----------------------------------------------------------------------------
* Each wordline carries 0.45 pF (WWL) or 0.2 pF (RWL) in the array, so the
* rest of the row is lumped here. The strobes see fifteen more columns.
Cload_wwl0  wwl0  0 0.44p
Cload_wwl1  wwl1  0 0.44p
Cload_wwl2  wwl2  0 0.44p
Cload_wwl3  wwl3  0 0.44p
Cload_wwl4  wwl4  0 0.44p
Cload_wwl5  wwl5  0 0.44p
Cload_wwl6  wwl6  0 0.44p
Cload_wwl7  wwl7  0 0.44p
Cload_wwl8  wwl8  0 0.44p
Cload_wwl9  wwl9  0 0.44p
Cload_wwl10 wwl10 0 0.44p
Cload_wwl11 wwl11 0 0.44p
Cload_wwl12 wwl12 0 0.44p
Cload_wwl13 wwl13 0 0.44p
Cload_wwl14 wwl14 0 0.44p
Cload_wwl15 wwl15 0 0.44p
Cload_rwl0  rwl0  0 0.19p
Cload_rwl1  rwl1  0 0.19p
Cload_rwl2  rwl2  0 0.19p
Cload_rwl3  rwl3  0 0.19p
Cload_rwl4  rwl4  0 0.19p
Cload_rwl5  rwl5  0 0.19p
Cload_rwl6  rwl6  0 0.19p
Cload_rwl7  rwl7  0 0.19p
Cload_rwl8  rwl8  0 0.19p
Cload_rwl9  rwl9  0 0.19p
Cload_rwl10 rwl10 0 0.19p
Cload_rwl11 rwl11 0 0.19p
Cload_rwl12 rwl12 0 0.19p
Cload_rwl13 rwl13 0 0.19p
Cload_rwl14 rwl14 0 0.19p
Cload_rwl15 rwl15 0 0.19p
Cload_pre_b pre_b 0 45f
* A drawn column loads SAE with about 4 fF of wire and 6 fF of gates, and
* the edge at that load decides the zero reads at ss_cold
Cload_sae   sae   0 150f
Cload_wen   wen   0 45f
Cload_we    we    0 35f
Cload_data_clk data_clk 0 100f

* ----------------------------------------------------------------------------
* Inputs launched at CLK fall through kit buffers
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus/column_access.sp

* ----------------------------------------------------------------------------
* Run: row 15 written 0, 1, 0 and read after each, then WE and RE both high
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(dout0) v(xcolumn.wbl) v(wwl15) v(xcolumn.xcell15_sn) v(xcolumn.xcell15_x)
+ v(xcolumn.rbl) v(rwl15) v(wwl14) v(xcolumn.xcell14_sn) v(xcolumn.xcell14_x)
+ v(rwl14) v(wwl0) v(xcolumn.xcell0_sn) v(xcolumn.xcell0_x)
+ v(rwl0) v(vref) v(sae)
tran 50p 140n
let half = v(vdd)[0]/2
let top = 0.95*v(vdd)[0]

* read access, one in cycle 3 (rise 45 ns), zero in cycle 5 (rise 65 ns)
meas tran access_one trig v(rwl15) val=$&half rise=1 td=45n targ v(dout0) val=$&half rise=1 td=45n
meas tran access_zero trig v(rwl15) val=$&half rise=1 td=65n targ v(dout0) val=$&half fall=1 td=65n

* level of the stored one where its write pulse ends, before T1's gate
* kicks the storage node; the write time itself is taken from the waves
meas tran one_end find v(xcolumn.xcell15_sn) when v(wwl15)=$&top fall=1 td=35n

* the worse of the two, without a max function in the control language
let read_access = 0.5e9*(access_one + access_zero + abs(access_one - access_zero))
let stored_one = one_end
echo "read_access_ns = $&read_access"
echo "stored_one_v = $&stored_one"
wrdata waves.txt v(vdd) v(dout0) v(xcolumn.wbl) v(wwl15) v(xcolumn.xcell15_sn) v(xcolumn.xcell15_x)
+ v(xcolumn.rbl) v(rwl15) v(wwl14) v(xcolumn.xcell14_sn) v(xcolumn.xcell14_x)
+ v(rwl14) v(wwl0) v(xcolumn.xcell0_sn) v(xcolumn.xcell0_x)
+ v(rwl0) v(vref) v(sae)
.endc

.end
