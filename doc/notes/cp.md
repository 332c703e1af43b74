# Charge pump

## Design

The pump (`spice/cp.sp`, 53 transistors, one resistor, three capacitors) steers two always-on sources. The DN source
(`Nsn`, 32 fins) and the UP source (`Npv` + `Npf`, 32 fins) are each switched by a differential pair of lvt switches
(24 fins, l = 20 nm) either to VCTRL or to a dump node. A follower holds the dump node at VCTRL, so the sources keep
their drain voltage when they are switched and no charge is shared. A 200 fF capacitor on the dump node carries the
50 ps one-sided pulses of lock. The follower cannot carry the full pump current for long, so during long one-sided
pulses (acquisition) the dump node moves towards a rail.

The trim acts on the bias. IREF feeds a diode (`Npref`), which sets a 2.5 uA reference into `Nnd1`. A binary DAC of
NMOS slices (0.3125 uA a fin, enables in series, TRIM0 the LSB, one slice always on) sums Icp/8 into the PMOS diode
`Npd2` (node vbpf). A second mirror makes the NMOS gate voltage vbn at the same Icp/8. The sources therefore keep a
fixed size and their current density follows the trim, and the replica can be a plain copy of the pump (sources and
switches, the switches always on). It is a full copy, for its noise (below). Its switch drop equals the pump's at
every trim.

The replica branch has its midpoint x held at VCTRL by the replica opamp, which drives the gate of the UP source's
variable three quarters (`Npv`, vbp). Iup then equals Idn at the present VCTRL. The opamp is a single-stage OTA with
slvt NMOS and PMOS input pairs whose currents are summed in mirrors, so its output swings rail to rail whatever the
input common mode (0.2 V to VDD-0.2 V). Its pole is set by 500 fF on vbp, with 4 kOhm in series for a zero, and 50 fF
directly on vbp holds it against the kicks of the UP switches. The dump follower is two five-transistor followers
(NMOS and PMOS pairs) sharing one output.

### Noise

In lock both switches conduct together for the reset pulse, about 55 ps a cycle, and the model takes the pump's
on-state `.noise` (both switches on, output held at the lock voltage) with its floor weighed by that duty (noise
notes). Three kinds of device reach the output:

- the sources' own channel noise (`Nsn`, `Npv`, `Npf`), white to beyond the pulse's bandwidth;
- the replica's: the opamp holds x at VCTRL, so a noise current of `Nrn` must come from `Nrpv`; vbp moves by it over
  gm of `Nrpv`, and `Npv` copies it into the UP source by the pump's size over the replica's. A replica at 1/m of
  the pump has 1/m of the gm and noise power, copied m^2 times: m times its twin's, so the on-state noise is
  (1 + m) times the sources' own: 9 at one eighth, 2 for a full copy;
- the reference, the DAC, the vbpf and vbn mirrors and IREF from the bias block: they move Iup and Idn together, and
  the replica loop makes the UP side follow, so they cancel while both switches conduct. They show only near 100 MHz,
  where the replica loop's gain falls, and grow there as the replica's own part shrinks.

The switches and the dump follower add under 0.01%, the replica opamp 0.2 to 2%. Filtering the pump's reference
(IREF) therefore does nothing for the share, and filtering the sources' gates (attempt record for noise_shares,
attempt 2) slows the start past the BIAS state. `.noise` of the pump deck of `benches/noise.py` (tt 25 C, VCTRL
0.352 V), summed by device:

| cell, trim | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz (floor) | replica / sources / mirrors and IREF at 100 MHz |
|---|---|---|---|---|---|---|
| replica at 1/8, trim 11 | 1.051e-21 | 2.044e-22 | 1.197e-22 | 1.110e-22 | 1.030e-22 | 83% / 12% / 4.6% |
| full replica, trim 11 | 2.354e-22 | 4.579e-23 | 2.683e-23 | 2.500e-23 | 2.742e-23 | 38% / 45% / 16% |
| full replica, trim 17 | 4.721e-22 | 7.709e-23 | 3.758e-23 | 3.383e-23 | 3.995e-23 | 34% / 41% / 24% |
| replica at 1/8, trim 11, tt 125 C (VCTRL 0.380 V) | 1.079e-21 | 2.262e-22 | 1.409e-22 | 1.320e-22 | 1.215e-22 | 73% / 12% / 14% |
| full replica, trim 11, tt 125 C | 2.437e-22 | 5.117e-23 | 3.192e-23 | 3.038e-23 | 4.208e-23 | 25% / 35% / 38% |

(A^2/Hz.) The flicker below 1 MHz weighs by the duty squared and adds 0.1% to the share; the floor sets it. Hot,
the replica loop cancels less of the mirrors' noise at 100 MHz, which then sets more of the floor. The pump's share
with the full replica is 0.28 ps at tt 25 C and 0.33 ps at tt 125 C (model bench, noise notes), against the plan's
0.3 ps. A sweep to 100 GHz shows the replica loop's part peaking near 1 GHz and gone by 3 GHz, so across a 55 ps
pulse it is not quite white, and the model's floor x duty weighs it somewhat high.

