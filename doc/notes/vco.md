# Oscillator notes

## Design

The ring (`spice/vco.sp`) has four `vco_cell` stages with one crossed pair of wires. Each stage is an
`nmos_slvt` pair (nfin 384) with 670 ohm loads and an `nmos_lvt` l=160n nfin 200 tail on VBN_VCO. Every output
carries a fixed 38 fF, a MOS-varactor fine tune and a five-bit bank (Cu = 2.1 fF, switches nfin 9*2^k, each switch
node tied to its output through 4 MOhm/2^k). A bank bit at 1 adds capacitance (lower frequency); a higher VCTRL
gives a higher frequency. An on switch has its gate
on the band bit, at VDD, so its resistance follows VDD; with 3*2^k fins that alone pushed the ring by about
-95 MHz/V at tt 125 C (band 9: -133 MHz/V, against -67 and -42 MHz/V with two and four times the fins and
-38 MHz/V with every bit off, one run each, pushing bench below).

The tails come from the bias block (`doc/notes/bias_lpf.md`): a 1/6.25 replica of a stage at full switch is held
to a drop of 20 uA x 17.875 kOhm below VDD, so the tail current does not follow VDD and its own drain sensitivity
(0.36% for 10 mV at l = 40 to 320 nm: a longer tail's own output conductance is no lower in these cards) cancels
against the replica's, whose drain follows VDD as the ring's does. With l=40n tails (nfin 50, replica nfin 1)
that cancellation left +244.5 MHz/V at ss -40 C; with the tail, the replica and the VBN_VCO diode all at l=160n
the same deck reads +6 MHz/V there (diagnosis runs in the failure notes; the replica's closer tracking is
measured, its mechanism not traced). The cancellation also needs the replica's pair of the ring pair's flavour,
so that the replica's tail drain sits where the ring's tail node does: beside the slvt ring pair an lvt replica
pair left -254 MHz/V of settled pushing at ss 125 C. The tail current is 0.358 V over 670 ohm, about 0.53 mA,
and the full-switch drop I x 670 ohm does not depend on the load's value.

### Temperature

The logic searches the band once, at power-up, and the die then moves anywhere in -40 to 125 C with the band
held. A band reaches 4 to 7% either side of its VMID frequency over the pump's window, and the search leaves
its VMID frequency up to 2% from the target, so the ring's frequency at fixed VCTRL must move little over
temperature. With an `nmos_lvt` pair of 128 fins it fell 6.5 to 8.2% from -40 to 125 C in every band at every
corner. Heating one group of devices at a time through its DTEMP at -40 C (tt, bands 0, 12 and 31, VMID) put
6.0 to 6.6% of it in the pair, which sits near weak inversion; the varactors gave 0.3 to 0.6%, the tails and the
bias block together under 2%, the bank, divider and converter nothing. Heating every device reads the 125 C run
to the last digit.

The pair sets it by its flavour and fins (tt, band 12, VMID, -40 against 125 C): lvt 128 fins 7.4%, lvt 256 fins
7.3%, slvt 128 fins 4.2%, slvt 256 fins 2.4%, slvt 384 fins 0.9%. What the slvt pair leaves grows with its
share of a band's capacitance, so the fastest bands keep the most (2 to 3.5% in band 0) and the slowest go
below zero. The swing moves every band alike, and a larger one lowers the drift: 10% less drop raised it by
1.1 to 1.2%, 10% more lowered it by 1.3 to 1.4% (ss and tt, bands 0, 6 and 31). With the slvt pair of 384 fins
and a 0.358 V drop the oscillator bench's tables move +2.1% (ss, band 0) to -2.0% (ff, band 31) from -40 to
125 C. The pair's gates load the outputs, so the fixed load is 38 fF, which balances the top band at ss 125 C
against the slowest band's reach at ff. The model bench's temperature move (model notes) holds a band and trim
from one end at the other.

### Varactor

Each output carries five MOS varactors with source, drain and body on VCTRL. A slice's capacitance steps from
inversion to depletion near VCTRL = V(gate) - VT, so raising VCTRL removes inversion charge and raises f (UP
raises VCTRL). Three slices have the gate on the output. Two have the gate on their own node, coupled to the
output through a series capacitor and held at VDD through 20 kOhm. Every gate is referred to VDD (the output
sits at VDD less the swing), and the loop filter returns to VDD, so the varactors see VDD - VCTRL, which the
loop holds.

`benches/varactor_tb.sp` measures nfin 10 slices with the gate at VDD - 0.1 V and the channel swept 0.1 to
0.675 V, by `.ac` at 1 GHz and by a transient ramp of VCTRL at 50 mV/ns; the two agree within 0.11% at every
point of tt, ss and ff at -40 and 125 C and tt 25 C. The VCTRL of the steepest slope and the swing of C (fF a
fin) from 0.1 to 0.675 V, `.ac`:

| device (l) | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| sram (80n) | 0.213 / 0.117 | 0.188 / 0.121 | 0.237 / 0.114 | 0.138 / 0.079 | 0.188 / 0.079 | 0.237 / 0.182 | 0.263 / 0.164 |
| rvt (80n) | 0.287 / 0.140 | 0.263 / 0.146 | 0.312 / 0.133 | 0.237 / 0.106 | 0.263 / 0.098 | 0.312 / 0.211 | 0.338 / 0.189 |
| lvt (80n) | 0.338 / 0.152 | 0.338 / 0.159 | 0.362 / 0.144 | 0.287 / 0.118 | 0.338 / 0.108 | 0.362 / 0.226 | 0.412 / 0.203 |
| slvt (80n) | 0.412 / 0.160 | 0.388 / 0.166 | 0.438 / 0.152 | 0.362 / 0.124 | 0.388 / 0.114 | 0.438 / 0.235 | 0.463 / 0.213 |
| slvt (40n) | 0.412 / 0.081 | 0.388 / 0.084 | 0.438 / 0.077 | 0.362 / 0.064 | 0.388 / 0.059 | 0.438 / 0.117 | 0.463 / 0.106 |

Every slice adds 0.023 fF a fin in depletion. Measured from the bench's gate level, the steps sit at
V(gate) - VCTRL of about 0.19 V (slvt), 0.25 V (lvt), 0.31 V (rvt) and 0.39 V (sram), within +-0.04 V over the
seven points. In the ring the output swings from VDD to VDD - 0.28 V, so a slice with its gate on the output
steps near VCTRL = VDD - 0.14 V - VT. Even slvt then steps below 0.37 V at tt 25 C, and the top of the window
(VDD - 0.20 V) is out of reach: with every gate on the output the slope in band 12 read 1.33, 2.29 and
0.71 GHz/V at 0.225, 0.35 and 0.475 V (tt 25 C), and tripling the softest slice (slvt l=20n) changed nothing
(attempt records of the bandwidth row). A gate held at VDD steps at VCTRL = VDD - VT, 0.14 V higher, so the
slvt and lvt slices that cover the top half are AC-coupled. The steps then fall at about VDD - 0.19, - 0.25,
- 0.33, - 0.45 and - 0.53 V, 60 to 120 mV apart; the swing spreads each step over about 0.2 V, so the slope is
flat between them.

| slice | device | fins | gate | step (tt 25 C) |
|---|---|---|---|---|
| Na1 | slvt l=80n | 35 | 35 fF to the output, 20 kOhm to VDD | VCTRL ~0.51 V |
| Na2 | lvt l=80n | 25 | 25 fF to the output, 20 kOhm to VDD | ~0.45 V |
| Nd1 | slvt l=80n | 20 | output | ~0.37 V |
| Nd2 | rvt l=80n | 25 | output | ~0.25 V |
| Nd3 | sram l=80n | 35 | output | ~0.17 V |

The series capacitor is five times the slice's inversion capacitance (0.2 fF a fin at l=80n), so the coupled
slice keeps (5/6)^2, about 70%, of its swing at the inversion end and 96% at the depletion end. An ideal
capacitor adds nothing fixed beyond its node's wire load.

The resistor sets three things. Seen from the output through Cs, with the slice's Cv to VCTRL, it adds a
conductance of about G x (Cs / (Cs + Cv))^2 (G = 1/Rg): with Cs five times Cv, 35 uS a slice at 20 kOhm, and
7 uS at 100 kOhm. An `.ac` of the fine-tune element alone (tt 25 C, VCTRL 0.35 V, output at VDD - 0.14 V) reads
75.7 uS at 3.5 GHz with 20 kOhm, 15.2 uS with 100 kOhm and 0 with the gates open, 3.0 to 4.0 GHz alike: the
difference, 60 uS, is 3.9% of the 650 ohm load's 1.54 mS, and with the 650 ohm load the 20 kOhm ring ran 2.6 to
2.7% faster in every band (settled points at VMID, tt 25 C: bands 0, 11 and 31 at 4.9633, 3.6788 and 2.4785 GHz
against 4.8327, 3.5822 and 2.4152 GHz with 100 kOhm). The load makes it up: 1 / (1.54 mS - 60 uS) is 677 ohm by
the conductance alone; in the ring, with the replica at 50 times the load (so the tail current falls as the load
rises), 670 ohm reads 4.8333, 3.5808 and 2.4115 GHz (+0.01, -0.04 and -0.15%), and 675 ohm -0.63 to -0.82%.
The fixed load C0 would also slow the ring, but it compresses the top band (43 fF cut band 0's top by 6.5%), so
it was kept (39 fF then, 38 fF with the slvt pair). The full-switch drop stayed 0.325 V then (the replica holds I x R), the effective load at the
oscillation 644 ohm as before, the tail current 3% lower (power 1.668 against 1.706 mW in the same deck), and
with it the pair's gm and gain about 3% lower. With Cs + Cv of about
40 fF its time constant is 0.8 ns (1.0 ns at ss 125 C with the passive spread), so a VCTRL step settles within
the holds of a staircase and the gate follows VCTRL through Cv only above about 200 MHz, far above the loop's
bandwidth. At 100 kOhm (4 ns) a 50 mV step at tt 25 C, band 12, still had 0.077% to go 1 ns after it and
0.002% after 18 ns; at 20 kOhm the same step reads within 0.015% after 1.5 ns and within 0.002% after 2.5 ns
(one transient each, frequencies of consecutive windows; schematic). That slow gate made the earlier tables
zig-zag (design-review finding X6).

Its thermal noise moves the gate and so the frequency. Below the pole (near 200 MHz) the gate sees the whole
4kTR = 3.3e-16 V^2/Hz (tt 25 C). With 100 kOhm, moving the gates of one coupled slice type on all eight outputs
by +10 mV (tt 25 C, band 12, schematic) moved f by -0.95 GHz/V (slvt) and -0.51 GHz/V (lvt) at VCTRL 0.50 V, the
worst point (-0.61 and -0.63 GHz/V at 0.425 V, -0.31 and -0.37 GHz/V at VMID). Each output's resistor is
independent, so S_f = sum of K^2 / 8 x 4kTR: 240 Hz^2/Hz at 100 kOhm, L(1 MHz) = S_f / (2 fm^2) = -99 dBc/Hz,
and about -106 dBc/Hz at 20 kOhm for the same sensitivities (not measured again on the 20 kOhm ring). This is an
estimate from the measured sensitivities and the resistors' noise, not a noise simulation. A lower Rg lowers the
gate's voltage noise below the node's pole (4kTR scales with R, the pole rises as 1/R), so the 20 kOhm gates
do not hurt the noise budget.

### Bank switch nodes

A bank bit is a capacitor Cb = 2^k Cu from the output to the switch node S_k and an `nmos_lvt` switch (9*2^k fins)
from S_k to VSS, its gate on the bit. With the bit at 1 the switch holds S_k at VSS and Cb loads the output. With
the bit at 0 S_k would float: alone it settles where the switch's leakage on the positive swing balances its
reverse conduction on the negative swing, about 50 mV at every corner, and it gets there through that leakage,
tens of ns at -40 C and about 8 ns at ss 125 C. The output's common mode follows VDD through the loads, so at the
ripple's rate a floating S_k took the ripple through Cb and leaked it back out: a high-pass of VDD with a time
constant near the ripple's period, which moved the switch's charge on each negative swing and so the frequency,
half in quadrature (design review P5; the breakdown below). `Rs_k` (4 MOhm/2^k, so that every bit's node has
the same time constant with its Cb, about 17 ns at ss 125 C, and the same drop from its switch's leakage, which
scales with its fins) ties S_k to its own output, so an off node sits near the output's mean less that drop
(0.43 V at ss 125 C, 0.51 V at ss -40 C, 0.46 V at ff 125 C, 0.60 V at ff -40 C: the switch firmly off, its
junction reverse biased) and follows the output's common mode, and so VDD, at every rate: through Rs below its
corner and through Cb above it. Across Cb its loss is that of Rs in series with the node's own capacitance,
(1/Rs) (Cp/(Cb+Cp))^2 with the bit off, and 1/Rs beside Cb with the bit on: at most 7.8 uS an output with every
bit on, 0.5% of the load's 1.5 mS. With the bit on Rs draws the output's mean over Rs through the switch: with
every bit on 3.8 uA an output, 2.6 mV off its common mode through the 670 ohm load (band 31, the slowest, runs
0.4% fast at ss 125 C; 1 MOhm/2^k drew 15 uA, ran it 1.6% fast and lost the drift margin at ff -40 C, failure
notes).

## Bench

`benches/oscillator.py` is the one oscillator deck writer. The deck holds the ring, the bias block (EN on VDD,
IREF through 30 kOhm to VDD) and its real loads: `div2` on VBN_DIV and `c2c` (EN on VDD, VBN_C2C) whose outputs
carry the 10 fF of its specification. It reads the ring in two ways, and `benches/vco.py` and the model/loop
bench both use both:

- `measure_points(folder, header_path, netlist_path, points, guesses=None, name="points", bank_v=None)`: one
  transient a (band, VCTRL, VDD) point, the frequency the mean of 8 periods after 1.5 ns (settled points; the
  pushing and drift points, which move VDD).
- `Staircase(folder, header_path, netlist_path, vdd).measure(groups, label, hold=2 ns)`: one transient a band
  that holds one VCTRL step after another, rising in equal steps. It starts one step below the first row
  (read and dropped), so that every row is read after an equal step and the hold, 2 periods; with
  `lead=False` it starts at the first row, which is then read as a one-row group is. A band's rows are
  that one staircase: a band measured again loses its earlier rows. A one-row group is read 1.5 ns after the
  start, which reads low (tt 25 C, band 13, VMID: 3.50495 GHz, then 3.51007, 3.51027, 3.51000, 3.50988 and
  3.50994 GHz at each further 2 ns hold); such rows only order and pick bands.

Both share the time step, a period/80 of the guess and at most 4 ps: at tt 25 C band 12, a period/50 step read
0.15% lower than a period/80 step. Figures print to 12 digits (`print` under `numdgt`; `echo` gives 6).

A deck of several bands or points runs as up to three decks side by side, each in its own folder (NAME_partK/)
with a share of them, the longest first, and their logs are joined into NAME.log as one deck's (`run_parts`, the
default runner of `Staircase` and of its settled points; the model and loop bench watch each part, `run_split`).
Each band's or point's transient follows a `reset`, which starts it from the deck afresh, so a band or point
reads the same alone or among others (tt 25 C, band 18: 2.813952703083 GHz both).

What settled slowly at the start, before the switch nodes were tied to their outputs (cells of commit fc41de6
and earlier), was the bank: an off switch left its node floating behind the bank capacitor, and that node charged
through the switch on each negative swing. The paragraph keeps that account, which sized the start. An off node
now settles through Rs in some 17 ns near the output's mean; the calibration run starts it at its operating point
(the balanced ring's output level), from which 24 and 60 ns read the same level to 0.1 mV at ss 125 C (0.4318 V),
where a start at 50 mV still read 0.3798 V after 24 ns. With an early start (`.ic` on a stage's
outputs at VDD and VDD - 0.25 V) the nodes began near -0.08 V and rose for 50 to 80 ns (to +0.04 V at tt 25 C,
+0.06 V at ss 125 C), and the frequency fell with them: a read 4 to 8 ns in was 0.08% fast at tt and 0.14% fast
at ss 125 C. The deck starts from the balanced operating point (no `.ic` on the ring; the outputs then sit at the
oscillation's mean), puts every bank node at its level from one 24 ns calibration run of band 0 started at 50 mV
(all switches off, `bank_levels`), and kicks the ring with 40 fC of differential charge. At tt 25 C the 24 ns run
reads 50.4 to 51.9 mV where an 80 ns run from 30 mV read 45.4 to 49.9 mV; 0.12 V of start error cost about 0.1%,
so these 2 to 5 mV cost a few thousandths of a percent and drift slowly over a staircase. `.nodeset` hints at
the balanced levels and `rshunt=1e12` let the operating point converge at -40 C with VCTRL high, but through
dynamic gmin stepping (about 2300 Newton iterations, 1.7 s of a 4.7 s settled point at ss -40 C), and some
points not at all. Such a point is run again first with the ring's tails hinted at the solved operating point's
balanced level below VDD (a hint moves no solution, so it reads as a first try would), then with the ring held,
which reads about 0.03% apart. `benches/vco.py`
(`Staircase(..., solve=True)`) solves one operating point, band 0 at VMID, and gives its other 79 nodes to
every deck as a second `.nodeset` (`solved_nodes`); Newton then converges directly in 10 to 25 iterations.
At eight settled points of ss -40 C (bands 2 to 31, VDD 0.655 to 0.735 V) the two starts read within 1.3 ppm
where both converged; at ff -40 C the 24 pushing points within 0.75 ppm (attempt record vco_run_time).

Check of the settled read against one long run (300 ns, 20-period windows, plain start, same step; schematic,
with 100 kOhm gate resistors):

| point | settled read | long run, 280-300 ns | difference | read time |
|---|---|---|---|---|
| tt 25 C, band 12, VMID | 3.54237 GHz | 3.54227 GHz | +0.003% | 3.8 s |
| tt 25 C, band 12, VMID, Cu 2.6 fF, 3-fin switches | 3.43700 GHz | 3.43696 GHz | +0.001% | 4.8 s |
| ss 125 C, band 4, VMID, Cu 2.6 fF, 3-fin switches | 3.59334 GHz | 3.59370 GHz | -0.010% | 3.5 s |

Check of the staircase against settled points: tt 25 C, band 11 (the 3.5 GHz band), its staircase of 25 mV
steps from 0.20 to 0.50 V in the bench against separate points at five of its rows, each read over 8 periods
from 1.5 ns after the kick (`measure_points` as the pushing and drift points use it) and from 12 ns
(`AGAINST_SETTLE_S`); schematic, one run, `python3 benches/vco.py --corner tt --against-points 11` on the tree of
commit 9bcb810 with the late read added:

| VCTRL | staircase | point from 1.5 ns | point from 12 ns | staircase - 12 ns | 1.5 ns - 12 ns |
|---|---|---|---|---|---|
| 0.200 V | 3.339261 GHz | 3.338792 GHz | 3.339400 GHz | -0.0042% | -0.0182% |
| 0.275 V | 3.466385 GHz | 3.465635 GHz | 3.466400 GHz | -0.0004% | -0.0221% |
| 0.350 V | 3.581534 GHz | 3.580782 GHz | 3.581662 GHz | -0.0036% | -0.0246% |
| 0.425 V | 3.709680 GHz | 3.708872 GHz | 3.709870 GHz | -0.0051% | -0.0269% |
| 0.500 V | 3.853490 GHz | 3.852494 GHz | 3.853657 GHz | -0.0043% | -0.0302% |

The staircase lies within 0.006% of the points read from 12 ns. A point read from 1.5 ns is itself low, by 0.018
to 0.030%, rising with VCTRL: its start has not settled. The same five voltages in a scratch deck of the same
cells (tree of commit ff3129b, one 24 ns run a point, 8-period reads from 12, 16 and 20 ns, which agree within
0.002%) read the staircase -0.0049 to +0.0014% from their mean and the 1.5 ns read -0.018 to -0.030%, and band 13
at 0.35 V in a 40 ns run read 3.41599 GHz from 1.5 ns and 3.41639 to 3.41646 GHz from 8 to 37 ns. The pushing
and drift points share the 1.5 ns read; its offset moves 0.012% over 0.3 V of VCTRL at one supply, which, if it
followed VCTRL alone, would move a pushing fit (VDD and VCTRL together) by about 1.4 MHz/V at 3.5 GHz (not
measured with the supply moved). Two staircases of the same band in different runs (its deck shared with
other bands, or alone) agree within 0.005%.

Runs of `benches/vco.py`: the bank calibration; the end bands on the three rows below; every band on a
three-row staircase at 0.20 V, VMID and VDD-0.20 V (no lead step, the first row read 1.5 ns after the start, then
1 ns holds, each window 3.2 periods of 0.97 of the row's frequency interpolated between the end bands, the
period linear in the band, which lies within 0.7% of the rows at ss -40 C: these rows are not differentiated; against settled points at ss -40 and tt 125 C the 0.20 V row reads -0.05 to
-0.14%, the VMID row -0.05 to +0.05%, the top row -0.11 to +0.01%); the bands that the search picks for
3.0, 3.5 and 4.0 GHz again on a staircase of about 25 mV steps over the window, an even count so that VMID is a
row (2 ns holds, 3.2-period windows of the guess: windows sized from the band's three rows raised the
alternation, to 9.03% at tt -40 C in one CI run); in each band that the logic's search may lock in for a target (`measure lock-bands`: the
slowest band at or above 98.0% and 98.6% of it at VMID, the range of the search's threshold over the ring's phase
at the divider's release), settled pushing points at its lock voltage, VDD at +-5 and +-10 mV and at the supply
range's ends 0.665 and 0.735 V, VCTRL moved with VDD (each run ends 9.5 periods of 0.98 of the target after the
read's start, the step from the guess); and the drift runs (ending 9.5 periods of 0.98 of the band's table rows
at VCTRL moved with the point's supply after the read's start). A staircase in VDD does not serve pushing: after a 5 mV step of VDD and
VCTRL the bias block takes 3 to 5 ns and the floating bank nodes tens of ns (attempt record vco_run_time). The model bench measures its pushing
the same way in the same bands, and again in any band that the model then locks in without points.
`--against-points BAND` adds the check above. The figures come from the measure tool (`measure vco`), as in the
table below; `power_mw` is the supply power of the whole deck (ring, bias block, divider, converter) in the
calibration run.

| figure | measure |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency measured with VCTRL in 0.20 V ... VDD-0.20 V |
| overlap_min_pct | least overlap of adjacent bands (by f at VMID), in percent of the narrower span |
| kvco_ghz_v | slope at VMID in the 3.5 GHz band (central differences on the grid) |
| kvco_spread_pct | largest deviation of the slope from its VMID value within VMID +- one band step, over the three picked bands |
| kvco_ratio_max | largest over the picked bands of the steepest over the shallowest chord slope of the grid in 0.20 V ... VDD-0.20 V |
| alternation_pct | largest over the picked bands' grids of an alternation of adjacent segment slopes: where successive slope differences d_i, d_i+1 change sign, min(\|d_i\|, \|d_i+1\|) over the middle segment's slope, in percent (a smooth curve turns once, by little) |
| reach_steps | least over the picked bands of (f(VDD-0.2) - f(VMID)) / step up and (f(VMID) - f(0.2)) / step down |
| pushing_bB_mhz_v | in lock band B at its lock voltage, the slope of a least-squares line over the settled points within +-10 mV of VDD, VDD - VCTRL held |
| curvature_bB_mhz_v2, drift_bB_mhz | in band B, d2f/dVDD2 of a least-squares parabola over all its pushing points; f(0.735 V) - f(0.665 V) |
| kvdd_mhz_v, pushing_mhz_v | the lock bands' slope of the largest magnitude, signed; and its magnitude |
| band_n14 | band that the search picks for 3.5 GHz |
| drift_margin_mv | VCTRL's least distance inside the pump's window after a search at one supply end and a drift to the other |

## Figures

Bench `benches/vco.py`, schematic, the ring with 20 kOhm gate resistors and 670 ohm loads (cells of commit
ff07772), one run a point (`python3 benches/vco.py --corner X --temp T`, five at a time beside other workers'
runs); `pushing` is the signed `kvdd_mhz_v` with its band, power the whole deck (ring, bias block, divider,
converter); `ratio` is `kvco_ratio_max`; `alt.` is `alternation_pct`; band (3.5) is the band that the search
picks for N = 14:

| corner | temp | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | ratio | alt. % | reach steps | pushing MHz/V | drift margin mV | band (3.5) | power mW | run_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.298 | 5.325 | 81.5 | 1.57 | 13.1 | 1.30 | 1.85 | 2.64 | -27.4 (band 7) | 61.1 | 11 | 1.67 | 675 |
| tt | -40 | 2.364 | 5.555 | 82.7 | 1.58 | 19.2 | 1.42 | 1.79 | 2.50 | -2.1 (band 13) | 48.8 | 13 | 1.66 | 750 |
| tt | 125 | 2.218 | 5.060 | 80.1 | 1.51 | 4.5 | 1.16 | 1.64 | 2.75 | -57.4 (band 5) | 42.2 | 10 | 1.66 | 779 |
| ss | -40 | 1.977 | 4.609 | 70.6 | 1.50 | 18.0 | 1.45 | 2.63 | 1.79 | -40.9 (band 2) | 36.9 | 6 | 1.41 | 819 |
| ss | 125 | 1.860 | 4.241 | 66.9 | 1.31 | 12.4 | 1.16 | 0.79 | 1.63 | +17.6 (band 0) | 37.8 | 4 | 1.42 | 618 |
| ff | -40 | 2.829 | 6.828 | 90.3 | 1.75 | 6.4 | 1.40 | 1.64 | 4.03 | -4.5 (band 16) | 43.4 | 23 | 2.00 | 716 |
| ff | 125 | 2.662 | 6.162 | 88.6 | 1.77 | 2.7 | 1.23 | 0.92 | 4.25 | -14.7 (band 13) | 76.5 | 19 | 2.01 | 709 |

Every oscillator row is met at the six points and at tt 25 C: fmin at most 3.0 GHz (2.829 at ff -40 C, the
most), fmax at least 4.0 GHz (4.241 at ss 125 C, the least), overlap 66.9% at worst, pushing 57.4 MHz/V at
worst (limit 100), alternation 2.63% at worst (limit 8), drift margin 36.9 mV at worst. With the 650 ohm loads
the same gates read drift margin -13.5 mV and fmin 2.908 GHz at ff -40 C (failure notes).

Pushing by band (MHz/V at the lock voltage; curvature MHz/V^2 over 0.665 to 0.735 V; drift MHz from
0.665 to 0.735 V), in each band that the logic's search may lock in (`lock-bands`):

| corner | temp | band: slope / curvature / drift |
|---|---|---|
| tt | 25 | 7: -27.4 / +430 / -2.08; 12: -26.2 / +385 / -1.97; 19: -22.8 / +335 / -1.70 |
| tt | -40 | 8: -1.1 / +191 / -0.12; 13: -2.1 / +167 / -0.19; 14: -1.7 / +143 / -0.18; 21: -0.4 / +113 / -0.06 |
| tt | 125 | 5: -57.4 / +749 / -4.14; 10: -57.3 / +540 / -3.89; 11: -55.0 / +554 / -3.91; 17: -48.4 / +462 / -3.40; 18: -48.0 / +500 / -3.34 |
| ss | -40 | 2: -40.9 / +1502 / +0.79; 7: +3.0 / +13 / +0.24; 12: -2.4 / +44 / -0.06; 13: +0.9 / -12 / +0.03 |
| ss | 125 | 0: +17.6 / -1465 / -2.37; 4: +2.7 / -1265 / -2.93; 10: -5.5 / -1010 / -2.87 |
| ff | -40 | 16: -4.5 / +108 / -0.52; 23: +1.3 / +156 / -0.29; 24: +1.3 / +141 / -0.26; 31: +3.7 / +94 / +0.03 |
| ff | 125 | 13: -14.7 / +985 / -3.44; 19: -13.2 / +877 / -3.08; 20: -13.3 / +876 / -3.08; 28: -11.2 / +734 / -2.58; 29: -12.4 / +695 / -2.57 |

Two rows of this table came from a point whose operating point failed and was rerun with the ring held, which
reads about 0.03% apart: ss -40 C band 2 (0.655 V) and ff -40 C band 16 (0.740 V). With the solved operating
point (worktree commit 9597312, schematic) every pushing point converges directly and they read band 2
+11.2 / +2.6 / +0.79 and band 16 -0.7 / +176 / -0.48 (worst at ff -40 C band 31, +3.6 MHz/V); the directly
converged points of the earlier runs give +10.5 and -0.8 MHz/V (attempt record vco_run_time).

Against the 100 kOhm ring's tables (`rtl/trim/tt_25.csv` of the trim table before these loads), at tt 25 C
and VMID every band reads -0.01% (band 6) to -0.18% (band 31) apart; band 19 falls from 3.0004 to
2.9968 GHz, so the search picks bands 6, 11 and 18 for 4.0, 3.5 and 3.0 GHz where it picked 6, 11 and 19, and
the trim table was generated again from the seven points above (`make trim-table`).

- Run time: 618 to 819 s a point against the plan's 400 s with the cells above (ss -40 C, 819 s: bank levels
  20 s, every band's three rows 353 s, the picked bands' grids 108 s, pushing 153 s for 24 settled points, the
  drift search 175 s). With the solved operating point and the table without lead steps (worktree commit
  9597312, schematic, beside other workers' runs) 321 s at ss -40 C (bank 12 s, table 119 s, grids 56 s,
  pushing 56 s, drift 74 s), 335 s at ff -40 C and 395 s at tt 125 C, where commit ff3129b took 541 s at
  ss -40 C on the same machine (868 s in CI): about 520 s on CI's measure, still over the plan (attempt record
  vco_run_time). Read windows and drift stops sized from the frequencies known before each run (worktree
  commit 41f1301) took 591, 596 and 724 s at ss -40, ff -40 and tt 125 C beside runs of commit 5bd7072 that took
  626, 631 and 801 s on the machine, then about half as fast; the settled runs ended by their known frequency
  (commit 5b88b3a) took 478 s at ss -40 C beside attempt 2's 498 s, every figure the same to the last digit; the
  grid's windows back at the guess's, the CI run of commit 6c05f3d took 415 to 507 s a point. Pushing and drift stay
  separately settled points
  (the bias block and bank after a VDD step, above).
