# TSPC divide-by-6/7/8 (`spice/tspc_div.sp`)

## Circuit

Four positive-edge TSPC flip-flops (Yuan-Svensson, 9 devices, inverting) form a 4-bit Johnson counter
q0..q3. The feedback into q0 is one clocked AOI22 first stage, so the ratio costs no extra stage in the loop:

| M1 M0 | d0 | loop |
|---|---|---|
| 00 | !q2 | 6 states (q3 is a follower) |
| 01 | !(q2 or q3) | 7 states |
| 10 (11) | !q3 | 8 states |

with static selects a = !M1, b = M0 or M1 (an inverter and a NOR2 with an inverter).

- Reset: RSTB low forces q0 = 1 and q1 = 0, by one NMOS in parallel with the evaluate device of stage 2 in
  flops 0 and 1 (gate rst = !RSTB). q2, q3 shift in zeros, so from any state (an illegal Johnson state too)
  three CK edges with RSTB low reach the reset state 1000. CK must run while RSTB is low (it does: the
  oscillator runs through the search). Synchronous: the first CK rising edge that evaluates with RSTB high
  counts as edge 1.
- FB = q0 through two inverters. From 1000 the counter is back at 1000 after exactly M edges for every M,
  so **FB's first rising edge after release comes on the M-th CK rising edge**, and then every M edges.
  FB is high while RSTB is low (known state). In a window of 32*M CK periods opened by the release, FB
  rises 32 times when CK is on target (the 32nd at 32*M - 1 periods + the release-to-edge time + CK-to-FB);
  a CK one part in ~32*M slower gives 31. So "count >= W" means "at or above the target" (R2).
- Only one flop (flop 1) sees the release asynchronously; flop 0's input at 1000 is 1 whether reset or not.
  A release too close to a CK edge can only move the count start by one edge, never make an illegal state.
- 62 devices (4 x 10 in the flops incl. reset device, +6 for the AOI stage, 8 selects, 2 reset inverter,
  2 q3 inverter, 4 FB buffer); 27 wire-load caps.

Sizes: the delay tables give an FO4 of 1.45/1.80/2.19 ps (ff/tt/ss, `tools/tables/delay_*.csv`); the loop
through the counter is about 6 gate delays against a 270 ps period at 3.7 GHz, so all devices are minimum
(nfin = 1, l = 20n) except: the stage-2 evaluate stack (nfin 2, clock foot nfin 3) and the stage-3 NMOS
stack in rvt, so that n2 falls before stage 3 pulls a high output down (see failures), and the FB output
inverter nfin 2 (PFD ~1 fF + one logic gate + wire).

## Bench (`benches/tspc_tb.sp`)

CK from a 20 ps-edge source behind 1 kOhm into two inverters (nfin 2, 4), standing in for the c2c output.
RSTB from a 20 ps source behind 1 kOhm into two inverters, released 8.7 CK periods in (mid low phase).
FB loaded with 1 fF (x cscale) and one nfin-1 inverter. The divider has its own supply for power.
Edge times come from interpolated crossings of VDD/2 in the saved vectors (no .meas that can fail).

- `ratio_m<k>`: (last - first FB rise in the window)/(count - 1)/Tck.
- `count_m<k>`: FB rises in [release, release + 32*M*Tck).
- `first_edge_ck_m<k>`: which CK rising edge after release (1 = first) gives the first FB rise.
- `ck_to_fb_ps_m<k>`: CK rise (VDD/2) to FB rise (VDD/2).
- suffix none = 1.75 GHz, `_top` = 3.7 GHz, `_hold` = 1.0 GHz (M = 8, window 16*M).
- `power_uw`: divider supply only, 1.75 GHz, M = 7, over whole FB periods. The CK gates' charge is paid
  by the CK driver (c2c) and is not in it.
- `hold_droop_high_mv` / `hold_droop_low_mv`: at 1 GHz, M = 8, how far the dynamic node o0 (q0) moves from
  its level over 4 periods in which q0 stays high / low; includes the dip at each CK edge.
  `hold_fb_dip_mv`: the same on FB.
- `fmax_ghz_m<k>`: 6-step bisection in log f between 3.7 and 30 GHz; pass = >= 9 FB rises after release
  and ratio within 0.2% of M. The bench's own CK driver is in the path, so this is a lower bound.

Run: `python3 tools/spicerun.py benches/tspc_tb.sp --corner tt [--temp T]`.
Benches use `tran ... uic`: a DC operating point of the dynamic nodes does not converge.

## Results

Schematic as in `spice/tspc_div.sp` now (rvt stage-3 stack, clock foot nfin 3). Each column is one run of
`benches/tspc_tb.sp`; tt was run twice (A, B) with the same figures to the last digit below the fmax row. Runs A used the first fmax search (6 steps to 30 GHz); it stopped on "timestep too
small" (node vm1#branch) in a step above ~20 GHz, so spicerun marked the run failed, but every figure before it
is a measurement of that run. Runs B use the committed bench (4 steps to a 12 GHz cap; 11.15 = passed all).

