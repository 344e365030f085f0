# poise-jitter: design failures

Each failure met while building the design is kept here with its cause and its fix.
Attempts at a limit that is still missed are recorded under section 2.

## 1 Failures and fixes

The failures are listed in the table below, oldest first.

| No | What failed | Cause | Fix |
|---|---|---|---|
| 1 | Every STEER, CLR and SYNC edge in the cosimulation came 1.09 ns late | The d_cosim model's `delay` defaults to 1 ns | Each bench deck sets `delay=1p` on its `pj_mod_cosim` model line |
| 2 | JW = -512 gave 0.06 ones per period and JW = +511 gave 3.93, not 0 and 3.996 | The ±64-code dither was added before the clamp, so near either end of the range the clamp cut one side of the dither and moved the mean | Within 64 codes of either end the dither is shifted right until its peak fits the distance to that end, and it is zero at the ends; no clamp acts. The Icarus test holds the ideal density to ±0.02 ones at -512, -500, -256, 0, 256, 480 and 511 |
| 3 | Every reset check of the Icarus test failed | Icarus 13 returns 1 from `$isunknown` of a concatenation that holds no X | The test uses `(^{...}) !== 1'bx` |
| 4 | `@(posedge clk iff cond)` did not compile in Icarus | Icarus has no `iff` in event controls | The test waits in a loop |
| 5 | The comparator's INP device sat in triode before the crossing and put about 190 fF on RAMP | The high-impedance node was on the INP device's drain | The NMOS mirror diode is on the INP side |
| 6 | After a late crossing the whole next period lost its edge in the block ramp bench | With a 2 µA gain-stage load the comparator output was still high when CLR fell, so the reset-dominant latch set again | Gain-stage load of 6 µA |
| 7 | The next crossing came 110 to 170 ps late after a late predecessor | At reset the tail node drops about 0.4 V and kicks the weak-inversion tail bias through gate-drain capacitance | Separate bias for the gain-stage load and a decoupling capacitor on the tail bias. The memory fell to 36 to 54 ps between crossings 2.3 ns apart |
| 8 | The steered cell's charge per run of ones reached -0.096 fC at ss_hot | A 1u/2u switch pair in weak inversion left about 25 fF on the common node, whose time constant of about 1 ns never settled for an isolated one | Switches of 0.5u/0.5u, within ±0.011 fC at RAMP = 0.2 V at every corner |
| 9 | Edges of a mismatch sample at ss_cold were measured 5.4 ns apart, giving a span of -5381 ps | A latch set again after CLR, with RAMP held in reset, gave an edge early in the next period that the measurement took as that period's edge | An edge counts only after RAMP has risen through half of VREF in that period; a stray edge counts as a missing one |
| 10 | In 2 of 30 mismatch samples at ss_cold a late edge was followed by a period with no edge | The first-stage output of the comparator was a high-impedance node that swung to 0.78 V. After the reset it needed 2.0 ns to come back, so OUT was still high when CLR fell and the latch set again | Diode loads on both halves of the input pair and 3x copies of both currents into one output node. Recovery is 0.7 to 1.1 ns and no sample loses an edge |
| 11 | Narrow diode loads (2u/0.5u) made the ramp cross VREF 0.3 to 0.4 ns later | The RAMP-side input device fell into triode while RAMP was low, and its input capacitance rose to 68 to 100 fF | Diodes of 6u/0.5u keep the diode node at 0.35 to 0.43 V |
| 12 | The comparator term of the noise bench read 83.5 ps at ss_hot | The probe sat on one diode node, which carries the tail's common-mode noise as if it were signal | The bench probes `amp`, the node that carries the whole difference |
| 13 | The comparator's tail left saturation at ss_hot by 5.9 mV with both inputs at VREF | The new comparator draws about 32 µA through a 32u/0.5u tail | Tail and its bias diode widened twice at the same ratio. The row comp_tail_headroom holds it, with 10.6 mV at ss_hot |
| 14 | The edge margin at ss_hot fell to 3.00 ns | The new comparator added input capacitance, and RAMP totalled 1.025 pF at tt (charge over voltage from a transfer run) against the plan's 1.00 pF | The MIM was cut from 0.92 to 0.88 pF (24.15 µm square), which the plan allows for. The margin is 3.77 ns at ss_hot |
| 15 | The noise of the currents into RAMP was 11.9 ps at ss_hot against its 8 ps share | The budget left out the diode's noise, which the mirror copies 2.7 times into I_DC. The I_DC source also sat at the edge of saturation, so its cascode and the bias resistors added noise | Units of 2u/1u with about 0.1 V across an rppd source resistor (100 kΩ for a unit, 3.7 kΩ for the 27-unit leg), a split cascode bias and a 4.5 pF MOS capacitor on VBP. The term is 5.9 to 7.1 ps |
| 16 | A wide steered cascode doubled the charge per run of ones | It loads the common node of the switch pair | The steered cascode stays at 2u/0.5u |
| 17 | The comparator's bias current would have followed the resistor corner | Its copy of the unit had no source resistor once the mirror's units had one | The copy is the same unit with the same 100 kΩ resistor |
| 18 | More current in the comparator raised the jitter estimate | The bench integrates the input noise up to 1/(2 t_d), and a faster decision node widened that band more than the extra gm lowered the noise density | Copies of 1.5x and a 40 fF MIM on the decision node `amp`, which hold t_d near 1.7 ns at ss_hot |
| 19 | Longer devices in the comparator's PMOS mirror raised its noise term | The mismatch between the two copies moved the balance of `amp` at the noise operating point, and the second stage's gain fell there | The PMOS mirror stays at 4u/0.5u |
| 20 | The 64u/0.25u input pair added about 8 fF to RAMP | Triode charge of the RAMP-side device while RAMP is low | The MIM was trimmed from 24.15 to 24.04 µm, and RAMP totals 0.99 pF at tt |
| 21 | The noise bench credited the 40 fF on the decision node with too much | Its t_d ran from the VREF crossing to the latch output, which includes the latch and inverter, so the band was too narrow | t_d ends at the comparator's output (SET). The estimate at ss_hot rose from 12.8 to 13.7 ps |
| 22 | The transfer table bent and its steps ran from 110 to 77 ps at tt | The benches measured after 3 settling periods while VBP's filter settles over about 6 periods, and each pattern followed one of another count | 40 settling periods on pattern 0101, each pattern measured on the second of two equal periods, and every bench fails when its last two settling periods differ by more than 0.05 ps (-0.017 ps at tt and -0.034 ps at ss_hot with 38 periods) |
| 23 | The reset residual read 245 µV at tt | It was read at CLR's mid-swing, where CLR's edge already couples into RAMP and the latch turns the switch off | It is read 0.1 ns before CLR starts to rise: 3.8 µV at tt, 4.9 µV at ss_hot |
| 24 | The jitter row read 17.8 ps at ss_hot once the comparator was taken along its decision | The noise current into `amp`, integrated over the 2.1 ns from the static trip to the output's trip, is larger than the input noise over 1/(2 t_d) at the static trip: 16.1 ps against 11.4 ps | Not fixed: every change that met the row broke the power, RAMP's load or the reset at ss_cold (attempts 4 to 9 below). The row is open |
| 25 | The window estimate read low | It took one density per level at 1/(2T), where the spectrum has already fallen, and the slew where SET crosses half the supply, 0.44 ns after `amp` crosses the inverter's trip | Each level's whole spectrum is integrated through the window, and the window ends and the slew is taken where `amp` crosses the inverter's static trip |
| 26 | At ss_cold the delay jumped by up to 11 ps in some periods, and no bench settled to 0.05 ps | The XSPICE bridge saw CLK's falling edge only at a time point, so CLR, and with it the release, moved by up to one time step | A second pulse source puts time points close either side of half the supply on every CLK edge. A PWL clock with a repeat was tried first and made a false edge at 150 ns |
| 27 | The comparator and steered cell's block rows were judged on the schematic | Their benches used pj_mirror and pj_latch, which are not drawn | The benches bias and load the blocks with kit devices and kit standard cells |
| 28 | The steered cell's block run stopped with "timestep too small" at ss_cold | With STEER driven straight through 50 Ω, a 20 ps largest step could not follow the driver's edge | The block run takes steps of at most 10 ps |
| 29 | LVS found no rppd in the drawn steered cell and comparator | Magic writes rppd without EXTBlock, and its snake generator leaves 0.13 µm of poly out before the last contact | layout/extblock.py adds EXTBlock over every rppd body after Magic writes the GDS, and each script paints the missing poly into the generated resistor |
| 30 | The comparator's folded 100 kΩ resistor extracted 5% low, the steered cell's 1.8% low | Magic extracts each folded segment 0.59 to 0.63 µm shorter than the generator's length | Each script draws the generator's length that extracts as the schematic's, on a 10 nm grid, and LVS matches within 0.1% |
| 31 | DRC failed pSD.i, pSD.j, M1.d, M2.b, M2.d and NW.b on the generated transistors | With contacts on one gate end the generator puts the guard ring too close, its gate pads are under the minimum areas, and wells of one net sat 0.08 µm apart | Both contact rows drawn, pads widened, small devices drawn with Metal1 gate contacts, and devices spaced so their wells merge |
| 32 | A Magic script with a Tcl error left the old GDS in place and make went on | Magic exits 0 after a Tcl error | The Makefile removes the GDS before Magic runs, so its check for a written file fails |
| 33 | The comparator's extracted delay was about 0.5 ns longer than its schematic's | The pair's drain stripes couple to the tail stripes and Metal3 buses cross the rows: 23.5 fF on amp against a 3 fF estimate, 34 fF on mirror and 33 fF on sense | Accepted. comp_delay (2.0 ns at ss_cold, extracted) and the transfer rows hold, and the whole-circuit benches simulate the extraction |
| 34 | The memory row read 5.2 ps at ss_hot with the drawn blocks extracted, against 2 ps | RAMP's reset takes the pair's input from about 0.4 V to 0 V. With 3 µm load fingers the diode sat at 0.43 V, so M1 (source at 0.49 V) was in triode and the tail followed the mirror node, whose recovery also carried the tail bias's kick from the reset. The tail was still moving 2.2 mV at release and coupled about 0.34 fC more onto RAMP after the earlier edge of 1111 through M1's gate-source capacitance. The I_DC cascode's own recovery gave 0.13 fC of the other sign. Both were found by splitting RAMP's current into its four blocks in a transfer run at ss_hot | Load fingers of 5.25u/0.35u (same W/L as 7.5u/0.5u, half the gate area), so M1 stays saturated with RAMP at 0 V, and 864 µm² of tail bias decoupling. Memory 0.22 to 0.65 ps at the four corners with C8 at 6 µm (memory attempts below) |
| 35 | From zero supplies at ss_cold only every second period gives its edge | Not found yet. With the comparator of failure 34 RAMP crosses VREF about 16.1 ns into the period and the latch sets 4.5 ns later, after CLR, against 2.4 ns in the steady transfer bench. The bench's IREF sink stays saturated | The long power-up record settles at ss_cold with no missing edge once it judges RAMP's crossing (failure 47), with the raised IREF pin (failure 43) |
| 36 | pj_mod gave one STEER pulse in slot 0 of the first modulator period with JW = -512 held from reset | The accumulator reset to 0 and the decision is acc ≥ 0 | The accumulator resets to -1, and the rtl bench counts ones from the first period after reset |
| 37 | The ones density read half a code low between the ends of the word range | The dither ran from -64 to +63 codes, a mean of -0.5 code | An odd dither from -63 to +63 with zero mean, its magnitude shifted near the ends; the rtl bench holds the density within a quarter of a code |
| 38 | The modulator missed setup by 1.36 ns at the slow corner in the stock flow | Dither shift, two adds and the accumulator formed one path | The step input is registered a slot ahead, the accumulator keeps its decision in its top bit and updates one edge later; +0.19 ns at the slow corner, bits unchanged against the integer model |
| 39 | The model's 16 settled delays differed from the whole circuit's by up to 0.93 ps at tt | The ramp run set its latch from a bench source at a nominal step per one, so its comparator recovered at other times than in the core | The ramp run holds the core's latch and output buffer; its edges agree with the whole circuit's within 0.04 ps at every corner (model_pattern_agreement attempts below) |
| 40 | With IREF at 9.5 µA the latch set only 0.66 ns before CLR at ss_cold, RAMP rested 6.8 mV above its floor at release, and the memory read 72 ps | The crossing follows C·VREF/I_DC, so a reference 5% low moves it about 0.8 ns later, while the comparator took 2.5 ns from the crossing to the latch. The extracted comparator was about 0.5 ns slower than its schematic, mostly from the wiring on `amp` (0.33 ns), OUT and sense | Comparator tail at 96 µA, copies 1:1 with the diode loads, no MIM on `amp`, and an NMOS-heavy threshold inverter (M9 4u, M10 2u) whose trip falls with temperature, so the cold decision gains while the hot one keeps its length and noise. The latch sets 1.41 ns or more before the release at every corner with IREF at 9.5 µA (transfer bench), and the power-up bench's margin row is met |
| 41 | The reset residual read 149 µV at ss_cold with IREF at 9.5 µA on a schematic trial that already set the latch 1.18 ns before CLR | Not the switch's settling (59 Ω and 1.1 pF settle in 0.5 ns): the pair's tail settles after the set and drags RAMP through M1's gate capacitance about 0.7 mV below its floor, recovering in about 0.15 ns | The decision was made faster still (the inverter of failure 40), so the reset lasts about 1.3 ns or more; 33 µV at ss_cold and 83 µV at ss_hot with IREF at 9.5 µA |
| 42 | DRC M1.b (10 errors) with the comparator's M9 as four 0.13 µm fingers | The generator's gate pads of neighbouring short fingers come closer than 0.18 µm | M9 is two single-finger devices in rings of their own, 1.0 µm apart and strapped on Metal1 (a 0.3 µm gap broke Cnt.b and M1.b) |
| 43 | The IREF pin sat at 0.16 V at ss_cold, and the power-up bench's NMOS sink drew about 9% less than its 10 µA | The pin was the bottom of the resistor chain below VBP that made the cascode biases | The pin joins VBP through 2 kΩ, and the cascode biases come from a 5-unit replica diode and its chain, pulled down by an NMOS copy of a 5-unit leg, so they still follow VDDA less the PMOS gate voltage. The pin is at 416 mV or more at every corner (row iref_pin_headroom) |
| 44 | The current term of the jitter row rose from 7.081 to 7.142 ps at ss_hot with the chain moved off VBP | In the old mirror C2 and C3 also loaded VBP through the chain, so VBP lost 0.6 pF and its noise band widened | C1 raised from 0.3 to 0.9 pF, which restores 5.4 pF on VBP and its settling; 7.080 ps |
| 45 | The power-up bench's first sink drew 10.26 µA at ff_hot against 9.5 µA | Its devices sat in weak inversion and the reference cascode went into triode at the hot corners | Sink devices 6u/6u in strong inversion with 20u/1u cascodes, within 0.4% of 9.5 µA from 0.4 V at the pin; the bench fails any run whose sink is more than 2% off |
| 46 | From zero supplies with IREF at 9.5 µA, periods 9 to 12 after RST_N's release give no edge at tt, ss_cold and ss_hot | VBP is decoupled to VDDA (5.4 pF), so it rises with the supply and the mirror starts off. The sink alone pulls VBP down by about 0.5 V, about 300 ns, before I_DC can carry RAMP to VREF within a period | Open, listed in `signoff/pending` (powerup_edges attempts below). A start-up path that pulls VBP down while the bias is off is the next step |
| 47 | The two-microsecond power-up record failed at ss_cold on 0.07 ps of scatter | It judged settling on the output edge, which carries the simulator's scatter through the decision | It judges RAMP's crossing, as the other benches do; it settles at 1302.5 ns with no missing edge at ss_cold, so failure 35 no longer occurs |
| 48 | A first start-up that pulled only VBP down still left VBP falling for about 40 ns after its release at ss_cold, to 57 mV against a settled 447 mV | cascode_bias, made by the replica chain from a copy of VBP, was still at 0.72 V at release, so the reference cascode M2 was nearly off and the sink kept discharging VBP | The start-up pulls the chain's bottom down beside VBP (MS3), so the reference cascode conducts as soon as the latch lets go (scratch runs of the power-up deck, drawn blocks extracted) |
| 49 | The steered cell's block bench biased its cell with a VBC up to 35 mV off the core's at ss_cold | The bench built the bias from kit devices as a copy of the old mirror, which did not follow the raised IREF pin and the replica cascode chain | The bench takes its bias from pj_mirror's netlist on the cascoded IREF sink, with pj_steer still extracted. Until pj_mirror is drawn the row is judged on the schematic (failure 27) |
| 50 | The supply-step record with 2 pF on the IREF pin failed at tt, since RAMP's crossing still moved 0.073 ps a period 1 µs after the step up | The pin's capacitance leaves a slow tail in the bias's return, falling about 4% a period | Each supply level is held for 1.5 µs |
| 51 | RAMP's crossing moved by up to 0.04 ps from one settling period to the next, in the same periods at every corner, so a shorter settling could fail the 0.05 ps check on the simulator alone | The cosimulation wrapper ran Icarus at 1 ps precision, so the times that d_cosim passed in and out were rounded, and in some periods the solver skipped the CLK point source's later breakpoint. STEER's edges then left 27.42 or 27.68 ps after CLK's crossing, and each run of the steered unit carried up to 0.5 aC more or less | The wrapper runs at 1 fs, and the later breakpoint is 0.3 ps after the crossing, where the solver's step lands in those periods too. Every STEER and CLR edge leaves 27.30 ps after CLK (transfer deck at ss_hot, 560 ns). While the bias still drifts, the solver's own steps through the buffered edges move the crossing by up to about 0.015 ps (failure 53) |
| 52 | Every whole-circuit bench needed 40 settling periods, about half of CI's time | The benches start from the operating point with RAMP in reset, away from the bias nodes' periodic waveforms. cascode_bias swings 17 mV a period through M4's gate as RAMP resets and rises, and its chain settles in about 58 ns; the reference cascode M2 carries it into VBP, whose 180 ns filter adds a slow tail. tbias is kicked 2.8 mV a period by MT's drain and settles in about 105 ns, and moves the crossing by about 4 ps per mV through the input pair's charge on RAMP. Neither moves I_AC (transfer deck at ss_hot with RAMP's current split by block, and each node held in turn by an ideal source) | The tail diode's current is doubled (MB3B and MB4B, 8 µA, tail still 96 µA), so tbias settles twice as fast, and the mirror's copy, replica and chain run at 20 µA with a quarter of the resistance, so the cascode chain settles in a few periods. The benches settle 20 periods, and the crossing then moves by at most about 0.02 ps between the last two (settling trials in section 3) |
| 53 | With 28 settling periods the mismatch bench's crossing still moved by up to 0.05 ps from one period to the next, alike in every sample and at both corners, and passed its check only because the last step happened to be small | With 100 ps steps the solver stepped over the corners of the bridges' 50 ps ramps out of the logic in some periods, which moved the steered charge | The mismatch bench puts a time point on both corners of every ramp (2.3 and 52.3 ps after each CLK crossing). The crossing then falls smoothly, 0.0195 ps after 28 periods for sample 1 at ss_hot, for 9% more run time. The other benches, with 20 ps steps, wander by about 0.01 ps and gain too little for the same cost |
| 54 | The memory at the high end of the VREF/IREF ratio at ss_cold rose from 2.44 ps (IREF 9.5 µA, before the start-up latch, the doubled tail diode and the chain at 20 µA) to 3.13 ps, and reads 3.41 ps with VREF 0.442 V and IREF 10.5 µA, against 2 ps at nominal | Not found. The crossing comes latest there, so the reset is shortest (1.48 ns) | Open, listed in `signoff/pending` as reference_range_memory |