- Power: the deck's 1.41 to 2.01 mW is the ring's four tails, the bias block, the divider and the converter;
  the 670 ohm loads take 3% less tail current than 650 ohm did (1.668 against 1.706 mW at tt 25 C).

With each bank switch node tied to its output through 4 MOhm/2^k (commit 1fd8827: cells of commit 8df7709, the
bank calibration started at the nodes' operating point; design review P5; the bias block of commit fc41de6), bench
`benches/vco.py`, schematic, one run a point beside other workers' runs on a loaded machine (hence the run times);
the ff -40 C row of commit fc41de6 (before the resistors) from the same bench:

| corner | temp | cells | fmin GHz | fmax GHz | overlap % | Kvco GHz/V | spread % | ratio | alt. % | reach steps | pushing MHz/V | drift margin mV | band (3.5) | power mW | run_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 125 | 1fd8827 | 1.873 | 4.238 | 66.8 | 1.31 | 12.1 | 1.17 | 1.32 | 1.63 | -74.3 (band 4) | 33.9 | 4 | 1.46 | 870 |
| ss | -40 | 1fd8827 | 1.989 | 4.614 | 70.6 | 1.50 | 18.1 | 1.44 | 3.55 | 1.79 | -42.4 (band 2) | 27.2 | 6 | 1.45 | 895 |
| ff | -40 | 1fd8827 | 2.848 | 6.832 | 90.3 | 1.75 | 6.7 | 1.40 | 1.60 | 3.99 | +3.4 (band 31) | 30.4 | 23 | 2.05 | 914 |
| ff | -40 | fc41de6 | 2.832 | 6.832 | 90.4 | 1.75 | 6.6 | 1.40 | 1.48 | 3.99 | -8.0 (band 16) | 40.9 | 23 | 2.05 | 773 |

Every oscillator row is met at the three points. The resistors draw the output's mean through an on switch (at
most 3.8 uA an output with every bit on), which makes band 31 0.4% fast at ss 125 C (settled points at VMID,
1.9279 against 1.9206 GHz) and takes 10.5 mV of the drift margin at ff -40 C; at 1 MOhm/2^k it was 1.6% and the
margin -0.9 mV (failure notes). An off node's level moves band 0 -0.28% (3.9965 against 4.0076 GHz).

