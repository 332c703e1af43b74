# Review table

Each finding of the design review of the plan, with the test or run that guards its fix, where that lives and its
status. Figures are from the schematic unless stated, with the run that made them.

| finding | fix in the design | test or run | where | status |
|---|---|---|---|---|
| R1 pump runs during the search; preset can't hold VCTRL | PFD HOLD; VMID from an opamp follower; preset gates on VCTRL and on the R1-C1 node | preset bench from power-up: VCTRL within 5 mV of VMID at 130 ns, and unmoved with the pump at full trim and HOLD on | `benches/preset_tb.sp` (`make preset_tb`) | RESULT_R1 |
| R2 search can end beyond the control range | TSPC divider with RSTB, exact count; reach from VMID >= 1.5 band steps | oscillator bench figure `reach_steps`; TSPC bench `count_m7` and `first_edge_ck_m7` from RSTB's release | bench `vco`; `benches/tspc_tb.sp` | RESULT_R2 |
| R3 trim can't hold the bandwidth | varactor in three slices on staggered thresholds; 5-bit trim, 2.5 uA LSB | oscillator bench figure `kvco_spread_pct`; the model's bandwidth rows | bench `vco`; model not built | RESULT_R3 |
| R4 lock detection blind to slips, lost reference, aligned edges | PERR from the PFD, exact count on REF's falling edge, FB-clocked watchdog | logic bench cases: slipping loop, stopped reference, aligned edges | logic not built | planned with the logic |
| R5 relock drives the fabric too fast | c2c EN gates CLKOUT until LOCK, without a runt pulse | c2c bench EN toggle (`runt_min_ps`); logic bench relock case; model output frequency while gated | `benches/c2c_tb.sp`; logic and model not built | RESULT_R5 |
| R6 tailed CML latch has no bias point at 0.665 V | ÷2 latches without three stacked levels | divider bench at each corner and temperature end up to the top band at VMID +10% | `benches/div_tb.sp` | RESULT_R6 |
| R7 dividers must follow the oscillator everywhere | as R6, TSPC sized for the top of the ÷2 output | divider and TSPC benches at the top rate | `benches/div_tb.sp`, `benches/tspc_tb.sp` | RESULT_R7 |
| R8 oscillator noise below a 0.75 mW ring's floor | 0.5 mA a stage | the model's jitter by source at both temperatures of each corner | model not built | planned with the model |
| R9 transistor loop may not fit a run | loop starts at the lock voltage with ~200 ps of phase error; each bench prints `run_s` | `run_s` of every bench; the loop's run time at typical | benches `vco`, `loop` | RESULT_R9 |
| R10 failed calibration hangs without a flag | final check of the found band and its neighbour; ACQUIRE time-out to CAL_FAIL | logic bench: impossible calibration, acquisition that never locks | logic not built | planned with the logic |
