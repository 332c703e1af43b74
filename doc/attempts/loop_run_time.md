# loop_run_time (the loop bench inside 1700 s a corner)

The architecture's budget (section 5) gives the loop bench 1700 s a corner: its own model stage for the N = 14
start 150 s, one pre-run 130 s, and about 80 REF cycles at 17 s (2 ps step). In the CI run of commit f2b7635 the
bench took 2272 to 2587 s a corner: the whole model bench's stage (587 to 930 s), two pre-runs, and 77 to 86 REF
cycles (1313 to 1465 s), sized for the worst of the three starts that the ÷2's kick allowed (-186, 100 and
386 ps). Sized to within 5 ps of lock from the planned 100 ps (design-review finding Y2), the run stays about as
long, so the time has to come from the stages around it and from the cost of a cycle.

## Attempt 1: own model stage, dividers in a known state, one pre-run
- change: the loop bench measures only what the model's N = 14 start needs: the bands the logic's search can
  count at VMID, the grid of the bands it can end on at the loop deck's step, the pump at the trim the table gives
  them (`pllmodel needs --ratio 14`), the detector's and dividers' delays, pushing, and the cold start
  (`pllmodel start --ratio 14`). The ÷2 starts from the start deck's operating point with its outputs held in one
  state, the TSPC divider in its reset state, so the loop run's FB comes where the pre-run's came, scaled by the
  ratio of the pre-run's ring frequency to N fref; the second pre-run is gone. The run lasts the model's settling
  to within 5 ps (`pllmodel step --lock-limit 5e-12`) plus 20 measured cycles plus one.
- result (tt 25 C, schematic, 2 ps, beside four other helpers' runs on 8 cores): first phase error 88.7 ps, the
  planned start; 81 REF cycles (the model within 5 ps after 60); `lock_pe_ps` 2.71, `count_err` 0, `sign_err` 0,
  `spur_dbc` -77.3, `power_mw` 1.790, `agree_pct` 2.82, `settle_cycles` 9. Times: model stage 469 s (bank levels
  100, bands of the search 37, pushing 16, detector and dividers 63, grids of bands 11 and 12 at 2 ps 99, of it
  58 for band 12 again at 1 ps after a too-small step, pump at trim 12 151), pre-run 234 s, loop run 1750 s
  (354 ns, 4.9 s a ns), run_s 2460.
- analysis: the model stage costs three times its 150 s: the bank levels' 80 ns run and the pump's transfer run
  are fixed costs of the shared modules, near 100 and 150 s under this load (50 to 66 and 110 to 120 s in CI).
  The loop run's 354 ns hold 30 ns of HOLD before the first compared edge; in that part of this run the ring,
  at the corrected preset, read 3.50053, 3.49857, 3.49973 and 3.50012 GHz over 3-9, 9-15, 15-21 and 21-27 ns
  (`measure period`), so a pre-run much shorter than its 12 ns of settling would misread the preset by up to
  0.04%, about 1 mV. At CI's unit costs this bench would take about 370 + 130 + 1590 s, about 2100 s.

## Attempt 2: the loop deck's step at 3 ps
- change: the loop deck's largest step 3 ps instead of 2 ps (about 95 steps a ring period instead of 140), pre-run
  and loop run, on attempt 1's model stage (same parameter file, so the model's start and step are the same).
  In one earlier trial 4 and 6 ps stopped the deck at its start (timestep too small at node ref, 2.2 ns) with
  the ÷2 started from a kick.
- result (tt 25 C, against attempt 1's run): first phase error 88.74 ps (88.68), `lock_pe_ps` 2.55 (2.71),
  `agree_pct` 3.29 (2.82), `sign_err` 0, `spur_dbc` -77.4 (-77.3), `settle_cycles` 9 (9). The pre-run read the
  ring at the model's preset 0.033% slower (3.504257 against 3.505424 GHz), so the correction was -2.96 mV
  (-3.78) and the transistor loop locked at 0.35371 V (0.35290), each at its own step's preset. No stop on a
  too-small step in either run. Pre-run 140 s (234), loop run 1428 s (1750) for the same 354 ns beside a similar
  load: 18% less. Kept: the loop deck's step is 3 ps, and the start band's grid is measured at it.
- analysis: the saving is smaller than the ratio of the steps (1.5); where the rest goes (steps shortened by
  ngspice's own control, iterations a step) was not traced. At CI's unit costs the bench would now take about
  370 + 110 + 1300 s, about 1780 s, still over 1700 s; the model stage's fixed parts (bank levels and pump
  transfer, about 170 s in CI) and the 30 ns of HOLD before the first compared edge (about 110 s of the loop
  run) are what is left to cut. Not met; loop_run_time stays on the pending list with these figures.

## Attempt 3: one pump trim where one band is enough
- change: at ss 125 C the search could end on band 3 or 4, whose table trims differ (13, 14); the model stage
  measured both grids and the pump at both trims (331 s), though the model's start ended in band 4, the band that
  reaches the target at VMID. The grid and the pump now come first for that band alone; another band the search
  may end on gets its grid (and the pump at its trim) only where the model's start fails on the missing grid.
- result: checked on the stage's decisions with the simulations replaced by stand-ins (both orders of the start's
  band); not yet run on ngspice. At ss 125 C it would have saved one pump trim (about 165 s).

