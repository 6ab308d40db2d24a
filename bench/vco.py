#!/usr/bin/env python3
# ============================================================================
# vco.py        oscillator bands, tuning gain and operating point
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

# ---------------------------------------------------------------- settings

BANDS = range(16)
TAP_V = 0.40 + 3 / 7
STEPS_V = [0.35, 0.40, 0.60, 0.70, TAP_V, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.45]
STOP_NS = 6.0
MEASURE_NS = 3.8
CYCLES = 6
PLATEAU_NS = (8, 12)
RAMP = [(12.1, 0.2), (15, 0.2), (43, 1.6)]
RAMP_SLOPE = 0.05e9
TARGET_GHZ = 4.0

# Regulator and bias blocks on, enables tied high. The pump's input diode is
# stood in for by an NMOS diode on iref_cp. vprobe measures the vreg current.
REGULATED = """
vdd    vdd  0  {vdd}
Xbias  vdd iref_cp iref vref vcm vdd vss   bias
Xldo   vref vdd vreg0 good vdd vss         ldo
vprobe vreg0 vreg 0
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""

# The band sweeps replace the regulator and bias by sources set to their
# operating point, which cuts the CPU time to a third.
STANDIN = """
vdd    vdd  0  {{vdd}}
vreg0  vreg0 0 {vreg:.5f}
vprobe vreg0 vreg 0
iref   0    iref {iref:.5g}
"""

# Cloadp and Cloadn stand in for the input networks of the first div2_cml
# (33 fF a side, div bench) and the outbuf (26 fF differential, regulator
# bench), with 8 fF of wire.
TANK = """
Xcoil  outp outn ct vss                 coil
Xvco   outp outn iref vreg vss          vco
Xvar   outp outn ctrl vreg vss          varactor
Xbank  outp outn b0 b1 b2 b3 vdd vss    capbank
Cloadp outp vss 93f
Cloadn outn vss 93f
vss    vss  0   0
rctrl  vctrl ctrl 100
ikick  outp outn pulse(0 2m 20p 10p 10p 100p 1)
"""


def band_sources(code):
    return "".join(f"vb{bit} b{bit} 0 {'{vdd}' if code >> bit & 1 else 0}\n" for bit in range(4))


# ---------------------------------------------------------------- decks

def supply_deck():
    body = REGULATED + TANK.replace("ikick", "*ikick") + band_sources(8) + """
vctrl vctrl 0 0.9
.control
op
let iref_vco = @m.xvco.xmd.msky130_fd_pr__nfet_01v8[id]
echo vreg_dc = $&v(vreg)
echo iref_vco = $&iref_vco
.endc
"""
    return spicerun.deck("vco regulator operating point", body)


def band_deck(code, supply):
    lines = []
    for index, volts in enumerate(STEPS_V):
        lines += [f"alter vctrl dc = {volts:.4f}",
                  f"tran 5p {STOP_NS}n 0 5p",
                  f"meas tran first when v(outp)=v(outn) rise=1 td={MEASURE_NS}n",
                  f"meas tran last when v(outp)=v(outn) rise={CYCLES + 1} td={MEASURE_NS}n",
                  f"let freq{index} = {CYCLES}/(last - first)",
                  f"echo point{index} = $&freq{index}"]
    body = supply + TANK + band_sources(code) + """
vctrl vctrl 0 0.9
.options method=trap
.control
""" + "\n".join(lines) + """
.endc
"""
    return spicerun.deck(f"vco band {code}", body)


def point_deck(code, lock_v):
    ramp = " ".join(f"{time}n {volts}" for time, volts in RAMP)
    body = REGULATED + TANK + band_sources(code) + f"""
vctrl vctrl 0 pwl(0 {lock_v:.4f} {PLATEAU_NS[1]}n {lock_v:.4f} {ramp})
.options method=trap
.tran 5p {RAMP[-1][0]}n 0 5p
.control
run
wrdata point.txt v(outp) v(outn) i(vprobe) i(vctrl) v(vreg)
.endc
"""
    return spicerun.deck(f"vco operating point band {code}", body)


def check_deck(code, lock_v):
    body = REGULATED + TANK + band_sources(code) + f"""
