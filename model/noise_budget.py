# ---------------------------------------------------------------------------
# noise_budget.py : jitter estimate from .noise and the ring's ISF
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from model import gains as block_gains, loop_model

ring = block_gains.ring
spice = block_gains.spice
waveform = block_gains.waveform

# ===========================================================================
# Settings
# ===========================================================================
BAND_LOW     = 1e6          # integration band of the jitter figure
BAND_HIGH    = 125e6
POINTS       = 400
KICKS        = 10           # charge kicks on ph0, one transient
KICK_CHARGE  = 1e-15
KICK_WIDTH   = 5e-12
KICK_CYCLES  = 3            # ring cycles between kicks, plus 1/KICKS so the kicks walk one cycle
QUIET_FROM   = 2.0e-9       # the ring runs undisturbed from here to the first kick
FIRST_KICK   = 3.0e-9
STEPS_CYCLE  = 200
BIAS_POINTS  = 8            # ring stage bias points over one cycle
NOISE_START  = 1e5
NOISE_STOP   = 1e11
WHITE_AT     = 1e10         # device noise this high is thermal alone
GATE_BOOST   = 0.28         # hbinv's on level above vdd (frontend bench)
SOURCES      = ("ring", "supply", "bias", "sampler", "pscp")
CAVEAT = ("estimate: the kit's model cards leave the noise section empty, so BSIM-CMG's default "
          "flicker and thermal parameters apply")


class NoiseError(RuntimeError):
    pass


# ===========================================================================
# Impulse sensitivity from charge kicks
# ===========================================================================
def kick_deck(ctx, band, vi_mid, period, output):
    """The gains' ring deck at its base levels with charge kicks on ph0."""
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    kicks = [FIRST_KICK + k * spacing for k in range(KICKS)]
    stop = kicks[-1] + (KICK_CYCLES + 1) * period
    step = period / STEPS_CYCLE
    text = ring.deck(ctx, coarse=[(0.0, band)], fine=[(0.0, block_gains.RING_FINE)], track=[(0.0, 0)],
                     vi=[(0.0, vi_mid)], stop=stop, output=output, step=step, start=ring.bias_start(ctx))
    points = [(0.0, 0.0)]
    height = 2 * KICK_CHARGE / KICK_WIDTH
    for start in kicks:
        points += [(start, 0.0), (start + KICK_WIDTH / 2, height), (start + KICK_WIDTH, 0.0)]
    text = text.replace("\n.option method=trap", "\n* charge kicks into ph0\nIkick 0 ph0 "
                        + block_gains.pumps.pwl(points) + "\n.option method=trap", 1)
    if "Ikick" not in text:
        raise NoiseError("the ring deck has no .option line to place the kicks before")
    return text, [start + KICK_WIDTH / 2 for start in kicks], stop


def kick_shifts(edges, kicks, period_hint):
    """Phase of each kick in the cycle (0 to 1 after a rising ph0 crossing) and the
    timing shift it caused (s, positive means later edges).

    The period is taken from the two edges before each kick, and the shift from the
    last edge before it against the edge two cycles after it."""
    edges = np.asarray(edges, float)
    phases, shifts = [], []
    for kick in kicks:
        before = edges[edges < kick]
        after = edges[edges > kick + 1.5 * period_hint]
        if before.size < 3 or after.size < 1:
            raise NoiseError(f"too few ph0 edges about the kick at {kick * 1e9:.3f} ns")
        period = before[-1] - before[-2]
        if abs(period / period_hint - 1) > 0.05:
            raise NoiseError(f"ring period {period * 1e12:.1f} ps before a kick, {period_hint * 1e12:.1f} ps expected")
        cycles = round((after[0] - before[-1]) / period)
        shifts.append(after[0] - before[-1] - cycles * period)
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), np.array(shifts)


def fold(time, values, rises, bins=BIAS_POINTS):
    """Values at bins evenly spaced phases of the cycles between rises."""
    result = []
    for k in range(bins):
        phase = (k + 0.5) / bins
        times = rises[:-1] + phase * np.diff(rises)
        result.append(float(np.mean(np.interp(times, time, values))))
    return np.array(result)


