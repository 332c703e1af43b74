# Logic notes

## Design

The logic (`rtl/`, synthesisable SystemVerilog) runs on REF. FB from the TSPC divider is a second clock,
asynchronous to REF, that clocks only a feedback counter and the REF watchdog. Every output pin is driven by a
flop, except `div_rstb` (the OR of two flops that never change on the same edge) and `lock` and `lol` (REF-side
flags combined with the FB-side watchdog).

| module | file | function |
|---|---|---|
| `pll_logic` | `pll_logic.sv` | top, reset and EN synchronisers, `div_rstb` and last-count multiplexing |
| `sequencer` | `sequencer.sv` | state machine, BIAS_EN, FAST, HOLD, PRESET, OUTEN, CAL_FAIL, lock time |
| `band_search` | `band_search.sv` | successive approximation on BAND<4:0> with counting windows, final check |
| `fb_counter` | `fb_counter.sv` | free-running 8-bit count of FB rising edges, Gray-coded output |
| `cp_trim` | `cp_trim.sv` | TRIM<4:0> from the generated table `trim_table.svh`, or the manual code |
| `lock_detect` | `lock_detect.sv` | LOCK and LOL from PERR and window counts, REF watchdog on FB |
| `regs` | `regs.sv` | eight 8-bit registers on the synchronous port |

## States

| state | code | BIAS_EN | FAST | HOLD | PRESET | DIV_RSTB | OUTEN | leaves |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 1 | 0 | 0 | 0 | to BIAS on the first cycle with EN and the enable bit both high |
| BIAS | 1 | 1 | 1 | 1 | 1 | 0 | 0 | after 32 cycles, to SEARCH (to TRIM with a manual band) |
| SEARCH | 2 | 1 | 0 | 1 | 1 | windows | 0 | one cycle after the search and its final check end, 267 cycles |
| TRIM | 3 | 1 | 0 | 1 | 1 | 0 | 0 | after 32 cycles from loading the trim code, to ACQUIRE |
| ACQUIRE | 4 | 1 | 0 | 0 | 0 | 1 | 0 | to LOCKED on LOCK; to FAIL after 512 cycles, or one cycle after entry if the search failed |
| LOCKED | 5 | 1 | 0 | 0 | 0 | 1 | 1 | only on EN, reset or the relock command |
| FAIL | 6 | 1 | 0 | 0 | 0 | 1 | 0 | only on EN, reset or the relock command |

HOLD is already on in OFF, so the PFD stays idle. PRESET comes on with BIAS, because VMID is not driven while the
bias block is off. FAST is the bias block's start-up input: while it is high the block bypasses the ~20 kHz
low-pass through which its replica reads the reference, so that the block is up within BIAS. FAST is high exactly
in BIAS, whichever way BIAS is entered (from OFF on a cold start or when EN returns, or on a relock command), and
falls on the edge that leaves BIAS. It is one flop on REF's rising edge, loaded with `next == BIAS` and reset
asynchronously to 0, so it never glitches, is low in OFF and falls at once with `rst_n`. In FAIL the loop stays closed on the kept band with CAL_FAIL high and the output gated, and the
lock detector keeps running. LOL in LOCKED leaves the loop closed and the output on. EN low (pin or enable bit)
returns to OFF from any state, and the relock command returns to BIAS from any state except OFF, with OUTEN off
from that edge until LOCKED. A search under way is abandoned on either.

The EN pin passes a two-flop synchroniser, and `rst_n` is released through two flops on REF. From the release of
`rst_n` with EN high, BIAS starts on the 5th rising REF edge.

## Edge timing

All times are in REF periods from the rising edge named. Flop outputs change a clock-to-output delay after
their edge.

| event | edge |
|---|---|
| state change, BIAS_EN, FAST, OUTEN, CAL_FAIL, BAND, TRIM, MDIV | rising edge |
| HOLD and PRESET released (entering ACQUIRE at rising edge k) | falling edge k + 0.5, both from one negedge flop pair |
| DIV_RSTB high for the closed loop | rising edge k, with the entry into ACQUIRE |
| first compared REF edge | k + 1; the divider's first FB rise comes M CK periods after k, near k + 1 |
| HOLD and PRESET asserted again (leaving the closed states at rising edge j) | falling edge j + 0.5; DIV_RSTB falls at j |

