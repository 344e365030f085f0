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
| IREF | input | 10 µA drawn out of the pin | reference current; the pin sits between 0.16 V (ss_cold) and 0.64 V (ff_hot) |
| VREF | input | 0.40 V, at most 0.42 V | comparator threshold |
| CLK | input | 400 MHz | slot clock |
| RST_N | input | logic | asynchronous reset of the modulator, low active |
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
check that CI runs, on RESULT_RUN. Each row holds at every corner of section 3 unless its
corners are named, and the worst value is given with its corner. In every whole-circuit bench
pj_ramp, pj_steer and pj_comp are simulated from their extracted layouts (capacitance only),
pj_mirror, pj_latch, pj_obuf and the kit's buffers from their schematics with estimated wire
loads, and pj_mod in co-simulation. The view column says which figure comes from the model,
from the schematic with extracted blocks, or from an extracted layout alone.

RESULT_TABLE

The drawn blocks have configurations of their own, with DRC, LVS and one row on the block
alone, as given in the table below from the same run.

BLOCK_TABLE

## 5 Transfer and injected tone

The transfer curve at every corner, from the transfer bench of the same run, is shown below.
Each pattern is measured on the second of two equal periods after 40 settling periods.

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

JITTER_TABLE

## 7 Power-up

Both supplies rise from zero in 100 ns with IREF drawn by an NMOS mirror, RST_N is released at
120 ns and pattern 0101 repeats (`make powerup`, recorded in `doc/powerup.md`, drawn blocks
extracted). The time to the first period from which every delay stays within 1 ps of its
settled value is listed in the table below.

POWERUP_TABLE

At ss_cold only every second period gives its edge after power-up, which is open (section 10).

## 8 Layout

pj_ramp, pj_steer and pj_comp are drawn by Magic scripts in `layout/` and pass the kit's DRC
and LVS in their own configurations. Their areas are listed in the table below.

| Block | Area | Contents |
|---|---|---|
| pj_ramp | 834 µm² | 0.87 pF MIM, NMOS reset switch at the RAMP corner, substrate taps |
| pj_steer | 452 µm² | unit source, cascode and switch pair in one column, driver on the far side |
| pj_comp | 2366 µm² | interdigitated pair with dummies, loads and copies, tail and its decoupling, bias resistor, decision MIM |

The layouts are shown below, from their GDS by `layout/plot.py`.

![pj_ramp](pj_ramp_layout.png)
![pj_steer](pj_steer_layout.png)
![pj_comp](pj_comp_layout.png)

pj_mod goes through the kit's stock OpenROAD flow at 400 MHz (`make flow`) with the slow and fast
Liberty and a 5% derate. FLOW_SENTENCE

## 9 Design tables

The timing of a period as built is given in the table below, from the transfer bench of the
same run. The crossing is RAMP's rise through VREF, the latch set is RST's rise, and the release
is 1.25 ns before slot 0.

TIMING_TABLE

The headroom of the comparator's stacks and the reset switch, from the headroom bench, are given
in the table below. The margins are V_SD less the saturation voltage with both inputs at VREF.

HEADROOM_TABLE

The power is given in the table below.

POWER_TABLE

## 10 Open items

The items still open are listed in the table below. Each is still run and printed, and is kept
in `signoff/pending`. The design's failures and the attempts at missed rows are kept in
`doc/failures.md`.

OPEN_TABLE
