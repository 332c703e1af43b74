# oscillator_tables (the oscillator's tables that the model differentiates)

The loop model takes Kvco at each lock point from the oscillator's table. Each band's rows come from one
transient that holds one VCTRL step after another, read 0.8 ns after each step, and the window ends and the
grid of a band come from runs with different histories. Band 21 at tt 25 C had 50 mV segment slopes of 1.11,
1.18, 0.98, 0.96, 0.92, 1.10, 0.84 and 1.20 GHz/V (design review X6). The rows are wanted from one monotonic
staircase of equal steps whose holds settle, Kvco from a local least-squares fit, and a row on the slopes'
alternation; pushing is wanted from one fit within +-10 mV in every band the supply-jitter figure uses (X7, X13).
Neither is in the design yet; the row vco_tables and pushing_bands stand on the pending list.

## Analysis
A 50 mV VCTRL step at tt 25 C, band 12 (oscillator deck, schematic) read 3.49109, 3.49184, 3.49238, 3.49280,
3.49328 and 3.49378 GHz at 1, 2, 3, 5, 7 and 18 ns after it: 0.077% still to go after 1 ns, a time constant of 3
to 4 ns. The slowest node is the coupled varactor slices' gate, held at VDD through 100 kOhm behind its series
capacitor. Holds that settle to 0.02% on that node need about 30 ns a row, which the bench budget (400 s a
point, 1.9 s a staircase row) can't hold, so the time constant has to come down in the circuit.

## Attempt 1: gate resistors at 20 kOhm, staircases of 2 ns holds
- change: the two gate resistors of spice/vco_cell.sp at 20 kOhm (0.8 ns); each band's rows from one staircase
  of equal steps held 2 ns, started one step below the first row; Kvco from a least-squares parabola over the
  five nearest rows; the alternation of adjacent segment slopes as a figure; pushing from a line fitted over
  settled points at +-5 and +-10 mV (VDD and VCTRL moved together) in each band the logic's search may lock in,
  each band's own slope in the model.
- result (oscillator bench, schematic, one run a point, outside CI): the same 50 mV step reads within 0.015%
  after 1.5 ns and 0.002% after 2.5 ns; the staircase against settled single points at five voltages of band 13
  at tt 25 C: +0.012 to +0.024%. Alternation 1.12 to 1.75% at tt 25, ss 125, ss -40 and ff -40 C. Pushing -46.5
  to +18.3 MHz/V. But the ring runs 2.6 to 2.7% faster in every band (the resistors load each output), and at
  ff -40 C drift_reach failed: drift_margin_mv -13.5 (33.0 with 100 kOhm), fmin 2.908 GHz, the slowest band
  reaching 3.0 GHz only near the bottom of the window. The oscillator bench took 749 to 1019 s a point and the
  model bench's oscillator share about 1210 s at tt (2 ns holds, window ends of 21 bands, grids of 17 bands,
  18 to 30 settled pushing points), against 400 and 240 s. The trim table would need regenerating (the search
  picks bands 7, 13 and 20 for 4.0, 3.5 and 3.0 GHz at tt 25 C, against 6, 11 and 19).
- not taken into the design: a met row (drift_reach) fails, and the benches' time would push CI past its stop.
- next: the fixed load C0 between 39 and 43 fF against the faster ring (43 fF at ff -40 C read drift margin
  +50.7 mV and fmin 2.825 GHz, but band 0's top fell 6.5%, which at ss 125 C would put fmax near 4.07 GHz against
  the 4.0 floor); the drift search and the pushing points on staircases once the bias block's settling after a
  VDD step is shown; grids of the candidate bands directly, not their window ends first.
