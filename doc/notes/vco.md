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
output through a series capacitor and held at VDD through 100 kOhm. Every gate is referred to VDD (the output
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
| Na1 | slvt l=80n | 35 | 35 fF to the output, 100 kOhm to VDD | VCTRL ~0.51 V |
| Na2 | lvt l=80n | 25 | 25 fF to the output, 100 kOhm to VDD | ~0.45 V |
| Nd1 | slvt l=80n | 20 | output | ~0.37 V |
| Nd2 | rvt l=80n | 25 | output | ~0.25 V |
| Nd3 | sram l=80n | 35 | output | ~0.17 V |

The series capacitor is five times the slice's inversion capacitance (0.2 fF a fin at l=80n), so the coupled
slice keeps (5/6)^2, about 70%, of its swing at the inversion end and 96% at the depletion end. An ideal
capacitor adds nothing fixed beyond its node's wire load.

The resistor sets three things. Across the output it appears as about 100 kOhm x (1 + Cv/Cs)^2 = 145 kOhm
against the 650 ohm load, a 0.5% loss a slice. With Cs + Cv of about 40 fF its time constant is 4 ns (5 ns at
ss 125 C with the passive spread), so the gate settles within the bias state (128 ns) after power-up and
follows a VCTRL step within a few ns; above about 40 MHz the gate follows VCTRL through Cv, which lowers the
slice's share of Kvco only far above the loop's bandwidth. The settled read of the oscillator deck
(1.5 ns) reads 0.006%, 0.023% and 0.060% above a read after 40 ns at VCTRL 0.20, 0.35 and 0.50 V (tt 25 C,
band 12, schematic), as the coupled gates finish settling after the start. That is 2.4% of a band step at most
and tilts Kvco by 0.4%.

Its thermal noise moves the gate and so the frequency. The pole of R with Cs + Cv lies near 40 MHz, so at
1 MHz the gate sees the whole 4kTR = 1.65e-15 V^2/Hz (tt 25 C). Moving the gates of one coupled slice type on
all eight outputs by +10 mV (tt 25 C, band 12, schematic) moves f by -0.95 GHz/V (slvt) and -0.51 GHz/V (lvt)
at VCTRL 0.50 V, the worst point (-0.61 and -0.63 GHz/V at 0.425 V, -0.31 and -0.37 GHz/V at VMID). Each
output's resistor is independent, so S_f = sum of K^2 / 8 x 4kTR = 240 Hz^2/Hz, and L(1 MHz) = S_f / (2 fm^2)
= -99 dBc/Hz (-98 dBc/Hz at 125 C for the same sensitivities). This is an estimate from the measured
sensitivities and the resistors' noise, not a noise simulation; it takes 6% of the plan's -87 dBc/Hz for the
oscillator.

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
| tt 25 C, band 12, VMID, committed design | 3.54237 GHz | 3.54227 GHz | +0.003% | 3.8 s |
| tt 25 C, band 12, VMID, Cu 2.6 fF, 3-fin switches | 3.43700 GHz | 3.43696 GHz | +0.001% | 4.8 s |
| ss 125 C, band 4, VMID, Cu 2.6 fF, 3-fin switches | 3.59334 GHz | 3.59370 GHz | -0.010% | 3.5 s |

The calibration run takes about a minute (58.7 s at tt 25 C).

The frequency depends on the time step: at tt 25 C band 12, a period/50 step read 0.15% lower than a period/80
step. Points compared with each other (a Kvco curve, the pushing pair) share their step.

Runs of `benches/vco.py`: the bank calibration; the end bands at VMID; all 32 bands at 0.20 V, VMID and
VDD-0.20 V; a 25 mV grid over the whole window in the bands that the search picks for 3.0, 3.5 and 4.0 GHz;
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
| kvco_ratio_max | largest over the picked bands of the steepest over the shallowest 25 mV chord slope in 0.20 V ... VDD-0.20 V |
| reach_steps | least over the picked bands of (f(VDD-0.2) - f(VMID)) / step up and (f(VMID) - f(0.2)) / step down |
| kvdd_mhz_v, pushing_mhz_v | (f(VDD+10 mV) - f(VDD-10 mV)) / 20 mV with VDD-VCTRL held, 3.5 GHz band; and its magnitude |
| band_n14 | band that the search picks for 3.5 GHz |
| drift_margin_mv | VCTRL's least distance inside the pump's window after a search at one supply end and a drift to the other |

## Figures

Bench `benches/vco.py`, schematic, cells of commit fd6c5bb, one run a point (`python3 benches/vco.py --corner X
--temp T`, seven at a time beside one loop bench); `pushing` is the signed `kvdd_mhz_v`, power the whole deck
(ring, bias block, divider, converter); `ratio` is `kvco_ratio_max`, the largest chord slope over the smallest in
the picked bands; band (3.5) is the band that the search picks for N = 14:

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | ratio | reach steps | pushing MHz/V | drift margin mV | band (3.5) | power mW | run_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.369 | 5.535 | 81.8 | 1.53 | 15.9 | 1.35 | 2.52 | -1.0 | 48.5 | 13 | 1.70 | 863 |
| tt | 125 | 2.226 | 5.049 | 79.6 | 1.46 | 5.1 | 1.15 | 2.62 | -59.0 | 50.5 | 10 | 1.70 | 779 |
| ss | -40 | 1.976 | 4.579 | 69.1 | 1.45 | 15.1 | 1.46 | 1.81 | +6.0 | 26.3 | 6 | 1.44 | 1042 |
| ss | 125 | 1.862 | 4.220 | 65.7 | 1.28 | 9.6 | 1.15 | 1.54 | -4.5 | 40.0 | 4 | 1.45 | 758 |
| ff | -40 | 2.847 | 6.825 | 90.0 | 1.69 | 10.7 | 1.33 | 4.07 | +1.0 | 33.0 | 23 | 2.05 | 874 |
| ff | 125 | 2.680 | 6.161 | 88.4 | 1.72 | 5.6 | 1.16 | 3.99 | -14.0 | 68.9 | 19 | 2.06 | 770 |
| tt | 25 | 2.304 | 5.307 | 80.9 | 1.52 | 10.9 | 1.23 | 2.65 | -26.5 | 59.2 | 11 | 1.71 | 835 |

Against the specification's rows (fmin <= 3.0, fmax >= 4.0, overlap >= 10) every point passes; the tightest are
fmin at ff -40 C (2.847 GHz, 5.1% below 3.0) and fmax at ss 125 C (4.220 GHz, 5.5% above 4.0). The drift margin
(at least 0 mV) and the pushing (at most 100 MHz/V) pass at every point; the largest pushing is -59 MHz/V at
tt 125 C. The plan's Kvco spread (20%) and reach (1.5 band steps) hold at every point (15.9% and 1.54 at worst).

- Kvco at VMID in the 3.5 GHz band is 1.28 to 1.72 GHz/V, and the chord slopes within a picked band stay within
  1.46 to 1 over the window; the pump's trim table comes from the seven tables of these runs (the six points
  and tt 25 C, `make trim-table`).
- Every run took 13 to 17 minutes on one core (run_s), against the plan's 5 minutes: each point reads 8 periods
  after 1.5 ns, and a calibration run adds about a minute.
- Power: the deck's 1.44 to 2.06 mW is the ring's four tails, the bias block, the divider and the converter.

Earlier cuts (second cut: capacitor-and-channel fine tune, VDD/2 bias; first cut: stand-in loads) read pushing of
995 to 1785 MHz/V and reach 1.10 at ss -40 C; their tables are in the history of this file.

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
