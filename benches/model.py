import bisect
import csv
import math
import os
import resource
import statistics
import sys
import time
from pathlib import Path

# Take the model package from the project's root before the bench modules put benches/ first on the
# path, where this file would stand in for it.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import column as equations  # noqa: E402
from model import parameters as parameter_file  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import macro_run  # noqa: E402
import make_column_benches as column  # noqa: E402
import model_decks as decks  # noqa: E402
import retention  # noqa: E402
import spice_run  # noqa: E402
from host import CYCLE_NS, PULSE_NS, WORDS  # noqa: E402
from stress import subcircuits  # noqa: E402

# trimmed latch offset taken from the swing of every cell in the worst-of-256 figure, the bound of the
# specification's trimmed offset
OFFSET_BOUND_V = 0.003

# transistor search: holds four times apart from 4 us to 65.5 ms, then passes of eight reads that split
# the bracket evenly, until a right and a wrong read at most 2% apart bracket the first wrong one
FIRST_HOLD_US = 4.0
COARSE_RATIO = 4.0
COARSE_READS = 8
RESOLUTION = 1.02
FINE_READS = 8
FINE_PASSES = 3
# largest change of the written level between the calibrated pass and one with the code held
WRITTEN_TOLERANCE_V = 0.005
# largest shift in time of a held pass's storage node against the calibrated pass's, in % of the hold
SHIFT_LIMIT_PCT = 100 * (RESOLUTION - 1)
SAMPLE_READ_SPAN_V = 0.2
# Hold abstol at a few hundredths of the storage node's leakage at the readable level of the cold
# corners, about 40 fA, a hundredth of the retention bench's.
GMIN = 1e-17
ABSTOL = 1e-16
GMIN_FACTOR = column.GMIN_FACTOR
# Take the series resistor of each kit MIM capacitor as 1 kOhm in the transistor passes, not 55 mOhm.
# Through 55 mOhm, double precision resolves the current of a node near 0.6 V only to about 2 fA, against
# tens of fA of leakage at the cold corners, so the decay followed each pass's time steps by up to 3 mV at
# ss_cold. With the storage node's 10 fF, 1 kOhm is 10 ps.
STORAGE_SERIES_OHM = 1e3
STORAGE_CAPACITOR = "cap_cmim"
STORAGE = f"v(xcolumn.xcell{decks.WORD}.sn)"
FALLBACK = "source stepping failed"
MODES = ("transistors", "array")
# bit-error rate of the refresh interval that the array bench reports
PPB = 1e-9


class Disagreement(RuntimeError):
    """A transistor check that ran and disagrees, which voids the retention error alone."""


class Timer:
    """CPU time of the ngspice children, counted by the names of the figures they serve."""

    def __init__(self):
        self.seconds = {}

    def run(self, account, lines, folder, name, sweep=False):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log = spice_run.run(lines, folder, name)
            # A sweep level whose operating point needed the pseudo-transient fallback carries a false current.
            if sweep and FALLBACK in log:
                raise RuntimeError(f"{name}: an operating point failed to converge ({FALLBACK}); see {folder}")
            return log
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
            self.seconds[account] = self.seconds.get(account, 0.0) + spent


def corner():
    return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}


def cell_curves(folder, log, copies, sense_s, read_levels):
    """Leakage parts and read current of each copy, from the wrdata file and the read records of a cell deck.
    The read current is the charge that a cell draws from the bit line up to the strobe beyond that of a
    stored zero, over the sense time."""
    names = [f"i(vwrite{k})" for k in range(1, copies + 1)] + [f"i(vread{k})" for k in range(1, copies + 1)]
    voltages, leak = decks.table(Path(folder) / "leakage.txt", names)
    if voltages[0] > voltages[-1]:
        voltages = voltages[::-1]
        leak = {name: values[::-1] for name, values in leak.items()}
    reads = decks.records(log, "read")
    if len(reads) != len(read_levels) + 1 or any(len(r) != copies + 1 for r in reads):
        raise RuntimeError(f"{len(reads)} read records of {copies} charges for {len(read_levels)} levels")
    zero, *reads = reads
    if zero[0] != 0 or [round(r[0], 6) for r in reads] != [round(v, 6) for v in read_levels]:
        raise RuntimeError("the read records do not follow the sweep's levels")
    cells = [{"write_leakage": leak[f"i(vwrite{k})"], "gate_leakage": leak[f"i(vread{k})"],
              "read_voltages": list(read_levels),
              "read_current": [(r[k] - zero[k]) / sense_s for r in reads]} for k in range(1, copies + 1)]
    return voltages, cells


