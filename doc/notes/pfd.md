# Phase-frequency detector

## Design

The detector (`spice/pfd.sp`, 148 devices) is a tri-state PFD built from two set-only flops, a reset gate with a
delay, and a registered error flag.

Each flop (`pfd_flop`) is a precharge stage and an evaluate stage. Node x is precharged while the clock is low and
reset is low; the rising clock then pulls y low through the clock and x, and y is the flop's inverted output. Reset
pulls x low, which pulls y high. A reset that ends while the clock is still high leaves x low, so only the next rising
edge can set the flop. Both x and y carry weak keepers (l=60n, nfin=1), so that no state depends on charge held over
a long UP or DN pulse at 125 C. The x pull-down keeper sits in series with a clock-gated device, so it is off while x
precharges.

REF and FB each pass two inverters before the flops, with equal loads on both sides (the REF side's extra tap for the
error flag is matched by a dummy inverter on the FB side).

The outputs steer the pump make before break. UPB (the UP side's switch to VCTRL) and UP (its switch to the dump
node) come from two cross-coupled NORs, so UPB falls before UP rises and UP falls before UPB rises; DN and DNB come
from two cross-coupled NANDs, so DN rises before DNB falls and DNB rises before DN falls. A side's source node
therefore always sees one switch on. Every gate input comes from an inverter chain on the flop's y (yub, yuc and yud
on the UP side, ydb and ydc on the DN side), so that each side's conduction window opens through one stage more than
it closes, through the same kinds of stage on both sides, and dummy gates give yub, yud and ydc the loads of their
partners. Both y nodes carry the same load. The UP side's pulse comes about 9 ps (tt) after the DN side's at zero
error, which moves both of its edges alike and leaves its width.

The first output stage took UP from y through a pass gate and an inverter and UPB through two inverters. Its
complements crossed within 1.7 ps, but each side broke before it made and the two sides' windows ran through
different gate types, so the pump's charge at zero skew gave the loop a static phase offset of up to 1.7 ps at
ff -40 C (failure notes; attempt record for lock_sign). The first series PMOS of the UP NOR has five fins against
four in the others: that one fin centres the charge at zero skew.

The reset is a NOR of the two y nodes, three inverters (the first two at l=40n, the first with 0.5 fF) and a NAND
with the inverted HOLD input. HOLD high holds both flops reset. The loop delay sets the time both pump switches
to VCTRL are on, 54 ps at tt.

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

`benches/pfd_tb.sp` (one run a corner of this version), schematic with 0.15 fF wire loads, REF and FB at 250 MHz from 20 ps sources behind 1 kOhm into
nfin=2 inverters, outputs loaded with 0.5 fF each. PERR figures are the mean of four reads (after two REF edges, at
+250 ps and just before the next edge) as a share of VDD, so 1 means flagged on every read.

| figure | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| reset_pulse_ps (UPB low and DN high together) | 54.3 | 76.14 | 40.34 |
| up_dn_skew_ps (UPB fall less DN rise) | 9.09 | 11.72 | 7.33 |
| up_overlap_set_ps, up_overlap_reset_ps | 8.51, 9.42 | 11.71, 13.06 | 6.29, 6.97 |
| dn_overlap_set_ps, dn_overlap_reset_ps | 7.48, 7.32 | 10.15, 9.95 | 5.65, 5.59 |
| window_diff_ps (UP's window less DN's) | -0.09 | 0.11 | -0.2 |
| up_delay_ps (REF pin to UPB) | 48.71 | 63.12 | 39.55 |
| pulse_1ps_ps | 1.04 | 1.03 | 1.05 |
| perr lag 1 ns, 300 ps | 1, 1 | 1, 1 | 1, 1 |
| perr lag 20 ps, 0, lead 20 ps | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| perr lead 300 ps, 1 ns | 1, 1 | 1, 1 | 1, 1 |
| hold_up_max_mv, hold_dn_max_mv | 0.003, 0.022 | 0.022, 0.106 | 0.005, 0.032 |
| power_uw (in lock) | 4.69 | 4.37 | 5.55 |
| run_s | 195.1 | 159.5 | 163.3 |

The overlaps are the make-before-break intervals at 50% crossings: UPB's fall to UP's rise at set, UP's fall to
UPB's rise at reset, and the DN side's in the same order. A side's window runs from its dump switch turning off to
its VCTRL switch turning off (UP's rise to UPB's rise, DNB's fall to DN's fall). `pulse_1ps_ps` is the UP-minus-DN
width gained from 1 ps of phase error, since the two switch pulses differ by about 0.9 ps at zero error. The first
output stage was also run at ss -40 C and ff 125 C at 0.665 V (crossing runs, outside the corner list); this stage
was not.

`benches/pfd_window_tb.sp` bisects the phase error at which PERR flips (7 steps, 2.3 ps resolution). At tt 25 C:
`perr_lag_edge_ps` = 80.9, `perr_lead_edge_ps` = 169.9, run_s = 157.9 (this version; the first output stage read
71.5 and 177.0). The window is asymmetric because the lead side
rests on the DN delay and the lag side on the sample delay less the reset pulse. It was run at tt only.

The reset pulse is inside 50-80 ps at tt, and the 1 ps phase error gives 1.03 to 1.05 ps of UP-minus-DN width at
the three corners run, so there is no dead zone.

The pump bench (`benches/pump.py`, cp notes) prints `reset_ps`, the reset pulse as the loop sees it: the least
time, over the zero-skew cycles of its transfer run, that both of the pump's switches to VCTRL are on together (UPB
below VDD/2 and DN above it), with the transistor pump, filter and bias block on the outputs. Schematic, trim 15:

| figure | tt 25 C | ff -40 C | ss 125 C |
|---|---|---|---|
| reset_ps (plan 50-80) | 55.4 | 41.3 | 77.3 |
| deadzone_pct, charge at +-5 ps against the slope's (proposed limit 20) | 4.6 | 4.5 | 3.8 |

At ff -40 C the reset pulse is 41.3 ps, below the plan's 50 ps; the charge at +-5 ps is still within 5% of the
slope's there, so the short pulse opens no dead zone that the pump bench sees.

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
- The error flag costs about 50 of the 148 devices. Dynamic flops with keepers would save about 20 devices in the
  loop transient, but this has not been tried.
- The pump's real switch gates are not in the bench. They are modelled as 0.5 fF each.
