# ---------------------------------------------------------------------------
# loop_model.py : sampled loop equations, bandwidth and phase margin
# ---------------------------------------------------------------------------
import math

import numpy as np
from scipy.linalg import expm

# Gains the loop needs, as model/gains.py returns them
REQUIRED = ("f_ref", "n", "kdet", "gcp", "share", "kvco_p", "qi", "ri", "ci", "c2", "kvco_i", "delay")

GRID_POINTS = 4000     # frequency points up to half the reference
LOWEST_HZ   = 1e4


class ModelError(ValueError):
    pass


def check(gains):
    """The gains as floats, every one present, finite and of the right sign."""
    if not isinstance(gains, dict):
        raise ModelError(f"gains must be a dict, got {type(gains).__name__}")
    missing = [name for name in REQUIRED if name not in gains]
    if missing:
        raise ModelError(f"gains lack {' '.join(missing)}")
    values = {}
    for name in REQUIRED:
        try:
            values[name] = float(gains[name])
        except (TypeError, ValueError):
            raise ModelError(f"gain {name} is not a number: {gains[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"gain {name} is not finite")
    for name in ("f_ref", "n", "kdet", "gcp", "kvco_p", "ri", "ci", "c2"):
        if values[name] <= 0:
            raise ModelError(f"gain {name} must be positive, got {values[name]:g}")
    for name in ("qi", "kvco_i", "delay"):
        if values[name] < 0:
            raise ModelError(f"gain {name} must not be negative, got {values[name]:g}")
    if not 0 < values["share"] <= 1:
        raise ModelError(f"share must lie in (0, 1], got {values['share']:g}")
    pul = float(gains.get("t_pul", 0.5 / values["f_ref"]))
    if not 0 < pul <= 1 / values["f_ref"]:
        raise ModelError(f"t_pul must lie within one reference period, got {pul:g}")
    values["t_pul"] = pul
    return values


# ===========================================================================
# Cycle map
# ===========================================================================
# State at a sampling instant, output phase first:
#   theta  output timing advance (s)
#   vi     integral voltage at the ring (V)
#   vx     Ci's node, iscp's output (V)
#   vp     proportional difference held by dtscf (V)
#   u      sampled difference of this cycle (V)
#   w1..wm samples of earlier cycles, for a delay beyond one period
THETA, VI, VX, VP, U = range(5)


def _flow(values, pumping):
    """Continuous dynamics between events, with iscp on (pumping) or off."""
    f = values["n"] * values["f_ref"]
    size = 5
    a = np.zeros((size, size))
    a[THETA, VP] = values["kvco_p"] / f
    a[THETA, VI] = values["kvco_i"] / f
    tau_out = values["ri"] * values["c2"]
    a[VI, VI], a[VI, VX] = -1 / tau_out, 1 / tau_out
    a[VX, VX], a[VX, VI] = -1 / (values["ri"] * values["ci"]), 1 / (values["ri"] * values["ci"])
    if pumping:
        a[VX, U] = values["qi"] / values["t_pul"] / values["ci"]
    return a


def cycle_matrices(gains):
    """One reference cycle as z[k+1] = A z[k] + B e[k], with e the sampled timing error.

    Sampling puts kdet e into u. iscp pumps qi u over t_pul from the sample, and dtscf
    moves vp a share of the way to gcp u at the delay after the sample, or to the
    sample of m cycles before when the delay exceeds m periods."""
    values = check(gains)
    period = 1 / values["f_ref"]
    whole, rest = divmod(values["delay"], period)
    whole = int(whole)
    size = 5 + whole

    def embed(small):
        big = np.eye(size)
        big[:5, :5] = small
        return big

    # events within the cycle, in order
    events = sorted([(values["t_pul"], "pul_end"), (rest, "update")])
    transition = np.eye(size)
    now = 0.0
    for when, kind in events:
        span = when - now
        if span > 0:
            transition = embed(expm(_flow(values, now < values["t_pul"]) * span)) @ transition
        now = when
        if kind == "update":
            jump = np.eye(size)
            source = U if whole == 0 else 5 + whole - 1
            jump[VP, VP] = 1 - values["share"]
            jump[VP, source] = values["share"] * values["gcp"]
            transition = jump @ transition
    if period > now:
        transition = embed(expm(_flow(values, now < values["t_pul"]) * (period - now))) @ transition

    # shift the sample pipeline ready for the next cycle
    shift = np.eye(size)
    if whole:
        shift[5:, :] = 0
        shift[5, U] = 1
        for index in range(1, whole):
            shift[5 + index, 5 + index - 1] = 1
    transition = shift @ transition

    # sampling clears u and loads kdet e
    load = np.eye(size)
    load[U, U] = 0
    b = np.zeros(size)
    b[U] = values["kdet"]
    return transition @ load, transition @ b


def open_loop(gains, frequencies):
    """Open-loop transfer from the sampled error to the output phase at the next samples."""
    a, b = cycle_matrices(gains)
    period = 1 / float(gains["f_ref"])
    c = np.zeros(len(b))
    c[THETA] = 1
    result = []
    identity = np.eye(len(b))
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * math.pi * frequency * period)
        result.append(c @ np.linalg.solve(z * identity - a, b))
    return np.array(result)


