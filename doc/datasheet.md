# EbeFabricClock datasheet

EbeFabricClock is an integer-N charge-pump PLL that clocks the network-on-chip fabric of a switch die. From a
250 MHz reference it makes 3.0, 3.5 or 4.0 GHz (N = 12, 14, 16) with a ring of four current-mode-logic stages,
tuned by MOS varactors and a 5-bit capacitor bank. It is designed at transistor level on the ASAP7 predictive
FinFET models for 0.70 V +-5% and -40 to 125 C. The loop filter returns to VDD, so the control voltage follows the
supply as the ring's outputs do, and the tails are held by a replica against a supply-independent reference. Its
logic runs on REF and calibrates it from a cold start: the band is found by counting, the pump current is trimmed
for the band and ratio, and lock is detected and watched. The design is pre-layout. Resistors and capacitors are
ideal with the corner's spread, and every local net carries 0.15 fF of wire load.

Unless a figure names another run, every figure here comes from one CI run on a clean clone of commit 10bc4d6
(`signoff run signoff/pll.toml`, 2026-12-24, verdict SIGNOFF OPEN). No block is drawn, so every transistor figure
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
| HOLD | hold | logic to analog | both PFD flops held in reset |
| PRESET | preset | logic to analog | VCTRL and the R1-C1 node tied to VMID |
| RSTB | div_rstb | logic to analog | TSPC divider released (low holds the count at 0 with FB high) |
| OUTEN | outen | logic to analog | output converter enabled |
| BAND0..4 | band[4:0] | logic to analog | capacitor bank code, 0 is the fastest band |
| TRIM0..4 | trim[4:0] | logic to analog | pump current, Icp = 2.5 uA x (TRIM + 1) |
| M0, M1 | mdiv[1:0] | logic to analog | TSPC ratio: 00 for 6, 01 for 7, 10 for 8 (N = 12, 14, 16 after the ÷2) |
| PERR | perr | analog to logic | UP or DN sampled 123 to 322 ps after the REF edge (perr_delay_ps of the model bench at the six points); the logic samples it on the falling REF edge |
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
| bias | `spice/bias.sp` | EN VBN_VCO VBN_DIV VBN_C2C IREF VMID VDD VSS |
| top | `spice/pll.sp` | REF CLKOUT FB EN HOLD PRESET RSTB OUTEN BAND0..4 TRIM0..4 M0 M1 PERR VDD VSS |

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
| off | `en` low or control bit 0 low | state OFF: bias off, HOLD on, divider held, CLKOUT low |
| automatic calibration | `en` high with control bit 0 (the reset value) | BIAS, SEARCH, TRIM, ACQUIRE, LOCKED |
| manual band | control bit 3, band in register 1 | the search is skipped (BIAS goes to TRIM) |
| manual trim | control bit 4, trim in register 2 | TRIM follows register 2 in place of the table |
| relock | write control bit 5 | back to BIAS from any state but OFF; OUTEN off until LOCKED |

### Start-up sequence

Times are in REF cycles of 4 ns. The sequencer (`rtl/sequencer.sv`) changes state on the rising REF edge.

| step | state | length | what happens |
|---|---|---|---|
| reset released with `en` high | OFF | 5 REF edges | reset and enable synchronisers; HOLD is on |
| bias | BIAS | 32 cycles (128 ns) | bias and pump start; PRESET holds VCTRL and the R1-C1 node at VMID |
| band search | SEARCH | 267 cycles (1.068 us) | five successive-approximation trials from band 16, then the found band and its slower neighbour are measured; each step is 38 cycles with a 32-cycle window of exact FB counting |
| trim | TRIM | 32 cycles (128 ns) | TRIM loaded from the table indexed by ratio and band; the pump settles in it |
| acquisition | ACQUIRE | until LOCK, at most 512 cycles | HOLD and PRESET released on REF's falling edge, half a period before the first compared edge |
| locked | LOCKED | | OUTEN on, CLKOUT runs |

LOCK is set after 64 REF cycles without PERR and a window that counts exactly 32 FB edges. The search, trim and
first lock take 1.78 to 1.86 us at the six corner points (lock_time, below). The search ends on the slowest band
whose count reaches the target, so the loop locks near VMID.

### Failure and supervision

| event | condition | result |
|---|---|---|
| CAL_FAIL | the final check's counts are out of order, or ACQUIRE reaches 512 cycles (target outside the bank) | state FAIL: band kept, loop closed, CLKOUT low, `cal_fail` high |
| LOL | in the closed loop, PERR in 4 of the last 16 cycles, or two windows in a row counting other than 32 | `lol` set until the next calibration; LOCK cleared; loop stays closed and CLKOUT keeps running |
| REF lost | 16 FB edges without a REF edge (watchdog on FB) | `lock` cleared and `lol` set at the pins |
| LOCK after LOL | the LOCK rule met again | LOCK returns; LOL stays set |

