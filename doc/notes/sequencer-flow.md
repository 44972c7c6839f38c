# Sequencer through the stock flow

The sequencer is taken from its RTL to a routed GDS by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd). `flow/run_flow.py` runs the flow with `flow/config.mk`, then a DRC of the final GDS with the platform's KLayout deck, then its own timing report (`flow/report.tcl`) on the routed database and the flow's extraction. It prints the three figures of the `flow` bench. Every flow output lies under `build/flow/`, which the script empties first, so each run starts from the RTL.

    python3 flow/run_flow.py                     # or make flow
    signoff sim signoff/soalume.toml flow --out build/signoff/flowcheck
    make sequencer-png                           # doc/soalume_sequencer.png from the routed GDS

The flow synthesises `rtl/soalume_sequencer.sv` itself (the slang front end, as in `rtl/synth.tcl`). The whole-circuit runs keep the netlist of `rtl/synth.tcl`, so the routed netlist, with its port buffers and clock tree, is never simulated in ngspice.

## Floorplan

| Setting | Value |
|---|---|
| Die | 60 µm by 60 µm |
| Core | 5.52 µm to 54.28 µm by 5.44 µm to 54.4 µm, 18 rows of unithd |
| Placement density | 0.35 |
| Power grid | the platform's own, met1 rails with met4 and met5 stripes |
| Pins | placed by the flow on met2 and met3 |

The core is on the site grid (0.46 µm by 2.72 µm). It is larger than the cells need so that the stock grid's met4 and met5 stripes, about 27 µm apart, land inside it. The routed design has 8 dfrtp_1, 21 logic cells, a tie cell, 20 port buffers, one repair buffer and 3 clock buffers, 693 µm² or 29 % of the core.

## Corners and flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs one corner unless given both |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | nearest to ss_cold (1.62 V, −40 °C) and the slowest ss view at 1.6 V |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest ff view, which binds hold |
| Clock | 10 ns | the timer's shortest period |
| Derate | 0.95 early, 1.05 late, cells and nets | set in the SDC |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair aims past zero |
| OR_SEED | 7 | the flow's only seed |
| NUM_CORES | nproc, at most 2 | |

The choice of views was checked on the routed design of the run below by loading all four candidates at once. The hot views give more slack at both ends.

| View | Setup slack, ns | Hold slack, ns |
|---|---|---|
| ss_n40C_1v60 | 0.882 | 0.633 |
| ss_100C_1v60 | 1.134 | 0.619 |
| ff_n40C_1v95 | 2.141 | 0.152 |
| ff_100C_1v95 | 2.189 | 0.166 |

The flow writes the derates into its own SDC copies, so repair sees them too. The report reads the project's SDC, not the flow's rewritten copy, and loads the flow's SPEF for both corners. Without the derates the worst setup slack would be 0.973 ns and the worst hold slack 0.161 ns.

## Constraints

The SDC is `flow/soalume_sequencer.sdc`.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 10 ns, 0.2 ns setup and 0.05 ns hold uncertainty, 1 ns edges | the starved ring never runs faster than 10 ns, and its period follows the mean photocurrent |
| pd, bias_ok | no input delay, `set_max_delay 5.0 -ignore_clock_latency` | asynchronous clear, its release retimed by the synchroniser |
| cmp[7:0] | no input delay, `set_max_delay 5.0` to out | asynchronous, never sampled by clk |
| out[7:0], bgood, osc_en | output delay 2.0 ns max, 0 min, on clk | settle within 8 ns of the edge that sets ready |
| out[7:0], bgood | 35 fF load | 10 fF of wire, the bench's 20 fF pin load and an inv_1 |
| osc_en | 10 fF load | the timer's enable gate |

pd and bias_ok reach the flip-flops only through `clear_n`, on their RESET_B pins, and the outputs through `osc_en` and the clear-to-Q arcs. Every register is cleared at once, and when the clear lifts, only the first synchroniser stage has a D input that differs from its output, so a recovery or removal check would judge nothing that matters. The bound of half a period keeps the clear fast, so that OUT, BGOOD and osc_en fall together. cmp changes whenever a channel crosses its threshold and passes only through the output AND gates, so it gets the same bound to out. Note that OpenSTA takes the output delay off such a bound, so the path from cmp to out has 2.8 ns once the clock uncertainty is taken off too.

None of the outputs is read on clk. BGOOD and OUT go to pins and `osc_en` stops the ring, so the output delay only keeps them settled well before the next edge.

## Results

The figures come from `signoff sim signoff/soalume.toml flow --out build/signoff/flowcheck`, run on the files that this note describes.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack, ns | 0.882 | 2.141 | `flow.setup_slack_ns` = 0.882, met |
| Hold slack, ns | 0.633 | 0.152 | `flow.hold_slack_ns` = 0.152, met |
| Violations | | | `flow.violations` = 0, met |

The violations are the detailed router's count at its last iteration (it must agree with its marker file), the antenna checker's net violations and the KLayout DRC markers, 0 each. The router had 12 violations after its first iteration and none after the second. The flow's own final report gave the same worst setup slack (0.88 ns).

The worst setup path is cmp[0] to out[0] at slow, 1.92 ns against the 2.8 ns that the bound leaves after the output delay and the uncertainty. The worst hold path is sync[0] to sync[1] at fast. The flow buffered every port with clkdlybuf4s15_1, a delay cell that costs 0.9 ns at the input and 0.7 ns at the output of the cmp path at slow, and repair left them because the paths meet.

`doc/soalume_sequencer.png` was drawn by `make sequencer-png` from the GDS of this run. It shows diffusion, poly and the five metals.

The run took 2.0 minutes of wall time and 2.1 CPU minutes (105 s user, 19 s system), with a peak of 0.6 GB, on the shared 8-core machine with NUM_CORES = 2. The bench allows 15 minutes.

## Failures met

**Bus names in the project's netlist.** The first check of the SDC in OpenSTA used the netlist of `rtl/synth.tcl` and stopped with "Error: stoi" at `get_ports {out[*]}`. That script splits the ports into escaped single bits (`\out[0]`), whose names OpenSTA's bus matching cannot parse. The flow synthesises its own netlist with buses, so the SDC is only ever read against that one.

**Corner commands.** The OpenSTA inside this OpenROAD works with scenes, and `report_worst_slack` takes no corner. The report uses `sta::worst_slack -corner NAME -max` (and `-min`) and `report_checks -scenes NAME`.

**Untimed inputs pass check_setup.** With the two `set_max_delay` lines removed from a scratch copy of the SDC, `check_setup -unconstrained_endpoints` stayed silent and the worst setup slack rose to 4.372 ns, because an input with no input delay starts no timed path and its endpoints still count as constrained. The report now asks for a timed path from every input except clk and prints "unconstrained input NAME" where there is none, which makes the script fail.

**Flow variables.** The script first read the Liberty paths from a `vars.sh` under the flow's objects folder, which this version of the flow does not write. It now asks the flow's own Makefile (`make print-NAME`), so that the report always uses the files that the flow used.
