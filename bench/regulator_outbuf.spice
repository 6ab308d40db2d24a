* regulator_outbuf.spice        output buffer at 4 GHz into 200 fF
.include header.spice
.include cells.spice

* ============================================================================
* parameters
* ============================================================================
.param tone_ghz=4.0
.param cycles=24
.param steps=50
.param tank_cm=0.65
.param swing=0.5
.param source_ohm=100

* ============================================================================
* bias and buffer
* ============================================================================
Vss    vss       0         0
Vdd    vdd       0         {vdd}
Vob    vdd       vdd_buf   0
Vben   ben       0         {vdd}
Xbias  ben icp ivco vref vbn vcm vdd vss   bias

* pump and oscillator reference diodes
XDCP   icp_d  icp_d  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVC   ivco_d ivco_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vicp   icp    icp_d  0
Vivco  ivco   ivco_d 0

* tank drive through the tank's source impedance
Vtp    tp     vss    sin({tank_cm} {swing} {tone_ghz*1e9})
Vtn    tn     vss    sin({tank_cm} {-swing} {tone_ghz*1e9})
Rtp    tp     inp    {source_ohm}
Rtn    tn     inn    {source_ohm}
Xbuf   inp inn vcm outp outn vdd_buf vss   outbuf
Clp    outp   vss    200f
Cln    outn   vss    200f

* ============================================================================
* analysis
* ============================================================================
.options method=trap
.tran {1e-9/(tone_ghz*steps)} {cycles*1e-9/tone_ghz}
.meas tran swing_pp pp par('v(outp)-v(outn)') from={(cycles-4)*1e-9/tone_ghz} to={cycles*1e-9/tone_ghz}
.meas tran buf_avg  avg i(Vob) from={(cycles-4)*1e-9/tone_ghz} to={cycles*1e-9/tone_ghz}