A full search runs again only on `en`, reset or the relock command, never on a drift. The drift_reach row below
holds the lock voltage inside the pump's window after a full supply drift since the search.

## Performance

The limits are the specification's. Margin is the distance to the limit in the row's unit, positive when met, and
the least margin over the points is given with its point. Rows measured on transistors are schematic figures. Model
rows are the loop model on the schematic's block benches. The oscillator, model and pump rows run each corner at -40 and
125 C, and the loop rows run tt 25, ss 125 and ff -40 C.

### Oscillator, pump and model rows

| row | limit | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | least margin | source |
|---|---|---|---|---|---|---|---|---|---|
| band_low, GHz | <= 3.0 | 2.364 | 2.215 | 1.977 | 1.858 | 2.829 | 2.659 | 0.171 (ff -40 C) | oscillator bench, schematic |
| band_high, GHz | >= 4.0 | 5.553 | 5.061 | 4.608 | 4.241 | 6.828 | 6.163 | 0.241 (ss 125 C) | oscillator bench, schematic |
| band_overlap, % | >= 10 | 82.8 | 80.5 | 71.1 | 67.3 | 90.4 | 88.8 | 57.3 (ss 125 C) | oscillator bench, schematic |
| drift_reach, mV | >= 0 | 48.8 | 42.2 | 36.9 | 37.8 | 43.4 | 76.5 | 36.9 (ss -40 C) | oscillator bench, schematic |
| vco_pushing, MHz/V | <= 100 | 2.1 | 57.4 | 11.0 | 17.3 | 3.7 | 15.3 | 42.6 (tt 125 C) | oscillator bench, schematic |
| vco_alternation, % | <= 8 | 1.54 | 1.81 | 1.85 | 0.75 | 2.10 | 1.14 | 5.90 (ff -40 C) | oscillator bench, schematic |
| bandwidth_low, MHz | >= 6 | **5.40** | 8.31 | 6.30 | 8.47 | 7.75 | 8.13 | **-0.60 (tt -40 C), missed** | model |
| bandwidth_high, MHz | <= 12 | 9.73 | 9.90 | 8.50 | 9.70 | 9.69 | 11.08 | 0.92 (ff 125 C) | model |
| phase_margin, deg | >= 55 | 58.7 | 58.7 | 59.9 | 58.5 | 57.4 | 57.3 | 2.3 (ff 125 C) | model |
| lock_time, us | <= 3 | 1.82 | 1.81 | 1.86 | 1.78 | 1.79 | 1.80 | 1.14 (ss -40 C) | model |
| random_jitter, ps rms | <= 5 | **8.01** | **10.18** | **6.86** | **9.25** | **7.38** | **9.54** | **-5.18 (tt 125 C), missed** | model, estimate from .noise and the ISF |
| random_jitter_stretch, ps rms | <= 4 (stretch) | 8.01 | 10.18 | 6.86 | 9.25 | 7.38 | 9.54 | -6.18 (tt 125 C), missed | model, estimate |
| supply_jitter, ps pp | <= 15 | 4.37 | 7.27 | 8.24 | 14.98 | 3.12 | 5.07 | 0.02 (ss 125 C) | model, supply answers from transistor runs |
| supply_jitter_stretch, ps pp | <= 8 (stretch) | 4.37 | 7.27 | 8.24 | 14.98 | 3.12 | 5.07 | -6.98 (ss 125 C), missed | model |
| spur_mismatch, dBc | <= -35 | not yet measured | | | | | | | see below |
| pump_slope, % | <= 10 | 2.01 | 3.32 | 1.45 | 2.43 | 2.73 | 4.62 | 5.38 (ff 125 C) | pump bench, schematic |
| pump_offset, fC | <= 0.2 | 0.026 | 0.020 | 0.023 | 0.015 | 0.031 | 0.026 | 0.169 (ff -40 C) | pump bench, schematic |
| pump_offset_icp, ps | <= 2.5 | 0.69 | 0.45 | 0.71 | 0.41 | 0.69 | 0.49 | 1.79 (ss -40 C) | pump bench, schematic |
| pump_settle, ns | <= 128 | 44.4 | 47.9 | 54.5 | 59.1 | 34.8 | 37.7 | 68.9 (ss 125 C) | pump bench, schematic |
| pump_trim_settle, ns | <= 128 | 4.9 | 9.4 | 6.8 | 13.0 | 3.4 | 6.7 | 115.0 (ss 125 C) | pump bench, schematic |
| pump_deadzone, % | <= 20 | 3.4 | 4.7 | 4.1 | 3.8 | 4.5 | 4.9 | 15.1 (ff 125 C) | pump bench, schematic |

