# lock_sign (the loop's static phase offset)

The row counts reference cycles on transistors, among the last ten of the loop bench, whose pump charge has the
wrong sign for the phase error; errors within the measurement's 1 ps resolution are not counted. In lock the
phase error settles where the charge per cycle is zero, so the row holds only if that static offset, the pump's
charge at zero skew divided by Icp, stays well inside 1 ps. The loop bench at ff -40 C (CI rehearsal of commit
1c62fdf) crept towards about +1.4 ps and counted two cycles at +1.00 and +1.04 ps with negative charge.

All figures below come from one diagnosis deck outside the project: the pump bench's transfer deck (PFD, pump,
filter and bias block, REF and FB through 1 kOhm with 20 ps edges, schematic with 0.15 fF wire loads) cut to its
first zero-skew cycles, with the four pump switches' channel currents saved. Each figure is the charge of the
third cycle, read from the filter's capacitor voltages, divided by the pump's DC current, so it is the static
offset in ps (negative: the DN switch conducts longer). A second method, the integral of the two VCTRL
switches' channel currents, read 0.1 to 0.2 ps more positive in most of the 283 runs (it leaves out the charge
that the switches' gates couple into VCTRL) and up to 0.68 ps apart in a few runs at ff -40 C, trim 7. Cases
are (corner, temperature, trim); trims 7 to 17 are the ones the trim table uses.

## Analysis

With the first output stage (UP from the flop's y through a pass gate and an inverter, UPB through two
inverters, DN and DNB the same) each switch pair broke before it made: at every edge both of a side's switches
were off for a few ps, and the DN source's node ns fell 0.15 to 0.22 V, the UP source's node ps rose 0.03 to
0.20 V. The charge that a side delivers is its source current times the time from its dump switch turning off
to its VCTRL switch turning off, and those two edges ran through different gate types on the two sides (the
pass gate on UP's dump switch and DN's VCTRL switch). Offsets at nine cases: -1.73 (ff -40, 7), -0.83 (ff -40,
11), -0.69 (ff 125, 7), -0.36 (ss -40, 17), -0.09 (ss 125, 13), -0.91 (tt -40, 9), -0.83 and -0.43 ps (tt 25, 9
and 14). Any sizing change scaled with the corner's gate delay, so it moved ss 125 C and ff -40 C apart.

## Attempt 1: sizing and device types in the first output stage
- change: 100 fF on the DN source's gate; slvt dump switches (either side, both); the DNB driver's pull-down at
  one fin; all four output drivers at four fins; the pass gates at two and three fins.
- run: the diagnosis deck at two to nine cases each.
- result, at (ff -40, 7) and (tt -40, 9) against -1.73 and -0.91 ps: decoupling -2.20 ps at the first; NMOS
  dump switch slvt -0.62 and +0.62; PMOS dump switch slvt -2.07 and -2.00; both slvt -0.96 and -0.47; DNB
  pull-down at one fin -0.23 and +0.57; drivers at four fins -3.05 and -0.97 (+0.99 at ss 125, 13). Pass gates
  at two fins: -2.73 (ff -40, 7), +1.11 (ss 125, 13), +1.28 (ss -40, 17), +0.40 (tt 25, 14); at three fins
  -2.80, +1.57, +1.85, +0.77. Slower falling edges on both DN drivers: -0.97 (ff -40, 7), -1.51 (ss 125, 13).
- kept: no.

## Attempt 2: UP and UPB from both paths
- change: UP and UPB each driven from the pass-gate path and from a path through an extra inverter, in shares
  of 1:1, 1:2, 1:3 and 2:3; the path swapped outright; weak cross-coupled inverters between the complements.
- run: the diagnosis deck at six to nine cases each.
- result: the 1:2 share gave -0.93 to +0.34 ps at six cases, but the same circuit with the 0.15 fF wire loads of
  its three new nodes read -1.22 ps at tt 25 C, trim 14, and -0.92 ps at ss 125 C, trim 13: the offset moved by
  more than the timing it was trimmed with. The swap mirrored the offsets (+1.73 ps at ff -40 C), the
  cross-coupled inverters gave +0.39 to -1.15 ps.
- kept: no.

## Attempt 3: make-before-break steering
- change: each pair driven by two cross-coupled gates, so that a side's second switch only moves after its first
  has: NORs on the UP pair (UPB falls before UP rises, UP falls before UPB rises), NANDs on the DN pair. The same
  NAND pair on both sides, tried as well, broke before it made on the PMOS pair.
- run: the diagnosis deck at nine cases.
- result: the source nodes moved 0.02 to 0.07 V instead of up to 0.22 V. Offsets -0.79 to +1.44 ps: the NORs took
  one input straight from the flop's y, a slow and loaded edge, the NANDs both from inverters, so ss 125 C moved
  to +1.44 ps. The NAND pair on both sides let ps rise 0.23 to 0.29 V and read up to -6.8 ps.
- kept: no.