## 2 Attempts at missed limits

Each attempt at a limit that is still missed is recorded in the table below.

| Row | Attempt | Design | Figure | Run |
|---|---|---|---|---|
| jitter | 1 | First cut: mirror units 1u/2u, comparator pair 16u/1u at about 12 µA a side | 17.95 ps (ss_cold) to 24.60 ps (ss_hot) against 15 ps. At ss_hot the comparator term is 21.3 ps and the current term 11.9 ps | noise bench in `signoff run`, schematic |
| mismatch_edges | 1 | First cut, comparator of 1.86 ns delay at ss_cold | 1 missing edge in 2 of 30 samples at ss_cold, none at ss_hot | mc bench in `signoff run`, schematic |
| mismatch_edges | 2 | Comparator with diode loads on both halves (failure 10) | no missing edge in 30 samples at ss_cold or at ss_hot, so the row is met | `signoff sim ... mc --samples 30`, schematic |
| jitter | 2 | Comparator with diode loads on both halves, about 140 µA, MIM at 0.88 pF, and mirror units with source resistors and a filtered VBP | 15.32 ps (ss_cold) to 24.94 ps (ss_hot). At ss_hot the comparator term is 23.7 ps and the current term 7.1 ps | `signoff sim ... noise`, schematic |
| jitter | 3 | Input pair 64u/0.25u (same gate area, gm/I of 17 to 21 per volt), 64 µA tail, copies of 1.5x, 40 fF on `amp`, MIM at 0.87 pF | 8.67 ps (ss_cold) to 12.83 ps (ss_hot), so the row is met. At ss_hot the comparator term is 10.3 ps and the current term 7.1 ps. With the bench's delay ending at the comparator output (failure 21) the same cells give 9.01 to 13.71 ps | `signoff run`, schematic |
| jitter | 4 | Comparator of attempt 3 taken along its decision (window estimate, failure 24) | 13.0 ps (ss_cold) to 17.8 ps (ss_hot) with the estimate as first built (one density per level at 1/(2T), slew where SET crosses half the supply). At ss_hot the window term is 16.1 ps, the static term 11.4 ps and the current term 7.1 ps | `signoff sim ... noise`, schematic |
| jitter | 5 | Tail, pair and diode loads doubled (128 µA), copies at 0.75 of the loads, 40 fF on `amp` | 17.0 ps at ss_hot, window term 15.0 ps, same estimate | `signoff sim ... noise`, schematic |
| jitter | 6 | Every comparator device and the MIM on `amp` scaled by 1.5, or by 2 | 15.1 ps at ss_hot for 1.5. 14.0 ps at ss_hot for 2, but the tone run draws 0.510 mW at tt against 0.5 mW | `signoff sim ... noise` and `... sine`, schematic |
| jitter | 7 | Attempt 5 with 80 fF on `amp` (MIM 7.07 µm square) | 14.4 ps at ss_hot, same estimate, but the doubled pair loads RAMP in triode while RAMP is low: the edge of 0101 comes 18.7 ns into the period at ss_hot and the transfer bench fails its settling check | `signoff sim ... noise` and `... transfer`, schematic |
| jitter | 8 | Comparator as landed, drawn, with 78 fF on `amp` (MIM 7 µm square), estimate integrating each level's whole spectrum through the window and taking the slew at the inverter's trip | 15.08 ps at ss_hot. At ss_cold the comparator takes 2.80 ns to the latch, the reset gets 1.15 ns, and RAMP sits 138 µV above its floor at release with a memory of 9.7 ps, so rows reset_residual and memory fail | `signoff sim ... noise` and `... transfer`, extracted |
| jitter | 9 | Attempt 8 with the MIM at 7.5 µm square | 14.93 ps at ss_hot, so the row is met there, but the reset at ss_cold is shorter still than in attempt 8. Not adopted | `signoff sim ... noise`, extracted |
| jitter | 10 | Tail bias decoupling raised from 64 to 544 µm² (the tail's gate filters the bias chain's noise, and the reset's kick on it stays small), loads 7.5u/0.5u for the memory | 14.45 ps at ss_hot, met at every corner, but comp_delay reads 2.1998 ns at ss_cold against 2.2 ns. Not adopted | `signoff sim ... noise` and `signoff run signoff/pj_comp.toml`, extracted |
| jitter | 11 | Loads 5.25u/0.35u, decoupling 864 µm², C8 at 5 µm | 10.9 to 14.67 ps, met at every corner, comp_delay 1.85 ns at ss_cold | `signoff sim ... noise`, extracted |
| jitter | 12 | Attempt 11 with C8 at 6 µm (58 fF) for a longer decision | 10.66 to 14.28 ps, met at every corner, comp_delay 2.00 ns at ss_cold. Adopted | `signoff sim ... noise` and `signoff run signoff/pj_comp.toml`, extracted |
| memory | 1 | I_DC and reference cascodes at 0.5 µm instead of 1 µm, for a faster cascode node (trial on the extracted netlist) | 8.9 ps at ss_hot, worse, since the comparator's charge then dominates alone | transfer deck of `signoff sim` rerun by hand at ss_hot, extracted |
| memory | 2 | Load fingers 6 µm instead of 3 µm, so M1 stays saturated with RAMP at 0 V (trial) | 0.41 ps at ss_hot, but the jitter row rose from 15.8 to 16.5 ps. With 8× tail bias decoupling 1.86 ps and 14.50 ps | transfer and noise decks rerun by hand at ss_hot, extracted |
| memory | 3 | Loads 7.5u/0.5u, 544 µm² decoupling, drawn | 0.01 to 1.81 ps (ss_hot), met, but comp_delay 2.1998 ns at ss_cold | `signoff sim ... transfer`, extracted |
| memory | 4 | Loads 5.25u/0.35u, 864 µm² decoupling, drawn | 0.06 to 0.82 ps (ss_cold), met at every corner | `signoff sim ... transfer`, extracted |
| memory | 5 | Attempt 4 with C8 at 6 µm (jitter attempt 12), drawn | 0.22 to 0.65 ps (ss_hot), met at every corner, reset_time 1.66 ns at ss_cold. Adopted | `signoff sim ... transfer`, extracted |
| model_pattern_agreement | 1 | Ramp run with the core's latch, set by its comparator (failure 39), the routed STEER skew of 7 ps in both sequences | 0.79 ps at tt | `signoff sim ... model --corner tt`, extracted |
| model_pattern_agreement | 2 | Attempt 1, the pattern sequence without the routed skew, since the whole-circuit reference drives STEER from the bench's bridge and kit buffer | 0.42 (tt), 0.61 (ss_cold), 1.05 (ss_hot) and 0.82 ps (ff_hot) against 0.5 ps. At ss_hot the error grows by about 0.3 ps a one (the model's span 1.1 ps short), at ff_hot the single ones read 0.5 to 0.8 ps early | `signoff sim ... model`, extracted |
| model_pattern_agreement | 3 | Attempt 2 with each pattern's charge read at its own rise to 5 mV under the trip, in case the current after the last steered slot still differs from the table | 0.43, 0.60, 1.05 and 0.83 ps, no change, so the error is not in the last part of the ramp. Not adopted | attempt 2's records rerun through the model by hand |
| model_pattern_agreement | 4 | Comparator's tail diode current doubled, 28 settling periods and a decision run of 16 periods, none of them aimed at this row | 0.77 ps (ss_cold) and 0.31 ps (ss_hot) against 0.5 ps; tt and ff_hot not run | `signoff sim ... model`, extracted |
| steer_run_charge | 1 | First drawn steered cell, its driver's output wires 0.19 µm from their gate wires | -0.021 fC at tt (RAMP at 0.30 V) against 0.015 fC | `signoff sim signoff/pj_steer.toml steer`, extracted |
| steer_run_charge | 2 | Driver outputs moved 0.5 µm from the gate wires, STEER through a kit sg13g2_buf_2 | 0.0089 (tt) to 0.0151 fC (ss_cold), where the buffer widens the 2.5 ns pulse by 7.4 ps | `signoff run signoff/pj_steer.toml`, extracted |
| steer_run_charge | 3 | Same cell, STEER straight from a 50 Ω source, since the logic's pulse-width error has its own item (steer_skew_row) | 0.0101 (ss_cold) to 0.0159 fC (ss_hot), 0.0151 fC at tt. gate_dump lags gate_ramp by 26 to 38 ps in the cell's own driver. Lengthening the gate_ramp inverter to line up the edges gave 0.036 to 0.039 fC in a trial | `signoff run signoff/pj_steer.toml`, extracted |
| set_to_clr_margin | 1 | Comparator as landed (64 µA tail, 1.5x copies, 58 fF on `amp`), IREF at 9.5 µA | 0.66 ns at ss_cold (transfer bench, reset_time) and 0.76 ns (power-up bench) against 1.0 ns | `signoff sim ... transfer --at iref=9.5u` and `... powerup`, extracted |
| set_to_clr_margin | 2 | Schematic trials: tail 96 µA with 1.5x copies; PMOS copies degenerated by 2 kΩ; C8 at 5 or 4 µm; a three-inverter output; degenerated NMOS loads; a five-transistor OTA; current sinks beside the loads | each either failed the jitter row at ss_hot (15.2 to 18.9 ps), did not trip, or gained less than 0.2 ns at ss_cold. Not adopted | block bench and noise bench, schematic with estimated wiring |
| set_to_clr_margin | 3 | Tail 96 µA, copies 1:1, NMOS-heavy inverter (M9 4u), no MIM on `amp`, drawn | 1.41 ns at ss_cold with IREF at 9.5 µA (transfer), 1.46 ns (power-up bench), met at every corner; jitter 9.45 to 14.45 ps. Adopted | `signoff sim ... transfer --at iref=9.5u`, `... powerup`, `... noise`, extracted |
| powerup_edges | 1 | Mirror with the raised IREF pin, comparator as landed, IREF at 9.5 µA from a cascoded NMOS sink, RST_N released at 120 ns | 1 (tt), 4 (ss_cold), 3 (ss_hot), 0 (ff_hot) missing edges from the 10th period after the release, against 0 | `signoff sim ... powerup`, extracted |
| powerup_edges | 2 | Attempt 1 with the comparator of set_to_clr_margin attempt 3 | 1, 4, 3 and 0 missing edges, no change, since the start of the bias and not the decision sets the first edge | `signoff sim ... powerup`, extracted |
| powerup_edges | 3 | Start-up latch in pj_mirror: held at power-up, it pulls VBP (MS1) and the cascode chain (MS3) down, so the comparator's tail bias follows through its own copy of VBP, and lets go once the copy of VBP carries about 1.6 times its current (73 kΩ against MS2, a quarter of M8), then latches off with no static current | 0 missing edges at every corner from the 10th period after release, so the row is met; the first edges come in periods 1 to 4 with I_DC above its settled value, approaching from above. Set to CLR 3.08 (tt), 1.46 (ss_cold), 1.68 (ss_hot) and 4.35 ns (ff_hot), start-up gate 71 to 84 µV once released. Adopted | `signoff sim ... powerup`, extracted |
| powerup_edges | 4 | Comparator's tail diode current doubled (MB3B, MB4B), so tbias starts with twice the pull-down, run without the start-up latch of attempt 3 | 0 (tt), 1 (ss_cold), 2 (ss_hot), 0 (ff_hot) missing edges | `signoff sim ... powerup`, extracted |
| powerup_edges | 5 | Attempts 3 and 4 together, with the mirror's chain at 20 µA (as built) | 0 missing edges at every corner, set to CLR 3.10 (tt), 1.52 (ss_cold), 1.72 (ss_hot) and 4.35 ns (ff_hot), residual 1.3 to 16.7 µV, start-up gate 86 to 138 µV once released | `signoff sim ... powerup`, extracted |

