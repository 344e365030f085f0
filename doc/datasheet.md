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
| IREF | input | 10 µA drawn out of the pin, 9.5 to 10.5 µA. The jitter row fails at ss_hot with 9.5 µA (section 6) | reference current; the pin sits between 0.42 V (ss_cold) and 0.86 V (ff_hot) with 10 µA drawn (headroom bench), so a cascoded sink fits |
| VREF | input | 0.40 V nominal, 0.362 to 0.442 V with VREF/IREF within 38.1 to 42.1 mV/µA | comparator threshold (section 7) |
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

The results are listed in the table below. They come from one run of `make signoff`, the
check that CI runs, in a clean clone of commit 1dc8f19 with an empty HOME on 8 cores (CI=true,
2026-12-24, `.ci/run` exit 0 in 23 min 52 s).
Each row holds at every corner of section 3 unless its corners are named, and the worst value is given with its corner. In every whole-circuit bench
pj_ramp, pj_steer and pj_comp are simulated from their extracted layouts (capacitance only),
pj_mirror, pj_latch, pj_obuf and the kit's buffers from their schematics with estimated wire
loads, and pj_mod in co-simulation. The view column says which figure comes from the model,
from the schematic with extracted blocks, or from an extracted layout alone.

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

The drawn blocks have configurations of their own, with DRC, LVS and one row on the block
alone, simulated from its extracted layout, as given in the table below from the same run.

| Block | Row | Limit | Figure | Where | Status |
|---|---|---|---|---|---|
| pj_ramp | ramp_capacitance | ≤ 0.98 pF | 0.97764 pF | ss_hot | met |
| pj_steer | steer_run_charge | ≤ 0.015 fC | 0.015837 fC | ss_hot | missed, open |
| pj_comp | comp_delay | ≤ 1.7 ns | 1.4107 ns | ff_hot | met |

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
crossing. The noise bench draws IREF at 10 µA. With IREF at 9.5 µA the jitter row fails at
ss_hot. The noise bench prints the larger of two totals: with the comparator's input noise
over the band of its delay at the static trip, and with the noise current into its decision
node integrated as charge along the decision (the window estimate), divided by the node's
capacitance times its slew. The terms are listed in the table below (rms, same run).

| Term | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reset switch (kT/C at release) | 2.15 ps | 2.05 ps | 2.75 ps | 2.36 ps |
| currents into RAMP | 6.40 ps | 5.88 ps | 7.10 ps | 6.90 ps |
| comparator, static trip over 1/(2·t_d) | 8.03 ps | 7.17 ps | 12.42 ps | 8.20 ps |
| comparator, window estimate | 8.04 ps | 6.90 ps | 11.05 ps | 10.68 ps |
| latch and output buffer | 0.02 ps | 0.02 ps | 0.03 ps | 0.01 ps |
| total with the static comparator term | 10.49 ps | 9.50 ps | 14.57 ps | 10.97 ps |
| total with the window term | 10.50 ps | 9.30 ps | 13.42 ps | 12.93 ps |
| the row (the larger total) | 10.50 ps | 9.50 ps | 14.57 ps | 12.93 ps |
| comparator delay t_d, crossing to its output | 1.22 ns | 1.31 ns | 1.07 ns | 1.46 ns |

## 7 Power-up, reference range and supply

pj_mirror starts through a latch. At power-up it holds VBP and the bottom of the cascode chain
low, so the mirror, the I_DC leg and the comparator's own copy of VBP all run above their
settled currents. It lets go once a copy of VBP carries about 1.6 times its settled current,
and then stays off with no static current until the next power-up. VBP therefore starts below
its settled value, and I_DC and the comparator's tail reach theirs from above, which keeps the
latch's set ahead of CLR while the bias settles.

The power-up bench runs in CI at every corner. Both supplies rise from zero in 100 ns, IREF is
drawn at 9.5 µA by a cascoded NMOS sink (held within 2% of 9.5 µA by the bench), RST_N is
released at 120 ns and pattern 0101 repeats for 40 periods. Its figures, from the same run as
section 4, are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|
| missing edges from the 10th period after release | 0 | 0 | 0 | 0 | powerup_edges, at most 0 |
| latch set to CLR's rise, settled periods | 3.10 ns | 1.52 ns | 1.72 ns | 4.35 ns | set_to_clr_margin, at least 1.0 ns |
| RAMP above its floor at release | 1.3 µV | 7.5 µV | 16.7 µV | 0.9 µV | powerup_reset_residual, at most 100 µV |
| start-up gate once released | 0.14 mV | 0.13 mV | 0.14 mV | 0.09 mV | startup_released, at most 50 mV |
| IREF pin | 0.63 V | 0.43 V | 0.50 V | 0.87 V | |

The first edges come in periods 1 to 4 after the release, early in the period since I_DC is
still high. The long record at 10 µA (`make powerup`, `doc/powerup.md`, drawn blocks extracted)
gives the time from the start of the supply ramp to a delay settled within 1 ps: 1.22 µs (tt),
1.26 µs (ss_cold), 1.36 µs (ss_hot) and 1.20 µs (ff_hot), and 1.18 µs at ff_hot with IREF at
10.5 µA. The time is set by VBP's filter, which the jitter row needs.

