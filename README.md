# poise-jitter

poise-jitter is a sinusoidal-jitter injector for the receiver self-test of an automotive
serial camera link, on IHP SG13G2 at 1.2 V. It delays the rising edge of a 50 MHz clock
by an amount that follows a signed jitter word. A first-order delta-sigma modulator,
clocked at 400 MHz, decides in each of the first four 2.5 ns slots of a 20 ns period
whether a unit current I_AC is steered onto a ramp capacitor or into a dummy. A fixed
current I_DC of 27 units charges the same capacitor, so each one advances the ramp's
crossing of VREF by 2.5 ns × I_AC/I_DC (about 93 ps) and four ones span about 370 ps.
Both currents are copies of one reference, so the span is a mirror ratio.

The datasheet is `doc/datasheet.md`. It holds the pins, operating conditions, every result
with the run and view it comes from, the design tables and the open items.

## 1 Block diagram

The signal path is shown below.

```
 IREF ─► pj_mirror ──VBP,VBC──► pj_steer ──I_AC (slots 0-3)──┐
            └──────── I_DC = 27 units ───────────────────────┤ RAMP
 VREF ────────────────────────────► pj_comp ◄────────────────┤
 CLK ─► pj_mod ──STEER──► pj_steer     │ SET        pj_ramp ◄─┘ (MIM, NMOS reset)
 JW, MODE ─►│ ──CLR──────────────► pj_latch ──Q=RST──► pj_ramp
            └─SYNC                     └──► pj_obuf ──► CLKOUT
```

The blocks are listed in the table below.

| Block | Source | Contents | Layout |
|---|---|---|---|
| pj_mirror | `xschem/pj_mirror.sch` | cascoded PMOS mirror of source-degenerated 2u/1u units, 10-unit diode with the IREF pin on VBP, 27-unit I_DC leg, cascode biases from a 20-unit replica diode and its chain, filtered VBP, start-up latch that holds VBP and the chain low until the bias runs above its settled current | not drawn |
| pj_steer | `xschem/pj_steer.sch` | unit source and cascode, PMOS switch pair, NMOS diode dummy, local driver | `layout/pj_steer.tcl`, 452 µm² |
| pj_ramp | `xschem/pj_ramp.sch` | 0.87 pF cap_cmim and NMOS reset switch | `layout/pj_ramp.tcl`, 834 µm² |
| pj_comp | `xschem/pj_comp.sch` | PMOS-input pair with short, wide diode loads, decoupled tail bias from an 8 µA diode, 1:1 current copies into the decision node, NMOS-heavy output inverter | `layout/pj_comp.tcl`, 2688 µm² |
| pj_latch | `xschem/pj_latch.sch` | NOR set-reset latch, reset dominant | not drawn |
| pj_obuf | `xschem/pj_obuf.sch` | tapered inverter chain into CLKOUT | not drawn |
| pj_core | `spice/pj_core.sp` | the analog core, joining the leaf cells, with the wiring between blocks as estimates | |
| pj_mod | `rtl/pj_mod.sv` | modulator, divide by eight, CLR and SYNC timing | stock OpenROAD flow, `flow/` |
| poise_jitter | `spice/poise_jitter.sp` | the top level: pj_core and pj_mod's interface (`spice/pj_logic.sp`, co-simulation with the kit's output buffers) | |
| pj_model | `model/pj_model.sv` | real-number model of the core, with the integer model of pj_mod in `model/pj_mod_model.sv` | |

## 2 Results

The figures below come from one run of `make signoff` (the check that CI runs) in a clean
clone of commit 1dc8f19 with an empty HOME on 8 cores (CI=true, `.ci/run` exit 0 in 23 min 52 s), which runs `signoff run` on every configuration in
`signoff/`. In every whole-circuit bench pj_ramp, pj_steer and pj_comp are simulated from
their extracted layouts (capacitance only), and pj_mirror, pj_latch, pj_obuf and the kit's
buffers from their schematics with estimated wire loads, while pj_mod runs in co-simulation.
The model rows come from the real-number model, whose parameters are taken from block runs at
the same corner. Each row is held at the corners named in the datasheet, and the worst value
is given.

