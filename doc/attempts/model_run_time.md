# model_run_time (the model bench's run time)

The architecture's budget (section 5) gives the model bench 500 s a point: bank levels 20 s, 32 bands at VMID
100 s, grids of the bands that hold a target 120 s, pump at two trims 120 s, delays 40 s, noise 60 s, zero-skew
charge of ten seeds 40 s (the last two not built). In the last clean-clone CI run it took 781 to 1373 s a point.
At tt 25 C 887 of its 1006 s went to the oscillator: every band at VMID 80 s, window ends (0.20 V, VMID,
VDD - 0.20 V) of 21 bands 233 s, grids (0.15 V to VDD - 0.15 V in about 50 mV steps, 2 ns holds) of the 17 bands
that hold a target 452 s, pushing points (separately settled, about 6.4 s each) 92 s.

## Analysis
- The window-end stage only decides which bands hold a target; each of those bands then runs again on its grid.
  The grid's own rows at 0.20 V and VDD - 0.20 V decide it as well, so the window ends are a second staircase of
  the same bands.
- What the model takes from a band's rows (model/oscillator.cpp, model/runs.cpp): the lock voltage, linear
  between rows, inside 0.20 V ... VDD - 0.20 V (which decides whether the band holds the target and is a
  bandwidth pair); Kvco at it, a least-squares parabola over the five rows nearest to it
  (`measure::local_slope`); the frequency at VMID, where the logic's search counts; and the curve between VMID
  and the lock voltage, which the cold start crosses. Beyond the rows the table is flat. Rows outside those are
  not read in a band that only holds a target; in the search bands the stage's record `kvco_ghz_v` reads the
  rows on both sides of VMID.
- At VDD 0.7 V the grid has 9 rows; a lock voltage anywhere in the window takes 5 of them (VMID always among
  them), so a band that holds one target needs 5 rows, one that holds two up to 9.
- A row costs its hold plus a read window of 3.2 periods of the guess (0.75 of the VMID frequency), about
  2.8 ns of ring at 1.5 ns holds and 3.2 ns at 2 ns (tt -40 C spans). The oscillator module's settling run
  (tt 25 C, band 12) reads a 50 mV step within 0.015% of settled after 1.5 ns and 0.002% after 2.5 ns.
- Not changed here: the pushing points (their fit needs the supply range's ends besides the +-5 and +-10 mV points,
  `measure::pushing_fit`), the module's read window and time step (a different step moves every row, oscillator
  notes), `benches/oscillator.py` (used unchanged), start_stage and loop_stage.

