* supply_oscillator.spice        regulated oscillator, open loop, supply step
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param band0=0
.param band1=1
.param band2=1
.param band3=0
.param vctrl_v=0.9714
.param step_v=0.05
.param step_ns=300
.param edge_ns=1
.param stop_ns=750
.param tmax_ps=5
.param ctrl_step_v=0
.param ctrl_step_ns=1000

* ============================================================================
* supply, with the step on vdd
* ============================================================================
Vss    vss    0      0
Vdd    vdd    0      pwl(0 {vdd} {step_ns*1e-9} {vdd} {(step_ns + edge_ns)*1e-9} {vdd + step_v})

* ============================================================================
* bias and regulator, enabled from the start
* ============================================================================
Xbias  vdd iref_cp iref vref vbn vcm vdd vss   bias
Xldo   vref vbn vdd vreg good vdd vss          ldo
* pump reference diode
XMcp   iref_cp iref_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* oscillator, bank, varactor and coil
* ============================================================================
Xcoil  outp outn ct vss                    coil
Xvco   outp outn iref good vreg vss        vco
Xvar   outp outn ctrl vreg vss             varactor_rc
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss  capbank

* band bits from the 1.8 V supply, as the logic drives them
Bb0    b0     vss    V={band0 * v(vdd)}
Bb1    b1     vss    V={band1 * v(vdd)}
Bb2    b2     vss    V={band2 * v(vdd)}
Bb3    b3     vss    V={band3 * v(vdd)}

* control voltage through a source resistance, with a step for the
* capacitance at vctrl
Vctrl  vsrc   vss    pwl(0 {vctrl_v} {ctrl_step_ns*1e-9} {vctrl_v}
+                      {(ctrl_step_ns + edge_ns)*1e-9} {vctrl_v + ctrl_step_v})
Rctrl  vsrc   ctrl   100

* tank kick, so that the oscillator starts within a few ns
Ikick  outp   outn   pulse(0 2m 20p 10p 10p 100p 1)

* ============================================================================
* tank loads, as the top level wires them
* ============================================================================
* The tails of both div2_cml stages and of outbuf hang from vdd through
* resistors, so their input loading follows the supply step. supply.py puts
* 85 fF stand-ins in place of this section for the spur bench, whose cells
* hold neither block.
Xcml1  outp outn vcm d2i d2ib d2q d2qb vdd vss   div2_cml
Xcml2  d2i d2ib vcm d4i d4ib d4q d4qb vdd vss    div2_cml
Xout   outp outn vcm clk_p clk_n vdd vss         outbuf

* cml2cmos input, 8.2 fF a side at 1 GHz (AC at tt)
Cconvp   d4i      vss  8.2f
Cconvn   d4ib     vss  8.2f

* outbuf load
Cclkp    clk_p    vss  200f
Cclkn    clk_n    vss  200f

* wire estimates of the top level
Cw_d2i   d2i      vss  3f
Cw_d2ib  d2ib     vss  3f
Cw_d4i   d4i      vss  3f
Cw_d4ib  d4ib     vss  3f
Cw_vcm   vcm      vss  10f
Cw_clkp  clk_p    vss  10f
Cw_clkn  clk_n    vss  10f
Cw_vref  vref     vss  4f
Cw_vbn   vbn      vss  4f
Cw_icp   iref_cp  vss  4f
Cw_ivco  iref     vss  6f
Cw_good  good     vss  4f

* ============================================================================
* analysis
* ============================================================================
.options method=trap bypass=0
.tran {tmax_ps*1e-12} {stop_ns*1e-9} 0 {tmax_ps*1e-12}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vreg) v(vdd) i(Vctrl)
run
let vdiff = v(outp) - v(outn)
wrdata oscillator.txt vdiff v(vreg) v(vdd) i(Vctrl)
.endc