Trials of attempt 3 at ss_hot, each on the whole circuit with the noise bench as it was
then (static estimate only), are given in the table below (comparator term, then total).

| Trial | Comparator | Total |
|---|---|---|
| pair 32u/0.5u | 16.3 ps | 18.0 ps |
| pair 48u/0.35u | 14.0 ps | 16.0 ps |
| pair 64u/0.25u | 12.9 ps | 15.0 ps |
| same, tail at 64 µA with 3x copies | 18.7 ps | 20.2 ps |
| same, PMOS mirror at L = 1 µm | 15.8 ps | 17.6 ps |
| tail at 64 µA, diodes 12u, copies 1.5x | 12.7 ps | 14.9 ps |
| same, 40 fF on `amp` | 10.4 ps | 12.9 ps |
| same, MIM trimmed (final) | 10.3 ps | 12.8 ps |

The comparator, inverter and latch take 1.54 ns at tt and 1.93 ns at ss_cold against
the plan's 1.0 ns, and the last comparator is slowed on purpose by its 40 fF to narrow
its noise band. In the first cut a clamp on the high-impedance node, a
current-conveyor output and a hysteresis load were tried on the block bench and were
slower or gave large offsets that moved with the corner, and tripling the tail current
gained about 15%. In the second, a tail of 48 or 64 µm cut the delay at ss_cold to 1.39
or 1.20 ns but moved the crossing 0.13 to 0.21 ns later, and an early trip from unequal
copies (0.83 ns at ss_cold) left the noise bench's operating point at a rail.

