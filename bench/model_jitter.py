# ============================================================================
# model_jitter.py        noise sources of the jitter estimate
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun
import vco_lines

# ---------------------------------------------------------------- settings

REFERENCE_HZ = 125e6
GRID_HZ      = np.unique(np.concatenate([10 ** np.arange(4, 7.8, 0.05), [62.5e6]]))
GRID_HZ      = GRID_HZ[GRID_HZ <= 62.5e6]
HARMONICS    = range(1, 8)

# The reference is not part of the IP. Its phase noise is an assumption
# typical of a 125 MHz crystal oscillator: -140 dBc/Hz at 10 kHz, falling
# 10 dB a decade to a floor of -155 dBc/Hz.
REFERENCE_DBC_10K   = -140.0
REFERENCE_FLOOR_DBC = -155.0


# ---------------------------------------------------------------- pump

def pump_density(code, vctrl_v, on):
    """Short-circuit noise current of the pump into the filter, A/rtHz, on a grid up to 1 GHz, and CPU seconds."""
    figures, folder, seconds = spicerun.plain("model_pump_noise", f"pump_noise_{'on' if on else 'off'}",
                                              {"code": code, "vctrl": f"{vctrl_v:.4f}", "on": int(on)})
    freqs, density = vco_lines.read_noise(folder / "pump_noise.txt")
    if freqs[0] > GRID_HZ[0] or freqs[-1] < HARMONICS[-1] * REFERENCE_HZ:
        raise spicerun.SimulationError(f"pump noise sweep {freqs[0]:.3g} to {freqs[-1]:.3g} Hz is too narrow")
    return freqs, density, seconds


def pump_noise(code, vctrl_v, detector):
    """Pump current noise averaged over the reference cycle, A^2/Hz on GRID_HZ, and CPU seconds.

    In lock both sources reach the filter for the reset pulse and the lock
    offset, a share d of the cycle. The pulse train times the noise keeps
    d^2 of the noise near the offset and folds (d - d^2) of the white noise
    around the reference's harmonics down to it.
    """
    duty = (detector["reset"] + abs(detector["offset"])) * REFERENCE_HZ
    if not 0 < duty < 0.5:
        raise spicerun.SimulationError(f"pump duty {duty:.4g} from the detector's pulse is out of range")
    freqs, on, seconds = pump_density(code, vctrl_v, True)
    _, off, more = pump_density(code, vctrl_v, False)
    on2, off2 = on ** 2, off ** 2
    folded = np.mean(np.interp([k * REFERENCE_HZ for k in HARMONICS], freqs, on2))
    local = np.interp(GRID_HZ, freqs, on2)
    total = duty ** 2 * local + (duty - duty ** 2) * folded + (1 - duty) * np.interp(GRID_HZ, freqs, off2)
    print(f"# pump noise at code {code}, vctrl {vctrl_v:.3f} V: on {math.sqrt(local[0]) * 1e12:.2f} pA/rtHz at "
          f"{GRID_HZ[0] / 1e3:.0f} kHz and {math.sqrt(np.interp(1e6, GRID_HZ, local)) * 1e12:.2f} at 1 MHz, "
          f"{math.sqrt(folded) * 1e12:.2f} at the harmonics, off {math.sqrt(np.interp(1e6, freqs, off2)) * 1e12:.3f} "
          f"at 1 MHz, duty {duty:.4f}")
    spicerun.emit("pump_duty", duty)
    spicerun.emit("pump_noise_1mhz_pa", math.sqrt(np.interp(1e6, GRID_HZ, total)) * 1e12)
    return total, seconds + more


# ---------------------------------------------------------------- reference

def reference_noise():
    """The assumed reference phase noise, single-sided S_phi in rad^2/Hz on GRID_HZ."""
    level = np.maximum(REFERENCE_DBC_10K - 10 * np.log10(GRID_HZ / 1e4), REFERENCE_FLOOR_DBC)
    return 2 * 10 ** (level / 10)


# ---------------------------------------------------------------- model input

def noise_lines(oscillator, pump, reference):
    """The noise lines of the model's input file."""
    line = lambda name, values, unit: f"{name:<32} " + " ".join(f"{v:.6g}" for v in values) + f"  {unit}"
    lines = ["# noise sources of the jitter estimate, bench model at tt",
             line("noise_frequency", GRID_HZ, "Hz")]
    for name, values in oscillator.items():
        if len(values) != len(GRID_HZ) or not np.all(np.isfinite(values)) or np.any(np.asarray(values) < 0):
            raise spicerun.SimulationError(f"oscillator source {name} is not a density on the grid")
        lines.append(line(f"noise_oscillator_{name}", values, "rad2/Hz"))
    lines.append(line("noise_pump_sources", pump, "A2/Hz"))
    lines.append(line("noise_reference_crystal", reference, "rad2/Hz"))
    return lines


def jitter(binary, model_input, figures, detector):
    """Every source at the lock point of the cold start, then the model's jitter mode; its figures."""
    import vco_noise

    band, code, vctrl_v = int(figures["band"]), int(figures["code"]), figures["vctrl_v"]
    where = spicerun.corner()
    oscillator, cpu = vco_noise.oscillator_sources(band, vctrl_v, GRID_HZ)
    pump, seconds = pump_noise(code, vctrl_v, detector)
    cpu += seconds
    spicerun.emit("jitter_block_cpu_s", cpu)

    path = where["dir"] / "model_input_jitter.txt"
    path.write_text(Path(model_input).read_text() + "\n".join(noise_lines(oscillator, pump, reference_noise())) + "\n")
    table = where["dir"] / "jitter_table.txt"
    result = subprocess.run([str(binary), "jitter", str(path), "--table", str(table)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError("model jitter failed: " + result.stderr.decode(errors="replace"))
    text = result.stdout.decode()
    found = spicerun.figures(text)
    if (found.get("jitter_band"), found.get("jitter_code")) != (band, code):
        raise spicerun.SimulationError(f"model jitter locked in band {found.get('jitter_band')} code "
                                       f"{found.get('jitter_code')}, the cold start in band {band} code {code}")
    for line in text.splitlines():
        if line.startswith("#"):
            print(line)
    return found
