# temp_move (bandwidth, margin and reach after a temperature move)

The logic searches the band and sets the trim once, at one end of -40 to 125 C, and holds them while the die moves
to the other end. There the loop must meet 6 to 12 MHz and 55 deg, and its lock must stay inside the pump's
window through a full supply drift (model bench, rows temp_move_bw_low, temp_move_bw_high, temp_move_pm and
temp_move_reach). The exploration runs below read every band on seven rows, 0.20 V to VDD - 0.20 V in 50 mV
steps, at the six points (oscillator staircases of `benches/oscillator.py` in a scratch script, schematic), and
estimated the reach from them with the search's two shares of the target (0.980 and 0.986) and without the
pushing term; that estimate is not a project figure, and the rows are judged only by the model bench.

## Before: the lvt pair of 128 fins (cells of commit 1a3b61f)
- run: model bench with the move stage, `python3 benches/loop.py model --corner tt --temp -40` and
  `--corner ss --temp -40` (schematic, tree of commit d5d7b97).
- result: every held pair lost at 125 C. tt: tmove_reach_mv -73.3 (ratio 12, band 21, trim 22: 2.628 to 2.929
  GHz over the window at 125 C, the target reached by extrapolation at 0.573 V); ss: -152.4 mV (bands 12 and 13
  for N = 12 and band 7 for N = 14 reach the target only beyond their rows, at 0.530, 0.617 and 0.569 V).
- cause: the ring slowed 6.5 to 8.2% from -40 to 125 C in every band and at every corner (oscillator tables of
  the trim table), against a band's reach of 4 to 7% either side of VMID. Heating one group of devices at a time
  through its DTEMP at -40 C (tt, bands 0, 12 and 31 at VMID): the pair -6.0 to -6.6%, the bias block -3.3 to
  -3.8%, the tails alone +1.6 to +2.0%, the varactors -0.3 to -0.6%, the bank +0.04 to +0.23%, the divider and
  converter 0.00%; every device heated reads the 125 C run to the last digit.

## Attempt 1: an slvt pair of 384 fins, the fixed load 39 -> 36 fF (commit 31a00fa)
- change: `Nin1`, `Nin2` nmos_slvt nfin=384 (1.1 uA a fin at full switch), C0 36 fF.
- analysis: with the pair's flavour alone changed (128 fins) the drift fell from 7.4 to 4.2% (tt, band 12); with
  slvt it falls further as fins are added (2.4% at 256, 0.9% at 384), where lvt rises (7.3% at 256). Two
  methods agree: the ring at each end of the range, and the pair heated alone through DTEMP (slvt 384, ss:
  -2.7% in band 0, -0.2% in band 31). The drift left grows with the pair's share of the capacitance, so band 0
  keeps 2 to 3.5%.
- run: oscillator bench at the seven points of the trim table (`make trim-table`, schematic); exploration tables.
- result: drift at VMID +3.1% (ss, band 0) to -0.9% (ff, band 31); least reach estimate +36.1 mV; every
  oscillator row met but pushing_mhz_v: 176 MHz/V at tt 125 C, 270 at ss 125 C and 107 at tt 25 C against 100.
- cause of the miss: the bias block's replica pair stayed lvt (20 fins), so the replica's tail drain sat some
  50 mV below the ring's tails' and their drain answers to VDD no longer cancelled.
- kept: the pair, not the replica.

## Attempt 2: the replica pair matched (slvt, 61 fins: 384 / 6.25)
- run: settled pushing of band 4 at ss 125 C, band 11 at tt 125 C, band 10 at tt 25 C, VMID, +-10 mV with VCTRL
  moved with VDD; exploration tables.
- result: pushing +16, -32, -6 MHz/V (30 fins: -24, -58, -24; 20 fins: -70, -83, -39; 12 fins -194, -137, -68);
  the matched replica gives up about 0.5% of the compensation in every band, least reach estimate +6.0 mV
  (ss -40 to 125 C, N = 14, band 6); with 448 fins and a 72-fin replica +3.4 mV. A 20-fin slvt replica
  reaches +18.8 mV with its pushing near the limit. Replicas of 30 and 45 fins stopped the bank calibration's
  operating point at tt -40 and ff -40 C.
- kept: a matched replica (61 fins here; 90 fins in the end, for the ring's answer at 20 MHz: -102 against
  -85 MHz/V in phase at ss 125 C, band 4, the drift 0.05% apart); the margin is not enough.

## Attempt 3: the full swing 10% larger (Rx 16.25 -> 17.875 kOhm), the fixed load 38 fF (commit 0215794)
- analysis: the swing moves the drift in every band alike: 10% less swing raised it by 1.1 to 1.2% (ss and tt, bands 0,
  6 and 31), 5% more lowered it by 0.6 to 0.7%, 10% more by 1.3 to 1.4%, 15% more by 2.1%, with the pushing within 63 MHz/V.
  The faster ring then lost the slowest band's reach at ff (band 31 for 3.0 GHz, -8.2 mV at 36 fF); 39 fF gave
  +37.7 mV but left band_high 0.070 GHz at ss 125 C, so 38 fF.
- run: oscillator bench at the seven points (`make trim-table`); model bench at the six points and tt 25 C
  (`signoff sim signoff/pll.toml model`, ss 125 C again after the divider-delay deck's stop time was lengthened).
- result: drift at VMID +2.1% (ss, band 0) to -2.0% (ff, band 31) (oscillator bench, the tables of the trim table);
  tmove_reach_mv 26.9 mV (ff -40 C, N = 12, band 31, the supply's drift from 0.735 V) to 104.1 mV; every move
  bandwidth 7.1 to 8.8 MHz and margin 59.1 deg or more.
- kept: yes.

## In CI (cells of commit abaad84, the replica at 90 fins)
- run: the clean-clone CI run of commit 0cb2eff (model bench at the six points and tt 25 C, schematic).
- result: tmove_reach_mv 28.5 mV (ff -40 C, N = 12, band 31) to 84.2 mV; move bandwidth 6.75 to 8.82 MHz, margin
  59.1 deg or more, no pair lost; bandwidth_low 6.11 MHz at its least (ss -40 C).