def block_simulations(folder, timer, env=os.environ):
    """The model's parameters at this corner from its own block simulations."""
    folder = Path(folder)
    here = corner()
    header, netlist_path = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()

    log = timer.run("model", macro_run.deck(decks.row_deck(), folder), folder, "row")
    written, rise, strobe, drain_p_low, drain_n_low, kick, zero_read, one_read, half = one_record(log, "row", 9)
    if not (zero_read < half < one_read):
        raise RuntimeError(f"the row deck read {zero_read:.3f} V for a zero and {one_read:.3f} V for a one")
    if not (strobe < drain_p_low and strobe < drain_n_low):
        raise RuntimeError("the latch's drains fell before the strobe")
    # The latch weighs its input over its integration time, so the bit line is taken halfway through it,
    # with the two drains' times averaged because the read of a full one leaves them apart.
    decision = strobe + ((drain_p_low + drain_n_low) / 2 - strobe) / 2
    times, columns = decks.table(folder / "word_line.txt", [f"v(rwl{decks.WORD})"])
    word_line = columns[f"v(rwl{decks.WORD})"]
    edge, strobe_local = decks.word_line_edge(times, word_line, rise, decision)
    sense = decision - rise
    swing = decks.VREF_V + kick

    log = timer.run("model", decks.bitline_deck(header, netlist_path, here["vdd"], swing), folder, "bitline")
    (bitline,) = one_record(log, "bitline", 1)

    cell_file = folder / "model_cell.spice"
    cell_file.write_text("\n".join(decks.storage_cell(netlist)) + "\n")
    nominal_folder = folder / "nominal"
    nominal_folder.mkdir(exist_ok=True)
    log = timer.run("model", decks.cell_deck(header, cell_file, here["vdd"], edge, strobe_local, swing_v=swing),
                    nominal_folder, "cell", sweep=True)
    levels = decks.levels(here["vdd"])
    voltages, (nominal,) = cell_curves(nominal_folder, log, 1, sense, levels)
    capacitance = decks.records(log, "capacitance")
    if [round(v, 6) for v, _ in capacitance] != [round(v, 6) for v in voltages]:
        raise RuntimeError("the capacitance records do not follow the sweep's levels")

    mismatch_folder = folder / "mismatch"
    mismatch_folder.mkdir(exist_ok=True)
    mismatch_header = mismatch_folder / "header.spice"
    mismatch_header.write_text(decks.mismatch_header(Path(header).read_text()))
    # Read the samples only near the nominal cell's readable level, which their own lie close to.
    partial = dict(nominal_record(here, kick, bitline, sense, written, voltages, capacitance, nominal),
                   samples=[nominal, nominal])
    v_min = equations.readable_level(parameter_file.parse(partial), parameter_file.parse(partial).nominal.read_current)
    near = [v for v in levels if abs(v - v_min) <= SAMPLE_READ_SPAN_V]
    log = timer.run("mismatch", decks.cell_deck(mismatch_header, cell_file, here["vdd"], edge, strobe_local,
                                                copies=decks.SAMPLES, capacitance=False, swing_v=swing,
                                                read_levels=near),
                    mismatch_folder, "cell", sweep=True)
    sample_voltages, samples = cell_curves(mismatch_folder, log, decks.SAMPLES, sense, near)
    if sample_voltages != voltages:
        raise RuntimeError("the mismatch sweep is at other levels than the nominal one")

    return dict(partial, samples=samples)


def nominal_record(here, kick, bitline, sense, written, voltages, capacitance, nominal):
    return {"corner": here["name"], "vdd": here["vdd"], "vref": here["vdd"] - decks.VREF_V, "kick_v": kick,
            "rbl_capacitance_f": bitline, "sense_time_s": sense, "written_level_v": written,
            "voltages": voltages, "storage_capacitance_f": [c for _, c in capacitance], "nominal": nominal}


def one_record(log, kind, fields):
    found = decks.records(log, kind)
    if len(found) != 1 or len(found[0]) != fields:
        raise RuntimeError(f"expected one '{kind}' record of {fields} fields, found {found}")
    return found[0]


