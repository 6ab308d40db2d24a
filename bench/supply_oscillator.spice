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
Xvco   outp outn iref good vreg vss             vco
Xvar   outp outn ctrl vreg vss             varactor
Xbank  outp outn b0 b1 b2 b3 vreg vdd vss  capbank

* input networks of the first div2_cml and of outbuf, with wire
Cloadp outp   vss    93f
Cloadn outn   vss    93f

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
