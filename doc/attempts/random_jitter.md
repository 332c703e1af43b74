# random_jitter

The specification's random jitter, 100 kHz to 125 MHz, at most 5 ps rms (stretch 4), taken by the loop model from
the ring's impulse sensitivity and `.noise` (noise notes). The plan gives the ring 2.2 ps (L(1 MHz) at most
-87 dBc/Hz). With the bias block of the supply work (VBN_VCO diode cascoded on the replica's tap, Ccomp 0.02 pF,
Ck 0.05 pF with a 20 kOhm zero) the model read 8.58 ps at tt 25 C and 9.25 ps at ss 125 C (sources of commit
45befaa), of it 8.5 to 9.2 ps from the ring, and of the ring's L(1 MHz) of -73.3 dBc/Hz (tt) the bias block's
term -73.7, the stage's own devices -83.8 (noise notes, results).

The bar kept through every attempt is the ring tails' answer to 10 mV of VDD at 20 MHz (`benches/tail_ripple.sp`)
of that block: 0.033% at tt 25 C, 0.117% at ss 125 C, 0.053% at ss -40 C, 0.019% at ff -40 C (the design
review's Z1 and Z4; the plan's 0.08%).

## Where VBN_VCO's noise comes from

- bench: `benches/vbn_noise.sp` (new): the bias block with the ring's four tails on VBN_VCO (l=160n nfin=200,
  drains 0.42 V below VDD), `.noise` at VBN_VCO at 10 kHz, 1 MHz, 10 MHz and 100 MHz (and 100 kHz from commit f2c6f10), every
  device's share.
- run: `python3 tools/spicerun.py benches/vbn_noise.sp --corner C`, schematic, the block of commit 383cbfc, 2 s.
- result: 40.8 nV/sqrt(Hz) at 1 MHz at tt 25 C (the noise notes' 41; 36.5 at 100 MHz, 181 at 10 kHz) and 63.9 at
  ss 125 C. At tt 25 C, 1 MHz, in nV/sqrt(Hz): core PMOS `Nref` 19.0, reference sink `Nxs` 18.9, VBI diode `Nbid`
  15.7, VBI copy `Nbi` 12.2, replica tail `Nrt` 10.5, Rref 10.1, Rx 9.8, VREF diode 7.1 and its copy 6.7, replica
  resistors 5.8 and 3.5, core amplifier 8.7 and replica amplifier 5.7 (four devices each); the VBN_VCO diode, its
  PMOS and its cascode under 0.1. In power: the V/R core and its copies 61%, the sink and Rx 27%, the replica 9.5%,
  the replica amplifier 2%. The same order holds at 10 and 100 MHz; the shares are white (at 1 MHz `Nxs` is 7.9
  of channel noise against 5.2 of flicker after attempt 1).
- analysis: each of these is a relative error of the current that the replica loop forces: the ring's tails copy
  the replica 50:1 (12.5:1 in the kept design) through VBN_VCO, so VBN_VCO's noise is that error times the tail's Id/gm, and the
  ring's phase noise is that error times the ring's df/(dI/I), whatever the tail's gm. A tail at a lower gm/ID
  would raise VBN_VCO's noise voltage and lower the ring's gain from it by the same factor; it was not tried. Hand
  figures, with Rx's share as the scale (9.8 nV/sqrt(Hz) at VBN_VCO for its relative density
  sqrt(4kT/(V I)) = 1.0e-7/sqrt(Hz) at 0.325 V and 5 uA, so 0.098 V from a relative error to VBN_VCO): Rref's
  37 nV/sqrt(Hz) on 0.42 V gives 8.7 against the 10.1 read, the replica's 33.5k (0.325 V, 9.7 uA) 7.1 against
  6.8, and with the filter below Rf's density gives 4.4 and 3.1 (8 and 16 MOhm) against the 4.4 and
  3.1 read. Second method for the conversion into the ring's phase noise: attempt 1 lowered VBN_VCO's noise by
  5.4 dB at 1 MHz and the model's bias term fell by 5.7 dB; the kept design lowered it by 13.9 dB (tt) and the
  model's bias term, read from the same run's tables at 1 MHz, by 14.3 dB (below).

