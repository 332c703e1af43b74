# pump_matching (the pump's current and Iup/Idn under device mismatch)

The plan's static phase error of at most 10 ps (architecture, section Budgets) asks that the pump's charge at zero
skew stay within Icp x 10 ps for every mismatch seed, and its bandwidth window (6-12 MHz) asks for Icp within about
+-10% of nominal over the seeds. Seeds, sigma and the transfer are those of the pump notes, section Mismatch:
`delvtrand` from N(0, sigma), sigma = 1.0 mV um / sqrt(NFIN x 0.0705 um x L), on every device of the detector and
the pump, seeds 1 to 10, tt 25 C, trim 11, four counted cycles (0, 0, +100, -100 ps).

## Before (the cell of commit 6ee22ad)
- run: `python3 benches/pump.py --corner tt --model-rows --trims 11 --seeds`, tree of commit 527ed27 (pump notes).
- result: Icp (mean of the two slopes) 10.5 to 76.0 uA against a nominal 32.5 uA (-68% to +134%); Iup/Idn - 1
  from -44% to +69%; charge at zero skew over Icp from -98 ps (seed 1) to +110 ps (seed 10).

## Attempt 1: mirrors and replica copies of some thirty times the gate area at gm/ID 10-13
- analysis: one operating point a device, each device's `delvtrand` at +1 sigma alone, both switches steered to
  VCTRL at VMID (a scratch deck outside the project, bias block and pump, tt 25 C, trim 11). Linear sums of the
  squares: 53% of Icp and 33% of Iup/Idn for one sigma. The largest: `Npu1` 25% of Icp (1 fin), `Nnd3` 21%,
  `Npm3` 19%, `Nnd1` 17%, `Npd2` 17%, the DAC's 8-fin slice 15%; of Iup/Idn `Nrn` 25%, `Nrpv` 15%, `Nrpf` 10%,
  `Nsn` 8%. The same deck with each seed's offsets on one group at a time gave, in rms over the ten seeds, Icp
  69% from `Npd2`, `Npm3` and `Nnd3`, 19% from the reference, 17% from the DAC, 16% from the replica; Iup/Idn 32%
  from the replica, 14% from the sources, 2% from the replica opamp; the switches and the dump follower under
  0.1%. Each of these devices ran at gm/ID 14 to 28 (sensitivity over sigma).
- change, in order, each step checked by the same deck at tt, trim 11 and by operating points at trim 31 (ss 125
  C, tt, ff -40 C) and trim 0 (ss 125 C):
  1. every mirror at 640 nm (the DAC and `Nnd1` at 1280 nm), fins for gm/ID 10-13 at trim 11 from the gm/ID
     tables (now 20 to 1280 nm): Icp 4.4% and Iup/Idn 3.3% for one sigma, but Icp at ss 125 C, trim 31 fell from
     69.3 to 48.3 uA (failure notes);
  2. the diodes of vbpf and vbn, their copies and the sources in slvt, the DAC's and `Nnd1` in slvt, `Npd2` and
     `Nnd3` wider (gm/ID 10 at trim 31), `Npv` 64 fins;
  3. the replica a quarter of the pump instead of an eighth (`Nrn` 24, `Nrpv` 16 then 24, `Nrpf` 8, replica
     switches 6 fins), the vbn branch at Icp/4 (`Npm3` 32, `Nnd3` 24 fins), the reference at IREF/2 (`Npu1` 12,
     `Nnd1` 16 fins), `Npref` 24 fins for Icp at trim 15;
  4. the replica opamp's and the dump follower's twenty transistors from 2 fins at 40 nm to 4 fins at 80 nm
     (their offset was the largest term of Iup/Idn left, 1.8% rms over the seeds);
  5. `Npv` 96 fins, `Nrpv` 24: at ss 125 C, trim 31 the UP source ran out of drop at VDD-0.20 V (failure notes).
- after, the same deck: Icp 3.4% and Iup/Idn 2.2% for one sigma (the largest terms `Nrn` 1.6% of Iup/Idn,
  `Nnd3` 1.5%, `Npd2` 1.5%, `Npu1` 1.3% of Icp); the gate area (fins x 0.0705 um x L) of the pump went from 0.74
  to 25.2 um2.
- run: the seeds as above, tt 25 C, trim 11, one seed at a time (the bench's functions with its two workers set to
  one), uncommitted tree of this cell on commit 9e4b800, schematic, 210 s; nominal transfer from a scratch run of
  the bench's transfer with every offset zero: 29.68 / 29.76 uA, -0.024 fC (-0.83 ps).

