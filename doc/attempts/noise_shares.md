# noise_shares (the pump's and the filter resistor's shares of the random jitter)

The plan gives the pump 0.3 ps and the filter resistor R1 0.5 ps of the random jitter (architecture, section
Budgets). The model takes each source through the linear loop and integrates it from 100 kHz to 125 MHz; a share
is the worst ratio's source alone, an estimate from `.noise` and the ring's impulse sensitivity (noise notes). R1
enters as 4kTR1 through the filter; the pump as its on-state `.noise` table at the N = 14 trim, the floor (100 MHz)
times the reset pulse's duty d and the slow part times d^2, scaled by Icp.

## Before (main 4224869: decade noise tables, the filtered bias block)
- run: `python3 benches/loop.py model --corner tt --temp 25`, schematic, commit 7b3ba86 (the cells of 4224869), 2413 s
  (noise notes, results); `pllmodel figures` again on that run's parameter file for the ratios the bench does not
  print (8.6 s).
- result: `rj_ps` 3.17, `rj_r_ps` 0.52, `rj_cp_ps` 0.54 (N = 14, the worst ratio); N = 12 reads R1 0.45 and the pump
  0.50, N = 16 0.58 and 0.57. The last CI run (older blocks, two-point noise form) read the pump 0.51 to 0.57 and R1
  0.46 to 0.59 ps over six points. Both shares lie over their budgets.

## Where the pump's share comes from
- deck: a scratch `.noise` deck outside the project with the bias of the pump deck of `benches/noise.py` (both
  switches on, IREF from the bias block, the output held at the lock voltage through a 0 V source read by a 1 V/A
  transresistance, trim 11, VCTRL 0.3521 V, tt 25 C, `dec 1 1e4 1e8`), run with `tools/spicerun.py`, under 1 s. It
  gives the model bench's `cp_noise` record to four digits: 1.051e-21, 2.044e-22, 1.197e-22, 1.110e-22 and
  1.030e-22 A^2/Hz from 10 kHz to 100 MHz. Each device's squared density, summed by group (they add to ngspice's
  total within 0.1%):

| group (devices) | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|
| replica branch (`Nrn` 47%, `Nrpv` 31%, `Nrpf` 10%, its switches) | 88.7% | 88.7% | 88.7% | 88.5% | 83.1% |
| sources (`Nsn` 5.9%, `Npv` 3.9%, `Npf` 1.2%) | 11.1% | 11.1% | 11.1% | 11.1% | 11.9% |
| reference, DAC slices, vbpf and vbn mirrors | 0.00% | 0.00% | 0.00% | 0.09% | 3.7% |
| the bias block through IREF | 0.00% | 0.00% | 0.00% | 0.02% | 0.89% |
| replica opamp and its zero resistor | 0.2% | 0.2% | 0.2% | 0.3% | 0.4% |
| switches, dump follower | < 0.01% | < 0.01% | < 0.01% | < 0.01% | < 0.01% |

- analysis: the replica opamp holds x at VCTRL, so the current noise of `Nrn` must come from `Nrpv`; vbp moves by
  it over gm of `Nrpv`, and `Npv` (24 fins against 3) copies it eight times into the UP source. A replica device's
  current noise is an eighth of its twin's in the pump (same density, an eighth of the gm), so at the output it
  weighs 64/8 = 8 times its twin: `Nrn` 47.3% against `Nsn` 5.9%, `Nrpv` + `Nrpf` 41.4% against `Npv` + `Npf` 5.1%
  at 1 MHz. With the replica at 1/m of the pump the on-state noise is (1 + m) times the sources' own. The IREF path
  from the bias block, the reference and the mirrors move Iup and Idn together, and the replica loop cancels them
  (both switches are on together in the reset pulse, as in lock); they show only at 100 MHz, where the replica
  loop's gain has fallen. A filter on the pump's reference (IREF) therefore cannot lower the share.
- white against slow: the model weighs the floor by d = 0.0139 (55.6 ps at 250 MHz) and the slow part by d^2. With
  the table set flat at its floor (a scratch copy of the parameter file) `pllmodel figures` reads the pump's share at
  N = 14 as 0.5365 ps against 0.5370: the share is the white floor's, and the flicker below 1 MHz does not count.
- second method: the (1 + m) rule against the deck with the replica at 1/4, 1/2 and 1/1 of the pump (every replica
  device scaled; scratch copies of the cell): the total at 1 MHz is 0.557, 0.335 and 0.224 of the cell's, against
  5/9, 3/9 and 2/9; at 100 MHz 0.576, 0.368 and 0.266, where the uncancelled mirror part grows as the replica weighs
  less. The pump's share with those tables in place of the run's (`pllmodel figures`, tt 25 C records): 0.407, 0.326
  and 0.277 ps at N = 14 (0.433, 0.346, 0.294 at N = 16), against 0.537.
- a sweep to 100 GHz (same deck) shows the replica loop's part peaking near 1 GHz and gone by 3 GHz: it is not white
  over a 55 ps pulse, so the model's floor x d weighs it high; the model's gating was left as it is.

