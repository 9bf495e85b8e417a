# elkarb

elkarb is a delay-PUF response macro for a secure microcontroller, on IHP SG13G2 at 1.2 V. A rising edge is launched into two rails that race through 16 crossed transmission-gate stages, whose challenge bits decide where the rails swap. A gated NAND-latch arbiter decides which rail arrived first and returns one response bit per evaluation. At start-up the controller selects a calibration path that feeds both arbiter inputs from one node and searches a 4-bit signed capacitive trim, which nulls the offset of that calibration path, the arbiter's own offset included. The chain's own path through the calibration mux keeps an offset that calibration does not see, and it passes into the bit (calmux_path in the results).

Each stage takes its challenge bit through two local buffers, one on each rail's side, so that no select line is shared by both rails' edges and a passing edge cannot move the other rail's gates. The launch driver's calibration branch is gated by cal, so lc rests low in chain mode and costs no power at a query.

The arbiter is gated: while en is low, NMOS pull-downs hold both latch inputs low, so q and qb rest high and the cross-coupled PMOS stay off between queries. No device then holds a stress that depends on the last response.

```
            +--------+  la  +---------+       +---------+  xa  +--------+ ra  +------+  +---------+ q  +--------+
 launch --->| launch |----->| stage 1 |- ... -| stage16 |----->| calmux |---->| trim |->| arbiter |--->| outbuf |---> resp
            | driver |  lb  |         |       |         |  xb  |        | rb  |      |  |  (en)   | qb |        |---> resp_n
            |        |----->|         |- ... -|         |----->|        |---->|      |->|         |--->|        |
            |        |  lc  +---------+       +---------+      |  (cal) |     +------+  +---------+    +--------+
            |        |------------------------------------------>|        |      t[3:0]
            +--------+          c[0] ... c[15]                  +--------+
```

| Block | Cell | View |
|---|---|---|
| Launch driver | elkarb_launch | xschem leaf |
| Racing stage (x16) | elkarb_stage | xschem leaf, drawn in layout/elkarb.tcl |
| Calibration mux | elkarb_calmux | xschem leaf |
| Skew trim | elkarb_trim | xschem leaf |
| Gated arbiter | elkarb_arbiter | xschem leaf |
| Output buffer | elkarb_outbuf | xschem leaf |
| Core (stages 13 to 16, calmux, trim, arbiter) | elkarb_core | cells/elkarb_core.spice, drawn in layout/elkarb.tcl |
| Macro | elkarb | cells/elkarb.spice |
| Controller | elkarb_ctrl | rtl/elkarb_ctrl.sv |

The race is D = t_B - t_A at the chain outputs xa and xb. A positive D means rail A arrived first, and resp is then high. resp and resp_n are both low while the arbiter is idle.

## Results

Every figure below comes from the whole run of `signoff run signoff/elkarb.toml` in the CI run of this tree on a clean clone, at the four corners of the specification (tt, ss_cold, ss_hot, ff_hot). The stage and the core (stages 13 to 16, calmux, trim and arbiter) are simulated from their extracted layouts, with capacitance only. The launch driver, the output buffer and the wires between the other stages come from the schematic. Seeds are the fixed mismatch samples 1, 2 and so on.

