# ============================================================================
# pfdcp.py        detector, pump, loop filter and tap string bench
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

ref_mhz         = 125.0
fb_force_mhz    = 120.0     # feedback during calibration, far from lock
edge_ps         = 30
vctrl_v         = 0.9
code_nominal    = 11
match_low_v     = 0.5
match_high_v    = 1.3
iref_ua         = 25.0
vreg_v          = 1.40
vreg_ohm        = 2.0
offset_runs     = 4
offset_step_ps  = 20.0
settle_cycles   = 2
charge_cycles   = 3
stop_cycles     = 4
check_cycles    = 3
force_us        = 1.0
force_window_ns = 20

where  = spicerun.corner()
vdd    = where["vdd"]
half   = vdd / 2
period = 1e3 / ref_mhz

# ---------------------------------------------------------------- shared pieces

def code_sources(name, code):
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"V{name}{bit}  {name}{bit}  0  {level}")
    return "\n".join(lines)


def code_nets(name):
    return " ".join(f"{name}{bit}" for bit in (4, 3, 2, 1, 0))


def clock(name, delay_ns, mhz, stop_ns=None):
    """Kit inverter driving name from a pulse with real edges (inverted)."""
    cycle = 1e3 / mhz
    width = cycle / 2 - edge_ps * 1e-3
    if stop_ns is None:
        source = f"pulse({{vdd}} 0 {delay_ns:.6g}n {edge_ps}p {edge_ps}p {width:.6g}n {cycle:.6g}n)"
    else:
        points, time = ["0 {vdd}"], delay_ns
        while time < stop_ns:
            points += [f"{time:.6g}n {{vdd}}", f"{time + edge_ps * 1e-3:.6g}n 0",
                       f"{time + cycle / 2:.6g}n 0", f"{time + cycle / 2 + edge_ps * 1e-3:.6g}n {{vdd}}"]
            time += cycle
        source = "pwl(" + " ".join(points) + ")"
    return f"V{name}s  {name}s  0  {source}\nX{name}drv {name}s 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1"


def bias_works():
    """True when the project's bias block delivers its pump current here."""
    if not Path("spice/bias.spice").exists():
        return False
    body = f"""
VDD   vdd  0  {{vdd}}
VEN   en   0  {{vdd}}
Xbias en iref_cp iref_vco vref vcm vdd 0 bias
VCP   iref_cp  0  0.8   $ stand-in for the pump's diode
VVCO  iref_vco 0  0.8   $ stand-in for the oscillator's diode
.control
op
let iref_cp_ua = i(VCP)*1e6
print iref_cp_ua
.endc
"""
    try:
        found, _, _ = spicerun.run("bias", spicerun.deck("bias check", body))
    except spicerun.SimulationError:
        return False
    return 0.5 * iref_ua < found.get("iref_cp_ua", 0) < 2 * iref_ua


# ---------------------------------------------------------------- pump currents

def pump_deck():
    body = [f"VDD  vdd  0  {{vdd}}"]
    for name, code in (("n", code_nominal), ("z", 0), ("f", 31)):
        body.append(code_sources(f"c{name}", code))
        body.append(f"I{name}u  vdd  ir{name}u  {iref_ua}u")
        body.append(f"I{name}d  vdd  ir{name}d  {iref_ua}u")
        body.append(f"X{name}u  vdd 0 0 vdd  {code_nets('c' + name)}  ir{name}u  o{name}u  vdd 0 cp")
        body.append(f"X{name}d  0 vdd vdd 0  {code_nets('c' + name)}  ir{name}d  o{name}d  vdd 0 cp")
        body.append(f"V{name}u  o{name}u  0  {vctrl_v}")
        body.append(f"E{name}d  s{name}d  0  o{name}u  0  1")
        body.append(f"V{name}d  o{name}d  s{name}d  0")
    body.append(f"""
.control
op
let up_ua = i(Vnu)*1e6
let dn_ua = -i(Vnd)*1e6
let code0_ua = (i(Vzu) - i(Vzd))*0.5e6
let code31_ua = (i(Vfu) - i(Vfd))*0.5e6
print up_ua dn_ua code0_ua code31_ua
dc Vnu {match_low_v} {match_high_v} 0.05
let mismatch_max_pct = vecmax(abs(200*(i(Vnu) + i(Vnd))/(i(Vnu) - i(Vnd))))
print mismatch_max_pct
.endc
""")
    return "\n".join(body)


