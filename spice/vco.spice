* ============================================================================
* vco.spice        complementary LC oscillator core
* ============================================================================

.subckt vco outp outn iref good vreg vss

* ---------------------------------------------------------------- tail mirror
* iref in, 1:60 to the tail. Only about 0.2 V is left under the NMOS pair
* at 1.4 V, so the tail is wide (Vdsat near 0.1 V) and sits at the edge of
* triode, and the core draws less than the mirrored current (about 3.6 mA
* from 79 uA at tt, 27 C).
XMD   iref iref vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.3  nf=4   ad=1.16 as=1.74  pd=9.16  ps=13.74
XMT   tail tg   vss  vss  sky130_fd_pr__nfet_01v8     w=480 l=0.3  nf=240 ad=69.6 as=70.18 pd=549.6 ps=554.18

* ---------------------------------------------------------------- tail filter
* The oscillator moves about 2.3 MHz per uA of iref. XMB bypasses XRF until
* good is asserted, so the tail follows iref through the start-up. It is a
* PMOS with its gate on good and its well on iref, so it conducts from the
* bias enable on. An NMOS switch driven from vreg conducted only for the
* last 40 ns before good, which left tg at 0.37 V and the oscillator
* stopped.
* XRF is about 5 kohm, far below the 1 Mohm that the noise of iref needs
* (8 kHz with XCF). In the transient benches the tail's gate takes a net
* 50 nA to 1 uA from the trapezoidal rule at 0.5 to 10 ps steps while the
* tail swings at 8 GHz, and through 1 Mohm tg drifted by 3.7 mV/us after
* good, which moved the frequency by 8.6 MHz/us. Through 5 kohm the offset
* is about 0.4 mV and settles in about 130 ns.
* XRF is high_po, whose resistance is linear. The voltage coefficient of
* xhigh_po makes its resistance fall to zero near 20 V, and with no DC path
* but XRF the operating point put tg at -30 kV and the tail off.
XMB   tg   good iref iref sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 nf=1   ad=0.58 as=0.58  pd=4.58  ps=4.58
XRF   iref tg   vss       sky130_fd_pr__res_high_po   w=0.35 l=5.4
XCF   tg   vss            sky130_fd_pr__cap_mim_m3_1  w=100 l=100

* ---------------------------------------------------------------- cross-coupled pairs
* LVT on both pairs, because the standard devices need about 1.6 V of
* stacked Vgs at 1.4 mA a side. The PMOS pair is the largest source of
* temperature drift among the tank capacitances, so it is kept at w 200
* and the NMOS pair carries most of the start-up gain (3 at ss, coil_q 10).
* l 0.2 on the NMOS pair for output resistance, which adds start-up gain.
XMN1  outp outn tail vss  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2  nf=100 ad=29   as=29.58 pd=229   ps=233.6
XMN2  outn outp tail vss  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2  nf=100 ad=29   as=29.58 pd=229   ps=233.6
* minimum LVT length
XMP1  outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40  ad=29   as=30.45 pd=211.6 ps=222.2
XMP2  outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40  ad=29   as=30.45 pd=211.6 ps=222.2

.ends vco