## Attempt 1: spans instead of window ends and grids, 1.5 ns holds
- change (benches/loop.py, `measure_oscillator`, commit 821c7cc; the lead's options ladder of
  `vctrl_capacitance` committed before it as d7d4bef): the three search bands get the whole grid; every band whose
  VMID frequency lies within 1.1 times the search bands' window range of a target (the rule that chose the
  window-end bands) gets one staircase over the grid rows from VMID to its estimated lock voltage and the five grid
  rows nearest to it, the estimate from its VMID row and the nearest search band's shape; a band whose own rows
  show a lock voltage in the window without its five nearest rows, or leave a target beyond its rows on a side
  where the window goes on and the shape gives 1.1 times the tuning left, runs again on the longer span; then every
  unmeasured neighbour of a holder, as before. A band holds when its rows give the target inside the window, as
  the model reads them. Every staircase of this stage holds each step 1.5 ns (`hold` of `Staircase.measure`,
  the module's default 2 ns unchanged). Checked before the runs on a stand-in staircase with analytic bands
  at VDD 0.665, 0.70 and 0.735 V and VMID rows 1.5% low: the same holders as whole grids, and in each holder the
  five nearest rows of every lock voltage and the rows to VMID.
- runs (model bench, `signoff sim signoff/pll.toml model ... --schematic -j 1`, schematic, this machine, two
  to three of these runs at once beside others' runs): before = commit d7d4bef; after = commit 821c7cc; control
  = 821c7cc with the holds at 2 ns (scratch copy), which separates the spans from the holds.

| tt 25 C | before | after | control (2 ns) |
|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 7.036 / 9.917 | 7.001 / 9.878 | 7.036 / 9.917 |
| pm_min_deg / lock_us / sij_pp_ps | 58.616 / 1.755 / 1.503 | 58.641 / 1.751 / 1.507 | 58.616 / 1.755 / 1.503 |
| bands holding / kvco_ghz_v | 17 / 1.5906 | 17 (the same) / 1.5878 | 17 / 1.5906 |
| bank, end bands, every band at VMID | 13, 6, 52 | 12, 6, 51 | 14, 6, 53 |
| window ends | 141 | - | - |
| grids / spans (reruns at 1.8 ps in it) | 311 (0) | 217 (0) | 259 (0) |
| pushing | 71 | 71 | 68 |
| oscillator / rest / run_s | 594 / 79 / 673 | 357 / 81 / 438 | 400 / 79 / 479 |

| tt -40 C | before | after | control (2 ns) |
|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 5.424 / 9.740 | 5.426 / 9.752 | 5.424 / 9.740 |
| pm_min_deg / lock_us / sij_pp_ps | 58.668 / 1.827 / 0.401 | 58.659 / 1.819 / 0.090 | 58.668 / 1.823 / 0.088 |
| bands holding / kvco_ghz_v | 18 / 1.6010 | 18 (the same) / 1.5997 | 18 / 1.6010 |
| bank, end bands, every band at VMID | 16, 8, 71 | 16, 8, 69 | 14, 8, 70 |
| window ends | 173 | - | - |
| grids / spans (reruns at 1.8 ps in it) | 373 (35) | 274 (28) | 315 (32) |
| pushing | 97 | 91 | 91 |
| oscillator / rest / run_s | 738 / 87 / 825 | 458 / 77 / 535 | 498 / 75 / 573 |

| ff -40 C | before | after | control (2 ns) |
|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 7.739 / 9.651 | 7.750 / 9.688 | 7.739 / 9.651 |
| pm_min_deg / lock_us / sij_pp_ps | 57.355 / 1.787 / 0.232 | 57.353 / 1.787 / 0.233 | 57.355 / 1.791 / 0.232 |
| bands holding / kvco_ghz_v | 21 / 1.7918 | 21 (the same) / 1.7856 | 21 / 1.7918 |
| bank, end bands, every band at VMID | 13, 7, 58 | 13, 7, 59 | 13, 8, 57 |
| window ends | 153 | - | - |
| grids / spans (reruns at 1.8 ps in it) | 393 (62) | 311 (53) | 369 (67) |
| pushing | 85 | 81 | 94 |
| oscillator / rest / run_s | 709 / 77 / 786 | 471 / 73 / 544 | 541 / 82 / 623 |

| ss 125 C | before | after | control (2 ns) |
|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 8.455 / 9.673 | 8.468 / 9.698 | 8.440 / 9.673 |
| pm_min_deg / lock_us / sij_pp_ps | 58.529 / 1.775 / 0.819 | 58.503 / 1.775 / 0.826 | 58.529 / 1.779 / 0.820 |
| bands holding / kvco_ghz_v | 9 / 1.3217 | 9 (the same) / 1.3209 | 9 / 1.3217 |
| bank, end bands, every band at VMID | 10, 6, 46 | 10, 5, 45 | 11, 6, 46 |
| window ends | 82 | - | - |
| grids / spans (reruns at 1.8 ps in it) | 175 (33) | 128 (0) | 154 (0) |
| pushing | 58 | 60 | 61 |
| oscillator / rest / run_s | 377 / 76 / 453 | 248 / 74 / 322 | 278 / 73 / 351 |

  (seconds; "rest" is the detector, capacitance sweep, operating point, dividers, pump at two trims and model.)
- result: run_s 0.65, 0.65, 0.69 and 0.71 of before at tt 25, tt -40, ff -40 and ss 125 C (the oscillator 0.60,
  0.62, 0.66 and 0.66); the control's 2 ns holds give 0.71, 0.69, 0.79 and 0.77. The holders are the same bands
  at every point. With 2 ns holds the spans leave bw and margin as they were at tt 25, tt -40 and ff -40 C
  (within 0.004%; 81 of 128 rows at tt -40 C and 133 of 164 at ff -40 C are the same to the last digit) and move
  bw_min at ss 125 C by -0.18%: a band's rows started at another row read up to 0.06% apart (same hold), the
  staircase's spread against its start. The 1.5 ns holds move bw_min by -0.50, +0.04, +0.14 and +0.16% and
  bw_max by -0.39, +0.13, +0.38 and +0.26% (tt 25, tt -40, ff -40, ss 125 C), margin by 0.03 deg or less: Kvco
  from rows read 0.5 ns earlier after each step, whose residual (0.015% of the frequency, near 1% of a 50 mV
  step's change) bends the five-row fit; more than the spans move them, both signs, none near a limit but
  bw_min at tt -40 C, which stays the known miss. lock_us moves by 8 ns or less. sij_pp_ps at tt -40 C falls from 0.40
  to 0.09 ps by itself: in the before run the pushing point of band 21 at VDD 0.695 V lost its operating point
  and its rerun with the ring held (`measure_points`, level 1) read 2.99942 GHz against 2.99976 GHz at its
  neighbours, 0.012% low, which gave band 21 +6.6 MHz/V of pushing; in the after run (lock voltage 0.05 mV
  apart) no point within +-10 mV was rerun (-0.3 MHz/V). A rerun point at a supply end in the after run
  (band 8 at 0.665 V, 3.99989 against 4.00035 GHz) reads as low; the ends are not in the slope's fit. Every
  figure stays on the same side of its limit (bw_min at tt -40 C still below 6 MHz).
- against the budget: not met. Scaled by CI's times of the before code (1279, 1373 and 781 s against 825, 786 and
  453 s here; 1006 s at tt 25 C against 673 s) the bench would take about 650, 830, 950 and 550 s at tt 25,
  tt -40, ff -40 and ss 125 C. What is left a point: every band at
  VMID 45 to 69 s, the search bands' grids 42 to 90 s (with reruns), the spans 86 to 223 s (ff -40 C: 13 of the
  22 measured bands on 8 or 9 rows, the three search bands among them), pushing 60 to 91 s, the rest about 75 s.
- taken: yes, with the 1.5 ns holds (`GRID_HOLD`); the 2 ns control is the fallback if the lead prefers the
  locked figures unmoved by the hold (0.5% at most here): 29 to 79 s more a point.
- next: the reruns of a staircase that stops on a too-small step (28 to 62 s, the band again at 1.8 ps); a guess
  nearer each span's lowest row for the read window (3.2 periods of 0.75 of the VMID frequency is about 4.3 real
  periods) where the step stays at its 4 ps cap; the pushing points' supply ends, which only the oscillator
  bench's curvature and drift read; the held-ring rerun of a settled point, which reads 0.012% low.

## Attempt 2: read windows and pushing runs sized from guesses nearer the frequency, the time step unchanged
- change (commit 7f82d16; `benches/oscillator.py` gets an optional `windows` of `Staircase.measure`, default
  off, with which the deck's text is the same as before): (b) every span, extended span and neighbour's span
  (not the search bands' grid, whose shape is not known yet) reads its rows in windows of 3.2 periods of 0.9
  of its lowest row's estimated frequency (VMID row times the nearest search band's shape, `WINDOW_MARGIN`),
  never shorter than the old guess gives; its time step stays a period/80 of 0.75 of the VMID frequency, at most
  4 ps. A read needs 3 real periods of the 3.2, so the estimate may lie up to 18% high. (c) pushing: the model
  takes only the slope of the +-10 mV fit (`params.cpp`: `kvdd[band] = fit.slope`), but `measure::pushing_fit`,
  which it calls, throws without a point at each supply end, so the ends stay and the figure's method is
  unchanged; instead each pushing point's stop time is sized from 0.9 of its target (`STOP_MARGIN`, as the
  oscillator bench does, `measure_points(..., stop_guesses=)`), its step still the old guess's.
- runs (model bench, `signoff sim signoff/pll.toml model --corner C --at temp=T --schematic -j 1`, schematic,
  two at a time beside the other helpers' runs, load 4 to 5 on 8 cores): before = commit 5bd7072 (main's head,
  `solve=True`), after = commit 7f82d16, one run each. The machine ran slower than in attempt 1 (tt 25 C
  before 827 s against 438 s for nearly the same code), and the same unchanged deck (the search bands' grid,
  81 ns) took 56 to 88 s from run to run, so the simulated time, which the load does not change, is given
  beside the seconds.

