# EbeFabricClock

EbeFabricClock is an integer-N charge-pump PLL that clocks the network-on-chip fabric of a switch die. It makes
3.0, 3.5 and 4.0 GHz from a 250 MHz reference (N = 12, 14, 16) with a current-mode-logic ring oscillator, and is
designed at transistor level on the ASAP7 predictive FinFET models at 0.7 V +-5%, from -40 to 125 C. It is a
pre-layout design: resistors and capacitors are ideal with the corner's spread, and every local net carries
0.15 fF of wire load. Its logic calibrates it from a cold start: the band is found by counting, the pump current
is trimmed for the band and ratio, and lock is detected and watched.

```
REF 250 MHz ─►┌─────┐ UP,UPB ┌───────┐  VCTRL  ┌──────────────────┐ OUTP,N ┌─────┐
              │ PFD │───────►│  CP   │────┬───►│ VCO: 4 CML stages│───┬───►│ c2c │─► CLKOUT 3.0-4.0 GHz
      FB ────►│HOLD │ DN,DNB │+opamps│    │    │ R loads, tails,  │   │    │OUTEN│   (gated until LOCK)
              └──┬──┘        └───▲───┘ ┌──┴──┐ │ varactor, 5b bank│   │    └─────┘
            PERR │        TRIM<4:0>    │ LPF │ └───▲─────────▲────┘   │
                 ▼                     │to VDD│ BAND<4:0>   VBN       ▼
   logic on REF: sequencer, band       └─────┘                    ┌────────┐ ┌─────┐ ┌──────────┐
   search, pump trim, lock and LOL,   PRESET: VCTRL and C1 node   │ ÷2 CML │►│ c2c │►│ TSPC ÷M  │─► FB
   registers; REF watchdog on FB      to VMID (buffered)          └────────┘ └─────┘ │ M=6,7,8  │
   bias: VBN_VCO (replica-held), VBN_DIV, VBN_C2C, IREF, VMID                         │ RSTB     │
                                                                                      └──────────┘
```

The loop filter's capacitors return to VDD and VMID is taken from VDD, and the oscillator's MOS varactors (gate on
the output, channel on VCTRL) see the output level less VCTRL. Above the loop's zero the control voltage therefore
follows the supply as the oscillator's outputs do, and supply ripple does not reach the tuning element. The tails
are held by a replica stage against a supply-independent reference, so the swing and the stage delay do not
follow VDD either.

The logic (`rtl/`) runs on REF: after 32 cycles of bias it searches the band by successive approximation with
an exact count of FB edges in a 32-cycle window, sets the pump trim from a table indexed by ratio and band,
releases the loop on REF's falling edge and enables the output once lock is seen. Its registers are listed in
`doc/notes/logic.md`. The loop model (`model/`) is an event-driven simulator around the Verilated logic; it takes
every parameter from block simulations at the corner and temperature it is run at.

The datasheet, `doc/datasheet.md`, gives the ports, registers, operating modes and start-up sequence, every row of
the specification at each corner with its margin and run, the jitter budget by source, the mismatch figures and
each margin with every wire load doubled.

## Results