A search step is 38 cycles, counted from the rising edge s that applies the trial band:

| tick | action |
|---|---|
| s | BAND set to the trial code (DIV_RSTB low, divider held with FB high) |
| s + 3.5 | the FB count is sampled on the falling edge (FB is stopped) |
| s + 4 | DIV_RSTB rises |
| s + 36.5 | the FB count is sampled again on the falling edge, 32.5 REF periods after the release |
| s + 37 | DIV_RSTB falls, half a period after the closing sample |
| s + 38 | decision on the closing count; next trial band applied (next step's s) |

The search makes five trials (16, then one bit at a time), then measures the found band and its slower neighbour.
It ends on the highest code, that is the slowest band, whose count reached W in its trial, and returns that band
on the edge that ends the last step. The seven steps take 7 x 38 = 266 cycles, and SEARCH ends one cycle later.

The final check sets CAL_FAIL only when the found band misses W and its slower neighbour reaches it (counts out
of order). A found band that alone misses W in the final check is kept: it lies at the threshold, where the count
depends on the ring's phase at the release and can differ between two windows. A search that ends on band 31, or
on band 0 missing W, goes on to the acquisition, because the counts are taken at VMID and the control voltage
reaches past the end band (at ff -40 C band 31 runs 3.9% above 3.0 GHz at VMID and reaches it at about 0.31 V).
A target beyond the bank then never locks, and the acquisition's 512-cycle time-out sets CAL_FAIL.

The count is taken between two samples of the counter on falling REF edges and not by clearing the counter while
DIV_RSTB is low. The TSPC divider's reset state has FB high, so a divider stopped with FB low makes one more FB
rise shortly after DIV_RSTB falls. That rise comes half a period after the closing sample and is never counted.

The TSPC divider's first FB rise comes on the M-th CK rising edge after the release, so at exactly N x 250 MHz
the 32nd rise lands between one CK period before and the divider delay (c2c and TSPC) after the 32nd REF edge
from the release. A window closed on that edge would count W or W - 1 on a band exactly on target, depending on
the phase. The window therefore closes on the falling edge half a period later, where no FB edge of a band near
the target lies, and the decision stays count >= W. The 32nd rise then comes before the closing sample when

    f / f_target > 128 ns / (130 ns + T_CK - phi - t_div),   phi = release to first CK edge, 0 < phi <= T_CK

| divider delay t_div | threshold, phi -> 0 | threshold, phi = T_CK | source |
|---|---|---|---|
| 70.7 ps | 1.9% below the target | 1.5% below | test parameters `tests/cases/model_tt.txt` |
| 198 ps | 1.8% below | 1.4% below | loop bench trial run, tt 25 C, schematic |

(T_CK = 571 ps, the ÷2 period at 3.5 GHz.) A band exactly on target always counts W, and the search takes the
slowest band above the threshold: with band steps of about 3% at tt (band 12 to 13 at N = 14: 3.0%) the taken
band lies between about 1.9% below and 1.6% above the target, so the loop locks near VMID. A window closed on the
32nd rising edge put the threshold between 0.4% below and 0.1% above the target (test parameters), the taken band
up to 3% fast, and a band exactly on target read W - 1 at some phases.

## Lock detection

The loop-closed detector runs in ACQUIRE, LOCKED and FAIL and is cleared in every other state.

- PERR is sampled on each falling REF edge, half a period after the PFD updates it.
- The FB count is sampled on falling REF edges, where in lock no FB edge is near. Windows of 32 cycles start
  at the falling edge after the divider's release (k + 0.5), and the count is the difference of two samples.
- LOCK is set when the last 64 PERR samples are clean and the last window counted exactly W.
- LOCK is cleared and LOL set when 4 of the last 16 PERR samples are set, or two windows in a row count other than W.
- LOL stays set until the next calibration starts. LOCK can return after a LOL under the same rule.
- A watchdog clocked by FB clears the LOCK pin and sets the LOL pin after 16 FB rising edges without a REF
  edge. When REF returns, the REF side keeps LOL set.

## Registers

Writes take effect on the rising REF edge with SEL and WE high. A read with SEL high and WE low returns the
addressed register on RDATA after the next rising edge. Bits 7:6 of every register are reserved and read 0.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | control | 0 enable, 2:1 ratio (0: N 12, 1: N 14, 2: N 16; 3 is stored as 2), 3 manual band, 4 manual trim, 5 relock (reads 0) | 0x03 | read/write |
| 1 | manual band | 4:0 | 16 | read/write |
| 2 | manual trim | 4:0 | 7 | read/write |
| 3 | status | 0 LOCK, 1 LOL, 2 CAL_FAIL, 5:3 state | 0 | read only |
| 4 | band | 4:0 BAND applied (search result or manual band) | 0 | read only |
| 5 | trim | 4:0 TRIM applied | 7 | read only |
| 6 | lock time | 7:0 cycles from the start of calibration (BIAS entry) to LOCKED, in units of 8 REF cycles, saturating at 255 | 0 | read only |
| 7 | last count | 7:0 the last completed window count (search step or lock window) | 0 | read only |

The lock time register counts in units of 8 cycles because a cold start takes about 400 to 700 REF cycles. MDIV
follows the ratio field directly. Writing a new ratio together with the relock bit recalibrates at the new ratio.
With the manual band bit set, BAND follows the manual band register and the search is skipped. With the manual trim
bit set, TRIM follows the manual trim register.

The status LOCK and LOL bits are the REF-side flags. The pins also carry the FB watchdog.

## Clock-domain crossings

| signal | from | to | method |
|---|---|---|---|
| FB count | FB | REF | Gray-coded flops, a falling-edge flop and a rising-edge flop on REF (search and lock) |
| REF activity | REF | FB | 3-bit Gray count of REF edges, two flops on FB, change detector |
| watchdog flag | FB | REF | two flops on REF |
| `rst_n` | pin | REF, FB | asynchronous assert, released through two flops on REF; FB is stopped while in reset |
| EN | pin | REF | two flops |
| PERR | PFD, REF-timed | REF | one falling-edge flop (PERR settles about 200 ps after the rising edge) |

A sample of the Gray-coded count taken during an FB edge reads the old or the new value, never a mix. The REF
counter that the watchdog samples has 8 states, so no FB period shorter than 32 ns can alias it to a standstill.

## Pump trim table

`cp_trim` loads TRIM on entering the TRIM state from `trim_table.svh`, which is indexed by ratio and band. The
table holds Icp x Kvco / N at the second review's trimmed loop, 20 uA x 2.45 GHz/V at N = 14 (crossover about
5.3 MHz, bandwidth about 8.5 MHz), with Icp 1.7 times higher because the filter runs at 1/1.7 of the first cut's
impedance (bias and filter notes):

    Icp(N, band) = 34 uA x (2.45 GHz/V / Kvco(N, band)) x (N / 14),   trim = round(Icp / 2.5 uA) - 1, within 0..31

