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
it, in one rehearsal of CI on a clean clone of the previous version's design (commit 1c62fdf; `.ci/run`, which ends
with `signoff run signoff/pll.toml`; 86 minutes), except the loop table, which comes from the loop benches of the CI
run of this version (commit f2b7635). This version
rebuilt the PFD's output stage (failure notes), which changes the pump's and the loop's figures, not the
oscillator's; the pump and model tables below are the previous version's. The previous rehearsal ended SIGNOFF FAIL
only on its pending list. Both planted faults were caught. The oscillator's figures come from its bench, `benches/vco.py`;
the pump's from `benches/pump.py` (trim 15); the model's from `benches/loop.py model`, which measures every block
at the point and runs the loop model; the loop's from `benches/loop.py loop`, which goes on to the whole
transistor loop from the model's lock at N = 14 with about 100 ps of phase error.

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest band frequency, GHz (<= 3.0) | 2.369 | 2.226 | 1.976 | 1.862 | 2.847 | 2.680 |
| highest band frequency, GHz (>= 4.0) | 5.535 | 5.049 | 4.579 | 4.220 | 6.825 | 6.161 |
| least band overlap, % (>= 10) | 81.8 | 79.6 | 69.1 | 65.7 | 90.0 | 88.4 |
| lock voltage margin after a full supply drift, mV (>= 0, own row) | 48.5 | 50.5 | 26.3 | 40.0 | 33.0 | 68.9 |
| pushing, MHz/V (<= 100, own row) | 1 | 59 | 6 | 4.5 | 1 | 14 |
| Kvco at VMID in the 3.5 GHz band, GHz/V | 1.53 | 1.46 | 1.45 | 1.28 | 1.69 | 1.72 |
| Kvco spread over VMID +- one band step, % (plan 20) | 15.9 | 5.1 | 15.1 | 9.6 | 10.7 | 5.6 |
| largest over smallest chord slope in the picked bands | 1.35 | 1.15 | 1.46 | 1.15 | 1.33 | 1.16 |
| reach from VMID, band steps (plan 1.5) | 2.52 | 2.62 | 1.81 | 1.54 | 4.07 | 3.99 |
| oscillator bench run time, s | 919 | 826 | 1078 | 803 | 908 | 781 |

The oscillator's rows (band_low, band_high, band_overlap, drift_reach, vco_pushing) are met at all six points.
The ring's tail, its bias replica and the VBN_VCO diode at l=160n took the pushing at ss -40 C from +244.5 to
+6 MHz/V (oscillator failure notes).

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| UP slope against DC Icp, % (<= 10, own row) | 1.46 | 1.39 | 1.15 | 1.14 | 1.55 | 1.62 |
| DN slope against DC Icp, % (<= 10, own row) | 0.22 | 0.26 | 0.06 | 0.08 | 0.46 | 0.52 |
| charge at zero skew, fC (<= 0.2, own row) | 0.023 | 0.017 | 0.019 | 0.011 | 0.038 | 0.023 |
| settling from power-up, ns (<= 128, own row) | 44.4 | 47.9 | 54.5 | 59.1 | 34.8 | 37.7 |
| settling after a trim step, ns (<= 128, own row) | 4.9 | 9.4 | 6.8 | 13.0 | 3.4 | 6.7 |
| pump bench run time, s | 135 | 151 | 136 | 131 | 139 | 150 |

| row (limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| least closed-loop bandwidth, MHz (>= 6) | 5.55 | 6.25 | 6.13 | 6.91 | 3.77 | 4.94 |
| greatest closed-loop bandwidth, MHz (<= 12) | 9.50 | 11.34 | 8.60 | 9.62 | 10.47 | 11.72 |
| least phase margin, deg (>= 55) | 60.7 | 60.1 | 61.3 | 60.5 | 51.2 | 56.0 |
| lock from cold start, us (<= 3) | 1.86 | 1.80 | 1.87 | 1.80 | 1.84 | 1.79 |
| supply-induced jitter, ps pp (<= 15) | 0.12 | 3.50 | 1.25 | 4.73 | 0.02 | 1.24 |
| model bench run time, s | 803 | 710 | 782 | 631 | 967 | 1009 |

Lock time, the greatest bandwidth and the supply-induced jitter are met at every point; the least bandwidth at
three and the margin at five. The misses are single (ratio, band) pairs whose lock slope at that point lies far
from the same band's slope elsewhere: ratio 14, band 27 at ff -40 C locks at 0.526 V with 0.73 GHz/V, where the
coupled fine tune's slope runs out near VDD - 0.2 V (3.77 MHz, 51.2 deg); ratio 16, band 16 at ff 125 C at
0.530 V with 1.09 GHz/V (4.94 MHz); ratio 16, band 10 at tt -40 C at 0.480 V (5.55 MHz). The trim table holds one
trim per (ratio, band), centred over the oscillator tables of the six points and tt 25 C, and a band's lock
slope over the corners spans more than the 2 to 1 that a 6 to 12 MHz window allows one trim. The bandwidth and
margin rows stand on the pending list with these figures after six recorded attempts.

| row (limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| phase error over the last 20 cycles, ps (<= 20) | 1.89 | 3.80 | 1.56 |
| oscillator cycles a reference cycle minus N (0) | 0 | 0 | 0 |
| cycles with pump charge of the wrong sign (0) | 0 | 0 | 1 |
| reference spur, dBc (<= -35) | -78.6 | -76.0 | -79.7 |
| supply power in lock, mW (<= 12 at tt) | 1.79 | 1.53 | 2.14 |
| model against transistors after the phase step, % of the step (<= 20) | 2.84 | 6.95 | 4.49 |
| cycles to settle within 20 ps, transistors | 9 | 9 | 9 |
| first phase error, ps; REF cycles run | 89.7; 85 | 89.8; 86 | 89.5; 77 |
| preset correction from the pre-run, mV | -3.78 | -2.44 | -2.99 |
| model stage of the loop bench, s | 773 | 595 | 944 |
| transistor loop run time, s | 1465 | 1384 | 1313 |
| loop bench run time, s | 2567 | 2272 | 2587 |

The transistor loop locks at every corner and the model follows it within 2.8 to 6.9% of the step. At ff one
of the last ten cycles counts as wrong-sign: the loop creeps to +1.05 and +1.12 ps toward a static phase offset
of about 1.2 ps, just over the measurement's 1 ps resolution (two cycles with the first output stage); lock_sign
stands on the pending list with four recorded attempts. The loop model runs a 3 us cold start in 0.023 s of CPU (`pllmodel` in
the loop bench at tt 25 C of the CI rehearsal); the transistor loop above took 1465 s for 370 ns at tt, about
11 000 s for 3 us, so the model runs about 5 x 10^5 times faster.

The logic bench (`bash benches/logic.sh`: 17 self-checking cases around the model, parameters from the model
stage of this version's loop bench at tt 25 C) reports no failure, and the reset test in Icarus finds no unknown output.
Random jitter, the mismatch spur and the stock-flow rows are not built yet.

![tuning curves at typical](doc/plots/tuning_tt.png)
![lock transient at typical](doc/plots/lock_tt.png)

The plots are made by `tools/plots.py` (`make plots`) from the oscillator bench at tt 25 C (cells of commit fd6c5bb) and from the loop bench at tt 25 C on this version (loop notes, runs of this version), both run here outside CI; the lock plot shows the model's step beside the transistors'.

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
