* regulator_dc.spice        bias and regulator operating point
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
Vdd    vdd       0         {supply_v}
Vben   ben       0         {supply_v}
Vlen   len       0         {supply_v}
Vbs    vdd       vdd_bias  0
Vls    vdd       vdd_ldo   0
Xbias  ben icp ivco vref vbn vcm vdd_bias vss   bias
Xldo   vref vbn len vreg good vdd_ldo vss       ldo

* pump and oscillator reference diodes
XDCP   icp_d  icp_d  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVC   ivco_d ivco_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp   icp    icp_d  0
Vivco  ivco   ivco_d 0

* The oscillator core is an ideal sink here, only for the operating point.
Iload  vreg   vss    {load_ma*1e-3}

* ============================================================================
* analysis
* ============================================================================
.control
op
let vreg_v          = v(vreg)
let vref_v          = v(vref)
let vcm_v           = v(vcm)
let iref_cp_ua      = i(Vicp) * 1e6
let iref_vco_ua     = i(Vivco) * 1e6
let bias_ua         = i(Vbs) * 1e6
let ldo_supply_ua   = i(Vls) * 1e6
let good_v          = v(good)
print vreg_v vref_v vcm_v iref_cp_ua iref_vco_ua bias_ua ldo_supply_ua good_v
.endc