The comparator term of the jitter row falls with a longer delay, since the bench
integrates its input noise up to 1/(2 t_d). With equal mirrors in the first-cut
comparator it was 13.5 ps at ss_hot, but the delay rose to 4.3 ns.

Trials of attempts 4 to 7 at ss_hot, each on the whole circuit with the window estimate as
first built, are given in the table below (window term, total, and the comparator's delay
from the noise bench at ss_cold). The last one, run through the transfer bench at ss_hot,
moved the memory to 2.9 ps, because the doubled tail kicks its bias harder at every reset.

| Trial | Window term | Total | Delay at ss_cold |
|---|---|---|---|
| attempt 4, as landed | 16.1 ps | 17.8 ps | 1.71 ns |
| copies at 1.0 instead of 1.5 | 15.7 ps | 17.5 ps | 2.02 ns |
| MIM on `amp` 80 fF alone | 13.2 ps | 15.3 ps | not run |
| tail, pair and loads doubled | 15.0 ps | 17.0 ps | not run |
| same, 61 fF MIM | 13.1 ps | 15.3 ps | 2.03 ns |
| same, PMOS mirror at L = 1 µm | 14.0 ps | 16.0 ps | 2.03 ns |
| tail, pair and loads doubled, 68 fF MIM | 12.7 ps | 15.0 ps | 2.10 ns |
| everything scaled by 1.5, 77 fF MIM | 12.9 ps | 15.1 ps | 1.91 ns |
| everything scaled by 2, 108 fF MIM | 11.6 ps | 14.0 ps | 2.02 ns |
| tail, pair and loads doubled, 80 fF MIM | 12.0 ps | 14.4 ps | 2.24 ns |
| tail and loads doubled, pair kept, 68 fF MIM | 13.1 ps | 15.2 ps | 2.07 ns |

