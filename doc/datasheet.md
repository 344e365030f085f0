# poise-jitter datasheet

Sinusoidal-jitter injector for the receiver self-test of an automotive camera link, IHP SG13G2,
1.2 V.

## 1 Function

poise-jitter delays the rising edge of a 50 MHz clock by an amount set by a signed 10-bit jitter
word. Each 20 ns output period is cut into eight 2.5 ns slots of a 400 MHz clock. A ramp
capacitor is released at the end of slot 7 and charged by a fixed current I_DC of 27 units. In
each of slots 0 to 3 a first-order delta-sigma modulator decides whether one more unit I_AC is
steered onto the same capacitor or into a dummy load. The output edge follows the ramp's crossing
of VREF, so each steered slot advances it by 2.5 ns × I_AC/I_DC, about 93 ps, and four ones span
about 370 ps. Both currents are copies of one reference, so the step is a mirror ratio.

In modulator mode the ones density per slot is (JW + 512)/1024. A ±63-code LFSR dither keeps the
loop from locking to a tone, and shrinks within 63 codes of either end of the range, so JW = -512
gives no ones and JW = +511 gives a one in all but one slot in 1024. A word sampled in slot 7
shapes the next period. In pattern mode STEER in slot k is JW[k], which the transfer tests use.

The signal path is shown below.

```
 IREF ─► pj_mirror ──VBP,VBC──► pj_steer ──I_AC (slots 0-3)──┐
            └──────── I_DC = 27 units ───────────────────────┤ RAMP
 VREF ────────────────────────────► pj_comp ◄────────────────┤
 CLK ─► pj_mod ──STEER──► pj_steer     │ SET        pj_ramp ◄─┘ (MIM, NMOS reset)
 JW, MODE ─►│ ──CLR──────────────► pj_latch ──Q=RST──► pj_ramp
            └─SYNC                     └──► pj_obuf ──► CLKOUT
```

The comparator sets the latch at the crossing, the latch output raises CLKOUT and closes the reset
switch, and CLR clears the latch in the second half of slot 7, which releases RAMP for the next
period.

## 2 Pins

The pins of the top level (`spice/poise_jitter.sp`) are listed in the table below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | modulator supply |
| IREF | input | 10 µA drawn out of the pin, 9.5 to 10.5 µA | reference current; the pin sits between 0.42 V (ss_cold) and 0.86 V (ff_hot) with 10 µA drawn (headroom bench), so a cascoded sink fits |
| VREF | input | 0.40 V, at most 0.42 V | comparator threshold |
| CLK | input | 400 MHz | slot clock |
| RST_N | input | logic | reset of the modulator, low active, asserted asynchronously and released from a CLK register |
| MODE | input | logic | 0 modulator, 1 fixed pattern from JW[3:0] |
| JW[9:0] | input | two's complement | jitter word, sampled in slot 7 |
| SYNC | output | logic | high during slot 0 |
| CLKOUT | output | rail to rail | 50 MHz output, rising edge delayed, 100 fF load |

In simulation pj_mod runs in co-simulation, and MODE and JW come from the word list held in the
co-simulation image of each bench.

## 3 Operating conditions

The design is specified at the corners listed in the table below. Every row of section 4 holds at
each corner named there.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_cold | slow | 1.08 V | -40 °C | wcs |
| ss_hot | slow | 1.08 V | 125 °C | wcs |
| ff_hot | fast | 1.32 V | 125 °C | bcs |

## 4 Results

The table below is still that of the clean-clone run made before the comparator and the mirror were changed for the timing with a real reference (design review section 10). The figures of those changes come from single-corner `signoff sim` runs, drawn blocks extracted: transfer rows met at every corner, jitter 9.45 to 14.45 ps (ss_hot), analog power about 0.34 mW at tt, comparator area 2688 µm² with comp_delay at most 1.41 ns (row tightened to 1.7 ns), and the power-up rows of section 7. The comparator's tail diode current was then doubled so that the benches settle in 28 periods (design failure 49). With it the same kind of runs give memory 0.30 to 1.58 ps (ss_hot), jitter 9.50 to 14.59 ps (ss_hot), analog power 0.364 mW at tt, comp_delay at most 1.41 ns and model_pattern_agreement 0.31 ps at ss_hot and 0.77 ps at ss_cold.

