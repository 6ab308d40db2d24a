* closed loop, every block on transistors
.include header.spice
.include cells.spice
.include loop_logic.inc

* ---------------------------------------------------------------- parameters

.param vlock=0.9
.param band3=0
.param band2=1
.param band1=1
.param band0=0
.param ref_delay=5.05n
.param copy_from=2.5n
.param copy_until=1
.param step=10p
.param max_step=10p
.param stop=24n
.param tank_cm=0.85
.param kick=10m

* ---------------------------------------------------------------- PLL

Xpll   ref clk_p clk_n vctrl clk fb fbq win good
+      band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap2 tap1 tap0 force
+      pfd_en ldo_en bias_en vdd 0 pll
Cload_p clk_p 0 200f
Cload_n clk_n 0 200f

* The tank gets a kick of a few mV, because the coil shorts it at DC and a
* larger step drives tens of mA.
.ic v(xpll.outp)={tank_cm + kick/2} v(xpll.outn)={tank_cm - kick/2}

.end