def bracket_holds(low_us, high_us, resolution=RESOLUTION, reads=FINE_READS):
    """Reads that split the bracket between a right and a wrong read evenly in log time, on a grid no
    wider than resolution."""
    steps = math.ceil(math.log(high_us / low_us) / math.log(resolution) - 1e-9)
    grid = [low_us * (high_us / low_us) ** (k / steps) for k in range(1, steps)]
    if len(grid) <= reads:
        return grid
    return sorted({grid[round(steps * (k + 1) / (reads + 1)) - 1] for k in range(reads)})


def right_count(found, holds_us):
    """Right reads of one pass before its first wrong one."""
    right = found.get("right_reads")
    if not isinstance(right, (int, float)) or right != int(right) or not 0 <= right <= len(holds_us):
        raise RuntimeError(f"{right!r} right reads out of {len(holds_us)}")
    return int(right)


def search(read, first_us=FIRST_HOLD_US, ratio=COARSE_RATIO, count=COARSE_READS, resolution=RESOLUTION,
           reads=FINE_READS, passes=FINE_PASSES):
    """Last right and first wrong read of a stored one, by reads of its own at holds that no estimate sets.
    read(name, holds) runs one pass and gives its figures, with right_reads."""
    holds = [first_us * ratio ** k for k in range(count)]
    found = read("coarse", holds)
    right = right_count(found, holds)
    result = {"passes": 1, "retention_us": holds[right - 1] if right else 0.0, "lower_bound": right == count,
              "first_wrong_us": holds[right] if right < count else None, "right_pass": found}
    if right in (0, count):
        return result
    low, high = holds[right - 1], holds[right]
    for number in range(1, passes + 1):
        if high <= low * resolution * (1 + 1e-9):
            break
        holds = bracket_holds(low, high, resolution, reads)
        found = read(f"fine{number}", holds)
        right = right_count(found, holds)
        result["passes"] += 1
        if right:
            low, result["right_pass"] = holds[right - 1], found
        if right < len(holds):
            high = holds[right]
    if high > low * resolution * (1 + 1e-9):
        raise RuntimeError(f"{result['passes']} passes left the bracket at {low:.6g} to {high:.6g} us")
    result.update(retention_us=low, first_wrong_us=high)
    return result


def transistor_deck(holds_us, gmin, abstol, decay_file=None, held_code=None):
    """The retention bench's column form and reads, with the storage node written out for the decay plot.
    With held_code, the sequencer is taken out, kit buffers hold its outputs at that trim code, and the
    write comes soon after the supplies are up."""
    program = column.retention_program() if held_code is None else decks.held_program()
    write_end_ns = program.start_ns + PULSE_NS
    stop_ns = write_end_ns + holds_us[-1] * 1e3 + CYCLE_NS
    lines = column.column_netlist(program, replace=column.timed_reads(write_end_ns, holds_us))
    # the lines after the run, less the half-VDD line that the control already has
    after = column.calibration_lines()[1:]
    if held_code is not None:
        lines = decks.without_clock(decks.without_sequencer(lines, held_code))
        after = after[3:]
        if not after[0].startswith("let trim_code"):
            raise RuntimeError("the calibration lines no longer end with the trim code")
    # Mark the held passes finely from one cycle before the write alone, since they run no calibration.
    first_ns = 0.0 if held_code is None else write_end_ns - PULSE_NS - CYCLE_NS
    lines += ["", *decks.hold_marks(write_end_ns, stop_ns, fine_from_ns=first_ns)]
    after += [f"wrdata {decay_file} {STORAGE}"] if decay_file else []
    control = column.retention_control(write_end_ns, holds_us, gmin=gmin, abstol=abstol, storage=STORAGE,
                                       after_run=after)
    return lines + [""] + control + [".end"], write_end_ns