| seed | up (uA) | dn (uA) | Icp / nominal - 1 | Iup/Idn - 1 | offset (fC) | offset / Icp (ps) |
|---|---|---|---|---|---|---|
| 1 | 29.83 | 31.38 | +3.0% | -4.9% | -0.084 | -2.76 |
| 2 | 30.53 | 30.57 | +2.8% | -0.1% | -0.064 | -2.09 |
| 3 | 30.04 | 30.16 | +1.3% | -0.4% | -0.095 | -3.15 |
| 4 | 27.73 | 27.49 | -7.1% | +0.9% | -0.036 | -1.30 |
| 5 | 30.16 | 31.09 | +3.1% | -3.0% | -0.273 | -8.92 |
| 6 | 27.98 | 28.46 | -5.0% | -1.7% | -0.020 | -0.70 |
| 7 | 30.79 | 30.68 | +3.4% | +0.3% | -0.075 | -2.44 |
| 8 | 30.26 | 31.70 | +4.2% | -4.5% | -0.075 | -2.42 |
| 9 | 32.42 | 31.62 | +7.7% | +2.5% | +0.207 | +6.47 |
| 10 | 30.68 | 29.08 | +0.5% | +5.5% | +0.060 | +2.00 |

- result: Icp within -7.1% and +7.7% of nominal, |offset| / Icp at most 8.92 ps (seed 5): both targets met at
  this point, the static phase error with 1.1 ps to spare. Seed 5 split (scratch runs of the same transfer with
  the offsets on one part only, the cut after step 2): the detector's devices alone give -6.0 ps, the pump's
  alone -4.6 ps (of which the dump follower -1.8 ps); with the nominal -0.8 ps in each, the detector's mismatch is
  now the larger share and is not sized here.
- the pump's rows with the cell as kept: `signoff sim signoff/pll.toml pump --corner tt -j 1` (tt -40 / 125 C,
  70 / 80 s) and `python3 benches/pump.py --corner C` (tt 25 C, ff -40 C, ss 125 C; 65, 73, 79 s), schematic:
  slope_err_pct 1.57 / 2.86 and 1.96, 2.50, 2.15 (limit 10); offset_fc 0.024 / 0.021 and 0.025, 0.031, 0.014
  (limit 0.2); offset_ps 0.61 / 0.53 and 0.64, 0.67, 0.42 (limit 2.5); settle_ns 45.9 / 47.8 and 46.1, 36.2, 59.2
  (limit 128); trim_settle_ns 8.5 / 14.3 and 10.7, 6.2, 19.5 (limit 128); deadzone_pct 3.3 / 4.9 and 4.6, 4.7, 3.9
  (limit 20). Every row met at the five points; the bench at ss -40 C and ff 125 C as well (slope_err_pct 1.15,
  4.48; offset_fc 0.017, 0.030; offset_ps 0.50, 0.61; settle_ns 55.9, 37.6; trim_settle_ns 11.9, 10.4;
  deadzone_pct 4.0, 5.2; 67, 60 s). Settling from power-up at trim 0 (ss 125 C) 89.9 ns against 78.5 before, trim steps 0 <-> 31 up to
  60.3 ns against 36.4, inside 128 ns (pump notes, Figures). The DC bench (`make cp_tb`, tt, ss, ff): mismatch 0.19, 0.78,
  0.13% (limit 2), Icp at trim 15 40.74, 34.71, 49.52 uA; at ss -40 C and ff 125 C, 0.665 V: 0.11, 0.57%,
  33.74, 49.18 uA; `cp_start_tb` at the three corners: VCTRL rises in
  every case, and the fault (fixed quarter removed) holds it near 0 V (pump notes, Figures).
- kept: on a side line, commits 9e4b800 to 64f9f1c (the cell, and the gm/ID tables at 80 to 1280 nm); not yet
  on the main line, whose CI run of this version measures the cell of commit 6ee22ad: adopting it asks for the model
  and loop benches at every point, the trim table and the doubled wire-load runs again.

## Left open
- Points not run with this cell: the model rows (trims 3, 15 at tt; 0, 31 at ss 125 C) and the
  model and loop benches, which take the pump's records; the seeds at any other corner or trim, and the mismatch
  spur through the model.
- Icp at ss 125 C, trim 31 is 63.0 uA at VMID against 67.7 uA before (the vbn diode's copy loses drop there); the
  trim table has to use the measured Icp.
- The DC bench's charge of equal 50 ps pulses grew from -0.048 to -0.116 fC at tt (-0.136 at ss, -0.087 at ff),
  likely the larger sources' gate-drain kicks; the transfer bench's offset at trim 15 did not move (0.025 fC).
- The detector's own mismatch: 6 ps of seed 5's 8.9 ps.