## Where it stands
Whole bench at 3 ps, ss 125 C (beside three other runs): model stage 554 s (331 s of it the pump at two trims),
pre-run 112 s, loop run 1149 s for 83 cycles and 362 ns (3.2 s a ns), run_s 1819; with attempt 3 about 1650 s.
At tt 25 C the 2 ps run took 2460 s under a heavier load; the 3 ps loop stage on its model stage 1574 s. The
1700 s holds at ss only with attempt 3 and a load like this run's, not at CI's unit costs at tt (about 1780 s);
the next cuts are the 30 ns of HOLD before the first compared edge and the model stage's fixed parts.

## In CI
The CI rehearsal of commit 23f51ab (attempts 1 to 3, on 8 cores beside the other benches) took 1614 s at tt 25 C
(model stage 330 s, loop run 1136 s for 81 cycles) and 1533 s at ss 125 C (283 s, 1104 s for 82 cycles), inside
the 1700 s. Its ff -40 C bench stopped in the model stage (failure notes). With that mended, the bench at ff -40 C
(one run outside CI) found the 3 ps pre-run stopped on a too-small step at 1.6 ns (node vctrl), so the pre-run
and the loop run take the 2 ps step there: model stage 344 s, loop run 1341 s for 74 cycles, run_s 1854 against
1700. The row loop_run_time stays on the pending list with these times; the next cut at ff is a start that the
3 ps step survives.

