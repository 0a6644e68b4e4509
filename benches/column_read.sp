* column_read : read access of the drawn column, farthest cell

* ============================================================================
* column_read.sp : read access of the extracted column, row 15
* ============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
* Column under test
* ----------------------------------------------------------------------------
Xcolumn VDD 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b wen sae vref din dout column
Xload_dout dout 0 0 VBUF VBUF doutb sky130_fd_sc_hd__inv_1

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
Cload_sae   sae   0 45f
Cload_wen   wen   0 45f

* ----------------------------------------------------------------------------
* Row 15 and the strobes, through kit buffers
* ----------------------------------------------------------------------------
* Cycles of 10 ns: write 0, read, write 1, read, write 0, read. The first
* read only sets DOUT low, so the second read has a rising DOUT to time.
Vwwl15 src_wwl15 0 PWL(
+ 0 0
+ 1.95n 0
+ 2.05n {vdd}
+ 5.45n {vdd}
+ 5.55n 0
+ 21.95n 0
+ 22.05n {vdd}
+ 25.45n {vdd}
+ 25.55n 0
+ 41.95n 0
+ 42.05n {vdd}
+ 45.45n {vdd}
+ 45.55n 0
+ 58n 0)
Xbuf_wwl15 src_wwl15 0 0 VBUF VBUF wwl15 sky130_fd_sc_hd__buf_16

Vrwl15 src_rwl15 0 PWL(
+ 0 0
+ 11.95n 0
+ 12.05n {vdd}
+ 14.95n {vdd}
+ 15.05n 0
+ 31.95n 0
+ 32.05n {vdd}
+ 34.95n {vdd}
+ 35.05n 0
+ 51.95n 0
+ 52.05n {vdd}
+ 54.95n {vdd}
+ 55.05n 0
+ 58n 0)
Xbuf_rwl15 src_rwl15 0 0 VBUF VBUF rwl15 sky130_fd_sc_hd__buf_16

Vpre_b src_pre_b 0 PWL(
+ 0 0
+ 11.75n 0
+ 11.85n {vdd}
+ 15.45n {vdd}
+ 15.55n 0
+ 31.75n 0
+ 31.85n {vdd}
+ 35.45n {vdd}
+ 35.55n 0
+ 51.75n 0
+ 51.85n {vdd}
+ 55.45n {vdd}
+ 55.55n 0
+ 58n 0)
Xbuf_pre_b src_pre_b 0 0 VBUF VBUF pre_b sky130_fd_sc_hd__buf_4

Vsae src_sae 0 PWL(
+ 0 0
+ 12.95n 0
+ 13.05n {vdd}
+ 15.95n {vdd}
+ 16.05n 0
+ 32.95n 0
+ 33.05n {vdd}
+ 35.95n {vdd}
+ 36.05n 0
+ 52.95n 0
+ 53.05n {vdd}
+ 55.95n {vdd}
+ 56.05n 0
+ 58n 0)
Xbuf_sae src_sae 0 0 VBUF VBUF sae sky130_fd_sc_hd__buf_4

Vwen src_wen 0 PWL(
+ 0 0
+ 1.45n 0
+ 1.55n {vdd}
+ 5.95n {vdd}
+ 6.05n 0
+ 21.45n 0
+ 21.55n {vdd}
+ 25.95n {vdd}
+ 26.05n 0
+ 41.45n 0
+ 41.55n {vdd}
+ 45.95n {vdd}
+ 46.05n 0
+ 58n 0)
Xbuf_wen src_wen 0 0 VBUF VBUF wen sky130_fd_sc_hd__buf_4

Vdin src_din 0 PWL(
+ 0 0
+ 20.45n 0
+ 20.55n {vdd}
+ 40.45n {vdd}
+ 40.55n 0
+ 58n 0)
Xbuf_din src_din 0 0 VBUF VBUF din sky130_fd_sc_hd__buf_2