### Minimum UP current (start-up fault)

One quarter of the UP source (`Npf`, 8 of 32 fins, and `Nrpf` in the replica) takes its gate from vbpf, the DAC's
diode, and not from the replica loop. At VCTRL = 0 V the DN source has no drain voltage and the replica opamp may
turn the variable part off, but the fixed quarter still sources about Icp/4, and VCTRL rises. Once the DN source has
drain voltage again, the replica loop takes over. The replica has the same fixed share, so matching is unchanged.
At VCTRL = 0 V both input pairs of the replica opamp lack headroom (the PMOS pair drains onto NMOS diodes), so its
output is not set by its offset there. The bench therefore also holds vbp at VDD, the worst case.

## Figures

The tables of this section and the next were run with the replica at one eighth of the pump unless they say
otherwise; the full replica's runs close each section.

Runs with `python3 tools/spicerun.py benches/X.sp --corner C`, schematic `spice/cp.sp` as it stands in the work tree. Currents in uA
at VCTRL = 0.20 V, VMID and VDD-0.20 V. Mismatch is the worst |Iup-Idn|/mean over seven points from 0.20 V to VDD-0.20 V
and over TRIM 0, 15 and 31, each current measured in DC with the other side steered to the dump node.

`benches/cp_tb.sp`

| figure | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| Iup / Idn TRIM 0, 0.20 V | 2.796 / 2.789 | 3.176 / 3.156 | 3.241 / 3.237 |
| Iup / Idn TRIM 0, VMID | 2.950 / 2.943 | 3.331 / 3.313 | 3.452 / 3.445 |
| Iup / Idn TRIM 0, VDD-0.20 V | 3.054 / 3.046 | 3.436 / 3.412 | 3.591 / 3.584 |
| Iup / Idn TRIM 15, 0.20 V | 37.92 / 37.90 | 34.39 / 34.34 | 44.58 / 44.56 |
| Iup / Idn TRIM 15, VMID | 40.08 / 40.05 | 36.43 / 36.34 | 47.34 / 47.32 |
| Iup / Idn TRIM 15, VDD-0.20 V | 40.98 / 40.92 | 37.32 / 37.14 | 48.50 / 48.44 |
| Iup / Idn TRIM 31, 0.20 V | 72.00 / 72.01 | 63.10 / 63.15 | 85.55 / 85.54 |
| Iup / Idn TRIM 31, VMID | 76.57 / 76.55 | 67.76 / 67.71 | 91.08 / 91.05 |
| Iup / Idn TRIM 31, VDD-0.20 V | 78.08 / 77.99 | 69.26 / 69.13 | 92.99 / 92.89 |
| mismatch_pct (limit 2) | 0.26 | 0.71 | 0.20 |
| icp_ua_trim15 | 40.06 | 36.39 | 47.33 |
| power_uw (TRIM 15, both off, VMID) | 59.3 | 50.6 | 73.5 |
| power_uw_trim31 | 94.6 | 79.6 | 117.8 |
| ileak_off_na (VCTRL pin, both off) | -0.010 | 0.006 | -0.017 |
| qnet_fc (equal 50 ps pulses, 250 MHz, TRIM 15) | -0.048 | -0.034 | -0.044 |
| dump_swing_mv in that cycle | 1.7 | 1.6 | 2.0 |
| run_s | 25.7 | 20.2 | 23.4 |

Icp follows IREF = 10 uA/rscale, so it goes as 1/R over the corners by design. The worst mismatch at every corner is at
TRIM 0, where the replica opamp's systematic offset (x 4 mV above VCTRL at tt, 10 mV at ss) weighs most. The net charge
of -0.048 fC a cycle at tt is 2.4% of one 50 ps pulse (2.0 fC) and equals a static phase offset of 1.2 ps at 40 uA.

`benches/cp_start_tb.sp`: VCTRL and the C1 node start at 0 V, UP held on, DN off, TRIM 15 unless stated. Currents in
uA at t = 0.5-1.5 ns, VCTRL in mV at 50 ns and 200 ns. The offset is planted with `alter` of `delvtrand` on the x-side
input devices (NMOS +5 mV, PMOS -5 mV for "pos"); at VMID and tt this moves x by -5.0 mV (pos) and +5.0 mV (neg) from
its 1.2 mV systematic value (one-off op run, not part of the bench).

