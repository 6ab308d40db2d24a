#!/usr/bin/env python3
# ============================================================================
# loop.py        closed transistor loop with the logic in d_cosim
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

ROOT = spicerun.ROOT

REF_PERIOD   = 8e-9
REF_EDGE     = 50e-12
START_LEAD   = 0.6e-9     # feedback ahead of the reference at the first edge
PROBE_STOP   = 24e-9
LOCK_CYCLES  = 32         # LOCKCNT written through the register port
STOP         = 1.0e-6
STEP         = 10e-12
ICP_RESET    = 11
TAP_RESET    = 3

CONTROL_IN  = "clk rst_n good fb fbq win addr3 addr2 addr1 addr0 " \
              "wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we"
CONTROL_OUT = "band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 " \
              "force pfd_en ldo_en bias_en locked cal_fail " \
              "rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0"
BUFFERED    = "band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 " \
              "force pfd_en ldo_en bias_en".split()


# ---------------------------------------------------------------- logic build

def build_logic(folder, band):
    """Compile pll_ctrl for d_cosim with the corner's preset band as its reset value."""
    target = folder / "pll_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", f"-Ppll_ctrl_cosim.BAND_PRESET={band}", "-o", str(target),
               str(ROOT / "rtl/pll_ctrl_cosim.sv"), str(ROOT / "rtl/pll_ctrl.sv")]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise spicerun.SimulationError("iverilog failed: " + result.stdout.decode(errors="replace"))
    return target


# ---------------------------------------------------------------- deck

def pwl_bit(name, value, start, stop, vdd):
    """A register-port bit: high from start to stop when value is 1."""
    if not value:
        return f"V{name} {name} 0 0"
    return (f"V{name} {name} 0 pwl(0 0 {start:.4g} 0 {start + 50e-12:.4g} {vdd} "
            f"{stop:.4g} {vdd} {stop + 50e-12:.4g} 0)")


def reset_levels(band, vdd):
    """Control nets at pll_ctrl's reset values, for the operating point."""
    codes = {"band": (band, 4), "icp": (ICP_RESET, 5), "tap": (TAP_RESET, 3)}
    levels = {}
    for name, (value, width) in codes.items():
        for bit in range(width):
            levels[f"{name}{bit}"] = vdd * ((value >> bit) & 1)
    levels |= {"force": 0.0, "pfd_en": vdd, "ldo_en": vdd, "bias_en": vdd}
    return levels


def reference(delay):
    """The reference source, or with no delay a copy of fb for the timing probe.

    The copy starts after the operating point, which it would otherwise turn
    into a loop through the detector.
    """
    if delay is None:
        return "Bref  ref_source 0 V={time > 1p ? v(fb) : 0}"
    return (f"Vref  ref_source 0 pulse(0 {{vdd}} {delay:.6g} {REF_EDGE} {REF_EDGE} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD})")


