# EbeFabricClock datasheet

EbeFabricClock is an integer-N charge-pump PLL that clocks the network-on-chip fabric of a switch die. From a
250 MHz reference it makes 3.0, 3.5 or 4.0 GHz (N = 12, 14, 16) with a ring of four current-mode-logic stages,
tuned by MOS varactors and a 5-bit capacitor bank. It is designed at transistor level on the ASAP7 predictive
FinFET models for 0.70 V +-5% and -40 to 125 C. The loop filter returns to VDD, so the control voltage follows the
supply as the ring's outputs do, and the tails are held by a replica against a supply-independent reference. Its
logic runs on REF and calibrates it from a cold start: the band is found by counting, the pump current is trimmed
for the band and ratio, and lock is detected and watched. The design is pre-layout. Resistors and capacitors are
ideal with the corner's spread, and every local net carries 0.15 fF of wire load.

Unless a figure names another run, every figure here comes from one CI run on a clean clone of commit 0cb2eff
(`.ci/run`, ending in `signoff run signoff/pll.toml`, 2026-12-26). That run ended SIGNOFF FAIL: the oscillator
bench stopped at tt -40 C on one pushing point's operating point, and every other failing item was on the pending
list. The oscillator rows at tt -40 C come from `signoff sim signoff/pll.toml vco --corner tt --at temp=-40` on
the tree of commit 5862d8b, whose bench reruns such a point with the ring's tails hinted at the solved operating
point's level; its cells are those of the CI run. No block is drawn, so every transistor figure
is from the schematic. Model figures come from the event-driven loop model on parameters that the model bench
simulated on the schematic at the same corner and temperature.

## Ports

### IP pins

| pin | direction | function |
|---|---|---|
| REF | in | reference, 250 MHz, CMOS; clocks the PFD and the logic |
| CLKOUT | out | output clock, 3.0, 3.5 or 4.0 GHz, CMOS; held low until LOCKED (OUTEN), gated without a runt pulse |
| VDD, VSS | supply | 0.665 to 0.735 V |
| rst_n | in | asynchronous reset of the logic, active low, released through two flops on REF |
| en | in | enable, through a two-flop synchroniser; low returns to OFF |
| sel, we, addr[2:0], wdata[7:0] | in | register port, sampled on the rising REF edge |
| rdata[7:0] | out | register read data, valid after the rising REF edge that follows a read |
| lock | out | lock detected (REF-side flag, cleared by the FB watchdog) |
| lol | out | loss of lock seen since the last calibration started, or REF missing |
| cal_fail | out | calibration failed (state FAIL) |

### Between the logic and the analog top

The analog top is the subcircuit `pll` (`spice/pll.sp`), the logic is `pll_logic` (`rtl/pll_logic.sv`).

| `pll` pin | `pll_logic` port | direction | function |
|---|---|---|---|
| EN | bias_en | logic to analog | bias block on |
| FAST | fast | logic to analog | bias block's reference filter bypassed; high exactly in the BIAS state, from a flop on REF |
| HOLD | hold | logic to analog | both PFD flops held in reset |
| PRESET | preset | logic to analog | VCTRL and the R1-C1 node tied to VMID |
| RSTB | div_rstb | logic to analog | TSPC divider released (low holds the count at 0 with FB high) |
| OUTEN | outen | logic to analog | output converter enabled |
| BAND0..4 | band[4:0] | logic to analog | capacitor bank code, 0 is the fastest band |
| TRIM0..4 | trim[4:0] | logic to analog | pump current, Icp = 2.5 uA x (TRIM + 1) |
| M0, M1 | mdiv[1:0] | logic to analog | TSPC ratio: 00 for 6, 01 for 7, 10 for 8 (N = 12, 14, 16 after the ÷2) |
| PERR | perr | analog to logic | phase error seen: the PFD samples its flops 123 to 322 ps after each REF edge (perr_delay_ps of the model bench at the six points) and holds the flag to the next edge; the logic reads it on the falling REF edge |
| FB | fb_clk | analog to logic | divided clock; counted by the logic and watched against REF |

### Blocks

| block | file | ports |
|---|---|---|
| PFD | `spice/pfd.sp` | REF FB HOLD UP UPB DN DNB PERR VDD VSS |
| charge pump | `spice/cp.sp` | UP UPB DN DNB VCTRL IREF TRIM0..4 VDD VSS |
| loop filter | `spice/lpf.sp` | VCTRL VMID PRESET PRESETB VDD VSS |
| ring stage | `spice/vco_cell.sp` | INP INN OUTP OUTN VCTRL VBN B0..4 VDD VSS |
| ring | `spice/vco.sp` | VCTRL VBN B0..4 OUTP OUTN VDD VSS |
| CML ÷2 | `spice/div2.sp` | INP INN OUTP OUTN VBN VDD VSS |
| CML to CMOS | `spice/c2c.sp` | INP INN EN OUT OUTB VBN VDD VSS |
| TSPC ÷6, 7, 8 | `spice/tspc_div.sp` | CK M0 M1 RSTB FB VDD VSS |
| bias | `spice/bias.sp` | EN FAST VBN_VCO VBN_DIV VBN_C2C IREF VMID VDD VSS |
| top | `spice/pll.sp` | REF CLKOUT FB EN FAST HOLD PRESET RSTB OUTEN BAND0..4 TRIM0..4 M0 M1 PERR VDD VSS |

## Registers

Eight 8-bit registers on the synchronous port (`rtl/regs.sv`). A write takes effect on the rising REF edge with
SEL and WE high. Bits 7:6 of every register are reserved and read 0.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0 | control | 0 enable; 2:1 ratio (0 for N 12, 1 for N 14, 2 for N 16, 3 is stored as 2); 3 manual band; 4 manual trim; 5 relock, reads 0 | 0x03 (enabled, N 14) | read/write |
| 1 | manual band | 4:0 band code | 16 | read/write |
| 2 | manual trim | 4:0 trim code | 7 | read/write |
| 3 | status | 0 LOCK; 1 LOL; 2 CAL_FAIL; 5:3 state (0 OFF, 1 BIAS, 2 SEARCH, 3 TRIM, 4 ACQUIRE, 5 LOCKED, 6 FAIL) | 0 | read only |
| 4 | band | 4:0 band applied (search result or manual band) | 0 | read only |
| 5 | trim | 4:0 trim applied | 7 | read only |
| 6 | lock time | 7:0 REF cycles from BIAS entry to LOCKED, in units of 8, saturating at 255 | 0 | read only |
| 7 | last count | 7:0 FB count of the last completed 32-cycle window (search step or lock window) | 0 | read only |

The status bits LOCK and LOL are the REF-side flags, and the pins also carry the FB watchdog. The ratio and the
manual enables and codes reach the loop at once in the present logic, so MDIV follows the ratio field directly.
The plan applies them only on entry to BIAS (design review findings X4 and Y5), which is not built yet.

## Operation

### Modes

| mode | set by | behaviour |
|---|---|---|
| off | `en` low or control bit 0 low | state OFF: bias off, FAST low, HOLD on, divider held, CLKOUT low |
| automatic calibration | `en` high with control bit 0 (the reset value) | BIAS, SEARCH, TRIM, ACQUIRE, LOCKED |
| manual band | control bit 3, band in register 1 | the search is skipped (BIAS goes to TRIM) |
| manual trim | control bit 4, trim in register 2 | TRIM follows register 2 in place of the table |
| relock | write control bit 5 | back to BIAS from any state but OFF, with FAST high through it; OUTEN off until LOCKED |