def kick_run(ctx, gains):
    period = 1 / gains["f_ring"]
    band = gains["band"]
    deck, kicks, _ = kick_deck(ctx, band, ctx.vdd / 2, period, "kicks.txt")
    spice.run(deck, ctx.folder, "kicks")
    data = waveform.read_wrdata(Path(ctx.folder) / "kicks.txt", ring.RECORD)
    level = ring.level_of(data)
    edges = waveform.crossings(data["time"], data["ph0"], level, "rise")
    phases, shifts = kick_shifts(edges, kicks, period)

    # undisturbed cycles for the bias points, folded on ph1's own rising crossings
    quiet = (data["time"] >= QUIET_FROM) & (data["time"] < FIRST_KICK)
    rises = waveform.crossings(data["time"][quiet], data["ph1"][quiet], level, "rise")
    if rises.size < 3:
        raise NoiseError("fewer than three quiet ring cycles ahead of the kicks")
    points = {name: fold(data["time"], data[name], rises) for name in ("ph0", "ph4", "ph1", "ph5")}
    return {"phases": phases, "sensitivity": shifts / KICK_CHARGE, "points": points,
            "vr": float(np.mean(data["vr"][quiet])), "vbp": float(np.mean(data["vbp"][quiet])),
            "level": level}


def sensitivity_at(phases, sensitivity, where):
    """ISF (s/C) at the given phases, periodic linear interpolation of the kicks."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(sensitivity)[order]
    return np.interp(np.asarray(where) % 1.0, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


# ===========================================================================
# .noise decks
# ===========================================================================
def noise_control(output, source):
    return [f".noise v({output}) {source} dec 20 {NOISE_START:g} {NOISE_STOP:g}",
            ".control", "run", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
            "wrdata spectrum.txt onoise_spectrum inoise_spectrum", "setplot noise2", "print onoise_total", ".endc", ".end"]


def run_noise(ctx, name, lines):
    folder = Path(ctx.folder) / name
    log = spice.run("\n".join(lines) + "\n", folder, name)
    path = folder / "spectrum.txt"
    if not path.is_file():
        raise NoiseError(f"{name}: no noise spectrum written")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError:
        raise NoiseError(f"{name}: garbled noise spectrum") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{name}: garbled noise spectrum")
    if np.any(data[:, 2] <= 0):
        raise NoiseError(f"{name}: zero input-referred noise, no gain from the input source")
    match = re.search(r"onoise_total\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise NoiseError(f"{name}: no onoise_total in the log")
    # spectra in V/sqrt(Hz); their ratio is the gain from the input source
    return data[:, 0], data[:, 1] ** 2, float(match.group(1)) ** 2, (data[:, 1] / data[:, 2]) ** 2


def stage_deck(ctx, levels, vr):
    """One ring stage at a bias point, out_p's short-circuit current read as a voltage."""
    in_p, in_n, out_p, out_n = levels
    return [ctx.include(), ".option rshunt=1e12",
            f"Vvr vr 0 {vr:.5f}", "Vss vss 0 0",
            f"Vin_p in_p 0 {in_p:.5f} ac 1", f"Vin_n in_n 0 {in_n:.5f}",
            f"Vout_p out_p_held 0 {out_p:.5f}", "Vsense out_p out_p_held 0",
            f"Vout_n out_n 0 {out_n:.5f}",
            "Xstage in_p in_n out_p out_n vr vss ring_stage",
            "Hsense sense 0 Vsense 1"] + noise_control("sense", "Vin_p")


def supply_deck(ctx, vbp, vr, vp_common, vi):
    """ring_supply and fine_dac at fine 32 into vr held at its running level; the noise
    current into vr read as a voltage. vbp is the input, for the bias block's share."""
    fine = block_gains.RING_FINE
    lines = [ctx.include(), ".option rshunt=1e12",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vvbp vbp 0 {vbp:.5f} ac 1",
             f"Vvp_p vp_p 0 {vp_common:.5f}", f"Vvp_n vp_n 0 {vp_common:.5f}", f"Vvi vi 0 {vi:.5f}",
             "Vtrack track 0 {vdd}",
             f"Vvr vr_held 0 {vr:.5f}", "Vsense vr vr_held 0"]
    lines += [f"Vfine{bit} fine{bit} 0 {{{'vdd' if (fine >> bit) & 1 else 0}}}" for bit in range(6)]
    lines += ["Xsupply vbp vp_p vp_n vi vr vdd ring_supply",
              "Xfine fine5 fine4 fine3 fine2 fine1 fine0 track vbp vr vdd vss fine_dac",
              "Hsense sense 0 Vsense 1"]
    return lines + noise_control("sense", "Vvbp")


