# Review table

Each finding of the design review of the plan, with the test or run that guards its fix, where that lives and its
status. Figures are from the schematic unless stated, with the run that made them.

| finding | fix in the design | test or run | where | status |
|---|---|---|---|---|
| R1 pump runs during the search; preset can't hold VCTRL | PFD HOLD; VMID from an opamp follower; preset gates on VCTRL and on the R1-C1 node | preset bench from power-up: VCTRL within 5 mV of VMID at 130 ns, and unmoved with the pump at full trim and HOLD on | `benches/preset_tb.sp` (`make preset_tb`) | built; met at tt, ss, ff: VCTRL 0.008 / 0.20 / 0.00002 mV from VMID at 130 ns, R1-C1 node 0.11 / 2.5 / 0.0003 mV, unmoved at full trim with HOLD on (0.008 / 0.20 / 0.0001 mV); preset settling 18.5 / 40.8 / 7.6 ns, over the 40 ns plan budget at ss (preset bench, schematic) |
| R2 search can end beyond the control range | TSPC divider with RSTB, exact count; reach from VMID >= 1.5 band steps | oscillator bench figure `reach_steps`; TSPC bench `count_m7` and `first_edge_ck_m7` from RSTB's release | bench `vco`; `benches/tspc_tb.sp` | built; count exact (32 of 32 for M = 6, 7, 8, first FB edge on the M-th CK edge) at tt, ss 125 C, ff -40 C and ff 125 C (TSPC bench); reach from VMID 2.08 to 3.08 steps at tt and ff, but 1.10 (ss -40 C) and 1.49 (ss 125 C) on the upward side of the 4.0 GHz band, against 1.5: open, on the pending list (oscillator bench, schematic) |
| R3 trim can't hold the bandwidth | varactor in three slices on staggered thresholds; 5-bit trim, 2.5 uA LSB | oscillator bench figure `kvco_spread_pct`; the model's bandwidth rows | bench `vco`; model not built | built; spread 2.5 to 19.9% at tt and ff, 24.3% at ss -40 C and 21.8% at ss 125 C against 20%: open, on the pending list (oscillator bench, schematic); the bandwidth rows wait for the model |
| R4 lock detection blind to slips, lost reference, aligned edges | PERR from the PFD, exact count on REF's falling edge, FB-clocked watchdog | logic bench cases: slipping loop, stopped reference, aligned edges | logic not built | planned with the logic |
| R5 relock drives the fabric too fast | c2c EN gates CLKOUT until LOCK, without a runt pulse | c2c bench EN toggle (`runt_min_ps`); logic bench relock case; model output frequency while gated | `benches/c2c_tb.sp`; logic and model not built | c2c part built: no runt pulse in 20 EN toggles at each of tt, ss, ff and the crossings, shortest pulse 124.5 ps at 4 GHz (c2c bench, schematic); the logic and model parts are planned |
| R6 tailed CML latch has no bias point at 0.665 V | ÷2 latches without three stacked levels | divider bench at each corner and temperature end up to the top band at VMID +10% | `benches/div_tb.sp` | built; divides right from 2 to 26 GHz at tt 25 C, ss 125 C, ss -40 C, ff -40 C, ff 125 C and ff 125 C at 0.665 V (divider bench, schematic); the top band at VMID +10% is 7.84 GHz at ff -40 C |
| R7 dividers must follow the oscillator everywhere | as R6, TSPC sized for the top of the ÷2 output | divider and TSPC benches at the top rate | `benches/div_tb.sp`, `benches/tspc_tb.sp` | built; as R6 for the ÷2, and the TSPC divider counts right up to the top of its bench's search, 11.15 GHz at tt 25 C, ff -40 C and ff 125 C, against 3.9 GHz needed; at ss 125 C its run counted right at 1.75 and 3.7 GHz and then stopped inside the search above 20 GHz, and was not rerun |
| R8 oscillator noise below a 0.75 mW ring's floor | 0.5 mA a stage | the model's jitter by source at both temperatures of each corner | model not built | planned with the model |
| R9 transistor loop may not fit a run | loop starts at the lock voltage with ~200 ps of phase error; each bench prints `run_s` | `run_s` of every bench; the loop's run time at typical | benches `vco`, `loop` | built; every bench prints `run_s`. In the CI run the whole transistor loop at tt took 742 s for its closed-loop run and 1143 s in all (loop bench, 50 cycles; ss 1164 s, ff 1179 s), inside 25 minutes, so the single-run form serves at every corner; the oscillator bench took 224 to 331 s a point against its 300 s plan; the spec check of `signoff run` took 1404 s |
| R10 failed calibration hangs without a flag | final check of the found band and its neighbour; ACQUIRE time-out to CAL_FAIL | logic bench: impossible calibration, acquisition that never locks | logic not built | planned with the logic |
