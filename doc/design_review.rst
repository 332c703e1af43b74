Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), in a second reading of the plan and the
specification (S1 to S3), on the first transistor loop (V1 to V7), and on the revised plan (W1 to W5), on the calibrated loop (X1 to X13, then Y1 to Y5), on the calibrated loop in budget (Z1 to Z6), and on the loop with its jitter by source (P1, P2, P5 and P8 here; P3, P4, P6 and P7 are
open for later issues); L1 to L6
are findings of this project's own runs. Each row
gives the failing case, its severity, the fix or the reason for none, the test or run that guards the fix, and its
status with the run that made the figure. Figures are from the schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 10 28 7 22 18 15

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1 pump runs during the search; preset can't hold VCTRL
     - Cold start at ss, N = 12: the pump keeps pumping on the off-frequency FB, and an unbuffered VMID through a
       mid-rail gate (15-30 kOhm) lets 20 uA move VCTRL 0.4 V; the first count windows read about 5% fast.
     - high
     - PFD input HOLD keeps both flops in reset through BIAS, SEARCH and TRIM; VMID from an opamp follower below
       1 kOhm; preset gates on VCTRL and on the R1-C1 node; PRESET on from BIAS.
     - preset bench from power-up (``make preset_tb``); the model's cold start (logic bench cold-start cases)
     - Built. Preset bench met at tt, ss and ff on an earlier bias block (VCTRL within 0.2 mV of VMID at 130 ns, unmoved at full trim with HOLD on); on the present block it was rerun at ss 125 C only: VCTRL settles in 40.5 ns against the plan's 40 (project row preset_settle, pending), 0.19 mV off at 130 ns. In the model (logic bench, tt 25 C parameters from a model bench run) every cold start locks with VCTRL 129 to 137 mV inside the window.
   * - R2 search can end beyond the control range
     - tt, N = 14: count > W with a free-running divider ends one band step plus one count fast (214 MHz); the loop
       then needs 178 mV below VMID against 150 mV of window.
     - high
     - TSPC divider with RSTB released on the REF edge that opens each window; count >= W; reach from VMID at
       least 1.5 band steps. The window closes on REF's falling edge after the 32nd period, because the
       divider's latency would otherwise make a band exactly on target count W - 1.
     - oscillator bench ``reach_steps``; TSPC bench; logic bench ``exact_count``; planted fault
       ``search_count``
     - Built. Logic bench ``exact_count``: band 12 taken at all eight start phases (model, tt 25 C parameters); the planted fault ``search_count`` turns it and the three cold starts into misses. Oscillator reach: 1.00 (ss -40 C) and 1.47 (ss 125 C) band steps against the plan's 1.5, 2.05 to 3.84 at the other points (oscillator bench, CI run): open.
   * - R3 trim can't hold the bandwidth
     - ss, N = 12, lock 90 mV from VMID at 0.7x slope and an 11% trim rounding: loop gain 0.62x, about 5 MHz;
       counting Kvco in 32 cycles gives +-90%.
     - high
     - Kvco flattened by a varactor in slices on staggered thresholds; 5-bit trim with a 2.5 uA LSB; no counting
       fallback.
     - oscillator bench ``kvco_spread_pct``; model rows bandwidth_low, bandwidth_high at both temperatures
     - Open. Kvco spread 5.5 to 9.5% at tt and ff, 20.5% at ss 125 C and 31.5% at ss -40 C (oscillator bench, schematic, one run a point); the bandwidth rows: least bandwidth 1.20 to 4.41 MHz and least margin 36.2 to 60.3 deg over the six points (model bench, CI run; ss -40 C from a separate run), from bands that hold a target near the top of the window: open.
   * - R4 lock detection blind to slips, a lost reference and aligned edges
     - Target 1% beyond reach: the loop slips at 2.4 MHz and LOCK asserts; REF stops and LOCK stays high; in lock
       a REF-sampled count reads 31, 32 or 33.
     - high
     - PERR from the PFD; LOCK after 64 clean cycles and a count of exactly W sampled on REF's falling edge; LOL
       on PERR in 4 of 16 or two bad counts; FB-clocked watchdog.
     - logic bench ``slipping_loop``, ``stopped_reference``, ``lock_holds_small_error``
     - Built. Logic bench cases pass in the model (tt 25 C parameters): a loop 2.5% short of its target ends in CAL_FAIL after 579 cycles without LOCK; LOL 75 ns after REF stops; PERR stays 0 at +-20 ps in lock.
   * - R5 relock drives the fabric too fast
     - tt, N = 16: a full search with the output running gives 4.48 GHz (+12%) for 144 ns.
     - high
     - c2c EN gates CLKOUT until LOCK without a runt pulse; on LOL the loop stays closed; a full search only on
       EN, reset or a register command, with OUTEN off; ACQUIRE times out.
     - c2c bench EN toggles; logic bench ``lol_relock_gated``
     - Built. c2c bench: no runt pulse in 20 EN toggles (previous landing); logic bench ``lol_relock_gated``: OUTEN off through the relock, highest output frequency with OUTEN on 0.10% above the target (model).
   * - R6 tailed CML latch has no bias point at 0.665 V
     - ss 125 C, ÷2 at 4 GHz and above: three stacked levels need a data common mode of 0.61 V.
     - high
     - ÷2 latches without a stacked tail.
     - divider bench at each corner and temperature end
     - Built. Divider bench at six points on the previous landing (2 to 26 GHz); the bench feeds VBN_DIV from an ideal source, so the present bias block was not in it.
   * - R7 dividers must follow the oscillator everywhere
     - ff -40 C: the top band near 7 GHz; a dropped pulse makes a fast band read slow.
     - high
     - as R6, over the whole bank; TSPC sized for the top of the ÷2 output.
     - divider and TSPC benches at the top rate
     - Built, as R6; TSPC divider to 11.15 GHz (previous landing). The present oscillator's top band reaches 6.95 GHz at ff -40 C.
   * - R8 oscillator noise below a 0.75 mW ring's floor
     - tt, 3.5 GHz, 4 x 250 uA: about -84 to -86 dBc/Hz at 1 MHz against the plan's -90.
     - medium
     - 0.5 mA a stage, L(1 MHz) <= -87 dBc/Hz, VCO share 2.2 ps.
     - the model's random jitter by source
     - Open. Random jitter by source is not built; the pending list holds random_jitter.
   * - R9 transistor loop may not fit a run
     - ss, about 300 BSIM-CMG devices, 0.8 us at 1 ps steps: about 45 minutes.
     - medium
     - the loop starts near lock from the model's codes; each bench prints its run time; two-run form where a
       corner exceeds 25 minutes.
     - ``run_s`` of every bench
     - Built. Run times of the CI run: oscillator bench 864 to 1153 s a point, model bench 1151 to 1530 s, loop bench 2038 to 2385 s a corner (592 to 619 s of transistor loop), all over the plan's budgets and on the pending list.
   * - R10 failed calibration hangs without a flag
     - a target out of the bank's reach, or a lock that never comes: ACQUIRE waits for ever.
     - medium
     - final check of the found band and its neighbour; ACQUIRE time-out after 512 cycles to CAL_FAIL.
     - logic bench ``target_above_bank``, ``target_below_bank``, ``acquisition_timeout``
     - Built. Logic bench ``target_above_bank``, ``target_below_bank`` (targets 3% beyond every band's window: CAL_FAIL by the acquisition's time-out, output never on) and ``acquisition_timeout`` pass (model).
   * - S1 no allowance for drift after the search
     - a 70 mV supply drift after a search at 0.735 V asks VCTRL to leave the pump's window when the search ended
       one band step fast; LOL starts no new search.
     - high
     - reach sized for one band step plus the full supply drift; temperature drift in the model.
     - oscillator bench ``drift_margin_mv`` (row drift_reach); logic bench ``drift_cold_to_hot`` and
       ``drift_hot_to_cold``
     - Built. drift_reach 22.5 (ss 125 C) to 81.8 mV at the six points (oscillator bench, CI run of commit 0cb2eff, tt -40 C from ``signoff sim`` on commit 5862d8b); the temperature move is L5; logic bench drift cases 124.5 and 133.5 mV inside the window, on each band's bank move from the seven oscillator tables.
   * - S2 PERR blind to a leading FB
     - FB leading REF by 1 ns: UP and DN both reset before the sample at REF + 150 ps.
     - high
     - a copy of DN delayed by about 145 ps is sampled on the REF edge and ORed into PERR.
     - PFD bench ``perr_lead_1ns`` and the rest; logic bench ``perr_fb_leading``, ``perr_fb_lagging``
     - Built. PFD bench at tt, ss, ff (previous landing); logic bench ``perr_fb_leading`` and ``perr_fb_lagging``: PERR in 10 to 11 of 16 cycles and LOL within 21 ns (model).
   * - S3 replica-biased pump can latch with no UP current
     - REF lost in lock: DN discharges VCTRL to 0 V, where Idn is zero, and the replica turns UP off.
     - high
     - a quarter of the UP source biased from the trim DAC.
     - pump start bench (``make cp_start_tb``)
     - Built. Pump start bench at tt, ss, ff (previous landing); the pump's netlist is unchanged since.
   * - V1 loop starts before the pump's bias has settled
     - tt: 47% undershoot and a 15-cycle tail where a linear loop gives 13%; the replica loop was still slewing
       when HOLD was released 30 ns into a start without an operating point.
     - high (loop figures), medium (product)
     - the transistor loop starts from the pump's operating point; the pump settles inside BIAS and TRIM.
     - pump bench rows pump_slope, pump_offset, pump_settle, pump_trim_settle; loop bench; model_agreement
     - Built. Pump bench at six points: slope errors 0.06 to 1.62%, charge at zero skew 0.011 to 0.038 fC, settling from zero 34.8 to 59.1 ns, after a trim step 3.4 to 13.0 ns (trim 15, schematic, CI rehearsal of commit 1c62fdf). The loop bench starts the pump from its operating point. Loop figures: lock_pe_ps 2.09 (tt), 3.84 (ss), 1.68 (ff); settle_cycles 9 at each; count_err 0; agree_pct 2.77, 6.71, 4.53 (loop bench, CI rehearsal of commit 1c62fdf). sign_err 0, 0 and 2: see L1.
   * - V2 oscillator follows the supply at 1.0 to 1.8 GHz/V
     - tt, 3.5 GHz, 10 mV at 20 MHz: about 60 ps peak to peak; the bias took VDD/2 as its reference.
     - high
     - supply-independent reference; tails held by a replica so the swing holds over VDD; the ring's tail, the
       replica and the VBN_VCO diode at l=160n, where the replica follows the ring's tail closely.
     - oscillator bench row pushing (own); model row supply_jitter
     - Built. Pushing -59 to +6 MHz/V at the six points (oscillator bench, schematic, cells of commit fd6c5bb, one run a point): the ring's tail, its replica and the VBN_VCO diode at l=160n took ss -40 C from +244.5 to +6 MHz/V (diagnosis in the oscillator failure notes). Supply jitter 0.02 to 3.50 ps pp at tt -40, tt 125, ff -40 and ff 125 C (model bench on this trim table) and 1.24 and 4.73 ps at ss -40 and ss 125 C (model bench on the previous, three-table trim table), against 15; the CI run's figures are in the README.
   * - V3 MOS varactor dropped on a wrong reading of the kit
     - the first landing read 0.011 fF a fin at any bias; ``.ac`` and a transient ramp read 0.023 to 0.45 fF a
       fin.
     - high
     - MOS-varactor fine tune (gate on the output, channel on VCTRL) in slices; failure note corrected.
     - varactor C-V bench at every corner by two methods; oscillator bench ``kvco_spread_pct``
     - Built. Varactor bench: ``.ac`` and transient agree within 0.2% (nfin 10, tt: 0.226 fF in depletion, 0.680 to 4.588 fF in inversion at l = 20 to 200 nm) and within 0.11% as the ring uses it at the six points. The earlier reading was reproduced by ramping the tied channel with the gate held (one overlap, the device never leaving depletion); the earlier deck was not kept, so this cause is reproduced, not confirmed.
   * - V4 loop at twice its planned gain
     - Kvco 2.2 to 2.9 GHz/V: at 40 uA the bandwidth is about 18 MHz.
     - medium
     - trim table with Icp near 20 uA at typical, scaled as 1/Kvco.
     - model rows bandwidth_low, bandwidth_high, phase_margin
     - Built, rows open. Icp runs 20 to 44 uA (trims 7 to 17) over the 96 pairs, at the second review's loop gain (20 uA x 2.45 GHz/V at N = 14). Least phase margin 51.2 deg at ff -40 C (one pair, ratio 14 band 27), 56.0 to 60.7 deg at the other points measured on this table (model bench); bandwidth as W3: open.
   * - V5 measurement code in Python
     - the specification asks for C++ measurement code with tests.
     - medium
     - one C++ library and tool in ``measure/`` for the model and the benches.
     - ``measure_tests`` and the tool checks through ctest
     - Built. ``measure_tests``: 86 tests and 10 tool checks pass; the 54 earlier cases are among them.
   * - V6 oscillator figures read in the first cycles
     - ss: 0.5% fast when read early, a sixth of a band step.
     - medium
     - one shared oscillator deck that starts the bias and bank nodes settled.
     - oscillator bench; model_agreement
     - Built. Settled oscillator reads agree with a 300 ns run within 0.003% (tt 25 C, band 12); the model bench's staircase reads within 0.02 to 0.03% of the settled points. Agreement: agree_pct 2.77 (tt), 6.71 (ss), 4.53 (ff) (loop bench, CI rehearsal of commit 1c62fdf).
   * - V7 review results in two files
     - neither was the file that the specification names.
     - low
     - this table.
     - none needed
     - this table replaces the earlier two
   * - W1 a 200 ps start does not settle in 50 cycles at 20 uA
     - tt, N = 14: the linear loop undershoots to -30 ps and stays outside 20 ps until cycle 43.
     - high
     - the loop starts about 100 ps from lock from the model's codes and runs for the model's settling plus 20
       cycles.
     - loop bench ``settle_cycles``, ``lock_pe_ps``, ``run_s``
     - Built. The run lasts for the model's settling from the worst of the three starts that the ÷2 allows plus 23 cycles (77 to 85 REF cycles); lock_pe_ps 2.09 (tt), 3.84 (ss), 1.68 (ff); settle_cycles 9 at each; count_err 0; agree_pct 2.77, 6.71, 4.53 (loop bench, CI rehearsal of commit 1c62fdf).
   * - W2 bias budget allowed four times the pushing
     - a tail that moves 0.5% for 10 mV gives about 400 MHz/V.
     - high
     - tail moves at most 0.12% for 10 mV with its drain following VDD.
     - bias bench; oscillator bench row pushing
     - Open in the bias bench at ss -40 C only: the tail moves -0.214% for 10 mV there (was -0.325%), -0.059 to +0.056% at the other points (bias bench, schematic, one run a point, cells of commit fd6c5bb). The bench holds the tail's drain at a fixed drop below VDD; the oscillator's pushing, which the budget stands for, is met at all six points (V2).
   * - W3 trim table filled at typical can't serve other corners' bands
     - for 3.5 GHz the search picks band 12 at tt, 4 at ss 125 C, 22 at ff -40 C; typical's Kvco for band 4 is
       1.6 times the loop's.
     - high
     - each (ratio, band) entry from the Kvco where that band holds that target.
     - model rows bandwidth_low and bandwidth_high at ss and ff
     - Built, rows open. Each (ratio, band) entry holds the loop gain at the geometric centre of the band's least and greatest lock slope over the oscillator tables at the six points and tt 25 C. Model bench: bw_max at most 11.72 MHz at every point (bandwidth_high met); bw_min 5.55 (tt -40 C), 3.77 (ff -40 C) and 4.94 MHz (ff 125 C) below 6, from single pairs that lock near the top of the window where the fine tune's slope falls (attempts record for bandwidth_low, attempt 6): open.
   * - W4 the model would take the pump from DC currents
     - a 10% pulse-against-DC error moves the bandwidth window by 0.6 MHz at each end.
     - medium
     - the model takes each sign's slope and the offset from the transfer bench at each trim used.
     - pump bench; model bench ``icp_up_ua_t*`` beside ``icp_dc_ua_t*``
     - Built. Slopes beside the DC current in every model bench run. The model takes the slopes and the offset from the transfer bench at the lowest and the highest trim that the table names at the corner and interpolates between them (the DAC is linear within 0.11% over trims 6 to 10 at tt); the CI run of the results measured every trim named.
   * - W5 HOLD released on REF's rising edge
     - a release just after a rising edge loses it: 3.9 ns DN pulses, 78 fC a cycle.
     - high
     - HOLD and PRESET released by a flop on REF's falling edge.
     - logic bench cold-start cases in the model with the PFD's reset timing
     - Built. Logic bench cold starts: HOLD released on REF's falling edge in every case (model).
   * - L1 wrong-sign cycles at the loop's static phase offset (found on this version's loop)
     - ff -40 C, N = 14: two of the last ten cycles at +1.00 and +1.04 ps carry negative charge; the pump's
       charge at zero skew, -0.045 to -0.056 fC at trims 7 and 11, puts the loop's zero-charge point near
       +1.4 ps, above the row's 1 ps resolution. The PFD's outputs steered each pump side break before make and
       the two sides' windows ran through different gate types.
     - medium (a measured row; the loop locks within 1.7 ps)
     - PFD outputs from cross-coupled NOR and NAND pairs that make before they break, fed by inverter chains so
       that both sides open and close through the same kinds of stage (attempt record for lock_sign).
     - loop bench ``sign_err`` (lock_sign); pump bench ``offset_fc`` at trim 15 and the model bench's
       ``q_offset_fc_t*`` at the table's trims; PFD bench ``window_diff_ps``
     - Met. Diagnosis deck: the pulse window -0.60 to -0.17 ps at nine (corner, trim) cases, against -1.73 to
       -0.09 ps. Loop bench in the CI run of commit f2b7635: sign_err 0, 0 and 1 (tt, ss, ff), the ff loop
       creeping to +1.12 ps; on the pending list with four attempts recorded. PFD bench window_diff_ps -0.09,
       0.11, -0.2 ps (tt, ss 125, ff -40; one run a corner). Judged from the loop's resting point (X10, Y3) the
       row reads 0 at tt, ss and ff (CI rehearsal of commit 23f51ab and a run of the final version at ff) and is
       met.
   * - X1 graded figures whose tests can't fail
     - slips planted in a scratch copy passed all 102 measurement tests: sign_errors counting agreeing cycles,
       count_error from the last cycle, measure loop pairing a charge with the next cycle's error or taking
       lock_pe over the first 20 edges, a negative power, the drift margin from the 0.735 V search alone, spread
       and reach from the last band.
     - high
     - a known-answer waveform for ``measure loop`` with every figure asserted; unequal values in both orders
       wherever a worst is picked; sign cases whose answer changes with the convention; a power that is not
       positive fails.
     - ctest (measurement and model tests); each slip planted once in a scratch copy
     - Built. Known-answer waveform ``tests/cases/loop_known.txt`` (made by ``loop_known.py``) with every figure of ``measure loop`` asserted; worst-first and worst-last cases for the drift margin, spread, ratio, reach, overlap, the pump's slope error, the dead zone and the model's figures; a power that is not positive fails. Slips planted once in scratch copies (not CI gates), each failing a test: sign_errors counting agreeing cycles, judging from zero, a charge paired with the next error, lock_pe over the first edges, count_error from the last cycle, power negated or doubled, the drift margin from one supply end, spread and reach from the first or last band, the model's figures from the first or last item.
   * - X2 graded figures made in Python and ngspice control code
     - the pump bench took slope_err_pct, offset_fc and the worse trim settling in Python, its settling in
       control code that read 0 ns for a step that never left its band, and typed 13 pF and 0.65 pF.
     - high
     - the pump's slopes, offset, dead zone, reset pulse and settling from the saved waves in the measurement
       library, a step that never leaves its band a failure; the filter's capacitors read from the netlist;
       pushing and the band search in the library.
     - ctest (pump and tuning tests); pump and oscillator benches
     - Built for the pump: ``measure pump-transfer`` and ``pump-settle`` make every pump figure from the saved waves, a settling step that never leaves its band fails, and the filter's capacitors are read from ``.subckt lpf`` (an unknown element fails). The band search's paths come from ``measure search-paths`` (ctest ``SearchPaths.*``, ``ByBand.*``, ``measure_cli_good_search_paths``, ``measure_cli_bad_search_paths``; the window-edge, step-sign and neighbour slips each planted once in a scratch copy and caught). Pushing is fitted in the library: the benches hand the settled points to ``measure`` (oscillator bench) and to the model's ``push`` rows, which ``measure::pushing_by_band`` fits (ctest ``PushingFit.*``, ``WorstPushing.*``); no bench script fits a slope.
   * - X3 CI steps whose failure does not fail
     - ``vvp | tee`` under make's shell passed a simulator that exited 3; ctest passed with no test; a part
       without its CMakeLists was skipped; a failed ``apt-get update`` did not stop ``.ci/run``;
       ``rtl-synth`` printed a fixed latch count; the Icarus search checks ran in no bench.
     - medium
     - recipes under bash with pipefail; ``ctest --no-tests=error``; every part required; each install step
       checked; latches counted from Yosys' statistics; the search checks counted in the logic bench's failures.
     - ``.ci/run``, ``make unit``, ``make rtl-synth``, logic bench; each made to fail in a scratch copy
     - Built. Each change was made to fail once in a scratch copy: a reset simulator exiting 3, a failed ``apt-get update`` or install, a missing part, a build with no test, a latch, a silent search simulator.
   * - X4 a register write moves a locked loop with the output on
     - locked at N = 14, band 12: a manual-band write jumps the band to 16 with OUTEN on; a ratio write changes
       the divider with OUTEN on.
     - high
     - ratio, both enables and both manual values copied into working registers on entry to BIAS, readable as
       applied.
     - logic bench cases writing each while locked, OUTEN never on above the target +1%
     - Open: not built yet (next logic change); on the pending list as logic_registers.
   * - X5 lock-detection and reset checks that don't pin their rules
     - LOCK ignoring the count, no LOL on two bad windows, PERR limit 8 of 16, 16 clean cycles and a
       manual-band register without reset all passed the logic bench and the reset test.
     - medium
     - cases with PERR quiet and an FB pulse gained or lost; PERR at 3 and 4 of 16; 63 and 64 clean cycles;
       LOL within 19 FB periods and two REF periods; the search's CAL_FAIL path; registers read after reset; the
       reset test run to LOCKED and CAL_FAIL; random initial flop values over fixed seeds.
     - logic bench and reset test; each slip planted in a scratch copy
     - Open except the Icarus search checks, which now count in the logic bench's failures (a PERR limit of 5 of
       16 planted in a scratch copy gave failures = 1); on the pending list as logic_rules.
   * - X6 Kvco taken from a table that zig-zags
     - band 21 at tt 25 C: 50 mV segment slopes 1.11, 1.18, 0.98, 0.96, 0.92, 1.10, 0.84, 1.20 GHz/V; the
       model's 10 mV difference gave 0.84 GHz/V where a cubic gives 1.01.
     - high
     - each band's rows from one monotonic staircase of equal settled steps; Kvco from a local least-squares
       fit; the bench's alternation figure.
     - oscillator bench ``alternation_pct`` (own row); staircase against settled points at tt 25 C
     - Built in part. The coupled varactor gates' resistors are 20 kOhm (time constant 0.8 ns) and the ring's loads 670 Ohm against their conductance (attempt 2 of the oscillator tables); each band's rows come from one staircase of equal steps, Kvco from a local least-squares parabola over five rows (``measure/tuning``, used by the model), own row vco_alternation: 0.79 to 2.63% at seven points (oscillator bench, schematic, one run a point outside CI, cells of commit ff07772). The staircase against separate points in band 11 at tt 25 C read from 12 ns: -0.0051 to -0.0004% (points read from 1.5 ns lie 0.018 to 0.030% lower: they have not settled; oscillator bench ``--against-points 11``, schematic, one run, tree of commit 9bcb810; attempt record for the oscillator tables). The oscillator bench took 303 to 451 s a point in the CI run of commit a183ad2 and 384 to 504 s in that of commit 88eaf33, against the plan's 500 s (pending vco_run_time).
   * - X7 supply jitter from pushing in one band
     - kvdd measured in the N = 14 band and applied to every band; bank switches' resistance follows VDD.
     - medium
     - pushing in every band the supply-jitter figure uses, at its lock voltage; a missing band fails the model.
     - model bench ``sij_pp_ps``; model tests
     - Built in part: the model bench measures pushing in every band the search may lock in for ratios 12, 14 and 16 (fit within +-10 mV, ``measure/tuning``) and the model takes each band's own slope; a band without one fails the model. Then: one locked transistor run with 10 mV at 20 MHz on VDD (``make ripple``, tt 25 C, schematic) reads 4.66 ps at the ring and 6.67 ps at CLKOUT against the model's 1.44 ps; the ring answers VDD's rate of change (about 80 MHz/V in quadrature) and the dividers' and converter's delays follow VDD, none of which the model carried then (loop notes, supply ripple on transistors). Since finding Z1's supply answers the model lies within 3% of the transistors at CLKOUT at four corners (Z4).
   * - X8 the agreement row passes a wrong loop gain
     - the model against itself with the pump scaled by 0.7 and 1.4 reads 17.3% and 17.0%.
     - medium
     - the loop bench fits the transistor step's loop gain against the model's and prints the ratio.
     - loop bench ``gain_ratio`` (own row, 0.9 to 1.1)
     - Built. ``pllmodel gain`` fits the model's step at scaled pump slopes to the transistors' phase errors: 1.065 (tt 25 C) and 1.081 (ss 125 C) in the CI rehearsal of commit 23f51ab, 1.069 at ff -40 C in a run of the final version (schematic); own row loop_gain_ratio.
   * - X9 the filter reader accepts a filter it does not model
     - a third capacitor, 0.65 pF from VCTRL to VSS, read as the usual filter.
     - medium
     - any element beyond R1, C1, C2, the preset gates and the wire loads fails the reader.
     - model tests ``Netlist.ElementsTheModelLeavesOutFail`` and the VSS-return case
     - Built. Eleven garbled filters fail the reader; the filter returned to VSS is still read as such and the
       model's supply jitter reads 75.0 ps on it against 1.79 ps (model, tt 25 C parameters of the logic bench).
   * - X10 lock_sign judges cycles inside the static offset
     - ff -40 C: the loop rests near +1.2 ps; cycles between 0 and that point pump toward it and count wrong.
     - medium
     - judged against the loop's resting point (Y3).
     - loop bench ``sign_err``, ``judged_pos``, ``judged_neg``, ``static_offset_ps``
     - Built with Y3.
   * - X11 CI takes 90 minutes and twice its cores
     - about 90 minutes on 8 cores and 6 CPU-hours; the loop run sized for three ÷2 starts.
     - high
     - the budget of the plan's section on budgets; dividers started in a known state; a reduced model stage in
       the loop bench; staircases; one pump transient a trim.
     - ``run_s`` of every bench in the CI run
     - Built in part: the ÷2 and the TSPC start in one known state (first error 87.4 to 89.3 ps, against -186, 100 or 386 ps), the loop bench runs its own model stage for the N = 14 start and one pre-run at a 3 ps step, 2 ps where that stops (attempt record for the loop's run time), the pump bench runs one transient a trim. The converters' complementary outputs carry 1 fF at the top level, so ff -40 C runs at 3 ps too. The oscillator and model benches start every run from one solved operating point and size their read windows and stop times from known frequencies (three attempts each). CI of commit 6c05f3d: 49.5 minutes, 3.8 CPU-hours of benches; loop bench 1144 to 1245 s, pump 54 to 59 s, inside the plan; oscillator 415 to 507 s and model 443 to 666 s a point, over it. CI of commit a183ad2, the decks in parts and four bench points at once: 83.4 minutes, oscillator 303 to 451 s a point, model 622 to 1064 s, loop 1841 to 1918 s; CI of commit 88eaf33: 92.0 minutes, oscillator 384 to 504 s, model 629 to 1194 s, loop 1951 to 2021 s (pending vco_run_time, model_run_time, ci_time).
   * - X12 the transistor loop rings more than the model at ss
     - ss 125 C: undershoot -16.2 ps against the model's -11.9 ps; 76 to 132 fF of varactor capacitance on VCTRL
       left out of the model.
     - medium
     - VCTRL's device capacitance from an .ac run at the lock voltage, added to C2.
     - loop bench ``gain_ratio``; model margin rows
     - Built. ``benches/vctrl_cap.sp`` at 10 MHz: 73, 97.6 and 141 fF at 0.35 V (ss, tt, ff), added to C2 at the current VCTRL in the model; it takes about 2 deg of the least margin. The review's charge-step runs read 76, 91 and 132 fF (a second method, run outside the project).
   * - X13 two benches read the same pushing 17 times apart
     - ss 125 C: 4.5 MHz/V at +-10 mV against 76.7 MHz/V at +-50 mV; the frequency peaks near the nominal
       supply.
     - medium
     - one library function: the slope of a fit within +-10 mV, with the curvature and the drift printed.
     - oscillator bench ``pushing_mhz_v`` (vco_pushing) and model bench ``sij_pp_ps`` from the same fit
     - Built: ``measure/tuning`` fits pushing over settled points within +-10 mV (VDD and VCTRL together) with the curvature and the drift over 0.665 to 0.735 V beside it, in every band the search may lock in for 3.0, 3.5 and 4.0 GHz; the oscillator bench's vco_pushing is the worst of them (57.4 MHz/V at tt 125 C, band 5, one run outside CI) and the model bench takes each band's own fit (a band without one fails the model).
   * - Y1 the CI budget had no route
     - the model bench's fixed parts alone cost 306 to 340 s a point against 300 s.
     - high
     - a budget costed from the run's unit costs, about 40 minutes on 8 cores and 4.2 CPU-hours; the two-core
       risk stated.
     - ``run_s`` of every bench in the CI run
     - Built in part, as X11.
   * - Y2 a run sized to enter 20 ps ends inside the undershoot
     - from 100 ps the model enters 20 ps in 9 to 10 cycles; the undershoot of -14 to -17 ps falls in the
       measured window.
     - high
     - the run lasts the model's settling to within 5 ps plus the 20 measured cycles.
     - loop bench ``lock_pe_ps`` at every corner
     - Built. ``pllmodel step --lock-limit 5e-12`` sizes the run: 81 REF cycles at tt 25 C and 82 at ss 125 C (CI rehearsal of commit 23f51ab), 74 at ff -40 C; lock_pe 2.49, 4.64 and 2.46 ps.
   * - Y3 lock_sign from the pump bench's zero point misjudges the tail
     - the loop's resting point lies 1.6 to 2.0 ps from the pump bench's zero-charge skew; about 30 cycles at ff
       would count wrong.
     - high
     - judge cycles more than 3 ps from the resting point (mean error of the last ten cycles), VCTRL's device
       capacitance in the charge; fewer than five judged cycles of either sign fail the bench.
     - loop bench ``sign_err`` (lock_sign) and ``static_offset_ps`` (own row)
     - Built. Static offset -0.54 ps (tt 25 C) and -2.52 ps (ss 125 C) in the CI rehearsal of commit 23f51ab, +0.42 ps at ff -40 C in a run of the final version; judged cycles above and below the resting point 13/43, 12/45, 11/41; sign_err 0 at all three (schematic). With VCTRL and the C1 node mirrored on a tt waveform every one of the 59 judged cycles counts.
   * - Y4 no row sees a dead zone below 13 ps
     - a dead zone D reads as a slope loss of D/233 ps; the reset pulse at ff -40 C is 41.6 ps and had no row.
     - medium
     - skews of +-2, +-5, +-10 and +-20 ps in the transfer; the charge at +-5 ps within 20% of the slope's;
       the reset pulse printed.
     - pump bench ``deadzone_err_pct`` (own row), ``reset_ps``
     - Built. Pump bench (trim 15, schematic): deadzone_pct 3.5 to 4.7% at tt 25, tt -40, tt 125, ff -40 and ss 125 C; reset pulse 41.3 ps at ff -40 C (plan 50 to 80 ps) opens no dead zone that the bench sees.
   * - Y5 the register fix named three of five settings
     - shadowing only the values or only the enables still jumps the band with OUTEN on.
     - medium
     - ratio, both enables and both values copied at BIAS entry.
     - logic bench, both writes
     - Open with X4.
   * - Z1 the supply-jitter row met on a model without most of the ripple's path
     - ss 125 C, 10 mV at 20 MHz on VDD: the model read 0.8 ps from settled pushing alone, the locked transistor
       loop 14.5 ps at CLKOUT; the tails moved 0.50% for 10 mV at 20 MHz (0.088% settled), the replica's
       correction fading from about 3 MHz.
     - high
     - the model bench measures the ring's frequency answer and the dividers' and converter's delay answers at
       20 MHz, in phase and quadrature, in every band the figure uses (one open-loop supply deck a band); the model
       moves the ring, FB and CLKOUT by them. The bias block: VBN_VCO diode cascoded on the replica's tap, core loop
       carried to 20 MHz (Ccomp 0.02 pF), the replica at 1/12.5 reading its reference drop through a 20 kHz filter
       that follows VDD (supply-jitter attempt record, attempts 5 to 13).
     - model bench ``sij_pp_ps`` with ``sij_ring_pp_ps``, ``sij_div_pp_ps``, ``sij_out_pp_ps`` and
       ``kp20_*_mhz_v``; model tests ``SupplyJitterOfTheRingAloneFollowsTheLinearLoop``,
       ``ConverterDelayAlonePassesWholeToClkout``, ``DividersDelayReachesClkoutThroughTheLoop``; library
       ``HarmonicFit.*``, ``InstantaneousFrequency.*``, ``PairedDelays.*``; ``benches/tail_ripple.sp`` at four
       points; the filter_return fault
     - Built in part. The model side: sij_pp_ps 14.98 ps (ss 125 C) and 6.59 ps (tt 25 C) on the design's bias block (model bench, schematic), within 1.1% and 2.2% of the locked transistor loop's fitted figure; the planted filter fault reads 94.85 ps at tt 25 C. The design side did not land: blocks that held the tails to 0.084% and 0.029% at 20 MHz were built; the second stopped benches at -40 C in CI and the block of commit 92328c6 stands (0.50% at ss 125 C; pending supply_20mhz).
   * - Z2 lock_sign and the static offset read on the loop's slow tail
     - ss 125 C: the last twenty cycles still ramp 0.1 to 0.2 ps a cycle; the mean of the last ten lies 3.45 ps
       below the zero of the charge line and one cycle counts wrong.
     - medium
     - the zero-charge point, the zero of a least-squares line of net charge against error over the compared
       cycles within 15 ps of it; lock_sign judges from it and static_offset reports it; the line's slope must have
       the pump's sign and lie within 20% of the pump's slope at the loop's trim (``pllmodel pump``).
     - loop bench ``sign_err``, ``static_offset_ps``, ``zero_slope_ratio``; library ``ZeroCharge.*``,
       ``ZeroSlope.*``, ``LoopKnown.*`` (a known loop with a slow tail, a swapped pump)
     - Built. sign_err 0 at tt 25, ss 125 and ff -40 C (loop bench outside CI, commits f65fd0e and 193cb87; and in the CI run of commit 01f2a6e); zero-charge point +2.17, +1.45 and +2.27 ps, slope ratio 1.059, 1.020 and 0.981.
   * - Z3 a raw peak to peak of the ripple run reads the loop's settling
     - 0.1 to 0.2 ps a cycle of drift adds 2.5 to 5 ps to a 100 ns window's raw peak to peak, 36 to 71% of the
       7.0 ps read at tt 25 C.
     - high
     - the model's figure is the difference of two runs from one lock, with and without the ripple, over whole
       100 ns windows; on transistors the peak to peak of a least-squares fit of 20 MHz and two harmonics with an
       offset and a slope, printed with the fit's residual.
     - model test ``TheDifferenceOfTwoRunsCancelsTheSettling``; library ``PeriodicSpread.*``,
       ``WholeWindows.*``, ``Agreement.*``; ``make ripple AMPLITUDE=0``
     - Built. Zero check at tt 25 C: 0.017 ps at the ring and at CLKOUT (raw peak to peak 1.25 ps), commit 0463a64; at ss 125 and ff -40 C 0.013 and 0.105 ps at most (commit 10bc4d6); at ss -40 C 0.37 ps in the window before the ripple's place with the model's 15-cycle stretch, 0.016 ps with at least 30 cycles.
   * - Z4 the ring's 20 MHz target missed at typical, and the bias row can't hold it
     - tt 25 C: the ring answered 83.7 MHz/V at 20 MHz against the plan's 70; ss -40 C unknown.
     - medium
     - the bias row at 20 MHz is 0.08% (attempt 13 of the supply-jitter record); the model bench prints
       \|Kp(20 MHz)\| in each band; ``make ripple`` at four corners.
     - model bench ``kp20_*_mhz_v``; ``benches/tail_ripple.sp``; ``make ripple-corners``
     - Built in part. Transistor loop fitted at CLKOUT: 6.43 (tt 25), 14.38 (ss 125), 7.70 (ss -40), 2.88 ps (ff -40 C); the model with the supply answers 6.57, 14.54, 7.85 and 2.96 ps, within 3% at each; |Kp(20 MHz)| 29 to 233 MHz/V over the six points in the CI run of commit 10bc4d6, over 70 at tt 125, ss -40 and ss 125 C (pending supply_20mhz).
   * - Z5 the pump's offset budget allows twice the static-offset row
     - 0.2 fC at zero skew puts the zero-charge point at 10 ps at 20 uA against the 5 ps row.
     - medium
     - the pump's charge at zero skew at most Icp x 2.5 ps; the pump bench prints its zero-charge skew at each
       trim it runs; the zero-charge line fitted within 15 ps of its zero.
     - pump bench ``offset_ps`` (own row pump_offset_icp, 2.5 ps) and ``zero_skew_ps``; model bench
       ``offset_ps_tN``, ``zero_skew_ps_tN``; library ``PumpTransfer.ZeroChargeSkewOnTheOffsetsOtherSide``,
       ``PumpTransfer.OffsetAsAnEquivalentSkew``
     - Built. offset_ps 0.69, 0.41 and 0.69 ps at trim 15 (tt 25, ss 125, ff -40 C); the loop's zero lies 1.0 to 1.5 ps above the pump bench's zero-charge skew, explained by FB's edge rate in the loop notes (pending pump_zero_edge).
   * - Z6 the CI budget table no longer holds the measured costs
     - clean-clone CI took 52.9 minutes, the oscillator and model benches over their plans, the loop's corners
       started after the oscillator's points.
     - medium
     - the loop bench listed first in the configuration, so its three corners start first; the model bench's new
       runs timed in each run (``supply_stage_s``, ``supply_cpu_s``, ``isf_run_s``, ``noise_run_s``); the three
       supply decks run side by side.
     - ``run_s`` of every bench and each phase's time in the CI run
     - Built in part. signoff starts runs in the order of the specification's rows, so the loop bench can't be started first by the configuration; the three supply decks run side by side. CI run of commit 10bc4d6: 80.6 minutes, model bench 1081 to 1619 s a point against 800, loop bench 1597 to 1802 s against 1350; signoff shares the cores equally among the planted faults, so the filter fault's model runs slow with each fault added (pending ci_time, model_run_time). CI run of commit 185dda8 with three faults: 76.8 minutes (spec 3254 s on a partly shared machine, faults 1283 s); the filter fault is caught at the typical point alone (own row supply_jitter_typical, 94.8 ps under it), since at two cores its six model runs would take about 70 minutes. CI run of commit 8d40f89, the machine unshared: 70.1 minutes (spec 2948 s, faults 1196 s). CI runs of commits a183ad2 and 88eaf33, four bench points at once: 83.4 and 92.0 minutes (spec 4136 and 4451 s, faults 781 and 978 s); the loop corners, last in signoff's order, end the spec phase (pending ci_time).
   * - L2 random jitter twice the specification's (found on this version's noise estimate)
     - every point: the model's estimate from the ISF and .noise read 6.9 to 10.2 ps against 5 ps; VBN_VCO, the
       tails' common gate, carried 38 to 64 nV/sqrt(Hz) from the bias block's V/R core, reference sink and replica,
       and the ring moves 7.8 GHz/V with it (two methods agree).
     - high
     - the replica amplifier reads its reference drop through a 20 kHz filter that follows VDD, the sink and the
       replica at higher current (random-jitter attempt record, attempts 1 to 3).
     - model bench ``rj_ps`` and its shares, ``l1mhz_dbc_hz``; ``benches/vbn_noise.sp``; model tests
       ``RingNoise.*``, ``NoisePaths.*``, ``NoiseRecordsRead.*``; library ``KickAnswers.*``, ``Isf.*``
     - Open. A filtered replica reference read 3.33 and 4.09 ps (tt 25, ss 125 C) but stopped benches at -40 C in CI and was taken back; three attempts recorded; random_jitter pending at 6.86 to 10.18 ps.
   * - L3 the pump's current follows its devices' mismatch (found on the first seeded runs)
     - ten seeds of the architecture's threshold sigma on the detector and the pump, tt 25 C, trim 11: Icp 8.6 to
       86 uA against 32 uA, Iup and Idn up to 80% apart, up to 4.1 fC a cycle at zero skew (DC currents of the same
       seeds agree); the model's static phase error reaches -148 ps against the plan's 10 ps.
     - high
     - the reference and DAC mirrors and the replica's copies (1 to 4 fins at 40 nm near gm/ID 14) at about thirty
       times the area and gm/ID 10-13 (attempt record for pump_matching, attempt 1, not yet on the main line).
     - model bench ``spur_mm_dbc``, ``spe_mm_ps`` and each seed's line; ``benches/pump.py --seeds``; model tests
       ``Spur.SeedOffsetGivesTheSawtoothsSideband``, ``ModelFigures.MismatchSpurIsTheWorstSeedInEitherOrder``;
       library ``PhaseSpur.*``
     - Open (pending pump_matching). The spur with the worst seed, -62.0 dBc (model, one-off run on the tt 125 C parameters of the CI run of commit 10bc4d6 with the tt 25 C seeds), meets the specification's -35 dBc.
   * - L4 an exchange of two bank bits passes every oscillator row (the planted bank fault)
     - bits 3 and 4 (8 Cu and 16 Cu) exchanged: band_overlap orders the bands by frequency and reads 78.65% at
       tt -40 C (once, outside CI, with the every-band run's read windows widened in that copy: as it stands the
       oscillator bench stops on a failed measure in bands 12 and 13); the search picks band 21 for 3.5 GHz, not 13.
     - medium
     - a bank bench: band 0 and each single-bit band at VMID, each bit's period step against its binary share
       (``measure bank-steps``), row ``bank_binary`` at most 20%.
     - bench ``bank`` at six points; planted fault ``bank_swap``; library ``BankSteps.*``; command-line checks
       ``good_bank``, ``bad_bank``
     - Built. 6.74 to 7.63% at six points (schematic, ``signoff sim`` on the tree of commit ddd8491); 148.67% under the fault at ss 125 C. The oscillator bench's stop under the fault is not mended (failure notes).
   * - L5 a temperature move after the search loses lock
     - tt -40 C search, N = 12, band 21; at 125 C reach -73 mV.
     - high
     - slvt 384-fin pair, matched replica, swing +10%.
     - rows ``temp_move_*``
     - Built: reach >= 28.5 mV (model, CI).
   * - L6 bands miss 3.0 GHz at crossings
     - ss, 0.665 V, -40 and 125 C, low passives: an N = 12 cold start does not lock inside the window.
     - medium
     - none: no row binds at crossed passives; listed.
     - pending ``crossings``
     - Open.
   * - P1 the bias block's noise sets the ring's phase noise, and random jitter misses twice over
     - tt 125 C, N = 14: 10.18 ps against 5 (6.86 to 10.18 ps at six points, CI run of commit 10bc4d6, model); the
       ring's L(1 MHz) -71.7 dBc/Hz, of it the bias term -72.1, from 40.8 nV/sqrt(Hz) on VBN_VCO (tt 25 C); the filtered
       block of the third attempt stopped three benches at -40 C (the analog bypass timer and the 16 MOhm node).
     - high
     - the replica amplifier reads its reference through Rf 16 MOhm and Cf 0.5 pF (20 kHz), bypassed while the
       logic's FAST is high (the BIAS state, from a flop on REF; cold start, EN toggled, relock); the replica at
       1/6.25 with Cv 0.15 pF on VBN_VCO (the replica loop oscillated without the ring's tails), EN-gated holds; every
       deck starts the block from its solved operating point (attempt record for random_jitter, attempt 4; failure
       notes).
     - model bench ``rj_ps`` and its shares, ``l1mhz_dbc_hz`` at six points and tt 25 C; bias bench rows
       ``bias_noise``, ``bias_up``, ``bias_tail_settled``, ``bias_tail_20mhz`` (``measure bias-noise``,
       ``bias-start``, ``bias-supply``; library ``BiasNoise.*``, ``BiasStart.*``, ``BiasSupply.*``); logic bench FAST
       cases and ``LogicPort.FastRisesWithBiasAndFallsAfterIt``
     - Built. random_jitter 2.72 to 3.75 ps at six points and 3.11 ps at tt 25 C, under the stretch 4 ps (CI run of commit 0e7e810, model, an estimate from .noise and the ISF); L(1 MHz) -81.0 to -84.1 dBc/Hz, bias term -86.8 to -92.2; VBN_VCO 4.95 to 10.82 nV/sqrt(Hz), up 32 to 57 ns, settled 0.022 to 0.069%, 20 MHz 0.015 to 0.044% (bias bench, schematic, same run); every bench of that run converged at every point, -40 C included. The ring's share is over the plan's 3.6 ps at 125 C (pending ring_share).
   * - P2 the noise model's two-point fit misreads a filtered source
     - with the filtered reference the bias block's density at 1 MHz is 0.41 (tt) and 0.50 (ss 125 C) of what a
       white-plus-flicker fit through 100 kHz and 100 MHz puts there.
     - medium
     - ``measure ring-noise`` and ``on-noise`` take each source's density at 10 kHz, 100 kHz, 1, 10 and 100 MHz; the
       model joins them log-log and integrates output phase noise over exactly 100 kHz to 125 MHz.
     - library ``DecadeDensity.EachDecadeReadAndBadTablesFail``; model tests
       ``DecadeJoin.PowerLawsBetweenDecadesAndItsEnds``, ``DecadeJoin.FilteredSourceIntegratesToItsClosedForm``
       (within 2%), ``RingNoise.WhiteFlickerTableReadsAsTheTwoPointForm``,
       ``JitterBand.KnownOutputPhaseNoiseOver100kHzTo125MHz``, ``NoiseRecordsRead.MissingPartialAndGarbledFail``
     - Built. The integration's lower edge moved to 1 MHz in a scratch copy of commit ee30cef fails
       ``JitterBand.KnownOutputPhaseNoiseOver100kHzTo125MHz`` and ``RingNoise.WhiteFlickerTableReadsAsTheTwoPointForm``; at tt 25 C the join puts the bias term at -88.98 dBc/Hz
       where the two-point form had read -84.2 (noise notes; model bench, schematic, commit 05b7704).
   * - P5 the supply row stands 0.1% inside its limit, and the ring's answer at 20 MHz is three times the plan's
     - ss 125 C, N = 12: 14.98 ps against 15, the ring 232.8 MHz/V against the plan's 70; 16.18 ps with every wire
       load doubled; in the open-loop supply deck the answer lags VDD by a quarter period.
     - high
     - the answer broken down by path (``supply_deck(hold=...)``, ``make supply-paths``; oscillator notes, supply
       answer by path): the off bank switch nodes, floating and leaking back in some 8 ns, were the path that adds
       (-123 - j135 MHz/V of -199 - j138 at ss 125 C, band 0); each is tied to its output through 4 MOhm/2^k
       (``vco_cell_bank``); the supply decks and ``make ripple`` drive the band, trim and mode bits from VDD.
     - model bench ``sij_pp_ps`` and ``kp20_*_mhz_v`` at six points, at 0.15 fF (CI) and 0.30 fF (``make wire2``);
       ``make ripple CORNER=ss TEMP=125``; ``make supply-paths``
     - Built. supply_jitter 1.82 to 6.20 ps at six points, the ring 8.1 to 69.1 MHz/V (CI run of commit 0e7e810, model on transistor answers); with every wire load doubled 2.08 to 6.61 ps, the ring at most 65.2 MHz/V (``make wire2``'s model bench, commit 2a2f40e, same cells); ``make ripple CORNER=ss TEMP=125`` 6.06 ps at CLKOUT on transistors against the model's 5.94 ps (0.98, within 20%). The breakdown (cells of commit fc41de6, ss 125 C, band 0) put -123.1 - j135.4 MHz/V of -198.8 - j137.7 on the switch nodes; tied, 72.9 MHz/V remained there (oscillator notes).
   * - P8 the model bench at -40 C runs within a quarter of its time-out, most of the margin spent on retries
     - the clean-clone CI run of main 62d6739 on a shared machine: the model bench at ss -40 and ff -40 C past its
       40 minutes (1891 s idle at ss -40 C), VCTRL's capacitance sweep, the start and every supply deck retried.
     - high
     - every deck from a solved operating point: leakage-only nodes at mid-rail, the supply decks from one solved
       deck, VCTRL's capacitance one voltage a run from the one before, the noise deck hinted by the bias block's
       solved levels and at 1 TOhm from its first try, the staircases' bank bits through 2 kOhm; block decks, pump,
       noise and seeds side by side with the long stages (attempt record for the model's run time, attempts 7 to 9).
     - each point's stage times, ``deck_retries`` and RETRY lines in the bench's log; ``run_s``; the CI run
     - Built. The CI run of commit a183ad2 retried no deck at any point (``deck_retries`` 0) and the model bench took 622 to 1064 s a point, inside the 1200 s, with the supply decks' detector cut to FB's input stages, the settled points in parts and four bench points at once (attempt 10; attempt record for CI's time); the CI run of commit 88eaf33 took 629 to 1194 s, 6 s inside it; the plan's 800 s is still missed (pending model_run_time). Before, the CI run of commit 0e7e810 took 821 to 1415 s.
