# bandwidth_low

## Attempt 1: DC-coupled slices re-proportioned toward the softest slice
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

## Attempt 2: slvt and lvt slices AC-coupled, gate held at VDD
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
- kept: the topology yes; the sizing no (drift row missed at ff -40 C), see attempt 3.
