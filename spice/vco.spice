* ============================================================================
* vco.spice        complementary LC oscillator core
* ============================================================================

.subckt vco outp outn iref good vreg vss

* ---------------------------------------------------------------- tail mirror
* iref and the current of XRV in, 1:55 to the tail. Only about 0.2 V is
* left under the NMOS pair at 1.4 V, so the tail is wide (Vdsat near 0.1 V)
* and sits at the edge of triode, and the core draws less than the mirrored
* current (about 3.6 mA at tt, 27 C).
* XCT lifts the frequency at 105 C by about 25 MHz at ff, and every size
* from 1 to 100 pF left the drift at 48 to 54 MHz there. XRV adds a current
* that rises with temperature, since the mirror's gate voltage and the
* resistance of high_po both fall, and brings the drift at ff back to about
* 37 MHz. The ratio was cut from 60 to 55 so that the mirrored current at
* tt and 27 C stays where it was. XRV feeds the diode ahead of the filter,
* so the noise of vreg is filtered with that of iref.
XMD   iref iref vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.3  nf=4   ad=1.16 as=1.74  pd=9.16  ps=13.74
XMT   tail tg   vss  vss  sky130_fd_pr__nfet_01v8     w=440 l=0.3  nf=220 ad=63.8 as=64.38 pd=503.8 ps=508.38
XRV   vreg iref vss       sky130_fd_pr__res_high_po   w=0.35 l=80   $ about 80 kohm, 7 uA at tt

* ---------------------------------------------------------------- tail filter
* The oscillator moves about 2.3 MHz per uA of iref. XMB bypasses XRF until
* good is asserted, so the tail follows iref through the start-up. It is a
* PMOS with its gate on good and its well on iref, so it conducts from the
* bias enable on. An NMOS switch driven from vreg conducted only for the
* last 40 ns before good, which left tg at 0.37 V and the oscillator
* stopped. At w 2 the switch could not charge XCF before good at ff, and
* the frequency still lay about 200 MHz high at good and crept down by
* 30 MHz/us through XRF.
* In the transient benches the trapezoidal rule leaves the tail's gate a
* net DC current while the tail swings at 8 GHz (112 nA at 5 ps steps,
* tt). Through XRF that is an offset on tg with a time constant of about
* 12 us, which moves the frequency after good. XCT holds the tail still at
* 8 GHz and cuts that current to 6 to 8 nA, and XCF turns the rest into a
* ramp of about 0.2 mV/us on tg.
* XRF is high_po, whose resistance is linear. The voltage coefficient of
* xhigh_po makes its resistance fall to zero near 20 V, and with no DC path
* but XRF the operating point put tg at -30 kV and the tail off.
XMB   tg   good iref iref sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 nf=4   ad=2.32 as=3.48  pd=17.16 ps=25.74  $ charges XCF well before good
XRF1  iref rf1  vss       sky130_fd_pr__res_high_po   w=0.35 l=50   $ six segments, about 300 kohm
XRF2  rf1  rf2  vss       sky130_fd_pr__res_high_po   w=0.35 l=50
XRF3  rf2  rf3  vss       sky130_fd_pr__res_high_po   w=0.35 l=50
XRF4  rf3  rf4  vss       sky130_fd_pr__res_high_po   w=0.35 l=50
XRF5  rf4  rf5  vss       sky130_fd_pr__res_high_po   w=0.35 l=50
XRF6  rf5  tg   vss       sky130_fd_pr__res_high_po   w=0.35 l=50
XCF   tg   vss            sky130_fd_pr__cap_mim_m3_1  w=141 l=141  $ 40 pF, corner near 13 kHz
XCT   tail vss            sky130_fd_pr__cap_mim_m3_1  w=100 l=100  $ 20 pF, 1 ohm at 8 GHz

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
