* sense_offset : sense amplifier input offset by bisection on RBL

* ============================================================================
* sense_offset.sp : input offset of one sense amplifier
* ============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param delta=0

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
* Read bitline, the column's cells and wire
* ----------------------------------------------------------------------------
* Every wordline and WBL is low, as in a read of another column's row.
Xcell0  0 0 0 RBL0  0 bitcell
Xcell1  0 0 0 RBL1  0 bitcell
Xcell2  0 0 0 RBL2  0 bitcell
Xcell3  0 0 0 RBL3  0 bitcell
Xcell4  0 0 0 RBL4  0 bitcell
Xcell5  0 0 0 RBL5  0 bitcell
Xcell6  0 0 0 RBL6  0 bitcell
Xcell7  0 0 0 RBL7  0 bitcell
Xcell8  0 0 0 RBL8  0 bitcell
Xcell9  0 0 0 RBL9  0 bitcell
Xcell10 0 0 0 RBL10 0 bitcell
Xcell11 0 0 0 RBL11 0 bitcell
Xcell12 0 0 0 RBL12 0 bitcell
Xcell13 0 0 0 RBL13 0 bitcell
Xcell14 0 0 0 RBL14 0 bitcell
Xcell15 0 0 0 RBL15 0 bitcell
Rrbl1  RBL0  RBL1  4
Rrbl2  RBL1  RBL2  4
Rrbl3  RBL2  RBL3  4
Rrbl4  RBL3  RBL4  4
Rrbl5  RBL4  RBL5  4
Rrbl6  RBL5  RBL6  4
Rrbl7  RBL6  RBL7  4
Rrbl8  RBL7  RBL8  4
Rrbl9  RBL8  RBL9  4
Rrbl10 RBL9  RBL10 4
Rrbl11 RBL10 RBL11 4
Rrbl12 RBL11 RBL12 4
Rrbl13 RBL12 RBL13 4
Rrbl14 RBL13 RBL14 4
Rrbl15 RBL14 RBL15 4
Crbl0  RBL0  0 1.5f
Crbl1  RBL1  0 1.5f
Crbl2  RBL2  0 1.5f
Crbl3  RBL3  0 1.5f
Crbl4  RBL4  0 1.5f
Crbl5  RBL5  0 1.5f
Crbl6  RBL6  0 1.5f
Crbl7  RBL7  0 1.5f
Crbl8  RBL8  0 1.5f
Crbl9  RBL9  0 1.5f
Crbl10 RBL10 0 1.5f
Crbl11 RBL11 0 1.5f
Crbl12 RBL12 0 1.5f
Crbl13 RBL13 0 1.5f
Crbl14 RBL14 0 1.5f
Crbl15 RBL15 0 1.5f
Crbl_end RBL0 0 4f

* The column's own precharge sets RBL to VREF plus delta and then lets it
* float, so the input pair's kickback acts on the real RBL load.
Vlevel level 0 {vdd-0.2+delta}
Xprecharge level PRE_B RBL15 precharge

* ----------------------------------------------------------------------------
* Sense amplifier and its output load
* ----------------------------------------------------------------------------
Xsense VDD 0 SAE RBL0 vref DOUT sense_amp
Xload_dout DOUT 0 0 VBUF VBUF doutb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Strobes from kit buffers
* ----------------------------------------------------------------------------
* The loads stand for the other fifteen columns on each strobe.
Vsrc_pre_b src_pre_b 0 PWL(0 0 0.95n 0 1.05n {vdd})
Xbuf_pre_b src_pre_b 0 0 VBUF VBUF PRE_B sky130_fd_sc_hd__buf_4
Cload_pre_b PRE_B 0 45f
Vsrc_sae src_sae 0 PWL(0 0 1.65n 0 1.75n {vdd})
Xbuf_sae src_sae 0 0 VBUF VBUF SAE sky130_fd_sc_hd__buf_4
Cload_sae SAE 0 45f

* ----------------------------------------------------------------------------
* Run: bisection of delta, one transient a trial
* ----------------------------------------------------------------------------
.control
save v(vdd) v(rbl0) v(vref) v(sae) v(dout)

* Each trial is a new plot, so the search keeps its state in variables.
set low = -0.1
set high = 0.1
set bracket = 0

* both ends of the range must decide, one below VREF and zero above it
alterparam delta = -0.1
reset
tran 5p 3n
let level = v(vdd)[0]/2
set half = $&level
let decision = v(dout)[length(v(dout))-1]
if decision > $half
  set bracket = 1
end
alterparam delta = 0.1
reset
tran 5p 3n
let decision = v(dout)[length(v(dout))-1]
if decision < $half
  let count = $bracket + 1
  set bracket = $&count
end

let trial = 0
set trial = 0
while $trial < 12
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam delta = $middle
  reset
  tran 5p 3n
  let decision = v(dout)[length(v(dout))-1]
  if decision > $half
    set low = $middle
  else
    set high = $middle
  end
  let count = $trial + 1
  set trial = $&count
end

* the figure is RBL minus VREF where SAE rises, at the flip
let middle = ($low + $high)/2
set middle = $&middle
alterparam delta = $middle
reset
tran 5p 3n
meas tran rbl_strobe find v(rbl0) when v(sae)=$half rise=1
meas tran vref_strobe find v(vref) when v(sae)=$half rise=1
let offset = 1e3*(rbl_strobe - vref_strobe)
if $bracket = 2
  echo "offset_mv = $&offset"
else
  echo "sense_offset: the range of 100 mV either side does not bracket the flip"
end
.endc

.end
