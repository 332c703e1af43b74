# Model and loop benches

`benches/loop.py` serves two command benches of `signoff/pll.toml`. Bench `model` measures every block at the
corner and temperature, writes the loop model's parameter file and prints the model's figures. Bench `loop`
measures only what the model's cold start for N = 14 needs, then runs the corner's whole transistor deck
(`benches/loop_tran.sp`, every analog block as transistors) from the model's lock with a phase error, and compares
the model's step with it. Under signoff the blocks come
from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; outside it the script builds both from the corner list and
`spice/`. Figures go to stdout as `name = number`, progress to stderr. A missing tool, a failed run, an unparsed
line or a missing figure stops the bench with a non-zero exit.

| command | what it runs |
|---|---|
| `make` | model stage at tt 25 C: block measurements, parameter file, the model's cold start and figures |
| `make model CORNER=ss TEMP=-40` | model stage at one point |
| `make loop` | loop stage at tt 25 C |
| `make ripple` | the transistor loop locked with 10 mV at 20 MHz on VDD beside the model's figure (tt 25 C; not in CI) |
| `make ripple AMPLITUDE=0`, `make ripple-corners` | the same run without ripple (the zero check); the four corners side by side with one table (supply ripple on transistors) |

## Model stage

| step | deck or tool | gives |
|---|---|---|
| oscillator, bank | `bank_levels` of `benches/oscillator.py` (one 80 ns run of band 0) | the settled level of the off bank switches' floating nodes, the start of every oscillator run and of the loop |
| oscillator, every band at VMID | one transient a band, started as the oscillator module starts its points | `osc` rows at VDD/2 |
| oscillator grid | the grid 0.15 V, 0.20 V ... VDD - 0.20 V, VDD - 0.15 V in about 50 mV steps: all of it in the three search bands; in every other band that may hold 3.0, 3.5 or 4.0 GHz inside 0.20 V ... VDD - 0.20 V only its rows from VMID to the lock voltage and the five rows nearest to it that the model's local fit takes, one staircase a band | `osc` rows |
| pushing | two settled points of `benches/oscillator.py` in the 3.5 GHz search band, VDD and VCTRL both moved by 50 mV | `kvdd_hz_per_v` |
| VCTRL's device capacitance | `benches/vctrl_cap.sp`: bias, PFD with HOLD on, pump (trim 15), filter with the preset gates off and the ring in the N = 14 search band at their operating point (balanced ring, not running), an ac source on VCTRL at 10 MHz, VCTRL from 0.10 V to VDD - 0.15 V in 50 mV steps, one run a control voltage, each started from a solved operating point (below); `measure vctrl-cap` takes the filter's own R1-C1 branch and C2 off the source's admittance | `vctrl_cap` rows |
| detector | `benches/pfd_timing.sp`: PFD driving the pump's switches, REF and FB together through 1 kOhm with 20 ps edges | `pfd_reset_s` (UP and DN both high), `perr_delay_s` (REF pin to the clock of the error sample) |
| dividers | `benches/div_delay.sp`: ring at VMID in the 3.5 GHz band, ÷2, converter, TSPC ÷7 and the PFD as FB's load | `div_delay_s`, from the last rising zero crossing of the ring before FB's first edge after RSTB rises |
| trims | `pllmodel needs` on the file without pump rows | the trims the logic's table picks at this corner |
| pump | `benches/pump.py --model-rows --trims ...` (PFD and pump transfer in pulses after settling) at the lowest and the highest of those trims; the model interpolates between them, since the trim DAC is linear (at tt 25 C the slopes at trims 6 to 10 lie within 0.11% of the line through trims 6 and 10) | `pump` and `pump_dc` rows |
| supply answer | `supply_deck` of `benches/oscillator.py`, one open-loop run in each band that the model's cold starts lock in (N = 12, 14, 16), at the model's lock voltage, the bands side by side (at most three runs); `measure supply-answer` | `supply_ring`, `supply_div` and `supply_out` records of the band, `supply_hz` |
| noise | `pllmodel start --ratio 14`, then `benches/noise.py`: one kicked transient of the ring at that lock and one deck of `.noise` runs (noise notes) | `ring_point`, `isf`, `ring_noise` and `cp_noise` rows |
| model | `pllmodel figures` | bandwidth, margin, lock time, supply jitter and each path's share, random jitter by source, \|Kp(20 MHz)\| per band, the cold start's codes for each ratio |

The stage runs in this order. The oscillator's staircases, each deck of several bands split into up to three
decks side by side (`oscN_partK/`, the longest bands first; a band's transient follows a `reset`, so it reads the
same to the last digit alone or among others); then its pushing points, and beside them, in a folder of
their own (`blocks/`), the detector, the loop start's operating point, VCTRL's capacitance, the dividers and the
pump at its two trims side by side (one pump bench a trim, `pump_tT/`; the logic's trim table reads the
oscillator's rows, not its pushing, and is read again once the pushing rows are in); a first model run, without
noise records, seeds or supply answers (they do not move its cold starts), which names the lock bands; then the
supply runs in those bands (three ngspice runs) beside the noise runs and the ten seeds (one run, then two); then
the model again. At most five ngspice runs go at once, for about four minutes. The record gives each stage's wall time
(`oscillator_stage_s`, `detector_stage_s`, `start_op_stage_s`, `vctrl_cap_stage_s`, `dividers_stage_s`,
`pump_stage_s`, `figures_stage_s`, `supply_stage_s`, `noise_stage_s`, `seeds_stage_s`; the four block stages and the
noise and seeds stages ran beside others) and the progress log the same as `stage NAME: S s` lines.

Every deck starts from a solved operating point, so that each converges at its first try (design review P8):

| deck | its start |
|---|---|
| oscillator runs, ISF | the oscillator module's operating point of band 0 at VMID as `.nodeset` (`solve=True`) |
| loop start (`benches/loop_start.sp`) | its own operating point, the detector's and the ÷2 converter's leakage-only nodes held at mid-rail by sources |
| VCTRL's capacitance | at the control voltage nearest VMID every node of the loop start's operating point (trim 15, VMID) and of the oscillator module's balanced ring; at each later one every node of the run 50 mV before it, up and then down from the first; the detector's leakage-only nodes held; 1 TOhm from every node, as the oscillator decks have it (high in the window the varactors' internal nodes have no conductance: a singular matrix at tt 25 C, 0.55 V) |
| supply runs | one solved operating point of the first band's deck (two time steps, `supply_op`) as every band's `.nodeset`; the leakage-only nodes of the detector, the TSPC divider and both converters at mid-rail by `.ic`, the ÷2's master as the loop start holds it |
| noise runs | each level's operating point hinted by the bias block's and the pump's nodes from one operating point of the deck (`noise_op`) |

Leakage-only nodes are the series nodes that two off devices bound in a deck's start state (nine of the detector
with HOLD on, seven of the TSPC divider in its reset state) and the converters' enable-flop nodes at the mid-rail
clock of an operating point (`m1`, `s2`; the self-biased inverters sit at their trip point whatever the input). At
-40 C they carry a few pA, and Newton cannot settle them against 1e-12 S: free, they stopped the operating points
of the supply decks, the loop start with the ring and VCTRL's capacitance (failure notes). A dynamic node's level is
arbitrary; the first clock edges set the converters' and the divider's, and the detector's drive nothing a deck
reads. The lists are `dynamic_nodes` of `benches/oscillator.py`; the decks that hold them by sources are checked
against it. The earlier retry ladders stay as safety nets: each use of one is logged as `RETRY: ...` and counted in
the figure `deck_retries` (0 when every deck converged at its first try); `cpu_s` is the CPU time of every tool
and ngspice run the bench waited for.

The supply deck is the ring with its bias block, the dividers as the top level wires them (÷2, its converter with
1 fF on its complementary output, the TSPC divider at the ratio's mode, released 0.5 ns in, the detector's FB input
stages as FB's load) and the output converter into CLKOUT's 10 fF (1 fF on its complementary output), every block on
VDD. FB's load is the pfd subcircuit's own FB inverter and the two inverters that it drives, with their wires
(`fb_load` in the oscillator module, taken from the cell netlist); the rest of the detector, which switches nothing
with REF low and HOLD on, is left out, since each time step costs as many device evaluations as it has
transistors (148 of the whole deck's 444). It starts as the oscillator module's points start (the solved operating point's hints, the off bank nodes at
their settled level, a differential kick; the TSPC divider held in its reset state for the operating point), from
the supply deck's own solved operating point (above).
VCTRL is a source from the VDD node, VDD0 - vlock below it, as the filter holds it above its zero. VDD carries
10 mV peak at 20 MHz from 1 ns, one full-amplitude source switched on at its zero crossing (an open-loop ring has
no phase mean to keep; the loop decks use two half-amplitude sources for that); the band and mode bits at 1 are
driven from the rippled VDD, as the logic's flops drive them (design review, P5), and the divider's reset pin is
not rippled. The run lasts 71.8 ns at a largest step
of 2 ps: a quarter period of lead-in, then the fit's window from 13.5 to 71.5 ns, one ripple period and two FB
periods, so that FB's 14 or 15 rising edges span a whole period as the fit requires (`measure::fit_harmonics`
takes 3 samples a coefficient). The step is set by FB's crossings, not by the ring's frequency: at 3 ps they lie
0.1 ps rms off the dividers' fit, which in one period moves the dividers' answer by 15%, at 2 ps 0.02 ps; at
50 steps a cycle (5.7 ps) ngspice stops on a too-small step (attempt record for the model's run time, attempt 5).
`measure supply-answer` fits over that window, with the origin at the ripple's start: the ring's
instantaneous frequency (1 / the interval between successive rising zero crossings of v(outp) - v(outn), at the
interval's middle), the dividers' delay (each rising FB crossing at VDD0/2 from the ring's rising crossing before
it; N ring edges between pairs, or the run fails) and the converter's (each rising CLKOUT crossing at VDD0/2 from
the ring's before it), each as offset + slope + in phase + quadrature; the answer is the fit's coefficient over
10 mV. It also fits VDD itself and fails unless that gives 10 mV in phase and nothing in quadrature within 2%
(a wrong origin or amplitude). FB and CLKOUT are read at the fixed VDD0/2, as `make ripple` reads them. The bands'
runs go side by side, each in its own folder (`supply_bB/`) with one ngspice thread, at most three at once. The
stage prints each band's answers (`kp_i_bB_mhz_v`, `kp_q_bB_mhz_v`, `div_i_bB_ps_mv`, `div_q_bB_ps_mv`,
`out_i_bB_ps_mv`, `out_q_bB_ps_mv`), each fit's rms residual (`kp_residual_bB_mhz`, `div_residual_bB_ps`,
`out_residual_bB_ps`), the control voltage, the run's wall time (`supply_run_bB_s`), its CPU time from the kernel
(`supply_cpu_bB_s`) and ngspice's own analysis time from its log (`supply_analysis_bB_s`, a wall time on this
machine), then the stage's wall time (`supply_stage_s`) and its runs' CPU time (`supply_cpu_s`). The lock bands
are known only from the model's cold starts, so the model runs once without the records (and fails its supply
figure), the runs follow in its lock bands, and the model runs again.

