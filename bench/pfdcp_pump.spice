pump up and down currents against the control voltage
* ============================================================================
* pfdcp_pump.spice        pump currents at three codes over vctrl
* ============================================================================
.include header.spice
.include cells.spice

.param iref=25u
.param code_low=0
.param code_mid=11
.param code_high=31

.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}

* ---------------------------------------------------------------- supply and codes

VDD    vdd  0  {vdd}

VL4    l4   0  {vdd*bit(code_low, 4)}
VL3    l3   0  {vdd*bit(code_low, 3)}
VL2    l2   0  {vdd*bit(code_low, 2)}
VL1    l1   0  {vdd*bit(code_low, 1)}
VL0    l0   0  {vdd*bit(code_low, 0)}
VM4    m4   0  {vdd*bit(code_mid, 4)}
VM3    m3   0  {vdd*bit(code_mid, 3)}
VM2    m2   0  {vdd*bit(code_mid, 2)}
VM1    m1   0  {vdd*bit(code_mid, 1)}
VM0    m0   0  {vdd*bit(code_mid, 0)}
VH4    h4   0  {vdd*bit(code_high, 4)}
VH3    h3   0  {vdd*bit(code_high, 3)}
VH2    h2   0  {vdd*bit(code_high, 2)}
VH1    h1   0  {vdd*bit(code_high, 1)}
VH0    h0   0  {vdd*bit(code_high, 0)}

* ---------------------------------------------------------------- pumps
* One pump with up held on and one with down held on at each code, both
* outputs at vctrl through their own ammeter.

VCTRL  vctrl 0  0.9

ILU    vdd  irlu  {iref}
ILD    vdd  irld  {iref}
XLU    vdd 0 0 vdd    l4 l3 l2 l1 l0  irlu  olu  vdd 0  cp
XLD    0 vdd vdd 0    l4 l3 l2 l1 l0  irld  old  vdd 0  cp
VLU    olu  vctrl  0
VLD    old  vctrl  0

IMU    vdd  irmu  {iref}
IMD    vdd  irmd  {iref}
XMU    vdd 0 0 vdd    m4 m3 m2 m1 m0  irmu  omu  vdd 0  cp
XMD    0 vdd vdd 0    m4 m3 m2 m1 m0  irmd  omd  vdd 0  cp
VMU    omu  vctrl  0
VMD    omd  vctrl  0

IHU    vdd  irhu  {iref}
IHD    vdd  irhd  {iref}
XHU    vdd 0 0 vdd    h4 h3 h2 h1 h0  irhu  ohu  vdd 0  cp
XHD    0 vdd vdd 0    h4 h3 h2 h1 h0  irhd  ohd  vdd 0  cp
VHU    ohu  vctrl  0
VHD    ohd  vctrl  0

* ---------------------------------------------------------------- sweep
* Currents in uA, both positive, written for the script to measure. Every
* point of this deck falls back to gmin stepping, at about 1 s a point. The
* sweep keeps 25 mV steps, because a mismatch that peaks inside the range
* must not fall between points.

.options klu
.control
dc VCTRL 0.45 1.35 0.025
let low_up_ua   = i(VLU)*1e6
let low_dn_ua   = -i(VLD)*1e6
let mid_up_ua   = i(VMU)*1e6
let mid_dn_ua   = -i(VMD)*1e6
let high_up_ua  = i(VHU)*1e6
let high_dn_ua  = -i(VHD)*1e6
set wr_vecnames
set wr_singlescale
wrdata pump.txt low_up_ua low_dn_ua mid_up_ua mid_dn_ua high_up_ua high_dn_ua
.endc

.end
