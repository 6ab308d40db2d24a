* div_lock.spice        divider chain and clk divider with the reference in lock
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param freq=4e9
.param tank_cm=0.81
.param swing=0.545
.param source_ohm=100
.param vcm_v=0.95
.param ref_delay=0
.param ref_edge=80e-12
.param ref_period=8e-9
.param stop=88e-9
.param tmax=5e-12

* ============================================================================
* tank drive and divider chain
* ============================================================================
VDD   vdd  0    {vdd}
VCM   vcm  0    {vcm_v}
VP    sp   0    sin({tank_cm} {swing} {freq} 0 0 0)
VN    sn   0    sin({tank_cm} {swing} {freq} 0 0 180)
RSP   sp   inp  {source_ohm}
RSN   sn   inn  {source_ohm}
X1    inp  inn  vcm  d2  d2b  d2q  d2qb  vdd 0 div2_cml
X2    d2   d2b  vcm  d4  d4b  d4q  d4qb  vdd 0 div2_cml
X3    d4   d4b  d4c  vdd 0 cml2cmos
X4    d4c  d8   d8b  vdd 0 div2_tspc
X5    d8   d16  d16b vdd 0 div2_tspc
X6    d16  fb   fbq  vdd 0 div2_ms

* ============================================================================
* reference, clk divider and the control logic's synchronisers
* ============================================================================
VREF  refs 0    pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
RREF  refs ref  100
XINV  ref  0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_2
X7    refb clk  clkb vdd 0 div2_tspc
CCLK  clk  0    20f
XFB   clk  fb   0 0 vdd vdd fbs  sky130_fd_sc_hd__dfxtp_1
XFBQ  clk  fbq  0 0 vdd vdd fbqs sky130_fd_sc_hd__dfxtp_1

* ============================================================================
* analysis
* ============================================================================
* The dynamic nodes of the TSPC stages float at DC and defeat gmin stepping,
* so the operating point goes straight to source stepping.
.options method=trap gminsteps=0
.tran {tmax} {stop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(clk) v(fb) v(fbq)
run
wrdata waves.txt v(ref) v(clk) v(fb) v(fbq)
.endc
