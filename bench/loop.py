#!/usr/bin/env python3
# ============================================================================
# loop.py        closed loop with the logic in d_cosim
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun
import vco

ROOT = spicerun.ROOT

REF_PERIOD   = 8e-9
REF_EDGE     = 50e-12
START_LEAD   = 0.6e-9     # feedback ahead of the reference at the first edge
PROBE_STOP   = 24e-9
KICK         = 0.01       # differential tank kick, V
SAVED        = "v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl) v(xpll.xlpf.mid) v(locked) v(win)".split()
LOCK_CYCLES  = 32         # LOCKCNT written through the register port
STOP         = 1.0e-6
STEP         = 10e-12
SETTLE_STEP  = 20e-12
CHECK_CYCLES = 10
CHECK_LEAD   = 0.1e-9     # feedback ahead of the reference in the transistor check
RATIO        = 32

# d_cosim cannot take back a time step that ngspice rejects, so Icarus may see
# time run back by a few fs. Such runs go on, and the count is printed.
REVERSAL     = r"time reversal \([^)]*\) in Icarus Shim VPI"

# An operating point may fall back from dynamic to true gmin stepping; a
# failure of the whole operating point still stops the run.
GMIN_STEP    = r"^Warning: Dynamic gmin stepping failed$"
START_PHASE  = RATIO / 4 - 0.5  # oscillator cycles before fb's first rising edge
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


# ---------------------------------------------------------------- settling top level
# The whole transistor loop takes about 39 minutes of CPU for 1 us at tt, over
# the 30 minutes a corner, so the settling run keeps every block but the
# oscillator and the dividers as transistors. Those two are an ideal phase
# integrator, fitted to the vco bench at the corner, and ideal divided phases.

SETTLE_TOP = """
.subckt pll_settle ref clk_p clk_n vctrl clk fb fbq win good
+ band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force
+ pfd_en ldo_en bias_en vdd vss

* transistor blocks, as in pll.spice
Xbias  bias_en iref_cp iref_vco vref vcm vdd vss                 bias
Xldo   vref ldo_en vreg good vdd vss                             ldo
Xpfd   ref fb pfd_en up upb dn dnb win vdd vss                   pfd
Xcp    up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp vctrl vdd vss cp
Xlpf   vctrl vss                                                 lpf
Xtap   vreg tap2 tap1 tap0 force vctrl vss                       vtap
Xrefb  ref vss vss vdd vdd refb                                  sky130_fd_sc_hd__clkinv_2
Xtspc3 refb clk clkb vdd vss                                     div2_tspc

* the oscillator's loads on the bias and on vctrl
XMref  iref_vco iref_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Cctrl  vctrl vss {c_ctrl}

* oscillator phase in cycles, and the divided phases
* The phase source is off at the operating point, where Rhold sets the
* start phase; in the run Rhold takes a negligible share of the current.
Bphase 0 phase I={time > 0 ? pwl(v(vctrl), CURVE) : 0}
Cphase phase 0 1
Rhold  phase phase_start 1e9
Vhold  phase_start 0 START
Bfb    fb  vss V={vdd/2 + vdd/2*tanh(12*sin(2*pi*v(phase)/RATIO))}
Bfbq   fbq vss V={vdd/2 + vdd/2*tanh(12*sin(2*pi*v(phase)/RATIO - pi/2))}
Bclkp  clk_p vss V={0.3*sin(2*pi*v(phase))}
Bclkn  clk_n vss V={-0.3*sin(2*pi*v(phase))}

* estimated wire loads, as in pll.spice
Cw_ref   ref   vss 4f
Cw_up    up    vss 3f
Cw_upb   upb   vss 3f
Cw_dn    dn    vss 3f
Cw_dnb   dnb   vss 3f
Cw_win   win   vss 4f
Cw_vctrl vctrl vss 6f
Cw_fb    fb    vss 6f
Cw_fbq   fbq   vss 6f
Cw_clk   clk   vss 6f
.ends pll_settle
"""


def settle_top(curve, c_ctrl):
    points = ", ".join(f"{volts:.4f}, {ghz * 1e9:.6g}" for volts, ghz in curve)
    return (SETTLE_TOP.replace("CURVE", points).replace("{c_ctrl}", f"{c_ctrl:.4g}")
            .replace("RATIO", str(RATIO)).replace("START", f"{-START_PHASE}"))


# ---------------------------------------------------------------- deck

def pwl_bit(name, value, start, stop, vdd):
    """A register-port bit: high from start to stop when value is 1."""
    if not value:
        return f"V{name} {name} 0 0"
    return (f"V{name} {name} 0 pwl(0 0 {start:.7g} 0 {start + 50e-12:.7g} {vdd} "
            f"{stop:.7g} {vdd} {stop + 50e-12:.7g} 0)")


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


