# Datapath flow

The datapath (rtl/bauvik_datapath.sv) is taken from RTL to a routed layout by the stock
OpenROAD-flow-scripts flow on the sky130hd platform, and the routed layout is then timed at the
slow and the fast corner. flow/run.sh does both and prints three figures, which the flow bench
judges against the rows datapath_setup_slack, datapath_hold_slack and datapath_violations.

```
sh flow/run.sh
```

It runs from the project root and works in $SIGNOFF_DIR when that is set, otherwise in
build/flow/run. The flow itself is used where it is installed ($FLOW_HOME), with flow/config.mk
as the design configuration, and all of its outputs land under orfs/ in the run folder.

![Routed datapath, met1 to met5](plots/datapath_layout.png)

The plot shows met1 to met5 of the routed GDS and is written by flow/layout_plot.py
(`$PYTHON_EXE flow/layout_plot.py [GDS]`).

## Flow settings

- Synthesis reads the SystemVerilog through yosys's slang frontend.
- The floorplan is square at 35% core utilization, which gives a die of 162.0 x 162.0 um. The
  flow places the pins on met2 and met3.
- CORNERS = slow fast, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, so that timing repair
  sees both. HOLD_SLACK_MARGIN is 0.1 ns and SETUP_SLACK_MARGIN 0.2 ns.
- Repair after clock tree synthesis is moved to flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1). It
  reads the SDC again once the tree is built, so that the port delays count from the mean clock
  arrival at the registers, and then repairs timing and legalises the placement.
- Every tool runs on one thread (NUM_CORES = 1).

Synthesis gives 853 cells (8,959 um2). The routed block holds 69 registers, 739 logic cells and
364 buffers from timing repair (334 of them are the flow's input buffers), 52% of the core area.

## Constraints

flow/datapath.sdc sets a 100 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold uncertainty,
and derates of 0.95 (early) and 1.05 (late) on cell and net delays. Inputs are driven by a
sky130_fd_sc_hd__buf_4, and each output carries 10 fF. Input delays count from the clock edge
before the capturing one, and every delay counts from the mean arrival of the clock at the
registers.

| Ports | Input or output delay, max | min | Reason |
|---|---|---|---|
| d1, d3 | 27 ns | 25 ns | stable from 73 ns before the capturing edge to 25 ns after it |
| d2 | 77 ns | 75 ns | stable from 23 ns before the capturing edge to 75 ns after it |
| lut, w2, rst_n | 50 ns | 0 ns | from registers on clk, with half the period outside the block |
| code, valid | 50 ns | 0 ns | to registers on clk, with half the period outside the block |

The coefficient pins are static after calibration. They are still timed as ordinary synchronous
inputs, with setup and hold checks, so that a write while the converter runs can't corrupt a code.
The reset is asynchronous at the registers, and its release is checked for recovery and removal.

## Timing and checks

After the flow, each corner is timed in an OpenROAD session of its own with only that corner's
Liberty loaded. OpenRCX extracts the routed layout with the kit's max rules at the slow corner and
its min rules at the fast corner, and the SDC is read with the tree built (propagated clock).

| Corner | Liberty | Extraction |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The script prints the worse slack of the two corners for setup (recovery included) and for hold
(removal included). The violation count is the sum of

- the violations in the detailed router's last DRC report (5_route_drc.rpt), which must agree with
  the router's own last count in its log,
- the nets that OpenROAD's antenna check flags on the final layout,
- the signal nets with two or more pins and no wire.

The script stops with an error, and prints no figure, when a flow step fails, a report is missing
or can't be parsed, check_setup reports an unconstrained or unclocked path at either corner, or a
slack reaches the clock period (nothing timed). The flow's own `make lvs` fails as installed and is
not used.

## Results

From `signoff sim dev/flow.toml flow --corner tt_27C_1v80` on 2026-12-20, where dev/flow.toml
includes signoff/bauvik.toml and adds the flow bench. The corner argument does not reach the
script, which times its own slow and fast corners. All figures are from the routed layout with
extracted parasitics.

| Figure | Value | Limit | Worst path |
|---|---|---|---|
| setup_slack_ns | 22.082 | at least 0 | d2[10] to thermo2[10], slow |
| hold_slack_ns | 0.159 | at least 0 | captured to counted, fast |
| violations | 0 | at most 0 | |

The setup slack is set by the d2 window, which leaves 23 ns before the capturing edge. At the
slow corner the correction logic from register to register takes about 20 ns (80 ns of slack),
and the paths from the coefficient pins keep 31 ns of slack. The worst hold path is a register
that feeds the next one directly.

The run took 294 s of wall time and 4.9 CPU-minutes (4 min 48 s user and 7 s system time) on one
thread. Pin access (81 s) and detailed routing (149 s) take most of it. The script writes the
times of each run to runtime.txt in its run folder.
