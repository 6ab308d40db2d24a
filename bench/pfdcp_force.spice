control voltage forced to a tap with the detector off
* ============================================================================
* pfdcp_force.spice        vctrl forced through the tap switch
* ============================================================================
.include header.spice
.include cells.spice

.param tap=4
.param code=29
.param vstart=0.9
.param vreg=1.4
.param vreg_ohm=2
.param ref_period=8n
.param fb_period=8.33333n
.param edge=30p
.param settle=1u
.param window=20n
.param tmax=1n

.func bit(value, place) {floor(value/pow(2, place)) - 2*floor(value/pow(2, place + 1))}

* ---------------------------------------------------------------- supplies and codes
* The pump takes its current from the bias block, and vreg comes from a
* source behind 2 ohm in place of the regulator.

VDD    vdd   0  {vdd}
VEN    en    0  {vdd}
VOFF   pfden 0  0
VFOR   force 0  {vdd}
VREGS  vregs 0  {vreg}
RREG   vregs vreg {vreg_ohm}

Xbias  en iref iref_vco vref vbn vcm vdd 0  bias
VIREF  iref iref_cp 0
VVCO   iref_vco 0  0.8

VC5    c5   0  {vdd*bit(code, 5)}
VC4    c4   0  {vdd*bit(code, 4)}
VC3    c3   0  {vdd*bit(code, 3)}
VC2    c2   0  {vdd*bit(code, 2)}
VC1    c1   0  {vdd*bit(code, 1)}
VC0    c0   0  {vdd*bit(code, 0)}
VT2    t2   0  {vdd*bit(tap, 2)}
VT1    t1   0  {vdd*bit(tap, 1)}
VT0    t0   0  {vdd*bit(tap, 0)}

* ---------------------------------------------------------------- clocks, fb off frequency

VREFS  refs 0  pulse({vdd} 0 1n {edge} {edge} {ref_period/2 - edge} {ref_period})
VFBS   fbs  0  pulse({vdd} 0 1n {edge} {edge} {fb_period/2 - edge} {fb_period})
Xrefd  refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
Xfbd   fbs  0 0 vdd vdd fb  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- detector, pump, filter and taps

Xpfd   ref fb pfden up upb dn dnb win vdd 0  pfd
Xcp    up upb dn dnb c5 c4 c3 c2 c1 c0 iref_cp vctrl vdd 0  cp
Xlpf   vctrl 0  lpf
Xtap   vreg t2 t1 t0 force vctrl 0  vtap

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart} v(xcp.dummy)={vstart}

* ---------------------------------------------------------------- measures
* The detector is off, so only the clock edges need short steps, and the
* step control gives them those. Between edges vctrl settles with a time
* constant of hundreds of nanoseconds, which tmax of 1 ns follows closely.

.options klu
.save v(vctrl) i(VIREF)
.tran 50p {settle + window} 0 {tmax}
.meas tran vlow   min v(vctrl) from={settle} to={settle + window}
.meas tran vhigh  max v(vctrl) from={settle} to={settle + window}
.meas tran irefcp avg i(VIREF) from={settle} to={settle + window}

.end
