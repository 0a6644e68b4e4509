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

.options klu

* ----------------------------------------------------------------------------
* One column with its decoder, strobes and data flop
* ----------------------------------------------------------------------------
Xdecoder VDD 0 clk addr0 addr1 addr2 addr3 we re
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ clkd wen pre_b sae clk_sae decoder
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

.control
* ============================================================================
* Search
* ============================================================================
* A trial writes ones into rows 0 to 15 in that order and reads chosen rows
* in up to eight rounds, each after its own hold, through to the end of the
* last round. Row 15 is read back right after its write, which costs it about
* 25 mV of read margin, so the figure covers a read-back after a write.
*
* A stored level only falls, so a row that reads one after a hold also reads
* one after any shorter hold. All rows therefore pass at the shortest of the
* rows' longest passing holds, and the worst cell's retention lies between
* that hold and the shortest hold at which any row read zero.
*
* The margin VREF - RBL at SAE falls almost linearly with ln(hold) near the
* fail, so each row's fail is predicted from its last two margins (or one and
* a typical slope) and the sense amplifier's threshold, which lies between
* the failing and the passing margins seen so far. A scout trial reads all
* rows after a hold, first 0.95 of the corner's guess, until the weakest
* margin is in the linear range, and below 0 C also row 0 after 0.03, 0.1
* and 0.3 of that hold. Each ladder trial after it reads the rows predicted
* to fail first (two to four) after five holds 0.99% apart, the fourth at the
* earliest predicted fail, or at equal ratios inside a bracket within 6%, and
* then all rows once just after the last of them. Once that read of all rows
* has caught a row outside the candidates, every later ladder also reads each
* row not yet seen to pass within 1% below the shortest fail. The search
* ends when the fail lies within 1% of the pass.

set rbl = xcolumn.rbl

* schedule
let rows       = schedule_rows
let rounds     = schedule_rounds
let period     = schedule_period
let first_read = schedule_first_read
let offset     = schedule_offset
let half       = supply/2

* search constants
let rung             = 1.0099
let max_trials       = 10
let most_candidates  = 4
let rungs            = 5
let below            = 3
let scout_lows       = vector(3)
let scout_lows[0]    = 0.03
let scout_lows[1]    = 0.1
let scout_lows[2]    = 0.3
let scout_first      = 0.95
let threshold_prior  = -0.03
let slope_prior      = 1.8
let slope_low        = 0.2
let slope_high       = 20
let informative_high = 0.45
let informative_low  = -0.15

* state, declared before the first analysis so that it outlives each trial
let celsius = 0
let inverse = 0
let lnleak = 0
let floor_current = 0
let charge_tolerance = 0
let guess = 0
let corner_guess = 0
let scout = 1
let scout_hold = 0
let early = 0
let low_pass = 0
let low_fail = 0
let scout_below = 0
let scout_above = 0
let below_margin = 0
let above_margin = 0
let trials = 0
let settled = 0
let reads = 0
let best_pass = vector(16)*0
let pass_hold = 0
let fail_hold = 0
let seen_pass = 0
let seen_fail = 0
let min_pass_margin = 1e3
let max_fail_margin = -1e3
let last_hold = vector(16)*0
let last_margin = vector(16)*0
let prior_hold = vector(16)*0
let prior_margin = vector(16)*0
let predicted = vector(16)*0
let order = vector(16)
let taken = vector(16)*0
let holds = vector(8)*0
let slots = vector(8)*0
let masks = vector(8)*0
let candidates = 0
let candidate_mask = 0
let outsider = 0
let split = 0
let threshold = 0
let slope = 0
let ratio = 0
let center = 0
let weakest_margin = 0
let best = 0
let best_row = 0
let used = 0
let tmax = 0
let tstop = 0
let tend = 0
let sae_count = 0
let reached = 0
let round_reads = 0
let round_fails = 0
let read_margin = 0
let expected = 0
let crossing = 0
let level = 0
let vref_at = 0
let rbl_at = 0
let value = 0
let j = 0
let k = 0
let n = 0
let row = 0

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
let scout_hold = scout_first*guess

