# Design failures

Each note gives what failed, its cause and its fix, in the order they were met.

## 1 Lock detector missed win in every cycle

A steady phase error that raised win in every reference cycle kept locked high in the logic testbench. win was caught by a single toggle flop, which flips twice per clk cycle when win pulses at the reference rate, so the synchronised toggle never changed. The catcher is now a 3-bit Johnson counter clocked by win, which repeats only after six pulses, and the testbench keeps the case.

## 2 Logic clocked twice by one clk edge in co-simulation

With separate low and high thresholds the adc_bridge emits an unknown state during each edge, and Icarus counts 0 to x and x to 1 as two rising edges, so lock came early and a win pulse was missed in the ngspice smoke run. The bridges now use one threshold at half the supply.
