# pj_mod through the stock OpenROAD flow

## 1 Design

pj_mod is taken from rtl/pj_mod.sv to a routed, filled and merged GDS by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2, at 400 MHz on CLK. `make flow` runs the flow with
two threads and then times the routed design in one OpenROAD session per corner. Each session
loads only its own Liberty, the routed database and its extracted parasitics (SPEF), so no
clock latency of one corner is timed against another. Every output is placed under
build/flow, and the full log is build/flow/flow.log. Runs from a clean build took between
two and two and a half minutes.

The sign-off bench `flow` runs `make -s flow && python3 -m pjmeas.flow`. The second step
prints the figures and writes the two STEER skews to build/flow/steer_skew.txt (lines
`slow_ps VALUE` and `fast_ps VALUE`) for the model.

## 2 Flow settings

The settings that differ from the platform's defaults are listed in the table below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both Liberty corners |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C | |
| LIB_FILES | the slow Liberty | synthesis maps against the corner where setup binds |
| ABC_CLOCK_PERIOD_IN_PS | 1700 | period less clock-to-Q, setup and derate at the slow corner |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.10 ns, 0.05 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | a die of about 167 µm square |
| MAKE_TRACKS | pitch 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | tracks on the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the tree |
| PLACE_PINS_ARGS | pins on the top and bottom edges | side pins on Metal3 crowd the ring's via stacks |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

## 3 Constraints

CLK has a period of 2.5 ns, 50 ps of uncertainty and a 50 ps input transition. A derate of
5 % (early 0.95, late 1.05) is set in the SDC, so the flow repairs against it, and again in
every corner session. The port constraints are listed in the table below.

| Port | Delay against CLK | Drive or load | Basis |
|---|---|---|---|
| JW[9:0], MODE, RST_N | input, 0.10 to 0.60 ns | sg13g2_buf_2 | launched by a CLK register |
| STEER, SYNC | output, 0 to 0.50 ns | 10 fF | one sg13g2_buf_2 of the analog core and its wire |
| CLR | output, at most 0 ns | 10 fF | launched on the falling edge, so it must rise within its half cycle |

RST_N is timed as a register output, so recovery and removal are checked. Its release must
therefore come from a CLK register for the first slot to be defined.

## 4 Figures

The figures that the bench prints are listed in the table below.

| Figure | Unit | Definition |
|---|---|---|
| route_violations | | violations after the last detailed-routing iteration, which must equal the count in the DRC report |
| setup_slack_ns, hold_slack_ns | ns | worst of the slow and fast sessions with the derate (per corner as setup_slack_slow_ns and so on) |
| power_mw | mW | total power of the routed modulator at 400 MHz at typical (1.20 V, 25 °C) |
| steer_skew_slow_ps, steer_skew_fast_ps | ps | CLK-to-STEER arrival of a rising STEER less that of a falling one, without derate |
| steer_skew_ps | ps | the larger magnitude of the two |

A positive skew widens every STEER pulse, and at the 1 µA unit current each picosecond adds
1 aC to the charge of a run of ones. A missing report, a report without its figure, or a
failed flow or session makes the bench exit non-zero.

## 5 Limitations

Every corner uses the parasitics of the platform's single OpenRCX rule set, so the slow
corner is not timed with maximum RC. The power comes from OpenSTA's propagated switching
activity, with JW and MODE toggling 0.0625 times a cycle and RST_N held, and no simulated
activity. The STEER skew is taken into a lumped 10 fF load, and the wire from pj_mod to the
analog core is not included.
