* ============================================================================
* pfd.spice        tri-state phase-frequency detector
* ============================================================================

.subckt pfd ref fb en up upb dn dnb win vdd vss

* ---------------------------------------------------------------- state

Xup_ff  ref vdd rstb vss vss vdd vdd qup qupb sky130_fd_sc_hd__dfrbp_1
Xdn_ff  fb  vdd rstb vss vss vdd vdd qdn qdnb sky130_fd_sc_hd__dfrbp_1

* ---------------------------------------------------------------- reset path
* No added delay. The kit flip-flop's reset-to-output time alone holds both
* outputs high for about 330 ps at tt, well clear of a dead zone.

Xenb    en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xreset  qup qdn enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1

* ---------------------------------------------------------------- pump drive
* Each switch gate is one inverter from a flip-flop output, so up and upb
* (dn and dnb) move together and the steering pair never opens. The down
* drivers are half size to match the lighter NMOS switch gates. Equal
* drivers let up lag dn and gave a 16 ps static offset at tt.

Xupdrv  qupb vss vss vdd vdd up  sky130_fd_sc_hd__inv_4
Xupbdrv qup  vss vss vdd vdd upb sky130_fd_sc_hd__inv_4
Xdndrv  qdnb vss vss vdd vdd dn  sky130_fd_sc_hd__inv_2
Xdnbdrv qdn  vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- window
* Two delay cells give about 0.5 ns at tt, longer than any pulse in lock.
* clkdlybuf4s50 stands where dlygate4sd3 would, whose hvt PMOS falls in a
* model bin that fails BSIM4's parameter check at ss.

Xupdly1 qup    vss vss vdd vdd updly1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xupdly2 updly1 vss vss vdd vdd updly2 sky130_fd_sc_hd__dlygate4sd1_1
Xdndly1 qdn    vss vss vdd vdd dndly1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdndly2 dndly1 vss vss vdd vdd dndly2 sky130_fd_sc_hd__dlygate4sd1_1
Xwin    qup updly2 qdn dndly2 vss vss vdd vdd win sky130_fd_sc_hd__a22o_1

.ends pfd