Every figure below is from the schematic (no block is drawn), or from the loop model on parameters simulated from
it. The tables come from one run of CI on a clean clone of commit 8d40f89 (`.ci/run`, which ends with
`signoff run signoff/pll.toml`; 70.1 minutes on 8 cores and 6.6 CPU-hours, spec check 2948 s, planted faults
1196 s; it ended SIGNOFF OPEN). Its figures equal those of the CI run of commit 185dda8, which the datasheet
cites, to the last printed digit, and those of the earlier run of commit 10bc4d6 for every row that run had. The oscillator's figures come from its bench, `benches/vco.py`; the pump's from `benches/pump.py`
(trim 15); the model's from `benches/loop.py model`, which measures every block at the point, the supply's path at
20 MHz and the noise sources among them, and runs the loop model; the loop's from `benches/loop.py loop`, which
measures what the model's N = 14 cold start needs and goes on to the whole transistor loop from that start with
about 90 ps of phase error.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest band frequency, GHz (<= 3.0) | 2.364 | 2.215 | 1.977 | 1.858 | 2.829 | 2.659 |
| highest band frequency, GHz (>= 4.0) | 5.553 | 5.061 | 4.608 | 4.241 | 6.828 | 6.163 |
| least band overlap, % (>= 10) | 82.8 | 80.5 | 71.1 | 67.3 | 90.4 | 88.8 |
| lock voltage margin after a full supply drift, mV (>= 0, own row) | 48.8 | 42.2 | 36.9 | 37.8 | 43.4 | 76.5 |
| worst pushing over the lock bands, MHz/V (<= 100, own row) | 2.1 | 57.4 | 11.0 | 17.3 | 3.7 | 15.3 |
| alternation of segment slopes, % (<= 8, own row) | 1.54 | 1.81 | 1.85 | 0.75 | 2.10 | 1.14 |
| Kvco at VMID in the 3.5 GHz band, GHz/V | 1.58 | 1.50 | 1.50 | 1.32 | 1.76 | 1.77 |
| Kvco spread over VMID +- one band step, % (plan 20) | 18.5 | 4.5 | 18.0 | 11.9 | 6.1 | 2.7 |
| reach from VMID, band steps (plan 1.5) | 2.50 | 2.72 | 1.83 | 1.65 | 3.96 | 4.18 |
| oscillator bench run time, s (plan 500) | 546 | 567 | 515 | 497 | 591 | 541 |

The oscillator's rows are met at all six points. The coupled varactor gates' resistors are 20 kOhm (time constant
0.8 ns) and the ring's loads 670 Ohm against their conductance, so each band's rows come from one staircase of
settled equal steps and Kvco from a local least-squares fit; pushing is fitted within +-10 mV in every band the
search may lock in (attempt record for the oscillator tables). The staircase lies -0.0051 to -0.0004% from separately
settled points read from 12 ns at tt 25 C (band 11, five voltages, 0.02% asked; oscillator bench outside CI,
tree of commit 9bcb810). The bench takes up to 18% over its plan's time in this run, eight benches at once (pending
vco_run_time).

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| worse slope against DC Icp, % (<= 10, own row) | 2.01 | 3.32 | 1.45 | 2.43 | 2.73 | 4.62 |
| charge at zero skew, fC (<= 0.2, own row) | 0.026 | 0.020 | 0.023 | 0.015 | 0.031 | 0.026 |
| charge at zero skew over Icp, ps (<= 2.5, own row) | 0.69 | 0.45 | 0.71 | 0.41 | 0.69 | 0.49 |
| zero-charge skew, ps | 0.71 | 0.47 | 0.72 | 0.42 | 0.71 | 0.52 |
| charge at +-5 ps against the slope's, % (<= 20, own row) | 3.4 | 4.7 | 4.1 | 3.8 | 4.5 | 4.9 |
| reset pulse, ps (plan 50 to 80) | 51.0 | 60.5 | 65.5 | 77.3 | 41.3 | 49.0 |
| settling from power-up, ns (<= 128, own row) | 44.4 | 47.9 | 54.5 | 59.1 | 34.8 | 37.7 |
| settling after a trim step, ns (<= 128, own row) | 4.9 | 9.4 | 6.8 | 13.0 | 3.4 | 6.7 |
| pump bench run time, s (plan 100) | 65 | 64 | 66 | 63 | 67 | 60 |
| coarse bank's worst bit against its binary share, % (<= 20, own row) | 6.95 | 7.21 | 6.74 | 6.92 | 7.36 | 7.63 |
| bank bench run time, s | 154 | 162 | 165 | 123 | 129 | 95 |