## Attempt 4: make-before-break steering through matched stages
- change: every gate input from an inverter chain (yub, yuc, yud on the UP side; ydb, ydc on the DN side), so
  that each side's window opens through one stage more than it closes, the same kinds of stage on both sides;
  y of both flops carries the same load; dummy gates load yub, yud and ydc as their partners are loaded. With
  that, -0.68 to -0.86 ps at nine cases. One fin more in the first series PMOS of the UP NOR (5 against 4)
  centres it.
- run: the diagnosis deck at nine cases, and with 0.3 fF added on UPB and DN and 0.15 fF on yuc.
- result: -0.60 to -0.17 ps at nine cases (ff -40, 7: -0.60; ss 125, 13: -0.17; tt 25, 9: -0.51). With the added
  loads (run before the dummies' outputs had their own wire loads) -0.59 to +0.64 ps. At trim 15, ff -40 C, -0.48 ps, as the first stage (-0.47 ps): the gain is at the low
  trims.
- loop bench with it (schematic, one run a corner, loop notes): sign_err 0 at tt 25, ss 125 and ff -40 C, with
  lock_pe_ps 1.89, 16.59 and 10.19. At ss and ff the ÷2 started one ring period away (375 and -196 ps), so the
  ff run ended at +4.4 ps, still settling, and did not show the loop at its static offset. The pump bench's
  four-ns cycles read -0.030 and -0.036 fC at trims 7 and 12 at ff -40 C (-1.3 and -1.0 ps at their currents;
  -0.056 and -0.043 fC before). About half of the difference from the diagnosis deck's pulse window is the
  charge between pulses, -0.007 to -0.008 fC a cycle at every corner in the diagnosis deck (the pump's output
  read about 1.1 nA out of VCTRL, with the bench's 1 GOhm shunt on every node).
- CI run of commit f2b7635 (the same detector; the start deck's nodesets moved the operating point slightly
  and the ÷2 resolved as in its pre-run at every corner): ff -40 C started 89.5 ps from lock, settled in 9
  cycles, and crept to +1.05 and +1.12 ps at its last two cycles with one cycle counted wrong-sign (two with
  the first stage); tt and ss 0. The loop's zero-charge point at ff -40 C, trim 11, therefore lies near
  +1.2 ps, as the pump bench's four-ns cycles predict and the diagnosis deck's pulse window does not: the
  charge between pulses and the VCTRL level of the loop are not in that window.
- kept: yes (`spice/pfd.sp`); the row stays on the pending list with 1 cycle.

## Where it stands

The pulse window is now within 0.6 ps at every case tried, and the rest of the offset at ff -40 C is charge
that flows between pulses (about -0.008 fC a cycle in the diagnosis deck; about 1.1 nA out of VCTRL through
the pump's output at every corner, of it about 0.37 nA the deck's 1 GOhm shunt) together with the window's part at the loop's own VCTRL. A fifth attempt would trace that
current (switch leakage, the replica and dump-follower inputs on VCTRL) and measure the zero-charge point on
the loop's own VCTRL and trim before a loop run.

## The row judged from the loop's resting point

The design review of the calibrated loop (findings X10 and Y3) showed that the row judged cycles inside the loop's
static offset, where every cycle pumps toward the resting point against the sign of its own error, which is the
right correction. The row now judges every compared cycle of the settling run more than 3 ps from the resting
point (the mean error of the last ten cycles), with VCTRL's device capacitance in the net charge, and the
resting point is an own row (static_offset, within +-5 ps). This is a change of the measurement, not of the
design: the detector and the pump are as in attempt 4.
- CI rehearsal of commit 23f51ab (schematic): sign_err 0 at tt 25 C (13 cycles judged above the resting point,
  43 below; static offset -0.54 ps) and at ss 125 C (12 and 45; -2.52 ps). Its ff -40 C loop bench stopped before
  the loop run (failure notes).
- loop bench of the final version at ff -40 C, run once outside CI: sign_err 0, 11 cycles judged above the resting point and 41
  below, static offset +0.42 ps (2 ps step, 74 REF cycles from 87.4 ps). The row is met at the three corners and
  is off the pending list; the wrong-sign cycles of attempt 4 lay inside the 3 ps around the resting point.
- loop bench at ss 125 C on the oscillator's 670 ohm loads (cells of commit 20c8bda, schematic, one run
  outside CI): sign_err 1 (13 above, 41 below, static offset -2.03 ps). The one wrong cycle lies 3.49 ps above
  the resting point on the first swing and carries -0.002 fC. The judged cycles' charges fall on one line
  (-0.229 fC at -3.01 ps, -0.525 fC at -11.34 ps) whose zero lies about 3.45 ps above the resting point: the
  mean of the last ten cycles is still on the slow tail (+0.12 ps a cycle at the end of 80), so the row's
  reference sits below the loop's zero-charge point by more than half its 3 ps margin. Open; the next step is
  the reference from that line's zero (a library change with its own tests), or a longer settling run.

## Attempt 5: judged from the loop's zero-charge point (design review Z2, Z5)
- change (a change of the measurement, not of the design): `measure loop` judges each cycle from the loop's
  zero-charge point instead of the mean error of the last ten cycles. That point is the zero of a least-squares
  line of net charge (VCTRL's device capacitance included) against phase error over the settling run's compared
  cycles within 15 ps of it, iterated from a fit over all of them until the set stops changing (at most 20 fits,
  at least 10 cycles); the 3 ps margin stays. `static_offset_ps` reports that point. The line's slope must have
  the pump's sign and lie within 20% of the pump's slope at the loop's trim (`pllmodel pump` on the pump rows
  that the bench measured), or the bench fails; it prints `zero_slope_ua`, `zero_slope_ratio`, `zero_cycles`
  and `pump_slope_ua`. The detector, the pump and the filter are as in attempt 4.
- run 1: the loop bench at ss 125 C as it stood (commit 92328c6, schematic, 3 ps step, 80 REF cycles from
  89.6 ps, band 4, trim 14; loop run 1421 s, bench 1807 s, beside other helpers' benches): sign_err 1 (13 above
  and 41 below the resting point), static offset -2.03 ps, as in the record above. The new `measure loop`
  (commit bb24fa5) on that same waveform: sign_err 0, 12 cycles judged above and 66 below the zero-charge
  point, zero-charge point +1.45 ps (3.48 ps above the mean of the last ten cycles), slope 35.13 uA against the
  pump's 34.46 uA at trim 14 (ratio 1.020), 69 cycles in the line (the errors from +10.6 ps on; the step's
  first ten cycles lie outside the window). With windows of 5, 8, 10 and 20 ps the zero reads +1.50, +1.52,
  +1.48 and +1.45 ps (19 to 70 cycles), over every cycle +1.61 ps: the point does not lean on the window.
