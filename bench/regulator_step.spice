* regulator_step.spice        regulator start-up and supply step
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param load_ma=3.5
.param step_v=0.05
.param edge_ns=1
.param bias_en_us=0.1
.param ldo_gap_ns=512
.param step_us=5.0
.param stop_us=9.0
.param tmax_ns=2

* ============================================================================
* bias and regulator
* ============================================================================
Vss    vss       0         0
Vdd    vdd       0         pwl(0 {vdd} {step_us*1e-6} {vdd} {step_us*1e-6 + edge_ns*1e-9} {vdd + step_v})
Vben   ben       0         pwl(0 0 {bias_en_us*1e-6} 0 {bias_en_us*1e-6 + 10e-9} {vdd})
* ldo_en follows bias_en by 512 ns (32 clk cycles), as pll_ctrl raises it.
Vlen   len       0         pwl(0 0 {bias_en_us*1e-6 + ldo_gap_ns*1e-9} 0 {bias_en_us*1e-6 + ldo_gap_ns*1e-9 + 10e-9} {vdd})
Vbs    vdd       vdd_bias  0
Vls    vdd       vdd_ldo   0
Xbias  ben icp ivco vref vbn vcm vdd_bias vss   bias
Xldo   vref vbn len vreg good vdd_ldo vss       ldo

* pump and oscillator reference diodes
XDCP   icp_d  icp_d  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVC   ivco_d ivco_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp   icp    icp_d  0
Vivco  ivco   ivco_d 0

* oscillator core as a sink that collapses below about 0.3 V
Bload  vreg   vss    I = {load_ma*1e-3} * (1 - exp(-max(v(vreg), 0) / 0.1))

* ============================================================================
* analysis
* ============================================================================
.options method=trap
.tran {tmax_ns*1e-9} {stop_us*1e-6}
.meas tran good_at  when v(good)={vdd/2} rise=1
.meas tran vreg_pre find v(vreg) at={step_us*1e-6 - 10e-9}
.meas tran vreg_hi  max v(vreg) from={step_us*1e-6} to={stop_us*1e-6}
.meas tran vreg_lo  min v(vreg) from={step_us*1e-6} to={stop_us*1e-6}
.meas tran vreg_end avg v(vreg) from={stop_us*1e-6 - 200e-9} to={stop_us*1e-6}

* vreg and good from the enables to the step, for the peak before good and
* the settling after it
.control
run
set wr_singlescale
set wr_vecnames
wrdata start.txt v(vreg) v(good)
.endc
