* ============================================================================
* lpf.spice        second-order passive loop filter
* ============================================================================

.subckt lpf in vss

* ---------------------------------------------------------------- zero
* 19.5 kOhm at tt including the 0.28 kOhm contact head, w=1.41 for matching.
* With 262.5 uA at 100 MHz/V this puts the closed loop at 3.9 MHz.

XRz     in   mid  vss sky130_fd_pr__res_high_po w=1.41 l=83.4

* 36 pF in four plates of 9 pF, so that the zero sits at 227 kHz and the
* phase margin keeps about 58 deg in the worst spread of R, C1 and C2
XC1a    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC1b    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC1c    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC1d    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* ---------------------------------------------------------------- ripple
* 0.10 pF, on top of the oscillator's own 0.54 to 1.06 pF at vctrl

XC2     in   vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends lpf