The results are listed in the table below. They come from one run of `make signoff`, the
check that CI runs, in a clean clone with an empty HOME on 8 cores (CI=true, 2026-12-23).
Each row holds at every corner of section 3 unless its corners are named, and the worst value is given with its corner. In every whole-circuit bench
pj_ramp, pj_steer and pj_comp are simulated from their extracted layouts (capacitance only),
pj_mirror, pj_latch, pj_obuf and the kit's buffers from their schematics with estimated wire
loads, and pj_mod in co-simulation. The view column says which figure comes from the model,
from the schematic with extracted blocks, or from an extracted layout alone.

| Row | Limit | Figure | Where | Range over corners | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| monotonic | ≥ 0 ps | 88.963 ps | ff_hot | 88.963 to 91.29 ps | transfer | schematic, drawn blocks extracted | met |
| span | ≥ 300 ps | 365.71 ps | ff_hot | 365.71 to 369.27 ps | transfer | schematic, drawn blocks extracted | met |
| edge_margin | ≥ 3 ns | 4.015 ns | ss_hot | 4.015 to 6.4614 ns | transfer | schematic, drawn blocks extracted | met |
| function_corners | ≤ 0 | 0 | tt | | transfer | schematic, drawn blocks extracted | met |
| function_typical | ≥ 240 ps | 290.56 ps | tt | | sine | schematic, drawn blocks extracted | met |
| function_typical_edges | ≤ 0 | 0 | tt | | sine | schematic, drawn blocks extracted | met |
| mismatch_edges | ≤ 0 | 0 | ss_cold sample 1 | | mc | schematic, drawn blocks extracted | met |
| mismatch_span | ≥ 250 ps | 364.21 ps | ss_hot sample 1 | 364.21 to 377.96 ps | mc | schematic, drawn blocks extracted | met |
| jitter | ≤ 15 ps | 14.279 ps | ss_hot | 10.662 to 14.279 ps | noise | schematic, drawn blocks extracted | met |
| power | ≤ 0.5 mW | 0.29712 mW | tt | | sine | schematic, drawn blocks extracted | met |
| model_agreement | ≤ 5 % | 0.26304 % | ss_hot | 0.05649 to 0.26304 % | model | model (block runs, drawn blocks extracted) | met |
| harmonic | ≤ -40 dBc | -50.2 dBc | ss_cold | -55.4 to -50.2 dBc | model | model (block runs, drawn blocks extracted) | met |
| harmonic_stretch | ≤ -50 dBc | -50.2 dBc | ss_cold | -55.4 to -50.2 dBc | model | model (block runs, drawn blocks extracted) | met (stretch row) |
| rtl_bench | ≤ 0 | 0 | | | rtl | RTL in Icarus | met |
| rtl_reset | ≤ 0 | 0 | | | rtl | RTL in Icarus | met |
| flow_routed | ≤ 0 | 0 | | | flow | routed modulator | met |
| flow_setup | ≥ 0 ns | 0.1859 ns | slow and fast | | flow | routed modulator | met |
| flow_hold | ≥ 0 ns | 0.0611 ns | slow and fast | | flow | routed modulator | met |
| comp_tail_headroom (own row) | ≥ 0 mV | 89.857 mV | ss_cold | 89.857 to 471.33 mV | headroom | schematic, drawn blocks extracted | met |
| comp_pair_headroom (own row) | ≥ 0 mV | 304.4 mV | ff_hot | 304.4 to 379.08 mV | headroom | schematic, drawn blocks extracted | met |
| reset_time (own row) | ≥ 1 ns | 1.6578 ns | ss_cold | 1.6578 to 4.9083 ns | transfer | schematic, drawn blocks extracted | met |
| reset_residual (own row) | ≤ 100 uV | 15.066 uV | ss_hot | 1.1328 to 15.066 uV | transfer | schematic, drawn blocks extracted | met |
| ramp_total_capacitance (own row) | ≤ 1.1 pF | 1.0661 pF | ss_hot | 0.88947 to 1.0661 pF | transfer | schematic, drawn blocks extracted | met |
| count_law_bow (own row) | ≤ 3 ps | 0.99397 ps | ss_cold | 0.2494 to 0.99397 ps | transfer | schematic, drawn blocks extracted | met |
| memory (own row) | ≤ 2 ps | 0.64685 ps | ss_hot | 0.22154 to 0.64685 ps | transfer | schematic, drawn blocks extracted | met |
| model_pattern_agreement (own row) | ≤ 0.5 ps | 1.0495 ps | ss_hot | 0.42318 to 1.0495 ps | model | model (block runs, drawn blocks extracted) | missed, open |
| reset_on_resistance (own row) | ≤ 300 ohm | 58.994 ohm | ss_hot | 39.411 to 58.994 ohm | headroom | schematic, drawn blocks extracted | met |
| steer_skew (own row) | ≤ 15 ps | 7 ps | slow and fast | | flow | routed modulator | met |

