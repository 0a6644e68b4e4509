* checkerboard : whole macro, checkerboard and inverse, calibrator on the replica

* ============================================================================
* checkerboard.sp : whole macro writes and reads a checkerboard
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
.include $ROOT/benches/stimulus/checkerboard.sp

* ----------------------------------------------------------------------------
* Calibrator on the replica port
* ----------------------------------------------------------------------------
* The calibrator runs in Icarus through d_cosim on the macro's CLK. Its
* outputs change at CLK fall and reach the replica pins through kit buffers,
* as the bench's own inputs do. Released from reset before the first CLK
* rise, it writes and reads back zeros and then runs its first trial of 32
* cycles, whose reads end in cycle 60.
Vrst_n rst_n 0 PWL(0 0 12n 0 12.1n {vdd})
Acalibrator_in [clk rst_n rep_q] [clk_d rst_n_d rep_q_d] calibrator_in
.model calibrator_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Acalibrator [clk_d rst_n_d rep_q_d]
+ [rep_addr2_d rep_addr1_d rep_addr0_d rep_we_d rep_re_d rep_d_d rep_ce_d cal_done_d code_top_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] calibrator
.model calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calibrator_cosim"] delay=100p
Acalibrator_out [rep_addr2_d rep_addr1_d rep_addr0_d rep_we_d rep_re_d rep_d_d rep_ce_d cal_done_d]
+ [src_rep_addr2 src_rep_addr1 src_rep_addr0 src_rep_we src_rep_re src_rep_d rep_ce cal_done] calibrator_out
.model calibrator_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
Xbuf_rep_addr0 src_rep_addr0 0 0 VBUF VBUF rep_addr0 sky130_fd_sc_hd__buf_2
Xbuf_rep_addr1 src_rep_addr1 0 0 VBUF VBUF rep_addr1 sky130_fd_sc_hd__buf_2
Xbuf_rep_addr2 src_rep_addr2 0 0 VBUF VBUF rep_addr2 sky130_fd_sc_hd__buf_2
Xbuf_rep_we    src_rep_we    0 0 VBUF VBUF rep_we    sky130_fd_sc_hd__buf_2
Xbuf_rep_re    src_rep_re    0 0 VBUF VBUF rep_re    sky130_fd_sc_hd__buf_2
Xbuf_rep_d     src_rep_d     0 0 VBUF VBUF rep_d     sky130_fd_sc_hd__buf_2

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
* Run, 66 cycles
* ----------------------------------------------------------------------------
.control
* With an XSPICE element in the circuit ngspice lowers trtol from 7 to 1 for
* every device, which doubled this deck's time points; the macro keeps the 7
* of every other bench
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rep_q) v(xsb.xarray.xcolumn0.wbl)
+ v(xsb.wwl0) v(xsb.xarray.xcolumn0.xcell0_sn) v(xsb.xarray.xcolumn0.xcell0_x)
+ v(xsb.xarray.xcolumn0.rbl) v(xsb.rwl0) v(xsb.wwl15)
+ v(xsb.xarray.xcolumn0.xcell15_sn) v(xsb.xarray.xcolumn0.xcell15_x)
+ v(xsb.rwl15) v(xsb.xarray.xcolumn15.wbl) v(xsb.xarray.xcolumn15.xcell15_sn)
+ v(xsb.xarray.xcolumn15.xcell15_x) v(xsb.xarray.xcolumn15.rbl) v(xsb.xarray.xcolumn7.wbl)
+ v(xsb.wwl8) v(xsb.xarray.xcolumn7.xcell8_sn) v(xsb.xarray.xcolumn7.xcell8_x)
+ v(xsb.xarray.xcolumn7.rbl) v(xsb.rwl8) v(xsb.xreplica.xcolumn.wbl) v(xsb.rep_wwl0)
+ v(xsb.xreplica.xcolumn.xcell0_sn) v(xsb.xreplica.xcolumn.xcell0_x) v(xsb.xreplica.xcolumn.rbl)
+ v(xsb.rep_rwl0) v(rep_we) v(rep_re) v(rep_d) v(rep_addr0) v(rep_addr1) v(rep_addr2)
* Between the cycles' edges the macro is quiet, so the step may grow to 1 ns.
* A run with it halved and doubled reads the same (make record-step).
tran 100p 680n 0 1n
wrdata waves.txt v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(rep_q)
+ v(xsb.xarray.xcolumn0.wbl) v(xsb.wwl0) v(xsb.xarray.xcolumn0.xcell0_sn)
+ v(xsb.xarray.xcolumn0.xcell0_x) v(xsb.xarray.xcolumn0.rbl) v(xsb.rwl0)
+ v(xsb.wwl15) v(xsb.xarray.xcolumn0.xcell15_sn)
+ v(xsb.xarray.xcolumn0.xcell15_x) v(xsb.rwl15)
+ v(xsb.xarray.xcolumn15.wbl) v(xsb.xarray.xcolumn15.xcell15_sn) v(xsb.xarray.xcolumn15.xcell15_x)
+ v(xsb.xarray.xcolumn15.rbl) v(xsb.xarray.xcolumn7.wbl) v(xsb.wwl8)
+ v(xsb.xarray.xcolumn7.xcell8_sn) v(xsb.xarray.xcolumn7.xcell8_x) v(xsb.xarray.xcolumn7.rbl)
+ v(xsb.rwl8) v(xsb.xreplica.xcolumn.wbl) v(xsb.rep_wwl0) v(xsb.xreplica.xcolumn.xcell0_sn)
+ v(xsb.xreplica.xcolumn.xcell0_x) v(xsb.xreplica.xcolumn.rbl) v(xsb.rep_rwl0)
+ v(rep_we) v(rep_re) v(rep_d) v(rep_addr0) v(rep_addr1) v(rep_addr2)
.endc

.end
