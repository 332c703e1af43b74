# Oscillator notes

## Design

The ring (`spice/vco.sp`) has four `vco_cell` stages with one crossed pair of wires. Each stage is an
`nmos_lvt` pair (nfin 128) with 650 ohm loads and an `nmos_lvt` l=160n nfin 200 tail on VBN_VCO. Every output
carries a fixed 39 fF, a MOS-varactor fine tune and a five-bit bank (Cu = 2.1 fF, switches nfin 9*2^k). A bank
bit at 1 adds capacitance (lower frequency); a higher VCTRL gives a higher frequency. An on switch has its gate
on the band bit, at VDD, so its resistance follows VDD; with 3*2^k fins that alone pushed the ring by about
-95 MHz/V at tt 125 C (band 9: -133 MHz/V, against -67 and -42 MHz/V with two and four times the fins and
-38 MHz/V with every bit off, one run each, pushing bench below).

The tails come from the bias block (`doc/notes/bias_lpf.md`): a 1/50 replica of a stage at full switch is held
to a drop of 5 uA x 65 kOhm below VDD, so the tail current does not follow VDD and its own drain sensitivity
(0.36% for 10 mV at l = 40 to 320 nm: a longer tail's own output conductance is no lower in these cards) cancels
against the replica's, whose drain follows VDD as the ring's does. With l=40n tails (nfin 50, replica nfin 1)
that cancellation left +244.5 MHz/V at ss -40 C; with the tail, the replica and the VBN_VCO diode all at l=160n
(nfin 200, 4 and 8) the same deck reads +6 MHz/V there (diagnosis runs in the failure notes; the replica's
closer tracking is measured, its mechanism not traced). Tail current 0.44 mA at tt (bias bench), swing
I x 650 ohm.

### Varactor

Each output carries five MOS varactors with source, drain and body on VCTRL. A slice's capacitance steps from
inversion to depletion near VCTRL = V(gate) - VT, so raising VCTRL removes inversion charge and raises f (UP
raises VCTRL). Three slices have the gate on the output. Two have the gate on their own node, coupled to the
output through a series capacitor and held at VDD through 20 kOhm. Every gate is referred to VDD (the output
sits at VDD less the swing), and the loop filter returns to VDD, so the varactors see VDD - VCTRL, which the
loop holds.

`benches/varactor_tb.sp` measures nfin 10 slices with the gate at VDD - 0.1 V and the channel swept 0.1 to
0.675 V, by `.ac` at 1 GHz and by a transient ramp of VCTRL at 50 mV/ns; the two agree within 0.11% at every
point of tt, ss and ff at -40 and 125 C and tt 25 C. The VCTRL of the steepest slope and the swing of C (fF a
fin) from 0.1 to 0.675 V, `.ac`:

| device (l) | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| sram (80n) | 0.213 / 0.117 | 0.188 / 0.121 | 0.237 / 0.114 | 0.138 / 0.079 | 0.188 / 0.079 | 0.237 / 0.182 | 0.263 / 0.164 |
| rvt (80n) | 0.287 / 0.140 | 0.263 / 0.146 | 0.312 / 0.133 | 0.237 / 0.106 | 0.263 / 0.098 | 0.312 / 0.211 | 0.338 / 0.189 |
| lvt (80n) | 0.338 / 0.152 | 0.338 / 0.159 | 0.362 / 0.144 | 0.287 / 0.118 | 0.338 / 0.108 | 0.362 / 0.226 | 0.412 / 0.203 |
| slvt (80n) | 0.412 / 0.160 | 0.388 / 0.166 | 0.438 / 0.152 | 0.362 / 0.124 | 0.388 / 0.114 | 0.438 / 0.235 | 0.463 / 0.213 |
| slvt (40n) | 0.412 / 0.081 | 0.388 / 0.084 | 0.438 / 0.077 | 0.362 / 0.064 | 0.388 / 0.059 | 0.438 / 0.117 | 0.463 / 0.106 |

Every slice adds 0.023 fF a fin in depletion. Measured from the bench's gate level, the steps sit at
V(gate) - VCTRL of about 0.19 V (slvt), 0.25 V (lvt), 0.31 V (rvt) and 0.39 V (sram), within +-0.04 V over the
seven points. In the ring the output swings from VDD to VDD - 0.28 V, so a slice with its gate on the output
steps near VCTRL = VDD - 0.14 V - VT. Even slvt then steps below 0.37 V at tt 25 C, and the top of the window
(VDD - 0.20 V) is out of reach: with every gate on the output the slope in band 12 read 1.33, 2.29 and
0.71 GHz/V at 0.225, 0.35 and 0.475 V (tt 25 C), and tripling the softest slice (slvt l=20n) changed nothing
(attempt records of the bandwidth row). A gate held at VDD steps at VCTRL = VDD - VT, 0.14 V higher, so the
slvt and lvt slices that cover the top half are AC-coupled. The steps then fall at about VDD - 0.19, - 0.25,
- 0.33, - 0.45 and - 0.53 V, 60 to 120 mV apart; the swing spreads each step over about 0.2 V, so the slope is
flat between them.

| slice | device | fins | gate | step (tt 25 C) |
|---|---|---|---|---|
| Na1 | slvt l=80n | 35 | 35 fF to the output, 20 kOhm to VDD | VCTRL ~0.51 V |
| Na2 | lvt l=80n | 25 | 25 fF to the output, 20 kOhm to VDD | ~0.45 V |
| Nd1 | slvt l=80n | 20 | output | ~0.37 V |
| Nd2 | rvt l=80n | 25 | output | ~0.25 V |
| Nd3 | sram l=80n | 35 | output | ~0.17 V |

The series capacitor is five times the slice's inversion capacitance (0.2 fF a fin at l=80n), so the coupled
slice keeps (5/6)^2, about 70%, of its swing at the inversion end and 96% at the depletion end. An ideal
capacitor adds nothing fixed beyond its node's wire load.

The resistor sets three things. Across the output it appears as about 20 kOhm x (1 + Cv/Cs)^2 = 29 kOhm
against the 650 ohm load, a 2.2% loss a slice; with both slices the ring runs 2.7% faster and swings about 4%
less than with 100 kOhm (tt 25 C, band 12, VCTRL 0.35 V: 3.5885 against 3.4938 GHz). With Cs + Cv of about
40 fF its time constant is 0.8 ns (1.0 ns at ss 125 C with the passive spread), so a VCTRL step settles within
the holds of a staircase and the gate follows VCTRL through Cv only above about 200 MHz, far above the loop's
bandwidth. At 100 kOhm (4 ns) a 50 mV step at tt 25 C, band 12, still had 0.077% to go 1 ns after it and
0.002% after 18 ns; at 20 kOhm the same step reads within 0.015% after 1.5 ns and within 0.002% after 2.5 ns
(one transient each, frequencies of consecutive windows; schematic). That slow gate made the earlier tables
zig-zag (design-review finding X6).

Its thermal noise moves the gate and so the frequency. Below the pole (near 200 MHz) the gate sees the whole
4kTR = 3.3e-16 V^2/Hz (tt 25 C). With 100 kOhm, moving the gates of one coupled slice type on all eight outputs
by +10 mV (tt 25 C, band 12, schematic) moved f by -0.95 GHz/V (slvt) and -0.51 GHz/V (lvt) at VCTRL 0.50 V, the
worst point (-0.61 and -0.63 GHz/V at 0.425 V, -0.31 and -0.37 GHz/V at VMID). Each output's resistor is
independent, so S_f = sum of K^2 / 8 x 4kTR: 240 Hz^2/Hz at 100 kOhm, L(1 MHz) = S_f / (2 fm^2) = -99 dBc/Hz,
and about -106 dBc/Hz at 20 kOhm for the same sensitivities (not measured again on the 20 kOhm ring). This is an
estimate from the measured sensitivities and the resistors' noise, not a noise simulation.

## Bench

`benches/oscillator.py` is the one oscillator deck writer. The deck holds the ring, the bias block (EN on VDD,
IREF through 30 kOhm to VDD) and its real loads: `div2` on VBN_DIV and `c2c` (EN on VDD, VBN_C2C) whose outputs
carry the 10 fF of its specification. It reads the ring in two ways, and `benches/vco.py` and the model/loop
bench both use both:

- `measure_points(folder, header_path, netlist_path, points, guesses=None, name="points", bank_v=None)`: one
  transient a (band, VCTRL, VDD) point, the frequency the mean of 8 periods after 1.5 ns (settled points; the
  pushing and drift points, which move VDD).
- `Staircase(folder, header_path, netlist_path, vdd).measure(groups, label, hold=2 ns)`: one transient a band
  that holds one VCTRL step after another, rising in equal steps. It starts one step below the first row
  (read and dropped), so that every row is read after an equal step and the hold, 2 periods. A band's rows are
  that one staircase: a band measured again loses its earlier rows. A one-row group is read 1.5 ns after the
  start, which reads low (tt 25 C, band 13, VMID: 3.50495 GHz, then 3.51007, 3.51027, 3.51000, 3.50988 and
  3.50994 GHz at each further 2 ns hold); such rows only order and pick bands.

Both share the time step, a period/80 of the guess and at most 4 ps: at tt 25 C band 12, a period/50 step read
0.15% lower than a period/80 step. Figures print to 12 digits (`print` under `numdgt`; `echo` gives 6).

What settles slowly at the start is the bank: an off switch leaves its node floating behind the bank capacitor,
and that node charges through the switch on each negative swing. With an early start (`.ic` on a stage's
outputs at VDD and VDD - 0.25 V) the nodes began near -0.08 V and rose for 50 to 80 ns (to +0.04 V at tt 25 C,
+0.06 V at ss 125 C), and the frequency fell with them: a read 4 to 8 ns in was 0.08% fast at tt and 0.14% fast
at ss 125 C. The deck starts from the balanced operating point (no `.ic` on the ring; the outputs then sit at the
oscillation's mean), puts every bank node at its level from one 24 ns calibration run of band 0 started at 50 mV
(all switches off, `bank_levels`), and kicks the ring with 40 fC of differential charge. At tt 25 C the 24 ns run
reads 50.4 to 51.9 mV where an 80 ns run from 30 mV read 45.4 to 49.9 mV; 0.12 V of start error cost about 0.1%,
so these 2 to 5 mV cost a few thousandths of a percent and drift slowly over a staircase. `.nodeset` hints at
the balanced levels and `rshunt=1e12` let the operating point converge at -40 C with VCTRL high.

Check of the settled read against one long run (300 ns, 20-period windows, plain start, same step; schematic,
with 100 kOhm gate resistors):

| point | settled read | long run, 280-300 ns | difference | read time |
|---|---|---|---|---|
| tt 25 C, band 12, VMID | 3.54237 GHz | 3.54227 GHz | +0.003% | 3.8 s |
| tt 25 C, band 12, VMID, Cu 2.6 fF, 3-fin switches | 3.43700 GHz | 3.43696 GHz | +0.001% | 4.8 s |
| ss 125 C, band 4, VMID, Cu 2.6 fF, 3-fin switches | 3.59334 GHz | 3.59370 GHz | -0.010% | 3.5 s |

Check of the staircase against settled points: tt 25 C, band 13 (the 3.5 GHz band), one staircase of 25 mV
steps from 0.20 to 0.50 V against `measure_points` at five of its rows (the module's two reads, one run each,
schematic):

| VCTRL | staircase | settled point | difference |
|---|---|---|---|
| 0.200 V | 3.282563 GHz | 3.282162 GHz | +0.012% |
| 0.275 V | 3.401997 GHz | 3.401395 GHz | +0.018% |
| 0.350 V | 3.510127 GHz | 3.509321 GHz | +0.023% |
| 0.425 V | 3.629632 GHz | 3.629084 GHz | +0.015% |
| 0.500 V | 3.763856 GHz | 3.762940 GHz | +0.024% |

(`python3 benches/vco.py --corner tt --against-points 13`.) Two rows lie 0.003 and 0.004% beyond 0.02%. The
settled point is itself low: its 8 periods start 1.5 ns after the kick, and repeated 2 ns holds at VMID in one
transient read 3.51007, 3.51027, 3.51000, 3.50988 and 3.50994 GHz, 0.018 to 0.027% above the settled point's
3.50932 GHz. Two staircases of the same band in different runs (its deck shared with other bands, or alone)
agree within 0.005%.

Runs of `benches/vco.py`: the bank calibration; the end bands at VMID; every band on a three-row staircase at
0.20 V, VMID and VDD-0.20 V (1 ns holds: these rows are not differentiated); the bands that the search picks for
3.0, 3.5 and 4.0 GHz again on a staircase of about 25 mV steps over the window, an even count so that VMID is a
row (2 ns holds); in each band that the logic's search may lock in for a target (`measure lock-bands`: the
slowest band at or above 98.0% and 98.6% of it at VMID, the range of the search's threshold over the ring's phase
at the divider's release), settled pushing points at its lock voltage, VDD at +-5 and +-10 mV and at the supply
range's ends 0.665 and 0.735 V, VCTRL moved with VDD; and the drift runs. The model bench measures its pushing
the same way in the same bands, and again in any band that the model then locks in without points.
`--against-points BAND` adds the check above. The figures come from the measure tool (`measure vco`), as in the
table below; `power_mw` is the supply power of the whole deck (ring, bias block, divider, converter) in the
calibration run.

| figure | measure |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency measured with VCTRL in 0.20 V ... VDD-0.20 V |
| overlap_min_pct | least overlap of adjacent bands (by f at VMID), in percent of the narrower span |
| kvco_ghz_v | slope at VMID in the 3.5 GHz band (central differences on the grid) |
| kvco_spread_pct | largest deviation of the slope from its VMID value within VMID +- one band step, over the three picked bands |
| kvco_ratio_max | largest over the picked bands of the steepest over the shallowest chord slope of the grid in 0.20 V ... VDD-0.20 V |
| alternation_pct | largest over the picked bands' grids of an alternation of adjacent segment slopes: where successive slope differences d_i, d_i+1 change sign, min(\|d_i\|, \|d_i+1\|) over the middle segment's slope, in percent (a smooth curve turns once, by little) |
| reach_steps | least over the picked bands of (f(VDD-0.2) - f(VMID)) / step up and (f(VMID) - f(0.2)) / step down |
| pushing_bB_mhz_v | in lock band B at its lock voltage, the slope of a least-squares line over the settled points within +-10 mV of VDD, VDD - VCTRL held |
| curvature_bB_mhz_v2, drift_bB_mhz | in band B, d2f/dVDD2 of a least-squares parabola over all its pushing points; f(0.735 V) - f(0.665 V) |
| kvdd_mhz_v, pushing_mhz_v | the lock bands' slope of the largest magnitude, signed; and its magnitude |
| band_n14 | band that the search picks for 3.5 GHz |
| drift_margin_mv | VCTRL's least distance inside the pump's window after a search at one supply end and a drift to the other |

## Figures

Bench `benches/vco.py`, schematic, the ring with 20 kOhm gate resistors, one run a point
(`python3 benches/vco.py --corner X --temp T`, one at a time beside four other workers' runs); `pushing` is the
signed `kvdd_mhz_v` with its band, power the whole deck (ring, bias block, divider, converter); `ratio` is
`kvco_ratio_max`; `alt.` is `alternation_pct`; band (3.5) is the band that the search picks for N = 14:

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | ratio | alt. % | reach steps | pushing MHz/V | drift margin mV | band (3.5) | power mW | run_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.362 | 5.466 | 81.5 | 1.47 | 12.4 | 1.29 | 1.70 | 2.46 | -30.4 (band 7) | 42.1 | 13 | 1.71 | 819 |
| ss | 125 | 1.912 | 4.353 | 66.8 | 1.28 | 11.6 | 1.16 | 1.12 | 1.69 | +18.3 (band 0) | 50.6 | 5 | 1.45 | 811 |
| ss | -40 | 2.032 | 4.732 | 70.5 | 1.47 | 17.7 | 1.43 | 1.75 | 1.52 | -46.5 (band 3) | 34.4 | 7 | 1.44 | 1019 |
| ff | -40 | 2.908 | 7.012 | 90.4 | 1.73 | 6.2 | 1.41 | 1.72 | 4.89 | +3.7 (band 31) | **-13.5** | 24 | 2.05 | 749 |

The tt 25 C and ss 125 C runs measured pushing in the bands picked at 100% of the target (bands 7, 13 and 20 at
tt); the model's search locks in bands 8, 13 and 21 there, which `lock-bands` now gives.

Pushing by band (MHz/V at the lock voltage; curvature MHz/V^2 over 0.665 to 0.735 V; drift MHz from
0.665 to 0.735 V):

| corner | temp | band: slope / curvature / drift |
|---|---|---|
| tt | 25 | 7: -30.4 / +556 / -2.19; 13: -26.7 / +385 / -2.01; 20: -23.8 / +320 / -1.73 |
| ss | 125 | 0: +18.3 / -1530 / -2.48; 5: -0.7 / -1240 / -3.10; 10: -4.9 / -1057 / -2.95 |
| ss | -40 | 3: -46.5 / +1636 / +0.72; 7: +2.0 / -20 / +0.09; 8: +6.0 / -85 / +0.21; 13: -1.1 / -3 / -0.09; 14: +14.6 / -410 / +0.01 |
| ff | -40 | 17: -1.1 / +196 / -0.56; 18: -1.4 / +194 / -0.57; 25: +0.9 / +133 / -0.26; 31: +3.7 / +117 / -0.02 |

At ss -40 C and ff -40 C (runs after `lock-bands`) some targets have two bands that the search may lock in, so
the bench read 30 and 24 pushing points (258 s of 1019 s at ss -40 C). Against the rows at the four points run:
fmin at most 3.0 GHz (2.908 at ff -40 C, the most), fmax at least 4.0 GHz (4.353 at ss 125 C, the least),
overlap 66.8% at worst, pushing 46.5 MHz/V at worst, alternation 1.75% at worst; the drift margin fails at
ff -40 C (-13.5 mV; 33.0 mV on the 100 kOhm ring), see the failure notes. tt -40 C, tt 125 C and ff 125 C were
not run on this design.

The slopes of the picked bands' staircases are smooth (tt 25 C, band 13, 25 mV segments: 1.658, 1.602, 1.520,
1.462, 1.422, 1.434, 1.499, 1.593, 1.698, 1.793, 1.821, 1.742 GHz/V); their largest alternation is where the
slope turns at its minimum and maximum.

Against the tables of the 100 kOhm ring (cells of commit fd6c5bb, same bench with separately settled points) at
tt 25 C, every band runs 2.6 to 2.7% faster at VMID and its chord slope over the window is 4.4% (band 0) to 7.9%
(band 20) higher; the search picks bands 7, 13 and 20 for 4.0, 3.5 and 3.0 GHz where it picked 6, 11 and 19.

- Run time: 811 to 1019 s a point against the plan's 400 s. At tt 25 C: bank levels 30 s, end bands 12 s,
  every band's three rows 306 s (96 rows and their lead steps, 306 ns of ring), the picked bands' grids 140 s
  (39 rows), the check against settled points 31 s, pushing 103 s (18 settled points), the drift search about
  195 s (31 settled points). The drift search and the pushing points, being separately settled points, are
  the next to move onto staircases at each supply; that needs the bias block's settling after a VDD step shown
  first.
- The model bench at tt 25 C (`python3 benches/loop.py model --corner tt`, run before `lock-bands`): the
  oscillator took about 1210 s of its 1550 s (bank levels 24 s, every band at VMID 110 s, window ends of 21
  bands 266 s, the grids of the 17 bands that hold a target 610 s (153 rows), pushing 119 s, and 85 s more
  for bands 8 and 21, where the model locked) against the plan's 240 s. The model reads the tables: Kvco at
  lock 1.08 to 2.30 GHz/V from the local fit, bw 7.05 to 9.59 MHz, phase margin 61.1 deg, supply jitter
  1.46 ps from each lock band's own pushing (-24.2, -26.7 and -28.4 MHz/V in bands 21, 13 and 8).
- Power: the deck's 1.45 to 1.71 mW is the ring's four tails, the bias block, the divider and the converter.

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
- What failed: pushing was 1.0 to 1.8 GHz/V with the second cut's bias block. Cause: the bias block's current
  followed VDD (its reference was VDD/2 over a resistor), and the ring's frequency follows its tail current.
  Fix: a VGS/R reference and replica-held tails (bias notes); the bank switches three times wider. Now 36 to
  74 MHz/V (table above).
- What failed (first cut): the MOS varactor was dropped on a reading of 0.0113 fF a fin, flat in VGS and L.
  That reading was wrong: it is one gate overlap, from a device that never left depletion (reproduced by a ramp
  on the tied channel with the gate held, `wrong_terminal_*` in the varactor bench). The cards carry intrinsic
  capacitance (varactor bench above). The series-capacitor slices that replaced it are gone; the fine tune is
  MOS varactors again.
- What failed (first cut): a ring of nfin 32 pairs did not start, and the nfin 64 ring did not start at 125 C.
  Cause: stage gain below the 1.41 that four stages need (gm/ID falls with temperature). Fix: nfin 128.
- What failed (first cut): slices showed a negative Kvco lobe past their step, and slice nodes drifted up to 60 mV
  off VCTRL. Cause: rectification in the channel. Fix: 100 kOhm from each slice node to VCTRL.
- What failed (first cut): bands out of order. Cause: a text edit meant for the slices also changed two bank
  capacitors that shared their names. Fix: bank and slice elements renamed apart.
- What failed (first cut): overlap at ss 125 C was -4%. Cause: most slice capacitance sat in an rvt slice whose
  step lies below the window's low VCTRL end there. Fix: the six-slice law above (overlap now 75.4%).
