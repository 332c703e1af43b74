# Random jitter and phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of the
loop is an estimate. The model bench simulates two things at each corner point: the ring's impulse sensitivity
function (ISF) from one transient with small charge kicks, and the device noise of one ring stage and of the pump
from `.noise` runs at their bias points. The model (`model/noise.cpp`) turns them into the free-running ring's phase
noise with the relations of A. Hajimiri and T. H. Lee ("A general theory of phase noise in electrical oscillators"),
adds the loop's other sources, shapes each through the linear loop and integrates the output phase noise from
100 kHz to 125 MHz. The jitter of a noiseless transient is never taken as random jitter.

## Method

### Impulse sensitivity

`benches/noise.py` writes the oscillator deck of `benches/oscillator.py` (its loads: bias block, ÷2 and output
converter with 10 fF; its operating-point hints, solved nodes and bank-node levels; its start kick) at the band,
control voltage and supply where the model's cold start for N = 14 locks, and adds a current source into OUTP. It
carries 20 kicks, each a 10 ps pulse (3 ps edges):

| quantity | value | reason |
|---|---|---|
| small kicks | 16, at phases k x 7/16 of a cycle | spread evenly, the guess of the period being the lock frequency |
| large kicks | 4, twice the charge, one after every fourth small kick at its phase | linearity check |
| charge | 0.5 fC (1 fC) | shifts of 0.1 to 1 ps; the large kicks read within 1.1 to 2.8% of the small ones |
| spacing | 7 periods | 3 periods to settle, 3.5 read before the next kick |
| first kick | 9 ns | the start's period rings for some 8 ns (spread of the periods between kicks 0.06 ps at 5 ns, 0.008 ps from 9 ns, tt 25 C); a first kick read from 1.5 or 2.5 ns lay 0.01 to 0.03 rad/fC off its neighbours |
| time step | a period / 100 | |

`measure isf` finds the zero crossings of OUTP - OUTN (both edges) and fits each kick's crossings from 3.5 periods
before it and from 3 periods after it to its successor by least squares, `t = a + c[falling] + (T/2)h + d((h-m)/2)^2
+ dt[after]`, h the half-period index and m the kick's; the quadratic term takes a slow drift of the period, which
would otherwise read as a shift. The kick's phase shift is dphi = -2 pi dt / T (positive when the crossings come
early) and its sensitivity s = dphi / q in rad/C, which is Gamma / q_max: q_max need not be known, since only s
enters the phase noise. The phase of a kick is that of its centroid after a rising crossing. From the small kicks
the tool gives s_rms and s_dc over a cycle (samples joined by straight lines), and `isf_linear_pct`, the rms
difference of the large kicks from the small kicks' curve at their phases over s_rms; above 10% the bench fails. In
a trial at tt 25 C a settle of 2 periods instead of 3 moved s_dc by 5% of s_rms, 3 and 4 agreed within 1%.

### Device noise

The same run gives the stage's node voltages (inputs P3, N3 and outputs OUTP, OUTN of the fourth stage) at eight
phases of the last whole period before the first kick. The `.noise` deck holds one `vco_cell` at each of those
points: inputs from sources, outputs held through 0 V sources, VBN from the bias block loaded by the other three
stages' tails, VCTRL and the bank as at the lock. A 1 V/A transresistance turns the current of OUTP's holding
source into the output, so each device's density at that output is its short-circuit noise current into the node.
`measure ring-noise` adds the squared densities of the stage's own devices (loads, pair, tail, varactor gate
resistors, bank switches) and, apart, of every other device (the bias block through VBN), checks that both add to
ngspice's total within 1%, and writes each at the five decades below.

The pump's `.noise` has both switches on (UP and DN high), its IREF from the bias block, its output held at the lock
voltage through a sense source; `measure on-noise` gives its density at the five decades at the N = 14 trim.

### The decade table

