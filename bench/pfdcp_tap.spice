unloaded tap of the calibration string
* ============================================================================
* pfdcp_tap.spice        tap voltage and string current
* ============================================================================
.include header.spice
.include cells.spice

.param tap=4
.param vreg=1.4
.param vreg_ohm=2

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place + 1))}

* ---------------------------------------------------------------- regulator stand-in and codes

VREGS  vregs 0  {vreg}
RREG   vregs vreg {vreg_ohm}
VFOR   force 0  0
VOUT   free  0  0.9
VT2    t2    0  {vdd*bit(tap, 2)}
VT1    t1    0  {vdd*bit(tap, 1)}
VT0    t0    0  {vdd*bit(tap, 0)}

Xtap   vreg t2 t1 t0 force free 0  vtap

* ---------------------------------------------------------------- operating point
* All eight taps are printed, so the script picks the one it asked for.

.control
op
let tap_v0 = v(xtap.t0)
let tap_v1 = v(xtap.t1)
let tap_v2 = v(xtap.t2)
let tap_v3 = v(xtap.t3)
let tap_v4 = v(xtap.t4)
let tap_v5 = v(xtap.t5)
let tap_v6 = v(xtap.t6)
let tap_v7 = v(vreg)
let string_ua = -i(VREGS)*1e6
print tap_v0 tap_v1 tap_v2 tap_v3 tap_v4 tap_v5 tap_v6 tap_v7 string_ua
.endc

.end