| case | tt Iup / 50 ns / 200 ns | ss | ff |
|---|---|---|---|
| offset +5 mV | 10.37 / 258 / 665 | 11.52 / 315 / 620 | 11.72 / 422 / 716 |
| offset -5 mV | 11.55 / 440 / 671 | 12.62 / 406 / 625 | 12.54 / 509 / 720 |
| vbp held at VDD | 10.00 / 127 / 236 | 9.24 / 126 / 216 | 11.70 / 137 / 279 |
| vbp at VDD, fixed quarter removed (the fault) | 0.0016 / 0.02 / 0.04 | 0.064 / 0.9 / 1.5 | 0.00004 / 0.0004 / 0.0009 |
| vbp at VDD, TRIM 0 | 0.71 / 9.0 / 16.8 | 0.87 / 11.8 / 20.4 | 0.83 / 9.7 / 19.8 |
| run_s | 70.7 | 71.1 | 90.3 |

The removal of the fixed quarter is done in the bench only (`delvtrand` = -1 V on `Npf` and `Nrpf`). Without it the
pump holds VCTRL at 0 V, which reproduces the review's fault. With it VCTRL rises in every case.

Replica loop step (one-off deck, tt, not in the project): VCTRL stepped by 100 mV in 20 ps, both switches off. With
the 4 kOhm zero and the 50 fF, x - VCTRL peaks at 16 mV (TRIM 15) and 79 mV (TRIM 0) and settles within 10 ns with at
most 5 mV of undershoot.

Crossings of the ranges, `cp_tb` only (`--corner ss --temp -40`; `--corner ff --temp 125 --vdd 0.665`):

| figure | ss -40 C 0.665 V | ff 125 C 0.665 V |
|---|---|---|
| Iup / Idn TRIM 0, 0.20 V | 2.150 / 2.148 | 5.068 / 5.036 |
| Iup / Idn TRIM 0, VDD-0.20 V | 2.324 / 2.321 | 5.497 / 5.456 |
| mismatch_pct | 0.13 | 0.76 |
| icp_ua_trim15 | 31.85 | 51.39 |
| power_uw | 45.3 | 71.0 |
| qnet_fc | -0.080 | -0.030 |
| run_s | 22.6 | 17.5 |

Normalised to IREF (10 uA/rscale), Icp at TRIM 15 is 0.92 (ss -40 C), 1.00 (tt), 1.05 (ss 125 C), 1.01 (ff -40 C) and
1.09 (ff 125 C) of 40 uA: the ratio moves with temperature by about +-9%.

With the replica a full copy (commit 8e68f93, `make cp_tb CORNER=C`, schematic; the one-eighth cell beside it at tt
from the same day's run of main 4224869):

| figure | tt 25 C (1/8) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| mismatch_pct (limit 2) | 0.26 | 0.26 | 0.71 | 0.20 |
| icp_ua_trim15 | 40.06 | 40.06 | 36.39 | 47.33 |
| power_uw (TRIM 15) / power_uw_trim31 | 59.3 / 94.6 | 83.8 / 141.5 | 71.8 / 119.0 | 104.0 / 176.4 |
| qnet_fc / dump_swing_mv | -0.048 / 1.71 | -0.037 / 1.71 | -0.021 / 1.57 | -0.030 / 2.00 |
| ileak_off_na | -0.010 | -0.010 | 0.006 | -0.017 |

The DC currents are those of the one-eighth cell to 0.01 uA; the replica's own Icp costs 24.5 uW at trim 15 and
47 uW at trim 31 (tt), against the plan's 0.15 mW for the pump at typical.
`benches/cp_start_tb.sp` with the full replica (same commit, tt, ss, ff) reads the table above to three digits
(tt: 10.37 / 257 / 665, 11.55 / 439 / 671, 10.00 / 127 / 236, the fault 0.0016 / 0.02 / 0.04, trim 0 0.71 / 9.0 /
16.8): VCTRL rises in every case, and the fault holds it near 0 V.

## Transfer and settling

`benches/pump.py` (command bench `pump`) runs the transistor PFD, pump and filter (`pfd`, `cp`, `lpf`) with the bias
block, whose IREF feeds the pump: the settling from power-up includes the bias block's own start. VMID comes from a
source at VDD/2; the bias block's 20 uA outputs are unloaded. Three runs a point; every figure comes from the
measurement library (`measure pump-transfer`, `measure pump-settle`) on the runs' saved waves.

| run | what |
|---|---|
| transfer | from the operating point with HOLD and PRESET on (the settled pump); both released in REF's low phase at 0.5 ns; REF and FB through 1 kOhm, 20 ps edges, 250 MHz, first REF edge at 2 ns. One cycle at zero skew that is not counted, then one cycle a skew: 0, 0, +2, -2, +5, -5, +10, -10, +20, -20, +100, -100, +300, -300 ps (FB - REF). A breakpoint every 2 ps from 10 ps before a cycle's first rising edge to 200 ps after its later one (steps of about 0.5 ps through the switching), every 10 ps on to 400 ps, to 500 ps after REF's falling edge (the error flag's delayed sample clock), to 60 ps after FB's and through the release; steps up to 10 ps between |
| charge per cycle | the filter's capacitance on VCTRL and on the C1 node, read from `.subckt lpf` with the corner's cscale and cwire (C2 plus a wire load, C1 plus a wire load), times the change of each node's voltage from 1.2 ns before the cycle's REF edge to 1.2 ns before the next |
| slopes, offset | the offset is the mean charge at zero skew; each sign's slope is the least-squares line through it over that sign's skews of at least 50 ps (+-100 and +-300 ps) |
| zero-charge skew, offset over Icp | `zero_skew_ps`: the skew where that transfer's charge crosses zero, -q0 / k on the side where it does (FB lagging, k the up slope, when q0 < 0); `offset_ps`: \|q0\| / Icp with Icp the DC current (design review Z5: at most 2.5 ps at trim 15, row `pump_offset_icp`, so that the loop's static offset stays inside its 5 ps). The model rows (`--model-rows`) print both for each trim as `zero_skew_ps_tN` and `offset_ps_tN` |
| dead zone | the worse of the two signs of \|1 - (q - q0)/(k s)\| at s = +-5 ps, k that sign's slope (`deadzone_pct`) |
| reset pulse | the least time, over the zero-skew cycles, that both switches to VCTRL are on together (UPB below VDD/2 and DN above it) (`reset_ps`) |
| second method | the pump's output current (a 0 V source between the pump and the filter) integrated over one period centred on each REF edge, against the skew at the PFD's pins; the same fits |
| DC | operating point, VCTRL at VMID from a source, UP and then DN steered to VCTRL; Icp is their mean |
| settling | every node at 0 V with VDD, EN, HOLD and PRESET up (`uic`), trim 15; trim 15 -> 7 at 200 ns, 7 -> 15 at 400 ns. Error: the larger of \|Iup-Idn\|/Idn over 2% (drain currents of `Npv`+`Npf` and `Nsn`) and \|dump-VCTRL\| over 5 mV; settled at its last fall through 1 in each 200 ns window. A window whose error never leaves its band, or is still out of it at the window's end, fails the bench |
| start from the operating point | with `--ic-start` only: every node of `xcp` and `xbias` from the operating point of the same blocks, VCTRL and the C1 node at VMID, then as the settling run (`ic_settle_ns`, which may read 0) |

