* ============================================================================
* lpf.spice        second-order passive loop filter
* ============================================================================

.subckt lpf in vss

* ---------------------------------------------------------------- zero
* 20 kOhm at tt including the 0.28 kOhm contact head, w=1.41 for matching

XRz     in   mid  vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* 13.0 pF in four plates of 3.25 pF
XC1a    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2
XC1b    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2
XC1c    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2
XC1d    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2

* ---------------------------------------------------------------- ripple
* 0.10 pF, sized with the oscillator's own control-node capacitance

XC2     in   vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends lpf