### Loop rows

| row | limit | tt 25 C | ss 125 C | ff -40 C | least margin | source |
|---|---|---|---|---|---|---|
| lock_typical, ps | <= 20 | 2.47 | | | 17.53 (tt) | loop bench, transistor loop, schematic |
| lock_corners, ps | <= 20 | 2.47 | 3.82 | 2.85 | 16.18 (ss) | loop bench, transistor loop, schematic |
| lock_count | 0 | 0 | 0 | 0 | met at every corner | loop bench, transistor loop, schematic |
| lock_sign | 0 | 0 | 0 | 0 | met at every corner | loop bench, transistor loop, schematic |
| static_offset, ps | -5 to 5 | +2.17 | +1.45 | +2.27 | 2.73 (ff) | loop bench, transistor loop, schematic |
| loop_gain_ratio | 0.9 to 1.1 | 0.970 | 1.037 | 1.016 | 0.063 (ss) | loop bench, transistor loop against the model |
| reference_spur, dBc | <= -35 | -77.7 | -75.5 | -75.8 | 40.5 (ss) | loop bench, transistor loop, schematic |
| power, mW | <= 12 at tt | 1.75 | | | 10.25 (tt) | loop bench, transistor loop, schematic |
| model_agreement, % | <= 20 | 3.84 | 2.32 | 2.37 | 16.16 (tt) | loop bench, transistor loop against the model |

The loop bench starts the transistor loop from the preset codes that the model's N = 14 cold start finds, with
about 90 ps of phase error, and runs 73 to 80 REF cycles at a 3 ps step.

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
| spur_mismatch | not built: the seeded pump mismatch runs are not written, so the model prints no spur_mm_dbc |
| flow_setup, flow_hold, flow_route | the stock-flow script that routes the logic is not written |
| the bank bench's row (planted fault fault_bank_swap) | the short bench of the bank's bit steps and its fault are not built |

### Rows missed

bandwidth_low misses at tt -40 C by 0.60 MHz. Single (ratio, band) pairs lock near the top of the control window,
where the fine tune's slope falls, and one trim per (ratio, band) can't hold a band whose lock slope over the
corners spans more than 2 to 1 (six recorded attempts). random_jitter misses at every point, by 1.86 to 5.18 ps.
The ring carries almost all of it (jitter budget, below) because the bias block's noise on the tails' common gate
sets the ring's L(1 MHz) near -73 dBc/Hz (three recorded attempts). supply_jitter is met at every point, with
0.02 ps to spare at ss 125 C. Both missed rows stand on the pending list with these figures.

## Jitter budget

### Random jitter

Random jitter is an estimate, not a simulated noisy waveform. ngspice has no periodic noise analysis and its
devices are silent in transient, so the model bench takes the ring's impulse sensitivity function from 20 charge
kicks in one transient and each source's density from `.noise`, and the model shapes each source by the loop and
integrates from 100 kHz to 125 MHz. The sources add as root sum of squares. Each point shows its worst ratio, from
the line "random jitter ratio N" of the model bench's log (CI run of commit 10bc4d6).

| point | worst N | total, ps rms | ring | filter R1 | pump | reference | dividers and PFD | free ring L(1 MHz), dBc/Hz |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 16 | 8.01 | 7.96 | 0.59 | 0.56 | 0.089 | 0.028 | -74.3 |
| tt 125 C | 14 | **10.18** | **10.15** | 0.56 | 0.56 | 0.096 | 0.030 | -71.7 |
| ss -40 C | 14 | 6.86 | 6.82 | 0.50 | 0.57 | 0.088 | 0.028 | -75.4 |
| ss 125 C | 12 | 9.25 | 9.22 | 0.46 | 0.55 | 0.094 | 0.030 | -72.2 |
| ff -40 C | 16 | 7.38 | 7.34 | 0.58 | 0.52 | 0.098 | 0.031 | -74.6 |
| ff 125 C | 12 | 9.54 | 9.51 | 0.52 | 0.51 | 0.099 | 0.031 | -72.4 |
| plan | | 2.5 | 2.2 | 0.5 | 0.3 | 0.2 | 0.2 | -87 |

The reference is a stated -150 dBc/Hz input floor and the dividers and PFD a stated 0.1 ps, not simulated sources.
At the worst point (tt 125 C, ring at band 11, 0.384 V, 3.502 GHz) the free ring's L(1 MHz) of -71.7 dBc/Hz
splits into the stage devices' white noise (-82.3), their flicker noise (-129.6) and the bias block's noise on
the tails (-72.1). The bias term alone is 15 dB over the plan's whole ring.

