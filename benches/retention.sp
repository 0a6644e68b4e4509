* retention : worst-cell retention of a stored one, bracketed to 1%

* ============================================================================
* retention.sp : retention search on one column, read through the sense path
* ============================================================================

.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* Every trial starts from a supply ramp with uic, so no operating point is
* solved. With the corner's gmin the operating point at -40 C needs source
* stepping for minutes, while the ramp costs 2 ns of transient.
Vdd  VDD  0 PWL(0 0 2n {vdd})
Vbuf VBUF 0 PWL(0 0 2n {vdd})

* the chip's reference, seen through its 1 kohm source impedance
Vref vref_source 0 PWL(0 0 2n {vdd-0.2})
Rref vref_source vref 1k
Xdecouple_vref vref 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* circuit temperature and supply, read by the control section
Bcorner_temp corner_temp 0 V = temper
.csparam supply = {vdd}

* A first hold of 0 lets the search start from the corner's own estimate.
* tolerance_scale scales gmin, abstol and chgtol together, for the record
* that shows them not to set the figure.
.param first_hold = 0 tolerance_scale = 1
.csparam search_first_hold = {first_hold}
.csparam search_tolerance_scale = {tolerance_scale}

* 1 where the column is the extracted layout, whose storage nodes have flat
* names, and 0 for its schematic
.param extracted = 1
.csparam column_extracted = {extracted}

.options klu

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
* Trial stimulus
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus/retention.sp

* Each ideal input source also feeds 1 Mohm to -1 V. Where a source's branch
* current passes through zero, ngspice's convergence test falls back to
* abstol (4e-20 A at -40 C), and a trial at sf_cold aborted there. The load
* sits on the ideal source, so no input of the macro moves.
Vbias_sources bias_sources 0 -1
Rbias_clk   src_clk   bias_sources 1meg
Rbias_addr0 src_addr0 bias_sources 1meg
Rbias_addr1 src_addr1 bias_sources 1meg
Rbias_addr2 src_addr2 bias_sources 1meg
Rbias_addr3 src_addr3 bias_sources 1meg
Rbias_we    src_we    bias_sources 1meg
Rbias_re    src_re    bias_sources 1meg
Rbias_din0  src_din0  bias_sources 1meg
Rbias_vref  vref_source bias_sources 1meg

* Approach to each round. ngspice takes 1e-11 of the largest step as its
* smallest and merges input edges closer than 5e-5 of it, so after a hold of
* seconds the first edges of a round cut the step in one go, and at -40 C
* that cut went below the smallest step and aborted the transient. This
* source changes nothing but sets breakpoints at a tenth, a hundredth and so
* on of the hold before each round, and after each breakpoint ngspice starts
* again at a tenth of the gap to it, so the step comes down in decades.
Vapproach approach 0 PWL(
+ 0 0 {178n+hold1-(hold1-0)*1e-1} 0 {178n+hold1-(hold1-0)*1e-2} 0
+ {178n+hold1-(hold1-0)*1e-3} 0 {178n+hold1-(hold1-0)*1e-4} 0 {178n+hold1-(hold1-0)*1e-5} 0
+ {178n+hold1-(hold1-0)*1e-6} 0 {178n+hold2-(hold2-hold1)*1e-1} 0 {178n+hold2-(hold2-hold1)*1e-2} 0
+ {178n+hold2-(hold2-hold1)*1e-3} 0 {178n+hold2-(hold2-hold1)*1e-4} 0 {178n+hold2-(hold2-hold1)*1e-5} 0
+ {178n+hold2-(hold2-hold1)*1e-6} 0 {178n+hold3-(hold3-hold2)*1e-1} 0 {178n+hold3-(hold3-hold2)*1e-2} 0
+ {178n+hold3-(hold3-hold2)*1e-3} 0 {178n+hold3-(hold3-hold2)*1e-4} 0 {178n+hold3-(hold3-hold2)*1e-5} 0
+ {178n+hold3-(hold3-hold2)*1e-6} 0 {178n+hold4-(hold4-hold3)*1e-1} 0 {178n+hold4-(hold4-hold3)*1e-2} 0
+ {178n+hold4-(hold4-hold3)*1e-3} 0 {178n+hold4-(hold4-hold3)*1e-4} 0 {178n+hold4-(hold4-hold3)*1e-5} 0
+ {178n+hold4-(hold4-hold3)*1e-6} 0
+ )

