vco line sensitivity
* ============================================================================
* vco_lines_push.spice        oscillator frequency against each line
* ============================================================================
.include header.spice
.include cells.spice

.param lock_v=0.97
.param bit0=0
.param bit1=1
.param bit2=1
.param bit3=0
.param stop=1415n
.param rise=1n

* ---------------------------------------------------------------- operating point
* Values of the noise deck's operating point
.param iref_a=72.4u
.param vreg_v=1.410
.param tg_v=0.7916
.param vhigh_v=1.1072
.param vlow_v=0.6055
.param vsd_v=0.2529
.param vplate_v=1.1053
.param pb0_v=1.1053
.param pb1_v=0
.param pb2_v=0
.param pb3_v=1.1053

* ---------------------------------------------------------------- steps
* Each line steps once, in turn, and stays there, so the change from one
* frequency window to the next belongs to that line alone.
.param at_vreg=252n
.param at_tail=405n
.param at_gates_a=508n
.param at_vhigh=661n
.param at_vlow=774n
.param at_vsd=877n
.param at_vplate=960n
.param at_pb0=1033n
.param at_pb1=1116n
.param at_pb2=1199n
.param at_pb3=1302n
.param step_vreg=5m
.param step_tail=2m
.param step_gates_a=10m
.param step_vhigh=10m
.param step_vlow=20m
.param step_vsd=50m
.param step_vplate=50m
.param step_pb0=50m
.param step_pb1=50m
.param step_pb2=50m
.param step_pb3=50m

* ---------------------------------------------------------------- pinned lines
* Every line into the oscillator sits on an ideal source. va feeds section
* A's gate resistors, and with vplate held the bank's own vreg pin moves
* nothing. Good is asserted, so XMB is open and iref reaches tg only
* through XRF.
vdd    vdd          0  {vdd}
vgood  good         0  {vdd}
iref   0            iref {iref_a}
vcore  vcore        0  pwl(0 {vreg_v}   {at_vreg}    {vreg_v}   {at_vreg+rise}    {vreg_v+step_vreg})
vtg    xvco.tg      0  pwl(0 {tg_v}     {at_tail}    {tg_v}     {at_tail+rise}    {tg_v+step_tail})
va     va           0  pwl(0 {vreg_v}   {at_gates_a} {vreg_v}   {at_gates_a+rise} {vreg_v+step_gates_a})
vhigh  xvar.xdrawn.vhigh   0  pwl(0 {vhigh_v}  {at_vhigh}   {vhigh_v}  {at_vhigh+rise}   {vhigh_v+step_vhigh})
vlow   xvar.xdrawn.vlow    0  pwl(0 {vlow_v}   {at_vlow}    {vlow_v}   {at_vlow+rise}    {vlow_v+step_vlow})
vsd    xvar.xdrawn.vsd     0  pwl(0 {vsd_v}    {at_vsd}     {vsd_v}    {at_vsd+rise}     {vsd_v+step_vsd})
vplate xbank.vplate 0  pwl(0 {vplate_v} {at_vplate}  {vplate_v} {at_vplate+rise}  {vplate_v+step_vplate})
vpb0   xbank.pb0    0  pwl(0 {pb0_v}    {at_pb0}     {pb0_v}    {at_pb0+rise}     {pb0_v+step_pb0})
vpb1   xbank.pb1    0  pwl(0 {pb1_v}    {at_pb1}     {pb1_v}    {at_pb1+rise}     {pb1_v+step_pb1})
vpb2   xbank.pb2    0  pwl(0 {pb2_v}    {at_pb2}     {pb2_v}    {at_pb2+rise}     {pb2_v+step_pb2})
vpb3   xbank.pb3    0  pwl(0 {pb3_v}    {at_pb3}     {pb3_v}    {at_pb3+rise}     {pb3_v+step_pb3})

* ---------------------------------------------------------------- tank and loads
* Cloadp and Cloadn stand in for the input networks of the first div2_cml
* (33 fF a side) and the outbuf (26 fF differential).
Xcoil  outp outn ct vss                      coil
Xvco   outp outn iref good vcore vss         vco
Xvar   outp outn ctrl va vss                 varactor_rc
Xbank  outp outn b0 b1 b2 b3 va vdd vss      capbank
Cloadp outp vss 85f
Cloadn outn vss 85f
vss    vss   0  0
rctrl  vctrl ctrl 100
ikick  outp outn pulse(0 2m 20p 10p 10p 100p 1)

* ---------------------------------------------------------------- band
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}
vctrl  vctrl 0  {lock_v}

* ---------------------------------------------------------------- transient
.options method=trap
.tran 5p {stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vcore)
run
let diff = v(outp) - v(outn)
let icore = -i(vcore)
wrdata push.txt diff icore
.endc
.end
