ideal tank with a limiting negative conductance
* ============================================================================
* ideal_tank.spice        LC tank, loss resistor and cubic limiter
* ============================================================================
* The limiter draws -gn v + g3 v^3, which settles the swing at
* sqrt(4 (gn - 1/r) / (3 g3)), 1 V here. Behavioural sources are
* noiseless, so the loss resistor is the only source of noise.

.param c=1p
.param l=1.58314n
.param r=1k
.param gn=2m
.param g3=1.33333m
.param stop=60n
.param tstep=1.25p

* ---------------------------------------------------------------- tank
ct     tank 0  {c}
lt     tank 0  {l}
rt     tank 0  {r}
blimit tank 0  i = -{gn}*v(tank) + {g3}*v(tank)*v(tank)*v(tank)
.ic v(tank)=0.9

* ---------------------------------------------------------------- kicks
.include kicks.spice

* ---------------------------------------------------------------- transient
.options method=trap
.tran {tstep} {stop} 0 {tstep} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata tank.txt v(tank)
.endc
.end