`python3 benches/pump.py --corner C --temp T`, schematic, the cells as committed with this note (the PFD's
make-before-break output stage). Slope errors are slope/Icp - 1, signed; `slope_err_pct` is the larger magnitude.

| figure | tt 25 C | ff -40 C | ss 125 C |
|---|---|---|---|
| slope_err_pct (limit 10) | 2.42 | 2.73 | 2.43 |
| up / dn slope error, % | -2.42 / -1.24 | -2.73 / -1.52 | -2.43 / -1.37 |
| offset_fc (limit 0.2), signed | -0.027 | -0.031 | -0.015 |
| deadzone_pct (proposed limit 20) | 4.6 | 4.5 | 3.8 |
| reset_ps (plan 50-80) | 55.4 | 41.3 | 77.3 |
| up / dn slope, uA | 38.58 / 39.05 | 43.97 / 44.51 | 36.34 / 36.74 |
| DC Icp at VMID, uA | 39.54 | 45.20 | 37.25 |
| filter capacitance on VCTRL / C1 node, pF | 0.650 / 13.000 | 0.585 / 11.700 | 0.715 / 14.300 |
| settle_ns from zero (limit 128) | 45.7 | 34.8 | 59.1 |
| trim_settle_ns, worse step (limit 128) | 6.6 | 3.4 | 13.0 |
| second method: up / dn slope, uA | 38.63 / 39.11 | 44.02 / 44.58 | 36.38 / 36.79 |
| second method: offset, fC; dead zone, % | -0.019; 4.5 | -0.022; 4.6 | -0.007; 3.8 |
| run_s (cpu_s) | 85 (85) | 88 (88) | 99 (99) |

`signoff sim signoff/pll.toml pump --corner tt` (the bench as committed with this note) ran tt at -40 and 125 C:
slope_err_pct 2.01 and 3.32, offset_fc 0.026 and 0.020, deadzone_pct 3.5 and 4.7, reset_ps 51.0 and 60.5,
settle_ns 44.4 and 47.9, trim_settle_ns 4.9 and 9.4, run_s 99 and 97; all four rows met on the schematic.

With the zero-charge skew and the offset over Icp, `python3 benches/pump.py --corner C`, schematic, trim 15 (tt:
the uncommitted tree that became commit f65fd0e; ss and ff: commit 193cb87, the same bench), every other figure
as in the table above:

| figure | tt 25 C | ff -40 C | ss 125 C |
|---|---|---|---|
| offset, fC | -0.0273 | -0.0311 | -0.0154 |
| zero_skew_ps | +0.708 | +0.707 | +0.424 |
| offset_ps (limit 2.5) | 0.691 | 0.688 | 0.413 |
| run_s | 92 | 105 | 102 |

