# Oscillator notes

## Design

The ring (`spice/vco.sp`) has four `vco_cell` stages with one crossed pair of wires. Each stage is an
`nmos_lvt` pair (nfin 128) with 650 ohm loads and an `nmos_lvt` l=40n nfin 50 tail on VBN_VCO. Every output
carries a fixed 39 fF, a MOS-varactor fine tune and a five-bit bank (Cu = 2.1 fF, switches nfin 9*2^k). A bank
bit at 1 adds capacitance (lower frequency); a higher VCTRL gives a higher frequency. An on switch has its gate
on the band bit, at VDD, so its resistance follows VDD; with 3*2^k fins that alone pushed the ring by about
-95 MHz/V at tt 125 C (band 9: -133 MHz/V, against -67 and -42 MHz/V with two and four times the fins and
-38 MHz/V with every bit off, one run each, pushing bench below).

The tails come from the bias block (`doc/notes/bias_lpf.md`): a 1/50 replica of a stage at full switch is held
to a drop of 5 uA x 65 kOhm below VDD, so the tail current does not follow VDD and its own drain sensitivity
(0.36% for 10 mV at l = 40 to 320 nm: longer tails do not help in these cards) cancels against the replica's,
whose drain follows VDD as the ring's does. Tail current 0.44 mA at tt (bias bench), swing I x 650 ohm.

### Varactor

Each output carries five MOS varactors, gate on the output and source, drain and body on VCTRL. VGS is the
output's level less VCTRL; since the loop filter returns to VDD and the output's level is VDD less the swing,
the varactors see VDD - VCTRL, which the loop holds. Raising VCTRL lowers VGS, removes inversion charge and
raises f (UP raises VCTRL).

`benches/varactor_tb.sp` measures nfin 10 slices as the ring uses them (gate at VDD - 0.1 V, channel swept
0.1 to 0.675 V), by `.ac` at 1 GHz and by a transient ramp of VCTRL at 50 mV/ns; the two agree within 0.11% at
every point of tt, ss and ff at -40 and 125 C and tt 25 C. The VCTRL of the steepest slope and the swing of C
(fF a fin) from 0.1 to 0.675 V, `.ac`:

| device (l) | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| sram (80n) | 0.213 / 0.117 | 0.188 / 0.121 | 0.237 / 0.114 | 0.138 / 0.079 | 0.188 / 0.079 | 0.237 / 0.182 | 0.263 / 0.164 |
| rvt (80n) | 0.287 / 0.140 | 0.263 / 0.146 | 0.312 / 0.133 | 0.237 / 0.106 | 0.263 / 0.098 | 0.312 / 0.211 | 0.338 / 0.189 |
| lvt (80n) | 0.338 / 0.152 | 0.338 / 0.159 | 0.362 / 0.144 | 0.287 / 0.118 | 0.338 / 0.108 | 0.362 / 0.226 | 0.412 / 0.203 |
| slvt (80n) | 0.412 / 0.160 | 0.388 / 0.166 | 0.438 / 0.152 | 0.362 / 0.124 | 0.388 / 0.114 | 0.438 / 0.235 | 0.463 / 0.213 |
| slvt (40n) | 0.412 / 0.081 | 0.388 / 0.084 | 0.438 / 0.077 | 0.362 / 0.064 | 0.388 / 0.059 | 0.438 / 0.117 | 0.463 / 0.106 |

Every slice adds 0.023 fF a fin in depletion. In the ring the output's mean sits about 0.14 V below VDD (swing
0.28 V full), which moves each step about 40 mV lower in VCTRL than the bench's gate level gives; with four
equal slices (sram, rvt, lvt, slvt at l=80n, 32 fins each) the slope fell from 2.2 to 0.5 GHz/V across the
window at tt (band 12). The slices therefore lean to slvt and stagger its length, placed with a fit of the
bench's C-V curves (shifted and averaged over the swing) to three quick ring runs:

| slice | device | fins | role |
|---|---|---|---|
| Nv1 | sram l=80n | 8 | low end of the window |
| Nv2 | rvt l=80n | 8 | below VMID |
| Nv3 | slvt l=80n | 48 | around VMID |
| Nv4 | slvt l=40n | 32 | softer edge |
| Nv5 | slvt l=20n | 64 | reach above VMID |

## Bench

