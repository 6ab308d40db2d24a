* ============================================================================
* outbuf.spice        CML clock output buffer
* ============================================================================

.subckt outbuf inp inn vcm outp outn vdd vss

* ---------------------------------------------------------------- input coupling
* 0.5 pF with top plates on the tank side, so the bottom-plate parasitic
* stays off the tank. About 26 fF differential is seen from the tank.
XCI1 inp gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCI2 inn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRB1 gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=19
XRB2 gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=19

* ---------------------------------------------------------------- tail bias
* 50 uA from vdd through a resistor, mirrored 1:100
XRT vdd nt vss sky130_fd_pr__res_high_po w=0.35 l=14.5
XMTR nt   nt vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 nf=1  ad=0.464 as=0.464 pd=3.78  ps=3.78
XMT  tail nt vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2  as=26.1  pd=164.6 ps=185.2
XCT nt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- pair and loads
* LVT pair for tail headroom at vcm 0.95 V, 2.5 mA a side
XM1 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* 96 ohm poly loads, pole near 6 GHz with 200 fF outside
XRL1 vdd outn sky130_fd_pr__res_generic_po w=2 l=4
XRL2 vdd outp sky130_fd_pr__res_generic_po w=2 l=4

.ends outbuf