The model rows at ss 125 C, trim 14 (`--model-rows --trims 14`, tree of commit f65fd0e, 39 s): up / dn slope
34.27 / 34.64 uA, offset -0.0149 fC, `zero_skew_ps_t14` +0.434, `offset_ps_t14` 0.424 (DC Icp 35.12 uA). The row's
-40 and 125 C points at tt (`signoff sim`) were not run with the new figures.

The zero-charge skew is read at the pins' 50% crossings and moves with FB's edge: with FB's ramp shortened in a
scratch copy of this bench (commit f65fd0e's, model rows; REF as it is, 12.1 ps 20-80%), ss 125 C, trim 14, it
reads +1.90 ps at 7.25 ps and +2.30 ps at 6.04 ps of FB rise, against +0.43 ps at 12.1 ps, and the offset over
Icp with it 1.86 and 2.25 ps against 0.42 ps: near the 2.5 ps row. The loop's FB, from the TSPC divider, rises
in 6.5 ps, and the loop's zero-charge point lies 1.0 ps above this bench's (loop notes). This bench's FB edge
therefore sets how much of the loop's offset the row sees; driving FB as the divider does is open.

The two methods agree within 0.16% of Icp in slope and within 0.01 fC in offset; the capacitor method includes the
charge that leaks between pulses, the current method only the pump's own. Both slopes fall below the DC current,
UP by 2.4-2.7% and DN by 1.2-1.5%. Near zero skew the transfer stays a straight line through the zero-skew charge:
from +-2 to +-20 ps the charge a picosecond lies 0.5-5% above each sign's slope (tt 25 C: 39.9, 39.7, 39.6, 39.7 uA
at +2, +5, +10, +20 ps and 41.0, 40.8, 40.5, 40.0 uA at -2 to -20 ps), as the detector widens a pulse by 1.03-1.05
ps for each picosecond of error (detector notes). With a uniform 2.5 ps step and no breakpoints, the +2 and -2 ps
charges at ff -40 C read 0.5 and 1.5 times the slope's: a numerical error of about 0.05 fC a cycle.

Steps of the transfer run, tt 25 C. Breakpoints every 2 or 5 ps from 10 ps before a cycle's first rising edge to
200 ps after its later one (the bench: then every 5 ps to 400 ps and through the falling edges); the step between
them at most tmax:

| breakpoints, tmax | up / dn slope error, % | offset, fC | deadzone_pct | reset_ps | transfer run, s |
|---|---|---|---|---|---|
| 2 ps, 1 ps | -2.419 / -1.244 | -0.0275 | 4.45 | 55.37 | 220 |
| 2 ps and 5 ps after the switching, 10 ps | -2.422 / -1.245 | -0.0273 | 4.57 | 55.37 | 74 |
| 2 ps and 10 ps after the switching, 10 ps (the bench) | -2.422 / -1.244 | -0.0273 | 4.57 | 55.37 | 47 (the row above: 58 in the same hour) |
| 2 ps, 10 ps | -2.419 / -1.247 | -0.0274 | 4.53 | 55.36 | 66 |
| 5 ps, 10 ps | -2.374 / -1.144 | -0.0252 | 7.64 | 55.50 | 62 |
| 5 ps, 2.5 ps | -2.483 / -1.212 | -0.0229 | 7.13 | 55.48 | 88 |
| none, 2.5 ps | -2.428 / -1.324 | -0.0314 | 2.71 | 55.67 | 90 |

The dead-zone figure rests on charges of about 0.2 fC and follows the step through the switching, not the step
between pulses. The run times are from a machine shared with other runs and vary by about 30%. Each breakpoint
restarts ngspice's step at a tenth of the gap, so a train of breakpoints costs about four steps a gap: breakpoints
10 ps apart after the switching and through the falling edges hold the steps there to about 5 ps with half the
points of 5 ps. At tt 25 C, ss -40 C, ss 125 C and ff -40 C the judged figures moved by 0.001 percentage points
at most (offset by under 0.00001 fC; reset pulse and settling unchanged), and the bench took 55-57 s against
67-71 s a point (attempt record of the pump's run time).

Against the previous bench (26 cycles, three a skew at 0, +-100, +-200 and +-300 ps, 2 ps steps throughout,
figures from ngspice control code and Python), run on the same cells at tt 25 C: slope errors -2.45 / -1.74%
against -2.42 / -1.24%, offset -0.029 against -0.027 fC, settle_ns 45.72 and trim_settle_ns 6.59 the same, run_s
158 against 85. The DN slope moved by 0.5% of Icp; the likely cause, not separated, is that each group of three
equal cycles in the previous bench moved VCTRL by a few mV before the opposite sign came (the charge of equal
+300 ps cycles grew by about 0.25% a cycle there). Every row keeps its meaning and its verdict.

Settling at other trims, `--settle-only --trim A --trim-step B` (power-up at A, then A -> B -> A; the previous
bench, whose settling definition the library keeps: both read 45.72 / 6.43 / 6.59 ns at tt 25 C):

| case | ss -40 C | ss 125 C |
|---|---|---|
| power-up at trim 0 / steps 0 -> 31, 31 -> 0, ns | 69.7 / 25.0, 28.3 | 78.5 / 35.3, 36.4 |
| power-up at trim 3 / steps 3 -> 15, 15 -> 3, ns | 64.6 / 12.2, 11.7 | 71.6 / 18.4, 19.2 |

Settling is the replica opamp's slew: from zero, vbp starts near 0 V (the UP source in triode, Iup about 20% above
Idn, the dump node 0.3 V above VCTRL because the follower cannot sink the difference) and climbs at 5-8 mV/ns to
0.34-0.43 V. The pump as designed therefore settles inside the BIAS and TRIM states at every point run, with at least
49 ns of margin (trim 0, ss 125 C); it was not changed. The first loop bench released HOLD at 30 ns, before this
slew ended.

