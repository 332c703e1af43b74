# vco_run_time (the oscillator bench's run time)

The architecture's budget (section 5) gives the oscillator bench 400 s a point, by "one staircase a band of
settled holds". In the last clean-clone CI run it took 665 to 868 s a point (ss -40 C 868 s: bank levels 20 s,
every band's three rows 353 s, grids of the picked bands 108 s, pushing points 153 s, drift search 175 s).

## Analysis
All runs below: oscillator bench or its decks, schematic, one thread a run, on this machine beside other
workers' runs. The baseline (`signoff sim ... vco --corner ss --at temp=-40 --schematic`, worktree commit
ff3129b) took 541 s here against CI's 868 s (a ratio of 0.62) and printed CI's figures to the digits CI gave: bank
13 s, end bands 6 s, three-row table 221 s, grids 68 s, pushing 107 s (24 points), drift 126 s (about 27 points
in seven batches).

- What a point costs (ngspice's `rusage`, ss -40 C, band 8): a settled point at VMID, 4.72 s, of which the
  operating point 1.74 s (2313 Newton iterations: direct Newton fails after its 100, then dynamic gmin stepping)
  and the transient 2.98 s (1244 points, 3.9 iterations a point, no rejected point). A three-row staircase band:
  6.6 s, of which the operating point 1.85 s (2263 iterations) and the transient 4.75 s (2215 points). In both
  the step is the maximum step (time points = stop / step, nothing rejected): the time step is set by the max
  step (a period/80, at most 4 ps), not by the truncation error, and a coarser one moves every frequency (a
  period/50 reads 0.15% low), so it stays. The device load is 93% of the analysis time. About 90 operating
  points a run (32 bands, grids, 24 pushing and about 27 drift points) are about 150 s of the 541.
- One solved operating point: every node of band 0 at VMID (`op`, `print all`; 79 nodes beside the ring, tails,
  bank nodes and divider outputs that the deck hints or starts itself) as a second `.nodeset`. Newton then
  converges directly in 10 to 25 iterations (band 8 at 0.665 V; band 20 at 0.5 V, 0.735 V). Two methods at
  eight settled points of ss -40 C (bands 2, 7, 13, 20, 31; VDD 0.655 to 0.735 V; VCTRL 0.15 to 0.5 V): with
  and without the solved nodes, 0.000 to 1.30 ppm apart at seven; at the eighth (band 20, 0.15 V, 0.735 V) the
  plain deck's operating point failed (gmin, true gmin and source stepping) and its rerun with the ring held read
  33.7 ppm above the solved start. The 24 pushing points of ff -40 C (run of commit 9597312) read 0.00 to
  0.75 ppm apart by the two starts.
- The three-row table (bands 4, 12 and 24 at 0.20 V, VMID, VDD - 0.20 V; staircases against separately
  settled points, and against 5 ns holds as the second method):

  | corner | rows | lead, 1 ns (before) | no lead, 1 ns | no lead, 0.5 ns | lead, 5 ns |
  |---|---|---|---|---|---|
  | ss -40 C | 0.20 V | -0.011 to +0.045% | -0.075 to -0.137% | -0.075 to -0.137% | -0.006 to +0.020% |
  | ss -40 C | VMID | -0.044 to -0.071% | -0.005 to -0.046% | -0.040 to -0.067% | -0.011 to +0.015% |
  | ss -40 C | VDD - 0.20 V | -0.044 to -0.101% | -0.044 to -0.113% | -0.118 to -0.205% | -0.006 to -0.013% |
  | tt 125 C | 0.20 V | +0.069 to +0.081% | -0.051 to -0.079% | -0.051 to -0.079% | +0.053 to +0.115% |
  | tt 125 C | VMID | +0.005 to +0.053% | +0.032 to +0.053% | -0.078 to +0.001% | +0.039 to +0.111% |
  | tt 125 C | VDD - 0.20 V | -0.007 to -0.026% | -0.019 to +0.011% | -0.092 to -0.101% | +0.045 to +0.122% |

  Without the lead step the first row is read 1.5 ns after the start (as a one-row group: 0.05 to 0.14% low)
  and the VMID row, which orders and picks the bands, lies as close to the settled points as before or closer;
  0.5 ns holds double the top row's error or more. Time of the three bands at ss -40 C: 20.1 s (lead, 1 ns), 18.9 s
  (no lead),
  18.0 s (0.5 ns), the operating point being a quarter of it. So: no lead, 1 ns holds.
- Pushing on a staircase (ss -40 C, band 12 at VMID; VDD and VCTRL stepped together by 5 mV from -10 to +10 mV,
  6 ns holds, 2-period windows every 0.25 ns): after each step the frequency jumps by +0.1% and settles over
  3 to 5 ns, VBN over about 3 ns and the tail node over about 5 ns, and the floating bank node (bit 0) climbs
  from 41 to 73 mV over the 26 ns without settling. The 2-period readings scatter by 1e-5 (30 to 50 kHz) where
  a 5 mV step moves the settled points by 3 to 16 kHz (3.015111, .015108, .015097, .015083, .015067 GHz). The
  bias block and the bank do not settle fast after a VDD step, so pushing and drift stay separately settled points.
- A settled point's stop time: SETTLE_S + 10.5 periods of the guess, and the pushing guess is about 0.65 of the
  frequency (4 ps steps; runs of 5.5 to 7.0 ns at ss -40 C where SETTLE_S and 10.5 periods of the frequency are
  4.1 to 5.0 ns). The lock voltage puts every pushing point near its target, so 0.9 of the target sizes the stop
  while the step stays the guess's; a shorter run at the same step reads the same value to the last digit
  (band 12 at VMID, ss -40 C: 3015097346.187 Hz both).

## Attempt 1: one solved operating point for every run, the three-row table without its lead step, pushing runs sized from the target
- change (worktree commits 9597312 and 6fad016): `oscillator.solved_nodes()` and `Staircase(..., solve=True)`:
  one `op` of band 0 at VMID after the bank levels, its nodes a `.nodeset` in every staircase and settled deck
  of the bench; `Staircase.measure(..., lead=False)` for the three-row table (1 ns holds as before);
  `measure_points(..., stop_guesses=)` with 0.9 of the target for the pushing points, and a point whose stop guess
  ends its run early runs again with the guess's stop before any other rerun (6fad016, after the runs below; a
  planted too-high stop guess read the same value on that rerun). Every new parameter is optional and off by
  default: `benches/loop.py` gets what it got (the settled, held, fine and probe decks and a staircase with its
  two reruns, written with the defaults, compared equal to commit ff3129b's text).
- result (oscillator bench, schematic, `signoff sim signoff/pll.toml vco --corner C --at temp=T --schematic -j 1`,
  worktree commit 9597312, one run a point, up to three at a time beside other workers' runs), against
  baselines of commit ff3129b at the same points on this machine:

  | point | run_s | bank, op, ends | table | grids | pushing | drift |
  |---|---|---|---|---|---|---|
  | ss -40 C, before (ff3129b) | 541 | 13, -, 6 | 221 | 68 | 107 | 126 |
  | ss -40 C | 321 | 12, 1, 3 | 119 | 56 | 56 | 74 |
  | ff -40 C, before (ff3129b) | 457 | 15, -, 6 | 177 | 87 | 95 | 78 |
  | ff -40 C | 335 | 14, 0, 3 | 120 | 76 | 59 | 64 |
  | tt 125 C, before (ff3129b) | 530 | 10, -, 4 | 175 | 119 | 106 | 117 |
  | tt 125 C | 395 | 12, 0, 3 | 117 | 103 | 65 | 95 |

  | point | fmin GHz | fmax GHz | overlap % | drift margin mV | pushing MHz/V | alternation % |
  |---|---|---|---|---|---|---|
  | ss -40 C, before | 1.97725 | 4.60895 | 70.6197 | 36.9082 | 40.9232 (band 2, -) | 2.62771 |
  | ss -40 C | 1.97729 | 4.60859 | 71.0212 | 36.9137 | 11.1967 (band 2, +) | 2.64500 |
  | ff -40 C, before (ff3129b) | 2.8292 | 6.82787 | 90.3094 | 43.3679 | 4.48274 (band 16, -) | 1.63947 |
  | ff -40 C | 2.8292 | 6.82804 | 90.4624 | 43.3686 | 3.60245 (band 31, +) | 1.63947 |
  | tt 125 C, before (ff3129b) | 2.21818 | 5.05991 | 80.0823 | 42.1913 | 57.3563 (band 5, -) | 1.63612 |
  | tt 125 C | 2.21507 | 5.06151 | 80.452 | 42.1913 | 57.3563 (band 5, -) | 1.63612 |

  Every limit is met at the three points. fmin, fmax and overlap move by the table's rows (no lead step: band 7
  at ss -40 C read -0.13% at 0.20 V, +0.04% at VMID); the picked bands' grids read within 1.5 ppm (band 12) and
  21 ppm (band 2) of the baseline's, which moves alternation by 0.02 points and drift margin by 0.005 mV. Pushing
  at ss -40 C moved from -40.9 to +11.2 MHz/V in band 2: in the baseline the point at 0.655 V failed its
  operating point and was rerun with the ring held, which read 4.000660 GHz, about 1.3 MHz above the line of
  its neighbours (3.999424, 3.999482, 3.999534, 3.999582 GHz at 0.660 to 0.675 V; curvature 1502 MHz/V^2).
  With the solved nodes every point converges directly and the line is smooth (3.999298 to 3.999522 GHz,
  curvature 2.6 MHz/V^2). The baseline's four directly converged points give 10.5 MHz/V, the new ones over the
  same supplies 10.7 MHz/V: the two methods agree, and the CI figure 40.9 MHz/V was the held-ring rerun's offset
  (0.03%, as at band 20 above), not the ring's pushing. The same at ff -40 C (baseline of commit ff3129b run
  here): band 16's point at 0.740 V was rerun with the ring held and read 4.001112 GHz, 0.19 MHz below its
  neighbours (4.001314, 4.001304, 4.001300, 4.001298 GHz at 0.725, 0.730, 0.735, 0.745 V), which made
  -4.48 MHz/V; those four give -0.8 MHz/V, and the new run, every point converged directly, -0.68 MHz/V (its
  lock voltage 0.37 mV higher, from the table's rows); the worst band is now band 31, +3.60 against +3.69 MHz/V.
  At tt 125 C (baseline run here, no held-ring rerun) the picked bands' pushing, drift margin and alternation
  read as before to the last digit (bands 5, 10 -57.356, -57.298 MHz/V; band 17 -48.375 against -48.398);
  bands 11 and 18, lock bands whose lock voltage comes from the three-row table, read -55.763 and -47.024
  against -54.987 and -47.962 MHz/V, their lock voltages 0.40 and 0.51 mV lower (the VMID rows +0.014% and
  +0.020% without the lead step). The new run's 30 pushing points run again without the solved nodes read
  0.00 to 0.37 ppm apart and the same slopes within 0.05 MHz/V, so those two moves come with the lock voltage,
  not the start.
  At tt 125 C band 10's grid stopped on a too-small step and ran again at 1.8 ps (42 s); the same deck without
  the solved nodes stops at the same place (34.6 ns, node vb4#branch), and the baseline did the same (45 s).
- run time: 321 to 395 s a point here, 41% less at ss -40 C, 27% at ff -40 C and 26% at tt 125 C than the
  baselines here; at the baselines' ratios to CI (0.62, 0.60, 0.63) that is about 520, 560 and 620 s, against
  the plan's 400 s. Not met on CI's measure.
- taken: yes (every limit met at three points; the figures move by what the change explains; the held-ring
  reruns that made the ss -40 C and ff -40 C pushing are gone there).
- next: the table's time is now the transient (3.7 s a band): its windows are 3.2 periods of a guess at about
  0.77 of the frequency (4.2 real periods for a 3-period read); sizing them from the end bands' interpolation
  would save about 15%. The drift search's points could take stop guesses as the pushing points do (the
  drift-next guesses are 0.75 to 0.9 of f(VMID)). The grid's 2 ns holds (a 25 mV step within 0.008% after
  1.5 ns) are differentiated rows and were left alone. These together are near 40 s at ss -40 C here, not the
  75 s still missing (about 120 s on CI's measure); the cut of the slowest node in the circuit (the plan's
  second route) stays the larger one.