From their operating point the whole-circuit benches settle for 20 periods on pattern 0101
before they measure, and each fails if RAMP's crossing still moves by more than 0.05 ps between
the last two settling periods. In the same run that step is at most 0.020 ps on the transfer bench (ss_hot), 0.027 ps over
the 60 mismatch samples and 0.0023 ps on the tone run.

The crossing follows C·VREF/I_DC, so the range is given for the ratio VREF/IREF, 38.1 to
42.1 mV/µA, with IREF between 9.5 and 10.5 µA and VREF between 0.362 and 0.442 V. The transfer
bench was run at both ends of the ratio, each reached at VREF 0.40 V and at the opposite IREF,
at the four corners (`make reference`, `doc/reference.md`, drawn blocks extracted). Every
transfer row is met there except the memory row at the high end of the ratio at ss_cold, which
reads 3.13 ps (VREF 0.40 V, IREF 9.5 µA) and 3.41 ps (VREF 0.442 V, IREF 10.5 µA) against the
2 ps that the row holds at nominal. The least edge margin over the range is 3.11 ns (ss_hot) and
the least reset time 1.48 ns (ss_cold).

The IREF pin joins VBP through 2 kΩ, and VBP tracks VDDA through 5.4 pF, so any capacitance on
the pin disturbs that tracking. A 24 mV step on VDDA was recorded with 0, 0.5 and 2 pF from the
pin to ground at the four corners (`make supplystep`, `doc/supplystep.md`, drawn blocks
extracted). With no capacitance on the pin the step shifts the delay by at most 98 ps in the
period that holds it (ss_cold), through the supply's direct coupling onto the ramp, and by at
most 85 ps in the periods after it. The delay returns within 1 ps after 307 to 387 ns, and its
settled sensitivity is -2.76 ps/mV at ss_cold and 0.63 ps/mV at ff_hot. With 0.5 pF on the pin
the periods after the step shift by 121 to 232 ps and return after 587 to 687 ns, and with 2 pF
by 390 to 549 ps. The largest pin capacitance is therefore 0.05 pF, which by linear
interpolation between the recorded cases adds about 15 ps to the shift after a 24 mV step. A
pad's capacitance needs the pin isolated from VBP (section 10).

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
| edge delay of 0000, from the start of slot 0 | 15.412 ns | 17.103 ns | 16.914 ns | 14.205 ns |
| edge delay of 1111 | 15.043 ns | 16.735 ns | 16.547 ns | 13.837 ns |
| crossing to latch set (comparator, wire and latch input) | 1.42 ns | 1.65 ns | 1.40 ns | 1.59 ns |
| latch set to the next release (reset time, least) | 3.79 ns | 2.36 ns | 2.54 ns | 4.88 ns |
| latest crossing to the next release (edge margin) | 5.21 ns | 4.01 ns | 3.94 ns | 6.47 ns |
| total RAMP capacitance | 0.978 pF | 1.066 pF | 1.071 pF | 0.894 pF |

The headroom of the comparator's stacks and the reset switch, from the headroom bench, are given
in the table below. The margins are V_SD less the saturation voltage with both inputs at VREF.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| comparator tail source, margin | 241 mV | 69 mV | 110 mV | 445 mV |
| comparator input device on RAMP, margin | 349 mV | 372 mV | 309 mV | 297 mV |
| reset switch resistance with I_DC flowing | 39.4 Ω | 45.7 Ω | 59.0 Ω | 43.8 Ω |

The power is given in the table below.

| Supply | Figure | Run | View |
|---|---|---|---|
| VDDA, analog core over the tone run | 0.401 mW at tt | sine bench | schematic, drawn blocks extracted |
| VDDD, modulator at 400 MHz | 3.32 mW at typical (1.20 V, 25 °C) | flow bench, OpenSTA with propagated activity | routed modulator |

The modulator's figure is an estimate from switching activity propagated by OpenSTA, with JW and
MODE toggling 0.0625 times a cycle, and not from a simulation.

## 10 Open items

The items still open are listed in the table below. Each is kept in `signoff/pending`, and
the rows among them are still run and printed by CI. The design's failures and the attempts at missed rows are kept in
`doc/failures.md`.

| Item | Figure | Status |
|---|---|---|
| model_pattern_agreement (own row) | 0.86 ps (tt), 0.53 ps (ss_cold), 0.50 ps (ss_hot) and 0.65 ps (ff_hot) against 0.5 ps | four recorded attempts, cause not found |
| steer_run_charge (pj_steer) | 0.0151 fC (tt), 0.0100 fC (ss_cold), 0.0158 fC (ss_hot) and 0.0139 fC (ff_hot) against 0.015 fC | three recorded attempts, the cell's own driver skews its two gates by 26 to 38 ps; with pj_mirror in the block bench the row also stands as a schematic item until pj_mirror is drawn |
| steer_run_charge at the crossings | 0.0152 to 0.0235 fC at three of six crossings (before the block bench took pj_mirror) | same cause |
| memory over the reference range | 3.13 and 3.41 ps at ss_cold at the high end of VREF/IREF against 2 ps at nominal | recorded by `make reference`, cause not investigated |
| IREF pin isolation | a 24 mV step on VDDA shifts the following periods by 121 to 232 ps with 0.5 pF on the pin, against 15 to 85 ps with none | the pin joins VBP through 2 kΩ, so a pad's capacitance splits VBP's supply tracking |
| pj_comp block bench bias | the bench builds VBP from the old diode by hand | the bench must take pj_mirror, which makes its row schematic-only until pj_mirror is drawn |