| Row | Limit | Figure | Where | Range over corners | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| monotonic | ≥ 0 ps | 90.409 ps | ff_hot | 90.409 to 91.271 ps | transfer | schematic, drawn blocks extracted | met |
| span | ≥ 300 ps | 366.89 ps | ss_hot | 366.89 to 368.85 ps | transfer | schematic, drawn blocks extracted | met |
| edge_margin | ≥ 3 ns | 3.9439 ns | ss_hot | 3.9439 to 6.4725 ns | transfer | schematic, drawn blocks extracted | met |
| function_corners | ≤ 0 | 0 | tt |  | transfer | schematic, drawn blocks extracted | met |
| function_typical | ≥ 240 ps | 290.89 ps | tt |  | sine | schematic, drawn blocks extracted | met |
| function_typical_edges | ≤ 0 | 0 | tt |  | sine | schematic, drawn blocks extracted | met |
| mismatch_edges | ≤ 0 | 0 | ss_cold sample 1 |  | mc | schematic, drawn blocks extracted | met |
| mismatch_span | ≥ 250 ps | 360.64 ps | ss_hot sample 16 | 360.64 to 374.85 ps | mc | schematic, drawn blocks extracted | met |
| jitter | ≤ 15 ps | 14.571 ps | ss_hot | 9.501 to 14.571 ps | noise | schematic, drawn blocks extracted | met |
| power | ≤ 0.5 mW | 0.40101 mW | tt |  | sine | schematic, drawn blocks extracted | met |
| model_agreement | ≤ 5 % | 0.14896 % | tt | 0.012144 to 0.14896 % | model | model (block runs, drawn blocks extracted) | met |
| harmonic | ≤ -40 dBc | -50.418 dBc | ss_cold | -56.288 to -50.418 dBc | model | model (block runs, drawn blocks extracted) | met |
| harmonic_stretch | ≤ -50 dBc | -50.418 dBc | ss_cold | -56.288 to -50.418 dBc | model | model (block runs, drawn blocks extracted) | met (stretch row) |
| rtl_bench | ≤ 0 | 0 |  |  | rtl | RTL in Icarus | met |
| rtl_reset | ≤ 0 | 0 |  |  | rtl | RTL in Icarus | met |
| flow_routed | ≤ 0 | 0 |  |  | flow | routed modulator | met |
| flow_setup | ≥ 0 ns | 0.1859 ns | slow and fast |  | flow | routed modulator | met |
| flow_hold | ≥ 0 ns | 0.0611 ns | slow and fast |  | flow | routed modulator | met |
| iref_pin_headroom (own row) | ≥ 300 mV | 415.73 mV | ss_cold | 415.73 to 856.44 mV | headroom | schematic, drawn blocks extracted | met |
| comp_tail_headroom (own row) | ≥ 0 mV | 69.038 mV | ss_cold | 69.038 to 444.95 mV | headroom | schematic, drawn blocks extracted | met |
| comp_pair_headroom (own row) | ≥ 0 mV | 297.15 mV | ff_hot | 297.15 to 372.39 mV | headroom | schematic, drawn blocks extracted | met |
| reset_time (own row) | ≥ 1 ns | 2.3598 ns | ss_cold | 2.3598 to 4.8811 ns | transfer | schematic, drawn blocks extracted | met |
| reset_residual (own row) | ≤ 100 uV | 6.6982 uV | ss_hot | 0.50226 to 6.6982 uV | transfer | schematic, drawn blocks extracted | met |
| ramp_total_capacitance (own row) | ≤ 1.1 pF | 1.0709 pF | ss_hot | 0.89428 to 1.0709 pF | transfer | schematic, drawn blocks extracted | met |
| count_law_bow (own row) | ≤ 3 ps | 0.74599 ps | tt | 0.26211 to 0.74599 ps | transfer | schematic, drawn blocks extracted | met |
| memory (own row) | ≤ 2 ps | 1.3117 ps | ss_hot | 0.28013 to 1.3117 ps | transfer | schematic, drawn blocks extracted | met |
| powerup_edges (own row) | ≤ 0 | 0 | tt |  | powerup | schematic, drawn blocks extracted | met |
| set_to_clr_margin (own row) | ≥ 1 ns | 1.5221 ns | ss_cold | 1.5221 to 4.3468 ns | powerup | schematic, drawn blocks extracted | met |
| powerup_reset_residual (own row) | ≤ 100 uV | 16.692 uV | ss_hot | 0.89374 to 16.692 uV | powerup | schematic, drawn blocks extracted | met |
| startup_released (own row) | ≤ 50 mV | 0.1381 mV | ss_hot | 0.085715 to 0.1381 mV | powerup | schematic, drawn blocks extracted | met |
| model_pattern_agreement (own row) | ≤ 0.5 ps | 0.86177 ps | tt | 0.49907 to 0.86177 ps | model | model (block runs, drawn blocks extracted) | missed, open |
| reset_on_resistance (own row) | ≤ 300 ohm | 58.994 ohm | ss_hot | 39.411 to 58.994 ohm | headroom | schematic, drawn blocks extracted | met |
| steer_skew (own row) | ≤ 15 ps | 7 ps | slow and fast |  | flow | routed modulator | met |