### Start-up sequence

Times are in REF cycles of 4 ns. The sequencer (`rtl/sequencer.sv`) changes state on the rising REF edge.

| step | state | length | what happens |
|---|---|---|---|
| reset released with `en` high | OFF | 5 REF edges | reset and enable synchronisers; HOLD is on, FAST is low |
| bias | BIAS | 32 cycles (128 ns) | bias and pump start; FAST high bypasses the bias block's reference filter and falls on the edge that leaves BIAS; PRESET holds VCTRL and the R1-C1 node at VMID |
| band search | SEARCH | 267 cycles (1.068 us) | five successive-approximation trials from band 16, then the found band and its slower neighbour are measured; each step is 38 cycles with a 32-cycle window of exact FB counting |
| trim | TRIM | 32 cycles (128 ns) | TRIM loaded from the table indexed by ratio and band; the pump settles in it |
| acquisition | ACQUIRE | until LOCK, at most 512 cycles | HOLD and PRESET released on REF's falling edge, half a period before the first compared edge |
| locked | LOCKED | | OUTEN on, CLKOUT runs |

Every entry into BIAS (a cold start, EN's return, a relock command) raises FAST for its 32 cycles; a reset or
EN low ends it with the state.

LOCK is set after 64 REF cycles without PERR and a window that counts exactly 32 FB edges. The search, trim and
first lock take 1.71 to 1.84 us at the six corner points (lock_time, below). The search ends on the slowest band
whose count reaches the target, so the loop locks near VMID. The model's cold start at the six points is plotted
under Plots.

### Failure and supervision

| event | condition | result |
|---|---|---|
| CAL_FAIL | the final check's counts are out of order, or ACQUIRE reaches 512 cycles (target outside the bank) | state FAIL: band kept, loop closed, CLKOUT low, `cal_fail` high |
| LOL | in the closed loop, PERR in 4 of the last 16 cycles, or two windows in a row counting other than 32 | `lol` set until the next calibration; LOCK cleared; loop stays closed and CLKOUT keeps running |
| REF lost | 16 FB edges without a REF edge (watchdog on FB) | `lock` cleared and `lol` set at the pins |
| LOCK after LOL | the LOCK rule met again | LOCK returns; LOL stays set |

A full search runs again only on `en`, reset or the relock command, never on a drift. The drift_reach row below
holds the lock voltage inside the pump's window after a full supply drift since the search. The temperature-move
rows (temp_move_bw_low, temp_move_bw_high, temp_move_pm, temp_move_reach) hold each ratio's band and trim from a
cold start at -40 or 125 C and move the die to the other end of the range, at each corner's supply and over the
supply's drift there: the loop stays locked, at 6.75 to 8.82 MHz and 59.1 deg or more, with its lock voltage
28.5 mV or more inside the pump's window (least at ff -40 C to 125 C, N = 12, band 31; model on the ring, pump and
control-node capacitance measured on the schematic at the other end). The ring's pair holds a band's frequency
within +2.1 to -2.0% from -40 to 125 C (oscillator notes, temperature), so a band found anywhere in the range
reaches the target at the other end.

## Performance

The limits are the specification's. Margin is the distance to the limit in the row's unit, positive when met, and
the least margin over the points is given with its point. Rows measured on transistors are schematic figures. Model
rows are the loop model on the schematic's block benches. The oscillator, model and pump rows run each corner at -40 and
125 C, and the loop rows run tt 25, ss 125 and ff -40 C. The figures are those of the run's `spec/values.csv`,
rounded.

### Rows at every corner and the loop rows

The tables below are generated by `tools/datasheet_tables.py` from the `spec/values.csv` of the clean-clone CI run
of commit 0cb2eff with the oscillator rows of the six points added (tt -40 C from the `signoff sim` run named
above); bold marks a missed row. Sources: band_low to vco_alternation the
oscillator bench, bank_binary the bank bench, pump_* the pump bench, bias_* the bias bench (own rows), all on the
schematic; bandwidth_low to spur_mismatch, temp_move_* and supply_jitter_typical the loop model on that point's schematic block
benches (random jitter an estimate from .noise and the ring's ISF); the loop rows the transistor loop (loop bench,
schematic), loop_gain_ratio and model_agreement against the model; logic_bench and logic_reset the logic bench.

<!-- generated by tools/datasheet_tables.py from the values of the signoff run of commit 0cb2eff -->
| row | limit | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | least margin |
|---|---|---|---|---|---|---|---|---|
| band_low, GHz | <= 3 | 2.356 | 2.395 | 1.984 | 1.999 | 2.806 | 2.883 | 0.117 (ff 125 C) |
| band_high, GHz | >= 4 | 5.061 | 4.884 | 4.282 | 4.131 | 6.103 | 5.87 | 0.131 (ss 125 C) |
| band_overlap, % | >= 10 | 81.81 | 79.02 | 69.8 | 65.03 | 89.83 | 88.07 | 55 (ss 125 C) |
| drift_reach, mV | >= 0 | 54.62 | 81.82 | 57.18 | 22.52 | 73 | 26.28 | 22.5 (ss 125 C) |
| vco_pushing, MHz/V | <= 100 | 30.44 | 40.82 | 53.55 | 45.47 | 25.06 | 10.2 | 46.5 (ss -40 C) |
| vco_alternation, % | <= 8 | 1.849 | 1.128 | 2.329 | 1.6 | 1.698 | 1.565 | 5.67 (ss -40 C) |
| bandwidth_low, MHz | >= 6 | 7.147 | 7.113 | 6.106 | 6.746 | 7.996 | 7.539 | 0.106 (ss -40 C) |
| bandwidth_high, MHz | <= 12 | 8.917 | 8.749 | 8.651 | 8.678 | 8.969 | 8.82 | 3.03 (ff -40 C) |
| phase_margin, deg | >= 55 | 60.08 | 60.15 | 60.65 | 60.18 | 58.71 | 58.68 | 3.68 (ff 125 C) |
| lock_time, us | <= 3 | 1.819 | 1.807 | 1.707 | 1.843 | 1.807 | 1.803 | 1.16 (ss 125 C) |
| random_jitter, ps | <= 5 | 2.598 | 3.525 | 2.754 | 3.59 | 2.408 | 3.337 | 1.41 (ss 125 C) |
| random_jitter_stretch, ps | <= 4 | 2.598 | 3.525 | 2.754 | 3.59 | 2.408 | 3.337 | 0.41 (ss 125 C) |
| supply_jitter, ps | <= 15 | 2.432 | 5.025 | 4.143 | 7.063 | 1.652 | 3.412 | 7.94 (ss 125 C) |
| supply_jitter_stretch, ps | <= 8 | 2.432 | 5.025 | 4.143 | 7.063 | 1.652 | 3.412 | 0.937 (ss 125 C) |
| spur_mismatch, dBc | <= -35 | -74.96 | -81.64 | -77.21 | -82.83 | -71.28 | -79.12 | 36.3 (ff -40 C) |
| temp_move_bw_low, MHz | >= 6 | 7.125 | 8.025 | 6.753 | 7.518 | 7.91 | 8.474 | 0.753 (ss -40 C) |
| temp_move_bw_high, MHz | <= 12 | 7.942 | 8.367 | 7.943 | 8.418 | 8.817 | 8.789 | 3.18 (ff -40 C) |
| temp_move_pm, deg | >= 55 | 60.67 | 60.56 | 61.1 | 60.66 | 59.14 | 59.29 | 4.14 (ff -40 C) |
| temp_move_reach, mV | >= 0 | 83.64 | 78.47 | 76.9 | 69.25 | 28.48 | 84.23 | 28.5 (ff -40 C) |
| bank_binary, % | <= 20 | 6.772 | 6.699 | 6.465 | 6.407 | 7.127 | 7.039 | 12.9 (ff -40 C) |
| pump_slope, % | <= 10 | 1.76 | 2.672 | 1.264 | 1.891 | 2.468 | 3.876 | 6.12 (ff 125 C) |
| pump_offset, fC | <= 0.2 | 0.02801 | 0.0235 | 0.0238 | 0.01867 | 0.03336 | 0.03008 | 0.167 (ff -40 C) |
| pump_offset_icp, ps | <= 2.5 | 0.7524 | 0.5485 | 0.7529 | 0.5121 | 0.7435 | 0.5849 | 1.75 (ss -40 C) |
| pump_settle, ns | <= 128 | 51.36 | 54.55 | 61.41 | 65.24 | 41.5 | 44.17 | 62.8 (ss 125 C) |
| pump_trim_settle, ns | <= 128 | 5.171 | 9.559 | 7.213 | 13.14 | 3.671 | 6.848 | 115 (ss 125 C) |
| pump_deadzone, % | <= 20 | 3.357 | 5.202 | 4.364 | 4.092 | 4.893 | 5.601 | 14.4 (ff 125 C) |
| bias_noise, nV/sqrt(Hz) | <= 12 | 5.004 | 9.061 | 5.536 | 9.923 | 4.682 | 8.61 | 2.08 (ss 125 C) |
| bias_up, ns | <= 128 | 46.84 | 47.14 | 61.3 | 60.94 | 35.06 | 35.37 | 66.7 (ss -40 C) |
| bias_tail_settled, % | <= 0.12 | 0.0417 | 0.01695 | 0.04513 | 0.1016 | 0.03509 | 0.04169 | 0.0184 (ss 125 C) |
| bias_tail_20mhz, % | <= 0.08 | 0.02477 | 0.01426 | 0.04433 | 0.01892 | 0.01642 | 0.009687 | 0.0357 (ss -40 C) |

