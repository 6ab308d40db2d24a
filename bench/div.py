# ============================================================================
# div.py        feedback divider range, current and lock timing
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

# ---------------------------------------------------------------- settings

TANK_CM         = 0.81      # V, tank common mode from the vco bench at tt
SWING           = 0.545     # V, peak on each side (1.09 V differential)
SOURCE_OHM      = 100       # tank source impedance on each side
VCM             = 0.95      # V, from the bias block
REVIEW_GHZ      = 4.0
RANGE_LOW_GHZ   = 3.5
RANGE_HIGH_GHZ  = 4.6
BISECT_STEPS    = 3
STEPS_A_CYCLE   = 50
SETTLE_CYCLES   = 1         # output cycles before the checks
CHECK_CYCLES    = 3
REF_MHZ         = 125.0
REF_EDGE_PS     = 80
PHASE_CYCLES    = 3         # reference cycles of the run that finds fb's phase
LOCK_START      = 2         # reference cycles before the lock checks
LOCK_CLK_CYCLES = 2
MARGIN_LOW      = 0.25      # clock amplitude search, fraction of the first stage's swing
MARGIN_HIGH     = 2.0
MARGIN_RATIO    = 2 ** (1 / 8)
STAGE_SETTLE    = 8         # output cycles of the second stage before its check
STAGE_CHECK     = 16

# Every stage holds its period within 0.75 output cycles of the start, and
# fb's phase, the clearance and the lag repeat to within 1 ps from the
# second reference cycle, so one settling cycle and short lock runs are enough.

# node, division ratio and period tolerance of each checked stage
STAGES = (("v(d4c)", 4, 0.05), ("v(d8)", 8, 0.03), ("v(d16)", 16, 0.02), ("v(fb)", 32, 0.01))


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- waveform file

def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name}")
    return waves[name]


# ---------------------------------------------------------------- waveform checks

