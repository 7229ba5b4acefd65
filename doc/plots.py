import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
HOT_CORNERS = ("ff_hot", "fs_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SIZE = (6.0, 3.6)
DPI = 110


def figures(path):
    """Every 'name = number' line of a log; a missing log fails."""
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    return {m[1]: float(m[2]) for m in map(FIGURE.match, path.read_text().splitlines()) if m}


def sample_folders(run, bench, corner):
    folders = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise FileNotFoundError(f"no samples of {bench} at {corner} under {run}")
    return folders


def offsets(run):
    """Untrimmed and trimmed offset of each sample, by corner, from the offset bench's post logs."""
    found = {}
    for corner in CORNERS:
        pairs = []
        for folder in sample_folders(run, "offset", corner):
            values = figures(folder / "post.log")
            pairs.append((values["offset_untrimmed_mv"], values["offset_trimmed_signed_mv"]))
        found[corner] = pairs
    return found


def transfer(run):
    """Offset at each code, by corner, from the transfer bench's records."""
    found = {}
    for corner in CORNERS:
        log = run / "spec" / "transfer" / corner / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"no {log}")
        points = sorted((int(code), 1000 * float(value)) for code, value in
                        re.findall(r"^transfer_point (\d+) ([-+0-9.eE]+)\s*$", log.read_text(), re.M))
        if [code for code, _ in points] != list(range(32)):
            raise ValueError(f"{log} holds codes {[code for code, _ in points]}, not 0 to 31")
        found[corner] = points
    return found


def traces(path, names):
    """Columns of an ngspice wrdata file, each vector as a (time, value) pair."""
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 * len(names):
        raise ValueError(f"{path} does not hold {len(names)} traces")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(names)}


def table(path):
    """Rows of a CSV that a bench wrote, as dictionaries; a missing or empty file fails."""
    import csv
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no row")
    return rows


def decay(run, corner):
    """(t_us, v) of the storage node by source, transistors and model."""
    found = {"transistors": [], "model": []}
    for row in table(run / "spec" / "model" / corner / "decay.csv"):
        if row["source"] not in found:
            raise ValueError(f"decay.csv names an unknown source {row['source']}")
        found[row["source"]].append((float(row["t_us"]), float(row["v"])))
    if not all(found.values()):
        raise ValueError(f"the decay of {corner} lacks a source")
    return {source: sorted(points) for source, points in found.items()}


def bit_errors(run, corner):
    return [(float(row["refresh_us"]), float(row["bit_error_rate"]))
            for row in table(run / "spec" / "model_array" / corner / "bit_error_rate.csv")]


def draw_decay(run, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(HOT_CORNERS, ("tab:red", "tab:blue")):
        found = decay(run, corner)
        floor = figures(run / "spec" / "model" / corner / "command.log")["readable_level_v"]
        axes.plot(*zip(*found["transistors"]), color=colour, lw=1.2, label=f"{corner}, transistors")
        axes.plot(*zip(*found["model"]), color=colour, ls="none", marker="o", ms=2.5, mfc="none",
                  label=f"{corner}, model")
        axes.axhline(floor, color=colour, lw=0.6, ls=":")
    axes.set_xscale("log")
    axes.set_xlabel("time after the write (us)")
    axes.set_ylabel("storage node (V)")
    axes.set_title("extracted column (lines), model (circles), lowest readable level (dotted)", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "sn_decay.png")


def draw_bit_errors(run, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(t, rate) for t, rate in bit_errors(run, corner) if rate > 0]
        axes.plot(*zip(*points), marker=".", ms=3, lw=1, label=corner)
    axes.axvline(20, color="black", lw=0.8, ls=":")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(1e-12, 1)
    axes.set_xlabel("refresh interval (us)")
    axes.set_ylabel("bit-error rate")
    axes.set_title("column model, 40 mismatch samples as log-normal; dotted: 20 us", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "bit_errors.png")


def pyplot():
    # Import on drawing only, so the readers are tested without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw_offsets(run, out):
    plt = pyplot()
    found = offsets(run)
    figure, axes = plt.subplots(figsize=SIZE)
    for k, corner in enumerate(CORNERS):
        untrimmed = [pair[0] for pair in found[corner]]
        trimmed = [pair[1] for pair in found[corner]]
        axes.scatter([k - 0.15] * len(untrimmed), untrimmed, s=8, color="tab:gray",
                     label="before trim" if k == 0 else None)
        axes.scatter([k + 0.15] * len(trimmed), trimmed, s=8, color="tab:blue",
                     label="after trim" if k == 0 else None)
    axes.axhspan(-3, 3, color="tab:blue", alpha=0.1, lw=0)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("latch input offset (mV)")
    axes.set_title("40 mismatch samples at each corner", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, out / "offset_trim.png")


def draw_transfer(run, out):
    plt = pyplot()
    found = transfer(run)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, values = zip(*found[corner])
        axes.plot(codes, values, marker=".", ms=4, lw=1, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("flip point, RBL - VREF (mV)")
    axes.set_title("latch flip point against trim code, nominal devices, extracted column", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "trim_transfer.png")


def draw_read(run, out):
    plt = pyplot()
    corner = "ss_cold"
    folder = run / "spec" / "access" / corner
    values = figures(folder / "run.log")
    time, trace = traces(folder / "access_traces.txt", ("rwl", "sae", "rbl", "vref", "q"))
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), sharey=True)
    for axes, (title, start) in zip(panels, (("one after a zero", values["one_start"]),
                                            ("zero after a one", values["zero_start"]))):
        begin, end = start * 1e9 - 1.0, start * 1e9 + 6.0
        window = [k for k, t in enumerate(time) if begin <= t <= end]
        for name, label in (("rwl", "RWL"), ("sae", "strobe"), ("rbl", "RBL"), ("vref", "VREF"), ("q", "Q")):
            axes.plot([time[k] - start * 1e9 for k in window], [trace[name][k] for k in window], lw=1, label=label)
        axes.set_title(f"read of a {title}", fontsize=10)
        axes.set_xlabel("time after RWL at 50% (ns)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("V")
    panels[1].legend(fontsize=8, loc="center right")
    figure.suptitle(f"slowest read, {corner}, extracted column", fontsize=10)
    save(figure, out / "read_slowest.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--transfer", type=Path, default=Path("build/transfer/run"))
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args()
    try:
        draw_offsets(args.run, args.out)
        draw_read(args.run, args.out)
        draw_decay(args.run, args.out)
        draw_bit_errors(args.run, args.out)
        draw_transfer(args.transfer, args.out)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
