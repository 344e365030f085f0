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

## 2 Attempts at missed limits

No limit has three recorded attempts yet.
