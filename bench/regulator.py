# ============================================================================
# regulator.py        bias, regulator and output buffer testbench
# ============================================================================

import sys

sys.path.insert(0, "bench")
import spicerun

# ---------------------------------------------------------------- settings

LOAD_MA      = 3.5
LOAD_MAX_MA  = 4.0
VDD_LOW      = 1.71
STEP_V       = 0.05
BIAS_EN_US   = 0.1
LDO_EN_US    = 1.0
STEP_US      = 5.0
STOP_US      = 9.0
TONE_GHZ     = 4.0
TONE_CYCLES  = 24

# Estimated next stages: the pump and oscillator reference diodes and a
# current sink standing in for the oscillator core.
LOADS = """
XDCP icp_d icp_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVC ivco_d ivco_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp icp icp_d 0
Vivco ivco ivco_d 0
"""

BLOCKS = """
Vss vss 0 0
Vbs vdd vdd_bias 0
Vls vdd vdd_ldo 0
Xbias ben icp ivco vref vcm vdd_bias vss bias
Xldo vref len vreg good vdd_ldo vss ldo
"""

# ---------------------------------------------------------------- operating point

DC = BLOCKS + LOADS + f"""
Vdd vdd 0 {{vdd}}
Vben ben 0 {{vdd}}
Vlen len 0 {{vdd}}
* oscillator core as an ideal sink, only for the operating points
Iload vreg vss {LOAD_MA}m
.control
op
let vreg_v      = v(vreg)
let vref_v      = v(vref)
let vcm_v       = v(vcm)
let iref_cp_ua  = i(Vicp) * 1e6
let iref_vco_ua = i(Vivco) * 1e6
let bias_ua     = i(Vbs) * 1e6
let ldo_iq_ua   = (i(Vls) - {LOAD_MA}e-3) * 1e6
let good_v      = v(good)
print vreg_v vref_v vcm_v iref_cp_ua iref_vco_ua bias_ua ldo_iq_ua good_v
alter Vdd dc = {VDD_LOW}
alter Vben dc = {VDD_LOW}
alter Vlen dc = {VDD_LOW}
alter Iload dc = {LOAD_MAX_MA}m
op
let vreg_min_v = v(vreg)
print vreg_min_v
.endc
"""

# ---------------------------------------------------------------- start-up and supply step

def transient_body(vdd):
    half = vdd / 2
    return BLOCKS + LOADS + f"""
Vdd vdd 0 pwl 0 {{vdd}} {STEP_US}u {{vdd}} {STEP_US + 0.001}u {{vdd + {STEP_V}}}
Vben ben 0 pwl 0 0 {BIAS_EN_US}u 0 {BIAS_EN_US + 0.01}u {{vdd}}
Vlen len 0 pwl 0 0 {LDO_EN_US}u 0 {LDO_EN_US + 0.01}u {{vdd}}
* oscillator core as a {LOAD_MA} mA sink that collapses below about 0.3 V
Bload vreg vss I = {LOAD_MA}m * (1 - exp(-max(v(vreg), 0) / 0.1))
.options method=trap
.tran 2n {STOP_US}u
.control
run
meas tran good_at  when v(good) = {half:.4f} rise=1
meas tran vreg_pre find v(vreg) at={STEP_US - 0.01}u
meas tran vreg_hi  max v(vreg) from={STEP_US}u to={STOP_US}u
meas tran vreg_lo  min v(vreg) from={STEP_US}u to={STOP_US}u
meas tran vreg_end avg v(vreg) from={STOP_US - 0.2}u to={STOP_US}u
.endc
"""

# ---------------------------------------------------------------- output buffer

def outbuf_body():
    period_ns = 1 / TONE_GHZ
    stop_ns = TONE_CYCLES * period_ns
    step_ps = 1000 * period_ns / 50
    return f"""
Vss vss 0 0
Vdd vdd 0 {{vdd}}
Vob vdd vdd_buf 0
Vben ben 0 {{vdd}}
Xbias ben icp ivco vref vcm vdd vss bias
""" + LOADS + f"""
* tank drive, 0.5 V peak a side at 0.65 V through 100 ohm
Vtp tp vss sin(0.65 0.5 {TONE_GHZ}g)
Vtn tn vss sin(0.65 -0.5 {TONE_GHZ}g)
Rtp tp inp 100
Rtn tn inn 100
Xbuf inp inn vcm outp outn vdd_buf vss outbuf
Clp outp vss 200f
Cln outn vss 200f
.options method=trap
.tran {step_ps:.1f}p {stop_ns}n
.control
run
let vout = v(outp) - v(outn)
meas tran swing_pp pp vout from={stop_ns - 4 * period_ns}n to={stop_ns}n
meas tran buf_avg  avg i(Vob) from={stop_ns - 4 * period_ns}n to={stop_ns}n
.endc
"""


# ---------------------------------------------------------------- main

def main():
    where = spicerun.corner()
    total_seconds = 0

    figures, _, seconds = spicerun.run("dc", spicerun.deck("regulator operating point", DC))
    total_seconds += seconds
    for name in ("vreg_v", "vreg_min_v", "ldo_iq_ua", "bias_ua", "iref_cp_ua", "iref_vco_ua", "vref_v", "vcm_v"):
        spicerun.emit(name, figures[name])

    figures, _, seconds = spicerun.run("transient", spicerun.deck("regulator start-up and supply step",
                                                                  transient_body(where["vdd"])))
    total_seconds += seconds
    spicerun.emit("good_us", figures["good_at"] * 1e6 - LDO_EN_US)
    peak = max(figures["vreg_hi"] - figures["vreg_pre"], figures["vreg_pre"] - figures["vreg_lo"])
    spicerun.emit("vreg_step_peak_mv", peak * 1e3)
    spicerun.emit("vreg_step_mv", abs(figures["vreg_end"] - figures["vreg_pre"]) * 1e3)

    figures, _, seconds = spicerun.run("outbuf", spicerun.deck("output buffer at 4 GHz", outbuf_body()))
    total_seconds += seconds
    spicerun.emit("outbuf_swing_v", figures["swing_pp"] / 2)
    spicerun.emit("outbuf_ma", figures["buf_avg"] * 1e3)

    spicerun.emit("cpu_s", total_seconds)


if __name__ == "__main__":
    main()