* The guess can be 13 times too long at -40 C, so there the scout also reads
* row 0 early in its hold. At 27 C and above it lies within 20% of the figure
* or below it, where those reads would find nothing.
if celsius < 0
  let early = 3
end

* ----------------------------------------------------------------------------
* Trials
* ----------------------------------------------------------------------------
while settled = 0
  if trials = max_trials
    break
  end

  * threshold margin, kept between the failing and the passing reads, and
  * their midpoint once they lie within 60 mV
  let threshold = threshold_prior
  if seen_pass = 1 and threshold > min_pass_margin - 0.005
    let threshold = min_pass_margin - 0.005
  end
  if seen_fail = 1 and threshold < max_fail_margin + 0.005
    let threshold = max_fail_margin + 0.005
  end
  if seen_pass = 1 and seen_fail = 1 and min_pass_margin - max_fail_margin < 0.06
    let threshold = (min_pass_margin + max_fail_margin)/2
  end

  * fail hold predicted for each row, on its own slope where its last two
  * margins lie in the linear range
  let row = 0
  while row < rows
    let predicted[row] = 1e30
    if last_hold[row] > 0
      let slope = slope_prior
      if prior_hold[row] > 0 and last_margin[row] < informative_high and last_margin[row] > informative_low
        let value = (prior_margin[row] - last_margin[row])/ln(last_hold[row]/prior_hold[row])
        if value > slope_low and value < slope_high
          let slope = value
        end
      end
      let ratio = exp((last_margin[row] - threshold)/slope)
      if ratio > 2
        let ratio = 2
      end
      if ratio < 0.5
        let ratio = 0.5
      end
      let predicted[row] = last_hold[row]*ratio
    end
    let row = row + 1
  end

  * rows by predicted fail, weakest first
  let taken = vector(16)*0
  let k = 0
  while k < rows
    let best = 2e30
    let best_row = 0
    let row = 0
    while row < rows
      if taken[row] = 0 and predicted[row] < best
        let best = predicted[row]
        let best_row = row
      end
      let row = row + 1
    end
    let order[k] = best_row
    let taken[best_row] = 1
    let k = k + 1
  end

  * holds of the rounds
  let slots = vector(8)*0
  let masks = vector(8)*0
  if scout = 1
    let k = 0
    while k < early
      let holds[k] = scout_lows[k]*scout_hold
      let slots[k] = 1
      let masks[k] = 1
      let k = k + 1
    end
    let holds[early] = scout_hold
    let slots[early] = rows
    let masks[early] = 2^rows - 1
    let used = early + 1
  else
    * a bracket within 6%, or one whose weakest row has no margin in the
    * linear range, is split at equal ratios
    let value = last_margin[order[0]]
    let split = 0
    if pass_hold > 0 and fail_hold > 0
      let split = 1
      if fail_hold > pass_hold*rung^(rungs + 1) and value > informative_low and value < informative_high
        let split = 0
      end
    end
    if split = 1
      let ratio = (fail_hold/pass_hold)^(1/(rungs + 1))
      let k = 0
      while k < rungs
        let holds[k] = pass_hold*ratio^(k + 1)
        let k = k + 1
      end
    else
      let center = predicted[order[0]]
      if pass_hold > 0 and center < pass_hold*rung^(below + 0.5)
        let center = pass_hold*rung^(below + 0.5)
      end
      if fail_hold > 0 and center > fail_hold/rung^(rungs - below - 0.5)
        let center = fail_hold/rung^(rungs - below - 0.5)
      end
      * the fourth hold sits at the prediction, so that the read of all rows
      * comes only 1.2% after it
      let k = 0
      while k < rungs
        let holds[k] = center*rung^(k - below)
        let k = k + 1
      end
    end
    * candidates are the rows predicted to fail below the last round, two
    * to four of them, and the rounds span the slots up to the latest
    let holds[rungs] = holds[rungs - 1]*1.002
    let candidates = 0
    let candidate_mask = 0
    let value = 0
    let k = 0
    while k < most_candidates
      if k < 2 or predicted[order[k]] < holds[rungs]*1.01
        let candidates = candidates + 1
        let candidate_mask = candidate_mask + 2^order[k]
        if order[k] > value
          let value = order[k]
        end
      end
      let k = k + 1
    end
    * once a read of all rows has caught a row outside its candidates, every
    * row not yet seen to pass within 1% below the shortest fail joins them.
    * Without mismatch the cells fail within about 1% of each other, so that
    * is every row.
    if outsider = 1
      let row = 0
      while row < rows
        if best_pass[row]*1.01 < fail_hold and floor(candidate_mask/2^row) - 2*floor(candidate_mask/2^(row + 1)) = 0
          let candidates = candidates + 1
          let candidate_mask = candidate_mask + 2^row
          if row > value
            let value = row
          end
        end
        let row = row + 1
      end
    end
    let k = 0
    while k < rungs
      let slots[k] = value + 1
      let masks[k] = candidate_mask
      let k = k + 1
    end
    let slots[rungs] = rows
    let masks[rungs] = 2^rows - 1
    let used = rungs + 1
  end

  * rounds left out lie beyond the end of the transient
  let j = used
  while j < rounds
    let holds[j] = holds[j - 1]*1.01
    let j = j + 1
  end

  * ngspice passes numbers on at six digits, so each hold is rounded here
  let j = 0
  while j < rounds
    let value = holds[j]
    set text = "$&value"
    let holds[j] = $text
    let j = j + 1
  end

  * set up the trial
  let j = 0
  while j < rounds
    let n = j + 1
    let value = holds[j]
    alterparam hold$&n = $&value
    let value = slots[j]
    alterparam slots$&n = $&value
    let value = masks[j]
    alterparam mask$&n = $&value
    let j = j + 1
  end

  * the step grows with the hold, and the reads are paced by the stimulus
  let tmax = holds[used - 1]/200
  if scout = 0
    let tmax = holds[0]/200
  end
  * ngspice's smallest step is 1e-11 of the largest, and with 50 ms a
  * trial at -40 C aborted near the end of a round below it
  if tmax > 5e-3
    let tmax = 5e-3
  end

  reset
  option gmin=$&floor_current abstol=$&floor_current chgtol=$&charge_tolerance
  save v(sae) v(vref) v(dout0) v($rbl)
  let tstop = holds[used - 1]*1.00001 + first_read + slots[used - 1]*period
  set text = "$&tstop"
  let tstop = $text
  tran 100p $&tstop 0 $&tmax uic

  * a transient that stopped short ends the search without a figure
  let tend = -1
  let tend = time[length(time) - 1]
  if tend < tstop*(1 - 1e-6)
    echo trial $&trials ended at $&tend s before its last read
    break
  end

  * reads, counted by the rises of SAE after the priming read
  let sae_count = 1
  let reached = 1
  let low_pass = 0
  let low_fail = 0
  let j = 0
  while j < used
    let round_reads = 0
    let round_fails = 0
    let k = 0
    while k < slots[j]
      * a continue here restarted the trial loop in ngspice, so the mask bit
      * guards the whole read instead
      if floor(masks[j]/2^k) - 2*floor(masks[j]/2^(k + 1)) = 1
        let sae_count = sae_count + 1
        let crossing = -1
        let level = -1
        let vref_at = -1
        let rbl_at = -1
        meas tran crossing when v(sae)=$&half rise=$&sae_count
        meas tran level find v(dout0) when v(sae)=$&half fall=$&sae_count
        meas tran vref_at find v(vref) when v(sae)=$&half rise=$&sae_count
        meas tran rbl_at find v($rbl) when v(sae)=$&half rise=$&sae_count
        * meas gives times to seven digits, so a read is only checked to
        * fall within its own round
        let expected = holds[j] + first_read + rows*period
        if crossing < holds[j]*(1 - 1e-6) or crossing > expected*(1 + 1e-6) or level < -0.5 or vref_at < 0 or rbl_at < -0.5
          echo read $&sae_count of trial $&trials is missing or outside its round
          let reached = 0
          break
        end
        let row = k
        let value = holds[j]
        let read_margin = vref_at - rbl_at

        * the last two distinct holds of each row give its slope
        if abs(value - last_hold[row]) > 0.003*value
          if last_margin[row] < informative_high and last_margin[row] > informative_low
            let prior_hold[row] = last_hold[row]
            let prior_margin[row] = last_margin[row]
          end
        end
        let last_hold[row] = value
        let last_margin[row] = read_margin

        let reads = reads + 1
        let round_reads = round_reads + 1
        if level > half
          let seen_pass = 1
          if value > best_pass[row]
            let best_pass[row] = value
          end
          if scout = 1 and j < early
            let low_pass = value
          end
          if read_margin < min_pass_margin
            let min_pass_margin = read_margin
          end
        else
          let seen_fail = 1
          let round_fails = round_fails + 1
          if scout = 1 and j < early and low_fail = 0
            let low_fail = value
          end
          if read_margin > max_fail_margin
            let max_fail_margin = read_margin
          end
          if fail_hold = 0 or value < fail_hold
            let fail_hold = value
          end
          if scout = 0 and j = used - 1 and floor(candidate_mask/2^k) - 2*floor(candidate_mask/2^(k + 1)) = 0
            let outsider = 1
          end
        end
      end
      let k = k + 1
    end
    let n = j + 1
    let value = holds[j]
    echo trial $&trials round $&n hold $&value reads $&round_reads fails $&round_fails
    if reached = 0
      break
    end
    let j = j + 1
  end
  if reached = 0
    break
  end

  * every row passed at its own longest passing hold, so all pass at the
  * shortest of those
  let pass_hold = best_pass[0]
  let row = 1
  while row < rows
    if best_pass[row] < pass_hold
      let pass_hold = best_pass[row]
    end
    let row = row + 1
  end
  if fail_hold > 0 and pass_hold >= fail_hold
    echo trial $&trials: a row passed at or beyond the shortest fail, $&fail_hold s
    let pass_hold = 0
  end

  * scouting goes on until the weakest margin is in the linear range
  if scout = 1
    let weakest_margin = 1e3
    let row = 0
    while row < rows
      if last_margin[row] < weakest_margin
        let weakest_margin = last_margin[row]
      end
      let row = row + 1
    end
    * the scout's hold is halved or doubled until a pass and a fail bracket
    * it, which the ladder then splits; a row 0 that failed early cuts it
    * further
    let scout = 0
    if weakest_margin > informative_high
      let scout = 1
      let scout_below = scout_hold
      let below_margin = weakest_margin
    end
    if weakest_margin < informative_low
      let scout = 1
      let scout_above = scout_hold
      let above_margin = weakest_margin
    end
    if scout_below > 0 and scout_above > 0
      let scout = 0
    end
    if scout = 1 and scout_above = 0
      let scout_hold = scout_hold*2
    end
    if scout = 1 and scout_below = 0
      let scout_hold = scout_hold*0.5
      if low_fail > 0
        let scout_hold = low_fail*0.1
        if low_pass > 0
          let scout_hold = sqrt(low_pass*low_fail)
        end
      end
    end
    echo scout of trial $&trials: weakest margin $&weakest_margin V, threshold $&threshold V
  end

  destroy all
  let trials = trials + 1
  if pass_hold > 0 and fail_hold > 0 and fail_hold <= 1.01*pass_hold
    let settled = 1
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
  echo "retention_reads = $&reads"
else
  echo no 1% bracket after $&trials trials: all rows pass at $&pass_hold s, shortest fail $&fail_hold s
end
.endc

.end
