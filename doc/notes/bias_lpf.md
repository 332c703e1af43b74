# Bias block and loop filter (`spice/bias.sp`, `spice/lpf.sp`)

## Bias

The reference is V/R with V the gate-source voltage of a diode, not a fraction of VDD. An amplifier (NMOS SLVT
pair, PMOS mirror) forces the diode voltage VREF of `Nd` (`nmos_lvt l=80n nfin=1`, fed 5 uA by a PMOS copy)
across Rref = 84 kOhm through `nref`, so I = VGS/R = 5 uA. At 5 uA a fin and l = 80 nm the diode sits near its
zero-temperature-coefficient point: a DC sweep at tt read 0.374 / 0.369 / 0.355 V at 3 uA and 0.482 / 0.491 V at
10 uA (-40 / 25 / 125 C). Every PMOS copy of PG (`pmos_slvt l=80n`) has its drain near 0.42 V, as `nref` does,
so VDD cancels in the mirror ratios; SLVT keeps PG high enough that the core amplifier's output device stays in
saturation at ss 125 C (with LVT the core moved 0.83%/10 mV there).

| output | how | nominal at tt |
|---|---|---|
| VBN_DIV, VBN_C2C | PMOS nfin 8 (l=80n) into a diode `nmos_lvt l=40n nfin=2` | 20 uA each |
| VBN_VCO | diode `nmos_lvt l=160n nfin=8`, drain cascoded on VW, fed by a PMOS that the replica loop sets | ring tails 0.43 mA each |
| IREF | `nmos_lvt l=40n nfin=2` drain, gate on the internal 5 uA diode VBI | 10 uA sunk |
| VMID | 5-transistor follower of VDD/2 (200 kOhm divider), 150 uA tail, 1 pF | VDD/2, < 1 kOhm |

The oscillator's tails are held by a replica of one stage at full switch, scaled 1/50: 33.5 kOhm (50 x the ring's 670 Ohm)
from VDD, a pair device `nmos_lvt l=20n nfin=3` with its gate 0.1 V below VDD (a tap of the load resistor, as
the ring's mean level), and a tail `nmos_lvt l=160n nfin=4` on VBN_VCO (the ring's tail is l=160n nfin=200). Its drain follows VDD as the ring's tail
node does. A second amplifier compares the replica's drop with 5 uA through Rx = 65 kOhm from VDD (a cascoded
copy of VBI, cascode gate on VREF) and drives the PMOS that feeds the VBN_VCO diode. Its output is a PMOS gate,
which rides VDD as its own mirror node does, so VDD puts no offset on it. The replica then carries
5 uA x 65k / 33.5k = 9.7 uA at any VDD and the tails 50 times that, less what their lower drain voltage costs.
Tail current x 670 Ohm and Icp x R hold over the resistor spread; the swing I R follows the diode's VGS.

The VBN_VCO diode's drain is not its gate: `Nvc` (`nmos_lvt l=20n nfin=5`, 3 uA a fin as the replica's pair
device, gate on the replica's tap RG) holds it at VW, which sits 2 to 19 mV above the ring's tail node and follows
VDD as that node does. The diode then carries its current at the tails' own drain voltage, so VBN_VCO falls with
VDD by the tails' gds/gm (about -0.05 V/V at ss 125 C) without the replica loop; the loop is left with the VDD answer
of its own PMOS `Nk` (0.67 /V of drain voltage at ss 125 C) and of its reference.

