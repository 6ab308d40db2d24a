pump up and down currents against the control voltage
* ============================================================================
* pfdcp_pump.spice        pump currents at one code over vctrl
* ============================================================================
.include header.spice
.include cells.spice

.param iref=25u
.param code=29

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place + 1))}

* ---------------------------------------------------------------- supply and code

VDD    vdd  0  {vdd}

VC5    c5   0  {vdd*bit(code, 5)}
VC4    c4   0  {vdd*bit(code, 4)}
VC3    c3   0  {vdd*bit(code, 3)}
VC2    c2   0  {vdd*bit(code, 2)}
VC1    c1   0  {vdd*bit(code, 1)}
VC0    c0   0  {vdd*bit(code, 0)}

* ---------------------------------------------------------------- pumps
* One pump with up held on and one with down held on, both outputs at
* vctrl through their own ammeter.

VCTRL  vctrl 0  0.9

IUP    vdd  irup  {iref}
IDN    vdd  irdn  {iref}
XUP    vdd 0 0 vdd    c5 c4 c3 c2 c1 c0  irup  oup  vdd 0  cp
XDN    0 vdd vdd 0    c5 c4 c3 c2 c1 c0  irdn  odn  vdd 0  cp
VUP    oup  vctrl  0
VDN    odn  vctrl  0

* ---------------------------------------------------------------- sweep
* Currents in uA, both positive, written for the script to measure. Every
* point of this deck falls back to gmin stepping, so the deck holds one
* code to keep that matrix small. Three such runs take about 70 % of the
* CPU of one deck with all three codes, and give the same currents. The
* sweep keeps 25 mV steps, because a mismatch that peaks inside the range
* must not fall between points.

.options klu
.control
dc VCTRL 0.45 1.35 0.025
let up_ua = i(VUP)*1e6
let dn_ua = -i(VDN)*1e6
set wr_vecnames
set wr_singlescale
wrdata pump.txt up_ua dn_ua
.endc

.end
