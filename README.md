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

## Results

Every figure below is from the schematic (no block is drawn), or from the loop model on parameters simulated from
it. The tables come from one rehearsal of CI on a clean clone of commit 23f51ab (`.ci/run`, which ends with
`signoff run signoff/pll.toml`; 74 minutes on 8 cores), except two runs of the final version: that rehearsal's
model bench stopped at ss -40 C (the .ac run of VCTRL's device capacitance found no operating point at 0.55 V)
and its loop bench at ff -40 C (its search stage left out a band that the model's search visits); both are mended
(failure notes), and the two columns marked below come from the mended bench run once at that point outside CI.
The oscillator's figures come from its bench, `benches/vco.py`; the pump's from `benches/pump.py` (trim 15); the
model's from `benches/loop.py model`, which measures every block at the point and runs the loop model; the loop's
from `benches/loop.py loop`, which measures what the model's N = 14 cold start needs and goes on to the whole
transistor loop from that start with about 90 ps of phase error.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest band frequency, GHz (<= 3.0) | 2.369 | 2.226 | 1.976 | 1.862 | 2.847 | 2.680 |
| highest band frequency, GHz (>= 4.0) | 5.535 | 5.049 | 4.579 | 4.220 | 6.825 | 6.161 |
| least band overlap, % (>= 10) | 81.8 | 79.6 | 69.1 | 65.7 | 90.0 | 88.4 |
| lock voltage margin after a full supply drift, mV (>= 0, own row) | 48.5 | 50.5 | 26.3 | 40.0 | 33.0 | 68.9 |
| pushing, MHz/V (<= 100, own row) | 1 | 59 | 6 | 4.5 | 1 | 14 |
| Kvco at VMID in the 3.5 GHz band, GHz/V | 1.53 | 1.46 | 1.45 | 1.28 | 1.69 | 1.72 |
| Kvco spread over VMID +- one band step, % (plan 20) | 15.9 | 5.1 | 15.1 | 9.6 | 10.7 | 5.6 |
| reach from VMID, band steps (plan 1.5) | 2.52 | 2.62 | 1.81 | 1.54 | 4.07 | 3.99 |
| oscillator bench run time, s (plan 400) | 1370 | 1264 | 1631 | 1239 | 1381 | 1225 |

The oscillator's rows are met at all six points. Its tables and pushing are not yet what the review asks for
(settled staircases and a local fit for Kvco, pushing in every band the supply-jitter figure uses); an attempt with
faster-settling varactor gates failed drift_reach at ff -40 C (attempt record for the oscillator tables).

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| worse slope against DC Icp, % (<= 10, own row) | -2.01 | -3.32 | -1.45 | -2.43 | -2.73 | -4.62 |
| charge at zero skew, fC (<= 0.2, own row) | 0.026 | 0.020 | 0.023 | 0.015 | 0.031 | 0.026 |
| charge at +-5 ps against the slope's, % (<= 20, own row) | 3.4 | 4.7 | 4.1 | 3.8 | 4.5 | 4.9 |
| reset pulse, ps (plan 50 to 80) | 51.0 | 60.5 | 65.5 | 77.3 | 41.3 | 49.0 |
| settling from power-up, ns (<= 128, own row) | 44.4 | 47.9 | 54.5 | 59.1 | 34.8 | 37.7 |
| settling after a trim step, ns (<= 128, own row) | 4.9 | 9.4 | 6.8 | 13.0 | 3.4 | 6.7 |
| pump bench run time, s (plan 100) | 102 | 100 | 99 | 94 | 93 | 91 |

Every pump row is met. The transfer now includes skews of +-2, +-5, +-10 and +-20 ps, and every figure is made by
the measurement library from the saved waves; a slope below the DC current reads negative.

| row (limit) | tt -40 C | tt 125 C | ss -40 C (1) | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| least closed-loop bandwidth, MHz (>= 6) | 5.56 | 6.17 | 6.15 | 6.84 | 3.75 | 4.84 |
| greatest closed-loop bandwidth, MHz (<= 12) | 9.56 | 11.14 | 8.62 | 9.50 | 10.49 | 11.50 |
| least phase margin, deg (>= 55) | 58.8 | 57.8 | 59.6 | 58.7 | 50.7 | 55.0 (54.96) |
| lock from cold start, us (<= 3) | 1.86 | 1.80 | 1.87 | 1.80 | 1.84 | 1.79 |
| supply-induced jitter, ps pp (<= 15) | 0.12 | 3.50 | 1.25 | 4.72 | 0.02 | 1.25 |
| model bench run time, s (plan 500) | 1080 | 875 | 687 | 619 | 964 | 967 |

(1) The final version's model bench, run once at ss -40 C outside CI.

The model now adds the devices' capacitance on VCTRL (varactor channels, pump switches, preset gates, from an .ac
run at 10 MHz) to C2; it takes about 2 deg of margin, which brings ff 125 C from 56.0 to 54.96 deg. Lock time,
the greatest bandwidth and the supply-induced jitter are met at every point. The least bandwidth and the margin
miss at single (ratio, band) pairs that lock near the top of the window, where the fine tune's slope falls
(ratio 14, band 27 at ff -40 C); they stand on the pending list after six recorded attempts.

| row (limit) | tt 25 C | ss 125 C | ff -40 C (2) |
|---|---|---|---|
| phase error over the last 20 cycles, ps (<= 20) | 2.49 | 4.64 | 2.46 |
| oscillator cycles a reference cycle minus N (0) | 0 | 0 | 0 |
| judged cycles with pump charge of the wrong sign (0) | 0 | 0 | 0 |
| judged cycles above / below the resting point (>= 5 each) | 13 / 43 | 12 / 45 | 11 / 41 |
| static phase offset, ps (+-5, own row) | -0.54 | -2.52 | +0.42 |
| loop gain, transistors over model (0.9 to 1.1, own row) | 1.065 | 1.081 | 1.069 |
| reference spur, dBc (<= -35) | -77.5 | -75.1 | -78.0 |
| supply power in lock, mW (<= 12 at tt) | 1.79 | 1.53 | 2.14 |
| model against transistors after the phase step, % of the step (<= 20) | 2.90 | 6.83 | 3.93 |
| VCTRL's device capacitance at the preset, fF | 94.8 | 78.5 | 136.8 |
| first phase error, ps; REF cycles run | 88.4; 81 | 89.3; 82 | 87.4; 74 |
| time step of the transistor loop, ps | 3 | 3 | 2 |
| model stage of the loop bench, s (plan 150) | 330 | 283 | 344 |
| transistor loop run time, s | 1136 | 1104 | 1341 |
| loop bench run time, s (plan 1700) | 1614 | 1533 | 1854 |

(2) The final version's loop bench, run once at ff -40 C outside CI, beside the model bench at ss -40 C.

The dividers now start in one known state, so the first phase error is the planned one (88 to 89 ps), and the run
lasts the model's settling to within 5 ps plus the 20 measured cycles. lock_sign judges every compared cycle more
than 3 ps from the loop's resting point; with VCTRL and the C1 node mirrored on the tt waveform every one of the
59 judged cycles counts. The loop model runs a 3 us cold start in 0.022 s of CPU (`pllmodel figures` in the final version's model bench
at ss -40 C); the transistor loop at tt took 1136 s for 354 ns in the rehearsal, about 9600 s for 3 us, so the
model runs about 4 x 10^5 times faster.

The logic bench (`bash benches/logic.sh`: 17 self-checking cases around the model and the Icarus search checks)
reports no failure in the rehearsal, and the reset test in Icarus finds no unknown output. Both planted faults are
in the configuration; the rehearsal caught search_count (17 failures) and could not judge filter_return, since
supply_jitter had no figure at ss -40 C without it. Random jitter, the mismatch spur and the stock-flow rows are
not built yet.

![tuning curves at typical](doc/plots/tuning_tt.png)
![lock transient at typical](doc/plots/lock_tt.png)

The plots are made by `tools/plots.py` (`make plots`) from the oscillator bench at tt 25 C (cells of commit fd6c5bb)
and from the loop bench at tt 25 C of the previous version (loop notes), both run outside CI; the lock plot shows
the model's step beside the transistors'.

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
| `make tables` | regenerates the gm/ID and delay tables in `tools/tables` |
| `make plots` | regenerates the plots in `doc/plots` from the runs in `build/runs` (needs matplotlib) |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `pfd`, `cp`, `lpf`, `vco_cell`, `vco` (the ring), `div2`, `c2c`, `tspc_div`, `bias`, and the top `pll` |
| `benches/` | plain ngspice decks for each block; the oscillator bench `vco.py` and its shared deck writer `oscillator.py`; the pump transfer bench `pump.py`; the model and loop benches `loop.py` with the loop deck `loop_tran.sp`; the logic bench `logic.sh`; behavioural blocks for bring-up in `benches/behavioural` (never in the product) |
| `rtl/` | the logic in SystemVerilog, its trim-table generator and input tables, synthesis script and Icarus benches |
| `model/` | the event-driven loop model around the Verilated logic (`pllmodel`), the logic bench (`logic_bench`), their tests |
| `measure/` | the measurement library (C++17) and its tool `measure`, which the bench scripts call for every figure; its tests |
| `tools/` | the ngspice runner, the table generator and its tables, the plot script |
| `signoff/` | the configuration, the specification's locked limits, and the pending list |
| `doc/` | design notes for each block, the design failures, the review table, run attempts |
| `tests/` | test inputs in `tests/cases`, planted faults in `tests/faults` |
