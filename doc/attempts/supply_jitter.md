# supply_jitter (and vco_pushing, which sets it)

The specification's supply-induced jitter, 10 mV peak at 20 MHz on VDD, peak to peak, at most 15 ps, taken by the
loop model with the oscillator's pushing (VDD and VCTRL moved together, the filter returning to VDD); the
project's own row `vco_pushing` holds that pushing at 100 MHz/V at most. Above the loop's bandwidth the ring's
phase follows its pushing: at 3.5 GHz and 20 MHz, 10 mV at K MHz/V gives about K x 0.045 ps peak to peak before
the loop's peaking, so 15 ps asks for K below about 250 MHz/V with a well-damped loop.

## Attempt 1: a reference that is a diode's VGS over R, tails held by a replica
- change: the bias block's reference was VDD/2 across a resistor; it became a diode's VGS over R, and the ring's
  tails are held by a 1/50 replica whose drain follows VDD (commit acd6ac1, bias notes).
- analysis: the ring's frequency follows its tail current (df/f about 0.54 of dI/I), and a VDD-derived reference
  moved the tails with VDD.
- run: `benches/vco.py` at the six points, schematic (oscillator notes, figures table of that commit).
- result: pushing 995 to 1785 MHz/V before; after, +238 MHz/V at ss -40 C and -45 to +74 MHz/V at the other
  five points. supply_jitter (CI run of the issue-6 loop, model): 16.85 ps at ss -40 C, 2.25 to 11.09 ps at the
  other five.
- kept: yes.

## Attempt 2: bank switches three times wider
- change: every bank switch's fins tripled (`vco_cell_bank`, commit 5277a53).
- analysis: an on switch's gate sits on the band bit at VDD, so its resistance, and the capacitance it presents,
  follow VDD.
- run: oscillator pushing runs at tt 125 C, band 9, schematic, one run each (failure notes, oscillator).
- result: -133 MHz/V before; -67 and -42 MHz/V at two and four times the fins, -38 MHz/V with every bit off.
- kept: yes (three times). It did not move ss -40 C, where the sign is the other way.