# ---------------------------------------------------------------- detector, pump and filter

def loop_deck(offset_ps, stop=False):
    cycles = settle_cycles + charge_cycles
    start = 1.0
    end = start + cycles * period
    fb_stop = start + 2 * period if stop else None
    if stop:
        end = start + (2 + stop_cycles) * period
    window = f"from={start + settle_cycles * period:.6g}n to={end:.6g}n"
    last = f"from={end - check_cycles * period:.6g}n to={end:.6g}n"
    return f"""
VDD   vdd  0  {{vdd}}
VEN   en   0  {{vdd}}
IREF  vdd  iref  {iref_ua}u   $ stand-in for the bias block
{code_sources("c", code_nominal)}
{clock("ref", start, ref_mhz)}
{clock("fb", start + offset_ps * 1e-3, ref_mhz, fb_stop)}
Xpfd  ref fb en up upb dn dnb win vdd 0 pfd
Xcp   up upb dn dnb {code_nets("c")} iref out vdd 0 cp
VQ    out vctrl 0
Xlpf  vctrl 0 lpf
.ic v(vctrl)={vctrl_v} v(xlpf.mid)={vctrl_v} v(out)={vctrl_v} v(xcp.dummy)={vctrl_v}
.tran 10p {end:.6g}n
.meas tran charge  integ i(VQ) {window}
.meas tran supply  avg i(VDD) {window}
.meas tran winmax  max v(win) {window}
.meas tran winmin  min v(win) {last}
.meas tran uprise  when v(up)={half} rise=last
.meas tran dnrise  when v(dn)={half} rise=last
.meas tran upfall  when v(up)={half} fall=last
.meas tran dnfall  when v(dn)={half} fall=last
"""


def loop_run(name, offset_ps, stop=False):
    text = spicerun.deck(f"pfd, pump and filter at {offset_ps:.2f} ps", loop_deck(offset_ps, stop), stdcells=True)
    found, _, seconds = spicerun.run(name, text)
    return found, seconds


