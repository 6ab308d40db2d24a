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

def chain(freq):
    return f"""
VDD   vdd  0    {{vdd}}
VCM   vcm  0    {vcm}
VP    sp   0    sin({tank_cm} {swing} {freq:.6g} 0 0 0)
VN    sn   0    sin({tank_cm} {swing} {freq:.6g} 0 0 180)
RSP   sp   inp  {source_ohm}
RSN   sn   inn  {source_ohm}
X1    inp  inn  vcm  d2  d2b  d2q  d2qb  vdd 0 div2_cml
X2    d2   d2b  vcm  d4  d4b  d4q  d4qb  vdd 0 div2_cml
X3    d4   d4b  d4c  vdd 0 cml2cmos
X4    d4c  d8   d8b  vdd 0 div2_tspc
X5    d8   d16  d16b vdd 0 div2_tspc
X6    d16  fb   fbq  vdd 0 div2_ms
"""

REVIEW_LOADS = """
CFB   fb   0    10f   $ estimated flip-flop input
CFBQ  fbq  0    10f   $ estimated flip-flop input
"""

TAILS = "@m.x1.xmt1.msky130_fd_pr__nfet_01v8[id] @m.x1.xmt2.msky130_fd_pr__nfet_01v8[id]"


def lock_loads(delay, width, period):
    return f"""
VREF  refs 0    pulse(0 {{vdd}} {delay:.5g} {ref_edge_ps}p {ref_edge_ps}p {width:.5g} {period:.5g})
RREF  refs ref  100
XINV  ref  0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_2
X7    refb clk  clkb vdd 0 div2_tspc
CCLK  clk  0    20f   $ estimated control logic clock load
XFB   clk  fb   0 0 vdd vdd fbs  sky130_fd_sc_hd__dfxtp_1
XFBQ  clk  fbq  0 0 vdd vdd fbqs sky130_fd_sc_hd__dfxtp_1
"""


def transient(stop, step, vectors):
    # The dynamic nodes of the TSPC stages float at DC and defeat gmin stepping,
    # so the operating point goes straight to source stepping.
    return f"""
.options method=trap gminsteps=0
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata waves.txt {vectors}
.endc
"""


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
    vectors = f"v(d4c) v(d8) v(d16) v(fb) i(vdd) {TAILS}"
    body = chain(freq) + REVIEW_LOADS + transient(stop, 1 / (steps_a_cycle * freq), vectors)
    name = f"chain_{ghz * 1000:.0f}mhz"
    _, folder, seconds = spicerun.run(name, spicerun.deck(f"divider chain at {ghz:.3f} GHz", body))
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
    vectors = "v(ref) v(clk) v(fb) v(fbq)"
    loads = lock_loads(delay, period / 2 - ref_edge_ps * 1e-12, period)
    body = chain(freq) + loads + transient(stop, 1 / (steps_a_cycle * freq), vectors)
    text = spicerun.deck("divider chain and clk divider in lock", body, stdcells=True)
    _, folder, _ = spicerun.run(name, text)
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