Every pump row is met, and the pump bench is inside its plan. The bank bench (`benches/bank.py`) runs band 0 and
each single-bit band at VMID and compares each bit's period step with its binary share; it catches the planted
exchange of bits 3 and 4 (148.7% at ss 125 C), which band_overlap can't see.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| least closed-loop bandwidth, MHz (>= 6) | 5.40 | 8.31 | 6.30 | 8.47 | 7.75 | 8.13 |
| greatest closed-loop bandwidth, MHz (<= 12) | 9.73 | 9.90 | 8.50 | 9.70 | 9.69 | 11.08 |
| least phase margin, deg (>= 55) | 58.7 | 58.7 | 59.9 | 58.5 | 57.4 | 57.3 |
| lock from cold start, us (<= 3) | 1.82 | 1.81 | 1.86 | 1.78 | 1.79 | 1.80 |
| supply-induced jitter at CLKOUT, ps pp (<= 15; stretch 8) | 4.37 | 7.27 | 8.24 | 14.98 | 3.12 | 5.07 |
| ring's answer at 20 MHz, largest over the lock bands, MHz/V (plan 70) | 46.9 | 105.6 | 97.1 | 232.8 | 34.0 | 60.2 |
| random jitter, ps rms, estimate (<= 5) | 8.01 | 10.18 | 6.86 | 9.25 | 7.38 | 9.54 |
| reference spur with the worst of ten mismatch seeds, dBc (<= -35) | -58.7 | -65.4 | -61.6 | -68.2 | -55.6 | -61.9 |
| largest static phase error over the seeds, ps (plan 10) | -200.0 | +103.3 | -182.5 | +85.9 | -220.6 | +122.1 |
| model bench run time, s (plan 800) | 1389 | 1261 | 1891 | 1267 | 1809 | 1648 |

The supply-induced jitter is the model's CLKOUT time error for 10 mV at 20 MHz, from the ring's frequency answer
and the dividers' and output converter's delay answers measured open loop on transistors in each lock band. It
meets the specification at every point, by 0.1% at ss 125 C, where the ring answers 194 to 233 MHz/V against the
plan's 70 (pending supply_20mhz, 13 recorded attempts). At N = 14 the model lies within 3% of the locked
transistor loop with the same ripple at tt 25, ss 125, ss -40 and ff -40 C (`make ripple`, outside CI; loop
notes). Random jitter is an estimate from the ring's impulse sensitivity function and `.noise` of every source
(noise notes); the VCO's share, set by the bias block's noise on the tails' common gate, holds 6.82 to 10.15 ps of
it, and the row is pending after three recorded attempts. The least bandwidth misses at tt -40 C (5.40 MHz,
pending, six recorded attempts). The mismatch spur meets its row by 20.6 dB or more, but the static phase error
with mismatch is 86 to 221 ps against the plan's 10: the pump's current follows its devices' threshold offsets
(Icp 8.6 to 86 uA over the seeds at tt 25 C against 32 uA). A resized pump that holds Icp within 8% and the
offset within 8.9 ps of Icp over the seeds is recorded but not yet in this version (pending pump_matching). At the
typical point the model reads 6.59 ps of supply-induced jitter (own row) and a worst-seed spur of -61.6 dBc. The
model bench, ten mismatch seeds now included (105 to 198 s of it), takes 1261 to 1891 s against its plan's 800 s
(pending). With every wire load doubled (0.30 fF; `make wire2`, outside CI; datasheet, section
Wire loads doubled) supply_jitter at ss 125 C reads 16.18 ps against 15 and fails (pending wire_loads_doubled);
every other binding row met at 0.15 fF stays met.

