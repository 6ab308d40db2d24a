* div_stage.spice        second div2_cml clocked by a sine of set amplitude
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param freq=2e9
.param amp=0.2
.param stage_cm=1.45
.param vcm_v=0.95
.param stop=6e-9
.param tmax=1e-11

* ============================================================================
* clock drive, stage and its converter
* ============================================================================
VDD   vdd  0    {vdd}
VCM   vcm  0    {vcm_v}
VP    inp  0    sin({stage_cm} {amp} {freq} 0 0 0)
VN    inn  0    sin({stage_cm} {amp} {freq} 0 0 180)
X2    inp  inn  vcm  d4  d4b  d4q  d4qb  vdd 0 div2_cml
X3    d4   d4b  d4c  vdd 0 cml2cmos
X4    d4c  d8   d8b  vdd 0 div2_tspc

* ============================================================================
* analysis
* ============================================================================
.options method=trap gminsteps=0
.tran {tmax} {stop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
save v(d4) v(d4b) v(d4c)
run
wrdata waves.txt v(d4) v(d4b) v(d4c)
.endc