def closed_loop(gains, frequencies):
    """Phase transfer from reference to output, both sampled."""
    loop = open_loop(gains, frequencies)
    return loop / (1 + loop)


# ===========================================================================
# Figures
# ===========================================================================
def _grid(gains):
    nyquist = 0.5 * float(gains["f_ref"])
    return np.geomspace(LOWEST_HZ, nyquist * 0.999, GRID_POINTS)


def _first_crossing(frequencies, values, level):
    """Lowest frequency where values fall through level, log-interpolated."""
    below = np.flatnonzero(values < level)
    if below.size == 0 or below[0] == 0:
        return None
    index = below[0]
    low, high = values[index - 1], values[index]
    fraction = (low - level) / (low - high)
    return float(math.exp(math.log(frequencies[index - 1])
                          + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))))


def bandwidth(gains):
    """Closed-loop -3 dB bandwidth (Hz)."""
    frequencies = _grid(gains)
    magnitude = np.abs(closed_loop(gains, frequencies))
    found = _first_crossing(frequencies, magnitude, 1 / math.sqrt(2))
    if found is None:
        raise ModelError("the closed loop stays above -3 dB up to half the reference")
    return found


def crossover(gains):
    """Open-loop unity-gain frequency (Hz)."""
    frequencies = _grid(gains)
    found = _first_crossing(frequencies, np.abs(open_loop(gains, frequencies)), 1.0)
    if found is None:
        raise ModelError("the open-loop gain stays above 1 up to half the reference")
    return found


def phase_margin(gains):
    """Open-loop phase margin (degrees) at the crossover, the sampling delay included."""
    loop = open_loop(gains, [crossover(gains)])[0]
    return 180.0 + math.degrees(np.angle(loop))


def stable(gains):
    a, b = cycle_matrices(gains)
    closed = a - np.outer(b, np.eye(len(b))[THETA])
    return bool(np.max(np.abs(np.linalg.eigvals(closed))) < 1)


def figures(gains):
    """Bandwidth, crossover (MHz) and phase margin (deg) of one gain set; unstable fails."""
    if not stable(gains):
        raise ModelError("the sampled loop is unstable with these gains")
    return {"bandwidth_mhz": bandwidth(gains) / 1e6, "crossover_mhz": crossover(gains) / 1e6,
            "phase_margin_deg": phase_margin(gains)}


def phase_step(gains, step_s, cycles):
    """Sampled timing error (s) at each reference cycle after a reference phase step.

    The step lands just before the first sample. A positive error means the output
    lags the reference."""
    return phase_response(gains, step_s, 0.0, cycles)


def phase_response(gains, step_s, residue, cycles):
    """Sampled timing error (s) at each reference cycle from an initial error step_s and a
    ring whose free-running frequency is off by residue (relative, positive when fast).

    The free-running error advances the output by residue times the time since the first
    sample, on top of what the loop moves it."""
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, got {cycles!r}")
    if not math.isfinite(float(step_s)):
        raise ModelError("the step is not finite")
    if not math.isfinite(float(residue)) or abs(float(residue)) >= 0.1:
        raise ModelError(f"the frequency residue must be finite and under 10 %, got {residue!r}")
    a, b = cycle_matrices(gains)
    period = 1 / float(gains["f_ref"])
    state = np.zeros(len(b))
    errors = []
    for cycle in range(int(cycles)):
        error = float(step_s) - float(residue) * cycle * period - state[THETA]
        errors.append(error)
        state = a @ state + b * error
    return np.array(errors)
