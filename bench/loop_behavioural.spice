behavioural closed loop of the 4 GHz PLL
* ============================================================================
* loop_behavioural.spice        closed loop on behavioural blocks
* ============================================================================
* Every block here is ideal: XSPICE flip-flops for the detector, a B-source
* pump, an integrating oscillator phase and a phase divider. The deck fixes
* the loop dynamics before the transistor blocks are swapped in, and is
* never part of a signoff bench.

.param vsup=1.8 icp=262.5u kvco=100e6 fcenter=4.0e9 vlock=0.9 ratio=32

* ---------------------------------------------------------------- supply and reference
Vdd   vdd 0 {vsup}
Rload vdd 0 1k
Vref  refs 0 pulse(0 {vsup} 4.475n 50p 50p 3.95n 8n)
Rref  refs ref 50

* ---------------------------------------------------------------- detector
Ain    [ref fb] [ref_d fb_d] sense
Aup    one ref_d zero reset up up_b flop
Adn    one fb_d  zero reset dn dn_b flop
Areset [up dn] reset both
Aone   one  high
Azero  zero low
Aout   [up dn] [up_a dn_a] drive

.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model flop  d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model both  d_and(rise_delay=100p fall_delay=100p)
.model high  d_pullup(load=0)
.model low   d_pulldown(load=0)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)

* ---------------------------------------------------------------- pump and filter
Bpump 0 vctrl I={icp*(v(up_a)-v(dn_a))/1.8}
R1    vctrl zero_node 20k
C1    zero_node 0 13p
C2    vctrl 0 0.45p

* ---------------------------------------------------------------- oscillator and divider
* The oscillator phase is kept in cycles on a 1 F integrator.
Bphase 0 phase I={fcenter + kvco*(v(vctrl)-vlock)}
Cphase phase 0 1
Bfb    fb 0 V={0.9 + 0.9*tanh(20*sin(2*pi*v(phase)/ratio))}
Bclkp  clk_p 0 V={0.4*sin(2*pi*v(phase))}
Bclkn  clk_n 0 V={-0.4*sin(2*pi*v(phase))}

* The feedback edge comes 0.5 ns ahead of the reference edge.
.ic v(vctrl)={vlock} v(zero_node)={vlock} v(phase)=-16
.options method=trap
.tran 5p 1.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(clk_p) v(clk_n) i(vdd) v(vdd) v(vctrl)
.endc
.end