| row (limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| phase error over the last 20 cycles, ps (<= 20) | 2.47 | 3.82 | 2.85 |
| oscillator cycles a reference cycle minus N (0) | 0 | 0 | 0 |
| judged cycles with pump charge of the wrong sign (0) | 0 | 0 | 0 |
| judged cycles above / below the zero-charge point | 14 / 56 | 12 / 66 | 12 / 49 |
| static phase offset: the zero-charge point, ps (+-5, own row) | +2.17 | +1.45 | +2.27 |
| zero-charge line's slope over the pump bench's | 1.06 | 1.02 | 0.98 |
| loop gain, transistors over model (0.9 to 1.1, own row) | 0.970 | 1.037 | 1.016 |
| reference spur, dBc (<= -35) | -77.7 | -75.5 | -75.8 |
| supply power in lock, mW (<= 12 at tt) | 1.75 | 1.50 | 2.10 |
| model against transistors after the phase step, % of the step (<= 20) | 3.84 | 2.32 | 2.37 |
| VCTRL's device capacitance at the preset, fF | 96.6 | 80.3 | 135.5 |
| first phase error, ps; REF cycles run | 90.0; 80 | 89.6; 80 | 89.8; 73 |
| time step of the transistor loop, ps | 3 | 3 | 3 |
| model stage of the loop bench, s | 293 | 233 | 285 |
| transistor loop run time, s | 1524 | 1521 | 1258 |
| loop bench run time, s (plan 1350) | 1995 | 1911 | 1686 |

lock_sign judges each cycle from the loop's zero-charge point, where a least-squares line of net pump charge
against phase error crosses zero, and the static offset reports that point; the line's slope lies within 20% of
the pump bench's at the loop's trim. The loop's zero lies 1.0 to 1.5 ps above the pump bench's zero-charge skew,
which drives FB with REF's slower edge (pending pump_zero_edge). The loop model runs a 3 us cold start in 0.022 s
of CPU, about 4 x 10^5 times faster than the transistor loop.

The logic bench reports no failure and the reset test finds no unknown output. All three planted faults are
caught: search_count by the logic bench (17 failed checks), bank_swap by the bank bench (148.7 to 153.2%
against 20), filter_return by the supply-induced jitter at the typical point (94.8 ps against 15; own row
supply_jitter_typical). The run ended SIGNOFF OPEN, every failure on the pending list; the stock-flow rows are not
built yet. CI took 70.1 minutes against the plan's 55 (pending ci_time): the spec phase took 49 minutes and the
faults 20. signoff gives each planted fault an
equal share of the cores, so the filter fault is caught at the typical point alone: six model runs at two cores
would take about 70 minutes.

![tuning curves at typical](doc/plots/tuning_tt.png)
![lock transient at typical](doc/plots/lock_tt.png)

The plots are made by `tools/plots.py` (`make plots`) from the oscillator bench at tt 25 C (cells of commit fd6c5bb)
and from the loop bench at tt 25 C of an earlier version (loop notes), both run outside CI, before the oscillator's
second attempt; the lock plot shows the model's step beside the transistors'.

## Use

The project needs the sign-off command `signoff`, installed on the machine, and the kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on
the pending list (`signoff/pending`), which the run prints.

| command | what it does |
|---|---|
| `make` | the model bench at typical: every block measured, the loop model's figures and its cold-start lock |
| `make model CORNER=ss TEMP=-40` | the model bench at one point |
| `make loop` | the loop bench at typical: what the model's N = 14 cold start needs, then the whole transistor loop from that start, compared with the model |
| `make test` | what CI runs: the C++ tests through ctest, then `signoff run signoff/pll.toml` |
| `make build` | builds the measurement tool, the Verilated logic, the model and the logic bench in `build/cmake` |
| `make vco CORNER=ss TEMP=-40` | the oscillator bench at one point |
| `make cp_tb CORNER=ff` | one block bench (also `pfd_tb`, `pfd_window_tb`, `cp_start_tb`, `div_tb`, `c2c_tb`, `tspc_tb`, `bias_tb`, `preset_tb`); `python3 benches/pump.py --corner ss --temp -40` runs the pump transfer bench |
| `make rtl-synth`, `make logic-reset`, `make logic-search` | the logic's synthesis with Yosys (fails on any latch), its reset test and its search self-check in Icarus (the logic bench counts its failures) |
| `make trim-table` | the pump trim table from oscillator bench runs at tt 25 C and at the six points of the rows (about 15 minutes each; seven runs) |
| `make ripple CORNER=ss TEMP=125` | the locked transistor loop with 10 mV at 20 MHz on VDD beside the model's figure (outside CI); `AMPLITUDE=0` runs it without ripple, which must read under 0.3 ps; `make ripple-corners` runs tt 25, ss 125, ss -40 and ff -40 C side by side into `build/ripple_corners.txt` |
| `python3 tools/spicerun.py benches/tail_ripple.sp --corner ss --temp 125` | the oscillator tails' answer to VDD at DC, 3, 20 and 100 MHz (also `tail_step.sp`, `tail_ripple_tran.sp`) |
| `python3 tools/noise_plot.py CSV PNG TITLE` | the output phase noise by source from the model's `pllmodel figures --noise-csv` table (needs matplotlib) |
| `python3 benches/pump.py --corner tt --model-rows --trims 11 --seeds` | the pump transfer at one trim with each of ten mismatch seeds (the model bench runs it at its cold start's trim) |
| `python3 benches/bank.py --corner tt` | the bank bench at one point: each bank bit's period step against its binary share |
| `python3 benches/bias.py --corner ss --temp 125` | the bias bench at one point: VBN_VCO's noise at 1 MHz with the four tails on it, the block's start with FAST high, the tails' settled and 20 MHz answers to VDD, VMID and the block's power |
| `make supply-paths CORNER=ss TEMP=125 BAND=0 VCTRL=0.3277 RATIO=16` | the ring's answer to VDD at 20 MHz whole and with each path held at its DC level in turn (bits, tails, varactor gates, bank switch nodes, VCTRL, loads, dividers, bias block): the breakdown of the oscillator notes |
| `python3 tools/spicerun.py benches/preset_leak.sp --corner ff --temp 125` | the filter's leakage with the preset gates off, beside the preset bench |
| `make wire2`, `make wire2-table` | every row's bench with each wire load doubled (`signoff sim ... --at cwire=0.30e-15`, about an hour on 8 cores, outside CI), then the table of margins at 0.15 and 0.30 fF against a signoff run |
| `make datasheet-plots DATASHEET_SPEC=build/signoff/pll/spec PYTHON=/usr/bin/python3` | the datasheet's plots from a signoff run's folders (needs matplotlib) |
| `/usr/bin/python3 tools/plots.py ripple RUN_FOLDER FIGURES LABEL` | the datasheet's plot of CLKOUT's time error under supply ripple from a `make ripple` run folder and its figures, the model's series beside the transistors' (needs matplotlib) |
| `make tables` | regenerates the gm/ID and delay tables in `tools/tables` |
| `make plots` | regenerates the plots in `doc/plots` from the runs in `build/runs` (needs matplotlib) |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `pfd`, `cp`, `lpf`, `vco_cell`, `vco` (the ring), `div2`, `c2c`, `tspc_div`, `bias`, and the top `pll` |
| `benches/` | plain ngspice decks for each block; the oscillator bench `vco.py` and its shared deck writer `oscillator.py`; the pump transfer bench `pump.py`; the model and loop benches `loop.py` with the loop deck `loop_tran.sp`; the ring's kicked transient and the noise decks `noise.py`; the supply-ripple bench `ripple.py`; the logic bench `logic.sh`; behavioural blocks for bring-up in `benches/behavioural` (never in the product) |
| `rtl/` | the logic in SystemVerilog, its trim-table generator and input tables, synthesis script and Icarus benches |
| `model/` | the event-driven loop model around the Verilated logic (`pllmodel`), the logic bench (`logic_bench`), their tests |
| `measure/` | the measurement library (C++17) and its tool `measure`, which the bench scripts call for every figure; its tests |
| `tools/` | the ngspice runner, the table generator and its tables, the plot script |
| `signoff/` | the configuration, the specification's locked limits, and the pending list |
| `doc/` | the datasheet (`datasheet.md`), design notes for each block, the design failures, the review table, run attempts |
| `tests/` | test inputs in `tests/cases`, planted faults in `tests/faults` |
