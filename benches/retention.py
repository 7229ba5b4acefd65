import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro_run  # noqa: E402
import spice_run  # noqa: E402
import make_column_benches as column  # noqa: E402

NEEDED = ("t_retention_us", "right_reads", "busy_fall_ns", "trim_code", "sn_written_v")


def last_right(found, holds_us):
    """Hold of the last right read of a pass, checked against its count of right reads."""
    right = int(found["right_reads"])
    if right != found["right_reads"] or not 0 <= right <= len(holds_us):
        raise RuntimeError(f"{found['right_reads']} right reads out of {len(holds_us)}")
    if right and abs(found["t_retention_us"] - holds_us[right - 1]) > 1e-4 * holds_us[right - 1]:
        raise RuntimeError(f"figure {found['t_retention_us']} us is not the hold of read {right}")
    return holds_us[right - 1] if right else 0.0


def same_calibration(first, other):
    """Every pass must hold the trim code of the first, or the passes judge different latches."""
    if first.get("trim_code") != other.get("trim_code"):
        raise RuntimeError(f"trim code {other.get('trim_code')} in one pass and {first.get('trim_code')} in another")


def search(run_pass, first_us=column.COARSE_HOLD_US, coarse_ratio=column.COARSE_RATIO,
           coarse_reads=column.COARSE_READS, fine_ratio=column.FINE_RATIO, fine_reads=column.FINE_READS,
           gmin_factor=column.GMIN_FACTOR):
    """Coarse pass, fine pass from the last right coarse read, then the fine bracket at a higher gmin."""
    result = {}
    coarse_holds = column.hold_schedule(first_us, coarse_ratio, coarse_reads)
    coarse = run_pass("coarse", coarse_holds, 1)
    coarse_right = last_right(coarse, coarse_holds)
    result.update(busy_fall_ns=coarse["busy_fall_ns"], sn_written_v=coarse["sn_written_v"],
                  coarse_retention_us=coarse_right, trim_code=coarse.get("trim_code"))

    # Report a search that never read wrong as a lower bound, because the cap is a count of reads.
    if coarse_right == 0 or coarse["right_reads"] == coarse_reads:
        result.update(t_retention_us=coarse_right, lower_bound=float(coarse_right > 0))
        return result

    fine_holds = column.hold_schedule(coarse_right, fine_ratio, fine_reads)
    fine = run_pass("fine", fine_holds, 1)
    same_calibration(coarse, fine)
    fine_right = last_right(fine, fine_holds)
    if fine_right == 0:
        raise RuntimeError(f"fine pass read wrong at {coarse_right:.6g} us, which the coarse pass read right")
    if fine_right * fine_ratio > coarse_right * coarse_ratio * (1 + 1e-6):
        raise RuntimeError(f"fine pass read right beyond {coarse_right * coarse_ratio:.6g} us, "
                           "which the coarse pass read wrong")
    result.update(t_retention_us=fine_right, lower_bound=0.0, sn_last_right_v=fine["sn_last_right_v"])

    # Read the fine bracket again with gmin and abstol raised, so a figure set by the solver's
    # leakage floor moves.
    bracket = [fine_right, fine_right * fine_ratio]
    check = run_pass("gmin", bracket, gmin_factor)
    same_calibration(coarse, check)
    if check["right_reads"] != 1:
        raise RuntimeError(f"with gmin x{gmin_factor:g}, {check['right_reads']:.0f} of the 2 bracket reads are right")
    droop = result["sn_written_v"] - result["sn_last_right_v"]
    result["gmin_droop_change_pct"] = 100 * (check["sn_last_right_v"] - result["sn_last_right_v"]) / droop
    return result


def deck_pass(run_dir):
    """Each pass in an ngspice process of its own, because the co-simulated sequencer runs once a process."""
    def run_pass(name, holds_us, gmin_factor):
        lines = column.retention_deck(holds_us, gmin=column.RETENTION_GMIN * gmin_factor,
                                      abstol=column.RETENTION_ABSTOL * gmin_factor)
        found = column.figures(spice_run.run(macro_run.deck(lines, run_dir), run_dir, name))
        for needed in NEEDED:
            if needed not in found:
                raise RuntimeError(f"{name}: no {needed} in {name}.log")
        if found["right_reads"] and "sn_last_right_v" not in found:
            raise RuntimeError(f"{name}: no sn_last_right_v in {name}.log")
        return found
    return run_pass


def report(result):
    lines = []
    for name in ("busy_fall_ns", "trim_code", "sn_written_v", "coarse_retention_us", "sn_last_right_v",
                 "gmin_droop_change_pct", "lower_bound", "t_retention_us"):
        if result.get(name) is not None:
            lines.append(f"{name} = {result[name]:.6g}")
    if result["lower_bound"]:
        lines.insert(0, f"every read was right up to {result['t_retention_us']:.6g} us, "
                        "so the figure is a lower bound")
    return lines


def main():
    print("\n".join(report(search(deck_pass(Path(os.environ["SIGNOFF_DIR"]))))))


if __name__ == "__main__":
    macro_run.run_bench("retention", main)