## Attempt 1: four times the current in the core, the sink and the core amplifier, the replica at 1/25
- change: V/R core at 20 uA (Rref 21k, the PMOS copies and diodes 4x the fins), VBI diode and its copy 4x, the
  reference sink 20 uA into Rx = 16.25k, the core amplifier 4x, the replica at 1/25 (16.75 kOhm, pair 6 fins,
  tail 8 fins); commit 169f5ed.
- analysis: a relative current noise falls as 1/sqrt(I) at a fixed current density; the filter of attempt 2 was
  first set aside for the start-up (below).
- run: `benches/vbn_noise.sp` and `benches/tail_ripple.sp` at tt 25 and ss 125 C; model bench at tt 25 C
  (`python3 benches/loop.py model --corner tt`, 999 s, one core, schematic, commit 169f5ed).
- result: VBN_VCO 21.9 nV/sqrt(Hz) at 1 MHz at tt (-5.4 dB), 34.4 at ss 125 C (-5.4 dB); tails' 20 MHz answer
  0.024% (tt), 0.084% (ss 125 C), 0.045% (ss -40 C), 0.015% (ff -40 C). Model bench at tt 25 C: rj_ps 5.05
  (was 8.58), rj_vco_ps 4.99, l1mhz_dbc_hz -78.1, of it the bias term -79.4 dBc/Hz (was -73.7), stage white
  -83.9; the bias block drew 137 uW at ss 125 C before and 185 uW after (bias bench). A dedicated sink chain at l=160n (lower
  gm/ID) left the sink in triode (XS 0.16 V) and dropped the tails by 13 to 20%: not kept.
- kept: no. 5.4 dB for about 50 uW; each further 3 dB doubles it.