| tt 25 C | before (5bd7072) | after (7f82d16) |
|---|---|---|
| bw_min_mhz / bw_max_mhz | 7.00073 / 9.87831 | 6.99746 / 9.85545 |
| pm_min_deg / lock_us / sij_pp_ps | 58.6412 / 1.751 / 1.50857 | 58.6556 / 1.755 / 1.52851 |
| bands holding / kvco_ghz_v | 17 / 1.58782 | 17 (the same) / 1.58782 |
| bank, end bands, every band at VMID, grid | 29, 11, 89, 68 | 22, 12, 102, 85 |
| spans, neighbours (ns) / reruns at 1.8 ps | 317, 16 (304, 15) / - | 279, 16 (286, 14) / - |
| pushing, 18 points (ns) | 134 (113.2) | 90 (87.8) |
| detector, capacitance, dividers, pump, model | 14, 20, 53, 72, 2 | 11, 20, 52, 79, 1 |
| run_s | 826.6 | 769.4 |

| tt -40 C | before (5bd7072) | after (7f82d16) |
|---|---|---|
| bw_min_mhz / bw_max_mhz | 5.42816 / 9.75399 | 5.39896 / 9.73283 |
| pm_min_deg / lock_us / sij_pp_ps | 58.6584 / 1.819 / 0.08823 | 58.6714 / 1.819 / 0.08822 |
| bands holding / kvco_ghz_v | 18 / 1.59967 | 18 (the same) / 1.59967 |
| bank, end bands, every band at VMID, grid | 24, 13, 83, 72 | 28, 12, 78, 81 |
| spans, neighbours (ns) / reruns at 1.8 ps | 297, 17 (321, 15) / 48 (band 11, 27 ns) | 280, 13 (303, 14) / - |
| pushing, 24 points (ns) | 149 (151.0) | 104 (116.8) |
| detector, capacitance, dividers, pump, model | 13, 31, 46, 65, 2 | 16, 38, 50, 68, 2 |
| run_s | 860.6 | 771.4 |

| ff -40 C | before (5bd7072) | after (7f82d16) |
|---|---|---|
| bw_min_mhz / bw_max_mhz | 7.74952 / 9.68773 | 7.7534 / 9.68917 |
| pm_min_deg / lock_us / sij_pp_ps | 57.3534 / 1.787 / 0.2083 | 57.354 / 1.791 / 0.2083 |
| bands holding / kvco_ghz_v | 21 / 1.78558 | 21 (the same) / 1.78558 |
| bank, end bands, every band at VMID, grid | 27, 10, 83, 88 | 35, 20, 79, 56 |
| spans, neighbours (ns) / reruns at 1.8 ps | 391, 12 (386, 15) / 113 (bands 15, 31 of the grid, 54 ns) | 323, 15 (374, 14) / 92 (the same) |
| pushing, 24 points (ns) | 153 (150.0) | 96 (116.8) |
| detector, capacitance, dividers, pump, model | 14, 29, 46, 62, 1 | 11, 21, 38, 60, 1 |
| run_s | 1033.7 | 851.5 |

| ss 125 C | before (5bd7072) | after (7f82d16) |
|---|---|---|
| bw_min_mhz / bw_max_mhz | 8.46817 / 9.69843 | 8.46559 / 9.70226 |
| pm_min_deg / lock_us / sij_pp_ps | 58.5034 / 1.775 / 0.82243 | 58.4992 / 1.775 / 0.82249 |
| bands holding / kvco_ghz_v | 9 / 1.32089 | 9 (the same) / 1.32089 |
| bank, end bands, every band at VMID, grid | 30, 18, 95, 81 | 21, 10, 82, 66 |
| spans, neighbours (ns) / reruns at 1.8 ps | 146, 42 (136, 33) / - | 138, 25 (126, 31) / - |
| pushing, 18 points (ns) | 109 (113.0) | 73 (87.8) |
| detector, capacitance, dividers, pump, model | 13, 18, 44, 75, 2 | 10, 15, 35, 55, 1 |
| run_s | 675.5 | 532.0 |

  (seconds, simulated ns in brackets; ff -40 C's grid stopped in the same two bands in both runs, its deck
  unchanged.)
- result: simulated time of the spans 3 to 7% less (the windows), of the pushing points 22 to 23% less (the
  stops), with no pushing point run again long; run_s 0.93, 0.90, 0.82 and 0.79 of before at tt 25, tt -40,
  ff -40 and ss 125 C, which the load's spread (up to 25% on an unchanged deck) blurs; tt -40 C's before run
  also lost 48 s to a stopped span that the after run's shifted times did not meet. Figures: the holders are
  the same bands at every point and kvco_ghz_v (search band's grid, unchanged deck) is the same to the last
  digit. A pushing point at the same lock voltage reads the same to the last digit (6 of 24 at tt -40 C, 12 of
  24 at ff -40 C, 12 of 18 at ss 125 C); the others moved with their lock voltage (tt 25 C band 12: 0.1 mV lower,
  kvdd_n14 -28.90 to -29.29 MHz/V, sij_pp_ps +1.3%; a 5 mV step there is 1e-6 of the frequency). Of the rows,
  52 of 136, 47 of 140, 54 of 168 and 52 of 96 are the same to the last digit, the median moved 1.5e-5 and the
  largest 5e-4 to 7e-4 (tt 25 C band 8 at 0.55 V +5.1e-4, ff -40 C band 12 +6.9e-4): a row read over two periods
  at another time after the start moves by the staircase's read spread (attempt 1: up to 0.06% with a band
  started at another row). That moves bw_max by -0.23, -0.22, +0.015 and +0.04% and bw_min by -0.05, -0.54,
  +0.05 and -0.03% (tt 25, tt -40, ff -40, ss 125 C), margin by 0.015 deg or less, lock_us by 4 ns or less.
  The -0.54% at tt -40 C is band 11 (ratio 16, lock at 0.496 V): in the before run its span stopped and ran
  again at 1.75 ps, whose rows read 0.11 to 0.12% above the 4 ps rows of every other band (the step's own
  offset, loop notes: 4.5 against 3.5 ps reads 0.05% low); in the after run it did not stop, so its rows and
  Kvco (1.869 to 1.858 GHz/V) are now read as the other bands' are. Every figure stays on the same side of its
  limit (bw_min at tt -40 C still below 6 MHz).
- against the budget: not met. Scaled to attempt 1's measure by the before runs (827 s here against 438 s at
  tt 25 C) the after runs are about 410, 480, 450 and 250 s here, so about 630, 740, 700 and 390 s on CI's
  measure (1.55 times): tt 25 C and the -40 C points stay over 500 s.
- taken: yes (the method of every figure unchanged; the moves are the read spread and, at tt -40 C, a band no
  longer read at another step).