The drawn blocks have configurations of their own, with DRC, LVS and one row on the block
alone, simulated from its extracted layout, as given in the table below from the same run.

| Block | Row | Limit | Figure | Where | Status |
|---|---|---|---|---|---|
| pj_ramp | ramp_capacitance | ≤ 0.98 pF | 0.97764 pF | ss_hot | met |
| pj_steer | steer_run_charge | ≤ 0.015 fC | 0.015898 fC | ss_hot | missed, open |
| pj_comp | comp_delay | ≤ 2.2 ns | 1.9982 ns | ss_cold | met |

## 5 Transfer and injected tone

The transfer curve at every corner, from the transfer bench of the same run, is shown below.
Each pattern is measured on the second of two equal periods after 20 settling periods.

![Transfer](transfer.png)

The spectrum of the edge delay for the 80% tone at 1/64 of the output rate, from the model bench
at tt of the same run (pj_mod and the real-number model, 262144 periods), is shown below. The
tone's amplitude and rate can be changed with `make tone`.

![Tone spectrum](tone_spectrum.png)

## 6 Jitter

ngspice has no periodic noise analysis, so the jitter row is an estimate from .noise at the
crossing. The noise bench prints the larger of two totals: with the comparator's input noise
over the band of its delay at the static trip, and with the noise current into its decision
node integrated as charge along the decision (the window estimate), divided by the node's
capacitance times its slew. The terms are listed in the table below (rms, same run).

| Term | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reset switch (kT/C at release) | 2.15 ps | 2.06 ps | 2.75 ps | 2.37 ps |
| currents into RAMP | 6.36 ps | 5.87 ps | 7.08 ps | 6.89 ps |
| comparator, static trip over 1/(2·t_d) | 7.45 ps | 6.01 ps | 11.15 ps | 9.04 ps |
| comparator, window estimate | 8.62 ps | 8.66 ps | 12.09 ps | 10.53 ps |
| latch and output buffer | 0.01 ps | 0.02 ps | 0.03 ps | 0.01 ps |
| total with the static comparator term | 10.03 ps | 8.65 ps | 13.49 ps | 11.61 ps |
| total with the window term (the row) | 10.93 ps | 10.66 ps | 14.28 ps | 12.80 ps |
| comparator delay t_d, crossing to its output | 1.61 ns | 2.14 ns | 1.55 ns | 1.41 ns |

## 7 Power-up and reference range

The power-up bench runs in CI at every corner. Both supplies rise from zero in 100 ns, IREF is
drawn at 9.5 µA by a cascoded NMOS sink (held within 2% of 9.5 µA by the bench), RST_N is
released at 120 ns and pattern 0101 repeats for 40 periods. Its figures (`signoff sim
signoff/poise_jitter.toml powerup`, drawn blocks extracted, with the comparator's doubled tail
diode current) are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|
| latch set to CLR's rise, settled periods | 3.10 ns | 1.52 ns | 1.71 ns | 4.24 ns | set_to_clr_margin, at least 1.0 ns |
| RAMP above its floor at release | 2.3 µV | 9.1 µV | 16.1 µV | 1.7 µV | powerup_reset_residual, at most 100 µV |
| missing edges from the 10th period after release | 0 | 1 | 2 | 0 | powerup_edges, at most 0, open |
| IREF pin | 0.63 V | 0.43 V | 0.50 V | 0.87 V | |

VBP is decoupled to VDDA, so it rises with the supply and the sink alone must pull it down.
The first edge therefore comes 8 to 13 periods after the release (section 10). The long record
at 10 µA (`make powerup`, `doc/powerup.md`) gives the time to a delay settled within 1 ps.