## Attempt 2: the reference drop filtered to 40 kHz, with a bypass at start
- change: the replica amplifier reads the reference drop through Rf = 8 MOhm and Cf = 0.5 pF to VDD (RBF); a
  transmission gate across Rf is closed for some 60 ns after EN rises (timer of 400 kOhm into 0.2 pF); the core
  and its copies back at 5 uA; the sink 20 uA into 16.25 kOhm (RB settles in 8 ns with Cf); the replica at 1/25,
  its pair at 5 fins and its tap at 6.155 kOhm (commit f3b82d8). Two earlier forms were dropped: a 16x copy of
  the drop that precharged Cf through switches leaked about 0.9 uA into RB at ss 125 C when off (tails 10% low),
  and with a PMOS switch above it to stop the leak it precharged RB 34 mV off (the switch's drop), VBN_VCO 16 mV
  low for microseconds.
- analysis: the noise of everything that makes the drop enters the loop at the amplifier's reference input, which
  needs no speed: with Cf to VDD, RBF follows VDD at the ripple's rate as RB does. A filter on a gate (VBI) would
  need hundreds of MOhm: 1% of the sink's noise asks for 2.4 nV/sqrt(Hz) at a gate with gm/ID 12.5, against
  9.8 nV/sqrt(Hz) on the 0.325 V drop.
- the 20 MHz answer: with the drop filtered and the pair at 6 fins, the tails answered 0.048% (tt), 0.103%
  (ss -40 C), 0.085% (ss 125 C), 0.033% (ff -40 C), over the bar at three points. The unfiltered drop itself moves
  0.07% (tt) to 0.15% (ss -40 C) for 10 mV of VDD (VBI moves 9 to 15 mV/V), which before had offset part of the
  replica's error; above 40 kHz that part is gone. The pair's fins (3 to 12) and tap (4.155 to 6.155 kOhm) were
  swept on `tail_ripple.sp` at the four points, and 5 fins at 6.155 kOhm gave the least 20 MHz answer.
- run: `vbn_noise.sp`, `tail_ripple.sp` at the four points; bias bench at tt 25 and ss 125 C; model bench at
  tt 25 C (917 s) and ss 125 C (735 s); oscillator bench at ss 125 C (`make vco CORNER=ss TEMP=125`, 518 s);
  schematic, commit f3b82d8, one core each.
- result: VBN_VCO 11.7 nV/sqrt(Hz) at 1 MHz (tt, -10.9 dB), 18.2 (ss 125 C, -10.9 dB); tails at 20 MHz 0.0065%
  (tt), 0.052% (ss 125 C), 0.026% (ss -40 C), 0.0093% (ff -40 C). Model bench: rj_ps 3.90 (tt, N = 14) and 4.79
  (ss 125 C, N = 12), rj_vco_ps 3.82 and 4.74, l1mhz_dbc_hz -79.0 and -77.4, bias term -80.7 and -78.9 dBc/Hz.
  But the tails' settled answer turned: -0.049% for 10 mV at ss 125 C (tail_ripple, the ring's own tail nodes;
  the unfiltered block +0.076%), and the oscillator bench read pushing -105.7 MHz/V at ss 125 C against the row's
  100 (the block of commit 383cbfc's oscillator had -4.5 MHz/V there, oscillator notes); the bias bench's
  itail_pct_10mv read -0.107 (tt) and -0.122 (ss 125 C) against -0.057 and +0.038 before (the same netlist
  from a scratch copy).
- kept: no, for the pushing; the filter stays.

## Attempt 3: the replica at 1/12.5, its amplifier at 20 uA, the filter at 20 kHz; pair and tap between the two answers
- change: replica 8.375 kOhm, pair 10 fins, tail 16 fins; replica amplifier's tail 20 uA (pair 8, mirror 4 fins),
  Ck 0.1 pF with 10 kOhm (the same pole and zero for twice the gm); Rf 16 MOhm; the tap at 2.9 kOhm
  (commit f2c6f10).
- analysis: the floor after attempt 2 was the replica's tail and resistors and the replica amplifier (relative
  noise 1/sqrt(I) again), and Rf (density above the corner sqrt(4kT/Rf)/(2 pi f Cf)). The tails' settled
  answer at ss 125 C sets the ring's pushing there (-0.125% for 10 mV from attempt 2 moved it by -101 MHz/V, a
  df/f of 0.23 of dI/I); the sweep of pair (6 to 10 fins) and tap (2.58 to 3.33 kOhm) at four points, signed,
  showed that both answers move together and that the 20 MHz answer at ss -40 C is the limit: 10 fins at 2.9 kOhm
  keeps every 20 MHz answer under the bar with the settled answer at ss 125 C at -0.016%.
- run: as attempt 2, commit f2c6f10 (figures below).
- kept: yes.

## Figures of the kept design (commit f2c6f10), against the block of commit 383cbfc