vctrl vctrl 0 {lock_v:.4f}
.options method=trap
.tran 5p {PLATEAU_NS[1]}n 0 5p
.meas tran first when v(outp)=v(outn) rise=1 td={PLATEAU_NS[0]}n
.meas tran last when v(outp)=v(outn) rise={2 * CYCLES + 1} td={PLATEAU_NS[0]}n
.meas tran f_check param='{2 * CYCLES}/(last - first)'
"""
    return spicerun.deck(f"vco lock check band {code}", body)


def startup_deck(code, lock_v):
    """Small-signal tank admittance at the unstable balance point, no kick."""
    body = REGULATED + TANK.replace("ikick", "*ikick") + band_sources(code) + f"""
vctrl vctrl 0 {lock_v:.4f}
iac   outn outp dc 0 ac 1
.control
op
let gmn = @m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gm_n = $&gmn
echo gm_p = $&gmp
ac lin 801 3g 5g
let yr = real(1/(v(outp)-v(outn)))
let yi = imag(1/(v(outp)-v(outn)))
wrdata admittance.txt yr yi
.endc
"""
    return spicerun.deck(f"vco start-up band {code}", body)


# ---------------------------------------------------------------- waveforms

def read(path, columns):
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 2 * columns:
            rows.append([float(fields[0])] + [float(fields[2 * k + 1]) for k in range(columns)])
    return rows


def crossings(rows, start, stop):
    times = []
    for before, after in zip(rows, rows[1:]):
        if before[0] < start or after[0] > stop:
            continue
        low, high = before[1] - before[2], after[1] - after[2]
        if low < 0 <= high:
            times.append(before[0] + (after[0] - before[0]) * -low / (high - low))
    return times


def ramp_capacitance(rows, centre):
    """Mean current into ctrl while the ramp crosses centre +- 50 mV, over its slope."""
    begin = RAMP[1][0] * 1e-9 + (centre - 0.05 - RAMP[1][1]) / RAMP_SLOPE
    stop = begin + 0.1 / RAMP_SLOPE
    span = [row for row in rows if begin <= row[0] <= stop]
    charge = sum((b[0] - a[0]) * (a[4] + b[4]) / 2 for a, b in zip(span, span[1:]))
    return -charge / (span[-1][0] - span[0][0]) / RAMP_SLOPE


def standin_supply():
    """Stand-in sources at the operating point of the bias and regulator blocks."""
    figs, folder, seconds = spicerun.run("supply", supply_deck())
    return STANDIN.format(vreg=figs["vreg_dc"], iref=figs["iref_vco"]), seconds


def band_curve(code, supply):
    """Frequency in GHz against vctrl of one band, on the stand-in sources."""
    figs, folder, seconds = spicerun.run(f"band{code:02d}", band_deck(code, supply))
    return [(volts, figs[f"point{index}"] / 1e9) for index, volts in enumerate(STEPS_V)], seconds


def control_capacitance(code, lock_v):
    """Capacitance at vctrl in F at both ends of the range, oscillator running, with the point run's rows."""
    figs, folder, seconds = spicerun.run("point", point_deck(code, lock_v))
    rows = read(folder / "point.txt", 5)
    return rows, {volts: ramp_capacitance(rows, volts) for volts in (STEPS_V[0], STEPS_V[-1])}, seconds


def lock_voltage(curve):
    """vctrl at which the curve crosses the target frequency."""
    return next(v0 + (TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0)
                for (v0, f0), (v1, f1) in zip(curve, curve[1:]) if f0 <= TARGET_GHZ <= f1)


def interpolate(curve, volts):
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= volts <= v1:
            return f0 + (f1 - f0) * (volts - v0) / (v1 - v0)
    raise ValueError(volts)