## Attempt 2: read windows and stop times sized from the frequencies known before each run
- change (worktree commit 41f1301; its runs below from that tree before one docstring edit): the end bands are
  read on the table's three rows as the table reads them (no lead step, 1 ns holds, guesses 2.5 and 1.3 GHz); each
  band's three windows are 3.2 periods of 0.97 of that row's frequency interpolated between the end bands (the
  period linear in the band), the grid's windows 3.2 periods of 0.97 of the band's three table rows interpolated
  linearly, and the drift points' stop times come from 0.93 of the band's table rows at VCTRL moved by the point's
  supply step (VDD - VCTRL held). The time step stays the guess's. `Staircase.measure(..., windows=)` is optional:
  a row's window is never shorter than the guess's, and a band whose read fails with the sized windows runs again
  with the guess's (same step) before any other rerun. With the defaults every deck (settled, held, fine, probe, a
  staircase and its two reruns) compared equal to commit 5bd7072's text.
- sizing checks, on the baseline runs below: the end bands' interpolation lies -0.71 to +0.12% from the table's
  rows at ss -40 C; the drift estimate -0.12 to +0.63% (ss -40 C), -0.31 to +0.73% (ff -40 C), -0.54 to +0.41% (tt
  125 C) from the drift points; the pushing points read 0.9979 to 1.0008 of their target.