Each drawn block also has a configuration of kind analog, with DRC, LVS and one row on that
block alone simulated from its extracted layout, given in the table below from the same run.

| Block | Row | Limit | Figure | Where | Status |
|---|---|---|---|---|---|
| pj_ramp | ramp_capacitance | ≤ 0.98 pF | 0.97764 pF | ss_hot | met |
| pj_steer | steer_run_charge | ≤ 0.015 fC | 0.015837 fC | ss_hot | missed, open |
| pj_comp | comp_delay | ≤ 1.7 ns | 1.4107 ns | ff_hot | met |

pj_ramp and pj_comp end with SIGNOFF PASS. pj_steer and poise_jitter end with SIGNOFF OPEN,
since the rows in `signoff/pending` are open: the model's pattern agreement and the steered
cell's charge per run, which its block bench now judges with pj_mirror from its schematic. The
four planted faults (a miscounted I_DC leg, a missing gate via in pj_ramp, the dither not
shifted near the ends of the word range, and a dump switch with a short gate) are each caught
by the row or check they name.

The transfer curve at every corner and the injected tone at tt, from the same run, are shown
below. Both plots are generated by `make plots` (`pjmeas/plots.py`) from the last sign-off run.

![Transfer](doc/transfer.png)
![Tone](doc/tone.png)

The drawn blocks are shown below, from their GDS by `layout/plot.py`.

![pj_ramp](doc/pj_ramp_layout.png)
![pj_steer](doc/pj_steer_layout.png)
![pj_comp](doc/pj_comp_layout.png)

## 3 Use

The project needs the machine's tools: `signoff` (the sign-off command), ngspice 45 with
XSPICE d_cosim and Icarus Verilog, xschem, Magic, Yosys, a Python with the `klayout` module
(`PYTHON_EXE`) and the IHP SG13G2 kit under `PDK_ROOT`.
Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.

The whole circuit at the typical corner (netlists, co-simulation images, then the transfer
and sine benches) is run by:

```
make run
```

The tests (pytest on the measurements, the modulator's Icarus test and `signoff run` on
every configuration in `signoff/`, side by side) are run by:

```
make check
```

The runs kept outside CI, whose results are committed in `doc/`, are run by:

```
make crossings
make powerup
make reference
make supplystep
```

The modulator alone goes through the kit's stock OpenROAD flow, with its reports in
`build/flow/`, by:

```
make flow
```

A tone of any amplitude and rate can be run through pj_mod and the real-number model, and its
delay spectrum written to `build/tone/spectrum.png`. The amplitude is a fraction of full
scale and the rate divides the output rate. The defaults are 0.8 and 64, and the parameters
are the nominal test figures unless a model bench's parameter file (`pj_model.params` in its
run folder) is given:

```
make tone AMPLITUDE=0.5 RATE=100
make tone PARAMS=build/signoff/poise_jitter/spec/model/tt/pj_model.params
```

## 4 Files

The tree is arranged as in the table below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by the Makefile into `build/spice/` |
| `layout/` | Magic scripts of the drawn blocks, the EXTBlock step and the layout plot |
| `spice/` | levels above the leaf cells |
| `rtl/` | pj_mod and its make rules |
| `model/` | real-number model of the core, integer model of pj_mod, the tone target |
| `flow/` | the flow script, its configuration, constraints and timing sessions |
| `benches/` | whole-circuit ngspice decks, block benches of the drawn blocks, the model bench's decks and the co-simulation wrapper |
| `pjmeas/` | measurements in Python, run by the benches |
| `tests/` | pytest cases, made-up records and reports, the Icarus benches and the planted faults |
| `signoff/` | configurations, the locked limits and the open items; `signoff/records/` holds the runs kept outside CI |
| `doc/` | datasheet, design review, design failures, records and plots |
