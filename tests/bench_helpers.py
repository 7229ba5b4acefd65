import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from make_column_benches import figures  # noqa: E402


def run_ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    return result, figures(result.stdout)


def logic_source(name, node, points, vdd=1.2):
    pairs = " ".join(f"{t}n {vdd if v else 0}" for t, v in points)
    return f"v{name} {node} 0 pwl({pairs})"


def cards(lines):
    """Deck lines with their continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += line[1:]
        else:
            joined.append(line)
    return joined