A longer decision lowers the window term, since the noise charge grows with the square root
of the window while the slew at the threshold grows with the window itself. The delay at
ss_cold limits how far this can go, because the comparator must recover and RAMP settle
before the next release. Between 40 fF and 78 fF on `amp` the reset at ss_cold falls from
1.56 to 1.15 ns, and the memory rises from 1.6 to 9.7 ps, so the comparator keeps 40 fF and
the jitter row stays open.

## 3 Settling trials

From its operating point the transfer deck at ss_hot moves RAMP's crossing by 7.4 ps in the
first period and 1.6 ps in the second. Split by block, the I_DC leg's share falls by about a
third each period (cascode_bias through M4), then turns into a slow tail of the other sign that
peaks at 0.09 ps a period near the 14th period and falls by about 13% a period (VBP through M2).
The comparator's share, through its input charge on RAMP, starts at 0.72 ps and falls by about
18% a period (tbias). The steered cell's share is only the simulator's scatter. Holding tbias at
its operating point from an ideal source removes the comparator's share and cuts the memory from
1.55 to 1.37 ps. Holding cascode_bias removes both parts of the I_DC leg's share, cuts the memory
to 0.75 ps and the reset residual from 8.2 to 3.0 µV. The trials are listed in the table below,
each with its step (the change of the crossing between the last two settling periods, which the
benches hold within 0.05 ps), memory and jitter at ss_hot unless a corner is named.

