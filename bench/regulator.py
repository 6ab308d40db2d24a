# ============================================================================
# regulator.py        bias, regulator and output buffer testbench
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

# The oscillator core and the tap string draw 3.02 mA at ss to 4.31 mA at ff
# (core_ma of the vco bench in the CI run on commit 17ac21a, and the tap
# string at 1.40 V by hand, schematic), so the rows run at both ends of the
# plan's 3.0 to 4.5 mA. The load is a current sink, not the oscillator.
LOADS_MA      = (3.0, 4.5)
VDD_LOW       = 1.71
STEP_V        = 0.05
BIAS_EN_US    = 0.1
LDO_GAP_NS    = 512
LDO_EN_US     = BIAS_EN_US + LDO_GAP_NS * 1e-3
STEP_US       = 5.0
STOP_US       = 9.0
TONE_GHZ      = 4.0
TONE_CYCLES   = 24
SETTLE_MV     = 0.5
# the noise run's load is the oscillator core and tap string at tt
NOISE_LOAD_MA = 3.5
NOISE_AT_MHZ  = (1, 4)


# ---------------------------------------------------------------- measures

def load_label(load_ma):
    """Load in figure names, 3.0 mA as 3ma0 and 4.5 mA as 4ma5."""
    if not (isinstance(load_ma, (int, float)) and math.isfinite(load_ma) and load_ma > 0):
        raise ValueError(f"not a load: {load_ma!r}")
    whole, tenths = divmod(round(load_ma * 10), 10)
    if abs(whole + tenths / 10 - load_ma) > 1e-9:
        raise ValueError(f"load {load_ma} mA is not a whole number of tenths")
    return f"{whole}ma{tenths}"


def step_peak(before, highest, lowest):
    """Largest excursion of vreg from its level before the step, either way."""
    values = (before, highest, lowest)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"step levels not all numbers: {values!r}")
    if not lowest <= highest:
        raise ValueError(f"lowest {lowest} above highest {highest}")
    return max(highest - before, before - lowest)


def read_columns(path, names):
    """Columns of an ngspice wrdata file with vector names, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no output file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"empty output file {path}")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in {lines[0]}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        for name in names:
            try:
                value = float(row[header.index(name.lower())])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in column {name}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {value} in column {name}")
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return columns


def density_at(frequencies, densities, frequency):
    """Noise density at one frequency, interpolated on log-log axes."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("spectrum needs two or more points of frequency and density")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies do not rise")
    if any(value <= 0 for value in list(frequencies) + list(densities)):
        raise ValueError("a frequency or density is not positive")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency} Hz outside the spectrum's {frequencies[0]} to {frequencies[-1]} Hz")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(densities[index - 1])
                            + share * math.log(densities[index] / densities[index - 1]))
    raise ValueError(f"{frequency} Hz not bracketed")


def spectrum_density(path, frequency):
    """Output noise density of a wrdata file of onoise_spectrum at one frequency."""
    columns = read_columns(path, ("frequency", "onoise_spectrum"))
    return density_at(columns["frequency"], columns["onoise_spectrum"], frequency)


