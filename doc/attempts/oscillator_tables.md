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

## Attempt 2: the ring's loads at 670 Ohm against the 20 kOhm gates
- analysis: the gate resistor, seen from the output through Cs with the slice's Cv to VCTRL, adds about
  G x (Cs / (Cs + Cv))^2 at the output. By hand, with Cs five times Cv: 35 uS a slice at 20 kOhm, 7 uS at
  100 kOhm, 56 uS more on each output, 3.6% of the 650 ohm load's 1.54 mS. By `.ac` of the fine-tune element
  (tt 25 C, VCTRL 0.35 V, output at VDD - 0.14 V): 75.7 uS at 20 kOhm, 15.2 uS at 100 kOhm, 0 with the gates
  open, the same from 3.0 to 4.0 GHz; 60 uS more, 3.9%. The two agree within 8%; the lower effective load
  speeds every band alike, which is what attempt 1 read (2.6 to 2.7%).
- change: R1 and R2 of spice/vco_cell.sp at 670 ohm, the bias block's replica load (Rrp1 + Rrp2) at 50 times
  it (33.5 kOhm), so the replica still copies the load and holds the full-switch drop at 0.325 V; C0 stays
  39 fF (43 fF compressed the top band); Rg stays 20 kOhm. 670 ohm from settled points at VMID, tt 25 C,
  bands 0, 11 and 31 against the 100 kOhm ring in the same deck (4.8327, 3.5822, 2.4152 GHz): 650 ohm
  +2.70, +2.70, +2.62%; 670 ohm +0.01, -0.04, -0.15%; 675 ohm -0.63, -0.70, -0.82% (the conductance alone
  gives 677 ohm; the replica lowers the tail current as the load rises). Stage gain at 1 MHz (one cell with the
  bias block, inputs at VDD - 0.14 V, ss 125 C): 2.48 against 2.45 with 650 ohm and 100 kOhm, above 1.41. Bias
  bench: ring tail 425.0 uA at tt 25 C (438.1 before), 391.0 uA at ss -40 C (403.3), itail_pct_10mv -0.053 and
  -0.208% (-0.055 and -0.214%), up_ns 13.6 and 18.9. Power of the oscillator deck 1.668 against 1.706 mW.
  Noise: a lower Rg lowers the gate's voltage noise below its pole, so the noise budget is not hurt.
- result (`python3 benches/vco.py`, schematic, cells of commit ff07772, one run a point, five at a time):
  every oscillator row met at tt, ss and ff at -40 and 125 C and at tt 25 C. fmin 1.860 to 2.829 GHz (max 3.0;
  ff -40 C the most), fmax 4.241 GHz at ss 125 C the least (min 4.0), overlap 66.9% at worst (min 10), pushing
  57.4 MHz/V at worst (tt 125 C, band 5; max 100), alternation 0.79 to 2.63% (max 8), drift margin 36.9 mV
  (ss -40 C) to 76.5 mV (ff 125 C); ff -40 C reads +43.4 mV where attempt 1 read -13.5. The staircase against
  separately settled points in band 11 at tt 25 C (0.200, 0.275, 0.350, 0.425, 0.500 V): +0.014, +0.022,
  +0.021, +0.022 and +0.026%, all of one sign; a hold that had not settled would read low on a rising
  staircase, so this is the two methods' offset (read over 2 against 8 periods), not a residual, and it moves
  the chord slope over the band by 0.08%. At tt 25 C the search picks bands 6, 11 and 18 for 4.0, 3.5 and
  3.0 GHz (band 19 now 2.9968 GHz at VMID, 3.0004 before), so the trim table was generated again from the seven
  runs (`make trim-table`).
- run time: 618 to 819 s a point against 400 s (ss -40 C: bank 20 s, every band's three rows 353 s, grids
  108 s, pushing 153 s, drift search 175 s). Not met; the holds (2 ns on the grid, 1 ns on the three-row
  table) and the separately settled pushing and drift points are where it goes.
- model bench (`python3 benches/loop.py model`, schematic, five runs at a time): tt 25 C bw 7.04 to 9.92 MHz,
  margin 58.6 deg, lock 1.755 us, supply jitter 1.50 ps (pushing -24.4, -28.8 and -27.3 MHz/V in lock bands
  19, 12 and 7), run_s 1006, of it the oscillator 887 s (every band at VMID 80 s, window ends of 21 bands
  233 s, grids of 17 bands 452 s, pushing 92 s); ss 125 C bw 8.45 to 9.67 MHz, margin 58.5 deg, lock
  1.775 us, supply jitter 0.82 ps (-5.5, +2.7 and +17.6 MHz/V in bands 10, 4 and 0), run_s 733, the
  oscillator about 600 s; ff -40 C bw 7.74 to 9.65 MHz, margin 57.4 deg, lock 1.787 us, supply jitter 0.23 ps
  (+3.8, +1.3 and -0.8 MHz/V in bands 31, 23 and 16), run_s 1262. Against 500 s a point and about 240 s for
  the oscillator: not met.
- loop bench (`python3 benches/loop.py loop`, transistors from the model's start): tt 25 C lock_pe 2.47 ps,
  agree 3.84%, gain ratio 0.970, static offset -0.49 ps, sign_err 0 (15 and 40 judged), run_s 1383; ff -40 C
  lock_pe 1.92 ps, agree 2.60%, gain ratio 1.026, static offset +0.62 ps, sign_err 0 (12 and 38), run_s 1632
  (2 ps step); ss 125 C lock_pe 3.82 ps, agree 2.32%, gain ratio 1.037, static offset -2.03 ps, but sign_err 1
  (13 and 41): one cycle on the first swing 3.49 ps above a resting point that is still on the slow tail
  (failure notes, attempt record for lock_sign). The start stage measures pushing with the module's points in
  the start's band (6 settled points, 32 s at tt). The first ss and ff runs stopped on the staircase's
  equal-step check, which read rows rounded to 10 uV at 0.665 and 0.735 V as unequal; the check now allows
  the rounding.
- kept: the 670 ohm loads and the 33.5 kOhm replica (every oscillator row met at seven points); the trim table
  generated again. Not met: the benches' time (oscillator and model), and lock_sign at ss 125 C.
- next: the three-row table's lead steps and 1 ns holds (353 s of 819 s at ss -40 C), the grid's 2 ns holds
  (a 25 mV step is within 0.008% after 1.5 ns), and the pushing and drift points on staircases at each supply
  once the bias block's settling after a VDD step is shown.

## The check against settled points read later
Attempt 2's check compared the staircase with points read over 8 periods from 1.5 ns after the kick. Those points
have not settled: at tt 25 C, band 13, 0.35 V, one 40 ns run read 3.41599 GHz from 1.5 ns and 3.41639 to
3.41646 GHz from 8 to 37 ns (scratch deck of the bench's cells, schematic, tree of commit ff3129b). The bench's
check (`--against-points`) now also reads each point from 12 ns. tt 25 C, band 11 (oscillator bench,
schematic, one run, tree of commit 9bcb810 with the late read): the staircase lies -0.0051 to -0.0004% from the
points read from 12 ns, and the points read from 1.5 ns -0.018 to -0.030% from them (oscillator notes); a
scratch deck of 24 ns a point read from 12, 16 and 20 ns gave -0.0049 to +0.0014%. The 0.02% asked is met by
both; the staircase's rows need no change, and the row vco_tables leaves the pending list.
