# bandwidth_low (and phase_margin, which follows it)

The specification's closed-loop bandwidth of 6 to 12 MHz and phase margin of 55 deg, taken by the loop model over
every ratio and every band that holds the ratio's target inside the control window, with the logic's trim.

## Attempt 1: pump trim per (ratio, band) from the Kvco where the band holds the target
- change: before it, every (ratio, band) pair ran at trim 7 (20 uA); the logic's table (`rtl/trim_table.svh`,
  generator `rtl/gen/trim_table.cpp`) sets Icp x Kvco / N to its value at typical's N = 14 band, with Kvco the
  slope where each band meets the target in the oscillator tables at tt 25 C, ss 125 C and ff -40 C (the design
  review's W3).
- analysis: the plan's bandwidth budget holds Icp x Kvco / N within +-25%; the bands' Kvco at lock ran 0.6 to
  3.8 GHz/V with one trim, so a per-pair trim should take out the spread between bands.
- run: model bench, schematic blocks, before: one run a point at tt 25, ss 125, ff -40 C (loop notes, Results);
  after: the CI run of the issue-6 design (all six points).
- result: before, bw_min 2.51 / 2.87 / 2.45 MHz and pm_min 48.7 / 56.5 / 41.1 deg (tt 25 / ss 125 / ff -40 C);
  after, bw_min 1.20 (ss -40 C) to 4.41 MHz (ff 125 C), bw_max up to 9.14 MHz, pm_min 36.2 to 60.3 deg.
- kept: yes (the table is the architecture's), but it does not reach the row: a band's Kvco at one corner says
  little about the same band at another, where it locks elsewhere in the window. At tt 25 C band 12's Kvco is
  1.33 GHz/V at 0.225 V, 2.21 at 0.35 V, 0.71 at 0.475 V (oscillator rows of the model bench): 5 to 1 across the
  window, against the plan's +-20%.

## Attempt 2: trim centred between a band's least and greatest lock slope, at the review's loop gain
- change: the generator takes, for each (ratio, band), the geometric centre of the least and greatest slope at
  which the band holds the target over the three tables (not the corner that picks it), and holds
  Icp x Kvco / N at the second review's trimmed loop, 20 uA x 2.45 GHz/V at N = 14 (crossover 5.3 MHz,
  bandwidth 8.5 MHz), instead of 20 uA at typical's lock slope (1.43 GHz/V), which set the loop gain 42% low.
- analysis: a centred trim halves the worst ratio of the loop gain to its aim in log terms, and the review's
  gain lifts every pair by 1.7 times; with a 5 to 1 Kvco spread inside the window it still can't hold 2 to 1.
- run: model bench, ss -40 C, schematic, `python3 benches/loop.py model --corner ss --temp -40`, with the
  regenerated table (not committed), about 14 minutes.
- result: bw_min 1.66 MHz (was 1.20), bw_max 14.56 MHz (was 9.14; the limit is 12), pm_min 44.7 deg (was 36.2),
  sij 17.85 ps; ratio 14, band 8 locks at 0.444 V with Kvco 0.27 GHz/V, band 6 at 0.281 V with 2.22 GHz/V.
- kept: no: it moves the miss from one end of the range to both.

## Attempt 3: DC-coupled slices re-proportioned toward the softest slice
- change: in `vco_cell_tune` (spice/vco_cell.sp) the slvt l=80n slice cut from 48 to 24 fins and the slvt l=20n
  slice raised from 64 to 192 fins, to trade the peak at VMID for slope at the top of the window.
- analysis: with the gate on the output, a slice's C-V step lies near VCTRL = V(out) - VT. The output's mean
  sits about 0.14 V below VDD, and the slvt step (the lowest VT of the kit's NMOS) lands near VCTRL = 0.33 to
  0.37 V at tt 25 C; l=20n softens the step but does not move it. A shorter slice can't lift the slope at 0.5 V.
- run: the oscillator deck of `benches/oscillator.py` (ring with bias block, divider and converter, settled
  read), band 12, VCTRL 0.20 to 0.50 V in 25 mV, tt 25 C, schematic, 136 s.
- result: Kvco (central differences, 0.225 to 0.475 V) 1.33 / 2.35 (0.35 V) / 0.75 GHz/V, max/min 3.13; the
  design before it read 1.33 / 2.29 / 0.71, max/min 3.23, same run.
- kept: no. The shape is unchanged; the top of the window stays out of reach of a DC-coupled NMOS varactor.

## Attempt 4: slvt and lvt slices AC-coupled, gate held at VDD
- change: `vco_cell_tune` (spice/vco_cell.sp) gets a VDD and a VSS port. Two slices (slvt l=80n 28 fins, lvt
  l=80n 20 fins) hang on the output through 28 and 20 fF, their gates held at VDD through 100 kOhm; three keep
  the gate on the output (slvt 16, rvt 20, sram 28 fins, l=80n). The oscillator bench's grid covers the whole
  window, and it prints `kvco_ratio_max` (measure tool).
- analysis: a gate held at VDD steps at VCTRL = VDD - VT, 0.14 V above a gate on the output, so the slvt and lvt
  steps land near 0.51 and 0.45 V at tt 25 C and the three DC slices near 0.37, 0.25 and 0.17 V. Steps 60 to
  120 mV apart, each spread over about 0.2 V by the swing, give a flat sum. The bias is VDD itself, so the
  varactors still see VDD - VCTRL.
- run: oscillator deck, one band over the window in 25 mV, tt 25 C (band 12), ss -40 C (band 7) and ff 125 C
  (band 19), schematic, 177 to 203 s; then `benches/vco.py` at tt 25 C (864 s), ss -40 C (1302 s), ff -40 C
  (968 s) and ff 125 C (1001 s), schematic.
- result: the largest chord slope over the smallest in the picked bands, `kvco_ratio_max`, 1.20 (tt 25 C), 1.35
  (ss -40 C), 1.31 (ff -40 C), 1.14 (ff 125 C), against 3.2 before; Kvco 0.75 to 2.21 GHz/V over the window
  and the picked bands. Kvco spread 14.4% at ss -40 C (31.5% before), reach 1.47 band steps (1.00 before).
  Drift margin -24.2 mV at ff -40 C (40.6 before): band 31, picked at 0.735 V with 3.144 GHz at VMID, needs
  VCTRL 0.18 V for 3.0 GHz at 0.665 V, because the flat tune has less range below VMID than the old one.
  Two earlier sizings (slvt 24 and lvt 16 fins coupled; slvt 32 and lvt 24) read 1.32 and 1.42 at tt 25 C,
  band 12, with the slope falling toward the bottom of the window.
- kept: the topology yes; the sizing no (drift row missed at ff -40 C), see attempt 5.

## Attempt 5: the coupled fine tune scaled by 1.25 for the drift case
- change: every slice of `vco_cell_tune` and both series capacitors scaled by 1.25 (slvt 35 and lvt 25 fins
  coupled through 35 and 25 fF; slvt 20, rvt 25, sram 35 fins on the output), so that the slowest band at
  ff -40 C still reaches 3.0 GHz at VDD 0.665 V.
- analysis: the drift margin at ff -40 C was -24.2 mV because the flat tune had less range below VMID; 25% more
  tuning capacitance widens the range by about as much and keeps the slope's shape.
- run: `benches/vco.py` at the six points and tt 25 C, schematic, cells of commit 889deb8, one run each, seven at
  a time beside one loop bench, 815 to 1084 s a point.
- result: drift margin 48.9 mV at ff -40 C (24.2 at ss 125 C, the least); kvco_ratio_max 1.23 (tt 25 C), 1.35
  (tt -40 C), 1.36 (ss -40 C), 1.14 (ss 125 C), 1.33 (ff -40 C), 1.16 (ff 125 C); fmin 1.856 to 2.831 GHz,
  fmax 4.194 to 6.742 GHz, overlap at least 65.6%; pushing +244.5 MHz/V at ss -40 C (the supply-jitter
  attempts take that up).
- kept: yes. The loop rows with this tune and a regenerated trim table follow in attempt 6.

## Attempt 6: the centred trim over the tables of all six points, on the l=160n-tail oscillator
- change: the trim table (generator of attempt 2, loop gain at 20 uA x 2.45 GHz/V at N = 14) from the
  oscillator tables at tt 25 C and at the six points of the rows (`make trim-table`, `TRIM_POINTS`), instead of
  tt 25, ss 125 and ff -40 C only; oscillator of commit fd6c5bb (coupled fine tune, l=160n tails).
- analysis: with three tables the model bench read bw_min 5.67 (ss -40 C), 5.94 (tt 125 C), 4.56 (ff 125 C) and
  3.77 MHz (ff -40 C), and bw_max 13.58 MHz at ff 125 C, over the limit of 12: the points that the tables left
  out are those where a band's lock slope lies outside the tables' range. A trim centred over all seven tables
  sees each band's whole spread.
- run: model bench (`python3 benches/loop.py model --corner C --temp T`), schematic, cells of commit fd6c5bb;
  three tables: all six points (588 to 960 s); seven tables: tt -40, tt 125, ff -40 and ff 125 C (717 to 960 s),
  ss -40 and ss 125 C in the CI run.
- result: seven tables: bw_min 5.55 (tt -40 C), 6.25 (tt 125 C), 3.77 (ff -40 C), 4.94 MHz (ff 125 C); bw_max
  9.50, 11.34, 10.47, 11.72 MHz; pm_min 60.7, 60.1, 51.2, 56.0 deg. The misses are single pairs whose lock slope
  at that point lies far from the rest of the band's: ratio 14, band 27 at ff -40 C locks at 0.526 V with
  0.73 GHz/V (the coupled slices' step runs out near VDD - 0.2 V), ratio 16, band 16 at ff 125 C at 0.530 V with
  1.09 GHz/V, ratio 16, band 10 at tt -40 C at 0.480 V with 1.55 GHz/V (its slope at other points up to about
  twice that). A band's lock slope over the corners spans more than the 2 to 1 that a 6 to 12 MHz window allows
  one trim.
- kept: yes (bandwidth_high is met at every point with it, and it was not with three tables). bandwidth_low
  and phase_margin stay on the pending list with these figures; the next step is a fine tune whose slope holds
  to the top of the window at the fast corner, or a trim that follows the lock voltage.