| row | limit | tt 25 C | ss 125 C | ff -40 C | least margin |
|---|---|---|---|---|---|
| lock_typical, ps | <= 20 | 2.125 |  |  | 17.9 (tt 25 C) |
| lock_corners, ps | <= 20 | 2.125 | 3.016 | 2.166 | 17 (ss 125 C) |
| lock_count | <= 0 | 0 | 0 | 0 | 0 (tt 25 C) |
| lock_sign | <= 0 | 0 | 0 | 0 | 0 (tt 25 C) |
| reference_spur, dBc | <= -35 | -77.49 | -77.7 | -77.72 | 42.5 (tt 25 C) |
| power, mW | <= 12 | 1.989 |  |  | 10 (tt 25 C) |
| model_agreement, % | <= 20 | 2.645 | 1.71 | 3.643 | 16.4 (ff -40 C) |
| logic_bench | <= 0 | 0 |  |  | 0 (tt 25 C) |
| logic_reset | <= 0 | 0 |  |  | 0 (tt 25 C) |
| loop_gain_ratio | 0.9 to 1.1 | 1.03 | 1.008 | 1.046 | 0.0535 (ff -40 C) |
| static_offset, ps | -5 to 5 | 2.265 | 1.567 | 2.361 | 2.64 (ff -40 C) |
| supply_jitter_typical, ps | <= 15 | 2.897 |  |  | 12.1 (tt 25 C) |

At the typical point (tt 25 C) the model bench reads a supply-induced jitter of 2.90 ps against 15 (own row
supply_jitter_typical, model), random jitter 2.66 ps (estimate) and the worst mismatch seed's spur -78.4 dBc.
The loop bench starts the transistor loop from the preset codes that the model's N = 14 cold start finds, with
about 90 ps of phase error, and runs 75 to 88 REF cycles at a 3 ps step; at tt 25 C the loop draws 1.99 mW.

### Logic rows

| row | limit | figure | source |
|---|---|---|---|
| logic_bench, failed checks | 0 | 0 | logic bench, the Verilated logic in the loop model, the impossible calibration included |
| logic_reset, unknown outputs | 0 | 0 | reset test in Icarus |
| flow_setup, ns | >= 0 | not yet measured | see below |
| flow_hold, ns | >= 0 | not yet measured | see below |
| flow_route, violations | 0 | not yet measured | see below |

### Rows not yet measured

| row | reason |
|---|---|
| flow_setup, flow_hold, flow_route | the stock-flow script that routes the logic is not written |

### Rows missed

No row that was run is missed at any point; the flow rows are not yet measured (above). bandwidth_low reads
6.11 MHz at its least (ss -40 C, 0.11 MHz to spare). random_jitter (worst 3.59 ps at ss 125 C) and its stretch
row, and supply_jitter (worst 7.06 ps at ss 125 C) and its stretch row (0.94 ps to spare) are met at every point.
At ss devices and 0.665 V, at -40 C and at 125 C, with resistors and capacitors at the low ends of their spread,
the bands do not reach 3.0 GHz inside the pump's window and an N = 12 cold start does not lock there (pending
crossings).

### Mismatch

Each device of the detector and the pump gets a threshold offset drawn from N(0, sigma), sigma = 1.0 mV um /
sqrt(NFIN x 0.0705 um x L), over ten fixed seeds. The model bench runs each seed's transfer at the trim of its
N = 14 cold start and the model locks with each seed's pump (spur_mismatch: the worst seed's spur; spe_mm_ps: the
largest static phase error, FB - REF in lock).

| point | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | tt 25 C |
|---|---|---|---|---|---|---|---|
| worst seed's spur, dBc (<= -35) | -75.0 | -81.6 | -77.2 | -82.8 | -71.3 | -79.1 | -78.4 |
| largest static phase error, ps (plan 10) | -66.1 | -36.4 | -60.8 | -32.8 | **-80.0** | -39.1 | -45.2 |
| the seeds' stage of the model bench, s | 272 | 282 | 459 | 471 | 457 | 440 | 263 |

(CI run of commit 0cb2eff, model on the seeded schematic transfers.) The spur meets the specification with 36.3 dB
to spare. The static phase error is over the plan's 10 ps (the architecture's budget puts its limit at 20 ps),
because the pump's current follows its devices' offsets: at tt 25 C, trim 11 of the earlier pump, Icp spans 8.6 to
86 uA over the seeds against a nominal 32 uA, and Iup and Idn differ by up to 80% (pump bench `--seeds`, outside
CI). With the filter's Icp 1.7 times higher (trims 14 to 28) the error fell from 86 to 221 ps to 36 to 91 ps (33 to 80 ps on the present trims 14 to 31). A
resized pump (mirrors and replica copies of about thirty times the gate area at gm/ID 10 to 13) holds Icp within
-7.1/+7.7% and the charge at zero skew within 8.9 ps of Icp over the same seeds, with every pump row met at seven
points (attempt record for pump_matching); it is not yet in this version (pending pump_matching).

## Jitter budget

### Random jitter