The start-up (weak PMOS pull-up, NMOS pull-down on VBI) pulls PG low until VBI passes about 0.3 V. Ccomp
(0.02 pF, PG to VDD) and Ck (0.1 pF, PK to VDD through Rkz = 10 kOhm) set the two loops' dominant poles. Both
loops are carried to the supply ripple's rate: every PMOS copy of PG follows its own drain voltage (0.5 to 0.9 /V
for every flavour and length at ss 125 C) while PG rides VDD, and only the core loop takes that out, so the
reference that the replica loop copies moved 0.32% for 10 mV at 20 MHz with Ccomp 0.15 pF. Rkz puts a zero
near the VBN_VCO pole; without it the replica loop had 30 deg of phase margin at ff -40 C even at Ck 0.2 pF.
The replica amplifier runs at low density (pair 12 fins, mirror 12 fins, 0.42 uA a fin) and `Nk` at 32 fins, so
that PK sits near A2D, 0.22 to 0.27 V below VDD: its VDD-dependent offset was the largest part of the tails'
answer at ss 125 C with 4, 2 and 8 fins. EN low pulls PG, the replica
amplifier's mirror and PK to VDD and clamps the diodes to VSS; VMID then floats. A small `nmos_rvt` (nfin 8)
from VMID to VSS adds sink current for the C1 preset; it idles near 9 uA and sets VMID 6 to 8 mV below VDD/2.

## Loop filter

R1 = 10 kOhm in series with C1 = 13 pF, and C2 = 0.65 pF, all from VCTRL to VDD, with the corner's scales.
Two transmission gates connect VMID to VCTRL and to the R1-C1 node (C1N). They are RVT: at mid-rail and
125 C the RVT on/off current ratio is about three times that of LVT (gm/ID tables, l = 40n, 0.33 V against
0.01 V). The VCTRL gate is large (NMOS 64, PMOS 48 fins) so that VCTRL is held within 5 mV of VMID while C1N is
still settling through R1. The PMOS of the C1N gate is l = 80n (32 fins) because the PMOS half carries most of
the off current; a DC check at ss showed 0.41 nA for a `pmos_rvt l=40n nfin=48` at 0.2 V and 0.22 nA at l=80n,
and 0.11 nA for the NMOS at either length.

## Benches

`benches/bias_tb.sp`: VDD ramp 0 to VDD in 10 ns with EN following, EN low from 300 to 400 ns. `up_ns` is the
last time after the ramp's end that any of VBN_*, VMID or the IREF current is outside 1% of its mean over
200-290 ns; `en_up_ns` is the same after EN rises at 400 ns. IREF feeds a stand-in diode PMOS (nfin 8) on its
own supply, so `power_uw` is the block alone. `ivbn_ua` is a copy of VBN_VCO at the diode's own drain voltage
(the diode current); `ivbn_035_ua` is a copy at 0.35 V. `vmid_rout_ohm` is |V/I| of VMID for an AC current at
1 MHz and 10 MHz. A full ring tail (`nmos_lvt l=160n nfin=200`) on VBN_VCO has its drain 0.4 V below VDD, as the
ring's tail node; a DC sweep of VDD by +-10 mV then gives `itail_pct_10mv` (its current change for 10 mV, the
design review's 0.12% budget), `iref_pct_10mv` and `ivbn_pct_10mv` (the VBN_VCO diode's own current, which the
replica loop moves on purpose).

`benches/preset_tb.sp`: bias, lpf, PFD and pump from a 10 ns supply ramp; HOLD high from the ramp, TRIM = 31,
REF at 250 MHz and FB at 280 MHz (ignored while held); PRESET rises at 12 ns through 1 kOhm and two inverters.
A 0.3 pF capacitor from VCTRL to VDD stands in for the varactors. The filter starts from what the ramp gives
(VCTRL and C1N at VDD). `vctrl_err_fulltrim_mv` is the largest |VCTRL - VMID| from 130 to 300 ns with the
pump held at full trim. Leakage is a DC operating point of two more filter copies, PRESET low, VCTRL forced
0.2 V above and below VDD/2 (a bench divider).