.control
* ============================================================================
* Search
* ============================================================================
* A trial writes ones into the 16 rows and reads them in up to four rounds,
* each after its own hold. A round passes when all 16 rows read one from
* DOUT, and fails at the first zero, where the transient stops. The first
* trial also probes: it reads one row after holds a factor of 2 to 5 apart,
* then all rows at the corner's guess, and records every storage node.
* Unless it finds both a full pass and a fail, the fail level of the storage
* node and the decay of each row give the next trial its holds. After that the margin VREF - RBL at
* SAE, which falls almost linearly with the hold, places the holds of the
* next trial: its rounds step by 0.95% from just below the predicted fail of
* the weakest row, and that row is written and read first. The search ends
* when a failing round lies within 1% of a passing one.

* inner nets of the column that the search reads
set rbl = xcolumn.rbl
if column_extracted = 1
  set sn_nodes = ( xcolumn.xcell0_sn xcolumn.xcell1_sn xcolumn.xcell2_sn xcolumn.xcell3_sn xcolumn.xcell4_sn xcolumn.xcell5_sn xcolumn.xcell6_sn xcolumn.xcell7_sn xcolumn.xcell8_sn xcolumn.xcell9_sn xcolumn.xcell10_sn xcolumn.xcell11_sn xcolumn.xcell12_sn xcolumn.xcell13_sn xcolumn.xcell14_sn xcolumn.xcell15_sn )
else
  set sn_nodes = ( xcolumn.xcell0.sn xcolumn.xcell1.sn xcolumn.xcell2.sn xcolumn.xcell3.sn xcolumn.xcell4.sn xcolumn.xcell5.sn xcolumn.xcell6.sn xcolumn.xcell7.sn xcolumn.xcell8.sn xcolumn.xcell9.sn xcolumn.xcell10.sn xcolumn.xcell11.sn xcolumn.xcell12.sn xcolumn.xcell13.sn xcolumn.xcell14.sn xcolumn.xcell15.sn )
end

* schedule
let rows       = schedule_rows
let rounds     = schedule_rounds
let period     = schedule_period
let first_read = schedule_first_read
let offset     = schedule_offset
let half       = supply/2

* search constants
let rung       = 1.0095
let max_trials = 6
let probe_rungs = vector(4)
let probe_rungs[0] = 0.02
let probe_rungs[1] = 0.1
let probe_rungs[2] = 0.5
let probe_rungs[3] = 1.0
let probe_slots = vector(4)
let probe_slots[0] = 1
let probe_slots[1] = 1
let probe_slots[2] = 1
let probe_slots[3] = schedule_rows
let first_rungs = vector(4)
let first_rungs[0] = 0.90
let first_rungs[1] = 0.95
let first_rungs[2] = 1.0
let first_rungs[3] = 1.05

* rounds of a trial that widens, as fractions of the longest pass or the
* shortest fail: a fail that some rows passed lies just below that hold, and
* one at the first read steps down by a decade
let up_rungs = vector(4)
let up_rungs[0] = 1.04
let up_rungs[1] = 1.08
let up_rungs[2] = 1.13
let up_rungs[3] = 1.19
let near_rungs = vector(4)
let near_rungs[0] = 0.90
let near_rungs[1] = 0.94
let near_rungs[2] = 0.97
let near_rungs[3] = 0.99
let far_rungs = vector(4)
let far_rungs[0] = 0.1
let far_rungs[1] = 0.18
let far_rungs[2] = 0.32
let far_rungs[3] = 0.56
* margin at which a read is first taken to fail, until a fail is seen
let default_threshold = -0.03

