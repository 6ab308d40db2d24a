# Whole transistor loop at tt

## 1 Run

`make loop-whole` runs the whole loop on transistors at tt (27 C, 1.8 V, coil Q 11) for 1.2 us, with pll_ctrl in d_cosim closed at its preset codes, outside CI. Every block is the schematic of its spice/ file with estimated wire loads, outbuf drives 200 fF from each output, and the reference comes through 50 Ohm with 50 ps edges. The loop starts from lock with the oscillator settled (the reference copies fb until fb's second regular edge), and then the reference runs 0.6 ns behind fb, the phase step of the settling run. The run below was made on commit fd94d80, before the pump, filter and oscillator rework merged after it, and took 4330 s of CPU on one thread.

## 2 Figures

The figures below use the same definitions as the loop bench, over the last 20 reference cycles (schematic, whole transistor loop).

| Figure | Value | Limit |
|---|---|---|
| band, lock voltage preset | 6, 0.724 V | |
| freq_error_pct | 0.0015 % | at most 0.01 % |
| wander_ps | 2.15 ps | at most 10 ps |
| static_phase_ps | 11.8 ps | at most 80 ps |
| power_mw | 22.07 mW | at most 36 mW |
| locked (pll_ctrl) | 1 | |
| settled (spread within 10 ps and drift within 2 ps) | 0, drift 2.13 ps | |
| vctrl at the end | 0.907 V | |

The loop locked and held lock on transistors at tt. Its phase error was still drifting by 2.13 ps over the last 20 cycles, just over the settling measure's 2 ps, so the run had not fully settled at 1.2 us. vctrl ended 0.18 V above the lock voltage that the 26 ns probe run found, because the oscillator runs slower once its varactor's gate bias has settled over the first microsecond, which the short runs behind the settling run's fit do not see.
