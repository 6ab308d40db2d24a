ideal tank frozen at one level
* ============================================================================
* ideal_tank_noise.spice        ideal tank held at one level, .noise
* ============================================================================
* vhold holds the tank at the level of one phase, and hold turns its
* current, the short-circuit noise of the tank, into a voltage at 1 V/A.
* cblock keeps the inductor from shorting vhold at DC.

.param c=1p
.param l=1.58314n
.param r=1k
.param gn=2m
.param g3=1.33333m
.param level=0.6

* ---------------------------------------------------------------- tank
ct     tank 0  {c}
lt     tank lb {l}
cblock lb   0  1
rt     tank 0  {r}
blimit tank 0  i = -{gn}*v(tank) + {g3}*v(tank)*v(tank)*v(tank)

* ---------------------------------------------------------------- hold
vhold  tank 0  {level} ac 1
hold   sense 0 vhold 1

* ---------------------------------------------------------------- noise
.control
set wr_singlescale
set wr_vecnames
op
noise v(sense) vhold dec 10 10k 100g 1
setplot previous
wrdata tank_noise.txt all
.endc
.end