* rows 0 to 14 held low
Vidle src_idle 0 0
Xidle_wwl0 src_idle 0 0 VBUF VBUF wwl0 sky130_fd_sc_hd__buf_2
Xidle_wwl1 src_idle 0 0 VBUF VBUF wwl1 sky130_fd_sc_hd__buf_2
Xidle_wwl2 src_idle 0 0 VBUF VBUF wwl2 sky130_fd_sc_hd__buf_2
Xidle_wwl3 src_idle 0 0 VBUF VBUF wwl3 sky130_fd_sc_hd__buf_2
Xidle_wwl4 src_idle 0 0 VBUF VBUF wwl4 sky130_fd_sc_hd__buf_2
Xidle_wwl5 src_idle 0 0 VBUF VBUF wwl5 sky130_fd_sc_hd__buf_2
Xidle_wwl6 src_idle 0 0 VBUF VBUF wwl6 sky130_fd_sc_hd__buf_2
Xidle_wwl7 src_idle 0 0 VBUF VBUF wwl7 sky130_fd_sc_hd__buf_2
Xidle_wwl8 src_idle 0 0 VBUF VBUF wwl8 sky130_fd_sc_hd__buf_2
Xidle_wwl9 src_idle 0 0 VBUF VBUF wwl9 sky130_fd_sc_hd__buf_2
Xidle_wwl10 src_idle 0 0 VBUF VBUF wwl10 sky130_fd_sc_hd__buf_2
Xidle_wwl11 src_idle 0 0 VBUF VBUF wwl11 sky130_fd_sc_hd__buf_2
Xidle_wwl12 src_idle 0 0 VBUF VBUF wwl12 sky130_fd_sc_hd__buf_2
Xidle_wwl13 src_idle 0 0 VBUF VBUF wwl13 sky130_fd_sc_hd__buf_2
Xidle_wwl14 src_idle 0 0 VBUF VBUF wwl14 sky130_fd_sc_hd__buf_2
Xidle_rwl0 src_idle 0 0 VBUF VBUF rwl0 sky130_fd_sc_hd__buf_2
Xidle_rwl1 src_idle 0 0 VBUF VBUF rwl1 sky130_fd_sc_hd__buf_2
Xidle_rwl2 src_idle 0 0 VBUF VBUF rwl2 sky130_fd_sc_hd__buf_2
Xidle_rwl3 src_idle 0 0 VBUF VBUF rwl3 sky130_fd_sc_hd__buf_2
Xidle_rwl4 src_idle 0 0 VBUF VBUF rwl4 sky130_fd_sc_hd__buf_2
Xidle_rwl5 src_idle 0 0 VBUF VBUF rwl5 sky130_fd_sc_hd__buf_2
Xidle_rwl6 src_idle 0 0 VBUF VBUF rwl6 sky130_fd_sc_hd__buf_2
Xidle_rwl7 src_idle 0 0 VBUF VBUF rwl7 sky130_fd_sc_hd__buf_2
Xidle_rwl8 src_idle 0 0 VBUF VBUF rwl8 sky130_fd_sc_hd__buf_2
Xidle_rwl9 src_idle 0 0 VBUF VBUF rwl9 sky130_fd_sc_hd__buf_2
Xidle_rwl10 src_idle 0 0 VBUF VBUF rwl10 sky130_fd_sc_hd__buf_2
Xidle_rwl11 src_idle 0 0 VBUF VBUF rwl11 sky130_fd_sc_hd__buf_2
Xidle_rwl12 src_idle 0 0 VBUF VBUF rwl12 sky130_fd_sc_hd__buf_2
Xidle_rwl13 src_idle 0 0 VBUF VBUF rwl13 sky130_fd_sc_hd__buf_2
Xidle_rwl14 src_idle 0 0 VBUF VBUF rwl14 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Run: read access of a one and of a zero from row 15
* ----------------------------------------------------------------------------
.control
save v(vdd) v(rwl15) v(dout)
tran 20p 58n
let half = v(vdd)[0]/2

meas tran access_one trig v(rwl15) val=$&half rise=1 td=30n targ v(dout) val=$&half rise=1 td=30n
meas tran access_zero trig v(rwl15) val=$&half rise=1 td=50n targ v(dout) val=$&half fall=1 td=50n

* the worse of the two, without a max function in the control language
let read_access = 0.5e9*(access_one + access_zero + abs(access_one - access_zero))
let one_ns = 1e9*access_one
let zero_ns = 1e9*access_zero
echo "read_access_ns = $&read_access"
echo "read_one_ns = $&one_ns"
echo "read_zero_ns = $&zero_ns"
.endc

.end