def gain(curve, volts):
    """Tuning gain in MHz/V from the two grid points around volts."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 <= volts <= v1:
            return (f1 - f0) / (v1 - v0) * 1e3
    raise ValueError(volts)


def main():
    # ---------------------------------------------------------------- bands

    supply, cpu = standin_supply()

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: band_curve(code, supply), BANDS))
    curves = {code: curve for code, (curve, _) in zip(BANDS, results)}
    cpu += sum(seconds for _, seconds in results)

    for code in BANDS:
        print(f"# band {code:2d}: " + " ".join(f"{f:.4f}" for _, f in curves[code]))

    low = {code: curves[code][0][1] for code in BANDS}
    high = {code: curves[code][-1][1] for code in BANDS}
    tap = {code: interpolate(curves[code], TAP_V) for code in BANDS}
    gains = [gain(curves[code], (v0 + v1) / 2) for code in BANDS
             for (v0, _), (v1, _) in zip(curves[code], curves[code][1:])]

    overlap = min(min(high[code], high[code + 1]) - max(low[code], low[code + 1]) for code in range(15))
    steps = [abs(tap[code] - tap[code + 1]) for code in range(15)]

    spicerun.emit("f_low_ghz", min(low.values()))
    spicerun.emit("f_high_ghz", max(high.values()))
    spicerun.emit("overlap_mhz", overlap * 1e3)
    spicerun.emit("band_step_mhz", max(steps) * 1e3)
    spicerun.emit("band_step_min_mhz", min(steps) * 1e3)
    spicerun.emit("reach_up_mhz", min(high[code] - tap[code] for code in BANDS) * 1e3)
    spicerun.emit("reach_down_mhz", min(tap[code] - low[code] for code in BANDS) * 1e3)
    spicerun.emit("kvco_min_mhz_per_v", min(gains))
    spicerun.emit("kvco_max_mhz_per_v", max(gains))

    # ---------------------------------------------------------------- preset band

    preset = min(BANDS, key=lambda code: abs(tap[code] - TARGET_GHZ))
    curve = curves[preset]
    if not low[preset] <= TARGET_GHZ <= high[preset]:
        raise spicerun.SimulationError(f"band {preset} does not reach {TARGET_GHZ} GHz")
    lock_v = lock_voltage(curve)

    kvco_lock = gain(curve, lock_v)
    spicerun.emit("preset_band", preset)
    spicerun.emit("kvco_lock_mhz_per_v", kvco_lock)
    spicerun.emit("kvco_low_mhz_per_v", gain(curve, STEPS_V[0]))
    spicerun.emit("kvco_high_mhz_per_v", gain(curve, STEPS_V[-1]))

    # ---------------------------------------------------------------- operating point and control capacitance

    rows, capacitance, seconds = control_capacitance(preset, lock_v)
    cpu += seconds
    start, stop = (edge * 1e-9 for edge in PLATEAU_NS)
    settled = [row for row in rows if start <= row[0] <= stop]
    times = crossings(settled, start, stop)
    whole = [row for row in settled if times[0] <= row[0] <= times[-1]]

    spicerun.emit("tank_cm_v", sum((row[1] + row[2]) / 2 for row in whole) / len(whole))
    spicerun.emit("swing_v", max(abs(row[1] - row[2]) for row in whole))
    spicerun.emit("core_ma", sum(row[3] for row in whole) / len(whole) * 1e3)
    spicerun.emit("vreg_v", sum(row[5] for row in whole) / len(whole))

    # The sweep points read about 10 MHz low against this plateau, because they
    # start from rest on the stand-in sources. The lock voltage is corrected once
    # with the local gain and then checked on the regulated supply.
    settled_ghz = (len(times) - 1) / (times[-1] - times[0]) / 1e9
    lock_v -= (settled_ghz - TARGET_GHZ) * 1e3 / kvco_lock
    figs, folder, seconds = spicerun.run("check", check_deck(preset, lock_v))
    cpu += seconds
    spicerun.emit("vctrl_lock_v", lock_v)
    spicerun.emit("f_lock_ghz", figs["f_check"] / 1e9)


    spicerun.emit("cvctrl_low_ff", capacitance[STEPS_V[0]] * 1e15)
    spicerun.emit("cvctrl_high_ff", capacitance[STEPS_V[-1]] * 1e15)

    # ---------------------------------------------------------------- start-up gain
    # Loop gain at start-up is the pair conductance over the tank conductance,
    # both taken where the admittance is real.

    figs, folder, seconds = spicerun.run("startup", startup_deck(preset, lock_v))
    cpu += seconds
    points = [(row[0], row[1], row[2]) for row in read(folder / "admittance.txt", 2)]
    resonance = next(a for a, b in zip(points, points[1:]) if a[2] * b[2] <= 0)
    pair = (figs["gm_n"] + figs["gm_p"]) / 2
    spicerun.emit("startup_gain", pair / (resonance[1] + pair))
    spicerun.emit("cpu_s", cpu)


if __name__ == "__main__":
    main()
