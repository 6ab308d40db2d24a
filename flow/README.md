# pll_ctrl physical flow

## 1. Design

pll_ctrl (rtl/pll_ctrl.sv) is taken from SystemVerilog to a routed GDS by the stock OpenROAD flow scripts on the sky130hd platform with sky130_fd_sc_hd cells. The RTL is read by slang inside Yosys (SYNTH_HDL_FRONTEND = slang), and the flow then runs floorplan, placement, clock tree synthesis, global and detailed routing, fill and GDS merge without local changes to its scripts. `flow/run.sh WORK_HOME` runs it in a work folder outside the repository (or under build/), which it empties first, with NUM_CORES from the environment (default 2). The flow's own `make lvs` is not run, because its deck cannot read a resistor of the cells' CDL.

## 2. Settings

The flow is set up as follows (flow/config.mk and flow/constraint.sdc).

| Setting | Value |
|---|---|
| clk | 16 ns (62.5 MHz), from the reference divided by two |
| fb | 6 ns, covering every band while the search runs (125 MHz in lock) |
| win | 8 ns, at most one pulse a reference cycle |
| Clock uncertainty | 0.20 ns setup, 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, in the SDC and again in the bench |
| Corners repaired | slow (ss_100C_1v60) and fast (ff_n40C_1v95) together |
| Register port budgets | 4 ns input and output delay on clk, 0 ns minimum |
| Repair margins | 0.20 ns setup, 0.15 ns hold |
| Core | 50% utilisation, aspect ratio 1, 2 um margin, placement density 0.62 |
| Detailed route seed | OR_SEED = 1 |

The asynchronous inputs (reg_good, fb, fbq, win) keep a 2 ns bound to their first synchroniser stage, the win Johnson count and fb_count[2] keep a 4 ns bound into clk, and rst_n keeps a 4 ns bound to every reset pin. Each of these paths has its hold or removal check removed, and the SDC gives the reason beside each exception.

## 3. Bench

bench/flow.py runs flow/run.sh in $SIGNOFF_DIR (build/flow when unset) and then times 6_final.odb with the flow's 6_final.spef in OpenROAD, once with only the slow library loaded and once with only the fast one, with the 5% derate set. Each session must find parasitics on every driver that has a load and a clean check_setup. The detailed route's violations are read from its log and must match its DRC report. Unrouted nets are counted in the database, and antenna violations come from check_antennas on the final route. A missing file, section or line, or one that cannot be read, stops the bench with an error. `--reuse` times a design that is already routed in the folder.

The bench prints the following figures.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup, recovery or max-delay slack over both corners |
| hold_slack_ns | worst hold or removal slack over both corners |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | the same at each corner |
| drc_violations, unrouted_nets, antenna_violations | the three parts of violations |
| violations | their sum |
| cells, area_um2 | standard cells and their area, without tap and fill cells |
| flow_minutes | wall time of flow/run.sh |

## 4. Results

The figures below were printed by `SIGNOFF_DIR=/work/runs/flow python3 bench/flow.py` on commit 393ae06 with two cores. They come from the extracted layout, the routed design with its OpenRCX parasitics.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 0.9557 | 1.717 | 0.9557 |
| Hold slack (ns) | 0.5247 | 0.1572 | 0.1572 |

The worst setup path runs from fit_high[0] to fit_above[15] at the slow corner, through the fit's extrapolation adders. The worst hold path runs from win_count_meta[1] to win_count_sync[1] at the fast corner.

The layout of that run has the following figures.

| Figure | Value |
|---|---|
| Routing DRC violations | 0 |
| Unrouted nets | 0 |
| Antenna violations | 0 |
| Standard cells | 5583 |
| Cell area | 53616 um2 |
| Core | 313.7 by 312.8 um |
| Flow run time | 14.7 minutes |

The flow takes longer than 10 minutes here: 14.7 minutes on two cores of this shared machine, of which detailed routing took 591 s and global routing with its pin access and repair 141 s. A second run, `python3 bench/flow.py` on commit 2ece89c in build/flow, printed the same slack, violations, cells and area in 13.7 minutes, so the fixed seed repeats the layout.

doc/plots/pll_ctrl.png shows the metal stack of that run's 6_final.gds, drawn by `$PYTHON_EXE flow/plot.py /work/runs/flow/results/sky130hd/pll_ctrl/base/6_final.gds doc/plots/pll_ctrl.png`.

## 5. Limits of the check

The platform has one OpenRCX rule set, so both library corners are timed with the same nominal parasitics and the 5% derate stands in for the interconnect corners. The slow library is the kit's ss_100C_1v60, whose 1.60 V supply lies below the 1.71 V minimum, so setup is judged with some pessimism. The clock waveforms are ideal 50% duty cycles, so the pulse width of win at the flip-flops of its counter is not checked.
