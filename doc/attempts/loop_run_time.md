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