def lock_offset():
    """Secant search for the fb delay that nets no charge a cycle."""
    points, seconds, aligned = [], 0.0, None
    offset = 0.0
    for step in range(offset_runs):
        found, cpu = loop_run(f"offset{step}", offset)
        seconds += cpu
        aligned = aligned or found
        points.append((offset, found["charge"] / charge_cycles))
        if len(points) == 1:
            offset = offset_step_ps if points[0][1] < 0 else -offset_step_ps
            continue
        (x0, q0), (x1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
        if q1 == q0:
            break
        offset = x0 - q0 * (x1 - x0) / (q1 - q0)
        if abs(offset - points[-1][0]) < 0.2:
            break
    return offset, aligned, seconds


# ---------------------------------------------------------------- forced control voltage

def tap_sources(tap):
    return "\n".join(f"VT{bit}  t{bit}  0  {'{vdd}' if tap >> bit & 1 else 0}" for bit in range(3))


def force_deck(use_bias, tap):
    if use_bias:
        current = """Xbias en iref iref_vco vref vcm vdd 0 bias
VVCO  iref_vco 0  0.8   $ stand-in for the oscillator's diode"""
    else:
        current = f"IREF  vdd  iref  {iref_ua}u   $ stand-in for the bias block"
    stop = force_us * 1e3 + force_window_ns
    return f"""
VDD   vdd  0  {{vdd}}
VEN   en   0  {{vdd}}
VOFF  pfden 0 0
VFOR  force 0 {{vdd}}
VREGS vregs 0 {vreg_v}
RREG  vregs vreg {vreg_ohm}   $ stand-in for the regulator's output
{current}
{code_sources("c", code_nominal)}
{tap_sources(tap)}
{clock("ref", 1.0, ref_mhz)}
{clock("fb", 1.0, fb_force_mhz)}
Xpfd  ref fb pfden up upb dn dnb win vdd 0 pfd
Xcp   up upb dn dnb {code_nets("c")} iref vctrl vdd 0 cp
Xlpf  vctrl 0 lpf
Xtap  vreg t2 t1 t0 force vctrl 0 vtap
.ic v(vctrl)={vctrl_v} v(xlpf.mid)={vctrl_v} v(xcp.dummy)={vctrl_v}
.tran 50p {stop:.6g}n
.meas tran vlow  min v(vctrl) from={force_us}u to={stop:.6g}n
.meas tran vhigh max v(vctrl) from={force_us}u to={stop:.6g}n
"""


def tap_deck(tap):
    return f"""
VREGS vregs 0 {vreg_v}
RREG  vregs vreg {vreg_ohm}   $ stand-in for the regulator's output
VFOR  force 0 0
VOUT  free  0 {vctrl_v}
{tap_sources(tap)}
Xtap  vreg t2 t1 t0 force free 0 vtap
.control
op
let tap_v = v(xtap.t{tap})
let string_ua = i(VREGS)*-1e6
print tap_v string_ua
.endc
"""


def nearest_tap(volts):
    return min(range(8), key=lambda k: (abs(0.40 + k / 7 - volts), -k))


# ---------------------------------------------------------------- runs

cpu = 0.0

found, _, seconds = spicerun.run("pump", spicerun.deck("pump currents", pump_deck()))
cpu += seconds
up, dn = found["up_ua"], found["dn_ua"]
spicerun.emit("cp_up_ua", up)
spicerun.emit("cp_dn_ua", dn)
spicerun.emit("cp_mismatch_pct", 200 * (up - dn) / (up + dn))
spicerun.emit("cp_mismatch_max_pct", found["mismatch_max_pct"])
spicerun.emit("cp_code0_ua", found["code0_ua"])
spicerun.emit("cp_code31_ua", found["code31_ua"])

offset, aligned, seconds = lock_offset()
cpu += seconds
reset = min(aligned["upfall"], aligned["dnfall"]) - max(aligned["uprise"], aligned["dnrise"])
spicerun.emit("pfd_reset_ps", reset * 1e12)
spicerun.emit("win_lock", int(aligned["winmax"] > half))
spicerun.emit("pfdcp_supply_ua", -aligned["supply"] * 1e6)
spicerun.emit("lock_offset_ps", offset)

found, seconds = loop_run("stopped", 0.0, stop=True)
cpu += seconds
spicerun.emit("win_stopped", int(found["winmin"] > half))

use_bias = bias_works()
tap = nearest_tap(vctrl_v)
found, _, seconds = spicerun.run("tap", spicerun.deck("unloaded tap", tap_deck(tap), stdcells=True))
cpu += seconds
tap_v = found["tap_v"]
spicerun.emit("vtap_string_ua", found["string_ua"])

text = spicerun.deck("forced control voltage", force_deck(use_bias, tap), stdcells=True)
found, _, seconds = spicerun.run("force", text)
cpu += seconds
spicerun.emit("force_tap", tap)
spicerun.emit("force_tap_v", tap_v)
spicerun.emit("force_error_mv", 1e3 * max(abs(found["vhigh"] - tap_v), abs(found["vlow"] - tap_v)))
spicerun.emit("force_bias_block", int(use_bias))
spicerun.emit("cpu_s", cpu)
