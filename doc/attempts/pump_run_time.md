# pump_run_time (the pump bench inside 100 s a point)

The architecture's budget (section 5) gives the pump bench 100 s a point: one transient a trim, fewer cycles a
skew. In CI it took 91 to 102 s a point. The bench is three runs: the transfer transient (16 REF cycles of 4 ns:
one uncounted zero-skew cycle, the 14 skews, a closing edge; 62.2 ns), the DC operating points, and the settling
transient (600 ns). The C++ figures take well under a second.

## Where the time goes
Timed one run at a time from the bench's own run folder, tt 25 C, schematic: transfer 57.7 s, settling 8.0 s, DC
0.3 s (bench run_s 71.4). The transfer run holds 24754 time points, by place in the REF cycle:

| window (from the REF rising edge) | breakpoints | points a cycle | median step |
|---|---|---|---|
| -10 to +200 ps after the later edge (the switching) | every 2 ps | 460 | 0.32 ps |
| +200 to +400 ps | every 5 ps | 202 | 0.71 ps |
| REF falling edge to +500 ps (the error flag's sample clock) | every 5 ps | 448 | 0.87 ps |
| between (tmax 10 ps) | none | about 420 | 10 ps |

After each breakpoint ngspice drops to first order and starts at a tenth of the gap, doubling from there, so a
train of breakpoints costs about four points a gap whatever the circuit does: the two 5 ps windows, which exist only
to keep the run from stopping (failure notes of the pump bench: "timestep too small" 236 ps after a trim 3 cycle's
later edge, and 151 ps after REF fell at ff -40 C, with steps up to 10 ps and no breakpoints there), hold 40% of
the points. The figures do not depend on them: the charge per cycle is read 1.2 ns before each REF edge, and the
dead-zone figure follows the step through the switching only (block notes of the pump, steps of the transfer run).

Not taken: fewer cycles (one cycle a skew already; the uncounted first cycle moves the offset by 0.009 fC at
ff -40 C if counted, and dropping +-2, +-10 and +-20 ps would drop the near-zero transfer that supports the dead
zone); a larger tmax (20 ps ran ss 125 C slower, 122 against 91 s, failure notes); 5 ps through the switching
(dead zone 7.6% against 4.5%, block notes).

## Attempt 1: breakpoints 10 ps apart after the switching and through the falling edges
- change: `TAIL_STEP_PS` 5 to 10 in `benches/pump.py` (the +200 to +400 ps tail, REF's and FB's falling edges and
  the release). The 2 ps breakpoints through the switching and tmax 10 ps stay. `--tail-step-ps 5` runs the old
  spacing.
- result: transfer run 19462 points (24754), 46.6 s (57.7) at tt 25 C; the tail's and REF fall's points a cycle
  127 and 228 (202 and 448), steps there at most about 5 ps. Whole bench, `python3 benches/pump.py`, schematic, one
  run at a time, before and after in the same hour:

| figure | tt 25 C | ss -40 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| up_err_pct | -2.42151 / -2.42187 | -1.44657 / -1.44611 | -2.43474 / -2.43453 | -2.72945 / -2.72852 |
| dn_err_pct | -1.24458 / -1.24377 | -0.15893 / -0.15940 | -1.36661 / -1.36639 | -1.51852 / -1.51756 |
| offset_fc | 0.0273336 / 0.0273336 | 0.0226969 / 0.0226968 | 0.0153927 / 0.0153927 | 0.0310929 / 0.0310927 |
| deadzone_pct | 4.56694 / 4.56595 | 4.12348 / 4.12398 | 3.77430 / 3.77399 | 4.45437 / 4.45339 |
| deadzone_i_pct | 4.54108 / 4.54020 | 4.00031 / 4.00026 | 3.79602 / 3.79589 | 4.56487 / 4.56254 |
| reset_ps | 55.366 / 55.366 | 65.515 / 65.515 | 77.327 / 77.327 | 41.340 / 41.340 |
| settle_ns, trim_settle_ns | 45.72, 6.59 (both) | 54.47, 6.80 (both) | 59.13, 13.01 (both) | 34.84, 3.43 (both) |
| run_s | 71.4 / 55.0 | 67.5 / 56.2 | 68.1 / 56.9 | 68.0 / 55.3 |

  At the other sign-off points, after only: tt -40 C slope_err_pct 2.007, offset_fc 0.0261, deadzone_pct 3.45,
  reset_ps 51.0, settle_ns 44.4, trim_settle_ns 4.86, run_s 55.5; tt 125 C 3.321, 0.0195, 4.65, 60.5, 47.9, 9.42,
  55.9 s; ff 125 C 4.619, 0.0256, 4.88, 49.0, 37.7, 6.70, 55.9 s. No run stopped.
  Model records (`--model-rows --trims 3,15`, tt 25 C): 25.7 and 25.2 s a trim against 30.7 and 30.6 s; slopes,
  offsets and DC currents equal to 4 digits or more (the largest difference, the DN slope at trim 15:
  3.90467e-05 against 3.90477e-05 A, 0.003%).
- verdict: kept. Every judged figure moved by 0.001 percentage points at most and the offset by under 0.00001 fC,
  against limits of 10%, 0.2 fC and 20%; the bench takes 17-23% less time. Scaled by CI's 91-102 s, about
  72-82 s a point. The model bench and the loop bench run the same transfer deck for their pump rows
  (`pump_rows` in the loop bench calls `pump.py --model-rows`), so they inherit the spacing and about 5 s a trim.