Each source (the stage's devices and the rest at each phase, the pump) is read at one frequency a decade from
10 kHz to 100 MHz: 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz, the points of the deck's sweep `dec 1 1e4 1e8`
(ngspice writes exactly those five). The model joins a table log-log, a power law between adjacent decades,

S(f) = S_k (f / f_k)^a_k,  a_k = log10(S_k+1 / S_k),  f_k <= f <= f_k+1 = 10 f_k,

and above 100 MHz carries the last segment's power law on to the band's top, 125 MHz; it reads no table below
10 kHz or above 125 MHz. A table holds no shape of its own: a source behind the bias block's 20 kHz reference
filter falls faster than 1/f, one with a peak between two decades rises and falls, and each decade reads its own
density. Where a source is white + flicker / f the join lies above it between the decades (the sum is convex in
log-log), by at most 17% mid-decade when the corner lies there: the white + flicker records of the unfiltered
design's tt 25 C run (the test parameter files) give 0.8 to 1.1% more `rj_ps` through the join than through the
sum, and L(1 MHz) within 0.001 dB.

The conversions below need a source's white part apart from its slow part. The floor is a table's density at 100
MHz, where the stage's and the pump's tables have flattened (within 1% and 7% of their 10 MHz values at tt 25 C),
and stands for the white noise near the harmonics of the ring's frequency and of REF, above the table; the slow part
at f is the joined density less the floor, not below zero.

`measure` fails on a table without one of the decades (within 1e-6 of it), with a repeated or out-of-order
frequency, or with a garbled, non-finite, negative or zero density (a power law can't pass through zero); the
model's reader fails on the same fields in a record, and names the old white + flicker form when it meets it.

### Free-running ring

With s(x) the sensitivity, W(x) the stage's floor, E(x, f) its slow part and B(x, f) the rest's joined density at
phase x (each linear in phase between its samples, averaged over 400 points a cycle), the one-sided phase noise at
offset f, w = 2 pi f, is

| part | S_phi(f) | why |
|---|---|---|
| stage, white | 8 mean(s^2 W) / w^2 | each output node's devices, uncorrelated from node to node |
| stage, flicker | 8 mean(s sqrt(E(f)))^2 / w^2 | a slow noise whose level follows the phase: only the dc part of s sqrt(E) converts |
| bias | (8 mean(s sqrt(B(f))))^2 / w^2 | VBN is common to every tail, so the eight nodes add in amplitude |

and L(f) = S_phi / 2. The eight nodes are the two outputs of four stages, each the same waveform shifted by an
eighth of a period, so a mean over one node's cycle serves for all. The tail's own noise reaches both outputs of its
stage and is treated as uncorrelated from node to node (a stated approximation). `l1mhz_dbc_hz` is L(1 MHz) of the
free ring at the measured point.

### Loop

Each ratio runs at its cold start's band, trim and VCTRL; Kvco is the table's slope there and the loop is the
linear loop of the bandwidth figures, L(f) with the sampling delay. Output phase noise by source:

| source | input | to the output |
|---|---|---|
| ring | S_phi of the free ring, scaled by (f_out / f0)^2 from the measured point | \|1 / (1 + L)\|^2 |
| filter R1 | 4 k T R1, T the corner's temperature, R1 with rscale | VCTRL = v / (1 + C2/C1 + j w R1 C2), then 2 pi Kvco / (j w), times \|1 / (1 + L)\|^2 |
| pump | on-state table: floor x d, slow part x d^2, d = reset pulse x fref; scaled by Icp(trim) / Icp(measured trim) | \|2 pi Kvco Z / (j w) / (1 + L)\|^2 |
| reference | L = -150 dBc/Hz, stated, not simulated | N^2 \|L / (1 + L)\|^2 |
| dividers and PFD | 0.1 ps rms of white edge jitter on FB, stated, not simulated: S_phi = 2 (2 pi fref sigma)^2 / fref | N^2 \|L / (1 + L)\|^2 |

The ring's scaling assumes that its frequency is set by node capacitance, so the sensitivity per coulomb rises with
f0 while the noise currents stay. The pump's noise scales with its current because its trim adds slices of one
current density. The pump conducts only in the reset pulse in lock: its white noise is gated by that duty, and its
slow noise is sampled whole in each pulse, so its power goes with the duty squared.

Each source's output phase noise is integrated from 100 kHz to 125 MHz on a grid of 100 points a decade
(trapezoids in ln f) and converted to rms time at the output frequency, sigma = sqrt(var) / (2 pi N fref). `rj_ps`
is the worst ratio's sum of the variances; `rj_vco_ps`, `rj_r_ps`, `rj_cp_ps`, `rj_ref_ps` and `rj_div_ps` are that
ratio's sources alone, and `rj_ratio` names it. `pllmodel figures --noise-csv FILE` writes the worst ratio's L(f) by
source.

## Records

| record | fields | from |
|---|---|---|
| `ring_point` | band, VCTRL (V), f0 (Hz) | the N = 14 cold start and `isf_f0_hz` |
| `isf` | phase (cycles), s (rad/C) | `measure isf`, one a small kick |
| `ring_noise` | phase, the stage's five densities, the rest's five (A^2/Hz, 10 kHz to 100 MHz) | `measure ring-noise`, one a phase |
| `cp_noise` | trim, five densities (A^2/Hz, 10 kHz to 100 MHz) | `measure on-noise` |

They come all or none; a partial set, a repeated `ring_point` or `cp_noise`, a repeated phase, a phase outside
0 .. 1, a missing or extra decade, a negative or zero density, a non-finite or garbled field fails the reader.
Without them `pllmodel figures` prints no `rj_ps` and fails.

## Results

### The decade table, the bias block of commit fc41de6

Model bench (`python3 benches/loop.py model --corner tt --temp 25`), schematic, commit 7b3ba86 (the design of
commit fc41de6: the bias block reads its reference through a 20 kHz filter), the whole bench on one core, 2413 s.
Figures are the model's, an estimate from the ISF and `.noise` of the schematic. The right column reads the same
run's records with the former two-point form (each table's white + flicker / f through 100 kHz and 100 MHz, the
model of commit fc41de6), a diagnostic, not the bench:

| figure | tt 25 C, decade table | same records, two-point form |
|---|---|---|
| `rj_ps` (worst ratio) | 3.17 (N = 14) | 3.31 (N = 14) |
| `rj_vco_ps` | 3.08 | 3.22 |
| `rj_r_ps`, `rj_cp_ps` | 0.52, 0.54 | 0.52, 0.54 |
| `rj_ref_ps`, `rj_div_ps` (stated) | 0.094, 0.030 | 0.094, 0.030 |
| `l1mhz_dbc_hz` | -82.6 | -81.2 |
| of it: stage white, stage flicker, bias | -84.0, -126.6, -88.2 | -84.0, -131.1, -84.4 |
| ring point (band, VCTRL, f0) | 12, 0.3521 V, 3.5019 GHz | |
| `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc`, `isf_linear_pct` | 0.0272, -0.00021, 1.1 | |
| `isf_run_s`, `noise_run_s` | 58, 6 | |

The bias block's table at phase 0.5 (the side carrying the tail) reads 9.1e-19, 2.7e-20, 1.6e-21, 1.26e-21 and
1.27e-21 A^2/Hz from 10 kHz to 100 MHz: it falls 15 dB in the first decade and 12 dB in the second, and is flat
above 1 MHz. The two-point form put 3.8e-21 at 1 MHz, 2.4 times the table. With the join the bias term lies 4 dB
under the stage's own devices, which now set L(1 MHz); the ring's 3.08 ps still lies over the plan's 2.2 ps (L(1
MHz) at most -87 dBc/Hz), and the specification's 5 ps is met at this point. The stage's tables change by under 1%
from 10 to 100 MHz and the pump's by 7% (1.11e-22 to 1.03e-22 A^2/Hz; 1.05e-21 at 10 kHz), so their floors are their
white noise. Other corners were not run with the decade table.