- next: the stops on a too-small step (ff -40 C: 92 to 113 s for two bands of the grid, in every run of that
  deck); the every-band stage (73 to 89 ns, 78 to 102 s); the dividers' delay (35 to 53 s, shared with the loop
  stage) and the pump at two trims (55 to 79 s).

## Attempt 3: a stopped staircase runs again at its own step with 60 ps ramps
- why it stops (next (a)): every stop seen is at the end of a VCTRL ramp (the staircase's PWL corner 50 ps
  after a step), high in the window at -40 C: tt -40 C band 11 of the spans at 18.6432 ns (the ramp to 0.45 V),
  ff -40 C bands 15 and 31 of the search bands' grid at 20.4038 ns (to 0.53062 V) and 20.2677 ns (to
  0.47625 V), each "Timestep too small ..., timestep = 5e-24: trouble with node vbK#branch" (a bank bit's
  source, whose current is the bank gates' charge); the rows before the stop are read. Run alone, band 11's
  transient stops at the same time (deterministic). The half-step rerun runs through but reads 0.06 to 0.17%
  above the 4 ps rows of every other band (attempt 2, tt -40 C band 11), and costs 2.3 times the band.
  Rerunning only the rows after the stop would join rows of two starts in one band's five-row fit (the read
  spread of a restart is up to 0.06%, attempt 1), so the whole band runs again.
- change: `Staircase.measure(..., retry_ramp=)` (optional, default off: the deck's text is as before): a band
  whose transient stops first runs again whole at its own step with every ramp 60 ps long (`RETRY_RAMP`,
  `measure_oscillator`'s staircases), and only if that stops too at half the step as before. First form
  (commit ed05308): the rerun's first row held 0.1 ns longer, so that the ramps fall at another point of the
  ring's cycle; on band 11 of tt -40 C alone (`Staircase.measure` on the before run's deck) it stopped and then
  ran through at 4 ps, but at ff -40 C both bands stopped again at the same ramp's end, 0.1 ns later (20.5038 and
  20.3677 ns); that run was stopped after its grid (not finished). One-band decks with 60 ps ramps ran through
  at tt -40 C band 11 and ff -40 C bands 15 and 31, hence commit e779e87.
- runs (as in attempt 2; before = attempt 2's after runs, commit 7f82d16; after = commit e779e87):

| point | run_s before / after | reruns before / after | bw_min / bw_max after (before) | pm / lock_us / sij_pp_ps after (before) |
|---|---|---|---|---|
| ff -40 C | 851.5 / 747.5 | 92 s at 1.8 ps / 42 s at 4 ps, 60 ps ramps | 7.7478 / 9.6896 (7.7534 / 9.68917) | 57.3543 / 1.787 / 0.22410 (57.354 / 1.791 / 0.2083) |
| tt -40 C | 771.4 / 648.2 | - / - | 5.39896 / 9.73283 (the same) | 58.6714 / 1.819 / 0.08822 (the same) |
| tt 25 C | 769.4 / 650.0 | - / - | 6.99746 / 9.85545 (the same) | 58.6556 / 1.755 / 1.52851 (the same) |
| ss 125 C | 532.0 / 489.1 | - / - | 8.46559 / 9.70226 (the same) | 58.4992 / 1.775 / 0.82249 (the same) |

  (bands holding and kvco_ghz_v the same at every point: 21 / 1.78558, 18 / 1.59967, 17 / 1.58782, 9 / 1.32089.)
- result: where no staircase stops (tt 25, tt -40 and ss 125 C in these runs) every row, pushing point and
  figure is the same to the last digit, and run_s differs by the load alone (0.84, 0.84 and 0.92 of the same
  decks' seconds before: the load's spread, not the change). At ff -40 C the two grid bands that stop ran again
  at 4 ps with 60 ps ramps in 42 s (92 to 113 s at 1.75 ps before), and no band went on to the half step. Their
  rows are now read at the step of every other band: band 15 0.15 to 0.17% and band 31 0.06 to 0.09% below the
  1.75 ps rows. Band 31 is ratio 12's band: its lock voltage rose 1.6 mV (0.31253 to 0.31412 V), its Kvco fell
  0.3% (1.432 to 1.427 GHz/V), bw_min moved -0.07% (7.7534 to 7.7478), bw_max +0.004%, margin +0.0003 deg,
  lock_us 1.791 to 1.787 (the before run's value), and its pushing points, 1.6 mV higher, give
  kvdd_n12 3.670 against 3.372 MHz/V (3 kHz on 10 mV, 1e-6 of the frequency), so sij_pp_ps 0.2241 against
  0.2083 ps. Every figure stays on the same side of its limit.
- against the budget: not met. The step's offset between the bands is gone and 50 to 70 s of reruns at
  ff -40 C with it; on attempt 1's measure (as in attempt 2) ff -40 C would be about 390 s here, about 610 s
  on CI's; tt 25 and tt -40 C are unchanged by it (about 630 and 740 s on CI's measure).
- taken: yes (figures unmoved where nothing stops; where a band stops, its rows read at the common step).
- next: what is left a point is the transient itself: the every-band stage (73 to 89 ns, 68 to 102 s), the
  grid and spans (240 to 520 ns: hold 1.5 ns plus a 3.2-period window a row, plus one lead row a band),
  pushing (88 to 117 ns of settled points, 69 to 104 s), the dividers' delay (30 to 53 s) and the pump at two
  trims (53 to 79 s), both shared with the loop stage. Reaching about 320 s here needs fewer rows or a
  shorter hold, which the five-row fit and the settling run (0.015% after 1.5 ns) do not allow without a
  second method's check, or the cut of the slowest node (the oscillator bench's second route).

## Attempt 4: the supply answers at 20 MHz added (design review Z1), one run a lock band
- change: the model stage runs the oscillator module's supply deck (ring, bias, dividers and output converter on
  a rippled VDD, 101.3 ns at a 3 ps largest step) in each band the model locks in (loop notes, model stage). The
  plan gives it 100 s a point (architecture, section 5).
- analysis: one ripple period holds 12 FB edges at lock, fewer than the fit's 16 for four coefficients, so the
  window is 1.5 periods after a half-period lead-in (101 ns). The deck runs at about 3.5 s a simulated ns beside
  other runs; a trial at tt 25 C (band 12, 10 ns, one other run beside it) ran the ring with the oscillator
  module's loads alone at 2.1 s a ns and the whole deck at 3.2 s a ns at 4 ps and 3.15 s at 3 ps: the step is set
  by the edges, not by the largest step, and the divider chain with the detector adds half.
- runs: model bench at ss 125 C (commit e01f3ae) and tt 25 C (69437bb), schematic, beside each other and other
  helpers' runs (loop notes, runs with the supply answers at 20 MHz).