`benches/tail_ripple.sp`: the bias block and the balanced four-stage ring (band 4, not oscillating; VCTRL
VDD/2 below VDD and the band bit on VDD, both riding it), an `.ac` source on VDD. A 1/25 probe tail
(`nmos_lvt l=160n nfin=8`) on VBN_VCO with its drain on stage 1's tail node carries the tail's current.
`tail_pct_F` is the tail current's answer in % for 10 mV at DC, 3, 20 and 100 MHz, `tail_deg_F` its phase ahead
of VDD; `vbn_vv_F` and `vbn_deg_F` are VBN_VCO's; `ref_pct_F` is the replica's reference drop (5 uA x 65 kOhm).
`benches/tail_step.sp`: the bias block with four stand-in tails (drains 0.42 V below VDD), VDD stepped by 10 mV
in 20 ps at 300 ns: `step_pct` settled, `spike_pct` the first answer before the loop acts, `ring_pct_of_spike`
the swing past the settled value after the spike, `settle_ns` to within 0.01% of the current.
`benches/tail_ripple_tran.sp`: the running ring with bias, divider and converter on a supply rippled by 10 mV
at 20 MHz (two half-amplitude sources), VCTRL riding VDD, band 4, open loop; it writes the ring's differential
output from 55 ns. The frequency's answer in phase and in quadrature with VDD is fitted from its rising zero
crossings over two ripple periods from 58 ns (sine, cosine, offset and slope, and the second harmonic); in this
landing that fit was a scratch script, not the measurement library, and its figures are design exploration, not
signoff figures.

## Results

Schematic, with the files as committed; `python3 tools/spicerun.py BENCH --corner C` at each corner's own
temperature and supply (tt 25 C 0.70 V, ss 125 C 0.665 V, ff -40 C 0.735 V).

### Supply answer at the ripple's rate

`benches/tail_ripple.sp`, schematic, the block of commit cb06904 ("before": the block of commit 92328c6),
`--corner C --temp T`, under 1 s a point. Tail current in % for 10 mV of VDD (the plan's 0.08% at 20 MHz), its
phase ahead of VDD, VBN_VCO in V/V and the replica's reference drop in % for 10 mV:

| point | tail DC | 3 MHz | 20 MHz (deg) | 100 MHz | VBN_VCO DC / 20 MHz (deg) | reference 20 MHz |
|---|---|---|---|---|---|---|
| ss 125 C | 0.038 | 0.040 | **0.084** (62) | 0.39 | -0.058 / 0.058 (171) | 0.069 |
| ss 125 C before | 0.088 | 0.119 | 0.496 (59) | 1.23 | -0.052 / 0.060 (122) | 0.317 |
| tt 25 C | 0.030 | 0.030 | 0.039 (142) | 0.14 | -0.036 / 0.036 (176) | 0.072 |
| tt 25 C before | 0.015 | 0.023 | 0.119 (93) | 0.56 | -0.035 / 0.036 (163) | 0.096 |
| ss -40 C | 0.056 | 0.056 | 0.063 (153) | 0.16 | -0.051 / 0.051 (177) | 0.153 |
| ss -40 C before | 0.039 | 0.046 | 0.166 (98) | 0.73 | -0.049 / 0.050 (163) | 0.175 |
| ff -40 C | 0.010 | 0.011 | 0.016 (52) | 0.07 | -0.021 / 0.021 (178) | 0.023 |
| ff -40 C before | 0.016 | 0.017 | 0.044 (70) | 0.22 | -0.021 / 0.021 (172) | 0.032 |
| tt -40 C | 0.005 | 0.006 | 0.018 (109) | 0.09 | -0.030 / 0.030 (177) | 0.053 |
| tt 125 C | 0.045 | 0.045 | 0.061 (138) | 0.23 | -0.041 / 0.042 (174) | 0.072 |
| ff 125 C | 0.004 | 0.005 | 0.026 (83) | 0.15 | -0.026 / 0.026 (175) | 0.023 |

The "before" rows read the design review's figures at ss 125 C within 10% (0.088% at DC, 0.55% at 20 MHz 59 deg
ahead, -0.052 V/V turning through 122 deg, +0.096 V/V at 100 MHz; this bench 0.496% at 20 MHz, VBN_VCO 0.096 V/V
at 100 MHz). The 0.08% row is met at six of the seven points and missed at ss 125 C by 0.004 points. What is left
there is about half the replica amplifier's VDD-dependent offset (with the amplifier replaced by an ideal 1 S
transconductance, a scratch copy of the block of commit 383cbfc read 0.030% at DC) and half the loop's limited
gain at 20 MHz; a faster replica loop costs phase margin (attempt record supply_jitter, attempts 10 and 11).