### The pump's and R1's shares

Model bench (`python3 benches/loop.py model --corner tt --temp T`), schematic, commit 8e68f93 (the pump's replica a
full copy of the pump, pump notes; every other cell as in commit 7b3ba86), the two points side by side on two cores,
2874 s (25 C) and 2832 s (125 C). Figures are the model's, an estimate from the ISF and `.noise` of the schematic.
The pump's on-state table at the run's bias with the one-eighth replica gives the earlier cell's share at 125 C (the
same run's records with that table, `pllmodel figures`; a diagnostic, not the bench):

| figure | tt 25 C, replica 1/8 (above) | tt 25 C | tt 125 C, replica 1/8 (diagnostic) | tt 125 C |
|---|---|---|---|---|
| `rj_ps` (worst ratio, N = 14) | 3.17 | 3.14 | 3.91 | 3.88 |
| `rj_vco_ps` | 3.08 | 3.08 | 3.82 | 3.82 |
| `rj_cp_ps`; N = 12 / 16 | 0.54; 0.50 / 0.57 | 0.28; 0.26 / 0.29 | 0.56; 0.53 / 0.61 | 0.33; 0.31 / 0.36 |
| `rj_r_ps`; N = 12 / 16 | 0.52; 0.45 / 0.58 | 0.52; 0.45 / 0.58 | 0.56; 0.49 / 0.63 | 0.56; 0.49 / 0.63 |
| `l1mhz_dbc_hz` (stage white, stage flicker, bias) | -82.6 (-84.0, -126.6, -88.2) | -82.6 | | -80.5 (-82.4, -126.1, -85.0) |
| ring point (band, VCTRL, f0) | 12, 0.3521 V, 3.5019 GHz | same | | 11, 0.3802 V, 3.5016 GHz |
| pump floor (`cp_noise`, 100 MHz, trim 11) | 1.03e-22 A^2/Hz | 2.74e-23 | 1.22e-22 | 4.21e-23 |