- result: the supply runs took 318, 373 and 387 s (ss 125 C, 1078 s) and 433, 436 and 367 s (tt 25 C, 1236 s);
  run_s 1776 and 2141 s against 489 and 650 s in attempt 3 and the budget of 800 s. Every other figure is as in
  attempt 3 to the last digit.
- against the budget: not met, by about tenfold on the supply part.
- taken: yes (the figure needs the answers; the row's figure at ss 125 C moved from 0.82 to 14.83 ps).
- next: one band's divider and converter answers for all three (they differ by under 7% between bands at each
  point here), the other two bands with the ring's own loads only (about 2.1 s a ns); a window of 1.3 periods
  (16 FB edges, 91 ns); FB's detector load as its input capacitance. Each needs a run that shows the answers
  within a few percent of these.

## Attempt 5: the supply run shortened to a quarter period of lead-in and one period fitted, at 2 ps
- change (commits d719f1c, 770200c): `measure::fit_harmonics` takes 3 samples a coefficient (was 4), so that
  FB's rising edges over one ripple period fit offset, slope, in phase and quadrature; the samples must still
  span a whole period, which 12 or 13 FB edges in 50 ns do not (44 to 48 ns), so the window is one period and
  two FB periods (58 ns, 14 or 15 edges). The supply deck carries one full-amplitude source switched on at its
  zero crossing instead of two half-amplitude sources (the open-loop ring has no phase mean to keep), the
  window runs from a quarter period after the ripple's start (13.5 to 71.5 ns), the run lasts 71.8 ns instead
  of 101.3 ns, and its largest step is 2 ps instead of 3 ps.