## Attempt 3: tails held against VDD within the budget of the design review
- change: a parallel branch reworked the bias block so that the tail moves at most 0.12% for 10 mV of VDD with
  its drain 0.4 V below VDD (the review's budget); it was run and not merged, and its files are not in the
  project's history.
- analysis: the bias bench read the tail -0.325% for 10 mV at ss -40 C, which at 0.54 of dI/I is about
  -600 MHz/V; a flat tail was expected to take pushing toward zero.
- run: bias bench and `benches/vco.py` at ss -40 C, tt -40 C and ss 125 C on that branch, schematic, old fine
  tune.
- result: tail -0.064% for 10 mV at ss -40 C (met), +0.129% and +0.124% at tt and ff 125 C (missed); pushing
  +326 MHz/V at ss -40 C (was +238), 121.5 MHz/V at tt -40 C, 107.5 at ss 125 C: worse. The bias bench holds
  the tail's drain at a fixed drop, while the ring's tail node moves with its own operating point.
- kept: no.

## Attempt 4: the ring's tail and its replica at l=160n
- change: `Ntail` in `vco_cell` `nmos_lvt` l=160n nfin=200 (was l=40n nfin=50), the bias block's replica tail
  l=160n nfin=4 and the VBN_VCO diode l=160n nfin=8, the ratios kept.
- analysis: diagnosis runs of the oscillator deck at ss -40 C (band 6, VMID, VDD +-10 mV with VDD - VCTRL held;
  a script outside the project, one run each) split the +244.5 MHz/V of the coupled fine tune: +574 MHz/V with
  the bias block on a fixed supply, -21 MHz/V with the tail an ideal source, +264.5 with the band bits on a fixed
  supply, +241.5 with the divider and converter on one. The tail's current following its drain sets the pushing,
  and the replica takes out only part of it. In the same deck l=80n read +129 and l=160n +6 MHz/V at ss -40 C,
  and l=160n read +1 (ff -40 C), -14 (ff 125 C), -4.5 (ss 125 C), -1.5 (tt -40 C), -59 MHz/V (tt 125 C). A DC
  run reads the same gds/Id at both lengths (0.34 to 0.40 /V), so the gain is in the replica's tracking, not
  traced further.
- run: `benches/vco.py` at the six points and tt 25 C, schematic; then the model bench at the six points.
- result: oscillator bench (cells of commit fd6c5bb, one run a point): pushing -1.0 (tt -40 C), -59.0 (tt 125 C),
  +6.0 (ss -40 C), -4.5 (ss 125 C), +1.0 (ff -40 C), -14.0 MHz/V (ff 125 C); the band rows, the drift margin
  (at least 26.3 mV), reach (at least 1.54 steps) and Kvco spread (at most 15.9%) hold. Model bench on the
  three-table trim: sij_pp_ps 0.12 (tt -40 C), 3.47 (tt 125 C), 1.24 (ss -40 C), 4.73 (ss 125 C), 0.025
  (ff -40 C), 1.23 (ff 125 C); on the seven-table trim 0.12, 3.50, 0.025 and 1.24 at tt -40, tt 125, ff -40 and
  ff 125 C.
- kept: yes. supply_jitter and vco_pushing are met at every point in these runs.

## The tails' answer at 20 MHz (design review Z1, Z4): attempts 5 to 11

Bench `benches/tail_ripple.sp` (bias block and the balanced ring, band 4, VCTRL and the band bit riding VDD, an
.ac source on VDD, a 1/25 probe tail on VBN_VCO with its drain on stage 1's tail node), schematic, `python3
tools/spicerun.py benches/tail_ripple.sp --corner C --temp T`, under 1 s a point. Figures: the tail current's
answer in % for 10 mV at 20 MHz (target 0.08) and at DC; `ref` is the replica loop's reference drop (5 uA x
65 kOhm) in % for 10 mV at 20 MHz. "Before" is the bias block of commit 92328c6. Variants were run on scratch
copies of `spice/bias.sp`; loop gains by breaking the loop at the PMOS gates with 1 kH and 1 F (scratch decks, not
committed).

| bias block | ss 125 | tt 25 | ss -40 | ff -40 |
|---|---|---|---|---|
| before (92328c6): 20 MHz / DC / ref | 0.496 / 0.088 / 0.317 | 0.119 / 0.015 / 0.096 | 0.166 / 0.039 / 0.175 | 0.044 / 0.016 / 0.032 |
| attempt 5, cascoded VBN_VCO diode | 0.424 / 0.076 | 0.098 / 0.019 | 0.136 / 0.042 | 0.036 / 0.015 |
| attempt 9, and Ccomp 0.02 pF | 0.174 / 0.076 / 0.069 | 0.053 / 0.019 / 0.072 | 0.075 / 0.042 / 0.153 | 0.025 / 0.015 / 0.023 |
| attempt 10, and Ck 0.05 pF with 20 kOhm | 0.117 / 0.076 / 0.069 | 0.033 / 0.019 / 0.072 | 0.053 / 0.042 / 0.153 | 0.019 / 0.015 / 0.023 |
| attempt 11, replica amplifier at low density, Ck 0.1 pF with 10 kOhm | 0.084 / 0.038 / 0.069 | 0.039 / 0.030 / 0.072 | 0.063 / 0.056 / 0.153 | 0.016 / 0.010 / 0.023 |

## Attempt 5: the VBN_VCO diode cascoded on the replica's gate tap
- change: `Nvd` (l=160n nfin=8) takes its drain from a node VW held by `Nvc` (`nmos_lvt l=20n nfin=5`, gate on
  the replica's tap RG), so VW follows VDD as the tails' drains do and VBN_VCO falls with VDD by the tails' own
  gds/gm without the loop (bias notes).
- analysis: the open loop (Ck made 1 uF in a scratch copy) moved the tail 1.25% for 10 mV at ss 125 C: 0.58%
  from the tail's drain and 0.67% from `Nk`'s drain (PMOS l=40n, 0.67 /V at 15 uA in a DC sweep). The cascoded
  diode takes the first out at every frequency.
- run: tail_ripple at ss 125, tt 25, ss -40, ff -40 C (table above); ss 125 C with an ideal current into the
  cascoded diode read 0.089% at DC and 0.197% at 20 MHz.
- result: 0.496 -> 0.424% at ss 125 C, 0.119 -> 0.098% at tt 25 C. Missed: the replica loop still copies the
  reference's answer and fights `Nk`'s.
- kept: yes.

## Attempt 6: `Nk` cascoded
- change (scratch): `Nk` `pmos_slvt` nfin 32 with a `pmos_slvt` nfin 16 cascode, its gate from a 5 uA
  `pmos_lvt` diode; also nfin 8 lvt with cascodes of 4, 6, 8 and 16 fins.
- run: tail_ripple at ss 125 and tt 25 C.
- result: 0.381% (ss 125 C) and 0.073% (tt 25 C) at 20 MHz, but 0.122% at DC at ss 125 C (was 0.076). At
  0.665 V and VBN_VCO near 0.40 V the two PMOS share 0.26 V; with the cascode at 0.08 V its drain followed VDD
  by 0.61 only, and with more room for it `Nk` left saturation.
- kept: no.

## Attempt 7: a faster or slower replica loop alone
- change (scratch): Ck 0.1 and 0.05 pF (no zero); Ck 0.5, 1 and 2 pF.
- run: tail_ripple at ss 125 and tt 25 C; loop gain at four corners.
- result: 0.383 and 0.363% at ss 125 C for 0.1 and 0.05 pF, phase margin 41, 29, 28 and 20 deg (ss 125, tt 25,
  ss -40, ff -40 C) at 0.1 pF; the slower loops read 0.42 to 0.55%. The loop at 0.2 pF had 55, 40, 40 and 30 deg.
  A faster loop alone does not help: it copies the reference's own 0.32% at 20 MHz (attempt 8).
- kept: no.

## Attempt 8: the reference's answer, and a cascode on its copy
- analysis: the replica's reference drop (5 uA from a copy of VBI through 65 kOhm) moves 0.317% for 10 mV at
  20 MHz at ss 125 C (0.007% at DC): PG rides VDD through Ccomp, so every PMOS copy's current follows its drain
  voltage at 0.5 to 0.9 /V (DC sweeps of pmos slvt, lvt, rvt and sram at l = 40, 80, 160 nm: no flavour or length
  below 0.6 /V at ss 125 C) until the core amplifier corrects it, and the core loop's gain was 2.0 at 20 MHz at
  ss 125 C. With the sink's gate held at its DC level (scratch) the tail read 0.24% at 20 MHz.
- change (scratch): a `pmos_slvt` cascode (2, 4, 8 fins) on `Nbi` only.
- result: the copy's ratio to `Nref` moved: tails 306 to 378 uA at ss 125 C (385 before), DC answer 0.03 to
  0.27%. A self-cascode (same gate, two devices) cut the copy's 0.77 /V to 0.44 /V only.
- kept: no.

## Attempt 9: the core loop carried to 20 MHz
- change: Ccomp 0.15 pF -> 0.02 pF.
- run: loop gain of the core loop (break at the copies' gates) and tail_ripple, four corners and four more
  points.
- result: core loop gain at 20 MHz 2.0 -> 7.7 (ss 125 C; 20 to 97 elsewhere), phase margin 69 to 93 deg at six
  points (at tt -40 C the broken-loop deck's operating point failed); the reference's answer at 20 MHz
  0.317 -> 0.069% at ss 125 C; tail 0.174% at ss 125 C.
- kept: yes.

## Attempt 10: the replica loop carried to 20 MHz with a zero
- change: Ck 0.2 pF -> 0.05 pF in series with 20 kOhm (`Rkz`), a zero near the VBN_VCO pole.
- run: loop gain and tail_ripple at seven points; the step bench (`benches/tail_step.sp`); `benches/bias_tb.sp`
  and the oscillator bench (bias notes, table of figures).
- result: replica loop gain at 20 MHz 6.7 -> 21.4 at ss 125 C (27 to 88 elsewhere), phase margin 66 to 86 deg
  (tt -40 69, tt 125 83, ff 125 80); tail at 20 MHz 0.117% (ss 125 C), 0.033 (tt 25), 0.053 (ss -40), 0.019
  (ff -40), 0.017 (tt -40), 0.050 (tt 125), 0.032% (ff 125 C). With the amplifier replaced by an ideal 1 S
  transconductance (scratch) ss 125 C reads 0.030% at DC against 0.076%: the rest at ss 125 C is the replica
  amplifier's own finite gain and VDD-dependent offset there (DC loop gain 42 at ss 125 C, 88 to 144 elsewhere).
  Other sizes of that amplifier tried (pair l=80n, mirror l=80n or 160n; Nk slvt 16 or 32 fins; the VBN_VCO diode at 1 to 4 fins, l = 20 to 80 nm)
  moved ss 125 C between 0.11 and 0.41%, none below 0.106%.
- kept: yes, and changed again by attempt 11 (commit 383cbfc).

## Attempt 11: the replica amplifier at low density
- change: the replica amplifier's pair (`nmos_slvt`) and mirror (`pmos_lvt`) 4 and 2 -> 12 and 12 fins, `Nk`
  8 -> 32 fins (PK then sits 0.22 to 0.27 V below VDD, near A2D); Ck 0.1 pF with 10 kOhm to keep the phase
  margin (commit cb06904).
- analysis: a scan of pair 4 to 12, mirror 1 to 12 and `Nk` 8 to 32 fins (tail_ripple at ss 125, tt 25, ss -40
  and ff -40 C, scratch copies) moved the DC answer at ss 125 C between 0.038 and 0.19%; the wide, low-density
  amplifier has the smallest VDD-dependent offset and a loop gain three times higher (124 at DC at ss 125 C). At
  Ck 0.05 pF it read 0.079% at ss 125 C but 30 deg of phase margin at ss -40, ff -40 and tt -40 C; 0.1, 0.15
  and 0.2 pF (the zero kept) read 0.084, 0.089 and 0.095% at ss 125 C; 0.07 pF had 44 deg at ff -40 C (its tail
  answer not run).
- run: tail_ripple and loop gains at seven points; tail_step, bias_tb, the oscillator bench and the pump bench
  (bias notes).
- result: tail at 20 MHz 0.084% (ss 125 C), 0.039 (tt 25), 0.063 (ss -40), 0.016 (ff -40), 0.018 (tt -40),
  0.061 (tt 125), 0.026% (ff 125 C); replica loop phase margin 54 to 78 deg, core loop 69 to 93 deg at all seven
  points.
- running ring (`benches/tail_ripple_tran.sp`, ss 125 C, band 4, open loop, scratch fit): |Kp(20 MHz)| 211 MHz/V
  with the block of 92328c6, 118 with that of 383cbfc, 150 with that of cb06904 (-133.3 in phase, -67.8 in
  quadrature). The tails of 383cbfc answered +0.076% at DC, which offset part of the ring's own negative answer;
  held closer, they let the ring's own answer show (next section).
- kept: yes. The row's 0.08% at 20 MHz is met at six of seven points and missed at ss 125 C (0.084%); the plan's
  70 MHz/V for the ring is missed at ss 125 C and is out of the bias block's reach.

## What the tails cannot reach
- run: `benches/tail_ripple_tran.sp` at ss 125 C with a scratch `vco_cell` whose tail is an ideal 386.5 uA
  source (the bias block of commit 383cbfc still feeding divider and converter), schematic, 429 s.
- result: the ring alone answers the ripple with -123.6 MHz/V in phase and -124.1 MHz/V in quadrature
  (175 MHz/V) at 3.50 GHz. With the tails held perfectly the ring's own answer at 20 MHz is still 2.5 times the
  plan's 70 MHz/V at ss 125 C; removing the divider and converter (-97.5 / -51.7 MHz/V with the block of 383cbfc)
  or putting the band bit on a clean supply (-85.5 / -56.8) moved it little. That path is in the ring, not in
  the bias block, and was not traced here.

## Attempt 12: the figure on the supply's whole path at 20 MHz (design review Z1, Z3)
- change: the model moves the ring's frequency by its answer at 20 MHz in phase and quadrature, FB's edges by
  the dividers' delay answer and CLKOUT's by the output converter's, each from one open-loop run of the supply
  deck in the model's lock bands; the figure is CLKOUT's time error, the difference of two runs from one lock,
  over ten 100 ns windows after 1 us (model and loop notes). Not a design change: the figure as the
  specification means it.
- analysis: the settled pushing left out the ring's quadrature answer (the tails' replica loop corrects slowly)
  and the delays between the ring and the pins.
- run: model bench at ss 125 C and tt 25 C, schematic (loop notes, runs with the supply answers at 20 MHz).
- result: sij_pp_ps 14.83 ps at ss 125 C (0.82 before) and 6.68 ps at tt 25 C (1.53 before); ratio 14 at 14.54 and
  6.57 ps against 14.5 and 6.67 ps at CLKOUT in the locked transistor loops (`make ripple`). The row's 15 ps is met
  by 1% at ss 125 C, the stretch 8 ps there is not; |Kp(20 MHz)| 191 to 230 MHz/V at ss 125 C, 67 to 97 MHz/V at
  tt 25 C, against the plan's 70. The four other points were not run.
- kept: yes.
- next: the bias block's replica carried to 20 MHz or the tail's own drain sensitivity cut (review Z1, Z4; the
  bias is another branch's work), then this bench at six points.

## Attempt 13: the block of the random-jitter work
- change: the bias block of the random-jitter attempt record (its attempt 3, commit f2c6f10) in place of that of
  attempt 11: the replica amplifier reads the reference drop through a 20 kHz filter (16 MOhm, 0.5 pF to VDD, so
  the filtered node still follows VDD at 20 MHz) bypassed for some 60 ns after EN rises, the reference sink at
  20 uA into 16.25 kOhm, the replica at 1/12.5 (pair 10 fins, tap 2.9 kOhm), its amplifier at 20 uA with Ck 0.1 pF
  and 10 kOhm; the cascoded VBN_VCO diode and Ccomp 0.02 pF of attempts 5 and 9 stay (bias notes).
- analysis: the faster replica of attempt 11 passed the bias block's noise to the ring over the loop's whole band
  (random jitter 8.6 to 10.2 ps against 5); the filtered reference takes that noise out without slowing the
  supply path, and the replica's pair and tap were set between its 20 MHz and settled answers.
- run: `benches/tail_ripple.sp` at tt 25, ss 125, ss -40 and ff -40 C; the model bench at tt 25 and ss 125 C;
  the oscillator bench at ss 125 and ss -40 C (schematic, commit f2c6f10; random-jitter attempt record and bias
  notes).
- result: tails at 20 MHz 0.016% (tt 25), 0.029% (ss 125), 0.048% (ss -40), 0.015% (ff -40 C), the plan's 0.08%
  met at all four; the model's sij_pp_ps 2.96 ps (tt 25 C) and 4.37 ps (ss 125 C), the stretch 8 ps met at both;
  settled pushing -78.3 MHz/V at ss 125 C and -42.9 MHz/V at ss -40 C (limit 100); the bias bench's settled tail
  answer -0.286% at ss -40 C against the 0.12% budget (was -0.214%).
- kept: yes; attempt 11's replica amplifier is not in the design.
- outcome in CI: not kept. The clean-clone CI run of commit e5c1ed8 (the block above) stopped the pump bench's
  power-up run at tt, ss and ff -40 C ("Timestep too small" in the settle deck), the model bench's start operating
  point at ss -40 C, its tt -40 C supply deck and, until a per-point retry was added, VCTRL's capacitance sweep at
  ff -40 C. With under two hours of the session left the block of commit 92328c6 was restored (failure notes);
  attempts 5 to 13 stay as records, and the design that answers 20 MHz is still open.

## The ring's answer at 20 MHz by path (design review P5)
- run: `make supply-paths` (`benches/supply_paths.py`: the model bench's supply deck with each path held at its DC
  level in turn, oscillator notes) on the cells of commit fc41de6 at ss 125 C (band 0, 0.3277 V, N = 16 mode)
  and ss -40 C (band 12, 0.3135 V, N = 12 mode), the bands and voltages that set the model bench's supply figure at
  those points in its own run on the same commit (sij_pp_ps 10.38 ps at ss 125 C, ring alone 11.18 ps,
  |Kp(20 MHz)| 241.8 MHz/V in band 0; 4.67 ps at ss -40 C, ring alone 3.30 ps, 54.6 MHz/V in band 12; schematic,
  `python3 benches/loop.py model`, bits held at DC as main's deck had them).
- result (table in the oscillator notes): with every path held 0.0 to 0.1 MHz/V, so the eight paths are all. The
  paths that follow VDD by design (VCTRL +1664, the coupled gates -805, the loads -561, the tails -491 MHz/V in
  phase at ss 125 C) cancel; the bank switch nodes add -123.1 - j135.4 of the whole -198.8 - j137.7 MHz/V at
  ss 125 C (held: 75.7 MHz/V, no quadrature), and -1.8 of +29.6 MHz/V at ss -40 C. The band bits from VDD add
  -24.9 MHz/V at ss -40 C (band 12), nothing in band 0.
- analysis: an off switch's node floats behind its Cb and settles through the switch's own leakage, about 8 ns at
  ss 125 C and far longer when cold; the outputs' common mode follows VDD, so the node took the ripple through Cb
  and leaked it back: a high-pass near 20 MHz, half of it in quadrature, the "node that follows VDD through a time
  constant near 8 ns" of the review.

## Attempt 14: each bank switch node tied to its output (design review P5)
- change: `Rs_k` from each output to its switch node S_k in `vco_cell_bank`, 1 MOhm/2^k first (commit 87c186c),
  then 4 MOhm/2^k (commit 8df7709); the supply decks drive the band, trim and mode bits from VDD.
- analysis: the node then sits near the output's mean less its switch's leakage drop (0.49 V at ss 125 C with
  1 MOhm/2^k, 0.43 V with 4 MOhm/2^k) and follows the output's common mode at every rate, through Rs below its corner and through Cb above; the off switch's junction stays reverse biased.
  With the bit on, Rs draws the output's mean over Rs through the switch and lowers the common mode.
- run, 1 MOhm/2^k (commit 87c186c, schematic): the supply deck at ss 125 C, band 4, 0.3185 V: -70.9 + j15.8 MHz/V (was -175.2 - j105.6 with
  the bits from VDD); the model bench at ss 125 C with every wire load doubled (0.30 fF, SIGNOFF environment
  outside signoff): sij_pp_ps 6.36 ps (ring 3.72, converter 3.42, dividers 0.66 ps), |Kp(20 MHz)| at most
  68.7 MHz/V, rj_ps 4.04 ps (estimate from .noise and the ISF); the oscillator bench met at ss 125 and ss -40 C but
  read drift_margin_mv -0.91 at ff -40 C (fc41de6 in the same bench: 40.89 mV, fmin 2.832 GHz; this cut 2.894 GHz): with every
  bit on, 15 uA an output through the switch made band 31 1.6% fast (settled points at ss 125 C, VMID: 1.9206 GHz
  on fc41de6, 1.9506 with 1 MOhm/2^k, 1.9279 with 4 MOhm/2^k; band 0 3.9967 and 3.9965 against 4.0076 GHz).
- run, 4 MOhm/2^k: the supply deck at ss 125 C, band 0, 0.3277 V: -70.7 + j17.7 MHz/V (72.9, was 241.8). With
  Rs the nodes settle through some 17 ns, and the bank calibration's 24 ns from 50 mV read them 50 to 80 mV low
  (oscillator bench runs of commit 8df7709, not kept: every row met, alternation 4.58% at ss -40 C); the
  calibration now starts them at their operating point (commit 1fd8827), which reads the settled level at 24 ns.
  On commit 1fd8827, schematic, one run a point beside other workers' runs on a loaded machine:
  - oscillator bench (`make vco`): every row met at ss 125, ss -40 and ff -40 C: fmin 1.873 / 1.989 / 2.848 GHz,
    fmax 4.238 / 4.614 / 6.832 GHz, overlap 66.8 / 70.6 / 90.3%, pushing 74.3 / 42.4 / 3.4 MHz/V, alternation
    1.32 / 3.55 / 1.60%, drift margin 33.9 / 27.2 / 30.4 mV (ff -40 C on fc41de6: 40.9 mV, fmin 2.832 GHz);
  - the bank bench (`python3 benches/bank.py --corner C --temp T`): bit_err_pct 6.71% (ss 125 C), 6.56% (ss -40 C)
    and 7.24% (ff -40 C) against 20%;
  - the model bench at ss 125 C with every wire load doubled (cwire 0.30 fF; `benches/loop.py model` under a
    SIGNOFF-style environment with that header, the cheapest way to one point): sij_pp_ps 6.80 ps (N = 12,
    band 9; ring alone 4.18, converter 3.42, dividers 0.66 ps), the ring -64.7 to -70.4 MHz/V in phase and +13.1 to
    +14.5 in quadrature, |Kp(20 MHz)| at most 71.7 MHz/V (band 4); rj_ps 4.03 ps (estimate from .noise and the ISF); BW 8.39
    to 9.15 MHz, PM 59.2 deg; 1995 s. Against 16.18 ps at 0.30 fF in the last CI run (earlier bias block) and
    10.38 ps at 0.15 fF on fc41de6 (above);
  - `make ripple CORNER=ss TEMP=125` (N = 14, band 4, trim 14, 3 ps step, 2552 s of loop run): CLKOUT 6.38 ps peak
    to peak on transistors (fit, residual 0.05 ps; 0.016 ps without ripple) against the model's 6.19 ps (0.97,
    within 20%); the ring alone 4.79 ps (the model's CLKOUT figure over it 1.29, a comparison the bench prints
    but does not judge); the open-loop answer in that band -74.4 + j15.8 MHz/V;
  - the model bench at 0.15 fF (`benches/loop.py model` under the same environment, the corner's own wire load):
    ss 125 C sij_pp_ps 6.40 ps (N = 12, band 10; ring alone 4.26, converter 3.05, dividers 0.48 ps; was 10.38 on
    fc41de6), |Kp(20 MHz)| at most 76.0 MHz/V (band 4: -74.4 + j15.8), rj_ps 4.02 ps (4.13 on fc41de6), 1859 s;
    ss -40 C sij_pp_ps 4.15 ps (N = 12, band 12; ring alone 2.12, converter 3.78 ps; was 4.67 and 3.30), |Kp| at most
    53.2 MHz/V, rj_ps 3.08 ps (3.04), 3113 s (its three supply decks converged only with 10 GOhm shunts, after two
    failed operating points each; on fc41de6 each failed once); ff -40 C sij_pp_ps 1.81 ps (ring alone 0.67,
    converter 1.41 ps), |Kp| at most 11.0 MHz/V, rj_ps 2.85 ps, 2067 s. The other three points were not run;
  - the model bench at ss -40 C with every wire load doubled (0.30 fF, same environment): sij_pp_ps 4.88 ps (N = 12;
    ring alone 2.28, at most 2.63 at N = 16; converter 4.39, dividers 0.75 ps), |Kp(20 MHz)| at most 57.3 MHz/V, rj_ps 2.98 ps, 2067 s;
- kept: yes.

## On the cells of the CI run of commit 0e7e810
supply_jitter 1.82 to 6.20 ps at six points (CI run, model on the transistors' answers), the ring at most
69.1 MHz/V; with every wire load doubled 2.08 to 6.61 ps, the ring at most 65.2 MHz/V (the model bench at seven
points, `signoff sim ... --at cwire=0.30e-15`, commit 2a2f40e, the same cells). `make ripple CORNER=ss TEMP=125`
on commit 2a2f40e (N = 14, band 4, trim 25, 3 ps step, 1995 s of loop run): CLKOUT 6.06 ps peak to peak on
transistors (fit residual 0.04 ps; 0.015 ps for the ring without ripple) against the model's 5.94 ps (0.98,
within 20%); the open-loop answer in that band -66.8 + j17.9 MHz/V. The plan's 70 MHz/V for the ring is met;
the converter's and the dividers' answers are not (pending supply_20mhz).