Model records, tt 25 C, `python3 benches/pump.py --corner tt --model-rows --trims 3,15`: one transient a trim, one
uncounted cycle then 0, 0, +100, -100, +300, -300 ps.

| point, trim | up slope, uA | dn slope, uA | offset, fC | DC Icp, uA | s |
|---|---|---|---|---|---|
| tt 25 C, 3 | 10.469 | 10.528 | -0.018 | 10.632 | 48.7 |
| tt 25 C, 15 | 38.585 | 39.048 | -0.027 | 39.539 | 47.3 |
| ss 125 C, 0 | 3.391 | 3.370 | -0.014 | 3.386 | 43.7 |
| ss 125 C, 31 | 66.971 | 67.903 | -0.023 | 69.272 | 58.8 |

The model bench's pump share is the two trims' sum: 96 s (tt) and 103 s (ss 125 C) against its 120 s budget;
the previous bench took 115-127 s a trim.

With the replica a full copy (commit 8e68f93's cell on main 4224869's filter and bias block, schematic), the bench at
seven points; at tt 25 C and at -40 C its settling run stops on a too-small time step at the bias block's enable node
(`xbias.enb`) on main as well, so those points give the transfer's figures from a scratch copy of the bench that
prints them when the settling run fails:

| figure | tt 25 C | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| slope_err_pct (limit 10) | 2.12 | 1.72 | 3.00 | 1.26 | 2.20 | 2.36 | 4.22 |
| offset_fc (limit 0.2) | 0.030 | 0.028 | 0.023 | 0.024 | 0.018 | 0.034 | 0.030 |
| offset_ps (limit 2.5) | 0.77 | 0.76 | 0.54 | 0.75 | 0.49 | 0.76 | 0.58 |
| deadzone_pct (limit 20) | 4.73 | 3.12 | 4.75 | 4.14 | 3.76 | 4.72 | 5.13 |
| reset_ps | 55.4 | 51.0 | 60.5 | 65.5 | 77.3 | 41.3 | 49.0 |
| settle_ns (limit 128) | stops | stops | 53.7 | stops | 63.9 | stops | 43.5 |
| trim_settle_ns (limit 128) | stops | stops | 9.5 | stops | 13.0 | stops | 6.8 |
| run_s | 112 | 106 | 149 | 182 | 123 | 198 | 142 |

Against the one-eighth cell at the same points (attempt record for noise_shares, attempt 1) the offset rises by
0.0015 to 0.0045 fC and the settling moves by 0.1 ns at most; the run times are from a machine shared with two model
benches on the same two cores. The settling at the four points where it stops was run with the bias block of commit
43e71ee instead (the block before the filtered reference, with an unused FAST port; `--settle-only`, scratch copies
of the tree): settle_ns 45.69, 44.32, 54.39 and 34.83 and trim_settle_ns 6.88, 5.14, 7.15 and 3.65 at tt 25 C,
tt -40 C, ss -40 C and ff -40 C, against 45.72, 44.36, 54.47, 34.84 and 6.59, 4.86, 6.80, 3.43 ns for the one-eighth
cell there: the full replica moves the power-up by under 0.1 ns and a trim step by 0.2 to 0.35 ns.

### Starting a loop deck with the pump settled

A deck without an operating point starts the replica opamp from vbp near 0 V, and the pump needs up to 59 ns at
trim 15 (78.5 ns at trim 0) to settle. Either of these starts it settled:

- Initial conditions from an operating point: run `op` on the bias block, the pump and the filter (and the PFD with
  HOLD on) with PRESET on and VMID at the preset voltage, the trim code of the run and VDD; give every node of the
  bias block and of the pump (`xpll.xbias.*`, `xpll.xcp.*`, from `print all`) its value as `.ic`, with VDD, VCTRL and
  the C1 node as the loop deck sets them now. `benches/pump.py --ic-start` does this in its run `ic_start`: the pump is then
  settled after 1.3-2.0 ns at trim 15 and 1.6-2.9 ns at trims 0 and 3, the time the remaining nodes need. The nodes
  vbp, vbpz and dump alone are not enough: the bias block's own start then takes 22 ns at ss 125 C (one-off run,
  not in the project).
