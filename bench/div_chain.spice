* div_chain.spice        feedback divider chain from the tank's coupling network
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
.param stop=48e-9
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

* estimated flip-flop inputs of the control logic
CFB   fb   0    10f
CFBQ  fbq  0    10f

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
save v(d2) v(d2b) v(d4c) v(d8) v(d16) v(fb) i(vdd) @m.x1.xmt1.msky130_fd_pr__nfet_01v8[id] @m.x1.xmt2.msky130_fd_pr__nfet_01v8[id]
run
wrdata waves.txt v(d2) v(d2b) v(d4c) v(d8) v(d16) v(fb) i(vdd) @m.x1.xmt1.msky130_fd_pr__nfet_01v8[id] @m.x1.xmt2.msky130_fd_pr__nfet_01v8[id]
.endc
