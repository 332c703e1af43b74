# Oscillator notes

## Design

The ring (`spice/vco.sp`) has four `vco_cell` stages with one crossed pair of wires. Each stage is an
`nmos_lvt` pair (nfin 128) with 500 ohm loads and an `nmos_lvt` l=40n nfin 50 tail that mirrors VBN at 0.5 mA.
Every output carries a fixed 52 fF, three fine-tune slices and a five-bit bank (Cu = 3 fF, switches nfin 3*2^k).

The kit's BSIM-CMG cards, as loaded here through OSDI, give no intrinsic gate capacitance: a transient ramp
on an `nmos_lvt` gate with source, drain and body tied reads 0.0113 fF a fin from -0.1 to 0.8 V, for l=20n and
l=200n alike (the cgso overlap alone). A MOS varactor therefore does not tune, and device capacitance adds
almost nothing to the stage load. The node capacitance is set by the ideal capacitors.

Fine tuning is a capacitor in series with a channel instead. Each slice is a capacitor from the output to a
node T, an NMOS from T to VCTRL with its gate on VDD, and 100 kOhm from T to VCTRL that holds T's DC level.
Raising VCTRL lowers VDD-VCTRL, raises the channel resistance and removes the capacitor (f rises). The slices
switch at staggered VCTRL by flavour and fin count: rvt nfin 3 with 22 fF (low VCTRL), lvt nfin 4 with 13 fF,
slvt nfin 4 with 6 fF (high VCTRL). Because the gate is on VDD and the loop filter returns to VDD, the slice sees
VDD-VCTRL, which the loop holds, so pushing is small.

## Figures

Bench `benches/vco.py` with the stand-in bias (20 uA/rscale into an `nmos_lvt` l=40n nfin=2 diode), each ring
output loaded by two `nmos_lvt` nfin=4 pairs. Frequency from zero crossings of v(outp)-v(outn) between the 3rd
and 8th rising crossing after a .ic kick; 32 bands at 0.20 V, VMID and VDD-0.20 V, a 25 mV grid in the bands
that the search picks for 3.0, 3.5 and 4.0 GHz, and pushing with VDD and VCTRL moved together.

Schematic as committed (pair nfin 128, C0 52 fF, slices slvt 4/6 fF, lvt 4/13 fF, rvt 3/22 fF), pushing step
+-10 mV except where marked:

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | reach steps | Kvdd MHz/V | band (3.5) | run_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.204 | 6.033 | 53.3 | 1.425 | 40.1 | 1.26 | 176 | 14 | 235 |
| tt | 125 | 2.170 | 5.884 | 38.8 | 1.258 | 50.8 | 0.92 | 6 | 14 | 225 |
| ss | 125 | 1.759 | 4.707 | -4.0 | 0.700 | 147 | 0.29 | 20 | 7 | 252 |
| ff | -40 | 2.902 | 7.963 | 65.2 | 1.203 | 81.8 | 2.34 | 174 | 25 | 221 |
| tt | -40 | 2.263 | 6.198 | 53.4 | 1.618 | 45.8 | 1.45 | 226 | 15 | 243 |
| ss | -40 | 1.834 | 4.935 | 26.3 | 1.274 | 103 | 0.59 | 359 (+-50 mV) | 8 | 244 |
| ff | 125 | 2.782 | 7.520 | 54.6 | 1.511 | 18.0 | 1.80 | 49 (+-50 mV) | 23 | 209 |

Against the specification's rows (fmin <= 3.0, fmax >= 4.0, overlap >= 10): ss 125 C fails overlap (bands 0 and 1,
the fastest, have a gap). ff -40 C meets fmin with 3% margin. At tt 25 C fmin is 2.204 GHz against the 2.2 GHz
plan target. Kvco spread (<= 20%) is met only at ff 125 C, and reach (>= 1.5) only at ff -40 C and ff 125 C.

At ss 125 C the slices switch below the window: Kvco is 1.4 GHz/V at 0.20 V and 0.4 GHz/V above 0.33 V, so the
fastest bands span less than a band step. The swing at a ring node is 0.12 to 0.13 V peak to peak single-ended
(tt 25 C with the nfin 64 pair, tt 125 C with nfin 128), about half of the 250 mV plan, because the stage is gain-limited and nearly sinusoidal.

The pushing figure with +-10 mV is at the bench's resolution: the committed schematic gave 6 to 226 MHz/V
over the corners run with that step.
The step is now +-50 mV, and with it ss -40 C reads 359 MHz/V, over the 100 MHz/V plan. Power was not measured; the tails are 4 x 0.5 mA by design.

Earlier schematics at tt 25 C, same bench:

| schematic | fmin | fmax | overlap | Kvco | spread | reach | Kvdd | run_s |
|---|---|---|---|---|---|---|---|---|
| pair nfin 64, slices slvt16/8f lvt6/12f rvt2/12f, C0 54 fF | 2.045 | 5.509 | 76.1 | 1.72 | 91.2 | 1.80 | 77.5 | 356 |
| pair nfin 64, slvt3/4.5f lvt3/9f rvt2/16f, C0 60 fF | 2.076 | 5.232 | 49.5 | 0.98 | 31.2 | 1.05 | 71.5 | 253 |
| pair nfin 64, as committed otherwise | 2.116 | 5.988 | 48.8 | 1.29 | 61.6 | 1.11 | 7.5 | 273 |
| same, tt -40 C | 2.134 | 6.102 | 59.4 | 1.72 | 30.1 | 1.55 | 158.5 | 265 |

## Failures

- What failed: a MOS varactor (gate on the output, channel on VCTRL) gave no tuning. Cause: the kit's cards
  give only the 0.0113 fF/fin overlap capacitance, with no dependence on VGS or L. Fix: series capacitor and
  channel-resistance slices (above).
- What failed: a ring of nfin 32 pairs did not start. Cause: at 7.8 uA a fin gm/ID is about 11, so the stage gain
  (about 1.4) is below the 1.41 that four stages need. Fix: nfin 64 (gm/ID about 15 from the tt gm/ID table);
  the gate capacitance that this adds is negligible with these cards.
- What failed: fine-tune slices showed a negative Kvco lobe just above each slice's transition, and slice nodes
  drifted off VCTRL by up to 60 mV. Cause: the channel's conduction is asymmetric in the signal (rectification),
  and the loss of the series branch lowers the effective load resistance near the transition. Fix: 100 kOhm from
  each slice node to VCTRL (reduced the lobe from -0.51 to -0.32 GHz/V in a one-slice run); the lobe stays.
- What failed: a frequency run stopped with "measure ... out of interval". Cause: the stop time came from a guess
  above the actual frequency. Fix: the bench measures the end bands first and sizes every run from them with a
  0.85 margin (0.77 at the low window edge).
- What failed: bands out of order (band 4 above band 3, band 8 above band 7, a 0.4 GHz gap at band 16).
  Cause: a text replacement meant for the tune slices also changed the bank's 12 fF and 24 fF capacitors, which
  shared their instance names. Fix: bank and slice instances and nets renamed apart (Cb, Nb, S and Ct, Nt, T).
- What failed: with the nfin 64 pair the ring did not start at tt 125 C or ss 125 C ("measure ... out of
  interval" on the first run). Cause: gm/ID falls with temperature, and the gain went below 1.41. Fix: nfin 128
  (2 uA a fin), which runs at 125 C.
- What failed (open): overlap at ss 125 C (-4%). Cause: the slices' steps move below the window with the lower
  supply and the higher temperature. Next step: more fins a fF in each slice, so that the steps sit about 50 mV
  higher at tt, and check ff -40 C, where they move the other way.
