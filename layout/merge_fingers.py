import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def joined(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with parallel fingers of one MOS device drawn as one device of ng fingers.

    Fingers are parallel when they share gate, bulk, model, length and the pair of diffusion nets in
    either order. Widths and junction areas and perimeters add, and ng counts the fingers.
    """
    out, devices, order = [], {}, []
    for line in joined(text):
        words = line.split()
        if not words or words[0][0].lower() != "x" or len(words) < 6 or words[5].lower() not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if any(key not in params for key in SUMMED + ("l",)):
            raise ValueError(f"{name} lacks one of {', '.join(SUMMED)} or l")
        fingers = int(value(params.pop("ng", "1")))
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (frozenset((drain, source)), gate, bulk, model.lower(), fixed)
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                            "fixed": dict(fixed), "ng": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        merged = devices[key]
        flipped = drain != merged["nets"][0] and drain != source
        merged["ng"] += fingers
        merged["w"] += value(params["w"])
        merged["ad"] += value(params["as" if flipped else "ad"])
        merged["as"] += value(params["ad" if flipped else "as"])
        merged["pd"] += value(params["ps" if flipped else "pd"])
        merged["ps"] += value(params["pd" if flipped else "ps"])
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        merged = devices[item]
        sizes = " ".join(f"{k}={merged[k]:.6g}" for k in SUMMED)
        fixed = " ".join(f"{k}={v}" for k, v in merged["fixed"].items())
        lines.append(f"{merged['name']} {' '.join(merged['nets'])} {merged['model']} {sizes} {fixed} ng={merged['ng']}")
    return "\n".join(lines) + "\n"


def main(source, target):
    text = Path(source).read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{source} holds no subcircuit")
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by layout/merge_fingers.py\n" + merge(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
