# ============================================================================
# calibration_run.py : calibrator in d_cosim on the transistor replica path
# ============================================================================
"""Calibration from reset on transistors, the calibrator in d_cosim.

    python3 -m sessionbuffer.calibration_run [--retention benches/retention.sp]

Run as a signoff command bench of benches/calibration_run.toml, once, at
ff_hot. The calibrator runs in Icarus through ngspice's d_cosim on a clock
of its own in the event domain, and the replica path (its decoder and
column) sees that clock only while REP_CE is high, so only the trials'
active cycles are simulated on transistors. The run stops when CAL_DONE
has risen.
"""

import pathlib
import re
import sys

import numpy as np


from sessionbuffer import characterise as block
from sessionbuffer import command

PERIOD_S      = 10e-9
DERATING      = 5 / 8
LIMIT_S       = 20e-3
LARGEST_STEP  = 2e-6
RESET_S       = 52e-9
LATEST_NS     = 1.0
REVERSAL      = re.compile(r"(?m)^Error: time reversal \((%s)->(%s)\) in Icarus Shim VPI!\s*$"
                           % (block.NUMBER, block.NUMBER))
COSIM_IMAGE   = "build/cosim/calibrator_clocked"
CODE_BITS     = 10
REPLICA_PINS  = ["rep_addr2", "rep_addr1", "rep_addr0", "rep_we", "rep_re", "rep_d"]
SAVED         = (["v(cal_done)", "v(rep_ce)", "v(rep_re)", "v(rep_q)", "v(clk)", "v(code_top)"]
                 + ["v(code%d)" % bit for bit in range(CODE_BITS)])


class CalibrationRunError(Exception):
    """A run or a result that can't give the figures."""