Loops (scratch decks that break a loop at the PMOS gates it drives with 1 kH and inject through 1 F against VDD;
not committed), the block of commit cb06904: replica loop gain at DC / at 20 MHz / phase margin: ss 125 C
124 / 31 / 78 deg, tt 25 C 240 / 66 / 65, ss -40 C 387 / 77 / 56, ff -40 C 327 / 121 / 54, tt -40 C 358 / 98 /
54, tt 125 C 115 / 38 / 76, ff 125 C 106 / 46 / 74 deg (the block of 92328c6: 35 / 5.8 / 61 deg at ss 125 C and,
with the cascoded diode, 30 deg at ff -40 C). Core loop: 9.0 / 7.7 / 93 deg at ss 125 C, 65 / 40 / 80 at
tt 25 C, 56 / 37 / 80 at ss -40 C, 167 / 97 / 69 at ff -40 C, 118 / 67 / 74 at tt -40 C, 29 / 20 / 85 at
tt 125 C, 48 / 33 / 82 at ff 125 C.

`benches/tail_step.sp` (the block of commit cb06904, schematic): settled step / first spike / swing past the
settled value after the spike / settling to 0.01%: ss 125 C +0.082% / 1.98% / 0.4% of the spike / 1.8 ns;
tt 25 C -0.026% / 1.80% / 1.3% / 2.2 ns; ss -40 C -0.163% / 2.17% / 0.5% / 0.8 ns; ff -40 C +0.010% / 1.61% /
11.5% / 1.6 ns. The spike is the tails' drain and `Nk` before the loop acts. At ff -40 C (phase margin 54 deg)
the current swings past its settled value twice within 0.5 ns (-0.18% of the current at 0.25 ns) and is then
settled; the other three corners show no swing. (The settled step differs from `itail_pct_10mv` of the bias
bench: four tails and a 0.42 V drop here.)

`benches/bias_tb.sp`, the block of commit cb06904, schematic (before: the table below, cells of fd6c5bb):

| figure | tt 25 | ss 125 | ss -40 | ff -40 |
|---|---|---|---|---|
| up_ns (before) | 1.4 (13.6) | 4.1 (17.6) | 3.5 (18.8) | 0.3 (9.1) |
| en_up_ns | 4.3 | 6.1 | 6.0 | 3.1 |
| itail_ua | 424.3 | 385.8 | 391.0 | 476.8 |
| itail_pct_10mv (before) | -0.068 (-0.055) | -0.002 (+0.048) | **-0.227** (-0.214) | -0.013 (-0.008) |
| iref_ua / iref_pct_10mv | 9.97 / -0.110 | 9.09 / -0.142 | 8.90 / -0.202 | 11.29 / -0.040 |
| vbn_vco (V) | 0.3908 | 0.4039 | 0.4127 | 0.3774 |
| power_uw (before) | 163.9 (165) | 137.5 (138) | 126.9 (128) | 202.6 (204) |

The loops' faster poles shorten the start (up_ns 0.3 to 4.1 ns after the ramp); power is unchanged (the cascode
and the wider amplifier carry no new current). The settled supply figure still misses the 0.12% budget at
ss -40 C only, as before.