| Trial | Design | Settling | Step | Memory | Jitter | Run |
|---|---|---|---|---|---|---|
| 1 | As landed | 40 | 0.0035 ps, 0.0014 to 0.0017 ps at the other corners | 1.55 ps | 14.44 ps | `signoff sim ... transfer` and `... noise`, extracted |
| 2 | As landed, read after fewer periods | 24 to 33 | up to 0.04 ps of the scatter of failure 51 on top of the drift, in the same periods at every corner, so a cut could pass or fail by chance | | | transfer deck rerun by hand with the bias nodes saved, four corners, extracted |
| 3 | As landed, rig of failure 51 | 28 | 0.026 ps, 0.020 ps (ss_cold), 0.015 ps (tt), 0.017 ps (ff_hot); 0.013 ps after 33 | 1.47 ps, 1.37 ps (ss_cold) | | transfer deck rerun by hand, four corners, extracted |
| 4 | Tail diode current doubled (four more fingers each of MB3 and MB4 in the extracted netlist), rig of failure 51 | 28 | 0.017 ps, 0.016 ps (ss_cold) | 1.52 ps, 1.34 ps (ss_cold) | 14.46 ps | transfer and noise decks rerun by hand, extracted |
| 5 | Tail diode current quadrupled (same way), old rig | 28 | 0.029 ps with the scatter; the comparator's share is gone after 10 periods and the I_DC leg's tail is left | 1.68 ps | 14.50 ps | transfer and noise decks rerun by hand, extracted |
| 6 | Mirror's replica chain at four times the current with a quarter of the resistance (schematic netlist), old rig | 28 | the comparator's share is left: 0.12 ps in the 15th period, 0.078 ps in the 20th, 0.022 ps in the 25th | 1.35 ps | 14.44 ps | transfer and noise decks rerun by hand, extracted |
| 7 | Trials 5 and 6 together, old rig | 28 | drift below 0.01 ps from the 13th period, plus the scatter | 1.39 ps | | transfer deck rerun by hand, extracted |
| 8 | Tail diode current doubled, drawn (MB3B, MB4B), rig of failures 51 and 53 | 28 | 0.0104 ps (tt), 0.0169 ps (ss_cold), 0.0169 ps (ss_hot), 0.0107 ps (ff_hot); mismatch bench 0.0148 to 0.0151 ps (ss_cold) and 0.0195 to 0.0204 ps (ss_hot) over three samples each, span 365.7 ps or more | 0.36, 1.26, 1.58 and 0.30 ps (tt, ss_cold, ss_hot, ff_hot) | 9.50 to 14.59 ps | `signoff sim ... transfer`, `... noise` and `... mc --samples 3`, extracted. Adopted |
| 9 | Trial 8 with the mirror's copy, replica and chain at 20 µA (M6, M9 20 units, M8, M10 four 8u/8u, R1 to R4, R7, R8 at a quarter) | 20 | steps of the crossing from the 17th period on within 0.017 ps at every corner (transfer run with 28 periods); with 20 periods 0.0015 ps (ss_cold) and 0.020 ps (ss_hot) | 1.16 (ss_cold) and 1.30 ps (ss_hot) | 14.57 ps at ss_hot | `signoff sim ... transfer`, `... noise`, extracted. Adopted |

