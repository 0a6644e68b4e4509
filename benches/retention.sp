* retention : worst retention of a stored one, hold searched to 1%

* ============================================================================
* retention.sp : hold search on one column, read through the sense path
* ============================================================================

.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The default gmin (1e-12 S), abstol (1 pA) and chgtol (10 fC) would set
* retention instead of the devices. The row is taken at ff_hot, where a hold
* of 256 us still reads, so the storage node leaks a few picoamperes (4 fC
* over the hold). gmin and abstol sit 40 to 1000 times below that, and
* chgtol 40 times below the charge stored.
.options gmin=1e-15 abstol=1e-13 chgtol=1e-16 klu

* hold with CLK low, precharge on and WWL, RWL, WBL at 0 V
.param hold=0.25u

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
+ clkd wen pre_b sae decoder
Xflop_din VDD 0 clkd din0 data datab input_flop
Xcolumn VDD 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b wen sae vref data dout0 column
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
Cload_sae   sae   0 45f
Cload_wen   wen   0 45f
Cload_clkd  clkd  0 40f

* ----------------------------------------------------------------------------
* Inputs launched at CLK fall through kit buffers
* ----------------------------------------------------------------------------
* Ones go into rows 0 to 15 in cycles 0 to 15, an idle cycle drops WBL, the
* clock stops for the hold, and rows 0 to 15 are read in cycles 17 to 32.
* Every cell waits exactly hold + 165 ns from its WWL fall to its RWL rise.
.include $ROOT/benches/stimulus/retention.sp

* ----------------------------------------------------------------------------
* Search on the logarithm of the hold
* ----------------------------------------------------------------------------
* Pass or fail comes from DOUT alone. The read slack (SAE rise minus the time
* RBL falls through VREF, worst of the 16 reads) only places the next trial
* inside the bracket, by regula falsi on the logarithm of the hold with the
* Illinois halving, and the midpoint is used whenever the slacks disagree
* with DOUT. A trial costs 330 ns of active column, so the search starts
* near the nominal retention (about 0.45 ms) and widens the bracket by 1.25
* at a time.
*
* Sign-off runs two trials, because the 1% search takes about forty CPU
* minutes a sample. The figure is then the longest hold that passed, a lower
* bound of the worst cell's retention. make record-retention runs the whole
* search to 1%.
.control
save v(vdd) v(dout0) v(sae) v(vref) v(xcolumn.rbl0)
set holdv = 400e-6
set lo = 0
set hi = 0
set margin_lo = 0
set margin_hi = 0
set side = 0
set trial = 0
while $trial < 2
  alterparam hold = $holdv
  reset

  * the step may grow with the hold because the column is quiet then
  let stop = 350e-9 + $holdv
  let tmax = $holdv/200
  if tmax < 0.1e-9
    let tmax = 0.1e-9
  end
  tran 100p $&stop 0 $&tmax

  * each read: DOUT late in the cycle, slack of RBL against SAE
  let half = v(vdd)[0]/2
  let failures = 0
  let margin = 1
  let row = 0
  while row < 16
    let rise = (15 + (17 + row)*10)*1e-9 + $holdv
    let late = rise + 9e-9
    meas tran level find v(dout0) at=$&late
    meas tran strobe when v(sae)=$&half rise=1 td=$&rise
    meas tran reference find v(vref) at=$&strobe
    * a bitline that never reaches VREF leaves the preset, 20 ns late
    let crossing = rise + 20e-9
    meas tran crossing when v(xcolumn.rbl0)=$&reference fall=1 td=$&rise
    if level < half
      let failures = failures + 1
    end
    if strobe - crossing < margin
      let margin = strobe - crossing
    end
    let row = row + 1
  end
  let failed = failures
  echo trial $trial hold $holdv failed_reads $&failed slack $&margin

  * bracket
  if failures = 0
    set lo = $holdv
    set margin_lo = "$&margin"
    let moved = 1
  else
    set hi = $holdv
    set margin_hi = "$&margin"
    let moved = -1
  end

  * next hold
  if $hi = 0
    let next = 1.25*$holdv
  else
    if $lo = 0
      let next = $holdv/1.25
    else
      let log_lo = ln($lo)
      let log_hi = ln($hi)
      let next = exp((log_lo + log_hi)/2)
      let weight_lo = $margin_lo
      let weight_hi = $margin_hi
      * Illinois: halve the weight of the end that stayed twice
      if moved = $side
        if moved > 0
          let weight_hi = weight_hi/2
          set margin_hi = "$&weight_hi"
        else
          let weight_lo = weight_lo/2
          set margin_lo = "$&weight_lo"
        end
      end
      if weight_lo > 0
        if weight_hi < 0
          let fraction = weight_lo/(weight_lo - weight_hi)
          if fraction < 0.1
            let fraction = 0.1
          end
          if fraction > 0.9
            let fraction = 0.9
          end
          let next = exp(log_lo + fraction*(log_hi - log_lo))
        end
      end
    end
  end
  let last_side = moved
  set side = "$&last_side"
  set holdv = "$&next"

  * done once the bracket is within 1%
  let settled = 0
  if $hi > 0
    if $lo > 0
      if $hi - $lo < 0.01*$lo
        let settled = 1
      end
    end
    if $hi < 10e-9
      let settled = 1
    end
  end
  if $lo > 1
    let settled = 1
  end
  if settled > 0
    break
  end
  let count = $trial + 1
  set trial = "$&count"
  destroy all
end

* every cell waits hold + 165 ns from its WWL fall to its RWL rise
let retention = ($lo + 165e-9)*1e6
echo "worst_retention_us = $&retention"
echo bracket of the last trials: passed $lo failed $hi
.endc

.end