- result (oscillator bench, schematic, `signoff sim signoff/pll.toml vco --corner C --at temp=T --schematic -j 1`,
  one run a point, each beside a baseline of commit 5bd7072 started within six minutes of it, two of mine at a
  time beside other workers' runs). The machine ran about half as fast as for attempt 1 (the baseline 626 s at ss
  -40 C where attempt 1's run of the same code took 321 s) and the baselines printed attempt 1's figures to the
  last digit at all three points. Stage times in s (wall time, which varies by about 10% with the load: the same
  pushing deck took 99 and 117 s at ss -40 C), and ngspice's data rows (time points, which the load does not
  change) of the table and the grids:

  | point | run_s | bank, op, ends | table | grids | pushing | drift | rows: table, grids |
  |---|---|---|---|---|---|---|---|
  | ss -40 C, before (5bd7072) | 626 | 23, 1, 6 | 217 | 119 | 117 | 143 | 65282, 28726 |
  | ss -40 C | 591 | 27, 2, 14 | 212 | 101 | 99 | 135 | 57527, 26409 |
  | ff -40 C, before (5bd7072) | 631 | 27, 1, 6 | 229 | 136 | 109 | 123 | 58299, 38260 |
  | ff -40 C | 596 | 24, 1, 13 | 190 | 149 | 117 | 103 | 52700, 35280 |
  | tt 125 C, before (5bd7072) | 801 | 20, 1, 6 | 238 | 137 + 78 | 130 | 192 | 61865, 31186 + 25355 |
  | tt 125 C | 724 | 27, 1, 21 | 214 | 111 + 41 | 138 | 170 | 54975, 28153 + 10625 |

  | point | fmin GHz | fmax GHz | overlap % | drift margin mV | pushing MHz/V | alternation % |
  |---|---|---|---|---|---|---|
  | ss -40 C, before (5bd7072) | 1.97729 | 4.60859 | 71.0212 | 36.9137 | 11.1967 (band 2, +) | 2.64500 |
  | ss -40 C | 1.97729 | 4.60797 | 71.0512 | 36.9137 | 11.1579 (band 2, +) | 2.88129 |
  | ff -40 C, before (5bd7072) | 2.8292 | 6.82804 | 90.4624 | 43.3686 | 3.60245 (band 31, +) | 1.63947 |
  | ff -40 C | 2.82929 | 6.82771 | 90.4815 | 43.3686 | 3.62493 (band 31, +) | 1.70423 |
  | tt 125 C, before (5bd7072) | 2.21507 | 5.06151 | 80.452 | 42.1913 | 57.3563 (band 5, -) | 1.63612 |
  | tt 125 C | 2.21507 | 5.06068 | 80.483 | 42.1913 | 57.3563 (band 5, -) | 1.99030 |

  Every limit is met at the three points. The rows move although each is read at the same time after its step: the
  shorter windows bring every step earlier in the ring's cycle, and a row read 1 ns (table) or 2 ns (grid) after
  its step still carries a residual of the step that depends on that phase. The table's VMID and top rows moved by
  -333 to +211 ppm at ss -40 C, -476 to +343 ppm at ff -40 C and -254 to +272 ppm at tt 125 C, inside their
  distance from settled points (-0.14 to +0.05%, analysis above); the grids' rows by -130 to +133 ppm at the three
  points (bands read at the bench's step in both runs), inside the staircase check's 0.02%. The 0.20 V rows, read
  1.5 ns after the start as before, read the same to the last digit except where the step changed: the guesses
  come from the end bands' VMID row, now read after a 1 ns hold instead of 1.5 ns after the start, and the step (a
  period/80 of the guess, written to three digits) changed in a few fast bands (band 0 at ss -40 C -4 ppm; bands
  1, 9, 10, 11 at ff -40 C -76 to +18 ppm; bands 1 and 4 at tt 125 C +21 and -21 ppm). So fmax moves by -0.005 to
  -0.016%, overlap by +0.02 to +0.03 points, reach_steps and kvco_ratio_max by up to 0.9%, kvco_spread_pct by
  -0.36 to +0.16 points, alternation by +0.06 (ff) and +0.24 points (ss). The lock voltages of the lock bands
  moved by 0.05 to 0.12 mV at ss -40 C and the pushing slopes by 0.03 to 0.34 MHz/V (band 7 3.92 to 4.25, band 13
  1.30 to 1.06), the size of the settled points' ppm scatter on +-10 mV (attempt 1); the worst band and its sign
  stay. Drift margin and power read the same to the last digit. At tt 125 C a grid transient stopped on a
  too-small step in both runs: in the baseline band 10's at 34.612 ns, which is t11, a corner of its VCTRL
  staircase (step 5e-24 s), and band 10 ran again at 1.8 ps, reading 640 to 800 ppm above its rows at the bench's
  4 ps step in attempt 2; in attempt 2 band 5's at 28.0285 ns (t10 + 50 ps, again a corner), and band 5 ran again
  with the guess's windows at 4 ps (41 s against 78 s). Band 10's rows at the same step as every other band move
  its pushing from -57.30 to -56.22 MHz/V and the tt alternation by +0.35 points; band 5, the worst, reads the
  same to the last digit. At ss -40 C band 2's grid stopped the same way at its run's end (33.3936 ns), after its
  last read: nothing ran again. These stops are a time point a rounding sliver before a breakpoint, set by the
  staircase's times, not by the circuit (failure notes).