def edges(time, wave, half, rising=True):
    """Interpolated crossings of half; rising, falling (False) or both (None)."""
    above = wave >= half
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (half - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods_ok(time, wave, expected, start, tolerance, half):
    rises = edges(time, wave, half)
    rises = rises[rises >= start]
    if len(rises) < 3:
        return False
    return bool(np.all(np.abs(np.diff(rises) / expected - 1) < tolerance))


def average(time, wave, start):
    keep = time >= start
    return np.trapezoid(wave[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def divides(waves, freq, start, vdd):
    """True when every stage runs at its ratio and fb swings rail to rail."""
    time = column(waves, "time")
    fb = column(waves, "v(fb)")[time >= start]
    if not all(periods_ok(time, column(waves, node), ratio / freq, start, tolerance, vdd / 2)
               for node, ratio, tolerance in STAGES):
        return False
    return bool(fb.min() < 0.2 * vdd and fb.max() > 0.8 * vdd)


def range_end(divides_at, inside, outside, steps=BISECT_STEPS):
    """Last dividing frequency from inside towards outside.

    Returns the frequency and whether it is only a bound: when the chain
    still divides at outside, the true end lies beyond the checked range.
    """
    if divides_at(outside):
        return outside, True
    for _ in range(steps):
        middle = round((inside + outside) / 2, 4)
        if divides_at(middle):
            inside = middle
        else:
            outside = middle
    return inside, False


def stage_swing(waves, start):
    """Peak amplitude on each side of the first stage's output, and its common mode."""
    time = column(waves, "time")
    keep = time >= start
    plus = column(waves, "v(d2)")[keep]
    minus = column(waves, "v(d2b)")[keep]
    if len(plus) < 2:
        raise MeasureError("no first-stage output in the checked window")
    difference = plus - minus
    return (difference.max() - difference.min()) / 4, float(np.mean(plus + minus) / 2)


def stage_divides(waves, clock, start, vdd):
    """True when the converter after the second stage toggles at half its clock."""
    time = column(waves, "time")
    out = column(waves, "v(d4c)")[time >= start]
    if not periods_ok(time, column(waves, "v(d4c)"), 2 / clock, start, 0.05, vdd / 2):
        return False
    return bool(out.min() < 0.2 * vdd and out.max() > 0.8 * vdd)


def clock_margin(divides_at, low=MARGIN_LOW, high=MARGIN_HIGH, ratio=MARGIN_RATIO):
    """Swing the first stage gives over the least that the second stage needs.

    divides_at takes the clock amplitude as a fraction of the first stage's
    swing. Returns the margin and whether it is only a bound, which it is
    when the stage divides down to low (margin at least 1/low) or fails at
    high (margin below 1/high).
    """
    # Walk down from high and stop at the first failure. Near its threshold
    # the stage can pull towards its own oscillation and divide again over a
    # narrower band below a failing one, which a bisection would count.
    count = round(np.log(high / low) / np.log(ratio))
    fractions = [round(high / ratio ** step, 4) for step in range(count + 1)]
    if not divides_at(fractions[0]):
        return 1 / high, True
    for above, fraction in zip(fractions, fractions[1:]):
        if not divides_at(fraction):
            return 1 / above, False
    return 1 / fractions[-1], True


# ---------------------------------------------------------------- lock timing

def fb_delay(waves, period, edge, half):
    """Reference delay that puts ref's mid-edge on fb's last rise."""
    rises = edges(column(waves, "time"), column(waves, "v(fb)"), half)
    if len(rises) < 2:
        raise MeasureError(f"fb rose {len(rises)} times in the phase run")
    return (rises[-1] - edge / 2) % period


def lock_timing(waves, start, half):
    """ref to fb offset, smallest clk to fbq clearance and mean fbq lag."""
    time = column(waves, "time")
    ref_rises = edges(time, column(waves, "v(ref)"), half)
    fb_rises = edges(time, column(waves, "v(fb)"), half)
    fbq_rises = edges(time, column(waves, "v(fbq)"), half)
    fbq_edges = edges(time, column(waves, "v(fbq)"), half, rising=None)
    clk_rises = edges(time, column(waves, "v(clk)"), half)
    clk_rises = clk_rises[clk_rises >= start]
    fb_checked = fb_rises[fb_rises >= start]
    if len(ref_rises) == 0 or len(fb_checked) == 0 or len(clk_rises) == 0 or len(fbq_edges) == 0:
        raise MeasureError("no ref, fb, clk or fbq edge in the checked window")

    offset = min(abs(fb_rises[-1] - ref) for ref in ref_rises)
    clear = min(np.min(np.abs(fbq_edges - rise)) for rise in clk_rises)
    lags = [fbq_rises[fbq_rises > rise][0] - rise for rise in fb_checked if np.any(fbq_rises > rise)]
    if not lags:
        raise MeasureError("no fbq rise after a checked fb rise")
    return offset, clear, float(np.mean(lags))


# ---------------------------------------------------------------- runs

def drive(freq):
    """Parameters of the tank drive shared by both decks."""
    return {"freq": f"{freq:.6g}", "tank_cm": TANK_CM, "swing": SWING, "source_ohm": SOURCE_OHM,
            "vcm_v": VCM, "tmax": f"{1 / (STEPS_A_CYCLE * freq):.4g}"}


class Bench:
    def __init__(self):
        self.vdd = spicerun.corner()["vdd"]
        self.cpu = 0.0
        self.chains = {}

    def chain_run(self, ghz):
        if ghz in self.chains:
            return self.chains[ghz]
        freq = ghz * 1e9
        out_period = 32 / freq
        stop = (SETTLE_CYCLES + CHECK_CYCLES) * out_period
        name = f"chain_{ghz * 1000:.0f}mhz"
        _, folder, seconds = spicerun.plain("div_chain", name, {**drive(freq), "stop": f"{stop:.4g}"})
        self.cpu += seconds
        waves = measure.read_wrdata(folder / "waves.txt")

        time = column(waves, "time")
        start = SETTLE_CYCLES * out_period - 0.5 / freq
        tails = [key for key in waves if key.startswith("@m.x1.xmt")]
        if len(tails) != 2:
            raise MeasureError(f"{name}: {len(tails)} tail currents in the waves, 2 expected")
        swing, common = stage_swing(waves, start)
        result = {
            "ok": divides(waves, freq, start, self.vdd),
            "swing": swing,
            "common": common,
            "supply_ma": -1e3 * average(time, column(waves, "i(vdd)"), start),
            "tail_ua": 1e6 * sum(average(time, waves[key], start) for key in tails),
        }
        print(f"# {ghz:.4f} GHz {'divides' if result['ok'] else 'fails'} ({seconds:.0f} s)")
        self.chains[ghz] = result
        return result

    def divides_at(self, ghz):
        return self.chain_run(ghz)["ok"]

    def stage_run(self, ghz, amplitude, common):
        clock = ghz * 1e9 / 2
        stop = (STAGE_SETTLE + STAGE_CHECK) * 2 / clock
        name = f"stage_{ghz * 1000:.0f}mhz_{amplitude * 1000:.0f}mv"
        values = {"freq": f"{clock:.6g}", "amp": f"{amplitude:.4g}", "stage_cm": f"{common:.4g}",
                  "vcm_v": VCM, "stop": f"{stop:.4g}", "tmax": f"{1 / (STEPS_A_CYCLE * clock):.4g}"}
        _, folder, seconds = spicerun.plain("div_stage", name, values)
        self.cpu += seconds
        waves = measure.read_wrdata(folder / "waves.txt")
        return stage_divides(waves, clock, STAGE_SETTLE * 2 / clock, self.vdd)

    def lock_run(self, name, delay, cycles):
        period = 1e-6 / REF_MHZ
        values = {**drive(32 / period), "ref_delay": f"{delay:.5g}", "ref_edge": f"{REF_EDGE_PS}p",
                  "ref_period": f"{period:.5g}", "stop": f"{cycles * period:.4g}"}
        _, folder, seconds = spicerun.plain("div_lock", name, values, stdcells=True)
        self.cpu += seconds
        return measure.read_wrdata(folder / "waves.txt")


def main():
    bench = Bench()
    half = bench.vdd / 2

    # dividing range
    review = bench.chain_run(REVIEW_GHZ)
    spicerun.emit("cml_tail_ua", review["tail_ua"])
    spicerun.emit("div_ma", review["supply_ma"])
    spicerun.emit("cml_swing_mv", 1e3 * review["swing"])
    margin, margin_bound = clock_margin(
        lambda fraction: bench.stage_run(REVIEW_GHZ, fraction * review["swing"], review["common"]))
    spicerun.emit("cml_clock_margin", margin)
    spicerun.emit("cml_clock_margin_bound", int(margin_bound))
    if not review["ok"]:
        raise MeasureError(f"the chain does not divide at {REVIEW_GHZ} GHz")
    fmin, fmin_bound = range_end(bench.divides_at, REVIEW_GHZ, RANGE_LOW_GHZ)
    fmax, fmax_bound = range_end(bench.divides_at, REVIEW_GHZ, RANGE_HIGH_GHZ)
    spicerun.emit("div_fmin_ghz", fmin)
    spicerun.emit("div_fmin_bound", int(fmin_bound))
    spicerun.emit("div_fmax_ghz", fmax)
    spicerun.emit("div_fmax_bound", int(fmax_bound))

    # lock detector case
    period = 1e-6 / REF_MHZ
    waves = bench.lock_run("lock_phase", 0.0, PHASE_CYCLES)
    delay = fb_delay(waves, period, REF_EDGE_PS * 1e-12, half)
    waves = bench.lock_run("lock", delay, LOCK_START + 2 * LOCK_CLK_CYCLES)
    offset, clear, lag = lock_timing(waves, LOCK_START * period, half)
    spicerun.emit("ref_fb_offset_ps", offset * 1e12)
    spicerun.emit("fbq_clear_ns", clear * 1e9)
    spicerun.emit("fbq_lag_ns", lag * 1e9)
    spicerun.emit("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.WaveformError, MeasureError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