`benches/oscillator.py` is the one oscillator deck writer: `measure_points(folder, header_path, netlist_path,
points, guesses=None, name="points", bank_v=None)` takes (band, VCTRL, VDD) points and returns settled
frequencies in Hz. The deck holds the ring, the bias block (EN on VDD, IREF through 30 kOhm to VDD) and its
real loads: `div2` on VBN_DIV and `c2c` (EN on VDD, VBN_C2C) whose outputs carry the 10 fF of its specification.
`benches/vco.py` and the model/loop bench both call it.

What settles slowly is the bank: an off switch leaves its node floating behind the bank capacitor, and that
node charges through the switch on each negative swing. With the old start (`.ic` on a stage's outputs at VDD
and VDD - 0.25 V) the nodes began near -0.08 V and rose for 50 to 80 ns (to +0.04 V at tt 25 C, +0.06 V at
ss 125 C), and the frequency fell with them: a read 4 to 8 ns in was 0.08% fast at tt and 0.14% fast at
ss 125 C. The deck now starts from the balanced operating point (no `.ic` on the ring; the outputs then sit at
the oscillation's mean), puts every bank node at its settled level from one 80 ns calibration run of band 0
(all switches off, `bank_levels`), and kicks the ring with 40 fC of differential charge. `.nodeset` hints at
the balanced levels and `rshunt=1e12` let the operating point converge at -40 C with VCTRL high. The frequency is the
mean of 8 periods after 1.5 ns, with a step of a period/80 (at most 4 ps).

Check against one long run (300 ns, 20-period windows, plain start, same step; schematic):

| point | settled read | long run, 280-300 ns | difference | read time |
|---|---|---|---|---|
| tt 25 C, band 12, VMID | 3.43700 GHz | 3.43696 GHz | +0.001% | 4.8 s |
| ss 125 C, band 4, VMID | 3.59334 GHz | 3.59370 GHz | -0.010% | 3.5 s |

The frequency depends on the time step: at tt 25 C band 12, a period/50 step read 0.15% lower than a period/80
step. Points compared with each other (a Kvco curve, the pushing pair) share their step.

Runs of `benches/vco.py`: the bank calibration; the end bands at VMID; all 32 bands at 0.20 V, VMID and
VDD-0.20 V; a 25 mV grid within VMID +-0.1 V in the bands that the search picks for 3.0, 3.5 and 4.0 GHz;
pushing with VDD and VCTRL both moved +-10 mV in the 3.5 GHz band; and the drift runs. The figures come from
the measure tool (`measure vco`), as in the table below; `pushing_mhz_v` is the absolute value of
`kvdd_mhz_v`, and `power_mw` is the supply power of the whole deck (ring, bias block, divider, converter) in the
calibration run.

| figure | measure |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency measured with VCTRL in 0.20 V ... VDD-0.20 V |
| overlap_min_pct | least overlap of adjacent bands (by f at VMID), in percent of the narrower span |
| kvco_ghz_v | slope at VMID in the 3.5 GHz band (central differences on the 25 mV grid) |
| kvco_spread_pct | largest deviation of the slope from its VMID value within VMID +- one band step, over the three picked bands |
| reach_steps | least over the picked bands of (f(VDD-0.2) - f(VMID)) / step up and (f(VMID) - f(0.2)) / step down |
| kvdd_mhz_v, pushing_mhz_v | (f(VDD+10 mV) - f(VDD-10 mV)) / 20 mV with VDD-VCTRL held, 3.5 GHz band; and its magnitude |
| band_n14 | band that the search picks for 3.5 GHz |
| drift_margin_mv | VCTRL's least distance inside the pump's window after a search at one supply end and a drift to the other |

## Figures

Bench `benches/vco.py` as above, schematic as committed, one run a point (`python3 benches/vco.py --corner X
--temp T`, two runs at a time beside other jobs on the machine):

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | reach steps | Kvdd MHz/V | drift margin mV | band (3.5) | run_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.070 | 5.929 | 79.8 | 2.40 | 13.2 | 2.08 | 1464 | 105.6 | 12 | 453 |
| tt | -40 | 2.125 | 6.075 | 79.1 | 2.45 | 2.5 | 2.32 | 1285 | 100.4 | 13 | 479 |
| tt | 125 | 2.014 | 5.751 | 79.7 | 2.31 | 8.7 | 2.09 | 1557 | 94.1 | 10 | 448 |
| ss | -40 | 1.692 | 4.802 | 72.5 | 2.89 | 24.3 | 1.10 | 1761 | 87.5 | 6 | 482 |
| ss | 125 | 1.581 | 4.545 | 75.4 | 2.60 | 21.8 | 1.49 | 1785 | 87.8 | 4 | 361 |
| ff | -40 | 2.770 | 7.837 | 82.5 | 2.14 | 19.9 | 3.08 | 995 | 99.8 | 22 | 434 |
| ff | 125 | 2.649 | 7.408 | 81.5 | 1.83 | 11.4 | 2.16 | 1397 | 96.5 | 19 | 401 |

Against the specification's rows (fmin <= 3.0, fmax >= 4.0, overlap >= 10) every point passes; the tightest
are fmin at ff -40 C (2.770 GHz, 7.7% below 3.0) and fmax at ss 125 C (4.545 GHz, 14% above 4.0). Against the
plan's oscillator budgets:

- Reach (>= 1.5 steps, review finding R2) fails at ss: 1.10 at -40 C and 1.49 at 125 C, both in the 4.0 GHz band
  (band 3 and band 1), both on the upward side. The slope flattens above about 0.40 V there (at ss -40 C band 3
  reads 4.278 GHz at 0.417 V and 4.266 GHz at 0.465 V), and a band step in those bands is 4.2 to 4.3%.
  Downward reach, which a search that ends at most one step fast needs, is at least 2.08 steps at every point.
- Kvco spread (<= 20%, R3) fails at ss: 24.3% at -40 C and 21.8% at 125 C; ff -40 C is at 19.9%.
- Pushing (<= 100 MHz/V) fails everywhere, by 10 to 18 times; see the last failure below.
- Kvco near 3.5 GHz is now 1.8 to 2.9 GHz/V, twice the loop plan's 1.2 GHz/V, so the pump trim entries must
  come from these runs.
- The drift margin is positive everywhere (87 to 106 mV): after a search at one end of the supply range and a
  70 mV drift to the other, VCTRL stays inside 0.20 V ... VDD-0.20 V with at least 87 mV to spare, before any
  temperature drift.
- Every run took 6 to 8 minutes on one core, over the 5-minute budget.

Swing, single-ended peak to peak at VMID, from a separate transient of the bench's deck with the real loads:
207 mV at tt 25 C (band 12, 3.51 GHz) and 158 mV at ss 125 C (band 4, 3.60 GHz), against 120 to 130 mV for the
first cut. The tail node's lowest point is 0.27 V at both.

Schematic iterations, stand-in bench (fixed-current bias, pair loads) at VCTRL 0.20 V to VDD-0.20 V in seven
steps; frequencies in GHz at the window ends, span over the window:

| schematic | ss 125 C band 0 | ss 125 C band 14 | ff -40 C band 31 | tt 25 C band 14 |
|---|---|---|---|---|
| first cut | 4.555-4.726 (3.8%) | 2.710-2.930 (8.1%) | - | - |
| 5 x 6 fF slices, C0 56 fF, Cu 3.25 fF, 500 ohm | 3.706-4.396 (18.6%) | 2.303-2.702 (17.4%) | 2.654-3.109 (17.1%) | 2.884-3.484 (20.8%) |
| 5 x 4 fF slices | 3.877-4.379 (12.9%) | 2.420-2.704 (11.8%) | 2.791-3.106 (11.3%) | 3.064-3.483 (13.6%) |
| 650 ohm, 5 x 3 fF, C0 43 fF, Cu 2.5 fF | 4.085-4.523 (10.7%) | 2.507-2.778 (10.8%) | 2.886-3.208 (11.2%) | 3.191-3.600 (12.8%) |
| + 2 fF rvt slice, C0 45 fF, Cu 2.6 fF | 3.881-4.357 (12.2%) | 2.381-2.674 (12.3%) | 2.748-3.089 (12.4%) | - |
| slices 1 and 2 at 4.5 fF, C0 42 fF (committed) | 3.964-4.627 (16.7%) | 2.398-2.783 (16.0%) | 2.745-3.164 (15.2%) | - |

The schematic before the committed one (C0 45 fF, all slices 3 fF) read fmin 1.577 GHz, fmax 4.258 GHz, overlap
67.9% and reach 1.02 to 1.23 in the bench's band table at ss 125 C (that run was stopped before its figures).

First cut, stand-in bench (pair nfin 128, 500 ohm, C0 52 fF, slices slvt 4/6 fF, lvt 4/13 fF, rvt 3/22 fF,
Cu 3 fF), pushing step +-10 mV except where marked:

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | reach steps | Kvdd MHz/V | band (3.5) | run_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.204 | 6.033 | 53.3 | 1.425 | 40.1 | 1.26 | 176 | 14 | 235 |
| tt | 125 | 2.170 | 5.884 | 38.8 | 1.258 | 50.8 | 0.92 | 6 | 14 | 225 |
| ss | 125 | 1.759 | 4.707 | -4.0 | 0.700 | 147 | 0.29 | 20 | 7 | 252 |
| ff | -40 | 2.902 | 7.963 | 65.2 | 1.203 | 81.8 | 2.34 | 174 | 25 | 221 |
| tt | -40 | 2.263 | 6.198 | 53.4 | 1.618 | 45.8 | 1.45 | 226 | 15 | 243 |
| ss | -40 | 1.834 | 4.935 | 26.3 | 1.274 | 103 | 0.59 | 359 (+-50 mV) | 8 | 244 |
| ff | 125 | 2.782 | 7.520 | 54.6 | 1.511 | 18.0 | 1.80 | 49 (+-50 mV) | 23 | 209 |

Power was not measured; the tails are 4 x 0.5 mA by design.

## Failures

- What failed: the first bench with the real loads stopped on "Timestep too small" (at 4 ps, tt 25 C; at 3 ps,
  92 of 96 points at ff -40 C). Cause: the converter with EN high drives its output inverters into wire load
  alone, with edges near 1 ps. Fix: its outputs carry the 10 fF of its specification; then a period/80 step runs,
  and a point that still stops is rerun at 2 ps or less.
- What failed: the bench took about 10 minutes at tt 25 C with the first cut's schematic (3.9 s a point with the
  real loads). Cause: 8.5 periods a point at a 3 ps step and more runs than the figures need. Fix: two measured
  periods after a settling period, a period/80 step, a grid within VMID +-0.1 V, three drift points a case.
  The run is still 6 to 8 minutes (run_s), over the 5-minute budget, with other jobs on the machine.
