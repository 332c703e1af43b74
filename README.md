# EbeFabricClock

EbeFabricClock is an integer-N charge-pump PLL that clocks the network-on-chip fabric of a switch die. It makes
3.0, 3.5 and 4.0 GHz from a 250 MHz reference (N = 12, 14, 16) with a current-mode-logic ring oscillator, and is
designed at transistor level on the ASAP7 predictive FinFET models at 0.7 V +-5%, from -40 to 125 C. It is a
pre-layout design: resistors and capacitors are ideal with the corner's spread, and every local net carries
0.15 fF of wire load.

```
REF 250 MHz ─►┌─────┐ UP,UPB ┌───────┐  VCTRL  ┌──────────────────┐ OUTP,N ┌─────┐
              │ PFD │───────►│  CP   │────┬───►│ VCO: 4 CML stages│───┬───►│ c2c │─► CLKOUT 3.0-4.0 GHz
      FB ────►│HOLD │ DN,DNB │+opamps│    │    │ R loads, tails,  │   │    │OUTEN│
              └──┬──┘        └───▲───┘ ┌──┴──┐ │fine tune, 5b bank│   │    └─────┘
            PERR │        TRIM<4:0>    │ LPF │ └───▲─────────▲────┘   │
                 ▼                     │to VDD│ BAND<4:0>   VBN       ▼
        logic (not built yet)          └─────┘                    ┌────────┐ ┌─────┐ ┌──────────┐
                                    PRESET: VCTRL and C1 node     │ ÷2 CML │►│ c2c │►│ TSPC ÷M  │─► FB
   bias: VBN_VCO, VBN_DIV, VBN_C2C,  to VMID (buffered)           └────────┘ └─────┘ │ M=6,7,8  │
   IREF (to CP), VMID (buffered)                                                     └──────────┘
```

The loop filter's capacitors return to VDD and VMID is taken from VDD, and the oscillator's fine tune sees
VDD - VCTRL. Above the loop's zero the control voltage therefore follows the supply as the oscillator's outputs
do, and supply ripple does not reach the tuning element. The CML tails reject the rest.

## Results

Every figure below is from the schematic (no block is drawn) and from one `signoff run signoff/pll.toml` on a clean
clone (the CI run of this version; separate runs of the same benches gave the same figures). The oscillator's
figures come from its bench, `benches/vco.py`, one run at each point; the loop's from the loop bench,
`benches/loop.py`, one run at each corner with every analog block as transistors (band search on the oscillator, then the closed loop from
the found band, mid-scale trim 15, VCTRL at the oscillator's lock voltage and 200 ps of phase error, 50 reference
cycles). The model's rows wait for the loop model and stand on the pending list.

| row (specification's limit) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest band frequency, GHz (<= 3.0) | 2.125 | 2.014 | 1.692 | 1.581 | 2.770 | 2.649 |
| highest band frequency, GHz (>= 4.0) | 6.075 | 5.751 | 4.802 | 4.545 | 7.837 | 7.408 |
| least band overlap, % (>= 10) | 79.1 | 79.7 | 72.5 | 75.4 | 82.5 | 81.5 |
| lock voltage margin after a full supply drift, mV (>= 0, own row) | 100.4 | 94.1 | 87.5 | 87.8 | 99.8 | 96.5 |
| Kvco at VMID in the 3.5 GHz band, GHz/V | 2.45 | 2.31 | 2.89 | 2.60 | 2.14 | 1.83 |
| Kvco spread over VMID +- one band step, % (plan 20) | 2.5 | 8.7 | 24.3 | 21.8 | 19.9 | 11.4 |
| reach from VMID, band steps (plan 1.5) | 2.32 | 2.09 | 1.10 | 1.49 | 3.08 | 2.16 |
| pushing, MHz/V (plan 100) | 1285 | 1557 | 1761 | 1785 | 995 | 1397 |
| oscillator bench run time, s | 331 | 282 | 311 | 224 | 291 | 280 |

| row (specification's limit) | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| phase error over the last 20 cycles, ps (<= 20) | 6.5 | 5.9 | 16.9 |
| oscillator cycles a reference cycle minus N (0) | 0 | 0 | 0 |
| cycles with pump charge of the wrong sign (0) | 0 | 0 | 0 |
| reference spur, dBc (<= -35) | -66.3 | -70.1 | -62.2 |
| supply power in lock, mW (<= 12 at tt) | 1.86 | 1.37 | 2.50 |
| cycles to settle within 20 ps | 14 | 15 | 29 |
| loop bench run time, s (of it the closed loop) | 1143 (742) | 1164 (739) | 1179 (768) |

At ff the loop overshoots to -27 ps and returns on the filter zero's slow tail, so its figure has the least margin.
Pushing is ten times the plan: the bias block's reference follows VDD, and with it the oscillator's tails.
It stands on the pending list with the other open items.

![tuning curves at typical](doc/plots/tuning_tt.png)
![lock transient at typical](doc/plots/lock_tt.png)

The plots are made by `tools/plots.py` (`make plots`) from the oscillator bench and the loop bench at tt 25 C.

## Use

The project needs the sign-off command `signoff`, installed on the machine, and the kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on
the pending list (`signoff/pending`), which the run prints.

| command | what it does |
|---|---|
| `make` | the model bench at typical: every block measured, the loop model's figures and its cold-start lock |
| `make model CORNER=ss TEMP=-40` | the model bench at one point |
| `make loop` | the loop bench at typical: the model bench, then the whole transistor loop from the model's lock, compared with the model |
| `make test` | what CI runs: the measurement code's tests, then `signoff run signoff/pll.toml` |
| `make vco CORNER=ss TEMP=-40` | the oscillator bench at one point |
| `make cp_tb CORNER=ff` | one block bench (also `pfd_tb`, `pfd_window_tb`, `cp_start_tb`, `div_tb`, `c2c_tb`, `tspc_tb`, `bias_tb`, `preset_tb`) |
| `make tables` | regenerates the gm/ID and delay tables in `tools/tables` |
| `make plots` | regenerates the plots in `doc/plots` from fresh runs |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `pfd`, `cp`, `lpf`, `vco_cell`, `vco` (the ring), `div2`, `c2c`, `tspc_div`, `bias`, and the top `pll` |
| `benches/` | plain ngspice decks for each block; the oscillator bench `vco.py`; the loop bench `loop.py` with its deck `loop_tran.sp`; behavioural blocks for bring-up in `benches/behavioural` (never in the product) |
| `tools/` | the ngspice runner, the table generator and its tables, the plot script |
| `signoff/` | the configuration, the specification's locked limits, and the pending list |
| `doc/` | design notes for each block, the design failures, the review tables, run attempts |
| `measure/` | the measurement library (C++17) and its tool `measure`, which the bench scripts call for every figure; its tests in `measure/tests` |
| `tests/` | test inputs in `tests/cases`, planted faults in `tests/faults` |
