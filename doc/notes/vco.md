# Oscillator notes

## Design

The ring (`spice/vco.sp`) has four `vco_cell` stages with one crossed pair of wires. Each stage is an
`nmos_lvt` pair (nfin 128) with 650 ohm loads and an `nmos_lvt` l=40n nfin 50 tail that mirrors VBN at 0.5 mA.
Every output carries a fixed 42 fF, six fine-tune slices and a five-bit bank (Cu = 2.6 fF, switches nfin 3*2^k).
A bank bit at 1 adds capacitance (lower frequency), and a higher VCTRL gives a higher frequency.

The kit's BSIM-CMG cards, as loaded here through OSDI, give no intrinsic gate capacitance: a transient ramp
on an `nmos_lvt` gate with source, drain and body tied reads 0.0113 fF a fin from -0.1 to 0.8 V, for l=20n and
l=200n alike (the cgso overlap alone). A MOS varactor therefore does not tune, and device capacitance adds
almost nothing to the stage load. The node capacitance is set by the ideal capacitors.

Fine tuning is a capacitor in series with a channel instead. Each slice is a capacitor from the output to a
node T, an NMOS from T to VCTRL with its gate on VDD, and 100 kOhm from T to VCTRL that holds T's DC level.
Raising VCTRL lowers VDD-VCTRL, raises the channel resistance and removes the capacitor (f rises). Because the
gate is on VDD and the loop filter returns to VDD, the slice sees VDD-VCTRL, which the loop holds.

A slice leaves the load where the channel resistance reaches about 1/(wC), so its step sits at a VDD-VCTRL set
by the flavour and by fins per fF. An `.ac` run of a 10 fF slice at 3.5 GHz (output held 125 mV below VDD) gives
the VDD-VCTRL at which half the capacitance is left:

| fins per 10 fF | slvt tt/ss125/ff-40 | lvt | rvt | sram |
|---|---|---|---|---|
| 2 | 0.333 / 0.424 / 0.287 | 0.400 / 0.500 / 0.352 | 0.479 / 0.595 / 0.424 | 0.568 / - / 0.508 |
| 4 | 0.244 / 0.264 / 0.231 | 0.308 / 0.331 / 0.295 | 0.380 / 0.408 / 0.364 | 0.464 / 0.495 / 0.446 |
| 8 | 0.199 / 0.197 / 0.201 | 0.263 / 0.261 / 0.263 | 0.333 / 0.333 / 0.331 | 0.414 / 0.417 / 0.412 |

With 4 or more fins per 10 fF a step moves by less than 40 mV over the corners, and one step is 80 to 150 mV
wide. The first cut's three slices (slvt 4/6 fF, lvt 4/13 fF, rvt 3/22 fF) put most of their capacitance in
the rvt slice, whose step lies near 0.55 V at tt and outside the window at ss 125 C. The slices are now six,
with steps spread evenly over 0.21 to 0.50 V, so that the window of every corner (VDD-VCTRL from 0.20 V to
0.465 V at ss, 0.535 V at ff) holds several of them:

| slice | C | device | step at tt (V, .ac) |
|---|---|---|---|
| 1 | 4.5 fF | slvt nfin 3 | 0.21 |
| 2 | 4.5 fF | lvt nfin 3 | 0.28 |
| 3 | 3 fF | rvt nfin 2 | 0.35 |
| 6 | 2 fF | rvt nfin 1 | 0.36 |
| 4 | 3 fF | sram nfin 2 | 0.43 |
| 5 | 3 fF | sram nfin 1 | 0.50 |

The load went from 500 to 650 ohm for swing, with the capacitors scaled by about 500/650 to hold the frequency, and the fixed
capacitor then balances the top band at ss 125 C against the bottom band at ff -40 C.

## Bench

`benches/vco.py` loads the ring as the loop does. The bias block (`spice/bias.sp`) has EN on VDD, IREF
through 30 kOhm to VDD, and VBN_VCO on the ring. Each ring output drives `div2` (VBN_DIV) and `c2c` (EN on VDD,
VBN_C2C), and the converter's outputs carry the 10 fF of its own specification. The divider starts from an `.ic`
on its outputs. `--standin` swaps in the first cut's stand-in bias and loads, for comparison only.

The frequency is the mean of the 2nd to 4th rising zero crossings of v(outp)-v(outn) after a `.ic` kick on the
first stage. A run with 10 crossings at tt 25 C read 3.895 GHz for the first period and 3.910 to 3.914 GHz
after it, so the measured pair of periods agrees with the settled frequency within 0.05%. Each transient
stops at 5.4 estimated periods with a step of a period/80. A point whose transient stops on a too-small step
is run again at 2 ps or less.

Runs: the end bands at VMID; all 32 bands at 0.20 V, VMID and VDD-0.20 V; a 25 mV grid within VMID +-0.1 V in
the bands that the search picks for 3.0, 3.5 and 4.0 GHz; pushing with VDD and VCTRL both moved +-50 mV in the
3.5 GHz band; and the drift runs below.

| figure | measure |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency measured with VCTRL in 0.20 V ... VDD-0.20 V |
| overlap_min_pct | least overlap of adjacent bands (by f at VMID), in percent of the narrower span |
| kvco_ghz_v | slope at VMID in the 3.5 GHz band (central differences on the 25 mV grid) |
| kvco_spread_pct | largest deviation of the slope from its VMID value within VMID +- one band step, over the three picked bands; the step is the larger step to a neighbour band, in volts at the VMID slope |
| reach_steps | least over the picked bands of (f(VDD-0.2) - f(VMID)) / step up and (f(VMID) - f(0.2)) / step down |
| kvdd_mhz_v | (f(VDD+50 mV) - f(VDD-50 mV)) / 100 mV with VDD-VCTRL held, 3.5 GHz band |
| band_n14 | band that the search picks for 3.5 GHz |
| drift_margin_mv | below |

`drift_margin_mv` covers a supply drift after the search. For each target (3.0, 3.5, 4.0 GHz) the band is
searched at VDD = 0.735 V with VCTRL = VDD/2 (lowest-frequency band with f >= target), and the VCTRL that gives
the target in that band is found at VDD = 0.665 V; the same is done with the two supplies exchanged. The figure
is the least distance of those VCTRL values from the pump's window (0.20 V ... VDD-0.20 V at the held supply),
in mV, negative outside. The search measures only the bands near the main table's pick, and a band's slower
neighbour is always measured. At the held supply each band is measured 50 mV outside both window edges and
once more at the interpolated voltage. Where the bench's own supply is one of the two, its table serves the
search there.

The figures and the drift search's choice of points come from the measure tool (`measure vco`, `measure
drift-next`, `measure search-band`), whose tests run through ctest without ngspice (`measure/tests`, table cases in
`tests/cases`).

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
