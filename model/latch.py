BITS = 5
CODES = 1 << BITS
CENTRE_CODE = CODES // 2

# trim bench at tt on the drawn column, 2.16 to 2.84 mV over the five corners
STEP_MV = 2.63


# The offset is the input difference V(INP) - V(INN) at which Q flips at the centre code, planted
# as the calibration bench plants it, by a threshold shift of the INP device. A positive offset
# gives Q = 1 (INP below INN) at equal inputs. Each code above the centre adds current on the INP
# side and lowers the flip point by one step, so the search ends higher for a higher offset. The
# half-step leg beside INN is on while CAL is high and raises the flip point by half a step.
class Latch:
    def __init__(self, offset_mv, step_mv=STEP_MV, half_step_mv=None):
        if not step_mv > 0:
            raise ValueError(f"trim step of {step_mv} mV, not a positive step")
        self.offset_mv = float(offset_mv)
        self.step_mv = float(step_mv)
        self.half_step_mv = 0.5 * self.step_mv if half_step_mv is None else float(half_step_mv)

    def flip_point_mv(self, code, calibrating):
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise ValueError(f"trim code {code!r} is not a {BITS}-bit code")
        point = self.offset_mv - self.step_mv * (code - CENTRE_CODE)
        if calibrating:
            point += self.half_step_mv
        return point

    def decide(self, input_mv, code, calibrating):
        """Q after a strobe, or None where the inputs or the code are unknown."""
        if input_mv is None or code is None:
            return None
        return 1 if input_mv < self.flip_point_mv(code, calibrating) else 0


def ideal_code(offset_mv, step_mv=STEP_MV):
    """Code that leaves the smallest offset in a read, clamped to the trim range."""
    code = int(round(CENTRE_CODE + offset_mv / step_mv))
    return min(max(code, 0), CODES - 1)


def within_range(offset_mv, step_mv=STEP_MV):
    """True where some code brings the read offset within half a step of zero."""
    return -(CENTRE_CODE + 0.5) * step_mv <= offset_mv <= (CODES - 1 - CENTRE_CODE + 0.5) * step_mv


def search(latch):
    """Final code of the sequencer's search with the inputs shorted, bit 4 first."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if latch.decide(0.0, trial, calibrating=True):
            code = trial
    return code
