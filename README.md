# poise-jitter

poise-jitter is a sinusoidal-jitter injector for the receiver self-test of an automotive
serial camera link, on IHP SG13G2 at 1.2 V. It delays the rising edge of a 50 MHz clock
by an amount that follows a signed jitter word. A first-order delta-sigma modulator,
clocked at 400 MHz, decides in each of the first four 2.5 ns slots of a 20 ns period
whether a unit current I_AC is steered onto a ramp capacitor or into a dummy. A fixed
current I_DC of 27 units charges the same capacitor, so each one advances the ramp's
crossing of VREF by 2.5 ns × I_AC/I_DC (about 93 ps) and four ones span about 370 ps.
Both currents are copies of one reference, so the span is a mirror ratio.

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

| Block | Source | Contents |
|---|---|---|
| pj_mirror | `xschem/pj_mirror.sch` | cascoded PMOS mirror, 10-unit diode, 27-unit I_DC leg, VBC from a resistor drop |
| pj_steer | `xschem/pj_steer.sch` | unit source and cascode, PMOS switch pair, NMOS diode dummy, local driver |
| pj_ramp | `xschem/pj_ramp.sch` | 0.92 pF cap_cmim and NMOS reset switch |
| pj_comp | `xschem/pj_comp.sch` | PMOS-input pair, NMOS mirror load, gain stage, output inverter |
| pj_latch | `xschem/pj_latch.sch` | NOR set-reset latch, reset dominant |
| pj_obuf | `xschem/pj_obuf.sch` | tapered inverter chain into CLKOUT |
| pj_core | `spice/pj_core.sp` | the analog core, joining the leaf cells |
| pj_mod | `rtl/pj_mod.sv` | modulator, divide by eight, CLR and SYNC timing |

## 2 Results

The figures below come from `signoff run signoff/poise_jitter.toml` on the schematic
netlists with estimated wire loads (no layout yet), with pj_mod in co-simulation. Each row
holds at the corners named, and the worst value is given.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| monotonic (least step) | ≥ 0 ps | 63.4 ps | ss_hot | transfer | met |
| span | ≥ 300 ps | 378.1 ps | ff_hot | transfer | met |
| edge_margin | ≥ 3 ns | 3.13 ns | ss_hot | transfer | met |
| function_corners (missing edges) | 0 | 0 | all four corners | transfer | met |
| function_typical (tone peak to peak) | ≥ 240 ps | 294.1 ps | tt | sine | met |
| function_typical_edges | 0 | 0 | tt | sine | met |
| power (analog) | ≤ 0.5 mW | 0.105 mW | tt | sine | met |
| mismatch_span | ≥ 250 ps | 349.1 ps | ss_hot, 30 samples | mc | met |
| mismatch_edges | 0 | 1 in 2 of 60 samples | ss_cold | mc | missed |
| jitter (estimate from .noise) | ≤ 15 ps | 24.6 ps | ss_hot | noise | missed |
| model_agreement, harmonic | | | | model | not built |
| rtl_bench, rtl_reset, flow rows | | | | rtl, flow | not built |

Every open item, with its figure and reason, is listed in `signoff/pending`.

## 3 Use

The project needs the machine's tools: `signoff` (the sign-off command), ngspice 45 with
XSPICE d_cosim and Icarus Verilog, xschem, Yosys and the IHP SG13G2 kit under `PDK_ROOT`.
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

## 4 Files

The tree is arranged as in the table below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, netlisted by the Makefile into `build/spice/` |
| `spice/` | levels above the leaf cells |
| `rtl/` | pj_mod and its make rules |
| `benches/` | whole-circuit ngspice decks and the co-simulation wrapper |
| `pjmeas/` | measurements in Python, run by the benches |
| `tests/` | pytest cases, made-up records, the Icarus test and the planted faults |
| `signoff/` | configuration, the locked limits and the open items |
| `doc/` | design review and design failures |