* state, declared before the first analysis so that it outlives each trial
let celsius = 0
let inverse = 0
let lnleak = 0
let floor_current = 0
let charge_tolerance = 0
let guess = 0
let corner_guess = 0
let probing = 1
let seeded = 0
let full_pass = 0
let reads = 0
let from_probe = 0
let probe_reads = 0
let probe_level = vector(4)*0
let probe_swing = vector(4)*0
let probe_pass = vector(4)*0
let needed = 0
let fail_level = 0
let clock_rise = 0
let node_level = 0
let early = 0
let early_level = 0
let late = 0
let late_level = 0
let rate = 0
let p = 0
let f = 0
let trials = 0
let settled = 0
let tried = 0
let round_hold = vector(24)*0
let round_result = vector(24)*0
let round_passes = vector(24)*0
let fail_passes = 0
let seen_fail = 0
let pass_margin = 1
let fail_margin = -1
let order = vector(16)
let last_hold = vector(16)*0
let last_margin = vector(16)*0
let prior_hold = vector(16)*0
let prior_margin = vector(16)*0
let row_reads = vector(16)*0
let predicted = vector(16)*0
let taken = vector(16)*0
let holds = vector(4)*0
let slots = vector(4)*0
let pass_hold = 0
let fail_hold = 0
let threshold = 0
let slope_sum = 0
let slope_count = 0
let mean_slope = 0
let slope = 0
let best = 0
let best_row = 0
let target = 0
let start = 0
let used = 0
let tmax = 0
let tstop = 0
let tend = 0
let sae_count = 0
let reached = 0
let round_reads = 0
let round_fails = 0
let read_margin = 0
let read_level = 0
let read_time = 0
let expected = 0
let crossing = 0
let vref_at = 0
let rbl_at = 0
let level = 0
let j = 0
let k = 0
let n = 0
let row = 0
let value = 0
let above = 0

* ----------------------------------------------------------------------------
* Corner: leakage floor, tolerances and first guess
* ----------------------------------------------------------------------------
tran 1p 2p 0 1p uic
let celsius = v(corner_temp)[0]
destroy all

* T1 alone with 1 V across it leaks at least 1.2e-17 A at -40 C, 1.4e-14 A
* at 27 C and 2.7e-12 A at 100 C over the five process corners, and about a
* third of that at the end of a hold. ln(leakage) is interpolated in 1/T.
let inverse = 1/(celsius + 273.15)
if inverse > 1/300.15
  let lnleak = ln(1.4e-14) + (ln(1.2e-17) - ln(1.4e-14))*(inverse - 1/300.15)/(1/233.15 - 1/300.15)
else
  let lnleak = ln(2.7e-12) + (ln(1.4e-14) - ln(2.7e-12))*(inverse - 1/373.15)/(1/300.15 - 1/373.15)
end
let floor_current = exp(lnleak)/3/100*search_tolerance_scale

* the worst of 16 cells of the extracted column keeps a one about 0.57 ms at
* ff_hot; the search starts there and scales it with the leakage
let guess = 0.57e-3*exp(ln(2.7e-12) - lnleak)
if search_first_hold > 0
  let guess = search_first_hold
end

* ngspice's truncation test takes reltol*chgtol as its floor of charge, so
* that floor is set to the charge the floor current moves over the first
* guess, 100 times below the charge a cell loses before it fails.
let charge_tolerance = floor_current*guess/1e-3
let corner_guess = guess
echo corner $&celsius C: gmin $&floor_current S, abstol $&floor_current A, chgtol $&charge_tolerance C