## Where R1's share comes from
- analysis: at a fixed loop shape (R1 C1, R1 C2 and Icp Kvco R1 / N held) R1's output phase noise is
  (2 pi N w C1 / Icp)^2 4kTR1 in band and (2 pi Kvco / w)^2 4kTR1 (C1 / (C1 + C2))^2 above the loop (noise notes, the
  known answers of `NoisePaths.PumpAndResistorKnownAnswers`); with the filter's impedance scaled by 1/a (R1 / a,
  C1 a, C2 a) and Icp a, both fall as 1/a, so the share goes as a^-1/2: as R1, as 1/C1 and as 1/Icp. Of its integral
  at tt 25 C (N = 14), 2% lies from 100 kHz to 1 MHz, 83% from 1 to 10 MHz and 14% above (the run's noise table by
  source): it is set at the loop's bandwidth.
- run: `pllmodel figures` on the tt 25 C parameter file above with the filter netlist scaled by a and the pump's
  `pump`, `pump_dc`, `pump_seed` rows and its `cp_noise` table times a at the same codes (scratch copies; the model
  scales the pump's noise with Icp), 8.6 s each:

| a (R1, C1, C2) | R1 share N = 14 / 16 (ps) | pump share N = 14 / 16 (ps) | bw_min / bw_max (MHz) | pm_min (deg) | lock_us | sij_pp_ps |
|---|---|---|---|---|---|---|
| 1 (10k, 13 pF, 0.65 pF) | 0.521 / 0.580 | 0.537 / 0.571 | 6.23 / 9.93 | 58.6 | 1.739 | 2.48 |
| 1.25 | 0.466 / 0.518 | 0.480 / 0.511 | 6.22 / 9.93 | 59.1 | 1.739 | 2.48 |
| 1.5 (6.67k, 19.5 pF, 0.975 pF) | 0.425 / 0.473 | 0.438 / 0.466 | 6.22 / 9.92 | 59.4 | 1.739 | 2.48 |
| 1.75 | 0.394 / 0.438 | 0.406 / 0.431 | 6.22 / 9.91 | 59.6 | 1.739 | 2.48 |
| 2 | 0.368 / 0.410 | 0.380 / 0.404 | 6.21 / 9.91 | 59.8 | 1.739 | 2.48 |

- result: the share follows a^-1/2 within 0.3%; the loop rows move by under 0.3% (VCTRL's device capacitance is a
  smaller part of C2). To hold the largest reading, 0.59 ps, under 0.5 ps asks a >= 1.39, and Icp at least 1.39
  times the table's 20 uA at 2.45 GHz/V.

## Attempt 1 (pump): the replica at half the pump
- change: `Nrn` 16, `Nrsn` and `Nrsp` 12, `Nrpv` 12, `Nrpf` 4 fins (from 4, 3, 3, 3, 1); the sources, the mirrors
  and the replica opamp unchanged. Cost: Icp/2 in the replica instead of Icp/8, 10.5 uW more at trim 15.
- run: the deck above (floor 3.795e-23 A^2/Hz, 0.368 of the cell's); `pllmodel figures` with that table on the tt
  25 C records; `python3 benches/pump.py --corner C --temp T` at the six points and tt 25 C in a scratch copy of the
  tree, schematic, main 4224869 with this cell, one run a core, 100 to 130 s each. At -40 C and at tt 25 C the
  bench's settling run (power-up from zero) stops on a too-small time step at the bias block's enable inverter
  (`xbias.enb`, at 49 ns at tt -40 C and 127 ns at tt 25 C) on main as well (below), so those points were run with a
  scratch copy of the bench that prints the transfer's figures when the settling run fails.
- result: the pump's share 0.326 ps at N = 14 and 0.346 ps at N = 16 (model, tt 25 C records with this table): over
  0.3 ps. Pump rows (the transfer at seven points, the settling at the three hot points):

| point | slope_err_pct | offset_fc | offset_ps | deadzone_pct | reset_ps | settle_ns | trim_settle_ns |
|---|---|---|---|---|---|---|---|
| main 4224869, tt 25 C | 2.42 | 0.027 | 0.69 | 4.59 | 55.4 | stops | stops |
| attempt 1, tt 25 C | 2.38 | 0.030 | 0.76 | 4.63 | 55.4 | stops | stops |
| main, tt -40 / 125 C | 2.01 / 3.32 | 0.026 / 0.020 | 0.69 / 0.45 | 3.39 / 4.65 | 51.0 / 60.5 | stops / 53.7 | stops / 9.4 |
| attempt 1, tt -40 / 125 C | 2.00 / 3.24 | 0.028 / 0.023 | 0.75 / 0.52 | 3.31 / 4.71 | 51.0 / 60.5 | stops / 53.7 | stops / 9.5 |
| main, ss -40 / 125 C | 1.44 / 2.43 | 0.023 / 0.015 | 0.71 / 0.41 | 4.16 / 3.77 | 65.5 / 77.3 | stops / 64.0 | stops / 13.0 |
| attempt 1, ss -40 / 125 C | 1.46 / 2.38 | 0.025 / 0.018 | 0.77 / 0.49 | 4.08 / 3.78 | 65.5 / 77.3 | stops / 63.9 | stops / 13.0 |
| main, ff -40 / 125 C | 2.73 / 4.62 | 0.031 / 0.026 | 0.69 / 0.49 | 4.28 / 4.88 | 41.3 / 49.0 | stops / 43.5 | stops / 6.7 |
| attempt 1, ff -40 / 125 C | 2.69 / 4.52 | 0.033 / 0.029 | 0.74 / 0.56 | 4.62 / 5.04 | 41.3 / 49.0 | stops / 43.5 | stops / 6.8 |

- kept: no; the rows hold, the share does not reach 0.3 ps.

## Attempt 2 (pump): RC filters on the three sources' gates
- analysis: all of the share is the floor at 100 MHz, and noise that the sources see only below some 20 MHz is slow
  against a 55 ps pulse (gated by d^2). A filter on `Npv`'s gate alone (vbp through 16 kOhm, 0.5 pF to VDD) made it
  worse, 3.06e-22 A^2/Hz at 100 MHz: `Npv` no longer follows the mirrors' noise, which the replica loop had
  cancelled, and 76% of the floor came from the reference, DAC and mirrors and 18% from the bias block through IREF.
  So the gates of all three sources take the same filter: `Nsn` from vbn, `Npf` from vbpf and `Npv` from vbp, each
  through a resistor into a capacitor (to VSS for the NMOS, to VDD for the PMOS), the replica on the unfiltered
  nodes.
- change (scratch copies of the cell, replica at one eighth): 8 kOhm and 1 pF, 16 kOhm and 0.5 pF, 32 kOhm and
  0.5 pF on each gate; and the 8 kOhm, 1 pF form with the replica behind the same vbn and vbpf filters.
- run: the deck above; `pllmodel figures` with each table (tt 25 C records); the pump bench at ss, tt and ff 125 C
  (the points where its settling run runs on main), 8 kOhm and 1 pF; tt 125 C with the replica behind the filters.
- result: floors 1.86e-23, 2.26e-23 and 1.69e-23 A^2/Hz (0.18, 0.22 and 0.16 of the cell's), the pump's share 0.242,
  0.270 and 0.245 ps at N = 14 (0.257, 0.287, 0.260 at N = 16); below the filters' corner the resistors' own noise
  raises the table (1.7e-22 to 2.6e-22 A^2/Hz at 10 MHz, the filter resistors a third to a half of it), which the
  model weighs by d^2. But the filters' time constant, 8 ns plus the diodes' 1/gm times 1 pF (the vbn diode's 1/gm
  rises as the current falls), slows the power-up: with 8 kOhm and 1 pF the error last left its band 164 ns (tt
  125 C), 195 ns (ss 125 C) and 133 ns (ff 125 C) after power-up, over the BIAS state's 128 ns. On the trim steps
  Iup and Idn now move together: the largest |Iup - Idn|/Idn after a step is 1.1 to 1.3% (57 to 60% on main), so
  the window never leaves its 2% band and the bench fails the step as unmeasured. With the replica behind the same filters the steps show again, but the bench read settle_ns 166 and
  trim_settle_ns 105 ns at tt 125 C.
- kept: no; the power-up settling row fails.

## Attempt 3 (pump): the replica a full copy of the pump
- change: `Nrn` 32, `Nrsn` and `Nrsp` 24, `Nrpv` 24, `Nrpf` 8 fins: the replica is the pump's twin with its
  switches always on (commit 8e68f93). Cost: Icp more in the replica, 24.5 uW at trim 15 and 47 uW at trim 31 at tt
  (`cp_tb`). The replica's larger devices also match the pump better (design review, P3; the model bench's ten
  seeds below).
- run: the deck above at trims 11 and 17; the pump bench at seven points as in attempt 1 (the cell of commit 8e68f93,
  filter of main); `make cp_tb` at three corners; the model bench at tt 25 C and tt 125 C
  (`python3 benches/loop.py model --corner tt --temp T`, commit 8e68f93, schematic, two runs side by side on two
  cores).
- result: floor 2.742e-23 A^2/Hz at trim 11 (0.266 of the cell's), 3.995e-23 at trim 17; mirrors and IREF now 16% of
  the floor at 100 MHz (the replica loop's gain falls there), the sources 45% and the replica 38%.
- result, model bench, schematic, commit 8e68f93 (2874 and 2832 s): figures are the model's, an estimate from the ISF
  and `.noise`. The tt 125 C "before" column reads that run's records with the one-eighth cell's on-state table in
  place of its own (the deck above at the run's bias, trim 11, VCTRL 0.3802 V, which gives the run's own record for
  the full replica to four digits; `pllmodel figures`), a diagnostic, not a bench:

| figure | tt 25 C before (main) | tt 25 C | tt 125 C before (diagnostic) | tt 125 C |
|---|---|---|---|---|
| `rj_cp_ps` (N = 14, the worst ratio) | 0.537 | 0.277 | 0.564 | 0.332 |
| pump at N = 12 / 16 | 0.499 / 0.571 | 0.257 / 0.294 | 0.532 / 0.608 | 0.313 / 0.358 |
| `rj_r_ps` (N = 14); N = 12 / 16 | 0.521; 0.450 / 0.580 | 0.521; 0.450 / 0.579 | 0.561; 0.494 / 0.634 | 0.561; 0.494 / 0.634 |
| `rj_ps`, `rj_vco_ps` | 3.174, 3.083 | 3.140, 3.082 | 3.908, 3.825 | 3.881, 3.825 |
| `l1mhz_dbc_hz` | -82.59 | -82.59 | -80.50 | -80.50 |
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | 6.228, 9.932, 58.59 | 6.231, 9.938, 58.59 | | 8.316, 9.927, 58.64 |
| `lock_us`, `sij_pp_ps` | 1.739, 2.48 | 1.739, 2.48 | | 1.795, 6.68 |
| `spur_mm_dbc`, `spe_mm_ps` (ten seeds, trim 11) | -61.6, -148.2 | -71.7, +59.0 | | -75.4, -49.9 |
| floor of the on-state table (A^2/Hz, 100 MHz) | 1.030e-22 | 2.742e-23 | 1.215e-22 | 4.208e-23 |

  At tt 125 C the mirrors and IREF give 38% of the full replica's floor (16% at tt 25 C, 14% of the one-eighth
  cell's at tt 125 C): the replica loop's gain at 100 MHz is lower hot, so less of them cancels, and the 100 MHz
  density lies 38% above the 10 MHz one (3.04e-23). The loop rows move by under 0.1%; the mismatch seeds' static
  phase error falls from 148 to 59 ps (the replica's devices are eight times larger), still over the plan's 10 ps
  (design review, P3).
  Pump rows (pump notes, transfer and settling): every row met at the three 125 C points; at tt 25 C and -40 C the
  transfer rows are met and the settling run stops as on main (above); with the bias block of commit 43e71ee the
  settling there reads 34.8 to 54.4 ns from power-up and 3.7 to 7.1 ns after a trim step, within 0.35 ns of the
  one-eighth cell's. `cp_tb`: mismatch 0.26, 0.71 and 0.20% (tt, ss, ff; limit 2), power 83.8 uW at trim 15 and
  141.5 uW at trim 31 at tt (59.3 and 94.6 before); `cp_start_tb` at the three corners as before to three digits.
- kept: yes (commit 8e68f93). The pump's budget is met at tt 25 C (0.277 ps) and missed at tt 125 C (0.332 ps at
  N = 14, 0.358 at N = 16).

## Attempt 1 (R1): the filter's impedance at 2/3 and Icp at 3/2
- change (a scratch copy, not committed): R1 6.667k, C1 19.5 pF, C2 0.975 pF (a = 1.5); the trim table's
  Icp Kvco / N at 30 uA x 2.45 GHz/V / 14 (`rtl/gen/trim_table.cpp`), whose codes then run 12 to 24 instead of 7 to
  16 (the DAC's 2.5 to 80 uA holds them); the C1 node's preset gate at 96 and 48 fins (from 64 and 32), the VCTRL
  gate as it is.
- run: the scaled model above; `benches/preset_tb.sp` at ss 125 C (the corner where the preset is slowest) with the
  filter of main and four gate sizings (`python3 tools/spicerun.py`, schematic, a scratch copy of the deck including
  the scratch filter; the a = 1.5 rows ran with the pump of attempt 1, main's with main's, 229 to 306 s each); the
  unit tests (`ctest`) with the filter and the table (the planted fault `filter_return` needs its patch's context
  rewritten as well); the model bench at tt 25 and 125 C was started and stopped after 8 minutes when the preset
  result below was in.

| filter, preset gates (VCTRL; C1 node) | preset_settle_ns | c1node_settle_ns | c1node_err_130ns_mv | leak_na |
|---|---|---|---|---|
| main: 10k, 13 pF; 64 + 48; 64 + 32 | 40.2 | 100.4 | 2.29 | 0.794 |
| a = 1.5; gates of main | 69.2 | 146.4 | 11.90 | 0.794 |
| a = 1.5; every gate x 1.5 | 46.2 | 118.4 | 5.08 | 1.191 |
| a = 1.5; every gate x 1.25 | 55.6 | 130.0 | 7.47 | 0.993 |
| a = 1.5; the C1 node's gate x 1.5 | 56.6 | 117.4 | 4.89 | 0.933 |

- result: the model gives R1 0.425 and 0.473 ps (N = 14 and 16, tt 25 C records) and the pump with it 0.438 and 0.466
  ps. The preset cannot hold the plan's two lines at 19.5 pF: the VCTRL gate settles VCTRL within 5 mV of VMID in
  < 40 ns only while the C1 node lies close to VMID (R1 now pulls VCTRL 1.5 times as hard), and the gates' leakage
  (< 1 nA) grows with their width as their resistance falls, so the time and the leakage trade as C1. The best form
  that keeps the leakage (the C1 node's gate x 1.5) settles VCTRL in 56.6 ns against 40 (main 40.2) and the C1 node
  in 117 ns, inside the BIAS state's 128 ns. With the new table 19 unit tests fail: they hold the project's filter
  values (`FilterCaps.TheProjectsFilter`, `Netlist.ProjectFilterReturnsToVdd`, `DeviceCap.AddsToC2InTheLinearLoop`,
  `measure_cli_good_pump_transfer`), the fixture `tests/cases/model_tt_bench.txt` has pump rows at trims 7 to 17
  only (the `ModelFigures` and `Loop` cases, the logic bench), and the model's known answers name the old codes.
- kept: no. It meets R1's budget at the cost of the preset's 40 ns line (by 17 ns) or its 1 nA line; that trade is
  the plan's to make, and taking it asks for new pump rows in the test fixture and new known answers.

## Attempt 2 (R1): the filter at 1/1.7 of its impedance, the preset gates chosen by on-conductance per leakage
- analysis, noise: the share goes as a^-1/2 (above); the largest reading, 0.634 ps (N = 16, tt 125 C), asks
  a >= 1.61. Taken a = 1.7: R1 5.88 kOhm, C1 22.1 pF, C2 1.105 pF (R1 C1 129.9 ns, R1 C2 6.50 ns), C1 9.1 pF larger.
  The table's Icp Kvco / N then held at 34 uA x 2.45 GHz/V / 14: the codes of the table of commit 8e68f93 run 13 to
  28 (36.3 to 72.5 uA) instead of 7 to 16, inside the DAC's 2.5 to 80 uA, and each entry's Icp lies -8.5% to +5.9%
  from 1.7 times its old code's (the 2.5 uA step is a smaller part of the larger currents).
- analysis, preset: what the preset bench shows at ss -40 C (the a = 1.7 runs below, waveforms of VCTRL, the C1
  node and VMID). When PRESET rises the gates share C1's charge with VMID, whose follower cannot sink it: VMID jumps
  from 0.285 V (the bias block still coming up) to 0.615 V within 1 ns and then falls at 6.5 mV/ns (20 to 40 ns),
  about 176 uA out of the 27 pF it now carries; it is back within 25 mV of its final 0.336 V only at 70 ns. The
  bench's error is taken against VMID, so while VMID is high the gates' PMOS halves (Vsg = VMID) carry the charge
  and VCTRL follows VMID within 3 to 4 mV; the error peaks (6.1 mV at 50 ns) where VMID lies some 60 mV above its
  final value and neither half conducts well, and it leaves 5 mV only when the NMOS halves take over. VCTRL's error
  is about I Rc Rv / (R1 + Rc + Rv) for a current I out of C1 through the C1 node's gate (Rc) and through R1 and
  the VCTRL gate (Rv): equal conductance on the two nodes, and as much as the leakage allows at VMID + 60 mV and at
  VDD/2.
- device data (scratch `.op` decks outside the project, `tools/spicerun.py`, one fin each, under 1 s a point): the
  on-conductance with 10 mV across, source at VDD/2 (ideal divider) and raised above it, ss -40 C; the off leakage
  with the far node 0.2 V above (hi) or below (lo) VDD/2, gate off, as the leakage deck biases the gates. In uS and
  pA a fin:

| device | g, VDD/2 | g, +30 mV | g, +60 mV | g, +90 mV | leak hi ss / ff / tt 125 C | leak lo ss 125 C |
|---|---|---|---|---|---|---|
| `nmos_lvt l=40n` | 35.0 | 21.9 | 10.8 | 3.9 | 2.05 / 4.43 / 2.84 | 16.1 |
| `nmos_rvt l=40n` (main) | 8.4 | 2.8 | 0.74 | 0.17 | 2.39 / 5.12 / 3.18 | 2.2 |
| `pmos_rvt l=40n` (main, VCTRL) | 5.5 | 10.8 | 17.4 | 24.6 | 7.62 / 4.09 / 5.68 | 0.03 |
| `pmos_rvt l=80n` (main, C1 node) | 3.0 | 6.1 | 10.0 | 14.3 | 4.21 / 2.27 / 2.84 | 0.03 |
| `pmos_sram l=20n` | 3.0 | 7.9 | 15.4 | 24.5 | 5.23 / 2.73 / 3.75 | 0.03 |
| `pmos_sram l=40n` | 1.8 | 5.0 | 9.9 | 16.0 | 2.84 / 1.48 / 2.16 | 0.03 |
| `pmos_lvt l=40n` | 18.1 | 25.8 | 33.7 | 41.7 | 44.8 / 24.0 / 33.1 | 0.17 |

  The two sides of the leakage deck are two budgets: the NMOS halves leak to the low side (subthreshold, the far
  node their source) and little to the high side, the PMOS halves to the high side. Per pA on its own side,
  `nmos_lvt` gives 2.2 uS cold at VDD/2 against 3.8 for `nmos_rvt`, but `nmos_rvt`'s high-side leakage (5.1 pA a fin
  at ff 125 C) is the PMOS halves' budget, and its 8.4 uS at -40 C is a quarter of LVT's: LVT for the NMOS halves.
  For the PMOS halves at VMID + 60 mV, SRAM l = 20n gives 2.95 uS per pA (ss 125 C) against 2.28 for RVT l = 40n and
  0.75 for LVT (SRAM l = 40n: 3.49, attempt 3). Second method: the sums of these per-fin leakages give the leakage deck's figures within 3% (the 76-fin
  cell below: 0.844 and 0.902 nA against 0.845 and 0.878); and the C1 node's decay with VMID held ideal (below), 18.8 to 20.5 ns,
  against C1 (Rc || (R1 + Rv)) = 19.7 ns from the VDD/2 column.
- change (scratch copies of `spice/lpf.sp` and of the preset decks, not committed): the filter at a = 1.7, each node
  `nmos_lvt l=40n` 26 fins and `pmos_sram l=20n` 64 fins, then 76 fins.
- run: `benches/preset_tb.sp` (a copy including the scratch filter and writing the waveforms) at ss -40 and ss 125 C,
  `benches/preset_leak.sp` (copy) at the seven points, `python3 tools/spicerun.py`, schematic, tree of main 05b7704
  (pump of commit 8e68f93), 150 to 220 s a preset run; a diagnostic copy of the preset deck with the filter's VMID
  port on an ideal VDD/2 (its errors taken against it), ss -40 C. The model: `pllmodel figures` (built from commit
  8e68f93) on the parameter files of the model bench runs of commit 8e68f93 at tt 25 and tt 125 C with the filter
  cell replaced by the 76-fin one and the pump's `pump`, `pump_dc`, `pump_seed` and `cp_noise` records times 1.7 at
  the same codes (as above), 5.4 to 5.7 s each.

| filter, gates on each node | ss -40 C: preset_settle_ns / c1node_settle_ns / c1node_err_130ns_mv | ss 125 C: the same | leak_na, worst point |
|---|---|---|---|
| main (10k, 13 pF): RVT NMOS 64, PMOS 48 (VCTRL) and 32 at l=80n (C1 node) | 65.7 / 140.2 / 9.7 | 33.9 / 94.3 / 1.8 | 0.919 (ff 125 C) |
| a = 1.7: LVT NMOS 26, SRAM PMOS 64 | 57.5 / 127.3 / 6.41 | 29.7 / 103.8 / 3.28 | 0.844 (ss 125 C, low side) |
| a = 1.7: LVT NMOS 26, SRAM PMOS 76 | **50.9** / 121.9 / 5.56 | 19.0 / 98.2 / 2.75 | 0.878 (ss 125 C, high side) |
| a = 1.7, 64 fins, VMID an ideal VDD/2 (diagnostic) | 32.7 / 74.5 / 0.58 | | |

  (main's row: the bias notes' preset results and the pending row `preset_settle`, bias block of commit 730b284;
  not run again here.) The 76-fin cell's leakage, high / low side (nA): tt 25 C 0.136 / 0.005, tt -40 C 0.128 /
  0.000, tt 125 C 0.738 / 0.797, ss -40 C 0.084 / 0.000, ss 125 C 0.878 / 0.845, ff -40 C 0.206 / 0.001, ff 125 C
  0.667 / 0.694.
- result, model (an estimate from `.noise` and the ISF), R1's share at N = 12 / 14 / 16: tt 25 C 0.345 / 0.399 /
  0.444 ps (0.450 / 0.521 / 0.579 before), tt 125 C 0.379 / 0.430 / 0.486 ps (0.494 / 0.561 / 0.634 before); the
  pump's share with it 0.212 and 0.254 ps (N = 14). `bw_min_mhz` / `bw_max_mhz` / `pm_min_deg` 6.217 / 9.916 /
  59.56 at tt 25 C (6.231 / 9.938 / 58.59 before) and 8.291 / 9.903 / 59.60 at tt 125 C (8.316 / 9.927 / 58.64);
  `lock_us` 1.739 and 1.795, `sij_pp_ps` 2.48 and 6.66, as before. The files' `vctrl_cap` rows are the old cell's
  (its gates' own capacitance), which the new gates change by a few fF against C2's 1.1 pF.
- result, preset: met at ss 125 C (19.0 ns against 40; main 33.9) and the leakage held (0.878 nA against 1; main
  0.919); at ss -40 C VCTRL settles in 50.9 ns against the plan's 40 (main 65.7). With VMID held ideal the same gates
  settle in 32.7 ns: the remaining time is VMID's, the follower sinking C1's charge (bias block), not the gates'.
  The other five points of the preset bench were not run.
- kept: no. R1's budget is met at both points with margin, and every preset figure run is better than main's, but
  the preset misses its 40 ns at ss -40 C, so the rule for adopting it does not hold; `spice/lpf.sp` and the trim
  table stay as they are.

## Attempt 3 (R1): the same filter with SRAM PMOS halves at l = 40 nm, the larger share on VCTRL
- analysis: in attempt 2 the error stays under 5 mV while VMID is high and peaks as it comes down, so the preset
  is decided by the drag phase, where the PMOS halves carry and the NMOS halves (10.8 uS a fin at VMID + 60 mV)
  hardly count. The leakage deck's high side is the binding budget (0.878 nA, the PMOS halves about 0.80 of it), and per
  pA there `pmos_sram l=40n` gives 1.74 / 3.48 / 5.6 uS at VMID + 30 / 60 / 90 mV (ss -40 C) against 1.51 / 2.95 /
  4.7 for l = 20n (table above): the same leakage buys about 18% more conductance where the error peaks. Second,
  the waveforms show the varactor stand-in and C2 (1.52 pF at ss) discharging through the VCTRL gate as fast as
  VMID falls (6.5 mV/ns, about 10 uA), against about 4 uA through R1 from the C1 node: VCTRL's error is about
  Rv dV/dt (C2 + Cvar + C1 Rc / R1), whose least for a given Gv + Gc lies near Gv = 0.6 of the sum, not half.
- change (scratch copies as in attempt 2, filter a = 1.7): `nmos_lvt l=40n` 26 fins on each node as in attempt 2;
  `pmos_sram l=40n` 140 fins on each node, then 170 on VCTRL and 115 on the C1 node, then 190 and 100.
- run: as in attempt 2 (`benches/preset_tb.sp` and `benches/preset_leak.sp` copies, `tools/spicerun.py`, schematic,
  tree of main 05b7704, 149 to 220 s a preset run); the 170 / 115 cell at the seven points; `pllmodel figures` (built
  from commit 8e68f93) on the tt 25 and tt 125 C records with that cell and the pump x 1.7, as in attempt 2.

| PMOS halves, `pmos_sram l=40n` (VCTRL / C1 node) | ss -40 C: preset_settle_ns / c1node_settle_ns / c1node_err_130ns_mv / peak error after 14 ns (mV) | ss 125 C: the same | leak_na (ss 125 C, high side) |
|---|---|---|---|
| 140 / 140 | 40.26 / 117.2 / 4.89 / 5.02 | 1.01 / 92.8 / 2.29 / 3.92 | 0.903 |
| 170 / 115 | **0.89** / 122.9 / 5.71 / 4.59 | 1.00 / 98.8 / 2.81 / | 0.918 |
| 190 / 100 | 0.89 / 127.0 / 6.37 / 4.40 | | 0.932 |

  A preset_settle_ns near 1 ns means VCTRL never left 5 mV of VMID after the first nanosecond, when VMID jumps
  (the bench takes the last time outside 5 mV): the figure is a cliff, decided by the peak error of the drag phase
  against 5 mV, so the peak is the margin (8% for the 170 / 115 cell). VMID itself is dragged to 0.619 V at ss -40
  C and reads 0.3365 V at 130 ns (0.3354 V on main's filter, bias notes' bench run of an earlier session; its
  settled value 0.3315 V), which the bench does not judge (bias notes, Open).
- result, the 170 / 115 cell at the seven points (preset_settle_ns / c1node_settle_ns / c1node_err_130ns_mv; leak_na
  high / low side):

| figure | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| preset_settle_ns (plan 40) | 0.64 | 0.59 | 0.69 | 0.89 | 1.00 | 0.43 | 0.52 |
| main, same row (bias notes) | 22.7 | 27.8 | 18.0 | 65.7 | 33.9 | 13.0 | 9.9 |
| c1node_settle_ns | 69.8 | 74.7 | 68.0 | 122.9 | 98.8 | 46.8 | 47.2 |
| c1node_err_130ns_mv | 0.58 | 0.73 | 0.58 | 5.71 | 2.81 | 0.03 | 0.07 |
| vctrl_err_130ns_mv | 0.052 | 0.076 | 0.048 | 0.776 | 0.254 | 0.003 | 0.006 |
| leak_na, high / low side (plan 1) | 0.136 / 0.006 | 0.128 / 0.000 | 0.756 / 0.798 | 0.084 / 0.001 | 0.918 / 0.846 | 0.206 / 0.000 | 0.673 / 0.695 |
| main, leak_na (bias notes) | 0.385 | 0.365 | 0.795 | 0.242 | 0.792 | 0.582 | 0.919 |

- result, model: the filter's values are attempt 2's, so R1's share is attempt 2's: tt 25 C 0.345 / 0.399 / 0.444
  ps and tt 125 C 0.379 / 0.430 / 0.486 ps at N = 12 / 14 / 16 (model, an estimate from `.noise` and the ISF; the
  new cell's gates pass the netlist reader). The trim DAC holds the new codes (13 to 28, 36.3 to 72.5 uA).
- kept: yes, adopted (the commit after this record's): it meets R1's share under 0.5 ps at every ratio at tt 25 and
  tt 125 C (model), the preset under 40 ns and the leakage under 1 nA at the seven points (preset bench, schematic),
  the codes inside the DAC. `spice/lpf.sp` holds the 170 / 115 cell; `rtl/gen/trim_table.cpp` holds Icp Kvco / N at
  34 uA x 2.45 GHz/V / 14 and `rtl/trim_table.svh` is generated again from the seven tables of the tree (codes 14
  to 28, 37.5 to 72.5 uA); `benches/cp_tb.sp` and `benches/cp_start_tb.sp` type the new values. Tests: the 19 that
  failed with the new cell and table (as in R1 attempt 1) now hold the new filter (the ss-scaled values 6.762 kOhm,
  24.31 pF, 1.2155 pF; C2 1.105 pF under the device capacitance; the pump-transfer check's synthetic VCTRL on
  1.105 pF), a step at trim 13 (35 uA) instead of 7, and the one-ratio known answers at the new table's trims
  (ratio 14's cold start at trim 20, the step and ripple presets at trim 21: settle_cycles 48 and 7, sij_pp_ps
  6.67405, sij_preset_pp_ps 6.72295, the trace's 20 MHz part 3.00 and 1.48 ps); the fixture
  `tests/cases/model_tt_bench.txt` gains the pump rows of trims 21 and 28 from `python3 benches/pump.py --corner tt
  --temp 25 --model-rows --trims 21,28` (schematic, tree of 05b7704, 63 s), since the table now reaches trim 28.
  `ctest` passes all 321 (with the table's constant halved in a scratch build six fail, with C1 doubled in the cell
  three); the logic bench (`benches/logic.sh`) reads failures 0. The fault's patch `tests/faults/filter_return.patch`
  is rebased on the new cell (C1 and C2 to VSS): `pllmodel figures` on the tt 25 C records (pump x 1.7) reads
  sij_pp_ps 93.4 ps with it against 2.48 without, over the row's 15. `benches/cp_start_tb.sp` at tt: the start
  current at VCTRL = 0 unchanged (10.37 uA against 10.37), VCTRL's rise over the deck 454.5 mV against 665.2 mV with
  the first cut's filter (1.7 times the capacitance at the deck's fixed trim); `benches/cp_tb.sp` at tt runs (its
  VCTRL held by a source).
- run again on the adopted tree (commit f87c72e, the project's own decks): `benches/preset_tb.sp` at ss -40 and ss
  125 C reads 0.89 and 1.00 ns (c1node_err_130ns_mv 5.71 and 2.81), `benches/preset_leak.sp` at the seven points
  the same leakage to four digits (0.9177 nA at ss 125 C). The release, a scratch copy of the preset deck with PRESET
  falling at 200 ns and HOLD kept high: VCTRL moves by +0.72 mV from 199 to 240 ns at ss -40 C (+0.87 mV with the
  first cut's cell) and by +0.09 mV at ff -40 C, at most +0.89 mV on the way (main -0.04 mV, +0.36 mV at most).
- the generated table itself (its 2.5 uA steps, not the pump x 1.7 at the old codes): `pllmodel figures` on the
  fixture `tests/cases/model_tt_bench.txt` (older cells, tt 25 C, with the pump rows above) reads `bw_min_mhz` /
  `bw_max_mhz` / `pm_min_deg` 6.117 / 9.180 / 59.93 with the adopted cell and table (this tree's build) against
  6.056 / 9.874 / 58.65 with the first cut's (built from 05b7704), rows 6 / 12 / 55; `lock_us` 1.795 and 1.791,
  `sij_pp_ps` 7.00 and 7.05, R1's share 0.383 against 0.498 ps (N = 14) on that file. The highest bandwidth falls
  by 7% as the finer steps bring the top pairs nearer the target.
- not run: the model and loop benches with the new cell and table (the lead's; the model bench measures the pump at
  the new trims itself), the faults under signoff.

## Left open
- The pump's budget stays unmet at tt 125 C after three attempts: 0.332 ps (N = 14) with the full replica (model
  bench, commit 8e68f93), best figure; attempt 2's filters would give about 0.24 ps at tt 25 C but fail the
  power-up settling. With the filter of R1 attempt 1 as well (the scaled model on the tt 125 C records of commit
  8e68f93) it would read 0.271 ps (N = 14) and 0.292 ps (N = 16). The other -40 C and ss, ff points were not run
  with the model bench.
- R1's budget is met by the filter of R1 attempt 3 (adopted): 0.345 / 0.399 / 0.444 ps at tt 25 C and 0.379 /
  0.430 / 0.486 ps at tt 125 C (N = 12 / 14 / 16), the scaled model on the records of the model bench runs of commit
  8e68f93, not yet a model bench run of its own (0.521 and 0.561 ps at N = 14 before). The other points (-40 C, ss,
  ff) were not run with the model.
- The pump bench's settling run (power-up from zero, also the start from the operating point) stops on a too-small
  time step at `xbias.enb` at tt 25 C and at -40 C on every corner on main 4224869, with or without these cells; the
  settling rows there were not run for any attempt.
- The model's pump gating takes the on-state floor as white over the pulse; the replica loop's part is band-limited
  near 1 GHz and weighs less in a 55 ps pulse than the model says.

## In the CI run of commit 0e7e810 (R1 attempt 3 adopted)
Model, an estimate from .noise and the ISF, each ratio's line of the model bench's log, six points and tt 25 C:
R1's share is at most 0.47 ps at every point and ratio but N = 16 at ff 125 C (0.54 ps) and tt 125 C (0.51 ps),
over the plan's 0.5; the pump's share at most 0.39 ps (ss 125 C, N = 16), over its 0.3 at ss 125 C (N = 12, 14 and
16) and tt 125 C (N = 16, 0.32). Both stay on the pending list (r1_share, pump_share) after three recorded
attempts each. The model's estimate for R1 at N = 16 from the tt 125 C records of commit 8e68f93 (0.486 ps) read
low against the bench's own run on the adopted cells (0.51 ps).