| figure | tt 25 C (B) | ss 125 C (A) | ff -40 C (B) | ff 125 C (B) |
|---|---|---|---|---|
| ratio_m6 / m7 / m8, 1.75 GHz | 6 / 7.00001 / 8.00001 | 6 / 7.00001 / 8.00001 | 6 / 7.00001 / 8.00001 | 6 / 7.00001 / 8.00001 |
| count_m6 / m7 / m8 (32 x M periods) | 32 / 32 / 32 | 32 / 32 / 32 | 32 / 32 / 32 | 32 / 32 / 32 |
| first_edge_ck_m6 / m7 / m8 | 6 / 7 / 8 | 6 / 7 / 8 | 6 / 7 / 8 | 6 / 7 / 8 |
| ck_to_fb_ps (1.75 GHz) | 28.3 | 39.8 | 20.5 | 24.0 |
| ratio_m*_top, 3.7 GHz | 5.99999 / 6.99999 / 7.99999 | same | same | same |
| count_m*_top | 32 / 32 / 32 | 32 / 32 / 32 | 32 / 32 / 32 | 32 / 32 / 32 |
| first_edge_ck_m*_top | 6 / 7 / 8 | 6 / 7 / 8 | 6 / 7 / 8 | 6 / 7 / 8 |
| power_uw (1.75 GHz, M=7) | 1.82 | 1.70 | 2.08 | 2.38 |
| hold, 1 GHz, M=8: ratio / count (16 x M) / first edge | 8 / 16 / 8 | 8 / 16 / 8 | 8 / 16 / 8 | 8 / 16 / 8 |
| hold_droop_high_mv / low_mv | 144 / 14 | 144 / 18 | 136 / 15 | 158 / 22 |
| hold_fb_dip_mv | 0.36 | 0.28 | 0.47 | 0.51 |
| fmax_ghz_m6 / m7 / m8 | >= 11.15 (cap) all; run A: >= 26.3 / >= 29.0 / aborted | >= 19.6 / >= 23.9 / >= 23.9 | >= 11.15 (cap) all | >= 11.15 (cap) all |
| run_s | 611.5 (run A: 661 wall, failed at fmax) | 728 (wall, run failed at fmax) | 605 | 593.8 |

The high-side "droop" is the dip at each CK edge that keeps o0 high (the 0.15 fF stack-node share, failure 3),
not leakage: the low side, which only leakage moves, moves 14 mV (tt 25 C) to 22 mV (ff 125 C) over 500 ps.
FB itself moves < 0.5 mV. Power is about 1/25 of the 0.05 mW budget (CK gate charge excluded).

## Failures

1. Operating point. What failed: the first transient stopped in its operating point ("timestep too small",
   NaN node voltages). Cause: the flops' dynamic nodes have no DC path (only leakage). Fix: `tran ... uic`.
2. Bench resistor. What failed: `{1k*rscale}` gave a singular matrix at the driver input. Cause: the
   suffix in a brace expression is not read as 1e3. Fix: write `{1e3*rscale}`.
3. Output dip. What failed (tt 25 C, 1 GHz, first cut with the stage-3 stack as lvt nfin 1 and clock foot
   nfin 2): each CK edge at which a flop's output stays high pulled it from 0.73 V to 0.43 V (o3 to 0.36 V,
   at the q3 inverter's threshold). Cause: stage 3's clocked NMOS turns on with the CK edge while n2 is still
   falling (~8 ps), plus charge sharing with the stack node (0.15 fF wire load). Fix: stage-2 clock foot
   nfin 3, stage-3 NMOS stack rvt: the dip fell to 0.56-0.57 V (o3 0.53 V) in the same run setup.
4. Max step. What failed: a 4 ps maximum step stopped with "timestep too small". Fix: 2 ps
   (1.75 GHz edge times agree with a 1 ps step within 0.3 ps).
5. fmax search. What failed: runs A (tt, ss 125 C) stopped with "timestep too small" at node vm1#branch in a
   bisection step above ~20 GHz (tck/8 edges, tck/100 step); spicerun marks the whole run failed. Cause: not
   found; it is far above any rate the divider sees. Fix: the search is capped at 12 GHz (3x the 3.7 GHz top);
   tt and ff -40 C then ran clean.

## Open

- Not run: ss -40 C, mismatch seeds, supplies other than each corner's own.
- CK input load (24 fins of gate) and the c2c power it costs are not measured here.
- The edge dip (~140 mV on a held-high output; o3 to 0.53 V at tt in the dip run) leaves ~0.18 V to the q3
  inverter's threshold. Only this bench's CK edge (two inverters) was tried: check with the real c2c.
- Mode change of M without RSTB low is not tested (the logic resets before each window).