def circuit(root, supply):
    """Replica path, calibrator, event clock and pacing of the run."""
    codes = " ".join("code%d_d" % bit for bit in reversed(range(CODE_BITS)))
    analog_codes = " ".join("code%d" % bit for bit in reversed(range(CODE_BITS)))
    wwl = " ".join("rep_wwl%d" % row for row in range(8))
    rwl = " ".join("rep_rwl%d" % row for row in range(8))
    buffers = "\n".join("Xbuf_%s src_%s 0 0 VBUF VBUF %s sky130_fd_sc_hd__buf_2" % (pin, pin, pin)
                        for pin in REPLICA_PINS)
    return f"""\
.include {root}/spice/replica_decoder.sp
.include {root}/spice/replica.sp
.options klu

* ----------------------------------------------------------------------------
* Supplies and reference, ramped from zero as in the retention deck
* ----------------------------------------------------------------------------
Vdd  VDD  0 PWL(0 0 2n {supply})
Vbuf VBUF 0 PWL(0 0 2n {supply})
Vref vref_source 0 PWL(0 0 2n {supply - 0.2:.6g})
Rref vref_source vref 1k
Xdecouple_vref vref 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
.csparam search_first_hold = 0
.csparam search_tolerance_scale = 1

* ----------------------------------------------------------------------------
* Calibrator on a clock in the event domain
* ----------------------------------------------------------------------------
* The calibrator keeps its own clock in Icarus, whose edges set no analog
* time point, so the clock costs nothing through a hold. The replica
* path's CLK is that clock gated by REP_CE.
Vrst_n rst_n 0 PWL(0 0 {RESET_S:.6g} 0 {RESET_S + 0.1e-9:.6g} {supply})
Ain [rst_n rep_q] [rst_n_d rep_q_d] sense_in
.model sense_in adc_bridge(in_low={supply / 2:.6g} in_high={supply / 2:.6g})
Acalibrator [rst_n_d rep_q_d]
+ [clock_gated_d rep_addr2_d rep_addr1_d rep_addr0_d rep_we_d rep_re_d rep_d_d rep_ce_d cal_done_d
+ code_top_d {codes}] calibrator
.model calibrator d_cosim simulation="ivlng" sim_args=["{root}/{COSIM_IMAGE}"] delay=100p
Aout [clock_gated_d rep_addr2_d rep_addr1_d rep_addr0_d rep_we_d rep_re_d rep_d_d rep_ce_d cal_done_d]
+ [src_clk src_rep_addr2 src_rep_addr1 src_rep_addr0 src_rep_we src_rep_re src_rep_d rep_ce cal_done]
+ out
Acode [code_top_d {codes}] [code_top {analog_codes}] out
.model out dac_bridge(out_low=0 out_high={supply} t_rise=0.1n t_fall=0.1n)
Xbuf_clk src_clk 0 0 VBUF VBUF clk sky130_fd_sc_hd__clkbuf_16
{buffers}

* ----------------------------------------------------------------------------
* Replica path of the macro
* ----------------------------------------------------------------------------
Xreplica_decoder VDD 0 clk rep_addr0 rep_addr1 rep_addr2 rep_we rep_re
+ {wwl}
+ {rwl}
+ rep_clkd rep_wen rep_pre_b rep_sae replica_decoder
Xreplica VDD 0 rep_clkd rep_wen rep_pre_b rep_sae vref
+ {wwl}
+ {rwl}
+ rep_d rep_q replica
Xload_rep_q rep_q 0 0 VBUF VBUF rep_qb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Pacing
* ----------------------------------------------------------------------------
* As in the retention deck, sines in quadrature on capacitors that touch
* nothing else hold the step near 0.5 ns while REP_CE is high and near
* 25 ps through every read, so that a weak one reads as it would on a fine
* step.
Bpace_sin pace_sin 0 V = v(rep_ce)/{supply}*(2+sin(2*pi*time/5n))
Bpace_cos pace_cos 0 V = v(rep_ce)/{supply}*(2+cos(2*pi*time/5n))
Bsense_sin sense_sin 0 V = v(rep_ce)*v(rep_re)/{supply * supply:.6g}*(2+sin(2*pi*time/0.25n))
Bsense_cos sense_cos 0 V = v(rep_ce)*v(rep_re)/{supply * supply:.6g}*(2+cos(2*pi*time/0.25n))
Cpace_sin pace_sin 0 1p
Cpace_cos pace_cos 0 1p
Csense_sin sense_sin 0 1p
Csense_cos sense_cos 0 1p
"""


def control(tolerances, supply, temperature):
    """One transient only, because d_cosim's Icarus run can't be restarted.
    The corner's temperature therefore comes from signoff's environment
    rather than a first short transient, as the retention deck does."""
    saved = " ".join(SAVED)
    return f"""\
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an
* XSPICE element, which doubles the macro's time points; the transistor
* benches all run at 7
set xtrtol=7
let celsius = {temperature:g}
let inverse = 0
let lnleak = 0
let floor_current = 0
let guess = 0
let charge_tolerance = 0
{tolerances}echo "corner $&celsius C: gmin $&floor_current S, abstol $&floor_current A, chgtol $&charge_tolerance C"
echo "floor_current_a = $&floor_current"
option gmin=$&floor_current abstol=$&floor_current chgtol=$&charge_tolerance
save {saved}
stop when v(cal_done) > {0.95 * supply:.6g}
tran 100p {LIMIT_S:.6g} 0 {LARGEST_STEP:.6g} uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata run.txt {saved}
"""


def run(folder, text):
    """Run the deck and return its log and the Icarus shim's time reversals.

    Icarus runs ahead to its own next clock edge, and where ngspice then
    rejects a step it calls the shim at an earlier time than Icarus has
    reached, which the shim reports, applying any input that changed late."""
    log = block.run(folder, "run", text, tolerated=REVERSAL)
    return log, [(float(ahead), float(back)) for ahead, back in REVERSAL.findall(log)]