Where the shares come from:

- The pump's share is its on-state floor times the reset pulse's duty (0.0139 at tt 25 C); with its table set flat
  at the floor it moves by 0.1%, so its flicker, weighed by the duty squared, does not count. Of the floor the
  replica's devices gave 83% with the replica at one eighth (the loop copies the replica's noise into the UP source
  eight times over) and 25 to 38% with a full copy; the sources' own channel noise is 35 to 45%, and the mirrors and IREF,
  which the replica loop cancels below some 10 MHz, the rest (16% at 25 C, 38% at 125 C). A filter on IREF does
  nothing for it (pump notes, noise).
- R1's share is 4kTR1 through the filter, 83% of it from 1 to 10 MHz. At a fixed loop shape it goes as R1 (as 1/C1
  and as 1/Icp); the filter at two thirds of the impedance with Icp at 3/2 gives 0.43 ps at tt 25 C and 0.46 ps at
  tt 125 C (N = 14), but the preset then misses its 40 ns or its 1 nA (bias and filter notes, loop filter), so the
  filter is unchanged.

Both budgets (pump 0.3 ps, R1 0.5 ps) stay unmet at tt 125 C, and R1's at tt 25 C (attempt record for noise_shares).
Other points were not run with this cell.

### Earlier runs, two-point form

The runs below read each table as white + flicker / f through 100 kHz and 100 MHz, the form the decade table
replaced (design review, P2); their bias terms err high where the block's density falls faster than 1/f.

Model bench (`python3 benches/loop.py model --corner C --temp T`), schematic, the sources of commit 45befaa, one
core each, two at a time, on a shared machine (f0 3.5008 to 3.5021 GHz at every point). Figures are the model's,
from the ISF and `.noise` of the schematic:

