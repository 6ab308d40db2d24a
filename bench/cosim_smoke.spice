pll_ctrl co-simulation smoke test
* ============================================================================
* cosim_smoke.spice        pll_ctrl in ngspice through d_cosim
* ============================================================================

* ---------------------------------------------------------------- controller
* The input threshold is a single level at vdd/2 because adc_bridge emits an
* unknown state between in_low and in_high, and Icarus counts 0 to x and
* x to 1 as two rising edges, so one clk edge would clock the logic twice.

actrl [d_clk d_rst_n d_good d_fb d_fbq d_win d_addr3 d_addr2 d_addr1 d_addr0
+      d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_we]
+     [d_band3 d_band2 d_band1 d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0
+      d_tap2 d_tap1 d_tap0 d_force d_pfd_en d_ldo_en d_bias_en d_locked d_cal_fail
+      d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] pll_ctrl_vlog

ain   [clk rst_n good fb fbq win addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we]
+     [d_clk d_rst_n d_good d_fb d_fbq d_win d_addr3 d_addr2 d_addr1 d_addr0
+      d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_we] ctrl_in

aout  [d_band3 d_band2 d_band1 d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0
+      d_tap2 d_tap1 d_tap0 d_force d_pfd_en d_ldo_en d_bias_en d_locked d_cal_fail
+      d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+     [band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0
+      tap2 tap1 tap0 force pfd_en ldo_en bias_en locked cal_fail
+      rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] ctrl_out

.model pll_ctrl_vlog d_cosim simulation="ivlng" sim_args=["build/pll_ctrl_cosim.vvp"]
.model ctrl_in  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

* ---------------------------------------------------------------- clocks
* clk rises on the falling reference edge (4 ns), fbq lags fb by 2 ns.

vclk  clk 0 pulse(0 1.8 4n 50p 50p 7.95n 16n)
vfb   fb  0 pulse(0 1.8 0  50p 50p 3.95n 8n)
vfbq  fbq 0 pulse(0 1.8 2n 50p 50p 3.95n 8n)

* ---------------------------------------------------------------- status inputs

* rst_n must start low. The registers reset on a falling edge only, and an
* rst_n that is high at time 0 leaves every register unknown.
vrst  rst_n 0 pwl(0 0 100n 0 100.05n 1.8)
vgood good  0 pwl(0 0 20n 0 20.05n 1.8)

* win held high for five clk cycles in lock, one more than pll_ctrl's loss
* filter lets pass
vwin  win   0 pulse(0 1.8 1500n 50p 50p 80n 10u)

* ---------------------------------------------------------------- register port
* LOCKCNT (4) = 16 at the 164 ns clk edge, then STATUS (5) is read.
* STATUS (5) = 2 at the 2404 ns edge clears the loss-of-lock flag.

vaddr3  addr3  0 0
vaddr2  addr2  0 pwl(0 0 140n 0 140.05n 1.8)
vaddr1  addr1  0 0
vaddr0  addr0  0 pwl(0 0 190n 0 190.05n 1.8)
vwdata7 wdata7 0 0
vwdata6 wdata6 0 0
vwdata5 wdata5 0 0
vwdata4 wdata4 0 pwl(0 0 140n 0 140.05n 1.8 190n 1.8 190.05n 0)
vwdata3 wdata3 0 0
vwdata2 wdata2 0 0
vwdata1 wdata1 0 pwl(0 0 2380n 0 2380.05n 1.8 2430n 1.8 2430.05n 0)
vwdata0 wdata0 0 0
vwe     we     0 pwl(0 0 156n 0 156.05n 1.8 172n 1.8 172.05n 0
+                    2396n 0 2396.05n 1.8 2412n 1.8 2412.05n 0)

* ---------------------------------------------------------------- analysis

.control
set num_threads=1
tran 0.5n 3u

* Measures, with defaults that stay in place when one fails
let t_locked   = -1
let t_dropped  = -1
let t_relocked = -1
let lol_before_clear = 0
let lol_after_clear  = 1.8

meas tran t_locked   when v(locked)=0.9 rise=1
meas tran t_dropped  when v(locked)=0.9 fall=1
meas tran t_relocked when v(locked)=0.9 rise=2
meas tran lol_before_clear find v(rdata1) at=2300n
meas tran lol_after_clear  find v(rdata1) at=2900n

* Results
let t_locked_ns   = t_locked * 1e9
let t_dropped_ns  = t_dropped * 1e9
let t_relocked_ns = t_relocked * 1e9
let band_code     = (v(band3) gt 0.9) * 8 + (v(band2) gt 0.9) * 4 + (v(band1) gt 0.9) * 2 + (v(band0) gt 0.9)
let icp_code      = (v(icp5) gt 0.9) * 32 + (v(icp4) gt 0.9) * 16 + (v(icp3) gt 0.9) * 8 + (v(icp2) gt 0.9) * 4 + (v(icp1) gt 0.9) * 2 + (v(icp0) gt 0.9)
let tap_code      = (v(tap2) gt 0.9) * 4 + (v(tap1) gt 0.9) * 2 + (v(tap0) gt 0.9)
echo "t_locked_ns = $&t_locked_ns"
echo "t_dropped_ns = $&t_dropped_ns"
echo "t_relocked_ns = $&t_relocked_ns"
echo "lol_before_clear_v = $&lol_before_clear"
echo "lol_after_clear_v = $&lol_after_clear"
let last       = length(band_code) - 1
let band_final = band_code[last]
let icp_final  = icp_code[last]
let tap_final  = tap_code[last]
echo "band_code = $&band_final"
echo "icp_code = $&icp_final"
echo "tap_code = $&tap_final"

* Pass limits: LOCKCNT 16 gives lock near 420 ns, far ahead of the 128-cycle
* reset count, and the loss of lock must drop locked within the synchroniser
* and the four clk cycles of persistent win, seven clk cycles in all.
let smoke_pass = (t_locked gt 300n) * (t_locked lt 800n)
+              * (t_dropped gt 1500n) * (t_dropped lt 1612n)
+              * (t_relocked gt t_dropped) * (lol_before_clear gt 0.9) * (lol_after_clear lt 0.9)
+              * (band_final eq 6) * (icp_final eq 29) * (tap_final eq 4)
echo "smoke_pass = $&smoke_pass"
if smoke_pass eq 0
  quit 1
end
.endc

.end