For each ratio and band, Kvco is the geometric centre of the least and the greatest slope at which that band
holds the target (N x 250 MHz) inside the pump's window (0.20 V to VDD - 0.20 V) over all the input tables, so
that one trim serves the band at whichever corner and temperature it locks; the entry is marked `*` where a
table's search picks the band. Where no table's band meets the target, typical's slope at VMID is scaled by
(f_target / f_band)^2.

The input tables are the oscillator bench's band tables (`benches/vco.py`, file `vco_table.csv` in its run
folder), copied to `rtl/trim/` with a line naming the run and one giving its supply. The generator is
`rtl/gen/trim_table.cpp`, built by CMake as `trim_table`. `make trim-table` runs the oscillator bench at the six
points of the specification's rows and at tt 25 C (the first table, typical) where the cells are newer than the
run's table, then copies the tables and writes the include. The committed tables come from the oscillator of
commit abaad84 (schematic); the entries run from trim 14 to trim 31.

The table below is from the first generator and the tables of commit 4979d09, kept as the record of what the
search picks; its trims are not those of the present table.

The bands that the search could end on at each point (frequency at VMID against the target), with that table's
trim:

| ratio | corner | band | f at VMID | Kvco at lock (GHz/V) | trim | Icp (uA) |
|---|---|---|---|---|---|---|
| 12 | tt 25 C | 20 | -1.07% | 1.04 | 8 | 22.5 |
| 12 | ss 125 C | 10 | -0.08% | 0.95 | 9 | 25.0 |
| 12 | ff -40 C | 31 | +3.92% | 1.85 | 4 | 12.5 |
| 14 | tt 25 C | 13 | -1.02% | 1.43 | 7 | 20.0 |
| 14 | ss 125 C | 5 | -1.29% | 1.27 | 8 | 22.5 |
| 14 | ff -40 C | 24 or 25 | -0.20% / -1.82% | 1.75 / 1.69 | 6 | 17.5 |
| 16 | tt 25 C | 7 | +0.87% | 3.00 | 3 | 10.0 |
| 16 | ss 125 C | 0 or 1 | +1.30% / -1.95% | 2.32 / 1.63 | 5 / 7 | 15.0 / 20.0 |
| 16 | ff -40 C | 17 | -0.30% | 2.31 | 5 | 15.0 |