| figure | tt 25 C | tt 125 C | ss 125 C | ss -40 C | ff -40 C | ff 125 C | tt -40 C |
|---|---|---|---|---|---|---|---|
| `rj_ps` (worst ratio) | 8.58 (N = 14) | 10.18 (N = 14) | 9.25 (N = 12) | 6.86 (N = 14) | 7.38 (N = 16) | 9.54 (N = 12) | 8.01 (N = 16) |
| `rj_vco_ps` | 8.55 | 10.15 | 9.22 | 6.82 | 7.34 | 9.51 | 7.96 |
| `rj_r_ps` | 0.52 | 0.56 | 0.46 | 0.50 | 0.58 | 0.52 | 0.59 |
| `rj_cp_ps` | 0.54 | 0.56 | 0.55 | 0.57 | 0.52 | 0.51 | 0.56 |
| `rj_ref_ps` (stated floor) | 0.094 | 0.096 | 0.094 | 0.088 | 0.098 | 0.099 | 0.089 |
| `rj_div_ps` (stated jitter) | 0.030 | 0.030 | 0.030 | 0.028 | 0.031 | 0.031 | 0.028 |
| `l1mhz_dbc_hz` | -73.3 | -71.7 | -72.2 | -75.4 | -74.6 | -72.4 | -74.3 |
| of it: stage white, stage flicker, bias | -83.8, -130.7, -73.7 | -82.3, -129.6, -72.1 | -82.4, -127.6, -72.7 | -84.5, -128.7, -76.0 | -84.9, -132.2, -75.0 | -82.5, -133.5, -72.9 | -84.4, -128.0, -74.7 |
| ring point (band, VCTRL) | 12, 0.3555 V | 11, 0.3843 V | 4, 0.3185 V | 7, 0.3619 V | 23, 0.3653 V | 19, 0.3575 V | 14, 0.3856 V |
| `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc` | 0.0276, -0.00014 | 0.0295, -0.00018 | 0.0312, -0.00006 | 0.0300, -0.00012 | 0.0245, -0.00039 | 0.0265, -0.00017 | 0.0279, -0.00037 |
| `isf_linear_pct` | 1.7 | 1.1 | 1.7 | 1.6 | 2.8 | 2.5 | 1.6 |
| `isf_run_s`, `noise_run_s` | 63, 4 | 60, 3 | 72, 3 | 75, 4 | 66, 5 | 68, 6 | 58, 4 |
| `model_stage_s` (whole bench) | 1009 | 930 | 797 | 1211 | 1242 | 1038 | 838 |

The specification's 5 ps is missed at every point run, and the plan's budget of 2.2 ps for the ring (L(1 MHz) at
most -87 dBc/Hz) by three to five times; the worst point is tt 125 C. The ring's noise comes from the bias block:
VBN_VCO, common to the four tails, carries the bias block's noise, and the stage's own devices alone would give
-82.3 to -84.9 dBc/Hz, still over the budget. The pump's share (0.51 to 0.57 ps) exceeds its budget of 0.3 ps, and
R1's (0.46 to 0.58 ps) exceeds its 0.5 ps at five of the seven points. The ISF run takes 58 to 75 s against the 60 s
that the CI budget gives the noise runs. s_dc lies at the method's resolution: the tt 25 C point run again at a
period/80 (a trial, not the bench) read s_rms 0.02757 and s_dc +0.00008 rad/fC, and the flicker term lies 45 dB
under the white one.

The noise tables of the tt 25 C run, summed by device, show where the stage's current noise into OUTP comes from
(A^2/Hz at 100 MHz, white):

| device | phase 0 (OUTP at mid swing, rising) | phase 0.5 (OUTP side carrying the tail) |
|---|---|---|
| bias block, through VBN | 1.0e-22 | 3.4e-20 |
| tail `Ntail` | 1.5e-25 | 4.9e-23 |
| load `R1` | 2.5e-23 | 2.5e-23 |
| pair (`Nin2`, `Nin1`) | 2.8e-24, 2.2e-25 | 3.9e-25, 2.7e-24 |
| varactor gate resistors | 2e-25 | 2e-25 |

The bias term was checked by a second method at tt 25 C, band 11 at 0.36 V (a trial of the same decks, not the
bench): the ring's frequency moved 7.84 GHz/V with a source in series with its VBN (two settled points of the
oscillator deck, +-2 mV), and `.noise` of VBN with the four tails as its load gave 40.8 nV/sqrt(Hz) at 1 MHz
(38 nV/sqrt(Hz) white). Kvbn^2 S_vbn / (2 f^2) gives -72.9 dBc/Hz at 1 MHz, where the ISF's bias term gave -73.7.

#### With the bias block's reference filtered (commit f2c6f10)

This block is not in the design: it stopped benches at -40 C in a clean-clone CI run and the block of
commit 92328c6 was restored (random-jitter attempt record), so the results above without it are the design's.