def body(logic, vdd, band, vlock, start, ref_delay, stop, top="pll", step=STEP,
         load="Cload_p clk_p 0 200f\nCload_n clk_n 0 200f",
         options=".options method=trap klu"):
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
        f"+     pfd_en ldo_en bias_en vdd 0 {top}",
        load,
        "",
        "* ---------------------------------------------------------------- control logic",
        "* Each control output leaves the logic through a kit buffer, as in the",
        "* synthesised block. d_cosim holds its outputs low until the logic first",
        "* reports them, so the buffer outputs take the reset values at the",
        "* operating point from the initial conditions below.",
    ]
    lines += [f"Xdrive_{net} {net}_logic 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2" for net in BUFFERED]
    outputs = [f"{net}_logic" if net in BUFFERED else net for net in CONTROL_OUT.split()]
    digital_in = " ".join(f"d_{net}" for net in CONTROL_IN.split())
    digital_out = " ".join(f"d_{net}" for net in CONTROL_OUT.split())

    # register port: LOCKCNT (address 4), held over three clk edges, since
    # the logic ignores writes for two clk cycles after reset
    write_start, write_stop = 100e-9, 150e-9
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
        "* pll_ctrl's reset values on the control nets, for the operating point.",
    ]
    lines += [f".ic v({net})={level:.3f}" for net, level in reset_levels(band, vdd).items()]
    lines += [
        "* Preset voltages at the lock point.",
        ".ic v(vctrl)={vlock} v(xpll.xlpf.mid)={vlock}",
        start,
        "* KLU and saving only the measured nets keep the run",
        "* inside 30 minutes a corner.",
        f".save {' '.join(SAVED)}",
        options,
        f".tran {step} {stop:.6g} 0 {step}",
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop.txt {' '.join(SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)


def deck(logic, vdd, band, vlock, tank_cm, ref_delay, stop):
    """The whole transistor loop."""
    start = "\n".join([
        "* The tank gets a kick of a few mV, because the coil shorts it at DC",
        "* and a larger step drives tens of mA.",
        f".ic v(xpll.outp)={tank_cm + KICK / 2:.4f} v(xpll.outn)={tank_cm - KICK / 2:.4f}"])
    return spicerun.deck("closed loop", body(logic, vdd, band, vlock, start, ref_delay, stop),
                         stdcells=True, extra=[ROOT / "spice/pll.spice"])


def settle_deck(logic, vdd, band, vlock, top_file, ref_delay, stop):
    """The settling run, with the fitted oscillator and ideal dividers.

    The phase starts START_PHASE cycles before fb rises. Half a cycle short of
    a quarter feedback period keeps fbq off the bridges' threshold at the
    operating point, where it would toggle the logic on every iteration. The
    ideal outputs carry no load, whose charge would hold the time step to the
    4 GHz output.
    """
    start = "* start phase set by Rhold in pll_settle"
    return spicerun.deck("closed loop, settling run",
                         body(logic, vdd, band, vlock, start, ref_delay, stop, top="pll_settle",
                              step=SETTLE_STEP, load="* no output load: the outputs are ideal"),
                         stdcells=True, extra=[top_file])


# ---------------------------------------------------------------- runs

def feedback_phase(logic, vdd, band, vlock, tank_cm):
    """Time of a regular rising fb edge, from a probe run whose reference is fb itself.

    With ref equal to fb the detector gives only reset pulses, so vctrl holds
    while the dividers leave their start-up state. The first fb edge can be a
    start-up edge, so the second one sets the reference phase.
    """
    text = deck(logic, vdd, band, vlock, tank_cm, ref_delay=None, stop=PROBE_STOP)
    _, folder, seconds = spicerun.run("probe", text, tolerated=[REVERSAL, GMIN_STEP])
    data = measure.read_wrdata(folder / "loop.txt", ["v(fb)"], min_rows=3)
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if len(edges) < 2:
        raise spicerun.SimulationError(f"{len(edges)} feedback edges in the probe run: "
                                       "the oscillator or divider did not start")
    return float(edges[1]), seconds


def transistor_check(logic, vdd, band, vlock, tank_cm):
    """Ten reference cycles of the whole transistor loop, started in lock.

    Returns the output cycles counted in every feedback period, the share of
    cycles whose pump step has the sign of the phase error, and the power.
    """
    fb_edge, seconds_probe = feedback_phase(logic, vdd, band, vlock, tank_cm)
    ref_delay = fb_edge + CHECK_LEAD - REF_EDGE / 2
    while ref_delay > REF_PERIOD:
        ref_delay -= REF_PERIOD
    stop = ref_delay + (CHECK_CYCLES + 0.5) * REF_PERIOD
    _, folder, seconds = spicerun.run("check", deck(logic, vdd, band, vlock, tank_cm, ref_delay, stop),
                                      tolerated=[REVERSAL, GMIN_STEP])
    data = measure.read_wrdata(folder / "loop.txt", SAVED, min_rows=3)
    time = data["time"]

    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    out_edges = measure.crossings(time, data["v(clk_p)"] - data["v(clk_n)"], 0.0)
    counts = measure.divide_counts(fb_edges[fb_edges > ref_edges[0] - REF_PERIOD / 2], out_edges)
    edge_times, errors = measure.phase_errors(ref_edges, fb_edges, time[0], time[-1])
    # The charge on C1 across a reference cycle is the pump's net correction;
    # vctrl itself still carries the proportional step as it decays.
    signs = measure.correction_signs(edge_times, errors, time, data["v(xpll.xlpf.mid)"],
                                     before=0.5e-9, after=REF_PERIOD - 0.5e-9)

    stop_time, start_time = time[-1], time[-1] - 4 * REF_PERIOD
    power = measure.window_mean(time, data["v(vdd)"] * -data["i(vdd)"], start_time, stop_time)
    return counts, float(np.mean(signs)), power, errors, seconds + seconds_probe


def preset_band(start, supply, tries=6):
    """The band that holds 4.0 GHz at this corner, searched from the reset band.

    Band code 0 is the highest band. The reset band is kept wherever it holds
    4.0 GHz within the control range.
    """
    band, seconds = start, 0.0
    for _ in range(tries):
        curve, spent = vco.band_curve(band, supply)
        seconds += spent
        if curve[-1][1] < vco.TARGET_GHZ:
            band -= 1
        elif curve[0][1] > vco.TARGET_GHZ:
            band += 1
        else:
            return band, curve, seconds
        if not 0 <= band <= 15:
            break
    raise spicerun.SimulationError(f"no band within {tries} of band {start} holds {vco.TARGET_GHZ} GHz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True, help="preset band code")
    parser.add_argument("--tank-cm", type=float, default=0.85, help="tank common mode for the kick, V")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the settling run, s")
    options = parser.parse_args()

    where = spicerun.corner()
    vdd = where["vdd"]

    # oscillator fit at the corner
    supply, cpu = vco.standin_supply()
    band, curve, seconds = preset_band(options.band, supply)
    cpu += seconds
    vlock = vco.lock_voltage(curve)
    _, capacitance, seconds = vco.control_capacitance(band, vlock)
    cpu += seconds
    (v_low, c_low), (v_high, c_high) = sorted(capacitance.items())
    c_ctrl = c_low + (c_high - c_low) * (vlock - v_low) / (v_high - v_low)
    print(f"# oscillator fit: band {band}, lock at {vlock:.4f} V, {c_ctrl * 1e15:.0f} fF at vctrl")
    folder = spicerun.run_folder("logic")
    logic = build_logic(folder, band)

    # settling run
    top_file = folder / "pll_settle.spice"
    top_file.write_text(settle_top(curve, c_ctrl))
    fb_first = START_PHASE / (vco.interpolate(curve, vlock) * 1e9)
    ref_delay = fb_first + START_LEAD - REF_EDGE / 2
    _, run_folder, seconds = spicerun.run("settle", settle_deck(logic, vdd, band, vlock, top_file,
                                                                ref_delay, options.stop),
                                          minutes=30, tolerated=[REVERSAL, GMIN_STEP])
    cpu += seconds
    figures = measure.measure_file(run_folder / "loop.txt")
    data = measure.read_wrdata(run_folder / "loop.txt", ["v(locked)", "v(vctrl)"], min_rows=3)
    print("# settling run: transistor detector, pump, filter, taps, bias, regulator and clk divider;")
    print("# oscillator and dividers fitted to the vco bench at this corner")
    for name, value in figures.scalars().items():
        if name != "power_mw":
            spicerun.emit(name, value)
    spicerun.emit("initial_phase_ps", abs(figures.phase_error_ps[0]))
    spicerun.emit("vctrl_final_v", data["v(vctrl)"][-1])
    spicerun.emit("locked", int(data["v(locked)"][-1] > vdd / 2))
    log = (run_folder / "settle.log").read_text(errors="replace")
    spicerun.emit("cosim_reversals", len(re.findall(REVERSAL, log)))

    # transistor check
    counts, right_sign, power, errors, seconds = transistor_check(logic, vdd, band, vlock, options.tank_cm)
    cpu += seconds
    print("# transistor check: every block on transistors, ten reference cycles from lock")
    spicerun.emit("divide_min", min(counts))
    spicerun.emit("divide_max", max(counts))
    spicerun.emit("correction_right_pct", right_sign * 100)
    spicerun.emit("check_phase_max_ps", float(np.max(np.abs(errors))) * 1e12)
    spicerun.emit("power_mw", power * 1e3)
    spicerun.emit("cpu_s", cpu)


if __name__ == "__main__":
    main()