def bias_deck(ctx):
    """The bias block at its operating point with the reference stopped, noise at vbp."""
    return [ctx.include(), ".option rshunt=1e9",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vref ref 0 0 ac 1",
            "Vnsel2 nsel2 0 0", "Vnsel1 nsel1 0 {vdd}", "Vnsel0 nsel0 0 0",
            "Xbias ref nsel2 nsel1 nsel0 vbp ibias_p ibias_i vdd vss bias",
            "Nn_load_p ibias_p ibias_p vss vss nmos_lvt nfin=4 l=42n",
            "Nn_load_i ibias_i ibias_i vss vss nmos_lvt nfin=2 l=42n"] + noise_control("vbp", "Vref")


def sampler_deck(ctx, crossing, vbp):
    """isobuf and sspd tracking, the ring phases at their crossing, noise at vsam_p - vsam_n."""
    return [ctx.include(), ".option rshunt=1e12",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0",
            f"Vph0 ph0 0 {crossing:.5f} ac 1", f"Vph4 ph4 0 {crossing:.5f}",
            f"Vvbp vbias 0 {vbp:.5f}",
            f"Vgate_p gate_p 0 {{vdd+{GATE_BOOST}}}", "Vgate_n gate_n 0 0",
            "Xisobuf ph0 ph4 vbuf_p vbuf_n vbias vdd vss isobuf",
            "Xsspd vbuf_p vbuf_n gate_p gate_n vsam_p vsam_n vdd vss sspd",
            f"Cpump_p vsam_p 0 {block_gains.frontend.PUMP_INPUT_F}",
            f"Cpump_n vsam_n 0 {block_gains.frontend.PUMP_INPUT_F}"] + noise_control("vsam_p,vsam_n", "Vph0")


def pump_deck(ctx, common, held):
    """pscp with pul high, vsam at its common mode, vcp held; the differential noise
    current out of vcp read as a voltage."""
    return [ctx.include(), ".option rshunt=1e12",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpul pul 0 {vdd}",
            f"Vsam_p vsam_p 0 {common:.5f} ac 1", f"Vsam_n vsam_n 0 {common:.5f}",
            "Ibias vdd ibias_p 4u",
            f"Vcp_p vcp_p_held 0 {held:.5f}", "Vsense_p vcp_p vcp_p_held 0",
            f"Vcp_n vcp_n_held 0 {held:.5f}", "Vsense_n vcp_n vcp_n_held 0",
            "Xpscp vsam_p vsam_n pul vcp_p vcp_n ibias_p vdd vss pscp",
            "Hsense sense 0 Vsense_p 1", "Hsense_n sense_n 0 Vsense_n 1"] + noise_control("sense,sense_n", "Vsam_p")


def capacitor_of(netlist_text, block, name):
    found = re.search(rf"^\.subckt\s+{block}\b(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not found:
        raise NoiseError(f"the netlist has no {block} subcircuit")
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([^}}*]+)\*cfac\}}", found.group(1), flags=re.M)
    if not match:
        raise NoiseError(f"{block} has no {name} of the form {{value*cfac}}")
    return block_gains.spice_number(match.group(1))


# ===========================================================================
# Budget
# ===========================================================================
def white_and_flicker(frequency, density):
    """Thermal floor (the density at WHITE_AT) and the excess above it."""
    floor = float(np.interp(WHITE_AT, frequency, density))
    return floor, np.clip(density - floor, 0, None)


def ring_rate(stage_spectra, isf, nodes=8):
    """PSD of the ring's timing rate (1/Hz) against frequency, from the stage spectra at
    each bias point and the ISF (s/C) at the same points."""
    frequency = stage_spectra[0][0]
    white = 0.0
    flicker = np.zeros_like(frequency)
    root = np.zeros_like(frequency)
    for (points, density), weight in zip(stage_spectra, isf):
        floor, excess = white_and_flicker(points, density)
        white += weight ** 2 * floor
        root += weight * np.sqrt(excess)
    count = len(stage_spectra)
    flicker = (root / count) ** 2
    return frequency, nodes * (white / count + flicker)


def timing_psd(offsets, frequency, rate):
    """Timing PSD (s^2/Hz) of a free ring from its timing-rate PSD."""
    return np.interp(offsets, frequency, rate) / (2 * math.pi * offsets) ** 2


def integrate(offsets, psd):
    return float(np.trapezoid(psd, offsets))


