* closed loop, settling run with the fitted oscillator
.include header.spice
.include cells.spice
.include loop_logic.inc

* ---------------------------------------------------------------- parameters
* f0 to f11 are the oscillator's frequencies at the control voltages v0 to
* v11, fitted at the corner; start is the phase, in output cycles, at time
* zero.

.param vlock=0.9
.param band3=0
.param band2=1
.param band1=1
.param band0=0
.param ref_delay=8.5n
.param copy_from=1
.param copy_until=0
.param step=20p
.param max_step=20p
.param stop=1u
.param c_ctrl=800f
.param i_ctrl=0
.param start=-7.5
.param guide_lead=0.8n
.param guide_width=2n
.param guide_period=450p
.param v0=0.35
.param v1=0.4
.param v2=0.6
.param v3=0.7
.param v4=0.828571
.param v5=0.9
.param v6=1.0
.param v7=1.1
.param v8=1.2
.param v9=1.3
.param v10=1.4
.param v11=1.45
.param f0=3.90g
.param f1=3.91g
.param f2=3.94g
.param f3=3.96g
.param f4=3.98g
.param f5=4.00g
.param f6=4.02g
.param f7=4.04g
.param f8=4.06g
.param f9=4.08g
.param f10=4.10g
.param f11=4.11g

* ---------------------------------------------------------------- PLL
* The whole transistor loop takes over 30 minutes a corner, so this run
* keeps every block but the oscillator and the dividers as transistors.
* Those two are an ideal phase integrator and ideal divided phases, whose
* outputs carry no load, since its charge would hold the time step to the
* 4 GHz output.

.subckt pll_settle ref clk_p clk_n vctrl clk fb fbq win good
+ band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force
+ pfd_en ldo_en bias_en vdd vss

* transistor blocks, as in pll.spice, with the pump's ammeter as in
* probe_top.py
Xbias  bias_en iref_cp iref_vco vref vbn vcm vdd vss                 bias
Xldo   vref vbn ldo_en vreg good vdd vss                             ldo
Xpfd   ref fb pfd_en up upb dn dnb win vdd vss                   pfd
Xcp    up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 iref_cp n_cp vdd vss cp
Vcheck_cp n_cp vctrl 0
Xlpf   vctrl vss                                                 lpf
Xtap   vreg tap2 tap1 tap0 force vctrl vss                       vtap
Xrefb  ref vss vss vdd vdd refb                                  sky130_fd_sc_hd__clkinv_2
Xtspc3 refb clk clkb vdd vss                                     div2_tspc

* the oscillator's loads on the bias and on vctrl
XMref  iref_vco iref_vco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Cctrl  vctrl vss {c_ctrl}
Ictrl  vctrl vss {i_ctrl}

* oscillator phase in cycles, and the divided phases
* The phase source is off at the operating point, where Rhold sets the
* start phase; in the run Rhold takes a negligible share of the current.
Bphase 0 phase I={time > 0 ? pwl(v(vctrl), v0, f0, v1, f1, v2, f2, v3, f3, v4, f4, v5, f5,
+      v6, f6, v7, f7, v8, f8, v9, f9, v10, f10, v11, f11) : 0}
Cphase phase 0 1
Rhold  phase phase_start 1e9
Vhold  phase_start 0 {start}
Bfb    fb    vss V={vdd/2 + vdd/2*tanh(12*sin(2*pi*v(phase)/32))}
Bfbq   fbq   vss V={vdd/2 + vdd/2*tanh(12*sin(2*pi*v(phase)/32 - pi/2))}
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

Xpll   ref clk_p clk_n vctrl clk fb fbq win good
+      band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force
+      pfd_en ldo_en bias_en vdd 0 pll_settle

* ---------------------------------------------------------------- step guide
* The truncation-error control hardly acts on the detector's small internal
* nodes, so only the largest step holds their edges. A sine on an isolated
* 1 nF node, live from guide_lead before every reference edge for
* guide_width, holds the step near 20 ps around the edges, and lets it
* grow to max_step in between.

Bguide guide 0 V={(time + guide_lead - ref_delay - 8n*floor((time + guide_lead - ref_delay)/8n)) < guide_width ?
+      sin(2*pi*time/guide_period)
+      * pow(sin(pi*(time + guide_lead - ref_delay - 8n*floor((time + guide_lead - ref_delay)/8n))/guide_width), 2) : 0}
Cguide guide 0 1n

* ---------------------------------------------------------------- phase record
* fb's edges are read from the integrator's phase, which stays smooth at
* any time step, in a file of its own because loop.spice has no such node.
.save v(xpll.phase)
.control
wrdata phase.txt v(xpll.phase)
.endc

.end