- What failed: the first drift search picked band 16 instead of 19 on a made-up linear bank (caught by
  `test_drift_margin_of_a_known_bank`). Cause: it stopped widening once any measured band lay below any target.
  Fix: each pick's slower neighbour must be measured.
- What failed: five equal slices of 6 fF (slvt 5, lvt 4, rvt 4, sram 4, sram 2 fins) gave 17 to 29% of tuning
  over the window, Kvco 2 to 2.8 GHz/V near 3.5 GHz (stand-in runs). Cause: 30 fF of slices is too large a share of
  the node capacitance. Fix: 3 to 4.5 fF slices.
- What failed: with 3 fF slices (the schematic before the present one) ss 125 C read reach 1.02 to 1.23 in the
  bench. Cause: above VMID the slope fell to half of its value below, as the slvt and lvt slices switch
  near the top of the window when hot. Fix: slices 1 and 2 at 4.5 fF with 3 fins (same fins per fF).
- What failed: pushing is 1.0 to 1.8 GHz/V with the bias block (open). Cause: the bias block's current follows
  VDD (its reference is VDD/2 over a resistor), and the ring's frequency follows its tail current: at ss 125 C,
  band 4, the stand-in bias (fixed current) gives 569 MHz/V and the bias block 1774 MHz/V; without the tune
  slices 473 and 1599 MHz/V, so the ring core, not the slices, carries it. A stage gain near 2 to 3 leaves the
  pair partly switched, so the stage delay follows gm. Next step: a VCO tail reference that does not follow VDD,
  or more stage gain so that the delay rests on R and C.
- What failed (first cut): a MOS varactor (gate on the output, channel on VCTRL) gave no tuning. Cause: the kit's
  cards give only the 0.0113 fF/fin overlap capacitance, with no dependence on VGS or L. Fix: series capacitor
  and channel-resistance slices.
- What failed (first cut): a ring of nfin 32 pairs did not start, and the nfin 64 ring did not start at 125 C.
  Cause: stage gain below the 1.41 that four stages need (gm/ID falls with temperature). Fix: nfin 128.
- What failed (first cut): slices showed a negative Kvco lobe past their step, and slice nodes drifted up to 60 mV
  off VCTRL. Cause: rectification in the channel. Fix: 100 kOhm from each slice node to VCTRL.
- What failed (first cut): bands out of order. Cause: a text edit meant for the slices also changed two bank
  capacitors that shared their names. Fix: bank and slice elements renamed apart.
- What failed (first cut): overlap at ss 125 C was -4%. Cause: most slice capacitance sat in an rvt slice whose
  step lies below the window's low VCTRL end there. Fix: the six-slice law above (overlap now 75.4%).