Over all 96 pairs Icp x Kvco / N lies within 0.90 to 1.09 of its reference value (the 2.5 uA step is 25% of
Icp at trim 3). At N = 12 and ff -40 C the slowest band runs 3.9% above the target at VMID: the search ends on
band 31 and sets CAL_FAIL (target below the bank), although band 31 meets 3.0 GHz at about 0.31 V.

The bands that only three points of the oscillator table cover (0.20 V, VMID and VDD - 0.20 V) get Kvco from a
secant over 0.13 to 0.17 V, so their entries are coarser than those of the picked bands.

## Checks and figures

| check | command | result |
|---|---|---|
| oscillator bench, schematic, cells of commit 4979d09 | `python3 benches/vco.py --corner tt --temp 25` (and `ss --temp 125`, `ff --temp -40`), one at a time | run 775 s, 739 s, 787 s; band_n14 12, 4, 23 (the bench's rule: slowest band at or above the target); Kvco at VMID 2.288, 1.844, 2.952 GHz/V; fmin 2.304, 1.860, 2.857 GHz |
| Verilator lint | `verilate` in `rtl/CMakeLists.txt`, `-Wall` | clean; one waiver, WDATA bits 7:6 unused (reserved) |
| synthesis, Yosys 0.69 with read_slang, generic gates, commit e959593 | `make rtl-synth` | cells = 976, latches = 0, no logic loop (`check -assert`); FAST driven by one flop clocked by REF's rising edge (two `select -assert-count` lines in `rtl/synth.ys`) |
| reset test, Icarus 13, commit e959593 | `make logic-reset` | unknown_outputs = 0 (13 output ports, FAST included, during reset and 400 cycles after, twice) |
| search and lock self-check, Icarus 13, ideal ring and divider | `make logic-search` | search_failures = 0 (12 search cases) |
| logic bench of the loop model (model, test parameters `tests/cases/model_tt.txt`, tt 25 C), trim table of commit 4979d09 | `logic_bench --params tests/cases/model_tt.txt --netlist spice/lpf.sp` | failures = 1 in 2.1 s: drift_hot_to_cold (VCTRL leaves the window after the drift, the second review's case S1); exact_count passes (band 12 at all eight phases); cold starts band 18, 13, 8 with trims 6, 7, 6 |
| logic bench as signoff runs it (`bash benches/logic.sh`, and `signoff sim signoff/pll.toml logic`), commit e959593, model, parameters `tests/cases/model_tt_bench.txt` (a model bench run at tt 25 C, cells of commit fd6c5bb, with pump rows at trims 7 and 17 from the pump bench), trim table from the seven oscillator tables | `logic_bench --params tests/cases/model_tt_bench.txt --netlist spice/lpf.sp` | failures = 0 of 21 cases in 3.0 s (run_s 4.2 s under signoff); cold starts band 19, 12, 7 with trims 13, 11, 10, VCTRL 126.5 to 146.9 mV inside the window; drift_cold_to_hot and drift_hot_to_cold 10.3 and 75.9 mV inside the window; FAST against the status register's state in 454 to 916 cycles a case, 0 wrong: 32 cycles from the 5th REF edge after each release, 32 after EN's return and after the relock command, 15 where EN or `rst_n` cut BIAS |
| the same with `tests/faults/search_count.patch` applied, `tests/cases/model_tt_bench.txt` | a copy of the work tree (`git worktree`), built there | failures = 4: the three cold starts one band fast and exact_count (band 11 at all eight phases) |
| the same with `tests/faults/search_count.patch` applied | `patch -p1` on a copy of the work tree, built there | logic_bench failures = 4: exact_count (band 11 at all eight phases), cold_start_n14 (band 11), cold_start_n16 (band 7), drift_hot_to_cold; `make logic-search` search_failures = 10 |
| the same with FAST held one cycle into SEARCH (`fast <= next == BIAS \|\| state == BIAS`), commit e959593 | a copy of the work tree, built there | failures = 4: every FAST case (each whole BIAS gives 33 cycles of FAST, high in the first cycle after BIAS) |
| the same with FAST from `next` without a flop (`assign fast = next == BIAS`) | a copy of the work tree, built there | failures = 4: every FAST case (FAST a cycle early, in OFF's last cycle); `make rtl-synth` fails its FAST flop assertion |
| the same with FAST raised only from OFF (never on a relock) | a copy of the work tree, built there | failures = 1: fast_relock (one pulse, 32 cycles of BIAS with FAST low) |
| the same with FAST left out of the asynchronous reset | a copy of the work tree, built there | failures = 1: fast_reset (FAST high through `rst_n` low); `make logic-reset` unknown_outputs = 1 |

On the test parameters the search takes band 18 at N = 12 (0.42% below the target at VMID) and band 13 at
N = 14 (1.57% below, inside the threshold range of 1.5 to 1.9%, so band 12 or 13 by phase). Both lock: 1.775 us
with VCTRL 0.357 V and 1.835 us with VCTRL 0.374 V. The test parameters hold a fitted oscillator bank, not a bench
table; only the trim table is of commit 4979d09.

The self-check drives an ideal ring whose band frequencies follow fastest / (1 + 0.035 x band) and a divider
that behaves as the TSPC (FB high while held, first rise on the N-th ring edge after release, 0.2 ns delay). Its
ring edges sit 0.1 ns after the REF grid, so the 32nd FB rise of a band exactly on target comes 0.014 ns after
the 32nd REF edge; a second case at 0.25 ns puts it 0.164 ns after. The previous search, with the window closed
on that REF edge, reads W - 1 in both and fails six cases. It covers a band exactly on target at each ratio (two
phases at N = 14),
bands 0.2% fast, 0.2%, 0.8% and 1.2% slow (taken), 3% slow (not taken), a band 1.45% slow that its trial takes
and the final check reads W - 1 (kept, no CAL_FAIL), targets above and below the bank, LOCK with an exact FB, LOL
on PERR in 4 of 16 cycles with the output kept, LOCK returning after it, the watchdog with REF stopped for 80 ns,
and OUTEN staying low through every relock. The closed loop around the logic is the logic bench's, in the loop
model.

## Timing constraints

REF is 250 MHz and both of its edges clock flops (HOLD, PRESET and the PERR and count samples on the falling
edge). FB clocks the feedback counter and the watchdog. Its highest rate is the fastest band divided by 12
during the search, 579 MHz at ff -40 C with the oscillator of commit 4979d09 (6.952 GHz / 12). The two clocks are asynchronous,
and every path between them passes through the crossings above.

## Driving the logic from the model

- Start with `rst_n` high, evaluate, then drive it low and evaluate, because the asynchronous resets act on
  the falling edge. Verilator starts every flop at 0, and the reset sets HOLD to 1 and TRIM to 7.
- Toggle `ref_clk` and `fb_clk` at their edge times and evaluate after each change. Both edges of REF are used.
  Only the rising edge of FB is used, but FB must still fall between its rises.
- Set PERR before the falling REF edge that follows the comparison. The logic samples it there.
- Read BAND, TRIM, MDIV, DIV_RSTB, BIAS_EN, FAST, OUTEN and CAL_FAIL after a rising REF edge, and HOLD and PRESET
  after a falling one. LOCK and LOL can also change on an FB edge, through the watchdog.