The rows of this datasheet were run with IREF at 10 µA, and the transfer bench was also run at
9.5 and 10.5 µA at the four corners (`make reference`, recorded in `doc/reference.md`, drawn
blocks extracted). Every transfer row is met over that range except the memory row at 9.5 µA,
which reads 2.44 ps at ss_cold and 2.12 ps at ss_hot against its 2 ps at 10 µA. The IREF range
over which the rows were run is therefore 9.5 to 10.5 µA, and a reference 5% low costs the
memory row at the slow corners.

## 8 Layout

pj_ramp, pj_steer and pj_comp are drawn by Magic scripts in `layout/` and pass the kit's DRC
and LVS in their own configurations. Their areas are listed in the table below.

| Block | Area | Contents |
|---|---|---|
| pj_ramp | 834 µm² | 0.87 pF MIM, NMOS reset switch at the RAMP corner, substrate taps |
| pj_steer | 452 µm² | unit source, cascode and switch pair in one column, driver on the far side |
| pj_comp | 2688 µm² | interdigitated pair with dummies, loads and copies, tail, its diode in two halves and its decoupling, bias resistor |

The layouts are shown below, from their GDS by `layout/plot.py`.

![pj_ramp](pj_ramp_layout.png)
![pj_steer](pj_steer_layout.png)
![pj_comp](pj_comp_layout.png)

pj_mod goes through the kit's stock OpenROAD flow at 400 MHz (`make flow`) with the slow and fast
Liberty and a 5% derate. Its figures are in section 4, and its settings and constraints in
`flow/README.md`.

## 9 Design tables

The timing of a period as built is given in the table below, from the transfer bench of the
same run. The crossing is RAMP's rise through VREF, the latch set is RST's rise, and the release
is 1.25 ns before slot 0.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| edge delay of 0000, from the start of slot 0 | 15.734 ns | 17.806 ns | 17.353 ns | 14.178 ns |
| edge delay of 1111 | 15.366 ns | 17.437 ns | 16.985 ns | 13.812 ns |
| crossing to latch set (comparator, wire and latch input) | 1.81 ns | 2.42 ns | 1.91 ns | 1.56 ns |
| latch set to the next release (reset time, least) | 3.47 ns | 1.66 ns | 2.10 ns | 4.91 ns |
| latest crossing to the next release (edge margin) | 5.28 ns | 4.07 ns | 4.02 ns | 6.46 ns |
| total RAMP capacitance | 0.974 pF | 1.062 pF | 1.066 pF | 0.889 pF |

The headroom of the comparator's stacks and the reset switch, from the headroom bench, are given
in the table below. The margins are V_SD less the saturation voltage with both inputs at VREF.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| comparator tail source, margin | 264 mV | 90 mV | 138 mV | 471 mV |
| comparator input device on RAMP, margin | 355 mV | 379 mV | 317 mV | 304 mV |
| reset switch resistance with I_DC flowing | 39.4 Ω | 45.7 Ω | 59.0 Ω | 43.8 Ω |

The power is given in the table below.

| Supply | Figure | Run | View |
|---|---|---|---|
| VDDA, analog core over the tone run | 0.297 mW at tt | sine bench | schematic, drawn blocks extracted |
| VDDD, modulator at 400 MHz | 3.32 mW at typical (1.20 V, 25 °C) | flow bench, OpenSTA with propagated activity | routed modulator |

The modulator's figure is an estimate from switching activity propagated by OpenSTA, with JW and
MODE toggling 0.0625 times a cycle, and not from a simulation.

## 10 Open items

The items still open are listed in the table below. Each is still run and printed, and is kept
in `signoff/pending`. The design's failures and the attempts at missed rows are kept in
`doc/failures.md`.

| Item | Figure | Status |
|---|---|---|
| model_pattern_agreement (own row) | 0.42 ps (tt) to 1.05 ps (ss_hot) against 0.5 ps | three recorded attempts, cause not found |
| steer_run_charge (pj_steer) | 0.0151 fC (tt), 0.0159 fC (ss_hot) against 0.015 fC | three recorded attempts, the cell's own driver skews its two gates by 26 to 38 ps |
| steer_run_charge at the crossings | 0.0152 to 0.0235 fC at three of six crossings | same cause |
| powerup_edges (own row) | 1 (tt), 4 (ss_cold), 3 (ss_hot), 0 (ff_hot) missing edges from the 10th period after release | two recorded attempts, VBP's start behind its 5.4 pF to VDDA |
