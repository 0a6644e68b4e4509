* read_energy : supply energy of one 16-bit read of ones

* ============================================================================
* read_energy.sp : supply energy of one 16-bit read
* ============================================================================

.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/replica_decoder.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/sessionbuffer.sp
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

* ----------------------------------------------------------------------------
* Inputs launched at CLK fall through kit buffers
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus/read_energy.sp

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xsb VDD 0 clk addr0 addr1 addr2 addr3 we re
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref rep_addr0 rep_addr1 rep_addr2 rep_we rep_re rep_d rep_q sessionbuffer

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
Xload_dout0  dout0  0 0 VBUF VBUF doutb0  sky130_fd_sc_hd__inv_1
Xload_dout1  dout1  0 0 VBUF VBUF doutb1  sky130_fd_sc_hd__inv_1
Xload_dout2  dout2  0 0 VBUF VBUF doutb2  sky130_fd_sc_hd__inv_1
Xload_dout3  dout3  0 0 VBUF VBUF doutb3  sky130_fd_sc_hd__inv_1
Xload_dout4  dout4  0 0 VBUF VBUF doutb4  sky130_fd_sc_hd__inv_1
Xload_dout5  dout5  0 0 VBUF VBUF doutb5  sky130_fd_sc_hd__inv_1
Xload_dout6  dout6  0 0 VBUF VBUF doutb6  sky130_fd_sc_hd__inv_1
Xload_dout7  dout7  0 0 VBUF VBUF doutb7  sky130_fd_sc_hd__inv_1
Xload_dout8  dout8  0 0 VBUF VBUF doutb8  sky130_fd_sc_hd__inv_1
Xload_dout9  dout9  0 0 VBUF VBUF doutb9  sky130_fd_sc_hd__inv_1
Xload_dout10 dout10 0 0 VBUF VBUF doutb10 sky130_fd_sc_hd__inv_1
Xload_dout11 dout11 0 0 VBUF VBUF doutb11 sky130_fd_sc_hd__inv_1
Xload_dout12 dout12 0 0 VBUF VBUF doutb12 sky130_fd_sc_hd__inv_1
Xload_dout13 dout13 0 0 VBUF VBUF doutb13 sky130_fd_sc_hd__inv_1
Xload_dout14 dout14 0 0 VBUF VBUF doutb14 sky130_fd_sc_hd__inv_1
Xload_dout15 dout15 0 0 VBUF VBUF doutb15 sky130_fd_sc_hd__inv_1
Xload_rep_q  rep_q  0 0 VBUF VBUF rep_qb  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Run: row 5 of ones read while DOUT shows row 6 of zeros
* ----------------------------------------------------------------------------
* Each window runs from CLK rise to the next rise, so it holds one whole
* access and its restore, precharge and input flops included, and the
* inputs of the next cycle, launched at its CLK fall. Every DOUT bit and
* output latch switches in the measured reads. The figure is the costliest
* of the six.
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 20p 240n

* after a read, two idle cycles, a write of zeros and a write of ones, then
* between two writes of ones and between a write of ones and one of zeros
meas tran charge_after_read   integ i(vdd) from=45n  to=55n
meas tran charge_after_idle   integ i(vdd) from=85n  to=95n
meas tran charge_after_zeros  integ i(vdd) from=115n to=125n
meas tran charge_after_ones   integ i(vdd) from=145n to=155n
meas tran charge_between_ones integ i(vdd) from=175n to=185n
meas tran charge_before_zeros integ i(vdd) from=215n to=225n
let after_read   = -1e12*charge_after_read*v(vdd)[0]
let after_idle   = -1e12*charge_after_idle*v(vdd)[0]
let after_zeros  = -1e12*charge_after_zeros*v(vdd)[0]
let after_ones   = -1e12*charge_after_ones*v(vdd)[0]
let between_ones = -1e12*charge_between_ones*v(vdd)[0]
let before_zeros = -1e12*charge_before_zeros*v(vdd)[0]
echo "read_after_read_pj = $&after_read"
echo "read_after_idle_pj = $&after_idle"
echo "read_after_write_zeros_pj = $&after_zeros"
echo "read_after_write_ones_pj = $&after_ones"
echo "read_between_writes_ones_pj = $&between_ones"
echo "read_before_write_zeros_pj = $&before_zeros"

let energy = after_read
if after_idle > energy
  let energy = after_idle
end
if after_zeros > energy
  let energy = after_zeros
end
if after_ones > energy
  let energy = after_ones
end
if between_ones > energy
  let energy = between_ones
end
if before_zeros > energy
  let energy = before_zeros
end
echo "read_energy_pj = $&energy"
wrdata waves.txt v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
