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

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, installed on the machine, and the kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands on
the pending list (`signoff/pending`), which the run prints.

| command | what it does |
|---|---|
| `make` | runs the closed loop on transistors at typical (band search on the oscillator, then the loop) and prints its figures |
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
| `tests/` | tests of the measurement code, with their inputs in `tests/cases` |
