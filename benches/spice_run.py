import re
import subprocess
from pathlib import Path

# lines that void a run, from any of the benches' logs
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|interrupted due to error|simulation interrupted"
                   r"|no such command|no such vector|not available|unknown subckt|could not find", re.I | re.M)


def run(lines, folder, name, log_name=None, timeout=None):
    """Write the deck name.sp into folder and run ngspice on it there. Return the log, which is also written
    to name.log or log_name; an exit code or an error line raises RuntimeError naming the log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log_path = folder / (log_name or f"{name}.log")
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    failure = ERROR.search(log)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}); see {log_path}")
    return log
