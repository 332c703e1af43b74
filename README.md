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
it, in one CI run of this version on a clean clone (`signoff run signoff/pll.toml`). That run ended SIGNOFF FAIL because its pending list was the previous one and the planted filter fault could not be judged while supply_jitter missed at ss -40 C; `signoff/pending` now lists each item that it failed, and no SIGNOFF OPEN run of the final commit was made here.
That run was made on commit e03c51c. Its model bench at ss -40 C stopped when the pump transfer deck found no operating point at trim 5; the decks now carry a 1 GOhm shunt on every node, and that column comes from a separate run of `python3 benches/loop.py model --corner ss --temp -40` with it (the other columns were not rerun with it; by estimate the shunt leaks about 0.3 nA from VCTRL, about 0.001 fC a cycle). After that run the model and loop benches measure the pump at the lowest and the highest trim that the table names, not at every one, to bring CI's time under its limit; the trims between are interpolated (linear within 0.11% at tt), so the model's figures of this version can differ from those below by about that much. The oscillator's figures come from its bench, `benches/vco.py`; the pump's from `benches/pump.py`
(trim 15); the model's from `benches/loop.py model`, which measures every block at the point and runs the loop
model; the loop's from `benches/loop.py loop`, which goes on to the whole transistor loop from the model's lock at
N = 14 with about 100 ps of phase error.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest band frequency, GHz (<= 3.0) | 2.359 | 2.239 | 1.957 | 1.860 | 2.857 | 2.722 |
| highest band frequency, GHz (>= 4.0) | 5.577 | 5.175 | 4.570 | 4.283 | 6.952 | 6.388 |
| least band overlap, % (>= 10) | 82.3 | 79.7 | 69.9 | 67.5 | 90.0 | 88.0 |
| lock voltage margin after a full supply drift, mV (>= 0, own row) | 70.0 | 81.3 | 72.3 | 32.0 | 40.6 | 68.0 |
| pushing, MHz/V (<= 100, own row) | 74 | 45 | 238 | 74 | 36 | 3 |
| Kvco at VMID in the 3.5 GHz band, GHz/V | 2.41 | 2.02 | 1.90 | 1.84 | 2.95 | 2.16 |
| Kvco spread over VMID +- one band step, % (plan 20) | 9.5 | 7.4 | 31.5 | 20.5 | 5.5 | 7.1 |
| reach from VMID, band steps (plan 1.5) | 2.05 | 2.63 | 1.00 | 1.47 | 3.84 | 3.65 |
| oscillator bench run time, s | 1005 | 907 | 1153 | 890 | 951 | 864 |

The oscillator's own rows (band_low, band_high, band_overlap, drift_reach) are met at all six points. Pushing is met at five; at ss -40 C the bias block's tail moves 0.33% for 10 mV, against the 0.12% that the plan allows, and the ring follows.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| UP slope against DC Icp, % (<= 10, own row) | 1.63 | 1.58 | 1.33 | 1.33 | 1.71 | 1.79 |
| DN slope against DC Icp, % (<= 10, own row) | 0.30 | 0.39 | 0.13 | 0.21 | 0.56 | 0.64 |
| charge at zero skew, fC (<= 0.2, own row) | 0.011 | 0.007 | 0.007 | 0.002 | 0.026 | 0.012 |
| settling from power-up, ns (<= 128, own row) | 44.3 | 47.7 | 54.3 | 58.9 | 34.8 | 37.6 |
| settling after a trim step, ns (<= 128, own row) | 5.0 | 9.2 | 6.9 | 12.7 | 3.5 | 6.6 |
| pump bench run time, s | 151 | 162 | 147 | 143 | 129 | 138 |

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| least closed-loop bandwidth, MHz (>= 6) | 1.60 | 3.97 | 1.20 | 3.83 | 2.26 | 4.41 |
| greatest closed-loop bandwidth, MHz (<= 12) | 8.63 | 6.09 | 9.14 | 7.23 | 8.58 | 6.74 |
| least phase margin, deg (>= 55) | 37.4 | 57.4 | 36.2 | 60.3 | 39.1 | 54.2 |
| lock from cold start, us (<= 3) | 1.86 | 1.82 | 1.84 | 1.81 | 2.01 | 1.81 |
| supply-induced jitter, ps pp (<= 15) | 4.81 | 2.34 | 16.85 | 11.09 | 2.25 | 2.37 |
| model bench run time, s | 1530 | 1318 | 1539 | 1151 | 1221 | 1322 |