## Bank bit steps

The bank's codes must step in binary: bit k switches 2^k Cu. `band_overlap` orders the bands by frequency, so a
bank whose bits are exchanged still overlaps everywhere; the bank bench checks the bits themselves.

`benches/bank.py` (bench `bank`, cells `vco_cell`, `bias`, `div2`, `c2c`) runs the oscillator module's deck (the
ring with its bias block and real loads, the bank nodes started at their calibrated level, the solved operating
point as `.nodeset`) at VCTRL = VMID in band 0 and in each single-bit band 1, 2, 4, 8 and 16, one settled point
each:

- bands 0 and 16 first, read from 1.5 ns with low guesses: they size the six points;
- the six points, each on a step of a period/80 of 0.97 of its frequency estimated with the period linear in the
  code, so that the step's own error is about one share of every period; the module's cap of 4 ps binds band 16
  at ss -40, ss 125 and tt 125 C and band 8 at ss 125 C (steps in the runs below: 2.2 to 3.2 ps at ff -40 C,
  3.2 to 4.0 ps at ss 125 C), which by the step check above (a period/50 against a period/80) moves a share by
  about 0.1% (an estimate, not run); each read over 8 periods from 6 ns,
  the run 14 periods of the guess past that (9 real periods with the estimate 1.3 times slow, as under an
  exchange of bits 3 and 4).

