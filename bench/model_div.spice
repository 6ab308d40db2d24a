* model div: stage delays of the feedback divider chain and the clk divider
.include header.spice
.include cells.spice

.param freq=4g
.param cm=0.81
.param swing=0.545
.param refdelay=1n

* ---------------------------------------------------------------- tank drive
* Sine of the tank's common mode and swing through 100 ohm a side.
Vdd   vdd  0    {vdd}
Vbe   ben  0    {vdd}
VP    sp   0    sin({cm} {swing} {freq} 0 0 0)
VN    sn   0    sin({cm} {swing} {freq} 0 0 180)
RSP   sp   inp  100
RSN   sn   inn  100

* ---------------------------------------------------------------- chain
Xbias ben iref_cp iref_vco vref vbn vcm vdd 0 bias
XMcp  iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvco iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
X1    inp  inn  vcm  d2  d2b  d2q  d2qb  vdd 0 div2_cml
X2    d2   d2b  vcm  d4  d4b  d4q  d4qb  vdd 0 div2_cml
X3    d4   d4b  d4c  vdd 0 cml2cmos
X4    d4c  d8   d8b  vdd 0 div2_tspc
X5    d8   d16  d16b vdd 0 div2_tspc
X6    d16  fb   fbq  vdd 0 div2_ms

* ---------------------------------------------------------------- loads and clk divider
* fb clocks the detector's flip-flop; fb and fbq feed the logic's synchronisers.
Vrefs refs 0    pulse(0 {vdd} {refdelay} 50p 50p 3.95n 8n)
RREF  refs ref  50
Xrefb ref  0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_2
X7    refb clk  clkb vdd 0 div2_tspc
Xpfdf fb   vdd vdd 0 0 vdd vdd qfb qfbb sky130_fd_sc_hd__dfrbp_1
Xfbs  clk  fb   0 0 vdd vdd fbs  sky130_fd_sc_hd__dfxtp_1
Xfbqs clk  fbq  0 0 vdd vdd fbqs sky130_fd_sc_hd__dfxtp_1

* TSPC nodes float at DC, so the operating point goes straight to source stepping.
* The bench reads the delays from 10 ns on, where they agree with those read
* from 22 to 44 ns within 0.25 ps at tt, ss and ff. A 10 ps largest step with
* chgtol at 1e-16 C moved the chain's delay by 1.2 to 1.3 ps against 5 ps steps.
.options method=trap gminsteps=0 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(d2) v(d2b) v(d4) v(d4b) v(d4c) v(d8) v(d16) v(fb) v(fbq) v(ref) v(clk)
tran 5p 26n 0 10p
wrdata div.txt v(inp) v(inn) v(d2) v(d2b) v(d4) v(d4b) v(d4c) v(d8) v(d16) v(fb) v(fbq) v(ref) v(clk)
.endc
.end