The bias block now reads the replica's reference drop through a 20 kHz filter and runs its replica at 1/12.5
(bias notes). Same bench, schematic, commit f2c6f10, one core each:

| figure | tt 25 C | ss 125 C |
|---|---|---|
| `rj_ps` (worst ratio) | 3.33 (N = 14) | 4.09 (N = 12) |
| `rj_vco_ps` | 3.24 | 4.03 |
| `rj_r_ps`, `rj_cp_ps` | 0.52, 0.54 | 0.46, 0.56 |
| `l1mhz_dbc_hz` | -81.1 | -79.2 |
| of it: stage white, stage flicker, bias | -84.0, -130.5, -84.2 | -82.6, -125.8, -81.9 |
| ring point (band, VCTRL, f0) | 12, 0.3521 V, 3.5019 GHz | 4, 0.3113 V, 3.5018 GHz |
| `isf_rms_rad_per_fc`, `isf_linear_pct` | 0.0272, 1.4 | 0.0304, 1.7 |
| `isf_run_s`, `noise_run_s` | 56, 7 | 58, 4 |
| `model_stage_s` | 858 | 589 |

The specification's 5 ps is met at both points and the stretch 4 ps at tt. The ring (3.2 to 4.0 ps) still lies over
the plan's 2.2 ps: its L(1 MHz) is now set by the stage's own devices (-84.0 and -82.6 dBc/Hz) as much as by the
bias block, against the plan's -87 in all. The bias term is pessimistic here: the filtered block falls faster than
1/f between 100 kHz and 100 MHz, so the two-point form put 2.4 (tt) and 2.0 (ss 125 C) times the table's own 1 MHz
density at 1 MHz. With Kvbn = 7.84 GHz/V (above) and VBN_VCO's 8.2 nV/sqrt(Hz) at 1 MHz (`benches/vbn_noise.sp`, tt
25 C), Kvbn^2 S_vbn / (2 f^2) gives -86.8 dBc/Hz, where the two-point form's bias term read -84.2; the decade table
reads -88.2 on the block of commit fc41de6 (above), whose second-method check was not rerun.

![output phase noise by source at tt 125 C](../plots/phase_noise_tt125.png)

The plot (`tools/noise_plot.py` on the tt 125 C `noise_by_source.csv` of the CI run of commit 0e7e810, N = 12)
shows that point's worst ratio: above the loop's bandwidth the output follows the free ring, which carries the
integral; below it the loop holds the ring and the pump and R1 lie 9 to 25 dB under it. VBN_VCO carries 4.95 to
10.82 nV/sqrt(Hz) at 1 MHz over the six points (bias bench, same run), and the ring's bias term reads -86.8 to
-92.2 dBc/Hz there (model bench, same run).

## Tests