def body(logic, vdd, band, vlock, tank_cm, ref_delay, stop):
    lines = [
        f".param vlock={vlock}",
        "",
        "* ---------------------------------------------------------------- supply and reference",
        "Vdd   vdd 0 {vdd}",
        reference(ref_delay),
        "Rref  ref_source ref 50",
        "",
        "* ---------------------------------------------------------------- PLL",
        "Xpll  ref clk_p clk_n vctrl clk fb fbq win good",
        "+     band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force",
        "+     pfd_en ldo_en bias_en vdd 0 pll",
        "Cload_p clk_p 0 200f",
        "Cload_n clk_n 0 200f",
        "",
        "* ---------------------------------------------------------------- control logic",
        "* Each control output leaves the logic through a kit buffer, as in the",
        "* synthesised block. The buffers also hold the reset values that the",
        "* operating point takes from the initial conditions below, where the",
        "* bridges' own outputs are still undefined.",
    ]
    lines += [f"Xdrive_{net} {net}_logic 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2" for net in BUFFERED]
    outputs = [f"{net}_logic" if net in BUFFERED else net for net in CONTROL_OUT.split()]
    digital_in = " ".join(f"d_{net}" for net in CONTROL_IN.split())
    digital_out = " ".join(f"d_{net}" for net in CONTROL_OUT.split())

    # register port: LOCKCNT (address 4) written once, after reset
    write_start, write_stop = 40e-9, 60e-9
    address, data = 4, LOCK_CYCLES
    # rst_n falls at 1 ps: the logic resets on that edge, not on a level
    # held from time zero, and the buffers ride through the short wait.
    lines += ["", f"Vrst rst_n 0 pwl(0 {vdd} 1p 0 20n 0 20.05n {vdd})"]
    lines += [pwl_bit(f"addr{bit}", (address >> bit) & 1, write_start - 8e-9, write_stop + 8e-9, vdd)
              for bit in range(4)]
    lines += [pwl_bit(f"wdata{bit}", (data >> bit) & 1, write_start - 8e-9, write_stop + 8e-9, vdd)
              for bit in range(8)]
    lines += [pwl_bit("we", 1, write_start, write_stop, vdd)]
    lines += [
        "",
        f"Alogic [{digital_in}] [{digital_out}] logic",
        f"Ain    [{CONTROL_IN}] [{digital_in}] sense",
        f"Aout   [{digital_out}] [{' '.join(outputs)}] drive",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=10p",
        f".model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        "",
        "* ---------------------------------------------------------------- start",
        "* The logic's outputs are unknown during the operating point, so its",
        "* reset values are set there as initial conditions.",
    ]
    lines += [f".ic v({net})={level:.3f} v({net}_logic)={level:.3f}" for net, level in reset_levels(band, vdd).items()]
    lines += [
        "* Preset voltages at the lock point; the tank gets a small differential",
        "* kick so that the oscillator starts at once.",
        f".ic v(vctrl)={{vlock}} v(xpll.xlpf.mid)={{vlock}} "
        f"v(xpll.outp)={tank_cm + 0.1:.3f} v(xpll.outn)={tank_cm - 0.1:.3f}",
        "* KLU and device bypass keep the run inside 30 minutes a corner.",
        ".options method=trap gminsteps=0 klu bypass=1",
        f".tran {STEP} {stop:.6g} 0 {STEP}",
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl) v(locked) v(win)",
        ".endc",
    ]
    return "\n".join(lines)


def deck(logic, vdd, band, vlock, tank_cm, ref_delay, stop):
    return spicerun.deck("closed loop", body(logic, vdd, band, vlock, tank_cm, ref_delay, stop),
                         stdcells=True, extra=[ROOT / "spice/pll.spice"])


# ---------------------------------------------------------------- runs

def feedback_phase(logic, vdd, band, vlock, tank_cm):
    """Time of a regular rising fb edge, from a probe run whose reference is fb itself.

    With ref equal to fb the detector gives only reset pulses, so vctrl holds
    while the dividers leave their start-up state. The first fb edge can be a
    start-up edge, so the second one sets the reference phase.
    """
    text = deck(logic, vdd, band, vlock, tank_cm, ref_delay=None, stop=PROBE_STOP)
    _, folder, seconds = spicerun.run("probe", text)
    data = measure.read_wrdata(folder / "loop.txt", ["v(fb)"], min_rows=3)
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if len(edges) < 2:
        raise spicerun.SimulationError(f"{len(edges)} feedback edges in the probe run: "
                                       "the oscillator or divider did not start")
    return float(edges[1]), seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True, help="preset band code")
    parser.add_argument("--vlock", type=float, required=True, help="preset control voltage, V")
    parser.add_argument("--tank-cm", type=float, default=0.7, help="tank common mode for the kick, V")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the run, s")
    options = parser.parse_args()

    where = spicerun.corner()
    vdd = where["vdd"]
    folder = spicerun.run_folder("logic")
    logic = build_logic(folder, options.band)

    fb_edge, seconds_probe = feedback_phase(logic, vdd, options.band, options.vlock, options.tank_cm)
    ref_delay = fb_edge + START_LEAD - REF_EDGE / 2
    while ref_delay > REF_PERIOD:
        ref_delay -= REF_PERIOD
    text = deck(logic, vdd, options.band, options.vlock, options.tank_cm, ref_delay, options.stop)
    _, folder, seconds = spicerun.run("loop", text, minutes=60)

    figures = measure.measure_file(folder / "loop.txt")
    data = measure.read_wrdata(folder / "loop.txt", ["v(locked)", "v(vctrl)"], min_rows=3)
    for name, value in figures.scalars().items():
        spicerun.emit(name, value)
    spicerun.emit("initial_phase_ps", abs(figures.phase_error_ps[0]))
    spicerun.emit("vctrl_final_v", data["v(vctrl)"][-1])
    spicerun.emit("locked", int(data["v(locked)"][-1] > vdd / 2))
    spicerun.emit("cpu_s", seconds + seconds_probe)


if __name__ == "__main__":
    main()