Random jitter is an estimate, not a simulated noisy waveform. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model bench takes the ring's impulse sensitivity function from 20 charge
kicks in one transient and each source's density from `.noise`, and the model shapes each source by the loop and
integrates from 100 kHz to 125 MHz. The sources add as root sum of squares. Each point shows its worst ratio, from
the line "random jitter ratio N" of the model bench's log (CI run of commit 0cb2eff).

| point | worst N | total, ps rms | ring | filter R1 | pump | reference | dividers and PFD | free ring L(1 MHz), dBc/Hz | of it: stage white, bias term |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 16 | 2.60 | 2.56 | 0.39 | 0.19 | 0.094 | 0.029 | -84.25 | -84.63, -95.08 |
| tt 125 C | 12 | 3.53 | 3.50 | 0.33 | 0.26 | 0.089 | 0.028 | -81.79 | -83.24, -87.24 |
| ss -40 C | 12 | 2.75 | 2.73 | 0.29 | 0.18 | 0.089 | 0.028 | -84.05 | -84.47, -94.40 |
| ss 125 C | 12 | **3.59** | **3.56** | 0.32 | 0.32 | 0.086 | 0.027 | -82.00 | -83.31, -87.87 |
| ff -40 C | 16 | 2.41 | 2.37 | 0.40 | 0.18 | 0.098 | 0.031 | -84.72 | -84.94, -97.83 |
| ff 125 C | 16 | 3.34 | 3.30 | 0.44 | 0.24 | 0.094 | 0.030 | -81.95 | -83.45, -87.28 |
| plan | | 3.7 | 3.6 | 0.5 | 0.3 | 0.1 | 0.03 | -80 | bias term -88 |

(CI run of commit 0cb2eff; bold is the worst point.) The reference is a stated -150 dBc/Hz input floor and the
dividers and PFD a stated 0.1 ps, not simulated sources. The free ring's L(1 MHz) is the stage devices' white and
flicker noise (flicker -126.1 to -145.7 dBc/Hz) and the bias block's noise on the tails, read by decade from
10 kHz to 100 MHz and joined log-log (design review P2). The bias block reads its replica's reference through a
20 kHz filter, bypassed while FAST is high (bias notes): VBN_VCO carries 4.68 to 9.92 nV/sqrt(Hz) at 1 MHz
(bias bench, six points). The row and its stretch goal are met at every point, and the ring's share (at most
3.56 ps) and R1's (at most 0.44 ps, ff 125 C, N = 16) within the plan's 3.6 and 0.5 ps; the ring's bias term
reads -87.2 to -87.9 dBc/Hz at 125 C against the plan's -88 (pending ring_share), and the pump's share is over
the plan's 0.3 ps at ss 125 C (0.37 ps at N = 16; pending pump_share); the table gives each point's worst ratio.

### Supply-induced jitter

The figure is CLKOUT's peak-to-peak time error for 10 mV peak at 20 MHz on VDD, the difference of two model runs
from the same lock, with and without the ripple. The model moves the ring's frequency, FB's edges and CLKOUT's
edges by their answers at 20 MHz, each measured open loop on transistors in the lock bands. Each point shows its
worst ratio, from the line "supply ripple ratio N" of the model bench's log, with each path alone.

| point | worst N | total, ps pp | ring alone | dividers alone | converter alone | ring's answer at 20 MHz, MHz/V |
|---|---|---|---|---|---|---|
| tt -40 C | 12 | 2.43 | 0.62 | 0.29 | 2.28 | 19.6 |
| tt 125 C | 12 | 5.03 | 3.66 | 0.22 | 2.02 | 73.2 |
| ss -40 C | 16 | 4.14 | 2.35 | 0.51 | 3.58 | 51.6 |
| ss 125 C | 12 | **7.06** | **5.01** | 0.33 | 3.09 | **86.7** |
| ff -40 C | 12 | 1.65 | 0.54 | 0.20 | 1.40 | 10.6 |
| ff 125 C | 12 | 3.41 | 2.34 | 0.18 | 1.35 | 51.8 |
| plan | | 8 | 5 | 1 | 2 | 70 |

(CI run of commit 0cb2eff.) The ring's answer is the largest over the lock bands, in phase and quadrature together
(kp20_max_mhz_v). At ss 125 C it was 233 MHz/V before the bank's switch nodes were tied to their outputs through
4 MOhm/2^k: an off switch's node floated and leaked back to its level in some 8 ns, a high-pass of the outputs'
common mode with its corner near 20 MHz (design review P5; oscillator notes, supply answer by path). The supply
decks drive the band and mode bits from VDD, as the logic's flops do. With the slvt ring pair the ring answers
73.2 and 86.7 MHz/V at tt and ss 125 C against the plan's 70 (the bias block's replica pair sets it: at ss 125 C,
band 4, 102 MHz/V in phase with 61 fins and 85 with the present 90; attempt record for the temperature move), and
the ring alone reads 5.01 ps at ss 125 C against its 5; the output converter's share (1.35 to 3.58 ps) is over the
plan's 2 ps at tt and ss at both ends of the range (pending supply_20mhz).

## Wire loads doubled

Every local net carries one `{cwire}` capacitor, 0.15 fF. `make wire2` runs the oscillator, model, loop and pump
benches with every wire load doubled (`signoff sim signoff/pll.toml BENCHES -j 8 --at cwire=0.30e-15`) and
`tools/wire_table.py` writes the table below against a signoff run at 0.15 fF (`make wire2-table` writes it
alone). This section is of earlier cells, not of the present ones (pending wire_loads_doubled). The model bench
was run doubled on commit 2a2f40e (`signoff sim signoff/pll.toml model -j 3 --at cwire=0.30e-15`, cells of the CI
run of commit 0e7e810, before the slvt ring pair, its matched replica and the larger swing), at the six points and
tt 25 C; the oscillator, bank, pump and loop rows read "missing from the 0.30 fF run". Those benches were last run
doubled on still earlier cells (commits 944aa18 and ed478ba, before the filtered bias block, the bank's tied switch
nodes and the present filter), where every one of their rows was met. On the present cells the model bench was run
doubled once (`signoff sim signoff/pll.toml model -j 7 --at cwire=0.30e-15`, tree of commit 5862d8b, the seven
points at once beside one oscillator bench): every point stopped at the bench's 40-minute time-out in its supply
stage, so no doubled figure of the present cells exists yet.

On the earlier cells every model row stays met with every wire load doubled: supply_jitter reads 2.08 to 6.61 ps (ss 125 C) against 15
and its stretch 8 (1.82 to 6.20 ps at 0.15 fF), the ring's answer at 20 MHz at most 65.2 MHz/V, random_jitter 2.50
to 3.75 ps against 5 and its stretch 4, the least phase margin 58.6 deg and the greatest bandwidth 11.01 MHz
(tt 125 C, 0.99 MHz to spare). bandwidth_low, missed at ss -40 C at 0.15 fF (5.81 MHz), reads 6.37 to 7.86 MHz
doubled. The mismatch spur loses 0.8 to 3.6 dB and stays 32.9 dB under its limit.

Generated by `python3 tools/wire_table.py /work/ci-clone/build/signoff/pll/spec/values.csv build/wire2_final6/spec/values.csv --out /tmp/wire_table.md`; not edited by hand.

- 0.15 fF of wire load: `/work/ci-clone/build/signoff/pll/spec/values.csv` (commit 0e7e810, values of 2026-12-25 09:13 UTC)
- 0.30 fF of wire load: `build/wire2_final6/spec/values.csv` (commit 2a2f40e, values of 2026-12-25 09:53 UTC)