### Supply-induced jitter

The figure is CLKOUT's peak-to-peak time error for 10 mV peak at 20 MHz on VDD, the difference of two model runs
from the same lock, with and without the ripple. The model moves the ring's frequency, FB's edges and CLKOUT's
edges by their answers at 20 MHz, each measured open loop on transistors in the lock bands. Each point shows its
worst ratio, from the line "supply ripple ratio N" of the model bench's log, with each path alone.

| point | worst N | total, ps pp | ring alone | dividers alone | converter alone | ring's answer at 20 MHz, MHz/V |
|---|---|---|---|---|---|---|
| tt -40 C | 16 | 4.37 | 2.11 | 0.27 | 2.14 | 46.9 |
| tt 125 C | 12 | 7.27 | 5.09 | 0.28 | 2.03 | 105.6 |
| ss -40 C | 16 | 8.24 | 4.39 | 0.46 | 3.56 | 97.1 |
| ss 125 C | 12 | **14.98** | **11.84** | 0.44 | 3.16 | **232.8** |
| ff -40 C | 12 | 3.12 | 1.78 | 0.20 | 1.41 | 34.0 |
| ff 125 C | 12 | 5.07 | 3.66 | 0.19 | 1.34 | 60.2 |
| plan | | 8 | 5 | 1 | 2 | 70 |

The ring's answer is the largest over the lock bands, in phase and quadrature together (kp20_max_mhz_v). The paths
add nearly in phase. The bench's own figures sij_ring_pp_ps, sij_div_pp_ps and sij_out_pp_ps take each path's
worst over the three ratios, so they can come from another ratio than the total (at tt -40 C the converter's
2.29 ps is N = 12's). At ss 125 C the ring alone takes 11.84 of 14.98 ps. Its answer of 233 MHz/V is over three
times the plan's 70, and the tails' replica does not hold them at 20 MHz (pending item supply_20mhz).

With the same ripple on the locked transistor loop at N = 14 (`make ripple`, outside CI, loop notes), the model
lies within 3% of the transistors at CLKOUT at tt 25, ss 125, ss -40 and ff -40 C.

## Wire loads doubled

Every local net carries one `{cwire}` capacitor, 0.15 fF. `make wire2` runs the oscillator, model, loop and pump
benches with every wire load doubled (`signoff sim ... --at cwire=0.30e-15`) and `tools/wire_table.py` writes
the table below against a signoff run at 0.15 fF. The doubled run is of commit 944aa18, whose cells, benches,
measurement library and model are those of commit 10bc4d6. The model bench's doubled run is still to come, so
its rows read "run pending".

WIRE_TABLE

## Plots

Each plot is made from a recorded run by the generator named, with matplotlib (on this machine the system's
`/usr/bin/python3` has it). `make datasheet-plots DATASHEET_SPEC=SPEC PYTHON=/usr/bin/python3` runs
`pllmodel start --trace` at N = 14 on each model point's recorded parameters and netlist, then
`tools/plots.py corners SPEC build/coldstart`. The plots below are from the CI run of commit 10bc4d6.

![tuning curves at the six corner points](plots/tuning_corners.png)

The tuning curves are the model bench's `osc` rows (`model.params`) at each point. Bands with several voltages are
the ones the trim and the lock use. The grey dots at VMID are the other bands, read only there for the search.

![the model's cold start at the six corner points](plots/cold_start_corners.png)

The cold start is the loop model with the Verilated logic, N = 14, start phase 0, on each point's parameters from
the CI run's model bench. The trace comes from `pllmodel start --trace` of a later tree, whose loop model is that of
commit 10bc4d6 with the trace added. Its band, trim and lock voltage at each point are those of the CI run's log.
BAND shows the five trials and the final check, VCTRL the preset at VMID and the acquisition, and FB - REF the
phase error from HOLD's release.

![lock from preset at tt 25, ss 125 and ff -40 C](plots/lock_corners.png)

The lock from preset is the loop bench's transistor loop (FB - REF at each REF edge, and VCTRL) beside the model's
step from the same start. The shaded stretch is HOLD before the release.

![output phase noise by source at the worst point](plots/phase_noise_worst.png)

The phase noise by source is the model's table (`noise_by_source.csv`) at the point with the largest random jitter,
drawn by `tools/noise_plot.py`. It is an estimate from the ISF and `.noise`. Above the loop's bandwidth the output
follows the free ring, which carries the integral.

The supply ripple's time error at CLKOUT is not plotted beside the model's. The only recorded transistor waveforms
(`make ripple-corners`, tt 25 and ss 125 C) were made with a bias block whose reference was filtered. That block
was taken back before the CI run. The model prints only its peak-to-peak figure, not its time error.
