# Phase-frequency detector

## Design

The detector (`spice/pfd.sp`, 132 devices) is a tri-state PFD built from two set-only flops, a reset gate with a
delay, and a registered error flag.

Each flop (`pfd_flop`) is a precharge stage and an evaluate stage. Node x is precharged while the clock is low and
reset is low; the rising clock then pulls y low through the clock and x, and y is the flop's inverted output. Reset
pulls x low, which pulls y high. A reset that ends while the clock is still high leaves x low, so only the next rising
edge can set the flop. Both x and y carry weak keepers (l=60n, nfin=1), so that no state depends on charge held over
a long UP or DN pulse at 125 C. The x pull-down keeper sits in series with a clock-gated device, so it is off while x
precharges.

REF and FB each pass two inverters before the flops, with equal loads on both sides (the REF side's extra tap for the
error flag is matched by a dummy inverter on the FB side). UP is taken from y through a pass gate and an inverter,
UPB through two inverters, so the complements cross within 1.7 ps of each other at every corner run. DN and DNB are
built the same way.

The reset is a NOR of the two y nodes, three inverters (the first two at l=40n, the first with 0.5 fF) and a NAND
with the inverted HOLD input. HOLD high holds both flops reset. The loop delay sets the UP/DN overlap, 66 ps at tt.

PERR is the NAND of two static master-slave flops (`pfd_dff`):

| sample | data | clock |
|---|---|---|
| A | NOR of the two flop outputs (no error) | REF through six inverters, two loaded with 3.5 fF and one with 1 fF (198 ps at tt) |
| B | DN through four inverters, three of them loaded with 2 fF (145 ps at tt) | REF after the input buffer (11 ps) |

Delays are from the REF pin crossing, or from the DN flop output, in the tt bench at 300 ps lead. Sample B catches FB
leading REF, where UP and DN are both reset again before sample A is taken. PERR changes only after sample A's clock,
about 200 ps after a REF rising edge plus the flop and NAND delay (this settling time was not measured), and holds
until the next edge.

## Sizing

The delay stages were sized from a short characterization run at tt (an inverter chain driven with 20 ps edges,
50% to 50%): nfin=1 at l=20n into 2 fF gave 23 ps, l=40n into 2 fF 39 ps, l=60n into 1 fF 40 ps. The inverter FO4
column of `tools/tables/delay_<corner>.csv` is the same at every load (1.80 ps at tt), so it was not used. The flops
and output stages use nfin=2 at l=20n, and the keepers nfin=1 at l=60n so that every driver overpowers them.

## Figures

`benches/pfd_tb.sp`, schematic with 0.15 fF wire loads, REF and FB at 250 MHz from 20 ps sources behind 1 kOhm into
nfin=2 inverters, outputs loaded with 0.5 fF each. PERR figures are the mean of four reads (after two REF edges, at
+250 ps and just before the next edge) as a share of VDD, so 1 means flagged on every read.

| figure | tt 25 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C 0.665 V |
|---|---|---|---|---|---|
| reset_pulse_ps | 65.65 | 90.96 | 49.42 | 77.25 | 64.08 |
| up_dn_skew_ps | 0.03 | 0.04 | 0.04 | -0.03 | 0.08 |
| up_upb_skew_ps (rise) | -1.04 | -1.42 | -0.67 | -1.62 | -0.72 |
| up_upb_fall_skew_ps | -0.68 | -0.83 | -0.45 | -1.40 | -0.44 |
| up_delay_ps (REF pin to UP) | 35.66 | 45.53 | 29.57 | 41.67 | 35.08 |
| pulse_1ps_ps | 0.86 | 0.77 | 0.88 | 0.91 | 0.81 |
| perr lag 1 ns, 300 ps | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| perr lag 20 ps, 0, lead 20 ps | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| perr lead 300 ps, 1 ns | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| hold_up_max_mv, hold_dn_max_mv | 0.29, 0.28 | 0.27, 0.27 | 0.36, 0.36 | 0.23, 0.23 | 0.36, 0.36 |
| power_uw (in lock) | 4.18 | 3.92 | 4.97 | 3.55 | 4.47 |
| run_s | 204.8 | 216.2 | 213.5 | 249.0 | 250.4 |

The ss -40 C and ff 125 C 0.665 V columns are crossing runs made once outside the corner list. The ff crossing case
was chosen for leakage on the keeper-held nodes.

`benches/pfd_window_tb.sp` bisects the phase error at which PERR flips (7 steps, 2.3 ps resolution). At tt 25 C:
`perr_lag_edge_ps` = 71.5, `perr_lead_edge_ps` = 177.0, run_s = 213.0. The window is asymmetric because the lead side
rests on the DN delay and the lag side on the sample delay less the reset pulse. It was run at tt only.

The reset pulse is inside 50-80 ps at tt, and the 1 ps phase error gives 0.77 to 0.91 ps of UP-minus-DN width at
every corner, so there is no dead zone. UP and DN delays match within 0.1 ps.

## HOLD release

HOLD must be released in REF's low phase (for example on REF's falling edge). A run with HOLD released 50 ps after a
REF rising edge and FB lagging REF by 200 ps (tt, a copy of the bench with only the HOLD timing changed) gave DN pulses
of 3864 ps in every cycle: the flop on REF is still in reset at its edge, so the first edge seen is FB's, and the
detector then reads FB as leading by 3.8 ns and pumps the wrong way until the phase slips a whole REF period. The
bench releases HOLD 1.5 ns before the first compared REF edge.

## Failures

- The first flop had a plain weak inverter from y back to x as its keeper. At tt, x reached only 0.45 V during
  precharge and UP never rose. The cause was the keeper's pull-down fighting the two series precharge devices while y
  was high. The fix puts a clock-gated device in series with the pull-down, so the keeper is off during precharge.
- UPB lagged UP by 11 ps when UPB was driven from the flop's loaded output node q (keepers, error NOR, delay tap).
  A separate nfin=2 inverter from y for the complement brought the skew to -1.0 ps at tt.
- With the error sample clocked 140 ps after REF (2 fF per delay stage), PERR read 1 at 20 ps lag at tt. UP's
  reset edge reached the sample flop 5 ps before the clock. The delay stages were raised to 3.5 fF, moving the sample
  to about 200 ps after REF, 63 ps after UP resets at 20 ps lag.
- The reset pulse was 55 ps at tt with no load on the delay chain. A 0.5 fF load on its first stage gave 66 ps.

## Open

- PERR's lock window is 71 ps on the lag side and 177 ps on the lead side (tt). The window was not measured at ss or
  ff.
- The error flag costs about 50 of the 132 devices. Dynamic flops with keepers would save about 20 devices in the
  loop transient, but this has not been tried.
- The pump's real switch gates are not in the bench. They are modelled as 0.5 fF each.