| test | known answer |
|---|---|
| `KickAnswers.KnownShiftPhaseAndSign` | a sine whose phase steps by s(x) q at 24 kicks: each phase within 2e-4 cycles, each s within 0.3%, an advance is a negative shift |
| `Isf.KnownRmsAndDc` | s = S0 (0.3 + cos 2 pi x): dc 0.3 S0, rms S0 sqrt(0.59); linear kicks read under 1% |
| `Isf.LargerKicksNotLinearFail` | large kicks with 1.5 times the shift read over 10% |
| `Isf.FewKicksGapsAndNoLargerKickFail`, `KickAnswers.CloseKicksOutsideKicksAndEmptyFail`, `KickAnswers.LargeShiftIsNotSmall`, `ReadKicks.GoodMissingAndGarbled` | fewer than 8 kicks, a gap over 0.2 cycles, no large kick, kicks 4 periods apart, a kick outside the wave, zero charge, a shift of an eighth of a period, a missing or garbled kick table |
| `NoiseGroups.StageAgainstTheRest` | a table of devices and parts at the decades: the stage's and the rest's sums; a total they do not make, no stage device, no total, a negative density |
| `DecadeDensity.EachDecadeReadAndBadTablesFail`, `measure_cli_noise_decades` | a sweep of two points a decade gives each decade's own value; `ring-noise` and `on-noise` print the known squares of a wrdata table; a missing decade, a repeated or out-of-order frequency, a garbled, nan, negative or zero value, a frequency 1e-5 off its decade, the old `--f-flicker` option fail with a message |
| `DecadeJoin.PowerLawsBetweenDecadesAndItsEnds` | a table of power laws (-20 dB, 0, +10 dB a decade) read back between decades within 1e-9; the last slope carried to 125 MHz, nothing read below 10 kHz or above 125 MHz, a zero density fails; floor and slow part |
| `DecadeJoin.FilteredSourceIntegratesToItsClosedForm` | S0 / (1 + (f/20 kHz)^2) at the decades integrates over 100 kHz .. 125 MHz to S0 fc (atan(f2/fc) - atan(f1/fc)) within 2%, and as the ring's bias term to (8 a / 2 pi)^2 S0 (1/f1 - 1/f2 - (atan ...)/fc) within 2%; at 1 MHz the join reads the table, where a two-point fit reads over 2.4 times it |
| `RingNoise.WhiteFlickerTableReadsAsTheTwoPointForm` | white + flicker / f tables (stage, bias varying with phase, pump) at the decades against the two-point form written out in the test: L(1 MHz) within 0.01 dB, the ring's share 0 to +2% (1.2% here), the pump's within 0.5% |
| `JitterBand.KnownOutputPhaseNoiseOver100kHzTo125MHz` | a loop without gain, a ring whose white falls as 1/f^2 and whose bias gives a flat S_phi: `jitter_budget`'s default band gives 8 (a/2 pi)^2 W (1/100 kHz - 1/125 MHz) + (8 a/2 pi)^2 B0 / (10 kHz)^2 (125 MHz - 100 kHz) within 5e-4; each part over 30% of the sum, so either edge moved shows |
| `ModelFigures.RandomJitterIsTheNoiseTableIntegratedOver100kHzTo125MHz` | `pllmodel figures --noise-csv` spans exactly 100 kHz .. 125 MHz and `rj_ps` is its total integrated there within 0.4%, on the bench file (a band from 1 MHz reads 1.3% low) and on it with a bias rising as f^2 (a band to 100 MHz reads 10% low) |
| `NoiseIntegral.WhiteAndOneOverFSquaredKnownAnswers` | 1e-12 rad^2/Hz gives 0.5082 ps at 3.5 GHz; 1/f^2 integrates to 1/f1 - 1/f2 |
| `NoisePaths.FirstOrderLoopShapesRingAndReference` | L = fc / (j f): the ring's A/f^2 gives A/fc (atan(f2/fc) - atan(f1/fc)), the reference N^2 S fc (atan ...); the ring through H fails it |
| `NoisePaths.RingIsHighPassAndReferenceLowPass` | the plan's loop: ring suppressed at 100 kHz, passed at 125 MHz; reference N^2 at 100 kHz |
| `NoisePaths.PumpAndResistorKnownAnswers` | in band the pump gives (2 pi N / Icp)^2 and R1 (2 pi N w C1 / Icp)^2; far above the loop R1 gives (2 pi Kvco / w)^2 over the R1, C2 divider |
| `RingNoise.WhiteKnownAnswerOverEightNodes`, `RingNoise.FlickerAndBiasTakeTheDcPart` | constant s and W: 8 s^2 W / w^2; L = S_phi / 2; s = a + b cos: flicker 8 a^2 (F/f - F/100 MHz), bias (8 a)^2 (BW + BF/f) at a decade, white 8 (a^2 + b^2/2) W |
| `NoiseRecordsRead.MissingPartialAndGarbledFail`, `NoiseSetup.ScalesPumpAndRingAndFailsWithoutRecords` | each missing record, repeats, bad phases, the old two-point form, a missing or extra decade, garbled, nan, inf, negative and zero densities; the pump scaled by current, its floor by the duty and its slow part by the duty squared, the ring by (f_out / f0)^2, 4 k T R1, -150 dBc/Hz |
| `ModelFigures.EachFigureIsTheWorstItemNotTheFirstOrTheLast` | `rj_ps` is the largest of the three ratios' lines, and that ratio is neither the first nor the last |