- check: one band, tt 25 C, band 12 at 0.35546 V (ratio 14's lock band and voltage), the deck of the model
  bench's tt 25 C run of attempt 4 (schematic, cells of commit 8e2722f) with only the named change, each run
  alone in its folder beside 6 to 9 other helpers' runs on 8 cores. CPU is user plus system time of the
  ngspice process from the kernel (`/usr/bin/time`, in the bench `os.wait4`); ngspice's own log (`rusage
  all`) prints a "Total analysis time" that equals the run's wall time here (424.2 s against 424.3 s elapsed
  and 322.8 s CPU in run P), so it is given as printed and not taken for CPU time.

| run | deck, largest step, length | window (ns) | wall / CPU / ngspice analysis (s) | time points |
|---|---|---|---|---|
| P (present) | two half sources, 3 ps, 101.3 ns | 26.5 to 101 | 424 / 322.8 / 424.2 | 33793 |
| - | the same, 5.714 ps (50 a cycle at 3.5 GHz) | - | stopped at 5.02 ns, "Timestep too small", node rstb | - |
| - | the same, {cwire} on rstb | - | stopped at 5.02 ns, node rstb | - |
| - | the same, rstb driven by its source | - | stopped at 0.45 ns, node xvco.p1 | - |
| - | one source, 5.714 ps (with and without {cwire} on rstb) | - | stopped at 5.59 and 0.45 ns, node rstb | - |
| S5 | two half sources, 5 ps, 101.3 ns | 26.5 to 101 | 283 / 221.2 / 282.9 | 20286 |
| S4 | two half sources, 4 ps, 101.3 ns | 26.5 to 101 | 334 / 256.2 / 334.1 | 25351 |
| O4 | one source, 4 ps, 101.3 ns | 13.5 to 71.5; 43 to 101 | 397 / 265.4 / 396.9 | 25347 |
| N4 | the bench's new deck at 4 ps, 71.8 ns | 13.5 to 71.5 | 311 / 188.2 / 310.9 | 17972 |
| N3 | the same at 3 ps | 13.5 to 71.5 | 228 / 216.8 / 228.1 | 23964 |
| N2.5 | the same at 2.5 ps | 13.5 to 71.5 | 239 / 237.3 / 239.3 | 28746 |
| N2 (taken) | the same at 2 ps | 13.5 to 71.5 | 304 / 291.9 / 303.8 | 35928 |

| run, window | kp_i, kp_q (MHz/V) | div_i, div_q (ps/mV) | out_i, out_q (ps/mV) | residuals: ring (MHz), dividers, converter (ps) |
|---|---|---|---|---|
| P, 26.5 to 101 (present answer) | -27.503, 77.801 | -0.06769, -0.01673 | -0.09958, -0.02771 | 0.075, 0.082, 0.018 |
| P, 26.5 to 84.5 | -26.785, 77.381 | -0.07045, -0.01698 | -0.09940, -0.02743 | 0.077, 0.057, 0.018 |
| P, 43 to 101 | -27.056, 77.530 | -0.06415, -0.01547 | -0.09915, -0.02794 | 0.074, 0.082, 0.016 |
| S5, 26.5 to 101 | -27.71, 77.37 | -0.0628, -0.0199 | -0.0991, -0.0277 | 0.177, 0.500, 0.082 |
| S4, 26.5 to 101 | -27.54, 77.71 | -0.0608, -0.0137 | -0.0993, -0.0277 | 0.193, 0.076, 0.049 |
| O4, 43 to 101 | -27.26, 77.37 | -0.0666, -0.0147 | -0.0989, -0.0280 | 0.19, 0.068, 0.047 |
| N4 (= O4 over 13.5 to 71.5) | -27.254, 76.326 | -0.05862, -0.01536 | -0.09896, -0.02794 | 0.192, 0.092, 0.047 |
| N3 | -27.378, 76.212 | -0.05752, -0.00949 | -0.09922, -0.02795 | 0.074, 0.098, 0.015 |
| N2.5 | -27.280, 76.536 | -0.06411, -0.02116 | -0.09929, -0.02790 | 0.056, 0.102, 0.014 |
| N2 (taken) | -27.343, 76.407 | -0.06459, -0.01702 | -0.09935, -0.02795 | 0.041, 0.018, 0.012 |

- analysis: (a) the present run is pinned at its largest step (33793 points for 101.3 ns at 3 ps), so the step
  sets its cost; at 5.714 ps, 50 steps a cycle, ngspice stops on a too-small step in every form tried, at 5 and
  4 ps it runs. (b) The ring's and the converter's answers hold at every step and window (within 1.5% and 0.7%
  of the present one, the ring's quadrature 1.3% lower over the first period after a quarter-period lead-in than
  over the later one, O4). (c) The dividers' answer does not: FB's crossings are read by linear interpolation
  between time points, and at 2.5 to 4 ps they lie 0.07 to 0.1 ps rms off the fit (0.5 ps at 5 ps), against an
  answer of 0.68 ps in phase and 0.17 ps in quadrature; over the 14 or 15 FB edges of one period that moves the
  answer by up to 15% in phase and 45% in quadrature (N3: -0.0575 and -0.0095), and even the present 3 ps run reads
  -0.0642 to -0.0705 over three windows of its own waveform. At 2 ps the residual falls to 0.018 ps. (d) The
  operating point: ngspice's total less its transient time is 3 to 8 s of the 228 to 424 s (1 to 3%); it
  differs between the bands (band bits, VCTRL, divider mode), so nothing is shared between the runs.
- result (N2 against P, band 12 at tt 25 C): kp_i -0.6%, kp_q -1.8%, div_i -4.6%, div_q +1.7%, out_i -0.2%,
  out_q +0.9%. div_i lies outside 3% of the present answer but inside that answer's own spread between windows
  (-5.2% to +4.1%), which comes from the 3 ps run's crossing error; at 2 ps the residual is a fifth of it, so the
  new answer is the better measured one. CPU 291.9 s against 322.8 s (0.90); per time point 8.1 ms against 9.6 ms
  (a smaller step needs fewer iterations a point); N3 would cost 0.67 of P's CPU and N4 0.58, but their dividers'
  answers miss by 15% and 13% in phase.
- against the budget: the run's CPU time falls by only 10%; the stage's wall time comes from running the bands
  side by side (attempt 6).
- taken: yes, at 2 ps.
- next: read FB's crossing by a higher-order interpolation in the measurement library (not the ripple fit, so
  not changed here), which would let the step go to 4 ps (0.58 of P's CPU) if the dividers' answer then holds;
  the dividers' answer from one band for all three (attempt 4).

## Attempt 6: the three supply runs side by side; the whole model bench at tt 25 and ss 125 C
- change (commit 770200c): the supply stage runs its bands from a pool of at most three threads, each run in its
  own folder (`supply_bB/`) with one ngspice thread; the stage prints its wall time (`supply_stage_s`), each
  run's CPU time from the kernel (`supply_cpu_bB_s`, summed as `supply_cpu_s`) and ngspice's own analysis time
  (`supply_analysis_bB_s`). Signoff runs the faults' model benches four at a time, so a supply stage there takes
  three of the machine's eight cores for about four minutes.
- runs: `python3 benches/loop.py model --corner tt --temp 25` and `--corner ss --temp 125`, schematic, cells of
  commit 8e2722f, begun together at commit 770200c beside 3 to 6 other helpers' runs (load 6 to 7 on 8 cores).
  To keep to three simulations at once, the tt bench was held (SIGSTOP) for 253 s while the ss bench ran its
  supply stage, and a check run (below) was held while the tt bench ran its own.

| point | supply stage wall / CPU (s) | runs wall (s) | run_s | run_s before (attempt 4) | supply stage before |
|---|---|---|---|---|---|
| tt 25 C | 256 / 725 | 227, 243, 255 | 1187 (934 without the hold) | 2141 | 1236 |
| ss 125 C | 255 / 750 | 243, 252, 255 | 780 | 1776 | 1078 |

- result: the supply stage takes 255 s of wall time against 1078 and 1236 s, and its CPU time 725 and 750 s
  (0.67 and 0.59 of the wall time before, which beside other runs was about 1.3 times the CPU time); the bench
  934 and 780 s. The figures (loop notes, runs with the shortened supply runs): sij_pp_ps 6.59 against 6.68 ps
  (-1.2%) at tt 25 C and 14.98 against 14.83 ps (+1.0%) at ss 125 C; the ring's share -1.5% and +1.1%, the
  converter's -0.2% and -0.2%, the dividers' -8.1% and +1.9%; kp20 per band -1.5 to -1.7% and +1.1 to +1.3%;
  bandwidth, margin and lock time the same to the last digit. At ss 125 C the ring's answer turns by 1.3 to 2.0
  degrees, which moves its in-phase part, small beside the quadrature, by 3.8 to 7.8 MHz/V (8 to 31% of it,
  2.0 to 3.4% of the magnitude). A check run at ss 125 C, band 0 (the bench's deck for N = 16 run to 131.8 ns,
  alone at 2 ps, 698 s of ngspice's analysis time) reads the same answer over later windows of one period and
  two FB periods: in phase 17.10, 16.96, 16.91 and 19.65 MHz/V and in quadrature 232.2, 229.4, 231.6 and
  225.5 MHz/V from 13.5, 26.5, 43 and 71.5 ns, against 24.9 and 228.8 before; the dividers' answer in phase
  -0.107 and the converter's -0.144 to -0.145 ps/mV over all four. So the quarter-period lead-in does not move it;
  the difference to attempt 4 comes from that deck (its window began 0.5 ns after its second half-amplitude
  source switched on) or its 3 ps step, which were not separated.
- against the budget: not met at tt 25 C (934 s against 800 s), met at ss 125 C (780 s); the rest of the
  bench (about 680 and 525 s here) is attempt 3's. With four fault benches at once in signoff, each supply
  stage's three runs share the cores with the other benches, so its wall time there is longer than here.
- taken: yes.
- next: the rest of the bench (attempt 3's next); a finer crossing read (attempt 5's next) for a 4 ps step.

## Where the time went before attempt 7 (design review P8)
The clean-clone CI run of main 62d6739 ran the model bench past its 40 minutes at ss -40 and ff -40 C; on an idle
machine ss -40 C took 1891 s, most of the excess in retries. The same bench on the bias block of commit fc41de6
(`python3 benches/loop.py model --corner C --temp T`, schematic, this machine, two benches at a time beside the
other helpers' runs; load average 4 to 9 for ss and ff -40 C and ff 125 C, 11 to 16 for the others), from the
progress log's time stamps:

| point | oscillator | detector | VCTRL cap | start, dividers | pump (2 trims) | ISF, noise | seeds | supply | run_s | retries in the log |
|---|---|---|---|---|---|---|---|---|---|---|
| ss -40 C | 483 | 12 | 422 | 41 | 107 | 147 | 160 | 393 | 1779 | sweep voltage by voltage (0.15, 0.45 V again at 100 GOhm), noise again at 1 TOhm, 3 supply decks again at 100 GOhm, 1 staircase band |
| ff -40 C | 638 | 10 | 35 | 44 | 82 | 69 | 175 | 421 | 1489 | 3 supply decks again at 100 GOhm, then at 10 GOhm |
| tt -40 C | 768 | 14 | 65 | 53 | 115 | 88 | 295 | 1339 | 2763 | 3 supply decks again at 100 GOhm, 2 at 10 GOhm, 2 staircase bands |
| tt 25 C | 810 | 12 | 24 | 53 | 107 | 89 | 300 | 1241 | 2658 | 1 staircase band |
| ss 125 C | 551 | 17 | 31 | 63 | 121 | 141 | 334 | 844 | 2128 | - |
| tt 125 C | 773 | 10 | 24 | 38 | 94 | 164 | 344 | 465 | 1935 | - |
| ff 125 C | 616 | 9 | 17 | 31 | 68 | 75 | 149 | 313 | 1294 | - |

(seconds; the supply stage of three runs side by side, the seeds two at a time, everything else one ngspice run at
a time.) Beside the retries the time is the oscillator's staircases (one deck a stage, 73 to 400 ns of ring, 480
to 810 s), then the supply runs (three runs of 71.8 ns at 2 ps; their work is fixed: 123 600 to 126 000
iterations over 35 930 time points a run at every shunt), the seeds and the pump. The load sets the seconds as
much as the work: the same supply deck (band 7 at ss -40 C, the same iterations) took 358 s beside 8 other runs
and 1013 s beside 15.

## Attempt 7: every deck from a solved operating point, no retry; the block decks, the pump's trims, the noise runs and the seeds side by side
- change (commit 0dbc31c; failure notes, the model bench's retries at -40 C; loop notes, model stage): the
  leakage-only nodes of the detector, the TSPC divider and the converters start at mid-rail (`.ic` in the supply
  decks, sources in the loop start and VCTRL's capacitance), the ÷2's master as the loop start holds it; the
  supply decks from one solved operating point of the first band's deck; VCTRL's capacitance one control voltage
  a run, each from the one before it, with the oscillator decks' 1 TOhm; the noise deck's levels from its own
  operating point's bias and pump nodes. The ladders stay as safety nets (`RETRY` lines, `deck_retries`). Then the
  order: the detector, loop start, VCTRL's capacitance, dividers and the pump (two pump benches side by side) run
  beside the oscillator's pushing points; a first model run names the lock bands; the noise runs and the seeds
  (one, then two ngspice runs) run beside the three supply runs. At most five ngspice runs at once.
- check before the runs: every operating point of the changed decks at the seven points (a scratch script calling
  the bench's own functions, band and VCTRL near each point's lock): the loop start with and without the ring,
  the supply operating point and, from it, two other bands' decks, the noise deck's operating point and the ten
  or nine control voltages of VCTRL's capacitance converged at the first try at every point; from a solved
  operating point every one at once, without gmin stepping (VCTRL's capacitance at tt 25 C, 0.55 V, only with the
  1 TOhm shunts).
- runs (the model bench on commit 0dbc31c, schematic; load 11 to 15 for tt 25 C, 2 to 7 for the others):

| point | oscillator | pump | VCTRL cap | supply (noise, seeds beside) | run_s | cpu_s | deck_retries |
|---|---|---|---|---|---|---|---|
| ss -40 C | 520 | 52 (beside) | 1 | 344 (67, 193) | 870 | 1932 | 1 (a staircase band) |
| ff -40 C | 691 | 56 (beside) | 2 | 315 (98, 147) | 1012 | 1995 | 0 |
| tt -40 C | 626 | 47 (beside) | 2 | 340 (55, 179) | 972 | 1986 | 1 (two staircase bands, one run) |
| tt 25 C | 908 | 53 (beside) | 2 | 809 (156, 426) | 1728 | 2363 | 1 (a staircase band) |

- figures (each run against the point's run before the change): every figure but the supply answers and what the
  model takes from them is the same to 1e-5: the margin moved 2e-6, the random jitter 1e-5 at ss -40 C (its noise
  deck retried before), `div_delay_ps` 3.6e-5 at tt 25 C; the capacitance rows read 119.2 against 119.1 fF at
  0.15 V at ss -40 C, which the old run had from its 100 GOhm retry, and moved no figure by 1e-7. The supply
  answers moved where the old runs had retried with larger shunts: the ring's in-phase answer -0.4% at ss -40 C
  (100 GOhm), -2.3 to -2.6% at ff and tt -40 C (10 GOhm), so `kp20_max_mhz_v` 59.50 to 59.18, 15.45 to 15.09 and
  25.30 to 24.63 MHz/V and `sij_pp_ps` 4.668 to 4.676, 1.873 to 1.861 and 2.550 to 2.536 ps. Cause, one supply run
  each from the new start at the old run's shunt: at ff -40 C, band 24, 10 GOhm, every answer is the old run's
  to 4 or 5 digits (ring 15.1138 against 15.1138 MHz/V in phase, dividers -0.04617 against -0.04617 ps/mV), so the
  start moved nothing and the whole difference is the shunt, which drains the bias block's 16 MOhm node (0.2 to
  2 mV) and so the ring's tails; at ss -40 C, band 7, 100 GOhm, the new start moved the ring's answer by -0.1% and
  the shunt by -0.44%. The dividers' answers moved by up to 10% in phase and more in quadrature (0.001 to
  0.01 ps/mV, their fit's residual 0.03 to 0.07 ps); the converter's by under 0.5%. At tt 25 C, where nothing
  retried, the answers moved by 0.1% in phase (the ÷2's master and the dynamic nodes' start; the fit's residual
  is 0.2% of the answer). Every figure stays on its side of its limit.
- result: no operating point retried at any of the four points; VCTRL's capacitance 1 to 2 s against 17 to 422 s,
  the noise runs 1 to 4 s against 5 to 58 s; with the block decks and the pump beside the pushing points and the
  seeds and noise beside the supply runs, ss -40 C 870 s against 1779 s, ff -40 C 1012 s against 1489 s, at
  similar loads. Left: the oscillator's staircases (520 to 908 s), and the staircase bands that stop on a
  too-small step (failure notes, open), whose rerun keeps `deck_retries` at 1.
- taken: yes.

## Attempt 8: an oscillator staircase deck run as up to three decks side by side
- change (commit 14fc010; loop notes, model stage): the staircase runner splits a deck of several bands into up to
  three decks (the longest bands first, each part in its own folder) and joins their logs. Each band's
  transient follows a `reset`, which starts it from the deck afresh: band 18 of tt 25 C's spans read
  2.813952703083 and 2.877784796375 GHz alone and among 16 other bands, and the search bands' grid split in
  three gave all 90 of its figures equal. The loop bench's staircases run the same way.
- result (the model bench on the merge of this attempt into main, commit 05b7704, schematic, two points at once
  beside one helper's runs, load 2 to 6): ss -40 C 513 s (`deck_retries` 1: band 10 of the candidate bands'
  spans stopped on a too-small step and ran again with 60 ps ramps), tt 25 C 534 s (`deck_retries` 0).
- taken: yes.

## Attempt 9: the bank bits through 2 kOhm, the noise deck's operating point hinted (design review P8)
- change (commits dccc2b0 and the noise deck's after it; failure notes): the staircases' bank bits drive the
  switches' gates through 2 kOhm, as a flop's output stage does, since the one retry left was a staircase stopped
  on the ideal bit source's branch current; the noise deck's own operating point starts from the bias block's
  levels in the oscillator's solved operating point, since at tt -40 C it failed free and stopped the bench.
- runs: `signoff sim signoff/pll.toml model -j 3 --at cwire=0.30e-15` (the wire loads doubled; commit dccc2b0,
  schematic, three points at once beside one helper's runs, load 8 to 15): ss -40 C 822 s, tt -40 C 884 s,
  tt 125 C 803 s, ff -40 C 774 s, ff 125 C 766 s, ss 125 C 639 s, tt 25 C 634 s; `deck_retries` 0 and no RETRY
  line at all seven points. At 0.15 fF the bench at tt -40 C stopped in the noise deck's operating point (the
  failure above); with the hint, the model bench at 0.15 fF at five points at once (load 10 to 14):
  ss 125 C 992 s, tt 125 C 1053 s, ff -40 C 1095 s, ff 125 C 1063 s with `deck_retries` 0, and tt -40 C 1094 s
  with one RETRY: its noise deck failed once and ran again with 1 TOhm from every node. With the noise deck at
  1 TOhm from its first try and the filter of R1 attempt 3 (commit a744c85, three points at once, load 5 to 9):
  tt -40 C 597 s, ss -40 C 570 s, ss 125 C 517 s, `deck_retries` 0 and no RETRY line.
- result: no deck retried at any point run after the last fix (three points on a744c85, seven at 0.30 fF on
  dccc2b0); the slowest point 1095 s with five benches at once, 884 s with three, 597 s with three after the fix.
  The plan's 800 s a point holds at three at once, not at five.
- taken: yes. The CI run of the final tree gives the figures of record (pending row model_run_time).

## In the CI run of commit 0e7e810
The model bench at seven points: tt -40 C 998 s, tt 125 C 821 s, ss -40 C 1355 s, ss 125 C 1270 s, ff -40 C 1415 s,
ff 125 C 1364 s, tt 25 C 1294 s; CPU 1691 to 1934 s a point; `deck_retries` 0 and no RETRY line at every point.
The first two points ran beside the oscillator bench's six, the other five beside the loop bench's three, with load
averages of 14 to 22 on 8 cores; the seeds stage alone took 195 to 415 s. No retry is left, but the slowest point is
over half the time-out (1200 s, design review P8) and over the plan's 800 s; the time is the work of the stages
shared with the other benches, and what is left to cut is CPU (the staircases, the supply decks, the seeds).
Pending model_run_time.

## Attempt 10: the supply decks with the detector's FB input stages as FB's load; settled points in parts
- change (oscillator module, `fb_load` and `run_parts`; loop notes, supply deck; oscillator notes, Bench): in the
  supply decks FB's load is the pfd subcircuit's FB inverter and the two inverters that it drives, with their
  wires, taken from the cell netlist; the rest of the detector, which switches nothing with REF low and HOLD on,
  is left out. ngspice evaluates every device at every Newton iteration, and the detector held 148 of the deck's
  444 transistors. The pushing points (settled runs) go in parts side by side as the staircases do (attempt 8).
- check, one deck both ways (tt 25 C, band 11, ratio 14, schematic, cells of commit a4e9621, the two decks side by
  side, the first for its last two minutes beside the two bench runs below): 342 s of CPU with the whole
  detector, 234 s with its input stages (-32%); ring -20.6641 / +1.31383 MHz/V against -20.6640 / +1.31369,
  dividers -0.0648536 / -0.0142645 against -0.0648537 / -0.0142635 ps/mV, converter -0.0993187 / -0.0270374 ps/mV
  both, fit residuals within 0.02%.
- runs: `python3 benches/loop.py model --corner tt` (tt 25 C, schematic, outside signoff, beside the oscillator
  bench at tt -40 C, for the whole run before and for its first 5 minutes after), on commit a4e9621 and with this
  change. CPU 2910 s before, 1908 s after (the machine less shared in the second run); run_s 946 and 596 s;
  supply stage 454 and 218 s wall, its CPU 1295 and 623 s (the three decks at once); oscillator stage 485 and
  372 s. Every figure outside the supply answer equal to the last digit. In the supply answer, band 11 as in the
  check; bands 5 and 19 (N = 16 and 12) moved in their small parts: ring quadrature +1.526 to +1.406 and +0.882
  to +0.797 MHz/V (in phase within 0.12%), dividers in phase -0.0648 to -0.0644 and -0.0620 to -0.0629 ps/mV, in
  quadrature -0.0158 to -0.0154 and -0.0163 to -0.0136 ps/mV, where the dividers' fits over 14 FB crossings have
  rms residuals of 0.018 to 0.012 and 0.032 to 0.028 ps. The model's figures: sij_pp_ps 2.8973 to 2.8986 ps,
  sij_div_pp_ps 0.3069 to 0.3048, sij_ring_pp_ps and sij_out_pp_ps within 0.03%; bandwidth, margin, lock time,
  random jitter and spur unchanged.
- taken: yes. The CI run of the final tree gives the figures of record (pending row model_run_time).

## In the CI run of commit a183ad2
With attempt 10 and signoff's bench points at half the cores (attempt record for CI's time), the clean-clone CI
run took 622 to 1064 s a point in the model bench (ss -40 C 1064, ss 125 C 1048, tt -40 C 1020, tt 125 C 976,
ff -40 C 913, ff 125 C 867, tt 25 C 622 s), 1982 to 2264 s of CPU a point, `deck_retries` 0 at every point. The
slowest point is inside design review P8's half time-out (1200 s) and over the plan's 800 s. The clean-clone CI
run of commit 88eaf33 (the same benches) took 629 to 1194 s a point (tt -40 C 1194 s, 6 s inside the 1200 s),
1992 to 2583 s of CPU, `deck_retries` 0, every figure equal to the run of a183ad2. Pending model_run_time.