| Row | Specification | Figure | Met |
|---|---|---|---|
| chain_spread | at least 3 ps at tt | 18.92 ps (sigma of 40 seeds) | yes |
| timing_noise | at most 0.3 ps | 1.00 (tt), 1.64 (ss_cold), 1.96 (ss_hot), 0.65 ps (ff_hot) | no, out of reach |
| spread over noise | at least 10 | 9.67 (18.92 ps over 1.96 ps) | no |
| arbiter_decides | 0 wrong | 0 at every corner | yes |
| arbiter_settle | at most 2 ns | 0.19 (tt), 0.55 (ss_cold), 0.39 (ss_hot), 0.12 ns (ff_hot) | yes |
| trim_lsb | at most 2 ps | 0.41 (tt), 0.68 (ss_cold), 0.72 (ss_hot), 0.26 ps (ff_hot) | yes |
| cal_clocks | at most 64 | 27 in every run | yes |
| cal_residual | at most 1.5 ps | 0.32 and 0.36 (tt), 0.54 and 0.56 (ss_cold), 0.57 and 0.60 (ss_hot), 0.25 and 0.25 ps (ff_hot), the residual on the calibration path as a skew at ra and rb. The residual that the chain sees adds calmux_path and fails 1.5 ps at ss_cold and ss_hot | on the calibration path only |
| cal_offset_before | reported | -0.95 to +0.34 ps over 7 runs, as the macro bench prints them; signoff marks the stretch row not measured, because the walk of ff_hot seed 2 did not reach code 0 | |
| function | 0 failures | 0 at every corner, and the row's 2 seeds at each corner pass. At ss_cold a chip with a large calmux path decides a chain race just over 3 ps against its sign | yes |
| function_typical | 0 failures at tt | 0 over 6 seeds | yes |
| hadamard_bits | 0 flips | 2 of 60 counted bits: 1 at ss_cold seed 1, 1 at ff_hot seed 2 | no, out of reach |
| power | at most 60 uW at tt | 59.36 uW, 8 changed challenge bits a query | yes |
| idle_current (stretch) | at most 100 nA at ff_hot | 2.16 uA | no |
| calmux_path (the project's own) | at most 1 ps, 10 seeds, every corner | 1.71 (tt), 4.33 (ss_cold), 3.35 (ss_hot), 0.78 ps (ff_hot), core alone fed by stages 11 and 12 | no |
| stage_gain_split (the project's own) | at most 0.005, every corner | 0.00042 (tt), 0.00078 (ss_cold), 0.00051 (ss_hot), 0.00034 (ff_hot) | yes |
| stage_nonlinearity, stage_nonlinearity_cold (the project's own) | at most 0.2 ps at tt, 0.3 ps at ss_cold | 0.073 ps (tt), 0.209 ps (ss_cold) | yes |
| stage_offset (the project's own) | at most 0.05 ps at tt | 0.0013 ps | yes |
| model_agreement | err_ratio at most 1, 2 seeds, every corner | 0.31 and 0.18 (tt), 0.23 and 0.87 (ss_cold), 0.41 and 0.27 (ss_hot), 0.34 and 0.24 (ff_hot) | yes |
| model_uniformity (stretch) | 45 to 55 %, 2 seeds, every corner | 49.6 to 49.8 % (model on the extracted parameters) | yes |
| flow_routed | 0 violations after detailed route | 0 | yes |
| flow_setup, flow_hold | no negative slack at the slow and fast corners, 5% derate | 1.19 ns setup, 0.13 ns hold | yes |
| logic_bench | 0 failures | 0 failed of 8351 checks (model) | yes |
| logic_reset | 0 unknown outputs | 0 (RTL and sg13g2_stdcell netlist) | yes |

logic_bench and logic_reset run the controller against the real-number model, so they say nothing of the transistors.

The drawn blocks pass their own configurations: `signoff run signoff/elkarb_stage.toml` (DRC, LVS and the stage's rail delay, 294.5 ps at ss_cold against 300 ps) and `signoff run signoff/elkarb_core.toml` (DRC, LVS and the arbiter's decisions, 0 wrong at tt, ss_cold and ff_hot) both end SIGNOFF PASS.

The stage takes its select lines from one buffer per rail, which makes it additive on the schematic. It is drawn so that each half holds the four gates that its own input feeds: each rail input couples equally to the two y nodes (0.247 fF each), no select line leaves its own rail's half (0.027 fF or less to the other rail's nets), and the y nodes are twisted on the axis as mirror images. Drawing then adds a race gain that is the same at both levels of c (1.035 on a rising input and 0.997 on a falling one at tt), which the model's least-squares fit carries, so the model's agreement row is met on the extracted macro at every corner. The added y-node capacitance slowed the stage and left the ratio of spread to noise at 9.67, below the specification's 10; sizing the stage for it is the next piece of work. The timing noise and the Hadamard row are out of reach after three recorded attempts each (doc/attempts). The design notes give the attempts and the causes of every miss, and signoff/pending, which CI prints, lists every open item with its reason.

## Quick start

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models, xschem, Magic 8.3 with the kit's device generators, Icarus Verilog, Yosys with read_slang, Tcl 8.6, a Python interpreter with the `klayout` module named by `PYTHON_EXE`, and the `signoff` command. `signoff` is the project's sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

Run the main job, the whole macro at typical with the default mismatch seed (1): reset, calibration, the calibration code, the offset before trim and the bits of the eight Hadamard challenges. Give another seed as `make demo SEED=7`.

```
make demo
```

Run the tests: the project's own tests of its Tcl measurements and controller, then `signoff run` on every configuration in signoff/, then the list of open items.

```
make check
```

The CI run of this tree (`bash .ci/run` on a clean clone with an empty HOME, `make check` and `make datasheet`) took 38.0 minutes on this 8-core machine and 248.2 CPU minutes (user time), which misses CI's 35 minutes and 200 CPU minutes. Earlier CI runs of the same circuits and benches took 35.8 and 49.1 minutes on this machine (design notes, Time on the present machine). The five longest benches of this run, summed over their runs, are the macro bench (91.7 CPU minutes over 12 controller runs, 9.9 minutes the longest), the Hadamard bench (56.5 over 8 runs, each but those at tt with a second controller run at tt), the model bench (28.1 over 8 samples), the model bench again under the planted wide-gate fault (27.0) and the calmux bench (8.4 over 40 runs). The design notes (Simulation time) give where each run spends its time points. After a sign-off, `make times` prints the time of every bench and run from its run folders, and `make values BEFORE=path/to/values.csv` sets the row figures of an earlier sign-off beside the last one's.

Sweep the race through one stage. `signoff sim signoff/elkarb.toml sweep --corner tt` runs four extracted stages in series without mismatch, launches rail B up to 2.5 times the corner's chain spread before and after rail A (45 ps at tt, 85 ps at the slow corners, 30 ps at ff_hot) at both levels of c and on both edges, and fits one straight line per edge direction over both c levels to the output race against the race the stage receives. It prints split_max (the largest difference between the gains at the two c levels), residual_ps (the worst residual from the line), g0_worst_ps (the largest race that the stage adds at zero input race), the gain of each c level and edge, and the raw change g of every point.

```
signoff sim signoff/elkarb.toml sweep --corner tt
```

Print the coupling table of the extracted stage. `make couplings` reads the netlist that the stage's sign-off leaves, so run that first. It lists every pair of signal nets above 0.05 fF beside its twin (rails A and B swapped), each rail input's coupling to the two y nodes, and every coupling of a rail's select lines to the other rail's nets, with the budgets of the design notes (The drawn stage).

```
signoff run signoff/elkarb_stage.toml
make couplings
```

Draw the stage and the core in Magic. `make layout` writes build/gds/elkarb_stage.gds and build/gds/elkarb_core.gds, and `make layout-plot` draws doc/core_layout.png from the core. `signoff run signoff/elkarb_stage.toml` and `signoff run signoff/elkarb_core.toml` run DRC, LVS and one row on each drawn block alone. The macro's configuration, signoff/elkarb.toml, simulates the extracted stage and core in every bench. Add `--schematic` to `signoff sim` to run a bench on the schematics instead.

```
make layout
signoff sim signoff/elkarb.toml calmux --corner ss_cold --samples 10
```

Run the controller through the stock OpenROAD flow on sg13g2_stdcell. `make flow` synthesises rtl/elkarb_ctrl.sv with the slang front end, places and routes it in a fixed 120 um by 120 um die and times the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, one corner at a time, with the flow's extracted parasitics and a 5% derate. It prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` last, and exits with 1 when a stage fails or a figure cannot be read. The outputs go to build/flow (or `SIGNOFF_DIR` when signoff runs it as the `flow` bench), and the flow uses as many cores as `JOBS` gives (default 1). A run takes about one minute on one core. The constraints are in flow/constraint.sdc and the flow's settings in flow/config.mk.

```
make flow
```

Five sweeps stay outside CI and record their results. `make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges and writes build/crossings/results.rst (set `JOBS` to the cores it may use). `make sensitivity` weighs each device of a stage in the chain race at every corner.

`make model-sigmas SAMPLES=6` runs the model bench on six mismatch samples at every corner and writes model/elkarb_model_sigmas.txt, the sigmas of the model's launch, last-inverter and calmux terms, which the model bench's generated instances draw from. Run it again whenever the stage or the core changes (about 65 CPU minutes).

`make model-records NOISE_PS=1.96 SPREAD_PS=20.0` runs the model bench at every corner (two seeds), then sweeps the real-number model's bit error rate against the ratio of timing noise to chain spread, marking the macro's own point from the noise and spread that you give, and writes doc/model_records.rst and build/model_records/ber_sweep.csv.

`make cal-records` runs the controller against the model over 1,000 arbiter offsets at each corner's trim step and writes the residual offsets, the clocks and any failure to doc/calibration_records.rst.

Build the datasheet, doc/datasheet.rst, after `make check`. `make datasheet` reads the last sign-off run in build/signoff/elkarb, the model records and the schematics, and redraws its plots in doc/ with gnuplot (with the pngcairo terminal), xschem and rsvg-convert, which .ci/run installs.

```
make datasheet
```

Run the controller's two testbenches in Icarus by hand. `make logic` runs the self-checking testbench around the model (build/logic) and the reset test on the RTL and on a netlist that Yosys maps onto sg13g2_stdcell (build/logic_reset).

```
make logic
```

Measure the drawn layout in build/gds against two of the kit's rules, with the project's own script rather than the kit's deck. LU.b requires every part of N+ active outside a well to lie within 20 um of a substrate tie. The wide-line rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR set the space beside a wide line over a long parallel run. The target fails while build/gds holds no GDS.

```
make rules
```

You can also measure one layout, optionally naming its cell. It prints one `name = value` line per figure and exits with 1 on a violation and 2 when the layout cannot be measured.

```
$PYTHON_EXE layout/rules.py build/gds/elkarb_core.gds elkarb_core
```

| Figure | Meaning |
|---|---|
| lub_nplus_pieces, lub_ties | N+ active pieces and substrate ties outside every well |
| lub_worst_um | largest distance from any point of that N+ active to the nearest tie, `inf` when there is no tie and absent when there is no such N+ |
| lub_violations | N+ pieces with a part out of reach of every tie |
| metalN_wide_space_min_um | least space beside a line wider than the .e rule's width, over a parallel run longer than the rule's run (N is 1 to 5) |
| metalN_very_wide_space_min_um | the same for the .f rule |
| topmetal2_wide_space_min_um | the same for TM2.bR |
| ..._violations | gaps below the limit, one per gap |
| spacing_violations | all spacing violations |

A least space is printed only when a gap within twice the limit is found.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the netlisting script |
| cells/ | SPICE upper levels |
| rtl/ | controller, its d_cosim wrapper and build script |
| model/ | real-number SystemVerilog model of the macro and its report over generated instances |
| flow/ | the OpenROAD flow script, configuration and constraints of the controller |
| tb/ | SystemVerilog testbenches of the controller: the self-checking testbench, the reset test and the calibration records |
| benches/ | Tcl command benches, one per row group, and their shared procedures in benches/lib |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| layout/ | the Magic script that draws the stage and the core, the plot script, and the project's own measurement of the LU.b and wide-line spacing rules |
| tests/ | tests of the Tcl and layout measurements and the controller, and planted faults |
| doc/ | datasheet and its script, design notes, the design review table, the model and calibration records, and plots |