`measure bank-steps` takes the six frequencies: T = 1/f, bit k's step dT_k = T(2^k) - T(0), the least-squares
unit u over the five bits (dT_k = 2^k u through zero, u = sum 2^k dT_k / sum 4^k) and bit k's share
dT_k / (2^k u). It prints `bit_err_pct`, the largest |share - 1| in %, the bit where it lies, u, and each bit's
step and share; it fails on a missing, repeated or unknown band and on u not positive.

Read start: at tt 25 C (cells of commit 944aa18, `python3 benches/bank.py --corner tt --read-from 1.5`, 6
and 12, schematic, one run each) the figure read 7.309%
from 1.5 ns, 7.046% from 6 ns and 7.021% from 12 ns; bit 0's step 6.201, 6.220 and 6.223 ps. The 6 ns read stands
within 0.03 points of the 12 ns read at 119 s against 140 s.

Row `bank_binary` (project row): `bank.bit_err_pct` at most 20% at each corner at -40 and 125 C. A good bank
reads 6.7 to 7.6% (below), every point with the same shape: bit 0 at 0.92 to 0.93 of its share, rising
to 1.004 at bit 4, so the small bits carry a little less than their binary part. The cause is the switch
node's wire load, the same 0.15 fF on every bit, in series with the bank capacitor when the switch is off: a
copy of the cells without the five `Cw_s` capacitors reads 1.08% at tt 25 C (shares 0.989 to 1.002; cells of
commit 944aa18 so changed, bench of commit d94a3f0, `python3 benches/bank.py --corner tt`, 100 s), and with the wire load doubled
(`signoff sim signoff/pll.toml bank --corner ff --at cwire=0.30e-15`, same tree) ff reads 12.95% at -40 C and
13.27% at 125 C (bit 0 at 0.870 and 0.867). 20% is 2.6 times the widest good reading, and 1.5 times the
doubled wire load's. Any exchange of two adjacent bits puts a share near 2 or 0.5 (an error of 50% or more), and a
dead bit reads 100%, so the limit is not tuned to the planted exchange alone; that exchange (bits 3 and 4, the
planted fault `bank_swap`) reads 146.2% on an ideal bank (tests) and 148.7% on the ring.

