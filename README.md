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
| pj_mirror | `xschem/pj_mirror.sch` | cascoded PMOS mirror of source-degenerated 2u/1u units, 10-unit diode, 27-unit I_DC leg, filtered VBP | not drawn |
| pj_steer | `xschem/pj_steer.sch` | unit source and cascode, PMOS switch pair, NMOS diode dummy, local driver | `layout/pj_steer.tcl`, 452 µm² |
| pj_ramp | `xschem/pj_ramp.sch` | 0.87 pF cap_cmim and NMOS reset switch | `layout/pj_ramp.tcl`, 834 µm² |
| pj_comp | `xschem/pj_comp.sch` | PMOS-input pair with short, wide diode loads, decoupled tail bias, current copies into the decision node, output inverter | `layout/pj_comp.tcl`, 2366 µm² |
| pj_latch | `xschem/pj_latch.sch` | NOR set-reset latch, reset dominant | not drawn |
| pj_obuf | `xschem/pj_obuf.sch` | tapered inverter chain into CLKOUT | not drawn |
| pj_core | `spice/pj_core.sp` | the analog core, joining the leaf cells, with the wiring between blocks as estimates | |
| pj_mod | `rtl/pj_mod.sv` | modulator, divide by eight, CLR and SYNC timing | stock OpenROAD flow, `flow/` |
| poise_jitter | `spice/poise_jitter.sp` | the top level: pj_core and pj_mod's interface (`spice/pj_logic.sp`, co-simulation with the kit's output buffers) | |
| pj_model | `model/pj_model.sv` | real-number model of the core, with the integer model of pj_mod in `model/pj_mod_model.sv` | |

## 2 Results

The figures below come from one run of `make signoff` (the check that CI runs), which runs
`signoff run` on every configuration in `signoff/`. In every whole-circuit bench pj_ramp, pj_steer and pj_comp are
simulated from their extracted layouts (capacitance only), and pj_mirror, pj_latch, pj_obuf
and the kit's buffers from their schematics with estimated wire loads; pj_mod runs in
co-simulation. Each row is held at the corners named, and the worst value is given.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| monotonic (least step) | ≥ 0 ps | 89.1 ps | ff_hot | transfer | met |
| span | ≥ 300 ps | 366.1 ps | ff_hot | transfer | met |
| edge_margin | ≥ 3 ns | 3.81 ns | ss_hot | transfer | met |
| function_corners (missing edges) | 0 | 0 | all four corners | transfer | met |
| function_typical (tone peak to peak) | ≥ 240 ps | 291.3 ps | tt | sine | met |
| function_typical_edges | 0 | 0 | tt | sine | met |
| power (analog) | ≤ 0.5 mW | 0.293 mW | tt | sine | met |
| mismatch_edges | 0 | 0 | ss_cold and ss_hot, 30 samples each | mc | met |
| mismatch_span | ≥ 250 ps | 367.4 ps | ss_cold, sample 2 | mc | met |
| jitter (estimate from .noise) | ≤ 15 ps | 15.76 ps | ss_hot | noise | missed, open |
| count_law_bow (own row) | ≤ 3 ps | 1.42 ps | ss_cold | transfer | met |
| memory (own row) | ≤ 2 ps | 5.24 ps | ss_hot | transfer | missed, open |
| reset_residual (own row) | ≤ 100 µV | 56.2 µV | ss_hot | transfer | met |
| ramp_total_capacitance (own row) | ≤ 1.10 pF | 1.074 pF | ss_hot | transfer | met |
| reset_time (own row) | ≥ 1.0 ns | 1.55 ns | ss_cold | transfer | met |
| comp_tail_headroom (own row) | ≥ 0 mV | 89.5 mV | ss_cold | headroom | met |
| comp_pair_headroom (own row) | ≥ 0 mV | 255.9 mV | ff_hot | headroom | met |
| reset_on_resistance (own row) | ≤ 300 Ω | 59.0 Ω | ss_hot | headroom | met |
| model_agreement, harmonic | | | | model | not built |
| rtl_bench, rtl_reset, flow rows | | | | rtl, flow | not built |

The jitter row is an estimate from .noise, since ngspice has no periodic noise analysis. It
prints the larger of two totals: with the comparator's input noise over the band of its delay
at the static trip (12.5 ps at ss_hot), and with the noise current into its decision node
integrated as charge along the decision (15.8 ps at ss_hot). At ss_hot the terms are 2.7 ps
(reset), 7.1 ps (currents into RAMP), 9.9 ps (comparator, static) and 13.8 ps (comparator,
window). Every bench settles for 40 periods and fails when RAMP's crossing still moves by more
than 0.05 ps between its last two settling periods.

Each drawn block also has a configuration of kind analog, with DRC, LVS and one row on that
block alone, given in the table below from the same run.

| Block | Row | Limit | Figure | Where | Status |
|---|---|---|---|---|---|
| pj_ramp | ramp_capacitance (MIM, switch and wiring) | ≤ 0.98 pF | 0.978 pF | ss_hot | met |
| pj_steer | steer_run_charge (charge per run of ones) | ≤ 0.015 fC | 0.0159 fC | ss_hot | missed, open |
| pj_comp | comp_delay (VREF crossing to output) | ≤ 2.2 ns | 2.01 ns | ss_cold | met |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot
(1.08 V, 125 C, wcs passives) and ff_hot (1.32 V, 125 C, bcs passives). Every open item, with
its figure and reason, is listed in `signoff/pending`, and the design's failures and the
attempts at missed rows in `doc/failures.md`.

The shortest bench of each block was also run at six crossings of the ranges (`make
crossings`, results in `doc/crossings.md`), and the whole circuit from zero supplies with a
transistor IREF sink (`make powerup`, results in `doc/powerup.md`). From power-up the delay
settles within 1 ps after 1.04 to 1.24 µs at tt, ss_hot and ff_hot. At ss_cold no edge
appears, which is open.

The transfer curve at every corner and the injected tone at tt from the same run are shown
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

The tests (pytest on the measurements, the modulator's Icarus test, then `signoff run` on
every configuration in `signoff/`) are run by:

```
make check
```

The runs kept outside CI, whose results are committed in `doc/`, are run by:

```
make crossings
make powerup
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