Margin is the distance to the limit in the row's unit, positive when met (in % of the limit where the
unit allows); its change is the margin at 0.30 fF less the margin at 0.15 fF.

| row | point | at 0.15 fF | at 0.30 fF | limit | margin at 0.15 fF | margin at 0.30 fF | margin change |
|---|---|---|---|---|---|---|---|
| band_low | tt -40 C | 2.374 GHz | missing from the 0.30 fF run | <= 3 GHz | +0.6257 (+20.9%) | - | - |
| band_low | tt 125 C | 2.225 GHz | missing from the 0.30 fF run | <= 3 GHz | +0.7755 (+25.8%) | - | - |
| band_low | ss -40 C | 1.984 GHz | missing from the 0.30 fF run | <= 3 GHz | +1.016 (+33.9%) | - | - |
| band_low | ss 125 C | 1.864 GHz | missing from the 0.30 fF run | <= 3 GHz | +1.136 (+37.9%) | - | - |
| band_low | ff -40 C | 2.844 GHz | missing from the 0.30 fF run | <= 3 GHz | +0.1565 (+5.22%) | - | - |
| band_low | ff 125 C | 2.672 GHz | missing from the 0.30 fF run | <= 3 GHz | +0.3279 (+10.9%) | - | - |
| band_high | tt -40 C | 5.552 GHz | missing from the 0.30 fF run | >= 4 GHz | +1.552 (+38.8%) | - | - |
| band_high | tt 125 C | 5.034 GHz | missing from the 0.30 fF run | >= 4 GHz | +1.034 (+25.9%) | - | - |
| band_high | ss -40 C | 4.605 GHz | missing from the 0.30 fF run | >= 4 GHz | +0.6046 (+15.1%) | - | - |
| band_high | ss 125 C | 4.222 GHz | missing from the 0.30 fF run | >= 4 GHz | +0.2215 (+5.54%) | - | - |
| band_high | ff -40 C | 6.825 GHz | missing from the 0.30 fF run | >= 4 GHz | +2.825 (+70.6%) | - | - |
| band_high | ff 125 C | 6.127 GHz | missing from the 0.30 fF run | >= 4 GHz | +2.127 (+53.2%) | - | - |
| band_overlap | tt -40 C | 82.67 % | missing from the 0.30 fF run | >= 10 % | +72.67 | - | - |
| band_overlap | tt 125 C | 80.46 % | missing from the 0.30 fF run | >= 10 % | +70.46 | - | - |
| band_overlap | ss -40 C | 70.82 % | missing from the 0.30 fF run | >= 10 % | +60.82 | - | - |
| band_overlap | ss 125 C | 67.17 % | missing from the 0.30 fF run | >= 10 % | +57.17 | - | - |
| band_overlap | ff -40 C | 90.42 % | missing from the 0.30 fF run | >= 10 % | +80.42 | - | - |
| band_overlap | ff 125 C | 88.85 % | missing from the 0.30 fF run | >= 10 % | +78.85 | - | - |
| bandwidth_low | tt -40 C | 6.076 MHz | 6.365 MHz | >= 6 MHz | +0.07641 (+1.27%) | +0.3654 (+6.09%) | +0.289 |
| bandwidth_low | tt 125 C | 8.002 MHz | 7.852 MHz | >= 6 MHz | +2.002 (+33.4%) | +1.852 (+30.9%) | -0.149 |
| bandwidth_low | ss -40 C | 5.808 MHz | 6.721 MHz | >= 6 MHz | -0.1916 (-3.19%) | +0.7205 (+12%) | +0.912 |
| bandwidth_low | ss 125 C | 8.066 MHz | 7.86 MHz | >= 6 MHz | +2.066 (+34.4%) | +1.86 (+31%) | -0.206 |
| bandwidth_low | ff -40 C | 7.168 MHz | 7.228 MHz | >= 6 MHz | +1.168 (+19.5%) | +1.228 (+20.5%) | +0.0607 |
| bandwidth_low | ff 125 C | 7.917 MHz | 7.741 MHz | >= 6 MHz | +1.917 (+32%) | +1.741 (+29%) | -0.176 |
| bandwidth_high | tt -40 C | 8.966 MHz | 9.164 MHz | <= 12 MHz | +3.034 (+25.3%) | +2.836 (+23.6%) | -0.198 |
| bandwidth_high | tt 125 C | 9.473 MHz | 11.01 MHz | <= 12 MHz | +2.527 (+21.1%) | +0.9897 (+8.25%) | -1.54 |
| bandwidth_high | ss -40 C | 7.92 MHz | 8.23 MHz | <= 12 MHz | +4.08 (+34%) | +3.77 (+31.4%) | -0.31 |
| bandwidth_high | ss 125 C | 8.827 MHz | 8.708 MHz | <= 12 MHz | +3.173 (+26.4%) | +3.292 (+27.4%) | +0.118 |
| bandwidth_high | ff -40 C | 10.09 MHz | 9.872 MHz | <= 12 MHz | +1.914 (+16%) | +2.128 (+17.7%) | +0.214 |
| bandwidth_high | ff 125 C | 10.36 MHz | 10.38 MHz | <= 12 MHz | +1.641 (+13.7%) | +1.619 (+13.5%) | -0.0224 |
| phase_margin | tt -40 C | 60.01 deg | 59.91 deg | >= 55 deg | +5.012 (+9.11%) | +4.91 (+8.93%) | -0.101 |
| phase_margin | tt 125 C | 59.84 deg | 58.83 deg | >= 55 deg | +4.839 (+8.8%) | +3.829 (+6.96%) | -1.01 |
| phase_margin | ss -40 C | 60.82 deg | 60.56 deg | >= 55 deg | +5.82 (+10.6%) | +5.56 (+10.1%) | -0.26 |
| phase_margin | ss 125 C | 60.07 deg | 60.5 deg | >= 55 deg | +5.067 (+9.21%) | +5.498 (+10%) | +0.43 |
| phase_margin | ff -40 C | 58.62 deg | 58.63 deg | >= 55 deg | +3.616 (+6.57%) | +3.634 (+6.61%) | +0.0178 |
| phase_margin | ff 125 C | 58.75 deg | 58.56 deg | >= 55 deg | +3.754 (+6.83%) | +3.558 (+6.47%) | -0.196 |
| lock_time | tt -40 C | 1.823 us | 1.815 us | <= 3 us | +1.177 (+39.2%) | +1.185 (+39.5%) | +0.008 |
| lock_time | tt 125 C | 1.811 us | 1.763 us | <= 3 us | +1.189 (+39.6%) | +1.237 (+41.2%) | +0.048 |
| lock_time | ss -40 C | 1.851 us | 1.795 us | <= 3 us | +1.149 (+38.3%) | +1.205 (+40.2%) | +0.056 |
| lock_time | ss 125 C | 1.803 us | 1.871 us | <= 3 us | +1.197 (+39.9%) | +1.129 (+37.6%) | -0.068 |
| lock_time | ff -40 C | 1.823 us | 1.795 us | <= 3 us | +1.177 (+39.2%) | +1.205 (+40.2%) | +0.028 |
| lock_time | ff 125 C | 1.799 us | 1.807 us | <= 3 us | +1.201 (+40%) | +1.193 (+39.8%) | -0.008 |
| random_jitter | tt -40 C | 2.867 ps | 2.751 ps | <= 5 ps | +2.133 (+42.7%) | +2.249 (+45%) | +0.116 |
| random_jitter | tt 125 C | 3.699 ps | 3.69 ps | <= 5 ps | +1.301 (+26%) | +1.31 (+26.2%) | +0.0091 |
| random_jitter | ss -40 C | 2.895 ps | 2.849 ps | <= 5 ps | +2.105 (+42.1%) | +2.151 (+43%) | +0.0458 |
| random_jitter | ss 125 C | 3.749 ps | 3.746 ps | <= 5 ps | +1.251 (+25%) | +1.254 (+25.1%) | +0.00244 |
| random_jitter | ff -40 C | 2.718 ps | 2.498 ps | <= 5 ps | +2.282 (+45.6%) | +2.502 (+50%) | +0.22 |
| random_jitter | ff 125 C | 3.617 ps | 3.623 ps | <= 5 ps | +1.383 (+27.7%) | +1.377 (+27.5%) | -0.00619 |
| random_jitter_stretch | tt -40 C | 2.867 ps | 2.751 ps | <= 4 ps (stretch) | +1.133 (+28.3%) | +1.249 (+31.2%) | +0.116 |
| random_jitter_stretch | tt 125 C | 3.699 ps | 3.69 ps | <= 4 ps (stretch) | +0.3013 (+7.53%) | +0.3104 (+7.76%) | +0.0091 |
| random_jitter_stretch | ss -40 C | 2.895 ps | 2.849 ps | <= 4 ps (stretch) | +1.105 (+27.6%) | +1.151 (+28.8%) | +0.0458 |
| random_jitter_stretch | ss 125 C | 3.749 ps | 3.746 ps | <= 4 ps (stretch) | +0.2512 (+6.28%) | +0.2536 (+6.34%) | +0.00244 |
| random_jitter_stretch | ff -40 C | 2.718 ps | 2.498 ps | <= 4 ps (stretch) | +1.282 (+32%) | +1.502 (+37.5%) | +0.22 |
| random_jitter_stretch | ff 125 C | 3.617 ps | 3.623 ps | <= 4 ps (stretch) | +0.3831 (+9.58%) | +0.3769 (+9.42%) | -0.00619 |
| supply_jitter | tt -40 C | 2.409 ps | 2.825 ps | <= 15 ps | +12.59 (+83.9%) | +12.17 (+81.2%) | -0.417 |
| supply_jitter | tt 125 C | 3.921 ps | 4.142 ps | <= 15 ps | +11.08 (+73.9%) | +10.86 (+72.4%) | -0.221 |
| supply_jitter | ss -40 C | 3.954 ps | 4.796 ps | <= 15 ps | +11.05 (+73.6%) | +10.2 (+68%) | -0.842 |
| supply_jitter | ss 125 C | 6.199 ps | 6.606 ps | <= 15 ps | +8.801 (+58.7%) | +8.394 (+56%) | -0.408 |
| supply_jitter | ff -40 C | 1.823 ps | 2.085 ps | <= 15 ps | +13.18 (+87.8%) | +12.92 (+86.1%) | -0.262 |
| supply_jitter | ff 125 C | 2.565 ps | 2.705 ps | <= 15 ps | +12.44 (+82.9%) | +12.29 (+82%) | -0.141 |
| supply_jitter_stretch | tt -40 C | 2.409 ps | 2.825 ps | <= 8 ps (stretch) | +5.591 (+69.9%) | +5.175 (+64.7%) | -0.417 |
| supply_jitter_stretch | tt 125 C | 3.921 ps | 4.142 ps | <= 8 ps (stretch) | +4.079 (+51%) | +3.858 (+48.2%) | -0.221 |
| supply_jitter_stretch | ss -40 C | 3.954 ps | 4.796 ps | <= 8 ps (stretch) | +4.046 (+50.6%) | +3.204 (+40.1%) | -0.842 |
| supply_jitter_stretch | ss 125 C | 6.199 ps | 6.606 ps | <= 8 ps (stretch) | +1.801 (+22.5%) | +1.394 (+17.4%) | -0.408 |
| supply_jitter_stretch | ff -40 C | 1.823 ps | 2.085 ps | <= 8 ps (stretch) | +6.177 (+77.2%) | +5.915 (+73.9%) | -0.262 |
| supply_jitter_stretch | ff 125 C | 2.565 ps | 2.705 ps | <= 8 ps (stretch) | +5.435 (+67.9%) | +5.295 (+66.2%) | -0.141 |
| spur_mismatch | tt -40 C | -74.64 dBc | -71.42 dBc | <= -35 dBc | +39.64 | +36.42 | -3.21 |
| spur_mismatch | tt 125 C | -79.84 dBc | -76.81 dBc | <= -35 dBc | +44.84 | +41.81 | -3.04 |
| spur_mismatch | ss -40 C | -75.95 dBc | -74.59 dBc | <= -35 dBc | +40.95 | +39.59 | -1.36 |
| spur_mismatch | ss 125 C | -81.14 dBc | -77.51 dBc | <= -35 dBc | +46.14 | +42.51 | -3.62 |
| spur_mismatch | ff -40 C | -68.64 dBc | -67.85 dBc | <= -35 dBc | +33.64 | +32.85 | -0.798 |
| spur_mismatch | ff 125 C | -76.59 dBc | -73.98 dBc | <= -35 dBc | +41.59 | +38.98 | -2.62 |
| lock_typical | tt 25 C | 2.527 ps | missing from the 0.30 fF run | <= 20 ps | +17.47 (+87.4%) | - | - |
| lock_corners | tt 25 C | 2.527 ps | missing from the 0.30 fF run | <= 20 ps | +17.47 (+87.4%) | - | - |
| lock_corners | ss 125 C | 3.026 ps | missing from the 0.30 fF run | <= 20 ps | +16.97 (+84.9%) | - | - |
| lock_corners | ff -40 C | 2.023 ps | missing from the 0.30 fF run | <= 20 ps | +17.98 (+89.9%) | - | - |
| lock_count | tt 25 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| lock_count | ss 125 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| lock_count | ff -40 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| lock_sign | tt 25 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| lock_sign | ss 125 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| lock_sign | ff -40 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| reference_spur | tt 25 C | -77.25 dBc | missing from the 0.30 fF run | <= -35 dBc | +42.25 | - | - |
| reference_spur | ss 125 C | -76.76 dBc | missing from the 0.30 fF run | <= -35 dBc | +41.76 | - | - |
| reference_spur | ff -40 C | -79.5 dBc | missing from the 0.30 fF run | <= -35 dBc | +44.5 | - | - |
| power | tt 25 C | 1.86 mW | missing from the 0.30 fF run | <= 12 mW | +10.14 (+84.5%) | - | - |
| model_agreement | tt 25 C | 3.363 % | missing from the 0.30 fF run | <= 20 % | +16.64 | - | - |
| model_agreement | ss 125 C | 1.69 % | missing from the 0.30 fF run | <= 20 % | +18.31 | - | - |
| model_agreement | ff -40 C | 3.792 % | missing from the 0.30 fF run | <= 20 % | +16.21 | - | - |
| logic_bench | tt 25 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| logic_reset | tt 25 C | 0 | missing from the 0.30 fF run | <= 0 | +0 | - | - |
| drift_reach | tt -40 C | 47.28 mV | missing from the 0.30 fF run | >= 0 mV | +47.28 | - | - |
| drift_reach | tt 125 C | 47.08 mV | missing from the 0.30 fF run | >= 0 mV | +47.08 | - | - |
| drift_reach | ss -40 C | 35.64 mV | missing from the 0.30 fF run | >= 0 mV | +35.64 | - | - |
| drift_reach | ss 125 C | 45.27 mV | missing from the 0.30 fF run | >= 0 mV | +45.27 | - | - |
| drift_reach | ff -40 C | 34.6 mV | missing from the 0.30 fF run | >= 0 mV | +34.6 | - | - |
| drift_reach | ff 125 C | 79.46 mV | missing from the 0.30 fF run | >= 0 mV | +79.46 | - | - |
| vco_pushing | tt -40 C | 18.11 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +81.89 (+81.9%) | - | - |
| vco_pushing | tt 125 C | 29.21 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +70.79 (+70.8%) | - | - |
| vco_pushing | ss -40 C | 40.24 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +59.76 (+59.8%) | - | - |
| vco_pushing | ss 125 C | 13.73 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +86.27 (+86.3%) | - | - |
| vco_pushing | ff -40 C | 19.33 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +80.67 (+80.7%) | - | - |
| vco_pushing | ff 125 C | 10.17 MHz/V | missing from the 0.30 fF run | <= 100 MHz/V | +89.83 (+89.8%) | - | - |
| vco_alternation | tt -40 C | 1.434 % | missing from the 0.30 fF run | <= 8 % | +6.566 | - | - |
| vco_alternation | tt 125 C | 1.808 % | missing from the 0.30 fF run | <= 8 % | +6.192 | - | - |
| vco_alternation | ss -40 C | 4.004 % | missing from the 0.30 fF run | <= 8 % | +3.996 | - | - |
| vco_alternation | ss 125 C | 0.4615 % | missing from the 0.30 fF run | <= 8 % | +7.538 | - | - |
| vco_alternation | ff -40 C | 1.837 % | missing from the 0.30 fF run | <= 8 % | +6.163 | - | - |
| vco_alternation | ff 125 C | 1.301 % | missing from the 0.30 fF run | <= 8 % | +6.699 | - | - |
| loop_gain_ratio | tt 25 C | 0.9773 | missing from the 0.30 fF run | 0.9 to 1.1 | +0.07726 | - | - |
| loop_gain_ratio | ss 125 C | 1.019 | missing from the 0.30 fF run | 0.9 to 1.1 | +0.08143 | - | - |
| loop_gain_ratio | ff -40 C | 1.051 | missing from the 0.30 fF run | 0.9 to 1.1 | +0.04868 | - | - |
| static_offset | tt 25 C | 2.173 ps | missing from the 0.30 fF run | -5 to 5 ps | +2.827 (+56.5%) | - | - |
| static_offset | ss 125 C | 1.534 ps | missing from the 0.30 fF run | -5 to 5 ps | +3.466 (+69.3%) | - | - |
| static_offset | ff -40 C | 2.426 ps | missing from the 0.30 fF run | -5 to 5 ps | +2.574 (+51.5%) | - | - |
| supply_jitter_typical | tt 25 C | 2.682 ps | 3.03 ps | <= 15 ps | +12.32 (+82.1%) | +11.97 (+79.8%) | -0.349 |
| bank_binary | tt -40 C | 6.88 % | missing from the 0.30 fF run | <= 20 % | +13.12 | - | - |
| bank_binary | tt 125 C | 6.921 % | missing from the 0.30 fF run | <= 20 % | +13.08 | - | - |
| bank_binary | ss -40 C | 6.608 % | missing from the 0.30 fF run | <= 20 % | +13.39 | - | - |
| bank_binary | ss 125 C | 6.685 % | missing from the 0.30 fF run | <= 20 % | +13.31 | - | - |
| bank_binary | ff -40 C | 7.234 % | missing from the 0.30 fF run | <= 20 % | +12.77 | - | - |
| bank_binary | ff 125 C | 7.272 % | missing from the 0.30 fF run | <= 20 % | +12.73 | - | - |
| pump_slope | tt -40 C | 1.76 % | missing from the 0.30 fF run | <= 10 % | +8.24 | - | - |
| pump_slope | tt 125 C | 2.672 % | missing from the 0.30 fF run | <= 10 % | +7.328 | - | - |
| pump_slope | ss -40 C | 1.264 % | missing from the 0.30 fF run | <= 10 % | +8.736 | - | - |
| pump_slope | ss 125 C | 1.891 % | missing from the 0.30 fF run | <= 10 % | +8.109 | - | - |
| pump_slope | ff -40 C | 2.468 % | missing from the 0.30 fF run | <= 10 % | +7.532 | - | - |
| pump_slope | ff 125 C | 3.876 % | missing from the 0.30 fF run | <= 10 % | +6.124 | - | - |
| pump_offset | tt -40 C | 0.02801 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.172 (+86%) | - | - |
| pump_offset | tt 125 C | 0.0235 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.1765 (+88.2%) | - | - |
| pump_offset | ss -40 C | 0.0238 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.1762 (+88.1%) | - | - |
| pump_offset | ss 125 C | 0.01861 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.1814 (+90.7%) | - | - |
| pump_offset | ff -40 C | 0.03336 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.1666 (+83.3%) | - | - |
| pump_offset | ff 125 C | 0.03008 fC | missing from the 0.30 fF run | <= 0.2 fC | +0.1699 (+85%) | - | - |
| pump_offset_icp | tt -40 C | 0.7524 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.748 (+69.9%) | - | - |
| pump_offset_icp | tt 125 C | 0.5485 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.952 (+78.1%) | - | - |
| pump_offset_icp | ss -40 C | 0.7529 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.747 (+69.9%) | - | - |
| pump_offset_icp | ss 125 C | 0.5103 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.99 (+79.6%) | - | - |
| pump_offset_icp | ff -40 C | 0.7435 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.757 (+70.3%) | - | - |
| pump_offset_icp | ff 125 C | 0.5849 ps | missing from the 0.30 fF run | <= 2.5 ps | +1.915 (+76.6%) | - | - |
| pump_settle | tt -40 C | 51.36 ns | missing from the 0.30 fF run | <= 128 ns | +76.64 (+59.9%) | - | - |
| pump_settle | tt 125 C | 54.56 ns | missing from the 0.30 fF run | <= 128 ns | +73.44 (+57.4%) | - | - |
| pump_settle | ss -40 C | 61.41 ns | missing from the 0.30 fF run | <= 128 ns | +66.59 (+52%) | - | - |
| pump_settle | ss 125 C | 65.24 ns | missing from the 0.30 fF run | <= 128 ns | +62.76 (+49%) | - | - |
| pump_settle | ff -40 C | 41.5 ns | missing from the 0.30 fF run | <= 128 ns | +86.5 (+67.6%) | - | - |
| pump_settle | ff 125 C | 44.17 ns | missing from the 0.30 fF run | <= 128 ns | +83.83 (+65.5%) | - | - |
| pump_trim_settle | tt -40 C | 5.171 ns | missing from the 0.30 fF run | <= 128 ns | +122.8 (+96%) | - | - |
| pump_trim_settle | tt 125 C | 9.559 ns | missing from the 0.30 fF run | <= 128 ns | +118.4 (+92.5%) | - | - |
| pump_trim_settle | ss -40 C | 7.213 ns | missing from the 0.30 fF run | <= 128 ns | +120.8 (+94.4%) | - | - |
| pump_trim_settle | ss 125 C | 13.14 ns | missing from the 0.30 fF run | <= 128 ns | +114.9 (+89.7%) | - | - |
| pump_trim_settle | ff -40 C | 3.671 ns | missing from the 0.30 fF run | <= 128 ns | +124.3 (+97.1%) | - | - |
| pump_trim_settle | ff 125 C | 6.848 ns | missing from the 0.30 fF run | <= 128 ns | +121.2 (+94.7%) | - | - |
| pump_deadzone | tt -40 C | 3.357 % | missing from the 0.30 fF run | <= 20 % | +16.64 | - | - |
| pump_deadzone | tt 125 C | 5.202 % | missing from the 0.30 fF run | <= 20 % | +14.8 | - | - |
| pump_deadzone | ss -40 C | 4.364 % | missing from the 0.30 fF run | <= 20 % | +15.64 | - | - |
| pump_deadzone | ss 125 C | 4.126 % | missing from the 0.30 fF run | <= 20 % | +15.87 | - | - |
| pump_deadzone | ff -40 C | 4.893 % | missing from the 0.30 fF run | <= 20 % | +15.11 | - | - |
| pump_deadzone | ff 125 C | 5.601 % | missing from the 0.30 fF run | <= 20 % | +14.4 | - | - |
| bias_noise | tt -40 C | 5.323 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +6.677 (+55.6%) | - | - |
| bias_noise | tt 125 C | 9.631 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +2.369 (+19.7%) | - | - |
| bias_noise | ss -40 C | 5.953 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +6.047 (+50.4%) | - | - |
| bias_noise | ss 125 C | 10.82 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +1.185 (+9.87%) | - | - |
| bias_noise | ff -40 C | 4.951 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +7.049 (+58.7%) | - | - |
| bias_noise | ff 125 C | 9.083 nV/sqrt(Hz) | missing from the 0.30 fF run | <= 12 nV/sqrt(Hz) | +2.917 (+24.3%) | - | - |
| bias_up | tt -40 C | 43.26 ns | missing from the 0.30 fF run | <= 128 ns | +84.74 (+66.2%) | - | - |
| bias_up | tt 125 C | 43.55 ns | missing from the 0.30 fF run | <= 128 ns | +84.45 (+66%) | - | - |
| bias_up | ss -40 C | 57.05 ns | missing from the 0.30 fF run | <= 128 ns | +70.95 (+55.4%) | - | - |
| bias_up | ss 125 C | 57.02 ns | missing from the 0.30 fF run | <= 128 ns | +70.98 (+55.5%) | - | - |
| bias_up | ff -40 C | 32.27 ns | missing from the 0.30 fF run | <= 128 ns | +95.73 (+74.8%) | - | - |
| bias_up | ff 125 C | 32.54 ns | missing from the 0.30 fF run | <= 128 ns | +95.46 (+74.6%) | - | - |
| bias_tail_settled | tt -40 C | 0.03593 % | missing from the 0.30 fF run | <= 0.12 % | +0.08407 | - | - |
| bias_tail_settled | tt 125 C | 0.02198 % | missing from the 0.30 fF run | <= 0.12 % | +0.09802 | - | - |
| bias_tail_settled | ss -40 C | 0.03811 % | missing from the 0.30 fF run | <= 0.12 % | +0.08189 | - | - |
| bias_tail_settled | ss 125 C | 0.06898 % | missing from the 0.30 fF run | <= 0.12 % | +0.05102 | - | - |
| bias_tail_settled | ff -40 C | 0.03254 % | missing from the 0.30 fF run | <= 0.12 % | +0.08746 | - | - |
| bias_tail_settled | ff 125 C | 0.05015 % | missing from the 0.30 fF run | <= 0.12 % | +0.06985 | - | - |
| bias_tail_20mhz | tt -40 C | 0.02188 % | missing from the 0.30 fF run | <= 0.08 % | +0.05812 | - | - |
| bias_tail_20mhz | tt 125 C | 0.0179 % | missing from the 0.30 fF run | <= 0.08 % | +0.0621 | - | - |
| bias_tail_20mhz | ss -40 C | 0.04424 % | missing from the 0.30 fF run | <= 0.08 % | +0.03576 | - | - |
| bias_tail_20mhz | ss 125 C | 0.03167 % | missing from the 0.30 fF run | <= 0.08 % | +0.04833 | - | - |
| bias_tail_20mhz | ff -40 C | 0.01535 % | missing from the 0.30 fF run | <= 0.08 % | +0.06465 | - | - |
| bias_tail_20mhz | ff 125 C | 0.01474 % | missing from the 0.30 fF run | <= 0.08 % | +0.06526 | - | - |