## 4 Sign-off time

The last clean-clone CI took 34 min 40 s on 8 cores against 30 minutes. The whole circuit took
1923 s of it (1528 s of rows, 394 s of faults). Its runs keep the cores busy, and the four model
benches start only after the 60 mismatch samples, so the last of them ends the rows. The
estimates below share the 8 cores equally among the running simulations, start the runs in the
order and number (12) that signoff uses, and take each run's CPU time from single `signoff sim`
runs on this machine, scaled by the periods it simulates. One factor (1.07), fitted to the last
CI run, brings the estimate of that run to 2072 s against 2080 s. The attempts are listed in the
table below, each estimate including the earlier rows that are adopted.

| Attempt | Change | Estimate | Status |
|---|---|---|---|
| 1 | As landed | 34.5 min | the last CI run took 34.7 min |
| 2 | 28 settling periods instead of 40 | 29.2 min | adopted |
| 3 | Model bench's decision run of 16 periods instead of 31 | 28.4 min | adopted |
| 4 | Ramp corners' time points in the mismatch bench (failure 53, 9% more run time there) | 29.3 min | adopted, since without them the check passes by chance |
| 5 | Drawn blocks' sign-off during the flow and the tests | 28.6 min | adopted |
| 6 | KLU in place of Sparse 1.3 | no gain: the transfer deck at ss_hot took 237.6 s against 241.1 s | not adopted |
| 7 | Mismatch bench at 200 ps steps | 4% less run time there | not adopted |
| 8 | 16 to 80 runs at once in place of 12 | under 1% | not adopted |
| 9 | Model bench's transistor reference from its ramp run, with no whole-circuit run | 27.8 min | not adopted: the reference would be the block run that the model's parameters come from |
| 10 | dump_switch_short aimed at count_law_bow in the transfer bench, which it fails with 4.1 to 7.0 ps at tt, ss_cold and ss_hot | about 2 min less | not adopted: a circuit fault must move a figure of the model |
| 11 | Settling trial 9 (the mirror's replica chain) with 20 settling periods | 25.0 min | adopted |
| 12 | Attempts 2 to 5 and 11 together, as built | 23 min 52 s measured: `.ci/run` exit 0 in a clean clone of 1dc8f19, CI=true, empty HOME, 8 cores (poise_jitter 1425 s, pj_steer 1406 s beside it) | adopted |