def late_inputs(waves, reversals, supply):
    """How late REP_Q reached Icarus at each reversal whose window holds a
    change of REP_Q.

    REP_Q settles about 3 ns before the calibrator samples it at CLK fall,
    so an input up to 1 ns late changes no read. A reversal with no change
    of REP_Q in its window delays nothing."""
    changes = rises(waves, "v(rep_q)", supply / 2) + [
        -time for time in rises({"time": waves["time"], "fall": -waves["v(rep_q)"]}, "fall", -supply / 2)]
    changes = np.abs(changes)
    late = []
    for ahead, back in reversals:
        # the bridge sees a crossing at the first time point after it
        inside = changes[(changes > back - LATEST_NS * 1e-9) & (changes <= ahead)]
        if inside.size:
            late.append(ahead - inside.min())
    return late


def rises(waves, name, level):
    """Times of every rising crossing of level."""
    time, value = waves["time"], waves[name]
    index = np.flatnonzero((value[:-1] <= level) & (value[1:] > level))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return list(time[index] + fraction * (time[index + 1] - time[index]))


def figures(waves, supply):
    """Calibration time, code and the trials' active cycles from the waves."""
    half = supply / 2
    done = rises(waves, "v(cal_done)", half)
    if len(done) != 1:
        raise CalibrationRunError("CAL_DONE rose %d times before the run's limit of %g s, expected once"
                                  % (len(done), LIMIT_S))
    end = waves["time"][-1]
    code = sum(1 << bit for bit in range(CODE_BITS) if block.at(waves, "v(code%d)" % bit, end) > half)
    exponent, mantissa = code >> 5, code & 31
    interval = (32 + mantissa) * 2 ** exponent * PERIOD_S
    return [
        ("calibration_time_s", done[0]),
        ("code_exponent", exponent),
        ("code_mantissa", mantissa),
        ("code_top", int(block.at(waves, "v(code_top)", end) > half)),
        ("refresh_interval_s", interval),
        ("replica_trial_s", interval / DERATING),
        ("active_cycles", len(rises(waves, "v(clk)", half))),
        ("replica_reads", len(rises(waves, "v(rep_re)", half))),
    ]


def calibrate(retention, tables=None):
    root = pathlib.Path.cwd()
    folder = pathlib.Path(block.environment("SIGNOFF_DIR"))
    header = pathlib.Path(block.environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(block.environment("SIGNOFF_NETLIST"))
    supply = float(block.environment("SIGNOFF_VDD"))
    temperature = float(block.environment("SIGNOFF_TEMP"))
    if not (root / COSIM_IMAGE).is_file():
        raise CalibrationRunError("%s is not built; run make %s" % (COSIM_IMAGE, COSIM_IMAGE))
    tolerances = block.corner_tolerances(pathlib.Path(retention).read_text())
    text = block.deck("calibration run: calibrator in d_cosim on the replica path, CLK gated by REP_CE",
                      header, netlist, circuit(root, supply), "", control(tolerances, supply, temperature))
    log, reversals = run(folder, text)
    waves = block.read_waves(folder / "run.txt")
    late = late_inputs(waves, reversals, supply)
    if late and max(late) > LATEST_NS * 1e-9:
        raise CalibrationRunError("REP_Q reached Icarus %.3g ns late, more than %g ns"
                                  % (max(late) * 1e9, LATEST_NS))
    return figures(waves, supply) + [
        ("cosim_reversals", len(reversals)),
        ("cosim_reversal_max_ns", max((ahead - back for ahead, back in reversals), default=0.0) * 1e9),
        ("rep_q_late_max_ns", max(late, default=0.0) * 1e9),
        ("floor_current_a", block.logged(log, "floor_current_a"))]


def main(argv=None):
    return command.main(__doc__, "calibration_run", calibrate,
                        (block.CharacteriseError, CalibrationRunError), argv)


if __name__ == "__main__":
    sys.exit(main())
