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
  0.5 ns holds double the top row's error or more. Time of the three bands at ss -40 C: 20.1 s (lead, 1 ns), 18.9 s (no lead),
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