Bench `bank`, schematic, `signoff sim signoff/pll.toml bank -j 1` on the tree of commit ddd8491, beside
other workers' runs:

| corner | temp | bit_err_pct | share bit 0 | share bit 1 | share bit 2 | share bit 3 | share bit 4 | u ps | run_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.947 | 0.9305 | 0.9631 | 0.9817 | 0.9938 | 1.0035 | 6.525 | 109 |
| tt | 125 | 7.209 | 0.9279 | 0.9609 | 0.9799 | 0.9929 | 1.0039 | 6.892 | 92 |
| ss | -40 | 6.742 | 0.9326 | 0.9634 | 0.9816 | 0.9938 | 1.0035 | 8.268 | 96 |
| ss | 125 | 6.922 | 0.9308 | 0.9616 | 0.9800 | 0.9927 | 1.0039 | 8.705 | 95 |
| ff | -40 | 7.363 | 0.9264 | 0.9621 | 0.9819 | 0.9942 | 1.0035 | 4.981 | 122 |
| ff | 125 | 7.635 | 0.9237 | 0.9594 | 0.9797 | 0.9929 | 1.0040 | 5.276 | 97 |

With each switch node tied to its output through 4 MOhm/2^k (commit 1fd8827, `python3 benches/bank.py --corner C
--temp T`, schematic, one run each beside other workers' runs): 6.709% at ss 125 C (shares 0.9329 to 1.0035),
6.564% at ss -40 C and 7.243% at ff -40 C, 185 to 236 s; the planted fault on a copy of that tree reads 149.96% at
ss 125 C (shares 1.169, 1.208, 1.230, 2.500, 0.607).

The planted fault (`tests/faults/bank_swap.patch` on a copy of the same tree, `signoff sim signoff/pll.toml bank
--corner ss --at temp=125`): 148.67% at bit 3 (shares 1.165, 1.204, 1.227, 2.487, 0.610; u 6.949 ps), 101 s.

The oscillator bench under the same fault, once, outside CI (tt -40 C, `make vco CORNER=tt TEMP=-40` on a patched
copy of the cells of commit 944aa18, which the bank's commits leave as they are; schematic): as it stands it stops in its every-band table run, whose read
windows are sized with the period linear in the band, on a failed measure in bands 12 and 13 (20 and 21 units
of Cu where the estimate has 12 and 13); a measure error raises in the runner, so the staircase's fallback to
the guess's windows is not reached. With those windows at 0.75 of the estimate in that copy only, it ran to its
end in 601 s and every oscillator row passes: overlap_min_pct 78.65 (limit at least 10), fmin 2.371 GHz,
fmax 5.562 GHz, pushing 16.8 MHz/V, alternation 1.53%, drift margin 65.8 mV; the search picks band 21 for
3.5 GHz (13 on the good bank). `band_overlap` does not see the exchange; the bank row does.

## Supply answer at 20 MHz, by path

The loop sees the ring's frequency answer to 10 mV at 20 MHz on VDD in phase and in quadrature (loop notes, supply
answer). VDD reaches the ring by eight paths, and `benches/oscillator.py`'s `supply_deck(..., hold=...)` holds each
at its DC level (`oscillator.HOLDS`):

| path | held by |
|---|---|
| bits | the band and mode bits on a clean supply (the model bench drives them from VDD, as the logic's flops do) |
| tails | VBN_VCO to the tails through a 1 ms low-pass copy of itself (its operating point) |
| bias | the bias block on a clean supply (the tails' path by its source) |
| gates | the coupled varactors' gate resistors Rg1, Rg2 on a clean supply |
| switches | each bank switch node S_k through L and R to its settled level (an off node's level from the bank calibration, an on node's 0 V): the L resonates with Cb at 300 MHz, damped to Q = 1, so it holds the node at 20 MHz and leaves it free at 3 to 4 GHz |
| vctrl | VCTRL ground-referred instead of held VDD - VCTRL below VDD |
| loads | the load resistors R1, R2 on a clean supply |
| chain | the ÷2, its converter, the TSPC divider, the detector and the output converter on a clean supply |

`make supply-paths CORNER=C TEMP=T BAND=B VCTRL=V RATIO=N` (`benches/supply_paths.py`, not in CI) runs the deck
once as the model bench runs it (`none`), once with each path held, and once with all held, three at a time, each
about 250 to 500 s; `--netlist` runs another commit's cells. `measure supply-answer` reads each wave. A path's share
is the whole answer less the answer with it held; shares of paths that feed one another (the loads feed the switch
nodes and the tails' drains; the bias block is the tails' source) overlap, so they do not add up to the whole.
With every path held the answer is 0.0 to 0.1 MHz/V at both points below: the eight paths are all the ways in.
The switch hold moves the mean frequency by +0.5% (an L in parallel with Cb and the held level); the others by at
most 0.1%.

The ring is built so that the paths cancel: VCTRL (the filter returns to VDD), the coupled gates and the outputs'
common mode all follow VDD, so the varactors see no ripple, and the tails' replica (bias notes) takes out the tails'
own drain sensitivity. Each of those paths held alone therefore raises the answer; the shares below are large and of
opposite signs. The path that adds to the answer rather than cancelling is the bank's switch nodes: before the
cut, an off switch's node floated and leaked back to its level in some 8 ns at ss 125 C, a high-pass of the
outputs' common mode with its corner near 20 MHz, and so half in quadrature. Held, the answer at ss 125 C fell from
242 to 76 MHz/V and lost all its quadrature; at ss -40 C, where the leak takes far longer than a ripple period, the
node follows the output and that share is 1.8 MHz/V. The cut (bank switch nodes, above) ties each node to its output
through Rs, so that it follows VDD at every rate.

Runs on the cells of commit fc41de6 (before the cut), schematic, in the band that sets the model's supply figure at
the point (the model bench at the point, same commit: ss 125 C worst at N = 16, band 0; ss -40 C at N = 12, band 12),
at its lock voltage, one run a case beside other workers' runs; MHz/V, share = whole less held:

| point | case | in phase | quadrature | \|Kp\| | share in phase | share quadrature | mean f GHz | run s |
|---|---|---|---|---|---|---|---|---|
| ss 125 C, band 0, 0.3277 V | none (bits from VDD) | -198.8 | -137.7 | 241.8 | | | 4.0040 | 276 |
| | bits | -198.8 | -137.7 | 241.8 | -0.0 | -0.0 | 4.0040 | 257 |
| | tails | +292.5 | -123.6 | 317.5 | -491.3 | -14.1 | 4.0039 | 288 |
| | bias | +292.8 | -121.1 | 316.9 | -491.6 | -16.6 | 4.0039 | 260 |
| | gates | +606.5 | -223.1 | 646.2 | -805.3 | +85.4 | 4.0042 | 278 |
| | switches | -75.7 | -2.2 | 75.7 | -123.1 | -135.4 | 4.0257 | 343 |
| | vctrl | -1863.0 | -122.9 | 1867.0 | +1664.2 | -14.8 | 4.0041 | 304 |
| | loads | +362.2 | +53.2 | 366.1 | -561.0 | -190.9 | 4.0040 | 261 |
| | chain | -198.6 | -139.7 | 242.8 | -0.2 | +2.0 | 4.0040 | 249 |
| | all | +0.0 | +0.1 | 0.1 | -198.8 | -137.8 | 4.0257 | 323 |
| ss -40 C, band 12, 0.3135 V | none (bits from VDD) | +29.6 | -2.8 | 29.8 | | | 3.0017 | 297 |
| | bits | +54.5 | -2.9 | 54.6 | -24.9 | +0.1 | 3.0017 | 422 |
| | tails | +256.6 | +9.2 | 256.7 | -226.9 | -12.0 | 3.0042 | 293 |
| | bias | +257.0 | +9.5 | 257.2 | -227.3 | -12.4 | 3.0044 | 411 |
| | gates | +625.4 | -68.2 | 629.1 | -595.8 | +65.4 | 3.0046 | 351 |
| | switches | +31.5 | -2.4 | 31.5 | -1.8 | -0.4 | 3.0168 | 376 |
| | vctrl | -991.8 | +8.6 | 991.8 | +1021.4 | -11.4 | 3.0045 | 363 |
| | loads | +183.1 | +40.4 | 187.5 | -153.4 | -43.2 | 3.0044 | 403 |
| | chain | +27.3 | -3.9 | 27.6 | +2.3 | +1.1 | 3.0017 | 342 |
| | all | +0.0 | +0.0 | 0.0 | +29.6 | -2.8 | 3.0167 | 516 |

After the cut (each switch node tied to its output through 4 MOhm/2^k, commit 1fd8827), same points and deck:

| point | case | in phase | quadrature | \|Kp\| | share in phase | share quadrature | mean f GHz | run s |
|---|---|---|---|---|---|---|---|---|
| ss 125 C, band 0, 0.3277 V | none (bits from VDD) | -70.7 | +17.8 | 72.9 | | | 3.9924 | 368 |
| | switches | -68.9 | +20.4 | 71.9 | -1.8 | -2.6 | 4.0140 | 439 |
| | all | -0.0 | -0.1 | 0.1 | -70.7 | +17.8 | 4.0139 | 606 |
| ss -40 C, band 12, 0.3135 V | none (bits from VDD) | +32.9 | -2.7 | 33.0 | | | 3.0067 | 304 |
| | switches | +34.4 | -2.2 | 34.5 | -1.6 | -0.5 | 3.0219 | 428 |
The switch nodes' share falls from 182 to 3.2 MHz/V, and the ring's answer at ss 125 C from 241.8 to 72.9 MHz/V,
near its settled pushing there (-67.6 MHz/V in band 0, oscillator bench above); what remains is the in-phase
balance of the paths that follow VDD by design.

Band 0 has every bank bit at 0, so its bits path carries only the mode bits; in band 12 (bits 2 and 3 on) an on
switch's gate at VDD lowers its resistance as VDD rises, -24.9 MHz/V. In band 4 at 0.3185 V at ss 125 C (the
design review's case, N = 14 mode) the same cells read -175.2 / -105.6 MHz/V, and -79.4 / -0.1 with the switch
nodes held.

## Failures

- What failed: the first bench with the real loads stopped on "Timestep too small" (at 4 ps, tt 25 C; at 3 ps,
  92 of 96 points at ff -40 C). Cause: the converter with EN high drives its output inverters into wire load
  alone, with edges near 1 ps. Fix: its outputs carry the 10 fF of its specification; then a period/80 step runs,
  and a point that still stops is rerun at 2 ps or less.
- What failed: the bench took about 10 minutes at tt 25 C with the first cut's schematic (3.9 s a point with the
  real loads). Cause: 8.5 periods a point at a 3 ps step and more runs than the figures need. Fix: two measured
  periods after a settling period, a period/80 step, a grid within VMID +-0.1 V, three drift points a case.
  The run is still 6 to 8 minutes (run_s), over the 5-minute budget, with other jobs on the machine.
- What failed: the first drift search picked band 16 instead of 19 on a made-up linear bank (caught by
  `test_drift_margin_of_a_known_bank`). Cause: it stopped widening once any measured band lay below any target.
  Fix: each pick's slower neighbour must be measured.
- What failed: five equal slices of 6 fF (slvt 5, lvt 4, rvt 4, sram 4, sram 2 fins) gave 17 to 29% of tuning
  over the window, Kvco 2 to 2.8 GHz/V near 3.5 GHz (stand-in runs). Cause: 30 fF of slices is too large a share of
  the node capacitance. Fix: 3 to 4.5 fF slices.
- What failed: with 3 fF slices (the schematic before the present one) ss 125 C read reach 1.02 to 1.23 in the
  bench. Cause: above VMID the slope fell to half of its value below, as the slvt and lvt slices switch
  near the top of the window when hot. Fix: slices 1 and 2 at 4.5 fF with 3 fins (same fins per fF).
- What failed: pushing was 1.0 to 1.8 GHz/V with the second cut's bias block. Cause: the bias block's current
  followed VDD (its reference was VDD/2 over a resistor), and the ring's frequency follows its tail current.
  Fix: a VGS/R reference and replica-held tails (bias notes); the bank switches three times wider. Now 36 to
  74 MHz/V (table above).
- What failed (first cut): the MOS varactor was dropped on a reading of 0.0113 fF a fin, flat in VGS and L.
  That reading was wrong: it is one gate overlap, from a device that never left depletion (reproduced by a ramp
  on the tied channel with the gate held, `wrong_terminal_*` in the varactor bench). The cards carry intrinsic
  capacitance (varactor bench above). The series-capacitor slices that replaced it are gone; the fine tune is
  MOS varactors again.
- What failed (first cut): a ring of nfin 32 pairs did not start, and the nfin 64 ring did not start at 125 C.
  Cause: stage gain below the 1.41 that four stages need (gm/ID falls with temperature). Fix: nfin 128.
- What failed (first cut): slices showed a negative Kvco lobe past their step, and slice nodes drifted up to 60 mV
  off VCTRL. Cause: rectification in the channel. Fix: 100 kOhm from each slice node to VCTRL.
- What failed (first cut): bands out of order. Cause: a text edit meant for the slices also changed two bank
  capacitors that shared their names. Fix: bank and slice elements renamed apart.
- What failed (first cut): overlap at ss 125 C was -4%. Cause: most slice capacitance sat in an rvt slice whose
  step lies below the window's low VCTRL end there. Fix: the six-slice law above (overlap now 75.4%).