## Attempt 4: why 3 ps stops at ff -40 C, and a shorter HOLD
- (a) the stop, traced on the before run's own pre-run deck (ff -40 C, schematic, commit 5bd7072, copied from
  run `loop_ffbefore` and run alone to its stop): every step up to the stop is 3 ps long, then the step falls
  to 3.75e-24 s without a converged point. It stopped at 1.648 ns ("trouble with node ref" in this run; vctrl in
  the record's), at a falling edge of the output converter's complementary output clkoutb, which overshoots to
  0.765 V (VDD 0.735 V) and falls to 0.294 V in one step. That converter was not in the start's operating point;
  its enable flop started at 0 V and enabled it at 1.27 ns. Mending the start there (the converter's nodes from
  the start deck's operating point, enabled from 0 ns) moved the stop to 1.015 ns, again a clkoutb falling edge
  after a 0.766 V overshoot. With 2 fF on clkoutb in the deck it stopped at 2.656 ns (node vctrl) at the same
  kind of edge on the ÷2 converter's ckb (0.769 V to 0.215 V); with 1 fF on each of the two, the whole 36 ns
  pre-run ran at 3 ps (125 s). The same c2c cell alone (schematic cell netlist, ff -40 C, ideal differential
  sines of 95 mV at 3.5 GHz around 0.61 V, its bias at the loop's 0.414 V, 10 fF on OUT, OUTB with only its
  0.15 fF wire load, started from its operating point) stops at 3, 2.8 and 2.5 ps at the first or second OUTB
  falling edges after the sines begin (delays 0, 0.2, 0.5, 1, 2 and 5 ns), and runs 60 ns at 2.2 and 2 ps, at
  tt 25 C at 3 ps, and at 3 ps with 1, 2, 5 or 10 fF on OUTB (four delays each). So the stop is the cell's
  unloaded OUTB (8 and 6 fins into about its own drain capacitance) at the fast corner, not the start, the
  filter's switch, a breakpoint or the kick, and no start keeps the loop run's thousand converter edges off it.
  Not mended here: a load on OUTB is a change to the product cell `spice/c2c.sp`, for the lead. Trial, not
  taken: the whole bench at ff -40 C with 1 fF on xpll.clkoutb and xpll.ckb in the loop deck (scratch copy, on
  change (b)), run `loop_ffload`.
- (b) change: FB's first compared edge after 16 ns instead of 30 ns (HOLD released about 2 ns before it), the
  pre-run 24 ns instead of 36 ns, the ring still read after 12 ns (about 42 periods instead of 84). After the
  clamp lets VCTRL go at 4 ns it dips about 0.6 mV and returns to the C1 node with about 8 ns; in the ff -40 C
  pre-run at 2 ps (run `loop_ffhold`) it lies 0.06 mV below it at 16 ns and 0.02 mV at 24 ns, and the ring reads
  3.501272, 3.501363, 3.501402 and 3.501431 GHz over 12-15, 15-18, 18-21 and 21-24 ns.
- (c) not tried: the bank levels' run is now 24 ns (22 s in run `loop_ffbefore`) and the pump transfer at one
  trim 28 s, both in the model stage's code, which another helper owns; little is left there.
- runs (signoff sim, ff -40 C, schematic, one run each, two at a time beside the other helpers' runs):
  `loop_ffbefore` main's head 5bd7072; `loop_ffhold` change (b) (commit b1c4da7); `loop_ffload` change (b)
  with the trial loads.

| figure | before (2 ps) | (b), 2 ps | (b) + 1 fF on clkoutb and ckb, 3 ps |
|---|---|---|---|
| lock_pe_ps | 1.92 | 1.96 | 2.87 |
| agree_pct | 2.60 | 2.52 | 2.25 |
| sign_err (judged above / below) | 0 (12 / 38) | 0 (12 / 38) | 0 (12 / 42) |
| gain_ratio (fit rms ps) | 1.026 (1.63) | 1.028 (1.54) | 1.017 (1.07) |
| static_offset_ps | +0.62 | +0.61 | +0.58 |
| settle_cycles; first phase error (ps) | 9; 89.62 | 9; 89.51 | 9; 89.60 |
| VCTRL in lock (V); preset correction (mV) | 0.363389; -0.828 | 0.363389; -0.804 | 0.364077; -0.051 |
| spur_dbc, power_mw | -78.2, 2.097 | -78.1, 2.097 | -75.8, 2.100 |
| REF cycles, simulated ns | 73, 321.7 | 73, 309.7 | 73, 309.7 |
| model stage / pre-run / loop run / run_s (s) | 235 / 7 + 161 / 1685 / 2098 | 264 / 10 + 107 / 1565 / 1952 | 266 / 92 / 1043 / 1407 |

- (b) at the other corners (commit b1c4da7, runs `loop_tthold`, `loop_sshold`, 3 ps, two at a time beside the
  other helpers' runs; no run of main's head beside them, so the comparison is with the records' older runs):
  tt 25 C lock_pe_ps 2.36, agree_pct 4.60, sign_err 0 (15 / 39), gain_ratio 0.963 (rms 2.25 ps),
  static_offset_ps -0.45, settle_cycles 10, first error 89.95 ps, 80 cycles; model stage 244 s, pre-run 62 s,
  loop run 1053 s, run_s 1363. ss 125 C lock_pe_ps 4.56, agree_pct 4.82, sign_err 0 (12 / 42), gain_ratio 1.055
  (rms 1.88 ps), static_offset_ps -2.49, settle_cycles 9, first error 89.74 ps, 80 cycles; 189 / 70 / 1025 s,
  run_s 1289. Every row is met at both. But their pre-runs show the ring still moving after 16 ns: at tt VCTRL
  rises about 0.9 mV after the release and is 0.16 mV above the C1 node at 16 ns (0.06 mV at 24 ns), the ring
  3.500148, 3.499959 and 3.499848 GHz over 12-15, 15-18 and 21-24 ns; at ss 125 C 3.498837, 3.499555 and
  3.500036 GHz (0.034% over those windows with VCTRL within 0.04 mV of the C1 node, so the ring itself still
  settles). Against the older records at tt (agree_pct 2.68 to 3.29, settle_cycles 9, gain_ratio 1.060) the tt
  run is off by more than the ff pair differ.
- analysis: at ff -40 C (b) leaves every judged figure where it was (lock_pe_ps +0.04 ps, agree_pct -0.08
  points, the same lock voltage, sign counts and settling, the first error 0.11 ps smaller) and cuts 12 ns from
  each run: the pre-run by 54 s, the loop run by 120 s (12 ns at about 5 s a ns, the rest the load). At CI's unit
  costs at ff -40 C (4.2 s a ns in the loop run, 130 s a pre-run) that is about 50 + 45 s: about 1760 s against
  1700, still over. At tt and ss the ring has not settled by 16 ns, which the brief's condition for (b) needs,
  and the tt figures moved; a pair of runs of main's head and (b) at tt and ss beside the same load would
  settle it (not run: no time left). With the converters' complementary outputs loaded, ff -40 C runs at 3 ps
  like the other corners, the loop run takes 0.67 of the 2 ps run's time (3.4 against 5.1 s a ns) and the bench
  would take about 1300 s in CI; its figures stay inside their limits, lock_pe_ps 2.87 and the spur 2.3 dB
  higher at 3 ps, and the 3 ps ring reads 0.037% slower at the preset, so the loop locks 0.7 mV higher (as at
  tt, attempt 2). The two loads add 0.003 mW.
- taken: neither. (b) is reverted (START 30 ns, pre-run 36 ns again) until the tt and ss pairs show the ring
  settled; the loads are a product cell's change, proposed to the lead with run `loop_ffload`. Kept: the
  fallback's cause in the bench's comment and notes.
- then taken (commit 67e820f): the loads, 1 fF on each converter's complementary output (ckb, clkoutb), at the
  top level (`spice/pll.sp`) rather than in the cell, so the block benches of the converter stay as they were;
  the 2 ps fallback stays for a pre-run that still stops. Its figures at the three corners are those of the CI
  run named in the pending list.
