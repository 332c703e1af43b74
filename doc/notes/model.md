# Loop model and logic bench (`model/`)

The model is an event-driven simulation of the loop in C++17 with the Verilated logic (`rtl/pll_logic.sv`) inside
it. Between events the loop filter advances by its exact solution and the oscillator's phase integrates its
frequency. Its parameters come only from a parameter file written from the block benches of one corner and from
the filter's netlist (`.subckt lpf`, values `{R*rscale}` and `{C*cscale}` with the file's scales, and the node that
C1 and C2 return to). Besides R1, C1 and C2 the cell may hold only what the model leaves out: preset gates (a MOS
device from VCTRL or the C1 node to VMID, gated by PRESET or PRESETB) and wire loads (`Cw... {cwire}` from VCTRL or
the C1 node to a supply). Any other element or dot line in it fails the reader, naming the line.

## Equations

Filter voltages are taken across the capacitors, against their return node (VDD or VSS as the netlist has it):

| quantity | as the code has it |
|---|---|
| filter | (C2 + Cdev(VCTRL)) dv/dt = I - (v - v1)/R1, C1 dv1/dt = (v - v1)/R1 |
| device capacitance | Cdev(VCTRL): linear between the `vctrl_cap` rows, held beyond them; taken at VCTRL at the start of each step of at most 20 ps, so the filter's exact step holds within it |
| exact step under a constant I for dt | Q = C1 v1 + C2 v grows by I dt; d = v - v1 relaxes to I R1 C1/(C1+C2) with tau = R1 C1 C2/(C1+C2); v = (Q + C1 d)/(C1+C2), v1 = (Q - C2 d)/(C1+C2) |
| control voltage | VCTRL = Vret(t) + v, Vret = VDD(t) or 0, limited to 0 ... VDD(t) |
| preset | v = v1 = VDD(t)/2 - Vret(t) while PRESET is on |
| pump | I = k_up with UP alone, -k_dn with DN alone, q0/t_reset with both (the reset pulse), 0 otherwise; no current that would drive VCTRL past a rail |
| pump rows | k_up, k_dn, q0 linear in trim between the measured rows; a trim outside them is an error |
| oscillator | f = s_band(t) F_band(VCTRL - (VDD(t) - VDD0)) + Kvdd (Vslow(t) - VDD0) + kp_i r(t) + kp_q r'(t)/w; F linear in VCTRL between the `osc` rows of the band, flat beyond them; s_band = 1 except in the drift cases, where it is the band's temperature scale; Vslow the supply without the ripple, Kvdd the settled pushing of the band's `push` rows; kp_i, kp_q the band's `supply_ring` record, during the ripple only |
| phase | phi(t) = integral of f dt in oscillator cycles, Simpson's rule over steps of at most 20 ps; a divider threshold is found on the parabola through the step's three frequencies |
| ÷2 and TSPC | ÷2 rising edges at even phi; after RSTB rises at phi_r the first FB rise comes at 2 ceil(phi_r/2) + N - 2 (the M-th ÷2 edge), then every N cycles; FB falls 2 floor(M/2) cycles after each rise; with RSTB low FB rises at the next ÷2 edge; every FB edge lags its threshold by div_delay_s + d_i r(t) + d_q r'(t)/w, t the threshold's time (the band's `supply_div` record, during the ripple only) |
| PFD | UP sets on REF's rise, DN on FB's rise, both clear pfd_reset_s after the second; an edge on a set flop is lost; HOLD clears both and keeps them clear |
| PERR | UP or DN at REF + perr_delay_s, or a DN that was set perr_delay_s or more before the REF edge |
| supply | VDD(t) = Vslow(t) + r(t); Vslow = VDD0 but in the drift cases; the ripple r(t) = A/2 sin(w (t - t0)) for the first half period and A sin(w (t - t0)) after it (two half-amplitude sources, the second started half a period later, as the transistor loop decks have it), A = 10 mV, w = 2 pi 20 MHz, t0 the ripple's start; r'(t)/w = A/2 cos(w (t - t0)), then A cos(w (t - t0)), exact for the sinusoid |
| CLKOUT | a ring edge plus the converter's delay, outside the loop: time error x(t) = phi(t)/(N fref) - t - (o_i r(t) + o_q r'(t)/w), positive early (the band's `supply_out` record) |

With the capacitors on VDD the voltage across them does not depend on the supply, so VDD - VCTRL carries no ripple
and the oscillator sees the supply only through its own answer (Kvdd for slow moves, kp_i and kp_q at the ripple's
rate). Returned to VSS, VDD - VCTRL carries the whole ripple and the oscillator sees it through Kvco as well.

The supply answers are taken at the ripple's rate because two settled points can't give them: a ring whose tails
are held by a replica loop answers a 20 MHz ripple in quadrature as well (design review Z1: -27.7 MHz/V in phase,
79 MHz/V in quadrature at tt 25 C, against a settled -27.7), and the dividers' and converter's delays follow the
supply. A band's answer on a path is a = in phase, b = in quadrature, the least-squares fit of that path's
quantity against the ripple, y = offset + slope t + a sin(w (t - t0)) + b cos(w (t - t0)), divided by A; for the
sinusoid a r(t) + b r'(t)/w gives back that fit exactly. The three records of a band come from one open-loop run
(loop notes, model stage). The answers hold at the rate they were taken at (`supply_hz`); a ripple at another
rate, a band the ripple run locks in without its records, and a band with some of its three records fail.

The linear loop for the bandwidth and margin figures is L(s) = Icp Kvco Z(s) exp(-s Tref/2)/(N s) with
Z(s) = (1 + s R1 C1)/(s (C1+C2)(1 + s R1 C1 C2/(C1+C2))), C2 there being C2 + Cdev at the pair's lock voltage. Icp is the mean of the two transfer slopes at the table's
trim, and Kvco the slope of F at the lock point (central difference over 10 mV).

## Events

| event | action |
|---|---|
| REF rise | UP sets (unless HOLD); PERR's lead flag taken; PERR sample scheduled; logic clocked; a pending register read captured |
| REF fall | register port driven for the next rise; logic clocked (HOLD, PRESET and the lock samples change here) |
| oscillator phase reaches a divider threshold | FB edge scheduled div_delay_s later |
| FB rise, FB fall | DN sets on the rise (unless HOLD); logic clocked on both |
| PFD reset | UP and DN clear |
| PERR sample | PERR pin set; logic evaluated |
| scheduled action | pin changes (reset release, EN), REF phase steps, REF stop |
| logic outputs change | HOLD clears the PFD; PRESET clamps the filter; RSTB restarts or resets the divider; BAND, TRIM and MDIV apply at once |

The pump's current changes only at PFD events, so the filter's exact step holds between them. The logic's reset
is entered with a falling rst_n, so that its asynchronous resets see an edge.

## Figures (`pllmodel figures`)

| figure | definition |
|---|---|
| bw_min_mhz, bw_max_mhz | closed-loop -3 dB bandwidth of L/(1+L) over every (ratio, band) pair whose lock voltage for the ratio's target lies in 0.20 V ... VDD-0.20 V, trim from the logic's table (manual band through the registers, read back from the trim register) |
| pm_min_deg | least phase margin over the same pairs, with the sampling delay |
| lock_us | worst over N = 12, 14, 16 and eight start phases (oscillator phase 0, 1/4 ... 7/4 cycles, one ÷2 period) of: from reset release (N = 14) or EN rising after the ratio write (N = 12, 16) to the later of LOCK rising for good and the phase error staying within 20 ps |
| sij_pp_ps | worst ratio: two runs of the cold start at start phase 0, identical until LOCK is first seen (checked every 50 ns), one with the ripple from there and one without; CLKOUT's time error x(t) (with the ripple, less without) at the ideal CLKOUT edges over ten whole 100 ns windows (25 REF cycles, two ripple periods each) after a lead-in of 1 us; peak to peak. The difference takes out the loop's settling, which one run would read (design review Z3) |
| sij_ring_pp_ps, sij_div_pp_ps, sij_out_pp_ps | the same with the ripple on one path alone (the ring's frequency, FB's delay, CLKOUT's delay), worst ratio each; they do not add, their phases differ |
| kp20_bB_mhz_v, kp20_max_mhz_v | \|kp_i + j kp_q\| of each band's `supply_ring` record, and the largest |
| rj_ps, rj_vco_ps, rj_r_ps, rj_cp_ps, rj_ref_ps, rj_div_ps, rj_ratio, l1mhz_dbc_hz | worst ratio: rms jitter from 100 kHz to 125 MHz at each ratio's cold-start lock, each source's share, and L(1 MHz) of the free ring (noise notes) |
| spur_mm_dbc, spur_mm_seed | the reference spur with each mismatch seed's pump (`pump_seed` records), the worst seed's and its number: from a preset lock at ratio 14's cold-start codes (band, trim, VCTRL) without the logic, the oscillator's phase over 200 whole REF cycles after 12 us, fitted by least squares with a line and a sine at fref (`measure::phase_spur_dbc`); a tone of a cycles is beta = 2 pi a rad, sidebands 20 log10(beta / 2) |
| spe_mm_ps, spe_mm_seed | the static phase error (mean FB - REF at those 200 REF edges) of largest magnitude over the seeds, signed, and its seed |
| spur_mm_seeds | the number of seeds run |
| spur_nominal_dbc, spe_nominal_ps | the same with the measured pump rows (no mismatch) |
| band_nN, trim_nN, vctrl_nN | the cold start's codes and VCTRL at start phase 0 |
| settle_cycles_nN | the last REF cycle outside 20 ps, plus one, after a 100 ps step from those codes (`step`) |
| model_run_s | wall time of the command |

The parameter file's `vctrl_cap V F` rows hold the devices' own capacitance on VCTRL (varactor channels, the
pump's switches and amplifier inputs, the preset gates off) at a control voltage; a file without them fails. The
model bench measures them (loop notes, model stage).

The parameter file's supply records: `supply_hz F` (the ripple's rate the answers were taken at), and for each band
that the ripple runs lock in `supply_ring B kp_i kp_q` (Hz/V), `supply_div B d_i d_q` and `supply_out B o_i o_q`
(s/V), in phase and in quadrature. The model bench measures them in the bands the model locks in (loop notes,
model stage). `pllmodel ripple` prints ratio 14's share of `sij_pp_ps` as `figures` takes it (`sij_pp_ps`) and the
same from a preset lock at the given band, trim and VCTRL without the logic, the ripple from 1 us, over the same
ten windows after a 1 us lead-in (`sij_preset_pp_ps`). `--trace FILE` writes that preset run's series,
`t_s,error_s,ripple_start_s`: each ideal CLKOUT edge of the windows, x_ripple - x_none there (positive early), and the
ripple's start; its max - min is `sij_preset_pp_ps`. The file is opened before the runs, so a path that can't be
written fails at once, without a figure.

`pllmodel needs` prints `needs_trim = T` for every trim that the logic's table gives to a pair, with the pairs on
stderr. `pllmodel step` runs the loop without the logic from the given codes and VCTRL, HOLD released on REF's
falling edge before the first compared edge (8 ns), the first FB edge placed at the phase error, and writes
`k ref_edge_s phase_error_s` for each compared REF edge; `--gain-scale G` multiplies the pump's slopes, and so
the loop gain, by G (the offset at zero skew stays). `pllmodel gain` runs that step at gain scales from 0.5 to 2.0
(15 points, then a golden section between the best point's neighbours) and prints `gain_ratio`, the scale whose
step fits a transistor run's phase errors at its first K REF edges by least squares, with `gain_fit_rms_ps` and
`vctrl_cap_ff` (Cdev at the given VCTRL); a best point at an end of the range fails. A missing, repeated or garbled record stops every command
with the file, line and record named and no figure printed. The random jitter by source (`rj_ps` and its
shares, `l1mhz_dbc_hz`) is described in the noise notes.

The mismatch records `pump_seed SEED TRIM up_A dn_A offset_C` are one seed's pump in pulses at one trim (pump
notes, mismatch); each seed's run puts that row in place of the pump rows, so the loop's pulses carry the seed's
slopes and its charge at zero skew. A seed at another trim than ratio 14's cold start is a failure, and so is a
seed whose run fails: then no `spur_mm_*` figure is printed. Without `pump_seed` records none is printed either,
and the model bench, which requires them, fails.

In lock the net charge a cycle is zero: UP (or DN) alone for s = |q| / I, then both for the reset pulse t_r
carrying -q. C2 (with the devices' own capacitance) takes the two pulses, so VCTRL moves by Q(t) / C2 for about
s + t_r and the ring gains A = Kvco |q| (s + t_r) / (2 C2) cycles in each REF period: a phase sawtooth whose
sidebands lie 20 log10(A) below the carrier. A test holds the model to that within 0.5 dB.

## Temperature move (`pllmodel held`, `pllmodel move`)

The logic searches the band and loads the pump's trim once, at power-up, and never searches again on a drift. A
die that calibrates at one end of the temperature range (T, -40 or 125 C) and then heats or cools to the other
(T') keeps that band and trim while the ring and the pump move with temperature. The move judges each pair the
logic may hold at T, with the ring, the pump and VCTRL's device capacitance of T' and the pushing of T.

`pllmodel held --params P --netlist N` prints `held RATIO BAND TRIM` for every held pair of P and `held_pairs`;
`pllmodel move --params P --far F --netlist N` judges them at F. P is the model bench's parameter file at T; F,
the far file, holds the same `corner`, `vdd_v`, `rscale`, `cscale` and `fref_hz`, `temp_c` of the other end, the
`osc` rows of every held band over the pump's window at least, `pump` rows that cover every held trim and
`vctrl_cap` rows. F needs no delays (`pfd_reset_s`, `perr_delay_s`, `div_delay_s`): the move reads none. A near
temperature that is not an end, a far file that differs in corner, supply, scales or REF or is not at the other
end, a held band without rows over the window, a held trim outside the far pump rows, a held band without `push`
rows at T, a garbled record and a missing `--far` each fail with no figure.

| quantity | as the code has it (`model/move.cpp`) |
|---|---|
| held pairs | for each ratio, every band that `measure::lock_bands` names on the VMID rows of the 32 bands at T (the slowest band at or above 0.980 and 0.986 of the target), and the band of the ratio's cold start at start phase 0 (`band_nN` of `figures`) if not among them; a cold start that does not lock fails |
| trim | the logic's table (`table_trim`: the register read after TRIM with the band set by hand), never recomputed |
| lock at T' | the lowest crossing of the target on the band's T' rows, linear between them, anywhere within the rows (`OscTable::lock_voltage`); Kvco the local fit there (`OscTable::slope`) |
| beyond the rows | the end segment's line from the end row nearer the target in frequency; Kvco that segment's slope; the pair has no bandwidth and is lost; a flat end segment, or one that leads away from the target, fails |
| loop at T' | `linear_loop`: Icp the mean of the T' pump's two slopes at the held trim, Kvco at the lock, R1, C1 and C2 + Cdev(T') at the lock from the netlist with the corner's scales |
| held lock after a supply move | the filter returns to VDD, so VDD - VCTRL is what the loop holds; at VDD_s the ring's settled pushing Kvdd (the band's `push` rows at T, the only pushing measured) moves it by Kvdd (VDD_s - VDD0) / Kvco: VCTRL_s = V + (VDD_s - VDD0)(1 - Kvdd / Kvco) |
| reach | least over VDD_s = 0.665 and 0.735 V of min(VCTRL_s - 0.20, VDD_s - 0.20 - VCTRL_s) (`measure::window_margin`); negative outside the window |
| lost | the lock beyond the rows, or a reach below zero |

| figure | definition |
|---|---|
| tmove_bw_min_mhz, tmove_bw_max_mhz | closed-loop -3 dB bandwidth at T', least and greatest over the pairs whose lock lies within their T' rows; not printed when no pair's does (the rows that read them then fail) |
| tmove_pm_min_deg | least phase margin over the same pairs, with the sampling delay |
| tmove_reach_mv | least reach over every held pair |
| tmove_lost | the held pairs that are lost |
| tmove_pairs | the held pairs |

One stderr line a pair gives its ratio, band and trim, the lock at T (the lowest crossing on T's rows, or none)
and at T', Kvco, Kvdd at T, Icp, the bandwidth and margin or none, the reach, and `lost`.

The model bench (`benches/loop.py model`, `TemperatureMove`) runs the move at -40 and 125 C and at no other
temperature. Its header is the point's with its one `.temp` line set to T' (any other count, or a `temp=`
option, fails); corner, supply and params stay. At T' it measures the ring through the bench's oscillator (its
own bank levels and solved operating point) on one staircase a held band over the window grid (0.15 V to
VDD - 0.15 V in steps near 50 mV, VMID a row, 1.5 ns holds, the guess 0.70 of the band's VMID frequency at T), the
pump in pulses at every held trim (`pump_rows`), and VCTRL's device capacitance (`vctrl_capacitance` from the
start deck's and the ring's operating points at T'), measured at T' rather than carried from T because the sweep
is short (9 s in the move of tt -40 C, `tmove_cap_s`). It writes `move/far.params` and runs `pllmodel move` on it
and the stage's final parameter file. Its runs go beside the stage's own, at most three ngspice runs at once, each
in a folder of its own under `move/`: the ring's bank levels and operating point from the stage's start; the
search bands' staircases (`measure lock-bands` on `osc_mid.csv`) and the capacitance beside the pushing points;
the pump at every held trim and the staircase of a cold-start band that is not a search band once the first model
run has named the pairs (`pllmodel held`). A failure of the move stops the move alone: its figures are then
missing, so its rows fail, and the bench's other figures stand. The record gives `tmove_s` (from the move's start
to the end of its last run, beside the other stages), `tmove_wait_s` (the wait for it after the last model run;
its runs also share the cores with the stage's own), `tmove_ring_op_s`, `tmove_ring_s`, `tmove_cap_s`,
`tmove_pump_s` (its trims' runs added), `tmove_bands`, `tmove_trims` and each far trim's `tmove_icp_ua_tT`;
`move_stage_s` is the same wait among the stage times. `--no-move` runs the stage without it, for a run-time
comparison.

## Tests

`model_tests` (GoogleTest, through ctest) and three command-line checks:

| test | known answer |
|---|---|
| filter | charge sharing of 1 V on C2 settles to 0.65/13.65 V with tau = 6.19 ns; 20 uA for 50 ns from rest gives 73.26 mV plus 0.952 x 190.5 mV, and twice that at 40 uA; the exact step against a 1 fs Euler integration |
| linear loop | the plan's first cut (40 uA, 1.2 GHz/V, N 14: crossover 5.5 MHz, margin 61 deg) and the review's trimmed and untrimmed loops (20 uA: 5.3 MHz, 8.5 MHz, 61 deg; 40 uA at 2.45 GHz/V: 10 MHz, 18 MHz, 55 deg) |
| parameter reader | a good file; a missing, a repeated and a garbled record each fail naming the file, line and record |
| netlist reader | `spice/lpf.sp` with the ss scales (6.762 kOhm, 24.31 pF, 1.2155 pF, VDD); the same cell returned to VSS, with its gates and wire loads; mixed returns, a bad value, a missing C2 and a return to another node fail; a third capacitor (0.65 pF, VCTRL to VSS), a resistor, a wire load of another value or on another node, a gate to VSS or not driven by PRESET, a diode, a subcircuit, a source and a `.param` inside the cell fail |
| tables | oscillator interpolation, flat ends and lock voltage; pump rows interpolated in trim, a trim outside them fails |
| pump charge | one cycle at +100, -100 and 0 ps of skew gives each sign's slope times the skew plus the offset |
| divider | FB high in reset on the next ÷2 edge; first rise after release on the M-th ÷2 edge, then every N cycles |
| PERR | flagged at 100 ps lag, 200 ps and 1 ns lead and 1 ns lag; not at 70 ps lag, 0 or 120 ps lead |
| phase step | 100 ps at band 12: right sign, settles, within 2 ps after 150 cycles |
| device capacitance | rows missing, negative, above 10 pF or repeated fail; interpolation and its integral at 0.1, 0.25, 0.35 and 0.6 V; C2 + Cdev at the pair's lock voltage in the linear loop, whose margin falls; the step from 90 ps undershoots more with it than with 1 aF |
| gain fit | the model's own step at x1.2 and x0.85 fitted back within 0.01; the gain scale multiplies both slopes and not the offset |
| supply ripple | every answer zero: under 1 fs with the capacitors on VDD, 60 to 160 ps on VSS; on VSS a ring answer of -1 GHz/V in phase adds to it (over 1.2 times), +1 GHz/V takes from it (under 0.8 times); a band without its `supply_ring` record fails, whatever its settled pushing |
| supply records | a band's three records parsed; one missing, a repeated, garbled or short record, records without `supply_hz`, a ripple at another rate fail |
| ring alone | 1 GHz/V in phase, then in quadrature, logic bench parameters: within 6% of 45.47 ps / \|1 + G(20 MHz)\| at the cold start's band and trim, with the logic and from a preset lock; the 20 MHz component's phase turns by +90 deg (within 5 deg) from the in-phase case to the quadrature one; the ring's share equals the figure, the others are zero |
| converter alone | 0.1 ps/mV in phase, or in quadrature: 2 ps at CLKOUT (2 \|D\| A) within 0.5% |
| dividers alone | 0.1 ps/mV in phase: CLKOUT reads 2 ps \|H(20 MHz)\| = 2 ps \|G / (1 + G)\| within 10% (the loop at the cold start's codes, C2 with the devices' capacitance), the loop's answer to FB's delay |
| two runs | from a preset 4 mV off its lock voltage with the ripple at once: one run reads 1.3 times the settled figure or more, the difference within 3% of it |
| command line | a garbled record, a missing netlist and a bad ratio exit non-zero with no figure |
| mismatch spur | offsets of -0.2, +0.3 and -0.05 fC with 20 and 22 uA slopes at band 12, trim 7: the spur within 0.5 dB of 20 log10(Kvco \|q\| (s + t_r) / (2 C2)) and the static phase error within 0.02 ps of -q / I of the side that makes up for it; no offset reads below -150 dBc; a seed at another trim fails; `pump_seed` records parsed, a repeated seed, a negative slope, a fractional seed and a short record fail |
| phase spur (`measure_tests`) | a tone of 1e-4, 2e-4 and 1e-6 cycles at three phases on a 3.5 GHz carrier sampled at uneven steps reads 20 log10(pi a) within 0.01 dB (-70.06 and -64.04 dBc for the first two); a tone at 2 fm ten times larger and a slow quadratic drift move it under 0.3 dB; a bare carrier reads below -200 dBc; a window of not whole periods, outside the samples, fm 0, unequal or empty arrays and a NaN inside the window fail |
| worst seed (`model_figures_tests`) | three seeds at ratio 14's trim, the largest offset (+0.30 fC) in the middle and then last: `spur_mm_dbc` and `spe_mm_ps` are its items and `spur_mm_seed`, `spe_mm_seed` its number; without seeds no spur is printed; a seed at another trim exits non-zero without one |
| figures (`model_figures_tests`) | on the logic bench's parameters each figure is the least or greatest of the items printed for it (17 pairs, 24 cold starts, 3 ripple runs), whose worst lies clear of the first and the last item; with the filter returned to VSS the ripple's worst is the last ratio and exceeds 15 ps |
| temperature move (`Move.*`) | the held lock from 0.30 V at 0.70 V: 0.265 V at 0.665 V without pushing, 0.2825 and 0.3175 V at 0.665 and 0.735 V with 0.5 GHz/V of pushing against 1 GHz/V of Kvco, 0.2475 V on a band falling at 1 GHz/V; reach 65 mV (worst at the low supply end), 82.5 mV, 15 mV (0.415 V at 0.665 V, -0.5 GHz/V: worst at the high end) and -55 mV outside; on rows of 4, 2 and 1 GHz/V segments the lock at 3.05 GHz is 0.375 V at 2 GHz/V, 3.45 GHz lies at 0.65 V (1 GHz/V) above the rows and 2.40 GHz at 0.125 V (4 GHz/V) below them; a band without rows, rows from 0.25 V, a flat end and a garbled row fail; a far file reads without delays, a model file does not; the figures the same in all six orders of three pairs; lost pairs counted (a pair beyond its rows whatever its reach), no bandwidth without a pair inside its rows; only -40 and 125 C are ends, a far file at the same end or another supply fails; the held pairs of `move_cold.txt` are ratio 12 band 18, ratio 14 bands 12 and 13, ratio 16 band 8, each the slowest at or above a share of its target, with the table's trims, and with band 20 raised to 3.10 GHz at VMID the cold start's band 20 beside the search's 18 |
| temperature move (`MoveFigures.*`) | `pllmodel move` on `move_cold.txt` and `move_hot.txt` (`tests/cases/move_cases.py`): each figure the worst of the four pairs printed, every worst clear of the first and the last; with band 18 at 0.93 (`move_hot_lost.txt`) that pair lost beyond its rows, its reach the least, the bandwidths the other three pairs'; every band at 0.8: no bandwidth figure, four lost; a missing `--far`, a held band's rows missing or short of the window, a garbled row, the same temperature, another supply, no pump rows, a near file at 25 C and a near band without `push` rows exit non-zero with no figure |
| drift scales (`TempTables.*`) | on three tables of four bands (`tests/cases/temp_tables`; the -40 C table's bands in reverse order, its window-edge rows moved otherwise than its VMID rows) band b's scale is 1 + (b + 2.5) / 100 at -40 C and 1 - (b + 2.5) / 100 at 125 C, and a fifth band fails; at `vdd_v` 0.8 the 0.40 V row is VMID, not the 0.35 V one; a missing folder, a frequency that is not a number (`tests/cases/temp_garbled`), a short row, no header, no, two or a garbled `vdd_v`, a band twice at VMID, a fractional band, a negative frequency and a table without a VMID row fail; a band without its VMID row fails where it is asked for |
| logic bench command line | without `--tables`, with a missing folder, a garbled table, or the four-band tables (band 4 of the test file's bank without a VMID row): a non-zero exit naming the fault, no case run |

Slips planted once in a scratch copy of commit 527ed27 (not kept): beta in place of beta / 2 in
`phase_spur_dbc` failed `PhaseSpur.KnownToneGivesPiTimesItsAmplitude` and `Spur.SeedOffsetGivesTheSawtoothsSideband`;
the last seed taken as the worst failed `ModelFigures.MismatchSpurIsTheWorstSeedInEitherOrder`; the static phase
error's sign swapped failed `Spur.SeedOffsetGivesTheSawtoothsSideband` and that figures test.

Slips planted once each in a scratch copy of commit d5d7b97 (not kept), the `Move.*` and `MoveFigures.*` tests
run on each:

| slip | failed |
|---|---|
| the supply shift's sign swapped, VCTRL_s = V + dv (1 + Kvdd / Kvco) | `Move.HeldLockKeepsVddLessVctrlAndPushesOverKvco`, `Move.ReachIsTheLeastOverBothSupplyEnds` |
| the pushing doubled, 1 - 2 Kvdd / Kvco | those two, `MoveFigures.EachFigureIsTheWorstPairAndTheWorstLiesInside`, `MoveFigures.APairBeyondItsRowsIsLostWithoutABandwidth` |
| VCTRL held in place of VDD - VCTRL, VCTRL_s = V - dv Kvdd / Kvco | the same four |
| the window's top at the nominal supply, not at VDD_s | `Move.ReachIsTheLeastOverBothSupplyEnds` |
| the reach at the last supply end, not the least | `Move.ReachIsTheLeastOverBothSupplyEnds`, `MoveFigures.APairBeyondItsRowsIsLostWithoutABandwidth` |
| tmove_reach_mv from the last pair | `Move.FiguresAreTheWorstPairInEveryOrder`, `Move.LostPairsCountAndGiveNoBandwidth` and both figure tests above |
| tmove_bw_min_mhz from the last pair | the same four |
| tmove_pm_min_deg from the first pair | `Move.FiguresAreTheWorstPairInEveryOrder`, `MoveFigures.EachFigureIsTheWorstPairAndTheWorstLiesInside` |
| the cold start's band left out of the held pairs | `Move.HeldPairsAreTheSearchsBandsAndTheColdStarts` |
| the lock beyond the rows at half the end slope | `Move.FarLockBeyondTheRowsTakesTheEndSegment`, `MoveFigures.APairBeyondItsRowsIsLostWithoutABandwidth` |
| a bandwidth for a pair beyond its rows | `MoveFigures.APairBeyondItsRowsIsLostWithoutABandwidth`, `MoveFigures.NoPairWithinItsRowsGivesNoBandwidth` |
| a pair beyond its rows lost only by its reach | `Move.LostPairsCountAndGiveNoBandwidth` |
| tmove_reach_mv printed x2 | `MoveFigures.EachFigureIsTheWorstPairAndTheWorstLiesInside`, `MoveFigures.APairBeyondItsRowsIsLostWithoutABandwidth` |
| the near pump in place of the far one | `Move.APairTakesTheRingPumpAndCapacitanceOfTheFarEndAndThePushingOfTheNear` |
| the far end's pushing (none measured, so 0) in place of the near's | that test and `MoveFigures.AMissingOrGarbledInputFails` |
| the far file not checked against the near | `MoveFigures.AMissingOrGarbledInputFails` |
| a band's rows short of the window taken | `Move.FarLockFailsWithoutTheBandsRowsOverTheWindow`, `MoveFigures.AMissingOrGarbledInputFails` |
| without `--far`, the near file read as the far one | `MoveFigures.AMissingOrGarbledInputFails` |

Slips planted once each in a scratch copy of commit 6bbf072 (not kept), the `TempTables.*` tests and the logic
bench's command-line checks (`logic_bench_cli_*`) run on each:

| slip | failed |
|---|---|
| the ratio the wrong way up, f_25 / f_end | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand` |
| VMID at `vdd_v`, or at `vdd_v` / 4 | every `TempTables.*` test, `logic_bench_cli_short_tables` |
| the move from 25 C doubled, 2 f_end / f_25 - 1 | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand` |
| the next band's rows | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand` |
| rows keyed by their order, not by the band column | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand`, `TempTables.MissingOrGarbledTablesFail` |
| band 0's scale for every band | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand`, `logic_bench_cli_short_tables` |
| the 25 C table read for the -40 C end | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand`, `logic_bench_cli_missing_tables`, `logic_bench_cli_garbled_table` |
| the 25 C table read for the 125 C end | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand` |
| the -40 C and 125 C tables swapped | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand`, `logic_bench_cli_missing_tables`, `logic_bench_cli_garbled_table` |
| a garbled table read as empty | `TempTables.MissingOrGarbledTablesFail`, `logic_bench_cli_garbled_table` |
| no `vdd_v` taken as 0.7 V | `TempTables.MissingOrGarbledTablesFail` |
| a band twice at VMID, the first kept | `TempTables.MissingOrGarbledTablesFail` |
| a band without its VMID row read as scale 1 | `TempTables.ScaleIsEachEndOverRoomAtVmidPerBand`, `TempTables.MissingOrGarbledTablesFail`, `logic_bench_cli_short_tables` |
| the bank's bands looked up only in the drift cases | `logic_bench_cli_short_tables` |
| no `--tables` let through | `logic_bench_cli_no_tables` |

## Logic bench (`logic_bench`)

`logic_bench --params FILE --netlist FILE --tables DIR` runs each case below on the model with the Verilated logic,
prints a line a case, names each failed case on stderr and ends with `failures = N`. DIR holds the oscillator
bench's tt band tables at -40, 25 and 125 C (`tt_-40.csv`, `tt_25.csv`, `tt_125.csv`), from which the drift cases
take each band's temperature scale; without `--tables`, with a table that is missing or does not read, or with a
band of the parameter file's oscillator that has no VMID row in one of them, the bench names the fault and exits
non-zero before any case. The logic bench of signoff (`benches/logic.sh`) gives it `tests/cases/model_tt_bench.txt`,
the parameter file of one model bench run of the present design at tt 25 C with a pump record at trim 3 added, and
`rtl/trim`, the tables the pump trim table is generated from. The unit tests and the results below use
`tests/cases/model_tt.txt`, made by `tests/cases/model_tt.py` from the tt 25 C figures of the previous block notes;
its oscillator rows are a fitted bank (band 12 picked for 3.5 GHz, 2.40 GHz/V at VMID), not a bench table, and its
pushing is the previous oscillator's 1464 MHz/V. Both files carry the same supply answers in every band, stated in
them and not from a bench run: the ring's from the design review's tt 25 C open-loop run (-27.7 MHz/V in phase,
79 MHz/V in quadrature), the dividers' and converter's at the plan's budgets (-0.05 and -0.1 ps/mV in phase).

| case | what it checks |
|---|---|
| cold_start_n12, _n14, _n16 | lock within 3 us; band the slowest at or above the search's threshold at VMID; trim the table's; VCTRL 30 mV or more inside the window; OUTEN only after LOCK; HOLD released on a REF falling edge |
| target_above_bank, target_below_bank | REF moved 3% beyond the fastest or slowest band at VMID: CAL_FAIL, OUTEN never |
| acquisition_timeout | manual band 31 at N = 16 (manual trim, one with a pump row): CAL_FAIL at the 512-cycle time-out, band kept, loop closed, no LOCK or OUTEN |
| slipping_loop | manual band and trim, the band's top lying just below the 3.5 GHz target (band 16, 2.97% short): no LOCK, CAL_FAIL at the time-out |
| stopped_reference | REF stopped in lock: LOL within 300 ns, LOCK cleared |
| perr_fb_leading, perr_fb_lagging | REF stepped by +1 ns and -1 ns in lock: PERR in 4 or more of 16 cycles, LOL, loop kept closed |
| lock_holds_small_error | REF stepped by +-20 ps: no PERR, lock held |
| lol_relock_gated | LOL after a 1 ns step, then the relock command: OUTEN off within three cycles and back only with LOCK, the band moves only with OUTEN off, no REF cycle with OUTEN on has an output frequency above the target +1% |
| exact_count | REF set so that band 12 at VMID is exactly on target: band 12 found at each of eight start phases |
| registers | status, band, trim, lock time and last count read after a lock; manual codes written and read back; read-only registers unchanged by writes |
| manual_codes | manual band and a measured trim other than the table's, applied and locked |
| drift_cold_to_hot, drift_hot_to_cold | the supply and the temperature together: every band's ring scaled by its f(VMID) in the -40 C table over its f(VMID) in the 25 C table (VMID half the table's `vdd_v`), the search at 0.735 V, then 100 us of ramp to 0.665 V and each band's 125 C scale; the hot case the reverse, from 0.665 V and 125 C to 0.735 V and -40 C; the line names the held band, its scale at each end and the tables it came from; lock held without LOL or a new search, VCTRL inside the window, phase error within 20 ps |

## Results

Model runs on `tests/cases/model_tt.txt` (tt 25 C, built from the notes' figures, not from bench runs) with
`spice/lpf.sp` and the logic's generated trim table, with the model as committed with this note, on a shared
machine (`pllmodel figures`):

| figure | value |
|---|---|
| bw_min_mhz / bw_max_mhz | 4.15 (ratio 12, band 16 at 0.237 V, Kvco 0.79 GHz/V, trim 9) / 10.92 (ratio 16, band 9, trim 9) |
| pm_min_deg | 58.0 |
| lock_us | 1.823 (N = 12, start phase 3) |
| sij_pp_ps | 7.49 (N = 12), on the file's stated supply answers (model of the commit that adds them; 89.7 before, from 1464 MHz/V of settled pushing); shares: ring alone 5.44 (N = 12), dividers alone 0.38 (N = 14), converter alone 2.00; kp20_max_mhz_v 83.7 |
| band, trim, vctrl, settle_cycles at N = 12 / 14 / 16 | 17, 8, 0.3074 V, 11 / 12, 7, 0.3287 V, 10 / 8, 6, 0.3428 V, 10 |
| model_run_s | 1.4 to 4.0; 8.0 with the supply figure's eight ripple runs a ratio (same commit as its sij row) |
| a 3 us cold start, N = 14 | 0.021 s of CPU |

The bandwidth spread comes from the fitted bank, whose Kvco falls to 0.8 GHz/V near the window's edges. A 3 us
cold start on transistors at about 15 s of CPU a REF cycle takes about 11 000 s, 5 x 10^5 times the model's.

The step from preset codes agrees with the second review's linear-loop figures: from 200 ps at band 12, trim 7 the
error undershoots to -31.5 ps and stays outside 20 ps until cycle 46 (review: about -30 ps and cycle 43); from
100 ps it settles in 10 cycles (review: about 9).

Supply jitter and the return node, `supply_jitter_preset` at N = 14, band 12, trim 7 from a preset lock (model,
test parameter file with its pushing replaced):

| pushing Kvdd | capacitors to VDD | capacitors to VSS |
|---|---|---|
| 0 | 0.00 ps | 117.1 ps |
| 100 MHz/V (the plan's budget) | 5.2 ps | 111.9 ps |
| 1464 MHz/V (oscillator bench, tt 25 C, in the test file) | 76.3 ps | 41.3 ps |

On the test file, with the pushing that the oscillator notes record, the design gives 89.7 ps (`figures`, worst
ratio) and the planted fault (`tests/faults/filter_return.patch`) 69.5 ps: both exceed the specification's 15 ps,
and the fault lowers the figure, because Kvdd and Kvco then act with opposite signs. On the parameters that a
trial run of the loop bench measured at tt 25 C (schematic block runs, Kvdd -39.7 MHz/V, pump rows at trim 7 only,
when the logic's trim table still gave 7 everywhere), the design gives `sij_pp_ps` 2.36 and the fault 113.1, with
`bw_min_mhz` 2.68, `bw_max_mhz` 10.54, `pm_min_deg` 50.2 and `lock_us` 1.811.

Logic bench on the same file: 14 cases pass and 3 are listed misses (`failures = 3`, 2.5 s):

| miss | cause |
|---|---|
| exact_count | at one start phase of eight (6) band 11 is found: the release falls just before a ÷2 edge, the 32nd FB edge then comes 2 oscillator cycles less the c2c and TSPC delay (70.7 ps) after the window's closing REF edge, and the count reads 31; on the loop bench's measured parameters (div_delay_s 198 ps) three phases of eight miss |
| registers | the lock time register reads 50 (400 cycles) where LOCK rose 436 cycles after BIAS began: the counter is held at zero through BIAS |
| drift_hot_to_cold | after a search at 0.665 V and 125 C (band 11), the move to 0.735 V and -40 C needs more than the band's downward reach with 1464 MHz/V of pushing; VCTRL reaches 0 V and the loop slips |

With the planted logic fault (`tests/faults/search_count.patch`, band search on count > W, applied with
`patch -p1` to a copy of the work tree and built there) the bench reports `failures = 6`: every cold start finds a band one step fast, and exact_count finds band 10 or 11 at every phase.