- A pre-run with HOLD and PRESET on of at least 80 ns after the start from zero, 128 ns (the BIAS state) for margin,
  before HOLD is released on REF's falling edge.

## Mismatch

`benches/pump.py --model-rows --trims T --seeds` runs the transfer at one trim (the loop's: the model bench gives
it the trim of ratio 14's cold start) with each device of the detector (`xpfd`, its flops and samplers included)
and of the pump (`xcp`) given a threshold offset `delvtrand` drawn from N(0, sigma), sigma = 1.0 mV um /
sqrt(NFIN x 0.0705 um x L) (architecture, section Corners, spread, mismatch): 18.8 mV for a 1-fin or 2-fin device
at 40 or 20 nm, 9.4 mV for 4 fins at 40 nm, 3.3 mV for 32 fins at 40 nm. Seeds 1 to 10, each from Python's
`random.Random(seed)` over every device of both blocks in netlist order, so a seed draws the same offsets in the
transfer deck and in the DC deck (which holds the pump alone); each run writes its table `delvtrand_sN.csv`. The
offsets go in as `alter @n.xpfd....[delvtrand]` lines before the analysis; a device name that is not in the deck
stops the run. Each seed's transfer is four counted cycles (0, 0, +100, -100 ps), which give the slopes and the
charge at zero skew that the model takes; two seeds run at once.

On this kit's BSIM-CMG a positive `delvtrand` acts as |VGS| raised by as much, for either type: an nfet (2 fins,
20 nm, VDS 0.35 V) with `delvtrand=0.02` gives 15.19 uA at VGS 0.35 V, exactly what the plain device gives at
0.37 V (12.00 uA at 0.35 V); a pfet gives 10.90 uA, exactly what the plain one gives at |VGS| 0.37 V (one-off
operating points, `ngspice` on the TT card; and `alter` on an instance reaches the same value as the instance
parameter). Its sign does not matter for a zero-mean draw.

Ten seeds at tt 25 C, trim 11 (outside signoff, schematic, tree of commit 527ed27; nominal: 32.3 / 32.6 uA,
-0.017 fC), with the DC currents of the same seeds as the second method:

| seed | up (uA) | dn (uA) | offset (fC) | DC up / dn (uA) |
|---|---|---|---|---|
| 1 | 29.92 | 53.90 | -4.109 | 34.30 / 56.38 |
| 2 | 46.31 | 45.05 | +0.072 | 47.32 / 45.31 |
| 3 | 40.15 | 40.84 | -0.127 | 40.97 / 41.33 |
| 4 | 12.37 | 8.60 | +0.442 | 12.62 / 8.81 |
| 5 | 35.41 | 52.21 | -2.994 | 38.72 / 53.58 |
| 6 | 12.40 | 15.89 | -0.305 | 12.58 / 16.04 |
| 7 | 59.16 | 44.49 | +1.228 | 60.02 / 45.47 |
| 8 | 30.38 | 53.63 | -4.017 | 34.66 / 55.72 |
| 9 | 86.44 | 65.59 | +2.527 | 87.68 / 68.83 |
| 10 | 37.55 | 22.20 | +3.291 | 38.43 / 24.12 |