- run time: run_s 5.7% less at ss -40 C and 5.6% at ff -40 C than the baselines beside them, 9.7% at tt 125 C (of
  it about 37 s from the cheaper rerun). The table's time points 9.6 to 11.9% fewer, the grids' 7.8 to 9.7%, the
  drift's last batch 8.6 to 8.9%, the end bands about 2900 more; the whole run's time points 4.2% (ff) and 5.4%
  (ss) fewer without the drift batches before the last, which each run writes over. At attempt 1's speed that is
  about 300 s at ss -40 C against the 250 s needed; not met.
- taken: yes (every limit met at three points; the figures move by the steps' phase within the rows' known
  accuracy, and at tt 125 C by band 10 read at the bench's step).
- next: the settled runs' stop (pushing and drift: 10.5 periods of 0.9 of the target or of 0.75 to 0.85 of
  f(VMID), where 9 real periods are read) and the staircase's breakpoint stops.

## Attempt 3: settled pushing and drift runs ended by their known frequency
- change (worktree commit 5b88b3a): `deck`, `measure_points` and `Staircase.settled` take an optional
  `stop_periods`, the run's length after the read's start in periods of the stop guess, used only with stop
  guesses (default MEASURE_PERIODS + 2.5 = 10.5 as before). The bench gives its pushing and drift points 9.5
  periods (the read's first crossing lies within one period of its start and its ninth within nine) of a stop
  guess at 0.98 of the target (pushing, was 0.9) or of the band's table rows (drift, was 0.93 in attempt 2); the
  step stays the guess's. A point whose run would end before its read runs again with the guess's stop, as in
  attempt 1: none did. With the defaults every deck compared equal to commit 5bd7072's text.
- sizing: the pushing points read 0.9979 to 1.0008 of their target and the drift estimate lies at most 0.73%
  above a drift point (attempt 2's runs and baselines), so each run lasts at least 9.6 real periods after the
  read's start.
- result (oscillator bench, schematic, `signoff sim ... --schematic -j 1`, commit 5b88b3a, one run a point, after
  attempt 2's runs at a lighter load: the same bank deck took 16 to 28 s): every printed figure at the three
  points reads as attempt 2's to the last digit, and the pushing and drift points' files are the same, so the
  figure table is attempt 2's (every limit met). At tt 125 C band 5's grid stopped at the same breakpoint and ran
  again with the guess's windows, as in attempt 2. Stage times in s and the time points of the pushing run and of
  the drift's last batch (the only one whose log each run keeps):

  | point | run_s | bank, op, ends | table | grids | pushing | drift | rows: pushing, last drift batch |
  |---|---|---|---|---|---|---|---|
  | ss -40 C, attempt 2 (41f1301) | 591 | 27, 2, 14 | 212 | 101 | 99 | 135 | 30372, 7369 |
  | ss -40 C | 538 | 25, 2, 20 | 205 | 81 | 104 | 100 | 26820, 6665 |
  | ff -40 C, attempt 2 (41f1301) | 596 | 24, 1, 13 | 190 | 149 | 117 | 103 | 29538, 7339 |
  | ff -40 C | 550 | 28, 0, 26 | 178 | 135 | 93 | 88 | 26124, 6636 |
  | tt 125 C, attempt 2 (41f1301) | 724 | 27, 1, 21 | 214 | 111 + 41 | 138 | 170 | 37704, 7355 |
  | tt 125 C | 552 | 16, 1, 13 | 162 | 99 + 40 | 90 | 131 | 33306, 6651 |
  | ss -40 C, attempt 2 (41f1301), beside the next | 498 | 22, 2, 13 | 156 | 86 | 104 | 114 | 30372, 7369 |
  | ss -40 C (5b88b3a), started 12 s after it | 478 | 22, 1, 12 | 156 | 86 | 91 | 110 | 26820, 6665 |

  The last two runs, of the two commits side by side, printed their commits' figures again to the last digit.
- run time: the pushing runs' time points 11.6 to 11.7% fewer, the drift's last batch 9.6% (ss, ff, tt); beside
  each other at ss -40 C 478 s against 498 s (4.0%: pushing 91 against 104 s, drift 110 against 114 s). The
  wall times of the unpaired runs above (8 to 24% less) mostly show the load: the same bank deck 16 against 27 s.
  Attempts 2 and 3 together, against the baseline of attempt 1's code beside them: about 9% at ss -40 C and
  ff -40 C, so about 290 s at ss -40 C at attempt 1's speed (321 s) and about 470 s on CI's measure (ratio 0.62),
  against 400 s: not met.
- also measured, not part of the attempt: a deck of the table's first eight bands (from the ss -40 C baseline of
  commit 5bd7072, ngspice alone, one run at a time beside one bench) with `save outp outn` in its control section
  read the same 24 rows to the last digit in 43.6 and 44.1 s, against 50.8 and 45.4 s without: about 8% less, in
  a noisy measure; the benches' decks save every node today.
- taken: yes (every figure as attempt 2's to the last digit at three points; 4% less beside attempt 2).
- next: saving only the nodes that the reads use (above; the probe and bank runs read the bank nodes and the
  supply current); keeping the staircase's breakpoints off the time step's slivers, so that no band runs twice
  (40 s at tt 125 C); then the plan's second route, the slowest node's time constant cut in the circuit, which
  the 1 ns and 2 ns holds and the 1.5 ns settle wait for.

## Attempt 4: the staircases and the settled points in parts side by side
- change (oscillator module, `run_parts`; oscillator notes, Bench): a deck of several bands or points runs as up
  to three decks side by side, each with a share of them, the longest first, the logs joined as one deck's; the
  default runner of `Staircase` and of its settled points (pushing and drift), which the oscillator bench used one
  deck at a time. Each band's or point's transient follows a `reset`, so no read moves; the model and loop bench
  split their staircases so already (model attempt record, attempt 8) and now their settled points too.
- runs: `python3 benches/vco.py --corner tt --temp -40` (schematic, cells of commit a4e9621, outside signoff,
  beside `python3 benches/loop.py model --corner tt`), once on commit a4e9621 and once with this change:
  run_s 936.7 s before, 309.9 s after; every figure printed and every table the bench writes (vco_table,
  vco_push, vco_drift, the band curves) equal to the last digit. The CPU time is the same work: the same decks in
  parts.
- taken: yes. The bench's CPU time is not cut; its points free signoff's workers sooner.

## In CI, and the grid's windows taken back
The clean-clone CI run of commit 3bbbdb5 (attempts 2 and 3; stopped in its planted faults once this was seen)
took 436 to 525 s a point in the oscillator bench (tt -40 C 477, tt 125 C 525, ss -40 C 468, ss 125 C 443, ff
-40 C 462, ff 125 C 436), and read 9.03% of alternation at tt -40 C against the row's 8%: band 7's grid, slopes
1.993, 1.828 and 2.033 GHz/V over 0.2625 to 0.3125 V, where the other picked bands (11, 20) read 1.15% and less.
Attempt 2's sized windows had raised the alternation at every point it ran (ss -40 C 2.645 to 2.881%, ff -40 C
1.639 to 1.704%, tt 125 C 1.636 to 1.990%). The grid's rows are differentiated, so their windows go back to the
guess's (commit after 3bbbdb5); the three-row table and the drift stops keep theirs. The same bench at tt -40 C
(signoff sim, schematic, run beside three loop-bench runs) then read alternation 1.54%, pushing 2.14 MHz/V (2.30
with the sized grid: the lock voltage comes from the grid), fmin, fmax, overlap and drift margin as in CI, run_s
474. The grids' share of the saving (7.8 to 9.7% of their time points, about 10 s a point) is given back.

## In the CI run of commit a183ad2
With attempt 4 and signoff's bench points at half the cores, the clean-clone CI run took 303 to 451 s a point in
the oscillator bench (tt -40 C 451, ss 125 C 393, ss -40 C 382, tt 125 C 371, ff -40 C 329, ff 125 C 303 s),
inside the plan's 500 s; every figure as in the runs before (tt -40 C checked to the last digit, attempt 4). The
clean-clone CI run of commit 88eaf33 (the same benches) took 384 to 504 s a point (tt -40 C 504, ss 125 C 433,
ss -40 C 406, tt 125 C 406, ff -40 C 405, ff 125 C 384 s), every figure equal to the run of a183ad2: tt -40 C
over the plan's 500 s. Pending vco_run_time, with both runs.