def instances(lines, library, model, path):
    """ngspice paths of every instance of model below the given lines."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        kind = [word for word in words[1:] if "=" not in word][-1].lower()
        name = path + words[0].lower()
        if kind == model:
            found.append(name)
        elif kind in library:
            found += instances(library[kind][1], library, model, name + ".")
    return found


def with_storage_resistance(deck, netlist):
    """The deck with the series resistor of each storage capacitor of the column set before the run."""
    library = subcircuits(netlist)
    if "gc_column" not in library:
        raise RuntimeError("the netlist has no gc_column")
    paths = instances(library["gc_column"][1], library, STORAGE_CAPACITOR, "xcolumn.")
    if len(paths) != WORDS:
        raise RuntimeError(f"{len(paths)} {STORAGE_CAPACITOR} instances in gc_column, not {WORDS}")
    runs = [k for k, line in enumerate(deck) if line.startswith("tran ")]
    if len(runs) != 1:
        raise RuntimeError(f"the deck has {len(runs)} tran lines, not one")
    alters = [f"alter @r.{path}.r1[resistance] = {STORAGE_SERIES_OHM:g}" for path in paths]
    return deck[:runs[0]] + alters + deck[runs[0]:]


def transistor_pass(folder, timer, account, name, holds_us, gmin, abstol, decay_file=None, held_code=None):
    lines, write_end_ns = transistor_deck(holds_us, gmin, abstol, decay_file, held_code)
    deck = with_storage_resistance(macro_run.deck(lines, folder), Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    found = column.figures(timer.run(account, deck, folder, name))
    needed = retention.NEEDED if held_code is None else ("t_retention_us", "right_reads", "trim_code", "sn_written_v")
    for figure in needed:
        if figure not in found:
            raise RuntimeError(f"{name}: no {figure} in {name}.log")
    if found["right_reads"] and "sn_last_right_v" not in found:
        raise RuntimeError(f"{name}: no sn_last_right_v in {name}.log")
    retention.last_right(found, holds_us)
    return found, write_end_ns


def held_code(found):
    code = int(found["trim_code"])
    if code != found["trim_code"] or not 0 <= code <= 31:
        raise RuntimeError(f"trim code {found['trim_code']} is no code")
    return code


def trace(folder):
    """(t, v) of the calibrated pass's storage node."""
    rows = [tuple(float(x) for x in line.split()[:2])
            for line in (Path(folder) / "decay.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise RuntimeError("decay.txt holds no rising time scale")
    return rows


def level_at(rows, t):
    k = bisect.bisect_left([row[0] for row in rows], t)
    if not 0 < k < len(rows):
        raise RuntimeError(f"{t:.6g} s lies outside the calibrated pass")
    (t0, v0), (t1, v1) = rows[k - 1], rows[k]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def shift_pct(rows, write_end_ns, hold_us, level_v):
    """Shift in time, in % of the hold, that takes the calibrated pass's storage node to another pass's
    level at the same hold; positive where the other pass has fallen further."""
    t = write_end_ns * 1e-9 + hold_us * 1e-6
    span = 0.01 * hold_us * 1e-6
    slope = (level_at(rows, t + span) - level_at(rows, t - span)) / (2 * span)
    if slope >= 0:
        raise RuntimeError(f"the calibrated pass's storage node does not fall at {hold_us:.6g} us")
    return 100 * (level_v - level_at(rows, t)) / slope / (hold_us * 1e-6)


def largest(values):
    """The value of the largest magnitude, with its sign."""
    if not values:
        raise RuntimeError("no value to take the largest of")
    return max(values, key=abs)


def transistor_retention(folder, timer):
    """Last right read of the stored one on transistors by the search, then its bracket read again with gmin
    raised. The calibrated pass is the coarse one. The others hold its trim code, because a calibration
    costs more than the rest of a pass."""
    calibrated, passes = {}, []

    def read(name, holds):
        if not calibrated:
            found, write_end_ns = transistor_pass(folder, timer, "transistor", "transistor", holds, GMIN, ABSTOL,
                                                  "decay.txt")
            calibrated.update(found, write_end_ns=write_end_ns)
            return found
        found, _ = transistor_pass(folder, timer, "transistor", f"transistor_{name}", holds, GMIN, ABSTOL,
                                   held_code=held_code(calibrated))
        same_pass(calibrated, found, name)
        passes.append(found)
        return found

    searched = search(read)
    held = [found for found in passes if found["right_reads"]]
    last = searched["retention_us"]
    result = {"retention_us": last, "lower_bound": searched["lower_bound"], "passes": searched["passes"],
              "written_v": calibrated["sn_written_v"], "write_end_ns": calibrated["write_end_ns"],
              "trim_code": calibrated["trim_code"]}
    if last == 0 or searched["lower_bound"]:
        return result
    result["first_wrong_us"] = searched["first_wrong_us"]
    right_pass = searched["right_pass"]
    result["last_right_v"] = right_pass["sn_last_right_v"]

    # Read the bracket again with gmin and abstol raised tenfold.
    check, _ = transistor_pass(folder, timer, "gmin", "gmin", [last, searched["first_wrong_us"]],
                               GMIN * GMIN_FACTOR, ABSTOL * GMIN_FACTOR, held_code=held_code(calibrated))
    same_pass(calibrated, check, "gmin")
    if check["right_reads"] != 1:
        raise Disagreement(f"with gmin x{GMIN_FACTOR:g}, {check['right_reads']:.0f} of the 2 bracket reads are right")
    # Check each held pass's storage node at its last right read against the calibrated pass's, because
    # the held passes start otherwise.
    rows = trace(folder)
    shifts = [shift_pct(rows, calibrated["write_end_ns"], found["t_retention_us"], found["sn_last_right_v"])
              for found in [*held, check]]
    result["held_shift_pct"] = largest(shifts)
    if abs(result["held_shift_pct"]) > SHIFT_LIMIT_PCT:
        raise Disagreement(f"a held pass's storage node is {result['held_shift_pct']:.2f}% of the hold off the "
                           "calibrated pass's")
    droop = right_pass["sn_written_v"] - right_pass["sn_last_right_v"]
    result["gmin_droop_change_pct"] = 100 * (check["sn_last_right_v"] - right_pass["sn_last_right_v"]) / droop
    return result


def same_pass(calibrated, found, name):
    """A pass with the code held must write the level of the calibrated one, or it reads another cell."""
    retention.same_calibration(calibrated, found)
    change = found["sn_written_v"] - calibrated["sn_written_v"]
    if abs(change) > WRITTEN_TOLERANCE_V:
        raise RuntimeError(f"{name}: the written level is {1e3 * change:+.1f} mV from the calibrated pass's")


def decay_rows(folder, write_end_ns, parameters, v_min):
    """(source, t_us, v) of the transistor run's storage node after the write and of the model."""
    rows = []
    text = (Path(folder) / "decay.txt").read_text().split("\n")
    last_t, last_v = None, None
    for line in text[1:]:
        if not line.strip():
            continue
        t, v = (float(x) for x in line.split()[:2])
        t_us = (t - write_end_ns * 1e-9) * 1e6
        if t_us < 0.02:
            continue
        if last_t is None or abs(v - last_v) > 0.005 or t_us > 1.05 * last_t:
            rows.append(("transistors", t_us, v))
            last_t, last_v = t_us, v
    if not rows:
        raise RuntimeError("decay.txt holds no point after the write")
    leak = equations.leakage(parameters)
    for t, v in equations.decay(parameters.storage_capacitance, leak, v_min, parameters.written_level_v):
        rows.append(("model", t * 1e6, v))
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def model_figures(parameters, prediction, timer, model_python_s):
    """The nominal cell's parameters and the model's retention."""
    leak = equations.leakage(parameters)
    v0 = parameters.written_level_v
    nominal = parameters.nominal
    return {
        "written_level_v": v0,
        "readable_level_v": prediction["v_min"],
        "sense_time_ns": parameters.sense_time_s * 1e9,
        "rbl_capacitance_ff": parameters.rbl_capacitance_f * 1e15,
        "kick_mv": parameters.kick_v * 1e3,
        "storage_capacitance_ff": parameters.storage_capacitance.at(v0) * 1e15,
        "write_leakage_pa": nominal.write_leakage.at(v0) * 1e12,
        "gate_leakage_pa": nominal.gate_leakage.at(v0) * 1e12,
        "leakage_at_readable_pa": leak.at(prediction["v_min"]) * 1e12,
        "retention_model_us": prediction["retention_s"] * 1e6,
        "model_cpu_s": timer.seconds["model"] + model_python_s,
    }


def array_figures(parameters, prediction, timer):
    """Spread of the mismatch samples and the predicted worst of 256 cells."""
    found = {
        "leakage_log_sigma": equations.leakage_sigma(parameters, prediction["v_min"]),
        "readable_level_sigma_mv": 1e3 * statistics_sigma(prediction["levels_v"]),
        "mismatch_cpu_s": timer.seconds["mismatch"],
        "worst_of_256_us": prediction["worst_of_256_s"] * 1e6,
    }
    # no fit where a sample holds nothing
    if prediction["log_sigma"] is not None:
        found["samples_log_sigma"] = prediction["log_sigma"]
        found["refresh_for_ppb_us"] = 1e6 * equations.refresh_for_rate(prediction["log_mean"],
                                                                        prediction["log_sigma"], PPB)
    return found


def transistor_figures(found, transistors, timer):
    """The transistor run against the model, and the CPU time of each."""
    model_us = found["retention_model_us"]
    transistor_us = transistors["retention_us"]
    out = {"transistor_cpu_s": timer.seconds["transistor"], "gmin_check_cpu_s": timer.seconds.get("gmin", 0.0),
           "cpu_ratio": timer.seconds["transistor"] / found["model_cpu_s"],
           "transistor_written_v": transistors["written_v"], "transistor_trim_code": transistors["trim_code"],
           "retention_transistor_us": transistor_us}
    # A figure without a wrong read above it is a lower bound, against which no error is measured.
    if "last_right_v" in transistors:
        out["transistor_passes"] = transistors["passes"]
        out["transistor_first_wrong_us"] = transistors["first_wrong_us"]
        out["transistor_last_right_v"] = transistors["last_right_v"]
        out["gmin_droop_change_pct"] = transistors["gmin_droop_change_pct"]
        out["transistor_held_shift_pct"] = transistors["held_shift_pct"]
        out["retention_error_pct"] = 100 * abs(model_us - transistor_us) / transistor_us
    return out


def statistics_sigma(values):
    return statistics.stdev(values)


def bit_error_rows(prediction, nominal_s):
    if prediction["log_mean"] is None:
        # some sample holds nothing, so no log-normal fit: the share of samples that fail instead
        times = prediction["times_s"]
        return [(t, sum(1 for x in times if x < t) / len(times))
                for t, _ in equations.ber_table(0.0, 1.0, 1e-6, max(10 * nominal_s, 1e-5))]
    # from a rate of about 1e-12 to nearly every cell, over the samples' fit
    mean, sigma = prediction["log_mean"], prediction["log_sigma"]
    return equations.ber_table(mean, sigma, math.exp(mean - 7 * sigma), math.exp(mean + 3 * sigma))


def main(mode):
    """The model against the transistors ("transistors"), or the array's spread and bit errors ("array")."""
    if mode not in MODES:
        raise RuntimeError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    timer = Timer()
    record = block_simulations(folder, timer)
    parameter_path = folder / "model_parameters.json"
    parameter_file.save(record, parameter_path)

    started = time.process_time()
    parameters = parameter_file.load(parameter_path)
    nominal_s, v_min = equations.cell_retention(parameters)
    model_python_s = time.process_time() - started
    prediction = equations.predict(parameters, OFFSET_BOUND_V)
    found = model_figures(parameters, prediction, timer, model_python_s)

    if mode == "array":
        found.update(array_figures(parameters, prediction, timer))
        write_csv(folder / "bit_error_rate.csv", ["refresh_us", "bit_error_rate"],
                  [(f"{t * 1e6:.6g}", f"{rate:.4e}") for t, rate in bit_error_rows(prediction, nominal_s)])
    else:
        # A transistor check that disagrees withholds the retention error, so its row fails as unmeasured,
        # while the model's own figures stand.
        try:
            transistors = transistor_retention(folder, timer)
        except Disagreement as error:
            print(f"model: {error}, so no retention error")
            transistors = None
        if transistors is not None:
            found.update(transistor_figures(found, transistors, timer))
            write_csv(folder / "decay.csv", ["source", "t_us", "v"],
                      [(source, f"{t:.6g}", f"{v:.5f}") for source, t, v in
                       decay_rows(folder, transistors["write_end_ns"], parameters, v_min)])
            if transistors["lower_bound"]:
                print(f"every transistor read was right up to {transistors['retention_us']:.6g} us, "
                      "so the transistor figure is a lower bound and no error is measured")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {sum(timer.seconds.values()):.6g}")


if __name__ == "__main__":
    macro_run.run_bench("model", lambda: main(sys.argv[1] if len(sys.argv) > 1 else "transistors"))