* ----------------------------------------------------------------------------
* Trials
* ----------------------------------------------------------------------------
while settled = 0
  if trials = max_trials
    break
  end

  * threshold margin, kept between the failing and the passing reads
  let threshold = default_threshold
  if seen_fail = 1
    if fail_margin < pass_margin
      if default_threshold <= fail_margin
        let threshold = (fail_margin + pass_margin)/2
      end
      if default_threshold >= pass_margin
        let threshold = (fail_margin + pass_margin)/2
      end
    else
      let threshold = fail_margin
    end
  end

  * fail hold predicted for each row, on its own slope or the mean one,
  * except where the probe has just predicted it from the storage nodes
  let seeded = 0
  if probing = 0
    if from_probe = 1
      let seeded = 1
    end
  end
  let from_probe = 0
  let slope_sum = 0
  let slope_count = 0
  let row = 0
  while row < rows
    if row_reads[row] > 1 and prior_hold[row] > 0 and last_hold[row] <> prior_hold[row]
      let slope = (last_margin[row] - prior_margin[row])/(last_hold[row] - prior_hold[row])
      if slope < 0
        let slope_sum = slope_sum + slope
        let slope_count = slope_count + 1
      end
    end
    let row = row + 1
  end
  let mean_slope = 0
  if slope_count > 0
    let mean_slope = slope_sum/slope_count
  end
  let row = 0
  while row < rows
    if seeded = 0
      let predicted[row] = 1e30
    end
    if row_reads[row] > 0 and seeded = 0
      if mean_slope < 0
        let slope = mean_slope
        if row_reads[row] > 1 and prior_hold[row] > 0 and last_hold[row] <> prior_hold[row]
          let value = (last_margin[row] - prior_margin[row])/(last_hold[row] - prior_hold[row])
          if value < 0
            let slope = value
          end
        end
        let predicted[row] = last_hold[row] + (threshold - last_margin[row])/slope
      end
    end
    let row = row + 1
  end

  * bracket so far
  let pass_hold = 0
  let fail_hold = 0
  let n = 0
  while n < tried
    if round_result[n] < 0
      if fail_hold = 0
        let fail_hold = round_hold[n]
        let fail_passes = round_passes[n]
      end
      if round_hold[n] < fail_hold
        let fail_hold = round_hold[n]
        let fail_passes = round_passes[n]
      end
    end
    let n = n + 1
  end

  * write order, weakest predicted row first
  let taken = vector(16)*0
  let k = 0
  while k < rows
    let best = 2e30
    let best_row = 0
    let row = 0
    while row < rows
      if taken[row] = 0
        if predicted[row] < best
          let best = predicted[row]
          let best_row = row
        end
      end
      let row = row + 1
    end
    let order[k] = best_row
    let taken[best_row] = 1
    let k = k + 1
  end
  let target = predicted[order[0]]

  * holds of the rounds
  let slots = vector(4)*0 + rows
  if probing = 1
    let holds = guess*probe_rungs
    let slots = probe_slots
  end
  if seeded = 1
    let holds = guess*first_rungs
  end
  if probing + seeded = 0
    let n = 0
    while n < tried
      if round_result[n] > 0
        if fail_hold = 0
          if round_hold[n] > pass_hold
            let pass_hold = round_hold[n]
          end
        else
          if round_hold[n] < fail_hold
            if round_hold[n] > pass_hold
              let pass_hold = round_hold[n]
            end
          end
        end
      end
      let n = n + 1
    end
    * a prediction far outside what is known is not trusted
    if pass_hold > 0
      if fail_hold = 0
        if target > 3*pass_hold
          let target = 1e30
        end
      end
    else
      if target < 0.3*fail_hold
        let target = 1e30
      end
    end
    if target > 1e29
      * no slope yet: widen away from what is known
      if pass_hold > 0
        let holds = pass_hold*up_rungs
      else
        let holds = fail_hold*far_rungs
        if fail_passes > 0
          let holds = fail_hold*near_rungs
        end
      end
      if holds[0] <= 0
        echo trial $&trials has neither a pass nor a fail to start from
        break
      end
    else
      let start = target/sqrt(rung)
      if pass_hold > 0
        if start < pass_hold*1.0005
          let start = pass_hold*1.0005
        end
      end
      if fail_hold > 0
        if start > fail_hold/rung
          let start = fail_hold/rung
        end
      end
      * without a fail the threshold is a guess, so the rounds step twice
      * as far
      let value = rung
      if fail_hold = 0
        let value = rung*rung
        let start = target/rung
      end
      let holds[0] = start
      let holds[1] = start*value
      let holds[2] = start*value^2
      let holds[3] = start*value^3
    end
    * A bracket within 5.1% is split into equal ratios below 1%, so that
    * this trial ends the search whatever the prediction. A full round that
    * passes costs 16 reads and a failing one few, so no more are taken.
    if pass_hold > 0 and fail_hold > 0
      let value = fail_hold/pass_hold
      if value <= 1.051
        let n = ceil(ln(value)/ln(1.0099))
        let holds = fail_hold*(1 + 0.01*vector(4))
        let k = 1
        while k < n
          let holds[k - 1] = pass_hold*value^(k/n)
          let k = k + 1
        end
      end
    end
  end

  * ngspice passes numbers on at six digits, so each hold is rounded here
  let j = 0
  while j < rounds
    let value = holds[j]
    set text = "$&value"
    let holds[j] = $text
    let j = j + 1
  end

  * rounds past a known fail are left out
  let used = rounds
  if fail_hold > 0
    let j = rounds - 1
    while j > 0
      if holds[j] >= fail_hold
        let used = j
      end
      let j = j - 1
    end
  end

  * set up the trial
  let k = 0
  while k < rows
    let value = order[k]
    alterparam row$&k = $&value
    let k = k + 1
  end
  let j = 0
  while j < rounds
    let n = j + 1
    let value = holds[j]
    alterparam hold$&n = $&value
    let value = slots[j]
    alterparam slots$&n = $&value
    let j = j + 1
  end

  * the step grows with the hold, and the reads are paced by the stimulus
  let tmax = holds[0]/200
  if probing = 1
    let tmax = holds[2]/200
  end
  * ngspice's smallest step is 1e-11 of the largest, and with 50 ms a
  * trial at -40 C aborted near the end of a round below it
  if tmax > 5e-3
    let tmax = 5e-3
  end

  reset
  option gmin=$&floor_current abstol=$&floor_current chgtol=$&charge_tolerance
  save v(sae) v(vref) v(dout0) v($rbl)
  if probing = 1
    save v(clk)
    let row = 0
    while row < rows
      let n = row + 1
      set node = $sn_nodes[$&n]
      save v($node)
      let row = row + 1
    end
  end

  let tstop = holds[used - 1]*1.00001 + first_read + rows*period
  stop when time > 2e-7 when v(dout0) < $&half
  tran 100p $&tstop 0 $&tmax uic
  delete all

  * a transient that did not run leaves tend below zero and ends the search
  let tend = -1
  let tend = time[length(time) - 1]
  if tend < 0
    echo trial $&trials did not simulate
    break
  end

  * a fail stops the transient: finish that read
  if tend < tstop - period
    stop when v(sae) < $&half
    resume
    delete all
  end

  * reads, counted by the rises of SAE after the priming read
  let sae_count = 1
  let reached = 1
  let j = 0
  while j < used
    let round_reads = 0
    let round_fails = 0
    let k = 0
    while k < slots[j]
      let sae_count = sae_count + 1
      let crossing = -1
      let level = -1
      let vref_at = -1
      let rbl_at = -1
      meas tran crossing when v(sae)=$&half rise=$&sae_count
      if crossing < 0
        let reached = 0
        break
      end
      meas tran level find v(dout0) when v(sae)=$&half fall=$&sae_count
      meas tran vref_at find v(vref) when v(sae)=$&half rise=$&sae_count
      meas tran rbl_at find v($rbl) when v(sae)=$&half rise=$&sae_count
      * meas gives times to seven digits, so a read is only checked to
      * fall within its own round
      let expected = holds[j] + first_read + rows*period
      if crossing < holds[j]*(1 - 1e-6)
        echo read $&sae_count of trial $&trials comes before its round
        let reached = 0
        break
      end
      if crossing > expected*(1 + 1e-6)
        echo read $&sae_count of trial $&trials comes after its round
        let reached = 0
        break
      end
      if level < 0
        let level = v(dout0)[length(time) - 1]
      end
      let row = order[k]
      let read_margin = vref_at - rbl_at
      if probing = 1 and k = 0
        * storage node of the first row at the CLK rise, before RWL lifts it
        let clock_rise = sae_count + 16
        let node_level = -1
        set node = $sn_nodes[1]
        meas tran node_level find v($node) when v(clk)=$&half rise=$&clock_rise
        let probe_level[probe_reads] = node_level
        let probe_swing[probe_reads] = supply - rbl_at
        let probe_pass[probe_reads] = 0
        if level > half
          let probe_pass[probe_reads] = 1
        end
        let probe_reads = probe_reads + 1
      end
      * margins far below the fail would bend the slopes, so only full
      * rounds keep them, and a read close to the last one replaces it
      if slots[j] = rows
        if abs(holds[j] - last_hold[row]) > 0.003*holds[j]
          let prior_hold[row] = last_hold[row]
          let prior_margin[row] = last_margin[row]
        end
        let last_hold[row] = holds[j]
        let last_margin[row] = read_margin
        let row_reads[row] = row_reads[row] + 1
      end
      let round_reads = round_reads + 1
      let reads = reads + 1
      if level > half
        if read_margin < pass_margin
          let pass_margin = read_margin
        end
      else
        let round_fails = round_fails + 1
        let seen_fail = 1
        if read_margin > fail_margin
          let fail_margin = read_margin
        end
      end
      let k = k + 1
    end

    let round_hold[tried] = holds[j]
    let round_passes[tried] = round_reads - round_fails
    let round_result[tried] = 0
    if round_fails > 0
      let round_result[tried] = -1
    else
      if round_reads = rows
        let round_result[tried] = 1
      end
    end
    let value = round_hold[tried]
    let level = round_result[tried]
    let n = j + 1
    echo trial $&trials round $&n hold $&value reads $&round_reads fails $&round_fails result $&level
    let tried = tried + 1
    if round_fails > 0
      break
    end
    if reached = 0
      break
    end
    let j = j + 1
  end

  * --------------------------------------------------------------------------
  * Probe: fail level of the storage node and each row's decay to it
  * --------------------------------------------------------------------------
  * Where the first trial passed a full round and saw a fail, its margins
  * place the next trial as usual. Otherwise the RBL swing at SAE, which
  * grows about exponentially with the storage node near the fail, gives
  * the level at which the swing just reaches VREF less the threshold
  * margin, interpolated in ln(swing) between the last pass and the fail of
  * the first row, or extrapolated from its last two passes. Each row's fail
  * is then where its own storage node crosses that level, on the recorded
  * decay or on the straight line through its second half.
  let full_pass = 0
  let n = 0
  while n < tried
    if round_result[n] = 1
      let full_pass = 1
    end
    let n = n + 1
  end
  if probing = 1 and full_pass = 1 and seen_fail = 1
    let probing = 0
  end
  if probing = 1
    let probing = 0
    let fail_level = 0
    if probe_reads = 0
      echo probe of trial $&trials read nothing
      break
    end
    if probe_pass[0] = 0
      * first read already failed: probe again two decades lower
      let guess = guess*probe_rungs[0]/probe_rungs[1]/10
      let probing = 1
    else
      let needed = supply - vref_at + default_threshold
      let f = probe_reads - 1
      let p = f - 1
      if probe_reads < 2
        let p = 0
      end
      if p < f
        if probe_swing[p] > 1e-3 and probe_swing[f] > 1e-3
          if abs(ln(probe_swing[p]) - ln(probe_swing[f])) > 1e-6
            * a read can pass below the default threshold, so the threshold
            * is kept between the two reads
            if probe_pass[f] = 0
              if needed > probe_swing[p]
                let needed = probe_swing[p]
              end
              if needed < probe_swing[f]
                let needed = probe_swing[f]
              end
            end
            let fail_level = probe_level[f] + (probe_level[p] - probe_level[f])*(ln(needed) - ln(probe_swing[f]))/(ln(probe_swing[p]) - ln(probe_swing[f]))
          end
        end
      end
      if fail_level >= probe_level[f] and probe_pass[f] = 1
        let fail_level = 0
      end
      if fail_level > probe_level[p]
        let fail_level = 0
      end
      if fail_level <= 0
        * no usable fail level: widen above the longest probe read
        let guess = holds[used - 1]*2
        let from_probe = 1
        let row = 0
        while row < rows
          let predicted[row] = guess
          let row = row + 1
        end
      else
        let tend = time[length(time) - 1]
        let early = tend/2
        set text = "$&early"
        let early = $text
        let guess = 1e30
        let row = 0
        while row < rows
          let n = row + 1
          set node = $sn_nodes[$&n]
          * a row that never reaches the level fails this measure
          let crossing = -1
          meas tran crossing when v($node)=$&fail_level fall=1 td=200n
          if crossing > 0
            let predicted[row] = crossing - first_read - row*period
          else
            let early_level = -1
            meas tran early_level find v($node) at=$&early
            let late_level = v($node)[length(time) - 1]
            let rate = (early_level - late_level)/(tend - early)
            let predicted[row] = 1e30
            if rate > 0
              let predicted[row] = tend + (late_level - fail_level)/rate - first_read - row*period
            end
          end
          if predicted[row] < guess
            let guess = predicted[row]
          end
          let row = row + 1
        end
        let from_probe = 1
        if guess > 1e29 or guess <= 0
          let from_probe = 0
        end
      end
      echo probe of trial $&trials: fail level $&fail_level V, earliest predicted fail $&guess s
    end
  end
  destroy all
  let trials = trials + 1

  * settled when a fail lies within 1% of the longest pass below it
  let pass_hold = 0
  let fail_hold = 0
  let n = 0
  while n < tried
    if round_result[n] < 0
      if fail_hold = 0
        let fail_hold = round_hold[n]
      end
      if round_hold[n] < fail_hold
        let fail_hold = round_hold[n]
      end
    end
    let n = n + 1
  end
  let above = 0
  let n = 0
  while n < tried
    if round_result[n] > 0
      if fail_hold > 0
        if round_hold[n] < fail_hold
          if round_hold[n] > pass_hold
            let pass_hold = round_hold[n]
          end
        else
          let above = above + 1
        end
      else
        if round_hold[n] > pass_hold
          let pass_hold = round_hold[n]
        end
      end
    end
    let n = n + 1
  end
  if pass_hold > 0
    if fail_hold > 0
      if fail_hold <= 1.01*pass_hold
        let settled = 1
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Every cell waits exactly the hold plus the write-to-read offset from its
* WWL fall to its RWL rise. Without a bracket no figure is printed, so the
* row fails rather than take a bound.
if settled = 1
  let value = (pass_hold + offset)*1e6
  echo "worst_retention_us = $&value"
  let value = (fail_hold + offset)*1e6
  echo "retention_fail_us = $&value"
  echo "retention_trials = $&trials"
  echo "retention_passes_above_fail = $&above"
  echo "retention_reads = $&reads"
else
  echo no 1% bracket after $&trials trials: longest pass $&pass_hold s, shortest fail $&fail_hold s
end
.endc

.end
