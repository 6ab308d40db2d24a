# ============================================================================
# div.py        feedback divider range, current and lock timing
# ============================================================================

import sys

import numpy as np

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

tank_cm         = 0.81      # V, tank common mode from the vco bench at tt
swing           = 0.545     # V, peak on each side (1.09 V differential)
source_ohm      = 100       # tank source impedance on each side
vcm             = 0.95      # V, from the bias block
coarse_ghz      = [2.0, 3.0, 3.5, 4.0, 4.6, 5.0, 6.0]
bisect_steps    = 3
steps_a_cycle   = 50
settle_cycles   = 3         # output cycles before the checks
check_cycles    = 3
ref_mhz         = 125.0
ref_edge_ps     = 80
lock_clk_cycles = 4

where = spicerun.corner()
vdd = where["vdd"]
half = vdd / 2

# ---------------------------------------------------------------- decks

def drive(freq):
    """Parameters of the tank drive shared by both decks."""
    return {"freq": f"{freq:.6g}", "tank_cm": tank_cm, "swing": swing, "source_ohm": source_ohm,
            "vcm_v": vcm, "tmax": f"{1 / (steps_a_cycle * freq):.4g}"}


def load(folder):
    with open(folder / "waves.txt") as handle:
        names = handle.readline().lower().split()
    data = np.loadtxt(folder / "waves.txt", skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- waveform checks

def edges(time, wave, rising=True):
    above = wave >= half
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (half - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods_ok(time, wave, expected, start, tolerance):
    rises = edges(time, wave)
    rises = rises[rises >= start]
    if len(rises) < 3:
        return False
    return bool(np.all(np.abs(np.diff(rises) / expected - 1) < tolerance))


def average(time, wave, start):
    keep = time >= start
    return np.trapezoid(wave[keep], time[keep]) / (time[keep][-1] - time[keep][0])


# ---------------------------------------------------------------- review case

def chain_run(ghz):
    freq = ghz * 1e9
    out_period = 32 / freq
    stop = (settle_cycles + check_cycles) * out_period
    name = f"chain_{ghz * 1000:.0f}mhz"
    _, folder, seconds = spicerun.plain("div_chain", name, {**drive(freq), "stop": f"{stop:.4g}"})
    waves = load(folder)

    time = waves["time"]
    start = settle_cycles * out_period - 0.5 / freq
    ok = all(periods_ok(time, waves[node], ratio / freq, start, tolerance)
             for node, ratio, tolerance in (("v(d4c)", 4, 0.05), ("v(d8)", 8, 0.03),
                                            ("v(d16)", 16, 0.02), ("v(fb)", 32, 0.01)))
    ok = ok and waves["v(fb)"][time >= start].min() < 0.2 * vdd and waves["v(fb)"][time >= start].max() > 0.8 * vdd
    result = {
        "ok": ok,
        "seconds": seconds,
        "supply_ma": -1e3 * average(time, waves["i(vdd)"], start),
        "tail_ua": 1e6 * sum(average(time, waves[key], start) for key in waves if key.startswith("@m.x1.xmt")),
    }
    print(f"# {ghz:.4f} GHz {'divides' if ok else 'fails'} ({seconds:.0f} s)")
    return result


def band_edge(inside, outside):
    for _ in range(bisect_steps):
        middle = round((inside + outside) / 2, 4)
        if chain_run(middle)["ok"]:
            inside = middle
        else:
            outside = middle
    return inside


runs = {ghz: chain_run(ghz) for ghz in coarse_ghz}
if runs[4.0]["ok"]:
    position = coarse_ghz.index(4.0)
    low = position
    while low > 0 and runs[coarse_ghz[low - 1]]["ok"]:
        low -= 1
    high = position
    while high < len(coarse_ghz) - 1 and runs[coarse_ghz[high + 1]]["ok"]:
        high += 1
    fmin = coarse_ghz[low] if low == 0 else band_edge(coarse_ghz[low], coarse_ghz[low - 1])
    last = len(coarse_ghz) - 1
    fmax = coarse_ghz[high] if high == last else band_edge(coarse_ghz[high], coarse_ghz[high + 1])
else:
    fmin = fmax = 0.0

spicerun.emit("cml_tail_ua", runs[4.0]["tail_ua"])
spicerun.emit("div_fmin_ghz", fmin)
spicerun.emit("div_fmax_ghz", fmax)
spicerun.emit("div_ma", runs[4.0]["supply_ma"])

# ---------------------------------------------------------------- lock detector case

period = 1e-6 / ref_mhz
freq = 32 / period
stop = 3 * period + lock_clk_cycles * 2 * period


def lock_run(name, delay):
    values = {**drive(freq), "ref_delay": f"{delay:.5g}", "ref_edge": f"{ref_edge_ps}p",
              "ref_period": f"{period:.5g}", "stop": f"{stop:.4g}"}
    _, folder, _ = spicerun.plain("div_lock", name, values, stdcells=True)
    return load(folder)


waves = lock_run("lock_phase", 0.0)
fb_rises = edges(waves["time"], waves["v(fb)"])
delay = (fb_rises[-1] - ref_edge_ps * 1e-12 / 2) % period

waves = lock_run("lock", delay)
time = waves["time"]
start = 3 * period
ref_rises = edges(time, waves["v(ref)"])
fb_rises = edges(time, waves["v(fb)"])
fbq_rises = edges(time, waves["v(fbq)"])
fbq_edges = edges(time, waves["v(fbq)"], rising=None)
clk_rises = edges(time, waves["v(clk)"])
clk_rises = clk_rises[clk_rises >= start]

offset = min(abs(fb_rises[-1] - ref) for ref in ref_rises)
clear = min(np.min(np.abs(fbq_edges - rise)) for rise in clk_rises)
lags = [fbq_rises[fbq_rises > rise][0] - rise for rise in fb_rises[fb_rises >= start] if np.any(fbq_rises > rise)]

spicerun.emit("ref_fb_offset_ps", offset * 1e12)
spicerun.emit("fbq_clear_ns", clear * 1e9)
spicerun.emit("fbq_lag_ns", np.mean(lags) * 1e9)