Lock time is met at every point. Supply-induced jitter is met at five points; at ss -40 C, where the oscillator's pushing is 238 MHz/V, it reads 16.85 ps against 15. The least bandwidth and margin come from bands that hold a target near the top of the control window, where the varactor's slope falls (at tt -40 C, N = 14, band 16 locks at 0.463 V with 0.37 GHz/V); the bands that the search picks lie near VMID, and a trim per (ratio, band) can't serve both ends of a band. The bandwidth, margin and supply-jitter rows stand on the pending list.

| row (limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| phase error over the last 20 cycles, ps (<= 20) | 15.3 | 69.9 | 16.1 |
| oscillator cycles a reference cycle minus N (0) | 0 | 0 | 0 |
| cycles with pump charge of the wrong sign (0) | 0 | 0 | 0 |
| reference spur, dBc (<= -35) | -63.1 | -53.7 | -59.7 |
| supply power in lock, mW (<= 12 at tt) | 1.78 | 1.52 | 2.13 |
| model against transistors after the phase step, % of the step (<= 20) | 6.7 | 63.4 | 6.3 |
| cycles to settle within 20 ps, transistors | 9 | 35 | 8 |
| cycles to settle within 20 ps, model | 11 | 12 | 10 |
| preset correction from the pre-run, mV | 0.26 | 4.48 | 1.12 |
| transistor loop run time, s | 619 | 592 | 598 |
| loop bench run time, s | 2385 | 2038 | 2163 |


At ss the transistor loop locks 3.6 mV below the preset that its pre-run corrected, so the loop starts about 0.2% off frequency and its phase error runs to -70 ps before it returns; the model, started on target, settles in 12 cycles. The cause of the offset between the pre-run and the closed loop at ss has not been traced, and lock_corners and model_agreement stand on the pending list with these figures. The loop model runs a 3 us cold start in 0.021 s of CPU (`pllmodel` at tt 25 C on the test parameters of the model notes); the transistor loop above took 619 s for 157 ns at tt, about 12 000 s for 3 us, so the model runs about 5 x 10^5 times faster.

The logic bench (`bash benches/logic.sh`: 17 self-checking cases around the model, parameters from a model bench run at tt 25 C) reports no failure, and the reset test in Icarus finds no unknown output. Random jitter, the mismatch spur and the stock-flow rows are not built yet.

![tuning curves at typical](doc/plots/tuning_tt.png)
![lock transient at typical](doc/plots/lock_tt.png)

The plots are made by `tools/plots.py` (`make plots`) from the oscillator bench at tt 25 C and from the loop bench at tt 25 C (run D of `doc/notes/loop.md`, made before the CI run on an earlier trim table); the lock plot shows the model's step beside the transistors'.

## Use

The project needs the sign-off command `signoff`, installed on the machine, and the kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on
the pending list (`signoff/pending`), which the run prints.

| command | what it does |
|---|---|
| `make` | the model bench at typical: every block measured, the loop model's figures and its cold-start lock |
| `make model CORNER=ss TEMP=-40` | the model bench at one point |
| `make loop` | the loop bench at typical: the model bench, then the whole transistor loop from the model's lock, compared with the model |
| `make test` | what CI runs: the C++ tests through ctest, then `signoff run signoff/pll.toml` |
| `make build` | builds the measurement tool, the Verilated logic, the model and the logic bench in `build/cmake` |
| `make vco CORNER=ss TEMP=-40` | the oscillator bench at one point |
| `make cp_tb CORNER=ff` | one block bench (also `pfd_tb`, `pfd_window_tb`, `cp_start_tb`, `div_tb`, `c2c_tb`, `tspc_tb`, `bias_tb`, `preset_tb`); `python3 benches/pump.py --corner ss --temp -40` runs the pump transfer bench |
| `make rtl-synth`, `make logic-reset`, `make logic-search` | the logic's synthesis with Yosys (no latch), its reset test and its search self-check in Icarus |
| `make trim-table` | the pump trim table from oscillator bench runs at tt 25, ss 125 and ff -40 C (about 40 minutes) |
| `make tables` | regenerates the gm/ID and delay tables in `tools/tables` |
| `make plots` | regenerates the plots in `doc/plots` from fresh runs |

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