The pump's current follows its devices' offsets far more than the plan assumed (2% mismatch in the design review's
first-cut check): Icp spans 8.6 to 86 uA where the nominal is 32 uA, and Iup differs from Idn by up to 80%. Both
methods agree seed by seed. The cause is the sizing: the reference and DAC mirrors are 1 to 16 fins at 40 nm near
gm/ID 14 (`Npref` 4 fins against `Npu1` 1 fin alone is sqrt(9.4^2 + 18.8^2) x 14 = 29% of current, one sigma),
and four such mirror pairs lie between IREF and the sources; the replica's 3 to 4-fin copies of the 24 to 32-fin
sources add the Iup/Idn error. With the model (same tt 125 C parameters as the CI run of commit 10bc4d6, these
seeds' rows, a one-off run) the worst spur is -62.0 dBc (seed 1) and the largest static phase error -148 ps
(seed 10), against the nominal pump's -119.7 dBc and +0.54 ps. The spur meets the specification's -35 dBc; the
static phase error misses the plan's 10 ps (limit 20 ps in its budget) by far, and a spread of Icp of that size
would move the bandwidth out of its window. Failure notes and the pending list hold it; the fix (mirrors of some
ten times the area at a lower gm/ID) is not made yet.

## Failures

- Replica opamp as two five-transistor OTAs sharing one output. Failed: at tt, TRIM 0, VCTRL = 0.20 V, x sat 70 mV
  above VCTRL and the mismatch was 5.0%. Cause: a five-transistor OTA's output cannot rise above its PMOS pair's tail
  node (VCTRL + Vsg, about 0.50 V here), and vbp needed 0.50 V. Fix: both pairs summed into mirrors with a mirrored
  output stage; the mismatch fell to 0.31%.
- slvt steering switches. Failed: ss, mismatch 1.84% at TRIM 0 and 0.62% at TRIM 15. Cause: in a one-sided DC state
  the follower cannot carry the pump current, the dump node goes towards a rail, and the off slvt switch on the other
  side leaks at 125 C with only about 80 mV of gate cut-off. Fix: lvt switches, 24 fins (replica 3), and the dump
  follower's tails doubled; ss mismatch 0.71%.
- Replica loop ringing. Failed: a 100 mV VCTRL step at tt, TRIM 0, rang at about 220 MHz (x error -62, +39, -20 mV
  over 25 ns). Cause: the x node's pole falls with the trim current while the opamp's crossover does not. Fix:
  4 kOhm in series with the 500 fF. That raised qnet at tt from -0.044 to -0.081 fC (the UP switches kick vbp through
  the source's gate-drain capacitance); 50 fF directly on vbp brought it back to -0.048 fC.
- Icp 11% high (44.6 uA at TRIM 15, tt) with an 8-fin reference diode. Cause: drain-induced barrier lowering along
  the mirror chain, the copies sitting at a higher drain voltage than their diodes. Fix: a 9-fin diode; TRIM 15 gives
  40.06 uA, TRIM 0 still 18% high (2.95 uA), TRIM 31 4% low (76.6 uA).

- Loop start before the pump settled (design review V1). Failed: the first loop bench released HOLD 30 ns after a
  start without an operating point, while vbp was still slewing, and the first UP pulses delivered about 130 uA.
  Cause: the deck's start; from zero the pump needs 35-59 ns at trim 15 and up to 78.5 ns at trim 0, inside the
  128 ns BIAS state. Fix: the pump bench measures the settling from zero and after trim steps at six points, and a
  loop deck starts from the pump's operating point or after a pre-run (section above).
- Pump bench, start from zero. Failed: with the time step left to ngspice (tmax 30-200 ps) the run stopped 15-50 ps
  in, "timestep too small" at the bias block's enable inverter. Cause: the first steps from an all-zero state were
  too long for the kit's cards; at tmax 10 ps it ran, but 15 times slower. Fix: a dummy source with breakpoints
  every 10 ps through the first 2 ns; the rest runs at up to 200 ps.
- Pump bench, charge per cycle. Failed: the charges came out in steps of 0.01 fC, too coarse beside a 0.2 fC limit.
  Cause: the capacitor charge referred to VDD (about 4800 fC) printed with six digits. Fix: the charge referred to
  VMID.

## Open

- The pump's share of the random jitter is 0.33 ps at tt 125 C against the plan's 0.3 ps (0.28 ps at tt 25 C; model
  bench, noise notes): hot, the mirrors' and IREF's noise that the replica loop leaves at 100 MHz is 38% of the
  on-state floor. Other points were not run with the model bench.
- Icp at TRIM 0 is 18% above 2.5 uA at tt; the trim table has to use the measured Icp.
- The DC mismatch figures use one-sided states, where the dump node is off VCTRL by tens to hundreds of millivolts; in
  lock it is within 2 mV. The seeded runs (section Mismatch) show the devices' offsets, not the replica loop, set
  the spread.
- Icp/IREF moves about +-9% with temperature. An op check of the chain at TRIM 15 (one-off deck) puts most of it in
  the DAC: its slices drain into vbpf (0.33-0.40 V) while `Nnd1` sits at 0.19-0.27 V, and in weak inversion the
  sum came out 2.5% (ss -40 C), 8% (tt) and 14.5% (ff 125 C, 0.665 V) above 16/9 of the reference. The trim table is
  made at typical, so this eats into the bandwidth window. A denser `Npd2` (lower vbpf) is the likely fix; it changes
  the fixed quarter's ratio and the replica's fin counts, so it was not tried in this cut.
- qnet is about -0.05 fC a cycle; its cause (switch charge injection against the residual kick on vbp) has not been
  separated.
- The start-up rise at TRIM 0 with vbp held at VDD is slow (17 mV in 200 ns at tt), although it is positive.
- Power is measured with both switches off at VMID; the driver inverters are on their own supply.
- Both transfer slopes are below the DC current, UP by 2.4-2.7% and DN by 1.2-1.5% (three points); the cause of the
  UP side's larger share has not been separated.
- This bench was run at tt 25 C, ff -40 C and ss 125 C (and at tt -40 and 125 C under signoff); ss -40 C and
  ff 125 C were not run with it. Its run time, 85-99 s a point on a machine shared with other runs, leaves little
  of the 100 s budget. The model records were run at tt 25 C (trims 3, 15) and ss 125 C (trims 0, 31). The
  settling at trims 0 and 3 was run at ss only.
- The reset pulse is 41.3 ps at ff -40 C against the plan's 50-80 ps; the dead-zone figure is 4.5% there.