def budget(parts, gains, offsets):
    """Each source's timing PSD at the output, shaped by the loop, and its jitter (s)."""
    loop = loop_model.open_loop(gains, offsets)
    high_pass = np.abs(1 / (1 + loop)) ** 2
    low_pass = np.abs(loop / (1 + loop)) ** 2
    shaped, jitter = {}, {}
    for name, (psd, side) in parts.items():
        shaped[name] = psd * (high_pass if side == "ring" else low_pass)
        jitter[name] = math.sqrt(integrate(offsets, shaped[name]))
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return shaped, jitter, total


def run(ctx, gains, folder, plot=False):
    """Jitter from 1 to 125 MHz at the corner of ctx, each source's share too (ps)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    local = spice.Context(ctx.header, ctx.netlist, folder, ctx.corner, ctx.temp, ctx.vdd)
    netlist = Path(local.netlist).read_text()
    f_ring = gains["f_ring"]

    # ISF and the ring's bias points
    kicked = kick_run(local, gains)
    where = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    isf = sensitivity_at(kicked["phases"], kicked["sensitivity"], where)
    points = kicked["points"]
    stage_spectra = []
    for k in range(BIAS_POINTS):
        levels = (points["ph0"][k], points["ph4"][k], points["ph1"][k], points["ph5"][k])
        frequency, density, _, _ = run_noise(local, f"stage{k}", stage_deck(local, levels, kicked["vr"]))
        stage_spectra.append((frequency, density))
    frequency, rate = ring_rate(stage_spectra, isf)

    # supply side: header, transconductors and fine bank into vr, and the bias block through vbp
    supply = run_noise(local, "supply", supply_deck(local, kicked["vbp"], kicked["vr"],
                                                     gains.get("vp_common", ctx.vdd - 0.05), ctx.vdd / 2))
    bias = run_noise(local, "bias", bias_deck(local))
    df_di = gains["df_di"]
    supply_rate = supply[1] * (df_di / f_ring) ** 2
    # the supply deck's input is vbp, so its gain is the current into vr a volt of vbp
    bias_rate = bias[1] * np.interp(bias[0], supply[0], supply[3]) * (df_di / f_ring) ** 2

    # sampled side: isobuf and sspd, pscp, each a white error a sample
    sampler = run_noise(local, "sampler", sampler_deck(local, kicked["level"], kicked["vbp"]))
    sample_variance = sampler[2]
    held = ctx.vdd - 0.1
    pump = run_noise(local, "pscp", pump_deck(local, gains["vsam_common"], held))
    cs = capacitor_of(netlist, "pscp", "Cs_p") * block_gains.scaled_passives(local)[1]
    pump_floor, _ = white_and_flicker(pump[0], pump[1])
    pump_variance = pump_floor * gains["t_pul"] / 2 / cs ** 2 / gains["gcp"] ** 2
    kdet = gains["kdet"]
    f_ref = gains["f_ref"]

    offsets = np.geomspace(BAND_LOW, BAND_HIGH, POINTS)
    parts = {"ring": (timing_psd(offsets, frequency, rate), "ring"),
             "supply": (timing_psd(offsets, supply[0], supply_rate), "ring"),
             "bias": (timing_psd(offsets, bias[0], bias_rate), "ring"),
             "sampler": (np.full(offsets.size, 2 * sample_variance / kdet ** 2 / f_ref), "reference"),
             "pscp": (np.full(offsets.size, 2 * pump_variance / kdet ** 2 / f_ref), "reference")}
    shaped, jitter, total = budget(parts, gains, offsets)
    print(f"# noise budget, {CAVEAT}")
    for name in SOURCES:
        print(f"# {name}: {jitter[name] * 1e12:.3f} ps")
    if plot:
        write_plot(offsets, shaped, gains, spice.ROOT / "doc" / "plots" / "phase_noise.png")
    figures = {"jitter_ps": total * 1e12}
    figures.update({f"jitter_{name}_ps": jitter[name] * 1e12 for name in SOURCES})
    return figures


def write_plot(offsets, shaped, gains, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f_out = gains["n"] * gains["f_ref"]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    total = np.zeros_like(offsets)
    for name in SOURCES:
        total += shaped[name]
        axes.semilogx(offsets, 10 * np.log10((2 * math.pi * f_out) ** 2 * shaped[name] / 2), label=name)
    axes.semilogx(offsets, 10 * np.log10((2 * math.pi * f_out) ** 2 * total / 2), "k", label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at tt, estimate", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
