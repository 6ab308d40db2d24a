* regulator_noise.spice        output and reference noise with good asserted
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param supply_v={vdd}
.param load_ma=3.5

* ============================================================================
* bias and regulator
* ============================================================================
Vss    vss       0         0
Vdd    vdd       0         dc {supply_v} ac 1
Vben   ben       0         {supply_v}
Vlen   len       0         {supply_v}
Xbias  ben icp ivco vref vbn vcm vdd vss   bias
Xldo   vref vbn len vreg good vdd vss       ldo

* pump and oscillator reference diodes
XDCP   icp_d  icp_d  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVC   ivco_d ivco_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp   icp    icp_d  0
Vivco  ivco   ivco_d 0

* The oscillator core and the tap string as a DC sink. Its own noise is
* left out, so the figures are the regulator's and the bias block's.
Iload  vreg   vss    {load_ma*1e-3}

* ============================================================================
* analysis
* ============================================================================
* Default sparse solver: KLU breaks .noise.
.control
op
let good_v = v(good)
let vreg_v = v(vreg)
print good_v vreg_v
set wr_singlescale
set wr_vecnames
noise v(vreg) Vdd dec 20 10k 10meg
setplot noise1
wrdata vreg_noise.txt onoise_spectrum
noise v(vref) Vdd dec 20 10k 10meg
setplot noise3
wrdata vref_noise.txt onoise_spectrum
.endc