## Plots

Each plot is made from a recorded run by the generator named, with matplotlib (on this machine the system's
`/usr/bin/python3` has it). `make datasheet-plots DATASHEET_SPEC=SPEC PYTHON=/usr/bin/python3` runs
`pllmodel start --trace` at N = 14 on each model point's recorded parameters and netlist, then
`tools/plots.py corners SPEC build/coldstart`. The next four plots are from the CI run of commit 0cb2eff.

![tuning curves at the six corner points](plots/tuning_corners.png)

The tuning curves are the model bench's `osc` rows (`model.params`) at each point. Bands with several voltages are
the ones the trim and the lock use. The grey dots at VMID are the other bands, read only there for the search.

![the model's cold start at the six corner points](plots/cold_start_corners.png)

The cold start is the loop model with the Verilated logic, N = 14, start phase 0, on each point's parameters from
the CI run's model bench, from `pllmodel start --trace` of the tree of commit 5862d8b, whose loop model is that of
the CI run. Its band, trim and lock voltage at each point are those of the CI run's log.
BAND shows the five trials and the final check, VCTRL the preset at VMID and the acquisition, and FB - REF the
phase error from HOLD's release.

![lock from preset at tt 25, ss 125 and ff -40 C](plots/lock_corners.png)

The lock from preset is the loop bench's transistor loop (FB - REF at each REF edge, and VCTRL) beside the model's
step from the same start. The shaded stretch is HOLD before the release.

![output phase noise by source at the worst point](plots/phase_noise_worst.png)

The phase noise by source is the model's table (`noise_by_source.csv`) at the point with the largest random jitter
(ss 125 C, N = 12, CI run of commit 0cb2eff), drawn by `tools/noise_plot.py`. It is an estimate from the ISF and `.noise`. Above the loop's bandwidth the output
follows the free ring, which carries the integral.

![CLKOUT's time error under supply ripple at tt 25 C, transistors and model](plots/ripple_tt.png)

CLKOUT's time error under 10 mV at 20 MHz on VDD comes from one run of `make ripple CORNER=tt` (tt 25 C, 0.70 V,
N = 14, band 12, trim 11) on the tree of commit 47c34b5. It shows the locked transistor loop (schematic, each edge
from `measure ripple --out` and its fit) beside the model's preset run from the same run folder
(`pllmodel ripple --trace`). The plot is drawn by `tools/plots.py ripple RUN_FOLDER FIGURES RUN`. CLKOUT's fitted
peak to peak reads 6.43 ps on transistors (`clkout_fit_pp_ps`). The model reads 6.50 ps from the cold start's lock
(`model_sij_pp_ps`, 1.011 times the transistors) and 6.50 ps from the preset (`model_sij_preset_pp_ps`). The model
is shifted by 19 ripple periods (950 ns) to lie on the transistors' two 100 ns windows, and each series is drawn
less its mean.