- run 2: the loop bench with the change at tt 25 C (commit f65fd0e, schematic, band 12, trim 11, 80 REF cycles
  from 90.0 ps; loop run 1510 s, bench 1997 s): sign_err 0, 14 cycles judged above and 56 below, zero-charge
  point +2.17 ps, slope 31.34 uA against the pump's 29.59 uA at trim 11 (ratio 1.059), 68 cycles in the line;
  the last ten cycles average -0.49 ps (2.66 ps below the zero), still ramping +0.1 ps a cycle.
- run 3: the loop bench with the change at ss 125 C (commit f65fd0e; loop run 1486 s, bench 1902 s): the same
  waveform as run 1 (every transistor figure alike) and the same figures as its new measurement in run 1:
  sign_err 0, 12 and 66 judged, +1.45 ps, 35.13 against 34.46 uA, 69 cycles; the bench's own pump record at
  trim 14 reads a zero-charge skew of +0.434 ps and 0.424 ps of offset over Icp.
- run 4: the loop bench with the change at ff -40 C (commit 193cb87, the same bench, tools rebuilt at 83b9065;
  band 23, trim 11, 73 REF cycles from 89.7 ps; loop run 1144 s, bench 1594 s): sign_err 0, 12 cycles judged
  above and 49 below, zero-charge point +2.27 ps (the last ten cycles average +0.60 ps and still ramp +0.15 ps a
  cycle), slope 33.06 uA against the pump's 33.69 uA at trim 11 (ratio 0.981), 54 cycles in the line; the
  bench's pump record reads +0.81 ps of zero-charge skew at trim 11.
- against the pump bench (design review Z5): the pump bench's zero-charge skew at the loop's trim is +0.43 ps at
  ss 125 C, trim 14 (`--model-rows --trims 14`, commit f65fd0e) and +0.81 ps at tt 25 C, trim 11 (the loop
  bench's own pump record) and at ff -40 C, trim 11; the loop's zero lies 1.01, 1.36 and 1.46 ps above them,
  outside the 1 ps that the review asks for. The bench's FB rises 20-80% in 12.1 ps (20 ps ramps through 1 kOhm, as REF), the loop's FB from the
  TSPC divider in 6.5 ps (ss 125 C waveform), and the detector's zero moves with FB's edge: the pump bench in a
  scratch copy with FB's ramp shortened (its 50% crossing kept), trim 14, ss 125 C, reads +1.90 ps at 7.25 ps
  and +2.30 ps at 6.04 ps of FB rise. At the loop's FB edge the bench would read about +2.1 ps, 0.7 ps above the
  loop's zero; the rest (VCTRL at 0.317 V in the loop against VMID 0.3325 V in the bench, FB's edge shape) was
  not separated. The pump bench's zero-charge skew therefore stands for the loop's only with FB driven as the
  divider drives it.
- kept: yes (`measure/loop_figures.cpp`, `benches/loop.py`); lock_sign reads 0 at tt 25, ss 125 and ff -40 C,
  one run a corner outside CI, 0 at ss 125 C on the waveform that counted 1.