Oscillator bench with the block of commit cb06904 (`make vco CORNER=C TEMP=T`, schematic, cells as committed,
one run a point; "before" is the oscillator notes' table, cells of ff07772): fmin / fmax GHz, overlap %, pushing
MHz/V (band), alternation %, drift margin mV, run_s:

| point | present block | before |
|---|---|---|
| ss 125 C | 1.860 / 4.240 / 66.8 / -36.3 (10) / 0.57 / 36.0 / 955 | 1.860 / 4.241 / 66.9 / +17.6 (0) / 0.79 / 37.8 |
| tt -40 C | 2.364 / 5.553 / 82.6 / -11.3 (8) / 1.12 / 49.7 / 660 | 2.364 / 5.555 / 82.7 / -2.1 (13) / 1.79 / 48.8 |
| ss -40 C | 1.977 / 4.609 / 70.7 / -20.1 (7) / 1.95 / 36.9 / 601 | 1.977 / 4.609 / 70.6 / -40.9 (2) / 2.63 / 36.9 |
| ff -40 C | 2.828 / 6.824 / 90.4 / -3.4 (16) / 2.15 / 44.4 / 650 | 2.829 / 6.828 / 90.3 / -4.5 (16) / 1.64 / 43.4 |

Every oscillator row is met at these four points; Kvco spread 6.0 to 19.3%. The settled pushing at ss 125 C moved
from +17.6 to -36.3 MHz/V: the tails' positive settled answer no longer offsets the ring's own. tt 25, tt 125
and ff 125 C were not rerun. The pump bench at ss 125 C (`python3 benches/pump.py --corner ss`, 122 s) reads as
before to the printed digits except settle_ns 64.0 (59.1 in the pump notes): slope error 2.43%, offset
0.0154 fC, dead zone 3.77%, reset 77.3 ps, trim_settle_ns 13.0.

`benches/tail_ripple_tran.sp`, band 4, open loop, schematic, the fit of the ring's frequency over two ripple
periods (a scratch least-squares fit, not the measurement library; design exploration only):

| point | block | f | in phase with VDD | quadrature | \|Kp(20 MHz)\| | run_s |
|---|---|---|---|---|---|---|
| ss 125 C | 92328c6 | 3.521 GHz | +12.3 MHz/V | +210.7 MHz/V | 211 MHz/V | 481 |
| ss 125 C | 383cbfc | 3.522 GHz | -103.5 MHz/V | -56.6 MHz/V | 118 MHz/V | 481 |
| tt 25 C | 92328c6 | 4.297 GHz | -62.8 MHz/V | +98.6 MHz/V | 117 MHz/V | 447 |
| tt 25 C | 383cbfc | 4.298 GHz | -71.2 MHz/V | +17.3 MHz/V | 73 MHz/V | 465 |
| ss 125 C | cb06904 | 3.520 GHz | -133.3 MHz/V | -67.8 MHz/V | 150 MHz/V | 329 |
| tt 25 C | cb06904 | 4.296 GHz | -81.0 MHz/V | +15.6 MHz/V | 83 MHz/V | 358 |
| ss 125 C | 383cbfc, ideal tails | 3.502 GHz | -123.6 MHz/V | -124.1 MHz/V | 175 MHz/V | 429 |

The first row confirms the review's linear-loop estimate (near 210 MHz/V at ss 125 C) and that the answer then
was the tails' (in quadrature, as the .ac bench's 59 deg lead gives). The last row has every tail an ideal
386.5 uA source (a scratch `vco_cell`, not committed): held perfectly, the tails leave the ring's own answer,
175 MHz/V at ss 125 C, 2.5 times the plan's 70. The block of 383cbfc read 118 MHz/V there because its tails'
positive answer (0.076% at DC, 0.117% at 20 MHz) partly offset the ring's negative one; the block of cb06904
holds the tails closer (0.038% and 0.084%) and the ring reads its own answer more nearly, 150 MHz/V. In the
cb06904 run the last stage's load current, averaged over each ring period, moves -0.020% in phase and 0.158% in
quadrature for 10 mV (the quadrature part carries the outputs' capacitive current). Removing the divider and
converter (-97.5 / -51.7 MHz/V) or putting the band bit on a clean supply (-85.5 / -56.8 MHz/V; both with the
block of 383cbfc, scratch decks) moved it little; the ring's own path was not traced further.
At tt 25 C band 4 runs at 4.30 GHz; the answer there fell from 117 to 83 MHz/V (the quadrature part from 98.6
to 15.6 MHz/V), which at the same df/f would be about 58 MHz/V at 3.0 GHz (a scaling, not a run).

`benches/bias_tb.sp`, present block (ring tail, replica and VBN_VCO diode at l=160n), schematic, cells of commit
fd6c5bb, each corner's supply, `--temp` as given, one run a point; VBN_VCO carries one full tail and 130 fF for the
other three tails' gates (40.3 fF each, `.ac` of one tail at tt 25 C):

| figure | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|
| up_ns (after the ramp) | 13.5 | 13.2 | 18.8 | 17.6 | 9.1 | 9.4 |
| en_up_ns | 14.1 | 15.2 | 18.7 | 18.8 | 10.8 | 11.5 |
| itail_ua (200-fin tail, drain VDD - 0.4 V) | 437.5 | 429.1 | 403.3 | 398.0 | 492.3 | 482.3 |
| itail_pct_10mv | -0.059 | +0.004 | **-0.214** | +0.048 | -0.008 | +0.056 |
| iref_ua / iref_pct_10mv | 9.86 / -0.080 | 9.93 / -0.132 | 8.90 / -0.202 | 9.09 / -0.142 | 11.29 / -0.040 | 11.28 / -0.054 |
| vbn_div = vbn_c2c (V) | 0.4298 | 0.4230 | 0.4499 | 0.4458 | 0.4138 | 0.4061 |
| vbn_vco (V) | 0.3953 | 0.3820 | 0.4152 | 0.4072 | 0.3795 | 0.3641 |
| vmid_err_mv from VDD/2 | -2.2 | -15.9 | -1.0 | -7.7 | -6.7 | **-27.6** |
| vmid_rout_ohm (1 MHz) | 523 | 678 | 670 | 840 | 407 | 568 |
| power_uw | 159 | 174 | 128 | 138 | 204 | 227 |

At tt 25 C (same bench): up_ns 13.6, itail 438.1 uA, itail_pct_10mv -0.055, iref 9.97 uA (-0.110%), VBN_DIV
0.4307 V, VMID -5.9 mV from VDD/2 at 585 Ohm, 165 uW. With the l=40n tails (50 fins, 40 fF stand-in load) the
same bench read up_ns 4.5 to 17.7 and itail_pct_10mv -0.325% at ss -40 C; the longer tails' gates slow the
start by up to 4.9 ns, inside the BIAS state.

The tail current holds within -7.5% and +12% of 440 uA over process and temperature (the diode's VGS and the
cascoded sink's density set it); times 650 ohm x rscale the full swing is 0.26 to 0.33 V. With the ring's loads
and the replica at 670 ohm and 33.5 kOhm (cells of commit ff07772) the same bench reads itail 425.0 uA at tt 25 C
and 391.0 uA at ss -40 C (3% less, as 650/670), itail_pct_10mv -0.053 and -0.208%, up_ns 13.6 and 18.9, power
164 and 127 uW. The supply figure
misses the 0.12% budget at ss -40 C only (-0.214%; -0.325% with the l=40n tails): there the reference sink's cascode leaves its lower device
0.15 V and the replica amplifier's tail 0.12 V, and both lose gain. VMID falls 16 to 28 mV below VDD/2 at 125 C:
the follower's sink boost (`nmos_rvt`, nfin 8) leaks more when hot (not changed in this landing). Power is 128 to
227 uW against the plan's 150 uW, the VMID follower's 150 uA being most of it.

`benches/preset_tb.sp` (bias, lpf, pfd, cp; HOLD high, TRIM 31):

| figure | tt | ss | ff |
|---|---|---|---|
| VCTRL / C1N when PRESET rises (V) | 0.637 / 0.638 | 0.736 / 0.745 | 0.602 / 0.603 |
| vctrl_err_130ns_mv | 0.008 | 0.20 | 0.00002 |
| c1node_err_130ns_mv | 0.105 | 2.48 | 0.0003 |
| preset_settle_ns (VCTRL to 5 mV) | 18.5 | 40.8 | 7.6 |
| c1node_settle_ns | 60.7 | 101.9 | 34.0 |
| vctrl_err_fulltrim_mv (130-300 ns) | 0.008 | 0.20 | 0.0001 |
| leak_na (worst side) | 0.385 | 0.794 | 0.582 |
| run_s | 221 | 225 | 216 |

Earlier sizings, same bench with a 10 ps step and VMID-referred leakage copies: LVT gates (2 and 8 fins) at
tt gave 93 ns and 27 pA; RVT 48/48 fins at ss gave 33 ns and 0.99 nA.

## Failures

- The first bias runs used `sum()` in the .control section; ngspice has no such function. Means are now
  `meas avg`, and the "last time outside 1%" uses vector comparisons, so no measure can fail and keep an old
  value.
- VMID follower at 80 uA tail: 1475 Ohm at tt. Cause: gm/ID of the pair about 17 at 2 uA a fin. Fix: more fins
  at lower density and a 150 uA tail; 970 Ohm at ss.
- Start-up at ss took 43 ns of the 50 ns budget. Cause: the start-up released at VBI 0.27 V and the amplifier
  then slewed PG with 4 uA into 0.33 pF. Fix: start-up releases later (pull-down nfin 2 to 1), Ccomp 0.3 pF to
  0.15 pF: 16 ns.
- Preset gates of LVT, 2 and 8 fins: VCTRL took 93 ns to 5 mV at tt. Cause: gate resistance at mid-rail in
  series with C1, and VCTRL follows C1N through R1. Fix: larger gates on VCTRL.
- RVT gates of 48 fins on both nodes met 33 ns at ss but leaked 0.99 nA. Cause: the PMOS half at l = 40n.
  Fix: C1N gate PMOS 32 fins at l = 80n, NMOS 64 fins: 0.81 nA, 39 ns at ss.
- The preset bench stopped at ff with "timestep too small" at 16.155 ns for a 10 ps step, with or without the
  PFD edges and the leakage copies. A 5 ps step runs. The leakage copies had followed VMID, which the preset
  pulls up, and drove C1N of a copy above VDD; they now follow a bench divider.

## Open

- ss misses the 40 ns preset budget by 0.8 ns (40.8 ns). In this run VCTRL started at 0.736 V, above the
  0.665 V supply, before PRESET rose; an earlier ss run started at 0.659 V and settled in 38.7 ns. What lifts
  VCTRL during the ramp (the pump's start-up with HOLD rising through two inverters is the likely path) was
  not traced.
- The follower cannot sink the C1 preset charge at its tail current: VMID is pulled toward C1N for tens of ns
  after PRESET rises (0.63 V at ff, 13 ns in). R1's figures are taken against the VMID node and pass at 130 ns,
  but VMID itself must be back at VDD/2 by the first count window; that is not printed yet.
- The sink boost offsets VMID 1 to 28 mV below VDD/2 (27.6 mV at ff 125 C). A class-AB output would remove both
  points.
- The oscillator tails move -0.214% for 10 mV of VDD at ss -40 C in this bench, against the 0.12% budget (above);
  the ring's pushing there is +6 MHz/V (oscillator notes).
- Power is 128 to 227 uW against the plan's 150 uW.
- The preset bench was rerun on the present block at ss 125 C only (cells of commit fd6c5bb, 164 s): VCTRL
  settles in 40.5 ns against the plan's 40, the C1 node in 100.7 ns, 0.19 mV off at 130 ns; tt and ff were not
  rerun. The mismatch run was not done. The varactor
  load on VCTRL is a 0.3 pF stand-in: the MOS varactors put their gate-to-channel capacitance on VCTRL, 8 x 160
  fins (about 15 fF an output at VMID, 0.12 pF for the ring, from the varactor bench).
- The tails' answer at 20 MHz is 0.084% for 10 mV at ss 125 C against the plan's 0.08% (block of commit
  cb06904; met at the six other points run). The running ring's answer at 20 MHz is set mostly by the ring
  itself once the tails are held: 175 MHz/V at ss 125 C with an ideal tail source (a scratch cell, not
  committed). The replica's reference still moves 0.15% for 10 mV at ss -40 C at DC and at 20 MHz.
- The fit of the ring's answer in `benches/tail_ripple_tran.sp` was a scratch least-squares script; the
  measurement library's fit (with its tests) should read the deck's output before any figure of it is judged.
- The output converter's delay answer (ring edge to CLKOUT at VDD/2) with this block: 0.105 ps/mV against VDD
  and 0.038 ps/mV in quadrature, 0.112 ps/mV together, at ss 125 C (mean delay 64.6 ps; `benches/tail_ripple_tran.sp`
  with CLKOUT added to its output, scratch fit, schematic), against the plan's 0.1 ps/mV; `spice/c2c.sp` was
  not changed.
