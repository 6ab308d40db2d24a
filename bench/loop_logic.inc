* ============================================================================
* loop_logic.inc        reference, pll_ctrl in d_cosim, start and run
* ============================================================================
* Shared by loop.spice and loop_settle.spice, which set its parameters.

* ---------------------------------------------------------------- supply and reference
* The reference copies fb from its first low phase after copy_from to
* copy_until, so that the detector sees matched edges while the oscillator
* settles, and is the pulse train from then on. The dividers leave an
* arbitrary operating point, so fb may still be high at copy_from: armed
* charges only while fb is low, and the copy starts when it reaches 0.2 V,
* about 0.22 ns into that low phase.

Vdd    vdd        0 {vdd}
Vpulse ref_pulse  0 pulse(0 {vdd} {ref_delay} 50p 50p 3.95n 8n)
Barm   0 armed    I={time > copy_from && v(fb) < vdd/2 ? 1m*(1 - v(armed)) : 0}
Carm   armed 0    1p
Rarm   armed 0    1g
Bref   ref_source 0 V={time < copy_until ? (v(armed) > 0.2 ? v(fb) : 0) : v(ref_pulse)}
Rref   ref_source ref 50

* The detector is held off until the copy starts, because a start-up edge
* of fb before it has no reference edge to clear it. The settling run's
* pulse train needs no copy, so the gate is open there from the start.
Bgate  gate_source 0 V={time >= copy_until || v(armed) > 0.2 ? vdd : 0}
Rgate  gate_source detector_gate 1k

* ---------------------------------------------------------------- control logic
* Each control output leaves the logic through a kit buffer, as in the
* synthesised block. d_cosim holds its outputs low until the logic first
* reports them, so the buffer outputs take the reset values at the
* operating point from the initial conditions below.

Xdrive_band3   band3_logic   0 0 vdd vdd band3   sky130_fd_sc_hd__buf_2
Xdrive_band2   band2_logic   0 0 vdd vdd band2   sky130_fd_sc_hd__buf_2
Xdrive_band1   band1_logic   0 0 vdd vdd band1   sky130_fd_sc_hd__buf_2
Xdrive_band0   band0_logic   0 0 vdd vdd band0   sky130_fd_sc_hd__buf_2
Xdrive_icp5    icp5_logic    0 0 vdd vdd icp5    sky130_fd_sc_hd__buf_2
Xdrive_icp4    icp4_logic    0 0 vdd vdd icp4    sky130_fd_sc_hd__buf_2
Xdrive_icp3    icp3_logic    0 0 vdd vdd icp3    sky130_fd_sc_hd__buf_2
Xdrive_icp2    icp2_logic    0 0 vdd vdd icp2    sky130_fd_sc_hd__buf_2
Xdrive_icp1    icp1_logic    0 0 vdd vdd icp1    sky130_fd_sc_hd__buf_2
Xdrive_icp0    icp0_logic    0 0 vdd vdd icp0    sky130_fd_sc_hd__buf_2
Xdrive_tap2    tap2_logic    0 0 vdd vdd tap2    sky130_fd_sc_hd__buf_2
Xdrive_tap1    tap1_logic    0 0 vdd vdd tap1    sky130_fd_sc_hd__buf_2
Xdrive_tap0    tap0_logic    0 0 vdd vdd tap0    sky130_fd_sc_hd__buf_2
Xdrive_force   force_logic   0 0 vdd vdd force   sky130_fd_sc_hd__buf_2
Xdrive_pfd_en  pfd_en_logic  detector_gate 0 0 vdd vdd pfd_en  sky130_fd_sc_hd__and2_2
Xdrive_ldo_en  ldo_en_logic  0 0 vdd vdd ldo_en  sky130_fd_sc_hd__buf_2
Xdrive_bias_en bias_en_logic 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* rst_n falls at 1 ps: the logic resets on that edge, not on a level held
* from time zero, and the buffers ride through the short wait.
Vrst   rst_n  0 pwl(0 {vdd} 1p 0 20n 0 20.05n {vdd})

* register port: LOCKCNT (address 4) written with 32, held over three clk
* edges, since the logic ignores writes for two clk cycles after reset
Vaddr3  addr3  0 0
Vaddr2  addr2  0 pwl(0 0 92n 0 92.05n {vdd} 158n {vdd} 158.05n 0)
Vaddr1  addr1  0 0
Vaddr0  addr0  0 0
Vwdata7 wdata7 0 0
Vwdata6 wdata6 0 0
Vwdata5 wdata5 0 pwl(0 0 92n 0 92.05n {vdd} 158n {vdd} 158.05n 0)
Vwdata4 wdata4 0 0
Vwdata3 wdata3 0 0
Vwdata2 wdata2 0 0
Vwdata1 wdata1 0 0
Vwdata0 wdata0 0 0
Vwe     we     0 pwl(0 0 100n 0 100.05n {vdd} 150n {vdd} 150.05n 0)

Alogic [d_clk d_rst_n d_good d_fb d_fbq d_win d_addr3 d_addr2 d_addr1 d_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_we]
+      [d_band3 d_band2 d_band1 d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_tap2 d_tap1 d_tap0
+       d_force d_pfd_en d_ldo_en d_bias_en d_locked d_cal_fail
+       d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] logic
Ain    [clk rst_n good fb fbq win addr3 addr2 addr1 addr0
+       wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we]
+      [d_clk d_rst_n d_good d_fb d_fbq d_win d_addr3 d_addr2 d_addr1 d_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_we] sense
Aout   [d_band3 d_band2 d_band1 d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_tap2 d_tap1 d_tap0
+       d_force d_pfd_en d_ldo_en d_bias_en d_locked d_cal_fail
+       d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+      [band3_logic band2_logic band1_logic band0_logic icp5_logic icp4_logic icp3_logic icp2_logic
+       icp1_logic icp0_logic tap2_logic tap1_logic tap0_logic force_logic pfd_en_logic ldo_en_logic bias_en_logic
+       locked cal_fail rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] drive

.model logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ---------------------------------------------------------------- start
* pll_ctrl's reset values (band from the deck, pump code 29, tap 3), and the
* preset voltages at the lock point. pfd_en is low at the operating point,
* which clears both detector flip-flops. It rises when the logic first
* reports it, about 0.1 ns in, or in the probe and check runs when the
* reference copy starts. Otherwise the dividers' arbitrary operating
* point can leave one flip-flop set.

.ic v(band3)={vdd*band3} v(band2)={vdd*band2} v(band1)={vdd*band1} v(band0)={vdd*band0}
.ic v(icp5)=0 v(icp4)={vdd} v(icp3)={vdd} v(icp2)={vdd} v(icp1)=0 v(icp0)={vdd}
.ic v(tap2)=0 v(tap1)={vdd} v(tap0)={vdd}
.ic v(force)=0 v(pfd_en)=0 v(ldo_en)={vdd} v(bias_en)={vdd}
.ic v(vctrl)={vlock} v(xpll.xlpf.mid)={vlock}

* ---------------------------------------------------------------- run
* KLU and saving only the measured nets keep the run inside 30 minutes a
* corner. No device bypass: it breaks the varactor's charge conservation.

.save v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl) v(xpll.xlpf.mid) v(locked) v(win)
+     v.xpll.vcheck_cp#branch v(armed)
.options method=trap klu
.tran {step} {stop} 0 {max_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl) v(xpll.xlpf.mid) v(locked) v(win) v.xpll.vcheck_cp#branch v(armed)
.endc