Schematic; `benches/vbn_noise.sp`, `benches/tail_ripple.sp`, `benches/bias_tb.sp`, `benches/tail_step.sp` through
`python3 tools/spicerun.py BENCH --corner C [--temp T]` (1 to 100 s each); the old block's figures from the same
benches with its netlist (an uncommitted scratch copy of commit 383cbfc's `spice/bias.sp`).

| figure | tt 25 C | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|---|
| VBN_VCO noise at 10 kHz, nV/sqrt(Hz), before / now | 180.7 / 196.8 | 277.2 / 300.3 | 220.5 / 199.8 | 119.1 / 135.4 |
| at 100 kHz | 67.0 / 33.9 | 103.4 / 44.8 | 76.7 / 26.0 | 44.9 / 28.7 |
| at 1 MHz | 40.85 / 8.21 (-13.9 dB) | 63.89 / 12.70 (-14.0 dB) | 40.18 / 7.27 (-14.8 dB) | 28.23 / 5.87 (-13.6 dB) |
| at 10 MHz | 37.24 / 7.32 (-14.1 dB) | 58.45 / 11.59 (-14.1 dB) | 34.44 / 6.56 (-14.4 dB) | 25.98 / 5.03 (-14.3 dB) |
| at 100 MHz | 36.48 / 7.32 (-13.9 dB) | 54.76 / 11.56 (-13.5 dB) | 33.22 / 6.50 (-14.2 dB) | 25.72 / 5.03 (-14.2 dB) |
| tails' answer to 10 mV at 20 MHz (%), bar / now | 0.033 / 0.016 | 0.117 / 0.029 | 0.053 / 0.048 | 0.019 / 0.015 |
| tails' settled answer (tail_ripple, 1 kHz, signed %), before / now | -0.019 / -0.048 | +0.076 / -0.016 | -0.042 / -0.097 | - / +0.003 |
| bias bench: up_ns, before / now | 1.4 / 23.2 | 4.1 / 35.3 | 3.5 / 30.6 | 0.3 / 14.8 |
| bias bench: itail_pct_10mv, before / now | -0.057 / -0.092 | +0.038 / -0.080 | -0.212 / -0.286 | -0.008 / -0.022 |
| bias bench: itail_ua (full tail, drain VDD - 0.4 V), before / now | 425.1 / 428.6 | 386.5 / 391.5 | 391.2 / 395.4 | 477.6 / 480.7 |
| bias bench: power_uw, before / now | 163.8 / 197.2 | 137.1 / 165.7 | 126.6 / 154.9 | 202.5 / 242.2 |
| VMID (mV from VDD/2, Ohm at 1 MHz) | -5.9, 585 (as before) | -7.7, 840 (as before) | | |

Below 100 kHz the block is now noisier (Rf's noise and the drop's, which the filter passes below 20 kHz); the
loop holds the ring there. The bias block's power rose by 33 uW at tt (28 to 40 uW at the other three points): the replica's 38.8 uA
(was 9.7), the sink's 20 uA (was 5) and the replica amplifier's 20 uA (was 10).

Model bench (`python3 benches/loop.py model --corner C`), schematic, one core each:

| figure | tt 25 C: 45befaa / f2c6f10 | ss 125 C: 45befaa / f2c6f10 |
|---|---|---|
| rj_ps (worst ratio) | 8.58 / 3.33 (N = 14) | 9.25 / 4.09 (N = 12) |
| rj_vco_ps | 8.55 / 3.24 | 9.22 / 4.03 |
| rj_r_ps, rj_cp_ps | 0.52, 0.54 / 0.52, 0.54 | 0.46, 0.55 / 0.46, 0.56 |
| l1mhz_dbc_hz | -73.3 / -81.1 | -72.2 / -79.2 |
| of it: stage white, stage flicker, bias | -83.8, -130.7, -73.7 / -84.0, -130.5, -84.2 | -82.4, -127.6, -72.7 / -82.6, -125.8, -81.9 |
| sij_pp_ps | - / 2.96 | - / 4.37 |
| model_stage_s | 1009 / 858 | 797 / 589 |

The model's bias term fell by 10.5 dB at tt and 9.2 dB at ss 125 C; VBN_VCO's noise fell by 14 dB. The model
takes each noise table as white + flicker/f through its 100 kHz and 100 MHz points (`measure ring-noise`), and a
filtered source falls faster than 1/f above its corner: the 100 kHz point, which now carries Rf's noise and the
drop's, reads as flicker and lifts the 1 MHz density. In the same runs' noise tables the bias block's density
at 1 MHz is 0.41 (tt) and 0.50 (ss 125 C) of what the fit puts there, at every phase. A diagnostic, not the bench: `measure
ring-noise` on those tables with `--f-flicker 1e6` (the fit through 1 MHz) and `pllmodel figures` on the run's
records with the bias columns so replaced read the bias term at -88.0 (tt) and -84.9 dBc/Hz (ss 125 C), rj_ps 3.19
and 3.92. The model and the measurement library are as they were.

Oscillator bench at ss 125 C (`make vco CORNER=ss TEMP=125`, 524 s, schematic, commit f2c6f10): fmin_ghz 1.865,
fmax_ghz 4.251, overlap_min_pct 66.5, pushing_mhz_v 78.3 (-78.3 in band 4; the block of commit 383cbfc: -4.5 in
the oscillator notes), alternation_pct 0.42, drift_margin_mv 28.9, kvco_spread_pct 12.0, reach_steps 1.62.

Oscillator bench at ss -40 C (`make vco CORNER=ss TEMP=-40`, 564 s, same commit): fmin_ghz 1.980, fmax_ghz 4.614,
overlap_min_pct 70.5, pushing_mhz_v 42.9 (-42.9 in band 2; +6.0 in the oscillator notes' run of commit fd6c5bb),
alternation_pct 1.93, drift_margin_mv 31.9, kvco_spread_pct 17.8, reach_steps 1.72.

Replica loop step at ss 125 C (`benches/tail_step.sp`): step 0.059% after 300 ns and -0.039% back (the filtered drop still moving), first spike 1.96%, swing past the settled value 2.3% of the spike, within 0.01% in 6.1 ns (the block of commit 383cbfc: 0.121% and -0.121%, 1.92%, 0.08%, 2.1 ns; 89 s)

Not run: the oscillator bench at tt -40, tt 125, ff -40 and ff 125 C (the settled answer moved at every point), the model bench at the other points, the preset bench, `make ripple`, the
loop bench.

## Outcome in CI
The block of attempt 3 (commit f2c6f10) ran in a clean-clone CI run of commit e5c1ed8: the pump bench's power-up
run stopped at tt, ss and ff -40 C (time step too small), the model bench's start operating point failed at
ss -40 C and its supply deck at tt -40 C. It was taken back to the block of commit 92328c6, which reads 6.86 to
10.18 ps (model bench of the sources of commit 45befaa, six points). The random-jitter row stays on the pending
list with that figure and three recorded attempts; the filtered reference needs its start (the 60 ns bypass timer
and the 16 MOhm node) made to converge at -40 C before it can land.

## Attempt 4: the filtered block started by FAST, stable without its load, its replica at 1/6.25
- change (commits 730b284 to the present; the block of commit fc41de6, which is attempt 3's with FAST from the logic
  in place of its timer, as the base): Cv = 0.15 pF from VBN_VCO to VSS; every node of the disabled block held (EN-gated
  devices on A1D, A1T, VREF, XS, the start-up stack's middle node and M2D); the PG copies at l=240n (6 and 24 fins);
  Rbx = 8 kOhm between `Nbi` and the VBI diode; the replica at 1/6.25 (1.45k + 2.7375k, pair 20 fins, tail 32
  fins, 77.6 uA); the bypass at 4 + 4 fins. Rf = 16 MOhm and Cf = 0.5 pF stay.
- analysis: the CI failures at -40 C had two causes in the block. The pump bench's power-up deck has no ring tails on
  VBN_VCO, and there the replica loop oscillated (unity gain at 25 GHz with -39 degrees at tt -40 C, Tian's double
  injection at `Nk`'s gate; 17 GHz in a transient at a 2 ps step); Cv keeps its second pole inside the block. The
  disabled block's operating point rested on leakage at A1T, A1D, XS and SM. The name ngspice gave, xbias.enb, is
  only the first node of its order (failure notes). Of VBN_VCO's 12.70 nV/sqrt(Hz) at ss 125 C, the replica's tail
  and resistors gave 55% and the replica amplifier 34%, Rf 10%; a replica at twice the current halves the first part.
  A lower Rf with a larger Cf would cut Rf's share but settles through Rx too slowly for BIAS (bias notes). The
  tails' settled answer at ss -40 C (-0.286% in the block bench) came from `Nbi`'s drain 38 mV below X (VBI's copy
  lost 0.21% for 10 mV) and from the bench's fixed drain; Rbx and l=240n fix the first, and the new bias bench puts
  the probe's drain on the ring's own tail node.
- run: the bias bench (`python3 benches/bias.py`, seven points and 21 points from -40 to 125 C; `signoff sim
  signoff/pll.toml bias`, also with cwire = 0.30 fF), the pump bench at six points, `bias_tb`, `preset_tb`,
  `tail_ripple`, `tail_step`, `vbn_noise`, `tail_ripple_tran` at seven points, the oscillator bench at six points,
  the model bench at tt 25, ss 125 and tt 125 C (`python3 benches/loop.py model`, one core each, 1400 to 2300 s
  with other helpers' runs beside them); schematic, block of commit 730b284.
- result: VBN_VCO 6.90 nV/sqrt(Hz) at 1 MHz at tt 25 C (8.21 before), 10.82 at ss 125 C (12.70), 9.63 at tt 125 C,
  4.95 to 9.08 at the other points; up 32 to 57 ns from EN; the tails' settled answer 0.021 to 0.067%, their 20 MHz
  answer 0.013 to 0.043%; pushing 5.9 to 39.8 MHz/V at six points (ss 125 C 17.5, was 78.3). Model bench:

  | figure | tt 25 C | ss 125 C | tt 125 C |
  |---|---|---|---|
  | rj_ps | 3.28 (N = 14) | 4.05 | 3.94 |
  | rj_vco_ps | 3.19 | 3.99 | 3.87 |
  | rj_r_ps, rj_cp_ps | 0.53, 0.54 | 0.47, 0.56 | - |
  | l1mhz_dbc_hz | -81.15 | -79.41 | -79.10 |
  | of it: stage white, stage flicker, bias | -83.83, -129.98, -84.51 | -82.37, -127.00, -82.47 | -82.32, -129.08, -81.91 |
  | sij_pp_ps | 2.53 | 10.15 | 6.60 |
  | kp20_max_mhz_v | 18.6 | 236.6 | 166.2 |

  The same sources with the block of commit fc41de6 at ss 125 C (a scratch copy of the tree): rj_ps 4.13, l1mhz
  -79.14 (bias -81.70), sij_pp_ps 10.38, kp20 241.8 MHz/V; the 4.37 ps of attempt 3's run came from the tree of
  commit f2c6f10, before the supply decks changed. At ss 125 C, same tree, the model's bias term fell by 0.8 dB where
  VBN_VCO's density at 1 MHz fell by 1.4 dB: its two-point fit reads the filtered source from 100 kHz, which moved little (33.9 to 33.1
  nV/sqrt(Hz) at tt; design review P2). The plan's bias term of -88 dBc/Hz is not reached through that fit.
- kept: yes. The random-jitter row reads 3.28 to 4.05 ps at the three points run against 5 (model, from the ring's ISF
  and .noise: an estimate); four of the row's six points (tt -40, ss -40, ff -40 and ff 125 C) were not run with this
  block.


## Outcome of attempt 4 in CI
The clean-clone CI run of commit 0e7e810 (bias block of attempt 4 with FAST, the bank switch nodes tied to their
outputs, the loop filter of the noise shares' R1 attempt 3; schematic blocks, model figures, an estimate from the
ring's ISF and .noise) reads random_jitter at 2.72 to 3.75 ps at six points against 5, and under the stretch 4 ps:

| point | worst N | rj_ps | ring | R1 | pump | L(1 MHz), dBc/Hz | of it: stage white, bias |
|---|---|---|---|---|---|---|---|
| tt -40 C | 16 | 2.87 | 2.82 | 0.45 | 0.20 | -83.75 | -84.62, -91.18 |
| tt 125 C | 12 | 3.70 | 3.67 | 0.38 | 0.28 | -81.02 | -82.26, -87.06 |
| ss -40 C | 14 | 2.90 | 2.86 | 0.39 | 0.21 | -83.73 | -84.48, -91.75 |
| ss 125 C | 12 | 3.75 | 3.71 | 0.37 | 0.34 | -81.08 | -82.35, -87.03 |
| ff -40 C | 14 | 2.72 | 2.68 | 0.41 | 0.18 | -84.07 | -84.80, -92.16 |
| ff 125 C | 12 | 3.62 | 3.58 | 0.41 | 0.23 | -81.07 | -82.42, -86.79 |

The row is met. The plan's ring share (3.6 ps, its bias term at most -88 dBc/Hz) is not met at 125 C, where the
bias term reads -86.8 to -87.1 dBc/Hz and the stage's own white noise -82.3 to -82.4 (pending ring_share).