def first_rise(times, values, threshold):
    """Time at which values first cross threshold upwards, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values differ in length or are too short")
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise ValueError(f"no rise through {threshold}")


def peak_between(times, values, start, stop):
    """Highest value from start to stop."""
    if not start < stop:
        raise ValueError(f"empty window {start} to {stop}")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise ValueError(f"no sample from {start} to {stop}")
    return max(inside)


def settle_time(times, values, start, stop, final, band):
    """Time after start of the last sample before stop outside final +- band, 0 if none."""
    if not start < stop:
        raise ValueError(f"empty window {start} to {stop}")
    if not band > 0:
        raise ValueError(f"band {band} not positive")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise ValueError(f"fewer than two samples from {start} to {stop}")
    outside = [time for time, value in window if abs(value - final) > band]
    return max(outside) - start if outside else 0.0


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    total_seconds = 0

    # operating point at the corner's supply
    for load_ma in LOADS_MA:
        label = load_label(load_ma)
        figures, _, seconds = spicerun.plain("regulator_dc", f"dc_{label}",
                                             {"supply_v": where["vdd"], "load_ma": load_ma})
        total_seconds += seconds
        spicerun.emit(f"vreg_{label}_v", figures["vreg_v"])
        spicerun.emit(f"ldo_iq_{label}_ua", figures["ldo_supply_ua"] - load_ma * 1e3)
        if load_ma == LOADS_MA[0]:
            for name in ("bias_ua", "iref_cp_ua", "iref_vco_ua", "vref_v", "vcm_v"):
                spicerun.emit(name, figures[name])

    # low supply at the highest load
    low, _, seconds = spicerun.plain("regulator_dc", "dc_low", {"supply_v": VDD_LOW, "load_ma": max(LOADS_MA)})
    total_seconds += seconds
    spicerun.emit("vreg_min_v", low["vreg_v"])

    # start-up from the enables and supply step
    peaks = []
    for load_ma in LOADS_MA:
        label = load_label(load_ma)
        values = {"load_ma": load_ma, "step_v": STEP_V, "bias_en_us": BIAS_EN_US, "ldo_gap_ns": LDO_GAP_NS,
                  "step_us": STEP_US, "stop_us": STOP_US}
        figures, folder, seconds = spicerun.plain("regulator_step", f"step_{label}", values)
        total_seconds += seconds
        wave = read_columns(folder / "start.txt", ("time", "v(vreg)", "v(good)"))
        good_at = first_rise(wave["time"], wave["v(good)"], where["vdd"] / 2)
        peaks.append(peak_between(wave["time"], wave["v(vreg)"], BIAS_EN_US * 1e-6, good_at))
        settle = settle_time(wave["time"], wave["v(vreg)"], good_at, STEP_US * 1e-6 - 10e-9,
                             figures["vreg_pre"], SETTLE_MV * 1e-3)
        peak = step_peak(figures["vreg_pre"], figures["vreg_hi"], figures["vreg_lo"])
        spicerun.emit(f"good_{label}_us", good_at * 1e6 - LDO_EN_US)
        spicerun.emit(f"vreg_settle_{label}_ns", settle * 1e9)
        spicerun.emit(f"vreg_step_peak_{label}_mv", peak * 1e3)
        spicerun.emit(f"vreg_step_{label}_mv", abs(figures["vreg_end"] - figures["vreg_pre"]) * 1e3)
    spicerun.emit("vreg_peak_v", max(peaks))

    # noise with good asserted
    figures, folder, seconds = spicerun.plain("regulator_noise", "noise",
                                              {"supply_v": where["vdd"], "load_ma": NOISE_LOAD_MA})
    total_seconds += seconds
    if not figures["good_v"] > where["vdd"] / 2:
        raise spicerun.SimulationError(f"good low in the noise run ({figures['good_v']} V)")
    for megahertz in NOISE_AT_MHZ:
        spicerun.emit(f"vreg_noise_{megahertz}mhz_nv", spectrum_density(folder / "vreg_noise.txt", megahertz * 1e6) * 1e9)
        spicerun.emit(f"vref_noise_{megahertz}mhz_nv", spectrum_density(folder / "vref_noise.txt", megahertz * 1e6) * 1e9)

    # output buffer
    figures, _, seconds = spicerun.plain("regulator_outbuf", "outbuf", {"tone_ghz": TONE_GHZ, "cycles": TONE_CYCLES})
    total_seconds += seconds
    spicerun.emit("outbuf_swing_v", figures["swing_pp"] / 2)
    spicerun.emit("outbuf_ma", figures["buf_avg"] * 1e3)

    spicerun.emit("cpu_s", total_seconds)


if __name__ == "__main__":
    main()
