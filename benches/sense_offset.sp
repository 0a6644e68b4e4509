* sense_offset : sense amplifier input offset by bisection on VREF

* ============================================================================
* sense_offset.sp : input offset of one sense amplifier, drawn RBL
* ============================================================================

.include $ROOT/spice/column.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param delta=0

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd  VDD  0 {vdd}
Vbuf VBUF 0 {vdd}

* The reference is moved around the precharged RBL, so the flip is found at
* the level of RBL when a stored zero is read.
Vref vref_source 0 {vdd+delta}
Rref vref_source vref 1k
Xdecouple_vref vref 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* ----------------------------------------------------------------------------
* One column, every row idle
* ----------------------------------------------------------------------------
* The column is the drawn one where the configuration extracts it, so RBL
* carries its own cells, wire and coupling.
Xcolumn VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_B 0 SAE vref 0 DOUT column
Xload_dout DOUT 0 0 VBUF VBUF doutb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Strobes from kit buffers
* ----------------------------------------------------------------------------
* The loads stand for the other fifteen drawn columns. SAE rises in about
* 0.36 ns at ss_cold, near the macro's 0.33 ns, because the decision depends
* on that edge: with 0.66 ns a quarter of the ss_cold samples misread.
Vsrc_pre_b src_pre_b 0 PWL(0 0 0.95n 0 1.05n {vdd})
Xbuf_pre_b src_pre_b 0 0 VBUF VBUF PRE_B sky130_fd_sc_hd__buf_4
Cload_pre_b PRE_B 0 45f
Vsrc_sae src_sae 0 PWL(0 0 1.65n 0 1.75n {vdd})
Xbuf_sae src_sae 0 0 VBUF VBUF SAE sky130_fd_sc_hd__buf_12
Cload_sae SAE 0 150f

* ----------------------------------------------------------------------------
* Run: bisection of delta, one transient a trial
* ----------------------------------------------------------------------------
.control
set rbl = xcolumn.rbl
save v(vdd) v($rbl) v(vref) v(sae) v(dout)

* Each trial is a new plot, so the search keeps its state in variables.
set low = -0.15
set high = 0.05
set bracket = 0

* both ends of the range must decide, one above RBL and zero below it
alterparam delta = $low
reset
tran 5p 3n
let level = v(vdd)[0]/2
set half = $&level
let level = v(vdd)[0]/10
set tenth = $&level
let level = v(vdd)[0]*0.9
set ninetieth = $&level
let decision = v(dout)[length(v(dout))-1]
if decision < $half
  set bracket = 1
end
alterparam delta = $high
reset
tran 5p 3n
let decision = v(dout)[length(v(dout))-1]
if decision > $half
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
  if decision < $half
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
meas tran rbl_strobe find v($rbl) when v(sae)=$half rise=1
meas tran vref_strobe find v(vref) when v(sae)=$half rise=1
meas tran sae_rise trig v(sae) val=$tenth rise=1 targ v(sae) val=$ninetieth rise=1
let offset = 1e3*(rbl_strobe - vref_strobe)
let edge = 1e12*sae_rise
if $bracket = 2
  echo "offset_mv = $&offset"
  echo "sae_rise_ps = $&edge"
else
  echo "sense_offset: the range from 150 mV below to 50 mV above VDD does not bracket the flip"
end
.endc

.end