Each band is one transient that holds one VCTRL step after another. It starts as the oscillator module starts its
points (balanced operating point, off bank nodes at their settled level, a differential kick); the first step is
read after the module's 1.5 ns of settling, every later one after the hold (1.5 ns here), two periods each. Separate settled
points of the module take about four times as long. Against them (tt 25 C, band 12 at 0.20, 0.35 and 0.50 V,
band 20 at VMID, same bank levels) the staircase reads 0.019% to 0.033% high, about 1% of a band step; a hold of
0.4 ns read 0.1% low, and a time step of 4.5 ps instead of 3.5 ps 0.05% low. The step is a period/80 of the
guess, at most 3.5 ps; a band whose transient stops on a too-small step runs again at half the step. In the
model stage the guess is 0.75 of the band's VMID frequency (step at most 4 ps), a span's read windows are
3.2 periods of 0.9 of its lowest row's estimated frequency, and a band that stops (each stop seen was at the
end of a 50 ps VCTRL ramp at -40 C) runs again at its own step with 60 ps ramps before the half step
(attempt record model_run_time, attempts 2 and 3).

The bands that hold a target are found from the three search bands' grids. Every band whose VMID frequency lies
within 1.1 times their range (0.20 V ... VDD - 0.20 V) of a target is a candidate; its lock voltage for each such
target is estimated from its VMID row and the tuning shape (frequency over the VMID frequency) of the search band
nearest in frequency, and it gets one staircase over the grid rows from VMID to that voltage and the five grid
rows nearest to it (with no estimate on the grid, to the window's end on the target's side). A band runs again
on a longer span when its own rows put a lock voltage inside the window whose five nearest rows it lacks, or
leave a target beyond its rows on a side where the window goes on and the search band's shape gives 1.1 times
the tuning left to reach it; then every unmeasured neighbour (in frequency) of a band that holds gets its span.
A band holds a target when its rows, linear between them, give it inside the window (the model's lock voltage),
so the model's lock voltage and Kvco in a band come from the same rows as a whole grid would give them. These
staircases hold each step 1.5 ns (the search bands' too), the step the oscillator module's staircase reads
within 0.015% of settled at tt 25 C, band 12.

Besides the model's figures the stage prints the measured parameters worth a record: `kvco_ghz_v` (slope across
VMID in the 3.5 GHz search band), `pfd_reset_ps`, `perr_delay_ps`, `div_delay_ps`, and for each
measured trim the pulse slopes `icp_up_ua_tT` and `icp_dn_ua_tT`, the offset `q_offset_fc_tT` and the DC current
`icp_dc_ua_tT`, the noise runs' `isf_kicks`, `isf_f0_hz`, `isf_rms_rad_per_fc`, `isf_dc_rad_per_fc`,
`isf_linear_pct`, `isf_run_s` and `noise_run_s`, then `model_stage_s` and `run_s`.

## Loop stage

The loop bench does not run the model bench's stage: it measures only what the model's cold start for N = 14
needs, then the transistor loop from that start.

### Model stage of the loop bench

| step | deck or tool | gives |
|---|---|---|
| bank | `bank_levels` of `benches/oscillator.py` | the off bank nodes' settled level, the start of every ring run |
| search | the two end bands at VMID, then every band that the logic's search can count, at VMID | the bands of the search and where it ends |
| pushing | two settled points in the slowest band that reaches the target at VMID | `kvdd_hz_per_v` (the file needs it; the start does not use it) |
| detector, dividers | `benches/pfd_timing.sp`, `benches/div_delay.sp` | `pfd_reset_s`, `perr_delay_s`, `div_delay_s` |
| grid | the window grid at the loop deck's time step in the band that reaches the target at VMID, then in each other band the search may end on where the model's start ends | `osc` rows |
| trims | `pllmodel needs --ratio 14` | the trims of the table for those bands |
| pump | `benches/pump.py --model-rows` at the lowest and highest of them | `pump` and `pump_dc` rows |
| start | `pllmodel start --ratio 14` | `band_n14`, `trim_n14`, `vctrl_n14` (the cold start from start phase 0) and `settle_cycles_n14` |

The search counts five bands by successive approximation from band 16, then the band it found and its slower
neighbour. A band from 97.5% to 101% of the target at VMID is followed both ways: the window closes half a REF
period after its 32nd, so the logic takes a band from about 98.5% of the target, and a CK period's count is 0.45%
of the window. At tt 25 C band 12 lies 0.3% below 3.5 GHz at VMID and at ff -40 C band 24 1.4% below, and the
model's search counted both as reaching. The paths, the bands they end on and the slowest counted band that
reaches the target come from `measure search-paths` on a table of every band's frequency at VMID: first the end
bands' interpolation, then with each measured band in place of its estimate, until every band the paths count
has been measured. The grid and the pump come
first for the slowest band that reaches the target at VMID; if the model's start ends in another band (at tt
25 C band 12, 0.3% below the target, against band 11), `pllmodel start` fails on the missing grid and that band
is measured too, with the pump at its trim if the table gives it another one. The stage prints the
start's codes, `kvco_ghz_v` (the start band's slope across VMID), `band_search_n14` (the slowest
band that reaches the target at VMID), `pfd_reset_ps`, `perr_delay_ps`, `div_delay_ps`, the pump rows' figures
and `model_stage_s`; it does not print the model bench's figures (bandwidth, margin, lock time, supply jitter),
which need every ratio. Pushing is measured as in the model bench, in the start's band at its lock voltage
(the oscillator notes), and goes into the parameter file as that band's `push` rows; the model fits it, so the
stage prints no pushing figure of its own.

### Transistor loop

1. `pllmodel step --lock-limit 5e-12` from the start's codes with 100 ps of phase error gives the model's
   settling to within 5 ps (`model_settle_cycles`); the transistor run lasts that many REF cycles plus the 20
   measured cycles plus one. Settling to within 20 ps would end the run inside the undershoot (about -13 ps at
   tt), which the measured window would then hold.
2. An operating point of bias, PFD, pump, filter, the balanced ring and the ÷2 with its converter, with HOLD on,
   VCTRL forced to the preset and the band and trim set (`benches/loop_start.sp`), gives initial conditions for
   every node of those blocks. The pump's replica loop therefore starts settled (design-review finding V1). The
   ring starts as the oscillator deck starts it: every node at the balanced level, the off bank nodes at their
   settled level, and a kick of +-0.14 V on outp and outn that moves the bank nodes under them by the same step.
   At the balanced clock the ÷2's operating point is its latches' metastable point, so its four outputs are held
   in the op at the levels of one state (slave out high, master low, 360 mV swing), the state that the kick with
   outp high keeps: the master tracks while outp is high and already holds what it tracks. The TSPC divider starts
   in its reset state (q0..q3 = 1000) from initial conditions on its outputs and precharge nodes
   (`benches/loop_tran.sp`). A switch holds VCTRL and the C1 node at the preset for the first 4 ns: with `uic`
   the kit's devices start from charges that don't match their nodes' initial voltages, and at ss 125 C the
   first step pulled VCTRL 36 mV down and the C1 node 2.2 mV. The detector's and the ÷2 converter's
   leakage-only nodes are held at mid-rail in the op (model stage, starts), and start there.
