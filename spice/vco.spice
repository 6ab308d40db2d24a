* ============================================================================
* vco.spice        complementary LC oscillator core
* ============================================================================

.subckt vco outp outn iref vreg vss

* ---------------------------------------------------------------- tail mirror
* 50 uA in, 1:60 to the tail. Only about 0.2 V is left under the NMOS pair
* at 1.4 V, so the tail is wide (Vdsat near 0.1 V) and sits at the edge of
* triode. The core draws 2.6 to 2.8 mA rather than the mirrored 3 mA.
XMD   iref iref vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.3  nf=4   ad=1.16 as=1.74  pd=9.16  ps=13.74
XMT   tail iref vss  vss  sky130_fd_pr__nfet_01v8     w=480 l=0.3  nf=240 ad=69.6 as=70.18 pd=549.6 ps=554.18

* ---------------------------------------------------------------- cross-coupled pairs
* LVT on both pairs, because the standard devices need about 1.6 V of
* stacked Vgs at 1.4 mA a side. Widths are set by the start-up loop gain of
* 3 at ss with coil_q 10, tank losses included.
XMN1  outp outn tail vss  sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=70  ad=20.3 as=20.88 pd=160.3 ps=164.88
XMN2  outn outp tail vss  sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=70  ad=20.3 as=20.88 pd=160.3 ps=164.88
* minimum LVT length, width sets the common mode near 0.85 V
XMP1  outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60  ad=43.5 as=44.95 pd=317.4 ps=327.98
XMP2  outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60  ad=43.5 as=44.95 pd=317.4 ps=327.98

.ends vco
