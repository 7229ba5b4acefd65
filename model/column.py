import math
from statistics import NormalDist, fmean, stdev

from model.parameters import Curve

ARRAY_CELLS = 256
INTEGRATION_STEPS = 4000


def leakage(parameters, sample=None):
    """I_leak(V) out of the storage node: write device towards WBL plus the read device's gate current."""
    source = parameters.samples[sample] if sample is not None else parameters.nominal
    return source.write_leakage.plus(source.gate_leakage)


def needed_swing(parameters, offset_v=0.0):
    """Bit-line swing that a one must make by the strobe: reference offset, word-line kick and latch offset."""
    return parameters.vdd - parameters.vref + parameters.kick_v + offset_v


def readable_level(parameters, read_current, offset_v=0.0):
    """V_min, where I_read(V) x t_sense = C_RBL x swing; above every swept level gives +inf."""
    target = parameters.rbl_capacitance_f * needed_swing(parameters, offset_v) / parameters.sense_time_s
    level = read_current.solve(target)
    if level <= read_current.voltages[0]:
        raise ValueError(f"{read_current.name} reaches {target:.3g} A already at {level:.3f} V, the foot of "
                         "the sweep, so the readable level lies below it")
    return level


def retention_time(capacitance, current, v_min, v_written, steps=INTEGRATION_STEPS):
    """Integral of C_SN(V) / I_leak(V) dV from v_min to v_written (seconds); zero if v_min is not below."""
    if not v_min < v_written:
        return 0.0
    width = (v_written - v_min) / steps
    total = 0.0
    for k in range(steps + 1):
        v = v_min + k * width
        weight = 1 if k in (0, steps) else (4 if k % 2 else 2)
        i = current.at(v)
        if not i > 0:
            raise ValueError(f"leakage {i:g} A at {v:.4f} V does not discharge the storage node")
        total += weight * capacitance.at(v) / i
    return total * width / 3


def decay(capacitance, current, v_min, v_written, points=60):
    """(t, V) of the stored one from v_written down to v_min."""
    levels = [v_written - (v_written - v_min) * k / (points - 1) for k in range(points)]
    return [(retention_time(capacitance, current, v, v_written, steps=200), v) for v in levels]


def cell_retention(parameters, sample=None, offset_v=0.0):
    """Retention of the nominal cell, or of one mismatch sample, with a latch offset taken from the swing."""
    source = parameters.samples[sample] if sample is not None else parameters.nominal
    v_min = readable_level(parameters, source.read_current, offset_v)
    return retention_time(parameters.storage_capacitance, leakage(parameters, sample), v_min,
                          parameters.written_level_v), v_min


def log_normal(values):
    """Mean and sigma of ln(values); needs two or more positive values."""
    if len(values) < 2 or min(values) <= 0:
        raise ValueError(f"a log-normal fit needs two or more positive values, not {values}")
    logs = [math.log(v) for v in values]
    return fmean(logs), stdev(logs)


def worst_of(mean, sigma, cells=ARRAY_CELLS):
    """Median of the lowest of `cells` log-normal draws."""
    return math.exp(mean + sigma * NormalDist().inv_cdf(1 - 0.5 ** (1 / cells)))


def bit_error_rate(mean, sigma, refresh_s):
    """Share of cells whose retention is shorter than the refresh interval."""
    return NormalDist().cdf((math.log(refresh_s) - mean) / sigma)


def spread(parameters, offset_v):
    """Per-sample retentions and readable levels, with the offset bound taken from every sample's swing."""
    times, levels = [], []
    for k in range(len(parameters.samples)):
        t, v = cell_retention(parameters, k, offset_v)
        times.append(t)
        levels.append(v)
    return times, levels


def leakage_sigma(parameters, v):
    """Sigma of ln I_leak at one storage-node level over the mismatch samples."""
    return log_normal([leakage(parameters, k).at(v) for k in range(len(parameters.samples))])[1]


def refresh_for_rate(mean, sigma, rate):
    """Longest refresh interval whose bit-error rate stays at rate."""
    return math.exp(mean + sigma * NormalDist().inv_cdf(rate))


def ber_table(mean, sigma, first_s, last_s, points=25):
    ratio = (last_s / first_s) ** (1 / (points - 1))
    return [(first_s * ratio ** k, bit_error_rate(mean, sigma, first_s * ratio ** k)) for k in range(points)]


def predict(parameters, offset_bound_v):
    """Nominal retention, the worst of 256 cells and the log-normal fit of the mismatch samples."""
    nominal_s, v_min = cell_retention(parameters)
    times, levels = spread(parameters, offset_bound_v)
    # A sample that cannot hold a one at all makes the array's worst cell zero.
    if min(times) == 0:
        return {"retention_s": nominal_s, "v_min": v_min, "times_s": times, "levels_v": levels,
                "log_mean": None, "log_sigma": None, "worst_of_256_s": 0.0}
    mean, sigma = log_normal(times)
    return {"retention_s": nominal_s, "v_min": v_min, "times_s": times, "levels_v": levels,
            "log_mean": mean, "log_sigma": sigma, "worst_of_256_s": worst_of(mean, sigma)}


__all__ = ["Curve", "ber_table", "bit_error_rate", "cell_retention", "decay", "leakage", "leakage_sigma",
           "log_normal", "needed_swing", "refresh_for_rate", "predict", "readable_level", "retention_time", "spread", "worst_of"]