3. One pre-run of 36 ns, the loop deck with HOLD on at the model's preset, measures the ring's frequency with
   `measure period` over the whole periods of v(outp) - v(outn) after 12 ns (about 84) and FB's first edge after
   30 ns. The preset moves by (N fref - f) / Kvco, with Kvco the
   table's slope in the start band between the grid rows around the preset, so that the transistor loop starts
   at the frequency it locks at. The bench prints
   `preset_correction_mv`, the loop's preset `loop_vpre_v`, the model's `model_vpre_v`, and
   `preset_residual_mv`, the transistor loop's VCTRL in lock less the loop's preset. The pre-run and the loop run
   take a largest step of 3 ps; where the pre-run stops on a too-small step, both run again at 2 ps, and the
   bench prints the step as `loop_step_ps`. The converters' complementary outputs (clkoutb, ckb) drive no gate
   and carry 1 fF each at the top level: with only their 0.15 fF wire load, the ff -40 C pre-run stopped at a
   falling edge of one of them (attempt record for the loop's run time, attempt 4).
4. With the dividers in the same start state, FB's first edge after 30 ns comes at the pre-run's edge times the
   ratio of the pre-run's ring frequency to N fref; REF is placed 100 ps ahead of it (FB lags), and HOLD is
   released on REF's falling edge before that first compared edge, as the sequencer does. A first phase error
   more than 0.3 ring periods from 100 ps stops the bench.
5. `measure phase` writes the phase error (FB minus REF) at every compared REF edge; `pllmodel step` runs again
   from the transistors' own first phase error and the model's own preset (on the target in its table, so both
   start at N fref), and `measure agree` gives `agree_pct`, the largest difference over all compared edges as a
   share of that first error. `pllmodel gain` fits the model's step at scaled loop gains to the same edges and
   prints `gain_ratio` (the transistors' loop gain over the model's), `gain_fit_rms_ps` and `vctrl_cap_ff`.
6. `measure loop` reads `lock_pe_ps`, `count_err`, `spur_dbc`, `power_mw`, `settle_cycles` and `vctrl_lock_v`
   from the run. Over the settling run (every REF edge after HOLD's release), each cycle with a whole window has
   a net charge (C2 + Cdev) dV(VCTRL) + C1 dV(C1 node), with Cdev the model's at the preset. The loop's
   zero-charge point, `static_offset_ps`, is where a least-squares line of that charge against the phase error
   crosses zero, fitted over the cycles within 15 ps of that zero: the first fit takes every cycle, each next
   one the cycles within 15 ps of the last zero, until the set stops changing (at most 20 fits, at least 10
   cycles, or the tool fails). The bench prints the line's slope `zero_slope_ua`, its ratio to the pump's slope
   at the loop's trim `zero_slope_ratio` (`pump_slope_ua`: the mean of the model's up and down slopes at that
   trim, `pllmodel pump`, from the pump rows the bench measured, linear in trim between them) and the cycles in
   the fit `zero_cycles`; a slope of the wrong sign (FB lagging must give positive charge) or more than 20% from
   the pump's fails the bench after the figures. The mean of the last ten cycles is not the reference: the run
   ends on the slow tail of R1 C1 (130 ns, about 32 REF cycles), 0.1 to 0.2 ps a cycle, so that mean lay up to
   3.45 ps from the zero (design review Z2). The window keeps the step's first cycles, where the pump's two
   slopes part, out of the line (design review Z5). Each cycle that lies more than 3 ps from the zero-charge
   point is judged: its charge must have the sign of its error counted from that point. It prints
   `sign_judged_pos`, `sign_judged_neg` and `sign_err`, the judged cycles of the wrong sign, and exits non-zero,
   so that the bench fails, when either sign has fewer than five judged cycles.

## Results

Model bench, one run a point (`python3 benches/loop.py model --corner C`), schematic blocks as in the work tree
when the run began; the figures are the model's, its parameters from that run's block simulations. The
oscillator changed between the runs (tt began after commit e5cb197, ss after e021864, ff after 4979d09), so the
columns are not one design.

| figure (specification's limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| bw_min_mhz (>= 6) | 2.51 | 2.87 | 2.45 |
| bw_max_mhz (<= 12) | 9.22 | 8.11 | 11.53 |
| pm_min_deg (>= 55) | 48.7 | 56.5 | 41.1 |
| lock_us (<= 3) | 1.807 | 1.891 | 1.819 |
| sij_pp_ps (<= 15) | 1.25 | 10.72 | 2.34 |
| band / trim / VCTRL (V), N = 12 | 15 / 7 / 0.314 | 8 / 7 / 0.332 | 31 / 7 / 0.309 |
| band / trim / VCTRL (V), N = 14 | 10 / 7 / 0.347 | 3 / 7 / 0.279 | 23 / 7 / 0.344 |
| band / trim / VCTRL (V), N = 16 | 5 / 7 / 0.311 | 0 / 7 / 0.311 | 16 / 7 / 0.350 |
| settle_cycles, N = 12 / 14 / 16 | 11 / 10 / 9 | 13 / 12 / 10 | 10 / 8 / 7 |
| bands that hold a target | 13 | 7 | 20 |
| kvco_ghz_v (3.5 GHz search band, across VMID) | 2.17 | 1.86 | 2.94 |
| kvdd_mhz_v | 21 | 182 | 39 |
| pfd_reset_ps | 65.1 | 88.9 | 49.4 |
| perr_delay_ps | 199.8 | 322.0 | 123.1 |
| div_delay_ps | 198.9 | 211.4 | 185.5 |
| trim 7: UP / DN slope (uA), offset (fC), DC (uA) | 20.10 / 20.36, -0.022, 20.51 | 19.46 / 19.67, -0.005, 19.76 | 22.92 / 23.14, -0.044, 23.40 |
| run_s | 545 | 415 | 737 |

The logic's trim table gave trim 7 for every (ratio, band) pair at all three points, so the pump was measured at
that trim alone, and the bandwidth and margin rows follow Kvco over the bands (0.6 to 3.8 GHz/V at the lock
points) with a fixed pump current. The least bandwidth and margin come from bands whose lock point sits near the
top of the window, where the varactor's slope falls.

Loop bench (`python3 benches/loop.py loop --corner C`), every analog block as transistors in the loop run, the
model from that run's own block simulations. Run A began after commit 653a7af and took its preset from the model
stage's cold start; runs B and C began after commit 73082b2 (the oscillator with the smaller bank unit) and took
it from the cold start on the band measured at 2 ps. Run D began after commit 5e35495 with the pre-run's
preset correction (loop stage, step 4); its trim table and start band differ from B's (band 13, trim 9).

| figure (specification's limit) | A: tt 25 C | B: tt 25 C | C: ss 125 C | D: tt 25 C |
|---|---|---|---|---|
| lock_pe_ps (<= 20) | 10.17 | 25.30 | 38.45 | 14.06 |
| count_err (0) | 0 | 0 | 0 | 0 |
| sign_err (0) | 0 | 1 | 0 | 0 |
| spur_dbc (<= -35) | -71.5 | -72.5 | -75.0 | -62.0 |
| power_mw (<= 12, tt) | 1.778 | 1.779 | 1.516 | 1.784 |
| agree_pct (<= 20) | 9.17 | 23.25 | 54.64 | 5.74 |
| settle_cycles, transistors / model | 11 / 10 | 15 / 10 | 18 / 12 | 8 / 9 |
| start: band, trim, VCTRL (V) | 11, 7, 0.3301 | 12, 7, 0.3295 | 4, 7, 0.2996 | 13, 9, 0.3658 (model 0.3656) |
| VCTRL in lock, transistors (V) | 0.3306 | 0.3309 | 0.3015 | 0.3652 |
| first phase error (ps), REF cycles run | 89.7, 33 | 89.7, 33 | 89.8, 35 | 89.7, 32 |
| preset correction, remaining (mV) | - | - | - | +0.257, -0.011 |
| loop_run_s / run_s | 591 / 1427 | 564 / 1440 | 579 / 1274 | 587 / 1898 |

In runs B and C the transistor loop locks 1.4 mV (tt) and 1.9 mV (ss) of VCTRL above the model's preset, so the
ring in the loop runs about 0.1% slower than the oscillator table says at that voltage. The phase error therefore
first grows (ss: from 89.8 to 97.2 ps over three cycles) and then settles on a slow tail, while the model settles
in 10 to 12 cycles and undershoots to about -13 ps. The run length, sized from the model's settling, then leaves
the tail inside the last 20 cycles, and `lock_pe_ps`, `agree_pct` and (at tt) one wrong-sign cycle fail. In run A the
same gap was 0.5 mV and the loop met every row. Where the 0.1% comes from (the bank nodes' levels, which the
oscillator module calibrates at band 0 only, or a difference between the oscillator deck and the loop deck) was
not traced then; the loop deck's start (below) is the likely cause.

The CI run at ss 125 C (`lock_pe_ps` 69.9, `agree_pct` 63.4, correction +4.48 mV) came from the loop deck's
start: with only outp and outn given, the off bank nodes rose to about 0.5 V at the first step and returned over
about 90 ns, and the ring's frequency referred to VCTRL rose from 3.4935 to 3.5003 GHz between 56 and 100 ns
(that run's waveform; a 160 ns run with VCTRL held at 0.3571 V read 3.4925 GHz at first and 3.5000 GHz at 88 ns,
schematic). Leakage into VCTRL at ss 125 C is 0.1 to 0.3 nA from the varactors (oscillating; 10 to 29 fA a fin
at a 0.515 V gate, up to 0.26 pA at 0.665 V; 1.5 to 7.6 fA at -40 C) and 75 pA from pump and filter with HOLD
on, a static error of 0.06 ps at 21.7 uA. With the start of step 3 two loop benches ran at ss 125 C (schematic):

| figure | E | F |
|---|---|---|
| preset correction, remaining (mV) | -0.146, - | -0.145, -0.008 |
| ring referred to VCTRL over the loop run (GHz) | 3.50030 to 3.50052 | - |
| first phase error (ps) | -193.7 | +375.2 (bench stopped) |
| lock_pe_ps, agree_pct, settle_cycles | 29.7, 1.35, 35 (model 12) | - |
| loop_run_s / run_s | 784 / 1708 | 610 / about 1520 |

The ring no longer drifts and the model follows the transistors from their own start within 2.6 ps (E), but
in both runs the loop run's dividers started one ring cycle (285 ps) from the pre-run's, so REF is misplaced;
run F ran its loop at the second pre-run's own preset and still slipped. Open.

In run D the pre-run read the ring 0.016% slow at the model's preset (3.49946 GHz), a correction of +0.257 mV; the
second pre-run read 3.50002 GHz. The transistors then follow the model within 5.2 ps (`agree_pct` 5.74). The
remaining 14.06 ps of `lock_pe_ps` is the loop's own undershoot, which the model shows too (-12.4 ps at its
24th cycle against -14.1 ps at the transistors' 21st), still decaying at the end of the 32 cycles (-10.7 ps).
Run D's band and trim differ from run B's, so how much of B's 1.4 mV gap the correction removes was not
measured on one design; a run at ss 125 C with the correction was not made.

### Runs of this version (l=160n tails, seven-table trim)

Loop bench (`python3 benches/loop.py loop --corner C`), schematic, cells of commit fd6c5bb, trim table of commit
66eff9e, one run a corner, three at a time beside model benches:

| figure (specification's limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| lock_pe_ps (<= 20) | 2.09 | 3.84 | 1.68 |
| count_err (0) | 0 | 0 | 0 |
| sign_err (0) | 0 | 0 | 2 |
| spur_dbc (<= -35) | -78.7 | -76.7 | -79.7 |
| power_mw (<= 12, tt) | 1.789 | 1.527 | 2.142 |
| agree_pct (<= 20) | 2.77 | 6.71 | 4.53 |
| settle_cycles, transistors | 9 | 9 | 9 |
| start: band, trim | 12, 12 | 4, 14 | 23, 11 |
| first phase error (ps), REF cycles run (model's worst settling) | 89.7, 84 (61) | 89.8, 85 (62) | 89.6, 77 (54) |
| preset correction (mV) | -3.78 | -2.44 | -2.99 |
| loop_run_s / run_s | 1306 / 2418 | 1208 / 2107 | 1252 / 2551 |

Every run's ÷2 resolved as in its pre-run. The pre-runs read the ring 0.09 to 0.16% fast at the model's preset,
a correction of -2.4 to -3.8 mV; the second pre-runs leave at most 0.03 mV.

At ff -40 C two of the last ten cycles count as wrong-sign: their phase errors are +1.00 and +1.04 ps, just over
the measurement's 1 ps resolution, and the error is still creeping up (from -0.37 ps ten cycles earlier to
+1.07 ps at the end) toward the loop's static phase offset. The pump bench measures the charge at zero skew at
-0.045 to -0.056 fC a cycle at this point (trims 7 and 11), so the loop's net charge is zero at about +1.3 to
+1.5 ps with 37 uA, and between +1 ps and that point the charge is negative while the error is positive. The row
counts those cycles as it is written; the pump's offset (own row, at most 0.2 fC, met) allows a static offset
up to about 5 ps, more than the 1 ps resolution, so the two rows disagree here. The measurement was not changed.

### Runs with the make-before-break detector

The same bench after the PFD's output stage was rebuilt (failure notes; attempt record for lock_sign), schematic,
cells of the commit that carries these notes, one run a corner, three at a time beside pump and PFD benches:

| figure (specification's limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| lock_pe_ps (<= 20) | 1.89 | 16.59 | 10.19 |
| count_err (0) | 0 | 0 | 0 |
| sign_err (0) | 0 | 0 | 0 |
| spur_dbc (<= -35) | -78.6 | -66.3 | -73.8 |
| power_mw (<= 12, tt) | 1.790 | 1.528 | 2.142 |
| agree_pct (<= 20) | 2.84 | 2.44 | 4.29 |
| settle_cycles, transistors | 9 | 61 | 45 |
| start: band, trim | 12, 12 | 4, 14 | 23, 11 |
| first phase error (ps), REF cycles run (model's worst settling) | 89.7, 85 (62) | 375.2, 86 (63) | -196.2, 77 (54) |
| preset correction (mV) | -3.78 | -2.44 | -2.99 |
| model stage: bw_min / bw_max (MHz), pm_min (deg), lock_us | 5.77 / 10.34, 60.7, 1.779 | 6.76 / 9.41, 60.6, 1.803 | 3.75 / 10.37, 51.1, 1.839 |
| pfd_reset_ps | 55.6 | 77.3 | 41.6 |
| loop_run_s / run_s | 1390 / 2571 | 1313 / 2295 | 1286 / 2612 |

At ss 125 C and ff -40 C the ÷2 resolved one ring period away from its pre-run, so the loop started 375 and
-196 ps from lock instead of about 90 ps; the run, sized from the worst of the model's three starts, still
settled inside it, and the model followed the transistors from the same start within 2.4 and 4.3% of the step.
At ff -40 C the error was still settling at the end (+4.4 ps), so this run does not show the loop at its static
offset there. The pump bench's charge at zero skew (four-ns cycles, with the bench's 1 GOhm shunt on every node)
reads -0.030 and -0.036 fC at trims 7 and 12 at ff -40 C, -1.3 and -1.0 ps at their currents, against -0.056 and
-0.043 fC with the first output stage; the diagnosis deck's pulse window alone reads -0.60 and -0.51 ps (attempt
record). The loop bench at the first output stage crept to about +1.4 ps there.

The loop benches of the CI run of commit f2b7635 (the same detector, the start deck with nodesets on the PFD
outputs) started 89.5 to 89.8 ps from lock at every corner: lock_pe_ps 1.89, 3.80, 1.56; sign_err 0, 0, 1;
agree_pct 2.84, 6.95, 4.49; settle_cycles 9 at each; loop_run_s 1465, 1384, 1313; run_s 2567, 2272, 2587 (tt 25,
ss 125, ff -40 C). The ff loop crept to +1.05 and +1.12 ps at its last two cycles, toward a zero-charge point
near +1.2 ps, so one cycle counts wrong-sign (attempt record for lock_sign).

### Runs with the dividers in a known state

Loop bench (`python3 benches/loop.py loop --corner C`) with its own model stage, the dividers started in one
state and the run sized from the model's settling to within 5 ps, schematic, cells of commit de98174, one run
at a time beside four other helpers' runs on 8 cores. Column 3 ps (tt) is the loop stage alone at a 3 ps step on
the 2 ps run's model stage (its parameter file, so the model's start and step are the same); ss 125 C is the whole bench at 3 ps, its model stage with the grids of bands 3 and 4 and the pump at trims 13 and 14 (331 s).

| figure (specification's limit) | tt 25 C, 2 ps | tt 25 C, 3 ps | ss 125 C, 3 ps |
|---|---|---|---|
| lock_pe_ps (<= 20) | 2.71 | 2.55 | 4.42 |
| count_err (0) | 0 | 0 | 0 |
| sign_err (0) | 0 | 0 | 0 |
| spur_dbc (<= -35) | -77.3 | -77.4 | -75.3 |
| power_mw (<= 12, tt) | 1.790 | 1.790 | 1.528 |
| agree_pct (<= 20) | 2.82 | 3.29 | 7.28 |
| settle_cycles, transistors | 9 | 9 | 9 |
| start: band, trim (search's band at VMID) | 12, 12 (11) | 12, 12 | 4, 14 (4) |
| first phase error (ps) | 88.68 | 88.74 | 89.29 |
| REF cycles run (model within 5 ps after) | 81 (60) | 81 (60) | 83 (62) |
| ring at the model's preset in the pre-run (GHz) | 3.505424 | 3.504257 | 3.503032 |
| preset correction (mV) | -3.776 | -2.963 | -2.416 |
| VCTRL in lock, transistors (V); less the loop's preset (mV) | 0.35290; -0.42 | 0.35371; -0.43 | 0.32078; -0.88 |
| model_stage_s / pre-run (s) / loop_run_s / run_s | 469 / 234 / 1750 / 2460 | - / 140 / 1428 / 1574 | 554 / 112 / 1149 / 1819 |

The first phase error is the planned one in every run (88.7 ps; REF 100 ps ahead of FB at the pins). After the
step the transistors undershoot to -14.0 ps at tt (model -13.2 ps) and are at -0.4 to +0.2 ps over the last
cycles; the measured window no longer holds the undershoot. At 3 ps the pre-run reads the ring 0.033% slower
than at 2 ps at the same VCTRL, so the corrected preset and the lock voltage lie 0.8 mV higher; `lock_pe_ps`,
`agree_pct` and the first error move by 0.2 ps, 0.5 points and 0.06 ps, and the loop run takes 18% less time
beside the same load. The loop deck's step is 3 ps (attempt record for the loop's run time). At ss 125 C the
transistors undershoot to -16.4 ps (model -11.8 ps, design-review finding X12) and are still rising from -4.4 to
-1.8 ps over the measured cycles, which sets `lock_pe_ps` 4.42 and `agree_pct` 7.28; the lock voltage lies
0.88 mV below the loop's preset there.

### Runs with the supply answers at 20 MHz

Model bench (`python3 benches/loop.py model --corner C --temp T`), schematic, one run a point, ss 125 C begun at
commit e01f3ae and tt 25 C at 69437bb (the same bench and model code; the commit between adds tests and notes),
side by side with each other and other helpers' runs on 8 cores. The supply answers come from the supply deck in
the model's lock bands at the model's lock voltages; the figures are the model's.

| figure (specification's limit) | tt 25 C | ss 125 C |
|---|---|---|
| sij_pp_ps (<= 15, stretch 8), worst ratio | 6.68 (N = 16) | 14.83 (N = 12) |
| ratio 12 / 14 / 16: all paths | 6.45 / 6.57 / 6.68 | 14.83 / 14.54 / 13.90 |
| ratio 12 / 14 / 16: ring alone | 4.12 / 4.31 / 4.47 | 11.71 / 11.37 / 10.71 |
| ratio 12 / 14 / 16: dividers alone | 0.31 / 0.30 / 0.34 | 0.45 / 0.50 / 0.51 |
| ratio 12 / 14 / 16: converter alone | 2.13 / 2.07 / 2.02 | 3.17 / 3.07 / 3.00 |
| sij_ring_pp_ps / sij_div_pp_ps / sij_out_pp_ps | 4.47 / 0.34 / 2.13 | 11.71 / 0.51 / 3.17 |
| lock bands N = 12 / 14 / 16 (VCTRL, V) | 19 (0.3515) / 12 (0.3555) / 7 (0.3677) | 10 (0.3593) / 4 (0.3185) / 0 (0.3341) |
| ring, in phase / quadrature (MHz/V), N = 12 band | -16.1 / +65.5 | +44.1 / +186.4 |
| ring, N = 14 band | -27.5 / +77.8 | +36.7 / +211.6 |
| ring, N = 16 band | -39.3 / +89.1 | +24.9 / +228.8 |
| kp20_bB_mhz_v, N = 12 / 14 / 16 band; kp20_max_mhz_v | 67.5 / 82.5 / 97.4; 97.4 | 191.5 / 214.7 / 230.2; 230.2 |
| dividers, in phase / quadrature (ps/mV), N = 12 / 14 / 16 band | -0.067 / -0.021, -0.068 / -0.017, -0.072 / -0.021 | -0.102 / -0.039, -0.106 / -0.038, -0.105 / -0.037 |
| converter, in phase / quadrature (ps/mV), N = 12 / 14 / 16 band | -0.102 / -0.031, -0.100 / -0.028, -0.098 / -0.025 | -0.151 / -0.049, -0.147 / -0.043, -0.145 / -0.039 |
| fit residuals (rms): ring (MHz), dividers, converter (ps) | 0.03 to 0.14, 0.08 to 0.11, 0.017 to 0.018 | 0.15 to 0.23, 0.04 to 0.05, 0.022 to 0.023 |
| bw_min / bw_max (MHz), pm_min (deg), lock_us | 6.99746 / 9.85545, 58.6556, 1.755 | 8.46559 / 9.70226, 58.4992, 1.775 |
| supply runs (s), N = 12 / 14 / 16 band | 433 / 436 / 367 | 318 / 373 / 387 |
| model_run_s, model_stage_s / run_s | 8.1, 2141 / 2141 | 6.6, 1776 / 1776 |

Bandwidth, margin and lock time are those of the same bench before the supply answers (attempt record for the
model's run time, attempt 3, at both points, to the last digit). The ring's answer in band 12 at tt 25 C,
-27.5 MHz/V in phase and +77.8 in quadrature, agrees with the design review's open-loop reading of the loop deck
(-27.7 and 79 MHz/V, finding Z1), a second method. Against the locked transistor loop with the same ripple at
N = 14 (`make ripple`): at ss 125 C the review's run (main 92328c6, band 4, trim 14) read 11.7 ps at the ring and
14.5 ps at CLKOUT, the model here 11.37 (ring alone) and 14.54; at tt 25 C the second run above read 4.66 and
6.67 ps (with 1.7 ps of drift in its window without ripple), the model 4.31 and 6.57. The ring and the
converter add nearly in phase: the ring's quadrature answer, integrated, is a time error in phase with VDD
(early as VDD rises), and the converter's delay falls as VDD rises. At ss 125 C the figure meets the
specification's 15 ps by 1% and misses the plan's 8 ps; |Kp(20 MHz)| is 191 to 230 MHz/V against the plan's
70 MHz/V (design review Z4), and the ring alone is 10.7 to 11.7 ps.

With the planted fault `filter_return` applied (the filter's capacitors returned to VSS; a scratch copy of the
tt 25 C run's tree, the same tools) the bench at tt 25 C reads sij_pp_ps 94.85 ps (N = 12 / 14 / 16: 70.71 /
82.79 / 94.85), against 6.68 ps without it, so the row's 15 ps catches it; the supply answers, bands, bandwidth,
margin and lock time are those of the clean run (run_s 2127 s). Each path's share there carries the tuning
element's own answer through Kvco, which no path switches off (92.5 to 94.2 ps). The model side of `make ripple`
(`start_stage` with the supply answer in the start's band, then `pllmodel ripple`; the transistor loop not run) at
tt 25 C, same tree: band 12, trim 11, 0.3544 V; ring -27.5 / +77.9 MHz/V; `model_sij_pp_ps` 6.58,
`model_sij_preset_pp_ps` 6.58; stage 714 s, of which the supply run 362 s.

The supply runs cost 318 to 436 s a band (101.3 ns each at about 3.5 s a simulated ns beside other runs; the
ring with its bias and loads alone ran at about 2.1 s a ns in a trial), 1078 s at ss 125 C and 1236 s at tt
25 C, against the 100 s the plan gives them; the bench took 1776 and 2141 s against its budget of 800 s
(attempt record for the model's run time, attempt 4).

### Runs with the shortened supply runs

The same bench after the supply runs were shortened (one source, a quarter period of lead-in, 58 ns fitted, 2 ps;
attempt record for the model's run time, attempts 5 and 6), schematic, cells of commit 8e2722f (the same as the
runs above), begun at commit 770200c, both points side by side beside other helpers' runs, the three bands of
each point at once. The figures are the model's; "before" is the run above.

| figure | tt 25 C | before | ss 125 C | before |
|---|---|---|---|---|
| sij_pp_ps (<= 15), worst ratio | 6.59 (N = 16) | 6.68 | 14.98 (N = 12) | 14.83 |
| ratio 12 / 14 / 16: all paths | 6.36 / 6.48 / 6.59 | 6.45 / 6.57 / 6.68 | 14.98 / 14.71 / 14.06 | 14.83 / 14.54 / 13.90 |
| sij_ring_pp_ps / sij_div_pp_ps / sij_out_pp_ps | 4.40 / 0.31 / 2.13 | 4.47 / 0.34 / 2.13 | 11.84 / 0.52 / 3.16 | 11.71 / 0.51 / 3.17 |
| kp20_bB_mhz_v, N = 12 / 14 / 16 band | 66.4 / 81.2 / 95.9 | 67.5 / 82.5 / 97.4 | 193.7 / 217.4 / 232.8 | 191.5 / 214.7 / 230.2 |
| ring, in phase / quadrature (MHz/V), N = 12 band | -15.9 / +64.4 | -16.1 / +65.5 | +40.3 / +189.4 | +44.1 / +186.4 |
| ring, N = 14 band | -27.3 / +76.4 | -27.5 / +77.8 | +30.9 / +215.2 | +36.7 / +211.6 |
| ring, N = 16 band | -39.0 / +87.7 | -39.3 / +89.1 | +17.1 / +232.2 | +24.9 / +228.8 |
| dividers, in phase / quadrature (ps/mV), N = 12 / 14 / 16 band | -0.061 / -0.020, -0.065 / -0.017, -0.067 / -0.016 | -0.067 / -0.021, -0.068 / -0.017, -0.072 / -0.021 | -0.101 / -0.041, -0.104 / -0.039, -0.107 / -0.037 | -0.102 / -0.039, -0.106 / -0.038, -0.105 / -0.037 |
| converter, in phase / quadrature (ps/mV), N = 12 / 14 / 16 band | -0.102 / -0.032, -0.099 / -0.028, -0.097 / -0.025 | -0.102 / -0.031, -0.100 / -0.028, -0.098 / -0.025 | -0.150 / -0.049, -0.147 / -0.044, -0.144 / -0.040 | -0.151 / -0.049, -0.147 / -0.043, -0.145 / -0.039 |
| fit residuals (rms): ring (MHz), dividers, converter (ps) | 0.03 to 0.04, 0.018 to 0.029, 0.012 to 0.013 | 0.03 to 0.14, 0.08 to 0.11, 0.017 to 0.018 | 0.12 to 0.18, 0.016 to 0.024, 0.016 to 0.017 | 0.15 to 0.23, 0.04 to 0.05, 0.022 to 0.023 |
| bw_min / bw_max (MHz), pm_min (deg), lock_us | 6.99746 / 9.85545, 58.6556, 1.755 | the same | 8.46559 / 9.70226, 58.4992, 1.775 | the same |
| supply runs, wall (s), N = 12 / 14 / 16 band | 227 / 243 / 255 | 433 / 436 / 367 | 243 / 252 / 255 | 318 / 373 / 387 |
| supply runs, CPU (s) | 227 / 243 / 255 | - | 243 / 252 / 255 | - |
| supply stage, wall / CPU (s) | 256 / 725 | 1236 | 255 / 750 | 1078 |
| run_s | 1187 (934 without a pause of 253 s) | 2141 | 780 | 1776 |

The tt bench was held (SIGSTOP) for 253 s while the ss bench ran its three supply runs, so that no more than
three simulations ran at once; its run_s counts the hold. The ring's and the converter's answers lie within 2%
of the runs before at tt 25 C; at ss 125 C the ring's answer turns by 1.3 to 2.0 degrees (its magnitude 1.1 to
1.3% higher), which moves its small in-phase part by 8 to 31% (3.8 to 7.8 MHz/V, 2.0 to 3.4% of the magnitude); a longer run
of band 0 reads 16.9 to 19.7 MHz/V in phase over four one-period windows from 13.5 to 71.5 ns, so the shorter
lead-in does not set it (attempt record, attempt 6).
The dividers' answers at tt 25 C read 5 to 8% lower in phase, where the runs before read FB's crossings 0.08 to
0.11 ps rms off their fit (attempt 5: the same 3 ps run reads the band-12 answer 5% apart over two windows of its
own). The figure moves -1.2% at tt 25 C and +1.0% at ss 125 C; every figure stays on the same side of its limit.

### CI run of commit 10bc4d6

The model bench at the six points in the clean-clone CI run of commit 10bc4d6 (`.ci/run`, schematic, eight
runs at once). The figures are the model's, on that run's own block simulations; the supply answers are measured
open loop in the lock band of each ratio. sij_pp_ps is the worst ratio; the three shares are each path alone at
that ratio.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| sij_pp_ps (<= 15) | 4.37 | 7.27 | 8.24 | 14.98 | 3.12 | 5.07 |
| ring / dividers / converter alone (ps) | 2.11 / 0.31 / 2.29 | 5.09 / 0.30 / 2.03 | 4.39 / 0.46 / 3.79 | 11.84 / 0.52 / 3.16 | 1.78 / 0.20 / 1.41 | 3.66 / 0.20 / 1.34 |
| \|Kp(20 MHz)\| (MHz/V), N = 12 / 14 / 16 band | 34.5 / 39.1 / 46.9 | 83.1 / 87.3 / 105.6 | 70.7 / 77.1 / 97.1 | 193.7 / 217.4 / 232.8 | 29.2 / 30.7 / 34.0 | 60.2 / 36.7 / 28.5 |
| lock bands, N = 12 / 14 / 16 | 21 / 14 / 8 | 18 / 11 / 5 | 12 / 7 / 2 | 10 / 4 / 0 | 31 / 23 / 16 | 29 / 19 / 13 |
| rj_ps (<= 5), estimate | 8.01 | 10.18 | 6.86 | 9.25 | 7.38 | 9.54 |
| VCO / filter R / pump / reference / dividers (ps) | 7.96 / 0.59 / 0.56 / 0.09 / 0.03 | 10.15 / 0.56 / 0.56 / 0.10 / 0.03 | 6.82 / 0.50 / 0.57 / 0.09 / 0.03 | 9.22 / 0.46 / 0.55 / 0.09 / 0.03 | 7.34 / 0.58 / 0.52 / 0.10 / 0.03 | 9.51 / 0.52 / 0.51 / 0.10 / 0.03 |
| ratio of rj_ps, L(1 MHz) of the ring (dBc/Hz) | 16, -74.3 | 14, -71.7 | 14, -75.4 | 12, -72.2 | 16, -74.6 | 12, -72.4 |
| bw_min / bw_max (MHz), pm_min (deg), lock_us | 5.40 / 9.73, 58.67, 1.819 | 8.31 / 9.90, 58.68, 1.807 | 6.30 / 8.50, 59.91, 1.863 | 8.47 / 9.70, 58.50, 1.775 | 7.75 / 9.69, 57.35, 1.787 | 8.13 / 11.08, 57.33, 1.799 |
| supply stage, wall / CPU (s) | 454 / 858 | 391 / 760 | 440 / 869 | 324 / 715 | 466 / 863 | 406 / 792 |
| run_s | 1204 | 1114 | 1619 | 1081 | 1546 | 1411 |
| sij_pp_ps under the filter fault, run_s | 97.6, 1030 | 95.5, 934 | 81.2, 1348 | 79.9, 833 | 107.8, 1125 | 103.3, 1024 |

The supply row is met at every point, by 0.1% at ss 125 C, where the ring's answer is largest; the plan's 8 ps
is met at four points. The ring's share follows |Kp(20 MHz)|, and the converter adds 1.3 to 3.8 ps nearly in
phase with it. The random-jitter estimate is set by the VCO's share at every point (98.8 to 99.4% of the power sum).
Against the budgets of the architecture's section 5 the filter resistor (0.46 to 0.59 ps against 0.5) and the
pump (0.51 to 0.57 ps against 0.3) lie over theirs, the reference and the dividers inside. At tt -40, ss -40 and ff -40 C the supply decks' operating point failed with 1 TOhm shunts and
converged with 100 GOhm (every band) or 10 GOhm; at ss -40 C the whole capacitance sweep failed and each control
voltage ran alone (0.25 and 0.45 V with 100 GOhm shunts).

## Supply ripple on transistors

`make ripple` (`benches/ripple.py`; not a signoff bench, not in CI) checks the model's `sij_pp_ps` against one
locked transistor loop (design-review findings X7, Z3 and Z4). It runs the loop bench's own model stage at the
corner, the model's figure on that stage's parameter file, then the transistor loop at the stage's N = 14 codes.

| command | runs |
|---|---|
| `make ripple CORNER=ss TEMP=-40` | one corner, run folder `build/runs/loop/ripple_ss_-40` |
| `make ripple AMPLITUDE=0` | the same run without ripple (folder `ripple_zero_tt_25`): the zero check |
| `make ripple-corners` | tt 25, ss 125, ss -40 and ff -40 C side by side (`RIPPLE_JOBS`, 4 by default), each in `build/runs/ripple_corners/CORNER_TEMP` (`figures.txt`, `bench.log`, `status`), then one table of them, `build/ripple_corners.txt`; with `AMPLITUDE=0` the zero check at the four corners |

| step | tool | gives |
|---|---|---|
| model stage | `start_stage` of `benches/loop.py` | the start's band, trim and VCTRL, the parameter file (pushing from two settled points in the slowest band that reaches 3.5 GHz at VMID; the supply answer at 20 MHz in the start's band at its lock voltage, the model stage's supply deck) |
| model | `pllmodel ripple --ratio 14` | `model_sij_pp_ps`: ratio 14's share of `sij_pp_ps` as `pllmodel figures` takes it (CLKOUT's time error, the difference of two cold starts with and without the ripple from LOCK, ten 100 ns windows after 1 us; model notes); `model_sij_preset_pp_ps`, the same from the preset codes without the logic, whose series `--trace` writes to `model_ripple.csv` in the run folder |
| settled stretch | `pllmodel step --lock-limit 1e-12` from 12 ps | REF cycles before the first measured window: the loop bench's first errors came within 11 ps of their plan, so a start planned at zero error is settled to within 1 ps after them |
| transistor loop | `benches/loop_tran.sp` with the ripple in series with VDD | the wave; start as in the loop bench (operating point with HOLD on, the ring's kick, the dividers' known state, a pre-run that corrects the preset), REF placed on FB's predicted first edge |
| figures | `measure ripple` on the ring (v(outp) - v(outn) at 0) and on CLKOUT (at VDD/2) | the fitted figure of each window (below), and with the model's figure the comparison |

The run lasts a whole number of REF cycles from the first compared edge: the settled stretch, one 100 ns window
without ripple (25 REF cycles), one ripple period of lead-in (12.5 cycles), two 100 ns windows with it (50 cycles).
REF (250 MHz) and the ripple (20 MHz) repeat together every 100 ns, so a window of whole 100 ns spans holds whole
periods of both, and the tool refuses any other. The ripple is two sine sources in series with the deck's VDD
source, half the amplitude from the ripple's start and half more from half a period later: the phase that the ring
integrates then swings about its old mean from the first half period on, instead of stepping by half its swing,
which the loop would take some 60 REF cycles to remove. VDD feeds every block (bias, PFD, pump, the filter's return
and VMID, the ring, the ÷2, both converters, the TSPC divider, the preset's inverter) and the pins EN, RSTB and
OUTEN. REF's source (0 to the nominal VDD through 1 kOhm, an off-die reference), HOLD's source and the band, trim
and mode code sources are not rippled. The PFD's threshold moves with VDD/2; 5 mV on REF's 20 ps edge is about
0.14 ps.

The figure (`measure ripple`, `measure::fit_harmonics` and `measure::periodic_spread`): the time error of each
rising edge against an ideal clock of 1 / (N fref) through the window's first edge, positive early (the model's
phase / (N fref) - t), fitted by least squares with 20 MHz and its second and third harmonics, an offset and a
slope, the phase origin where the ripple's sine starts; `fit_pp_ps` is the peak to peak of the fitted periodic
part over one ripple period (twice the amplitude of a lone sine, the true swing with harmonics), printed with
`fit_residual_ps` (rms of the time error less the fit), `fit_in_phase_ps` and `fit_quadrature_ps` (the
fundamental's parts in phase with VDD's sine and leading it by 90 degrees), `fit_slope_ps_us` and the raw peak to
peak `tie_on_pp_ps` as a record. The slope takes the loop's remaining drift, which a raw peak to peak read as
ripple (design-review finding Z3); the window without ripple gets the same fit (`off_fit_pp_ps`). With the model's
figure the tool prints `model_over_fit` (model over transistors) and `model_within` (1 when the model lies within
20% of the transistors; `model_within_pct`), per signal; the comparison that counts is CLKOUT's.
With `--amplitude 0` the run has no ripple and the tool checks that both windows read under 0.3 ps at the ring
and at CLKOUT (`under_limit`); the bench fails otherwise.

At ss -40 C the balanced ring's start fails the loop bench's four tries (the converter's self-biased inverters and
its enable flop at a mid-rail clock); the bench then solves it with 100 GOhm from every node, as VCTRL's
capacitance bench does (failure notes). A run that stops on a too-small step runs again, pre-run and all, at the
loop bench's 2 ps fallback; `--step 2e-12` starts there. At ff -40 C the 3 ps step stopped 36 ps after a REF edge
on the detector's unloaded dummy inverters (failure notes), about 30 minutes into the run.

### Runs of the fitted figure

`benches/ripple.py` one corner a run, schematic, beside other helpers' ngspice runs; figures in ps (times) as the
tools printed them, rounded. Each run is its own model stage, model and transistor loop.

| figure | ss -40 C, 0.665 V | ff -40 C, 0.735 V | tt 25 C, 0.70 V, no ripple |
|---|---|---|---|
| tree, options | commit e1ae0a9 | commit a9815a7, `--step 2e-12` | commit 0463a64, `--amplitude 0` |
| start: band, trim, loop's preset (V) | 7, 11, 0.3612 (model 0.3606) | 23, 11, 0.3635 (model 0.3643) | 12, 11, 0.3545 (model 0.3544) |
| REF cycles: settled stretch, whole run; step | 15, 103; 3 ps | 32, 120; 2 ps | 30, 118; 3 ps |
| `model_sij_pp_ps`, `model_sij_preset_pp_ps` | 0.280, 0.277 | 0.0598, 0.0597 | 1.445, 1.446 |
| ring: `fit_pp_ps` | 4.15 | 1.50 | 0.017 |
| ring: `fit_residual_ps` | 0.058 | 0.014 | 0.146 |
| ring: `fit_in_phase_ps`, `fit_quadrature_ps` | 2.07, 0.20 | 0.754, -0.016 | 0.002, -0.007 |
| ring: `fit_slope_ps_us` | 4.67 | 0.64 | 6.34 |
| ring: `tie_on_pp_ps`; off window `off_fit_pp_ps`, `tie_off_pp_ps` | 4.75; 0.37, 1.55 | 1.59; 0.008, 1.05 | 1.25; 0.010, 1.18 |
| CLKOUT: `fit_pp_ps` | 7.70 | 2.88 | 0.017 |
| CLKOUT: `fit_residual_ps` | 0.059 | 0.016 | 0.147 |
| CLKOUT: `fit_in_phase_ps`, `fit_quadrature_ps` | 3.82, 0.52 | 1.43, 0.16 | 0.002, -0.007 |
| CLKOUT: `tie_on_pp_ps`; off window `off_fit_pp_ps`, `tie_off_pp_ps` | 8.32; 0.36, 1.56 | 2.97; 0.008, 1.07 | 1.27; 0.011, 1.19 |
| CLKOUT: `model_over_fit`, `model_within` (20%) | 0.036, 0 | 0.021, 0 | not compared |
| model with the supply answers, N = 14 (`pllmodel ripple` on the CI run of commit 10bc4d6's parameters) | 7.85 | 2.96 | not compared |
| CLKOUT: that model over the fit | 1.019 | 1.028 | not compared |
| `under_limit` (0.3 ps), ring and CLKOUT | not run | not run | 1, 1 |
| `ripple_run_s`, `run_s` | 1987, 3062 | 2921, 3470 | 1986, 2508 |

- The zero check passes at tt 25 C: 0.017 ps at the ring and at CLKOUT in the ripple's windows, 0.010 and 0.011 ps
  in the window before. The raw peak to peak of the same windows reads 1.25 and 1.18 ps: the loop's tail, still
  falling 6.3 ps/us (the phase error goes from 4.9 ps at cycle 25 to 1.8 ps at the end), which the slope takes
  and a raw figure reads as ripple. The residual of 0.15 ps is that tail's curvature.
- With the supply answers at 20 MHz the model reads 7.85 ps at ss -40 C and 2.96 ps at ff -40 C at CLKOUT
  (`pllmodel ripple --ratio 14` at the transistor run's start, band 7, trim 11, 0.3606 V and band 23, trim 11,
  0.3643 V, on the parameters of the CI run of commit 10bc4d6's model bench at those points), 1.9% and 2.8% above
  the transistors. With tt 25 C (2.2% above) and ss 125 C (1.1% above) the model lies within 3% of the transistor
  loop at CLKOUT at all four corners.
- The settled model, before the supply answers, was nowhere near the transistors at the cold corners: 0.28
  against 7.70 ps at ss -40 C and 0.060 against 2.88 ps at ff -40 C at CLKOUT, so `model_within` is 0 at both (design-review finding Z4). At both the
  ring's time error lies mostly in phase with VDD's sine (2.07 against 0.20 ps at ss -40 C), and CLKOUT adds the
  converter's delay, 1.8 to 1.9 times the ring's figure.
- At ss -40 C the window without ripple is not settled: the model's settled stretch (15 cycles) ends on the
  transistor loop's overshoot (phase error 3.7 ps at cycle 15, 5.0 at 25, 4.5 at 40), and its fit reads 0.37 ps
  with a residual of 0.29 ps. The ripple's windows lie on the slower tail (residual 0.06 ps).

The zero check (`make ripple-at-C AMPLITUDE=0`, `benches/ripple.py --amplitude 0`) at the three other corners,
schematic, tree of commit 10bc4d6, three runs side by side, 3 ps step at each:

| figure | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|
| start: band, trim; settled stretch, whole run (REF cycles) | 4, 14; 33, 121 | 7, 11; 15, 103 | 23, 11; 32, 120 |
| ring: `fit_pp_ps`, `fit_residual_ps` (the two 100 ns windows) | 0.0014, 0.008 | 0.012, 0.084 | 0.0008, 0.006 |
| ring: `off_fit_pp_ps`, `off_fit_residual_ps` (the window before) | 0.013, 0.014 | 0.366, 0.292 | 0.105, 0.060 |
| CLKOUT: `fit_pp_ps`, `fit_residual_ps` | 0.0014, 0.008 | 0.012, 0.084 | 0.0007, 0.024 |
| CLKOUT: `off_fit_pp_ps`, `off_fit_residual_ps` | 0.013, 0.015 | 0.365, 0.291 | 0.103, 0.064 |
| `under_limit` (0.3 ps), ring and CLKOUT | 1, 1 | 0, 0 | 1, 1 |
| `ripple_run_s`, `run_s` | 1258, 1720 | 1106, not printed (the bench failed) | 1236, 1757 |

The check passes at ss 125 and ff -40 C and fails at ss -40 C, as the run with ripple foretold: the two windows
of the ripple's place read 0.012 ps, but the window before them, which starts after the model's settled stretch
of 15 cycles, lies on the transistor loop's overshoot and reads 0.37 ps with a residual of 0.29 ps. The
settled stretch that places the windows is the model's; at ss -40 C the transistors settle later than it says.
With the settled stretch held to at least 30 cycles (`MIN_SETTLE_CYCLES`, commit c90d140) the same run at
ss -40 C passes: 0.016 ps in the ripple's windows and 0.007 ps in the window before (residual 0.007 ps), at the
ring and at CLKOUT (`ripple_run_s` 1393, `run_s` 2720, alone on the machine). The run with ripple at ss -40 C above
(7.70 ps) used the 15-cycle stretch and was not run again with it.

With the ripple at tt 25 C and ss 125 C (commit 0463a64, 3 ps step, the two side by side):

| figure | tt 25 C, 0.70 V | ss 125 C, 0.665 V |
|---|---|---|
| start: band, trim, loop's preset (V) | 12, 11, 0.3545 | 4, 14, 0.3175 |
| REF cycles: settled stretch, whole run | 30, 118 | 33, 121 |
| `model_sij_pp_ps`, `model_sij_preset_pp_ps` | 1.445, 1.446 | 0.151, 0.144 |
| ring: `fit_pp_ps`, `fit_residual_ps` | 4.42, 0.017 | 11.51, 0.070 |
| ring: `fit_in_phase_ps`, `fit_quadrature_ps`, `fit_slope_ps_us` | 1.88, 1.16, 0.48 | 5.73, 0.30, 1.63 |
| ring: `tie_on_pp_ps`; `off_fit_pp_ps`, `tie_off_pp_ps` | 4.51; 0.010, 1.18 | 11.82; 0.013, 0.30 |
| CLKOUT: `fit_pp_ps`, `fit_residual_ps` | 6.43, 0.019 | 14.38, 0.070 |
| CLKOUT: `fit_in_phase_ps`, `fit_quadrature_ps` | 2.88, 1.42 | 7.15, 0.68 |
| CLKOUT: `tie_on_pp_ps`; `off_fit_pp_ps`, `tie_off_pp_ps` | 6.53; 0.011, 1.19 | 14.66; 0.013, 0.30 |
| CLKOUT: `model_over_fit`, `model_within` (20%) | 0.225, 0 | 0.0105, 0 |
| `ripple_run_s`, `run_s` | 1588, 1966 | 1521, 1840 |

The window without ripple at tt 25 C reads as in the zero run to the last digit (0.00990 and 0.01121 ps): the two
runs start alike and part only at the ripple. At every corner the model's figure lies far under the transistors';
at ss 125 C CLKOUT reads 14.4 ps against the specification's 15 ps.

### Runs before the fitted figure (raw peak to peak)

Run (`make ripple`, tt 25 C, 0.70 V, schematic, commit 1d40be1; 3 ps step, beside one other ngspice run):

| figure | value |
|---|---|
| start: band, trim, loop's preset (V) | 12, 12, 0.3541 (model 0.3584) |
| REF cycles: settled stretch, whole run | 32, 120 |
| `model_sij_pp_ps` (ratio 14), `model_sij_preset_pp_ps` | 1.553, 1.553 |
| ring: `tie_on_pp_ps` / `tie_off_pp_ps` (525 edges each) | 5.017 / 0.185 |
| ring: `on_over_model` | 3.23 |
| CLKOUT: `tie_on_pp_ps` / `tie_off_pp_ps` | 7.000 / 0.201 |
| CLKOUT: `on_over_model` | 4.51 |
| `model_stage_s`, `ripple_run_s`, `run_s` | 211, 1330, 1636 |

The model bench at the same point (`python3 benches/loop.py model --corner tt`, same tree) gives `sij_pp_ps`
1.79 (ratio 12; ratio 14 1.54, ratio 16 1.34) and `kvdd_mhz_v` -29.8.

The ripple's time error is one clean sinusoid, the same in each of the three periods: a least-squares fit over the
window (sine at 20 MHz, offset, slope) leaves 0.07 ps rms and a slope of 0.002 ps/ns, so neither the ripple's
onset nor the settling is in the figure. It exceeds the model's by more than 30%. Of the model's inputs:

- Pushing per band does not explain it as a settled figure. Settled pairs of the oscillator module (runs outside
  the bench, tt 25 C, schematic) read -28.9 MHz/V (+-50 mV) and -27 MHz/V (+-10 mV) in band 12 at its lock
  voltage, against -29.8 and -26.5 MHz/V in band 11 at VMID, the model's point.
- Pushing at the ripple's frequency explains most of it. The loop deck with HOLD held on (open loop, same start,
  same ripple from 40 ns, 240 ns, the last three periods; a run outside the bench) shows the ring's time error at
  3.74 ps pp, twice the amplitude of a least-squares fit of a 20 MHz sine, offset and slope (the free ring's mean
  period is not 1 / (N fref)), against 1.36 ps from the settled pushing (2 Kvdd Vp / (2 pi fm f0)). The ring's
  frequency deviation (0.82 MHz open loop, 1.03 MHz locked), less Kvco times the ripple of VDD - VCTRL (0.008 mV
  open, 0.19 mV locked), is -27.7 MHz/V in phase with VDD, the settled pushing, and 79 MHz/V in quadrature
  (-27.8 and 82 MHz/V from the locked run): the ring's frequency follows the supply's rate of change as well as
  its level, which two settled points can't see. Nodes that follow VDD through a time constant of a few ns would
  do it (the varactor slices' 100 kOhm bias, the off bank switches' floating nodes, the tails' replica loop);
  which one was not traced.
- Peaking adds little: the model's figure is 1.14 times its open-loop 1.36 ps, and the transistors' 5.02 ps is
  1.34 times their open-loop 3.74 ps. The rest of that gap is the loop's answer to the dividers' and detector's
  delays, which follow VDD too (FB - REF plus the ring's time error at the REF edges: a 20 MHz amplitude of
  0.68 ps in the locked run), and which the model does not carry.
- CLKOUT adds the output converter's delay, which follows VDD: 7.00 against 5.02 ps locked, 5.79 against 3.74 ps
  open loop. The model's figure is the oscillator's phase.

Second run, on the 670 Ohm loads and 20 kOhm varactor gates (`make ripple`, tt 25 C, 0.70 V, schematic, the
merge of the oscillator's second attempt into main; 3 ps step): start band 12, trim 11, preset 0.3545 V; 118 REF
cycles, 30 before the ripple's stretch; `model_sij_pp_ps` 1.443. Ring: `tie_on_pp_ps` 4.66, `tie_off_pp_ps` 1.70,
`on_over_model` 3.23; CLKOUT: 6.67, 1.70, 4.62; `ripple_run_s` 1437, `run_s` 1790. The stretch without ripple had
not settled this time (1.63 ps of phase error at the last compared edge; `tie_off_pp_ps` 1.70 against 0.19), so
part of the on figure is that drift. Cutting the varactor gates' time constant from 4 to 0.8 ns left the ratio
where it was: the gates are not the node behind the quadrature term.

The model's figure was not changed here. At 7.0 ps the output stays under the specification's 15 ps but above the
plan's 6.8 ps, at tt. At ss 125 C the model reads 4.72 ps; the same factors there would put the ring near 15 ps
and the output near 21 ps, an extrapolation that only a run at ss 125 C can settle.

## Run time

The oscillator dominates the model bench. Run times in seconds, one core, beside one other run:

| part | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| bank node levels (80 ns) | 63 | 47 | 62 |
| every band at VMID | 102 | 84 | 112 |
| window ends | 82 | 45 | 101 |
| grid in the bands that hold a target | 151 | 76 | 302 |
| pushing | 9 | 7 | 10 |
| detector, operating point, dividers | 38 | 41 | 41 |
| pump at one trim | 99 | 113 | 108 |
| model | 1 | 1 | 1 |
| whole bench | 545 | 415 | 737 |

The loop bench's own model stage (tt 25 C, 2 ps, under load): bank levels 100 s, the search's bands at VMID
37 s, pushing 16 s, detector and dividers 63 s, the grids of bands 11 and 12 99 s (58 of it band 12 again at 1 ps
after a too-small step), the pump at one trim 151 s: 469 s against the plan's 150 s. The bank levels' run and the
pump's transfer belong to the shared modules.

At ff -40 C twenty bands hold a target, and the bench takes 12.3 minutes against a budget of 10; with the later
oscillator (smaller bank unit) 18 bands hold a target at tt, and the model stage of run B took 730 s. Each trim
that the trim table adds costs another 100 to 115 s of pump transfer run. The loop bench spends about 125 s in its
pre-run (twice that when the preset correction exceeds 0.2 mV) and 565 to 590 s in the loop run;
runs A to C took 21 to 24 minutes; run D, with two pre-runs and the pump at five trims, 31.6 minutes.

### Runs with VCTRL's device capacitance, the gain fit and the resting point

Loop bench (`python3 benches/loop.py loop --corner C`), schematic, begun after commit 2938444 (tt) and f76a31b
(ss; the commits between change only notes), one at a time beside four other benches:

| figure | tt 25 C | ss 125 C |
|---|---|---|
| VCTRL's device capacitance, 10 MHz, 0.10 / 0.20 / 0.35 / 0.50 / 0.65 V (fF) | 184.1 / 146.2 / 97.6 / 46.0 / 27.3 | 135.1 / 107.4 / 73.0 / 38.2 / 25.9 |
| the same at the model's preset (`vctrl_cap_ff`) | 95.3 at 0.357 V | 78.7 at 0.323 V |
| model stage: bw_min / bw_max (MHz), pm_min (deg) | 5.80 / 10.39, 58.3 | 6.79 / 9.43, 58.8 |
| the same on that file with the device rows at 1 aF | 5.77 / 10.34, 60.7 | 6.76 / 9.41, 60.6 |
| gain_ratio, gain_fit_rms_ps (rms at x1), over 85 edges | 1.060, 0.72 (1.30) | 1.089, 2.21 (2.73) |
| static_offset_ps | +0.05 | -2.03 |
| sign_judged_pos / sign_judged_neg, sign_err | 13 / 46, 0 | 12 / 46, 0 |
| lock_pe_ps, count_err, spur_dbc, power_mw | 1.89, 0, -78.6, 1.790 | 3.96, 0, -75.8, 1.528 |
| agree_pct, settle_cycles | 2.68, 9 | 6.61, 9 |
| start: band, trim; first phase error (ps), REF cycles run (model's worst settling) | 12, 12; 89.7, 85 (62) | 4, 14; 89.8, 85 (62) |
| loop_run_s / run_s | 1823 / 3363 | 1589 / 2830 |

At ss 125 C the gain ratio sits 0.011 inside the proposed 1.1, and the fit leaves 2.2 ps rms against 0.7 at tt;
the review's linear fit of the earlier ss step wanted 1.1 to 1.2 times the model's gain with 0.2 to 0.4 pF more on
VCTRL, so the device capacitance (79 fF here) explains part of that gap, not all of it. ff -40 C was not run.

With the charges of that waveform negated (VCTRL and the C1 node mirrored, the pump's sign swapped) every one of
the 59 judged cycles counts (`sign_err` 59); with the device capacitance left out of the charge the count stays 0.

The .ac run at the other corners (band 12, trim 15, schematic), against the review's charge-step runs on a running
ring outside the project (76 fF at ss 125 C in band 4, 132 fF at ff -40 C in band 23, 91 fF at tt in band 12):

| VCTRL (V) | 0.20 | 0.30 | 0.35 | 0.40 | 0.50 |
|---|---|---|---|---|---|
| ss 125 C (fF) | 107.4 | 83.7 | 73.0 | 61.5 | 38.2 |
| tt 25 C (fF) | 146.2 | 111.6 | 97.6 | 81.3 | 46.0 |
| ff -40 C (fF) | 217.1 | 161.3 | 141.3 | 118.7 | 64.8 |

At 1 GHz the tt run reads 88.4 fF at 0.35 V instead of 97.6: there the top slices' gates sit on their 35 and 25 fF
series capacitors rather than on their 100 kOhm bias, so the rows are taken at 10 MHz, near the loop's crossover
(3.8 to 6.0 MHz at tt).

### Runs with the zero-charge point

Loop bench (`python3 benches/loop.py loop --corner C --temp T`), schematic, 3 ps step, 73 or 80 REF cycles from
about 90 ps; the ss 125 C waveform of the bench as it stood (commit 92328c6) measured again with the tool of
commit bb24fa5, the bench of commit f65fd0e at tt 25 C and ss 125 C, and of commit 193cb87 (the same bench; its
tools rebuilt at 83b9065, which only splits the fit's sums over two lines) at ff -40 C (attempt record for
lock_sign, attempt 5). The ss 125 C bench reproduced the earlier waveform: every figure alike. Loop runs 1421,
1510, 1486 and 1144 s, beside other benches:

| figure | ss 125 C, commit 92328c6 waveform | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| band, trim | 4, 14 | 12, 11 | 4, 14 | 23, 11 |
| sign_err; judged above / below | 0; 12 / 66 | 0; 14 / 56 | 0; 12 / 66 | 0; 12 / 49 |
| static_offset_ps (zero-charge point); mean of the last ten cycles | +1.45; -2.03 | +2.17; -0.49 | +1.45; -2.03 | +2.27; +0.60 |
| zero_slope_ua / pump_slope_ua (ratio), zero_cycles | 35.13 / 34.46 (1.020), 69 | 31.34 / 29.59 (1.059), 68 | 35.13 / 34.46 (1.020), 69 | 33.06 / 33.69 (0.981), 54 |
| pump bench's zero-charge skew at the loop's trim (ps) | +0.43 (`--model-rows --trims 14`) | +0.81 (its own pump record) | +0.43 (its own pump record) | +0.81 (its own pump record) |

The loop's zero lies 1.0 to 1.5 ps above the pump bench's zero-charge skew at the same trim. The pump bench
drives FB like REF (20-80% rise 12.1 ps); the loop's FB comes from the TSPC divider (6.5 ps at ss 125 C), and
the detector's zero moves with FB's edge: with FB's ramp shortened in a scratch copy of the pump bench (50%
crossing kept), ss 125 C, trim 14, it reads +1.90 ps at 7.25 ps and +2.30 ps at 6.04 ps of rise, against +0.43
ps at 12.1 ps. The part left (about -0.7 ps at the loop's edge at ss 125 C) was not separated; the loop's VCTRL
sits 15 mV below the bench's VMID there. FB's edge at tt and ff was not measured.
