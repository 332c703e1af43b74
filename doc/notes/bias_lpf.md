# Bias block and loop filter (`spice/bias.sp`, `spice/lpf.sp`)

## Bias

The reference is V/R with V the gate-source voltage of a diode, not a fraction of VDD. An amplifier (NMOS SLVT
pair, PMOS mirror, 5 uA) forces the diode voltage VREF of `Nd` (`nmos_lvt l=80n nfin=1`, fed 5 uA by a PMOS copy)
across Rref = 84 kOhm through `nref`, so I = VGS/R = 5 uA. At 5 uA a fin and l = 80 nm the diode sits near its
zero-temperature-coefficient point: a DC sweep at tt read 0.374 / 0.369 / 0.355 V at 3 uA and 0.482 / 0.491 V at
10 uA (-40 / 25 / 125 C). Every PMOS copy of PG (`pmos_slvt l=80n`) has its drain near 0.42 V, as `nref` does,
so VDD cancels in the mirror ratios; SLVT keeps PG high enough that the core amplifier's output device stays in
saturation at ss 125 C (with LVT the core moved 0.83%/10 mV there). Ccomp (0.02 pF, PG to VDD) is the core loop's
dominant pole.

| output | how | nominal at tt |
|---|---|---|
| VBN_DIV, VBN_C2C | PMOS nfin 8 (l=80n) into a diode `nmos_lvt l=40n nfin=2` | 20 uA each |
| VBN_VCO | diode `nmos_lvt l=160n nfin=8`, its drain on a cascode whose gate is the replica's tap, fed by a PMOS that the replica loop sets | ring tails 0.43 mA each |
| IREF | `nmos_lvt l=40n nfin=2` drain, gate on the internal 5 uA diode VBI | 10 uA sunk |
| VMID | 5-transistor follower of VDD/2 (200 kOhm divider), 150 uA tail, 1 pF | VDD/2, < 1 kOhm |

### The ring's tails

The oscillator's tails are held by a replica of one stage at full switch, scaled 1/12.5: 8.375 kOhm (12.5 x the
ring's 670 Ohm) from VDD, a pair device `nmos_lvt l=20n nfin=10` with its gate on a tap 2.9 kOhm down the load
(about 0.11 V below VDD, near the ring's mean level), and a tail `nmos_lvt l=160n nfin=16` on VBN_VCO (the ring's
tail is l=160n nfin=200). Its drain follows VDD as the ring's tail node does. A second amplifier (NMOS SLVT pair,
PMOS mirror, 20 uA) compares the replica's drop with a reference drop, 20 uA through Rx = 16.25 kOhm from VDD (a
cascoded copy of VBI, 4 fins, cascode gate on VREF), and drives the PMOS that feeds the VBN_VCO diode. Its output
is a PMOS gate, which rides VDD as its own mirror node does, so VDD puts no offset on it; Ck (0.1 pF with
10 kOhm to VDD) is the loop's dominant pole and its zero. The replica then carries 20 uA x 16.25k / 8.375k =
38.8 uA at any VDD and the tails 12.5 times that, less what their lower drain voltage costs. Tail current x
670 Ohm and Icp x R hold over the resistor spread; the swing I R follows the diode's VGS. The pair's fins and the
tap were swept on `benches/tail_ripple.sp` (6 to 10 fins, taps 2.58 to 3.33 kOhm, four points): more fins and a
higher tap move the tails' settled answer to VDD toward in phase, and their 20 MHz answer apart from it (below).

The reference drop reaches the amplifier through a low-pass filter: Rf = 16 MOhm from RB to RBF and Cf = 0.5 pF
from RBF to VDD, a corner of 20 kHz. Above it the noise of everything that makes the drop (the V/R core and its
amplifier, the VBI copy, the sink, Rx) stays off VBN_VCO, while RBF follows VDD at the ripple's rate as RB does.
Rf's own noise at 1 MHz is sqrt(4kT/Rf)/(2 pi f Cf) = 10.2 nV/sqrt(Hz) on RBF, 3.1 nV/sqrt(Hz) on VBN_VCO (0.30
V/V from the drop to VBN_VCO, the tails' Id/gm over 0.325 V); `.noise` reads 3.1. A timer holds a transmission
gate (`lvt`, 8 fins) across Rf for some 60 ns after EN rises (400 kOhm into 0.2 pF, two inverters; EN low resets
it), so that RBF settles with RB (16.25k x 0.5 pF, 8 ns) at start; when the gate opens, RB and RBF are equal and
no drop lies across it, so its leakage does not offset RBF. The opening's charge moved RBF by about 1 mV against
RB (ss 125 C, transient of the bias bench), 0.3% of the drop, which then decays with Rf Cf (8 us).

The filter also takes the drop's own answer to VDD off the loop above 20 kHz: the sink's gate VBI moves 9 to
15 mV/V with VDD (tt, ss -40 C) and the drop 0.07 to 0.15% for 10 mV, which in the unfiltered block offset part of
the replica's error at every frequency. Filtered, the tails' answer at 20 MHz and their settled answer differ by
that much at tt and ss -40 C, and the pair and tap above share it between them.

VBN_VCO's noise is set by the reference and the replica, not by the tails: each source is a relative error of
the current that the replica loop forces, which the tails copy 12.5:1 whatever their gm, so a tail at a lower
gm/ID would move VBN_VCO's noise voltage and the ring's gain from VBN_VCO in opposite ways and leave the ring's
phase noise. What the filter cannot reach (the replica's tail and resistors, the replica amplifier, Rf) sets the
floor:

| device (`benches/vbn_noise.sp`, tt 25 C, 1 MHz) | the block of commit 383cbfc (nV/sqrt(Hz)) | commit f2c6f10 |
|---|---|---|
| core PMOS `Nref`, core resistor, VREF diode and its copy, core amplifier (four devices) | 19.0, 10.1, 7.1, 6.7, 8.7 | 0.4, 0.2, 0.2, 0.1, 0.2 |
| VBI copy `Nbi`, VBI diode `Nbid` | 12.2, 15.7 | 0.3, 0.4 |
| reference sink `Nxs`, Rx | 18.9, 9.8 | 0.2, 0.1 |
| replica tail `Nrt`, replica resistors | 10.5, 6.8 | 5.3, 3.5 |
| replica amplifier (four devices) | 5.7 | 4.0 |
| Rf | - | 3.1 |
| total at VBN_VCO | 40.8 | 8.2 |

The start-up (weak PMOS pull-up, NMOS pull-down on VBI) pulls PG low until VBI passes about 0.3 V. EN low pulls PG,
the replica amplifier's mirror and PK to VDD and clamps the diodes to VSS; VMID then floats. A small `nmos_rvt`
(nfin 8) from VMID to VSS adds sink current for the C1 preset; it idles near 9 uA and sets VMID 6 to 8 mV below
VDD/2.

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

`benches/vbn_noise.sp`: the bias block with the ring's four tails on VBN_VCO (l=160n nfin=200, drains 0.42 V
below VDD), IREF into the pump's stand-in diode; `.noise` with the output at VBN_VCO at 10 kHz, 100 kHz, 1 MHz,
10 MHz and 100 MHz, one frequency an analysis, each written with every device's share (`vbn_noise_F.txt` in the
run folder). It prints the operating point (tail current, VBN_VCO, RBF against RB); the densities are read from
the tables.

`benches/preset_tb.sp`: bias, lpf, PFD and pump from a 10 ns supply ramp; HOLD high from the ramp, TRIM = 31,
REF at 250 MHz and FB at 280 MHz (ignored while held); PRESET rises at 12 ns through 1 kOhm and two inverters.
A 0.3 pF capacitor from VCTRL to VDD stands in for the varactors. The filter starts from what the ramp gives
(VCTRL and C1N at VDD). `vctrl_err_fulltrim_mv` is the largest |VCTRL - VMID| from 130 to 300 ns with the
pump held at full trim. Leakage is a DC operating point of two more filter copies, PRESET low, VCTRL forced
0.2 V above and below VDD/2 (a bench divider).

## Results

Schematic, with the files as committed; `python3 tools/spicerun.py BENCH --corner C` at each corner's own
temperature and supply (tt 25 C 0.70 V, ss 125 C 0.665 V, ff -40 C 0.735 V).

The block of commit f2c6f10 (reference filter, replica at 1/12.5), schematic, one run a point; the block before
it (commit 383cbfc) from the same benches on a scratch copy of its netlist, in the attempt record for
random_jitter:

| figure | tt 25 C | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|---|
| VBN_VCO noise at 100 kHz / 1 MHz / 100 MHz (nV/sqrt(Hz), `vbn_noise.sp`) | 33.9 / 8.21 / 7.32 | 44.8 / 12.70 / 11.56 | 26.0 / 7.27 / 6.50 | 28.7 / 5.87 / 5.03 |
| before | 67.0 / 40.85 / 36.48 | 103.4 / 63.89 / 54.76 | 76.7 / 40.18 / 33.22 | 44.9 / 28.23 / 25.72 |
| tails' answer to 10 mV at 20 MHz (%, `tail_ripple.sp`) | 0.016 | 0.029 | 0.048 | 0.015 |
| before | 0.033 | 0.117 | 0.053 | 0.019 |
| tails' settled answer (1 kHz, signed %) | -0.048 | -0.016 | -0.097 | +0.003 |
| up_ns, en_up_ns (`bias_tb.sp`) | 23.2, 26.5 | 35.3, 37.1 | 30.6, 33.5 | 14.8, 18.5 |
| itail_ua, itail_pct_10mv | 428.6, -0.092 | 391.5, -0.080 | 395.4, **-0.286** | 480.7, -0.022 |
| vbn_vco (V), iref_ua | 0.3914, 9.97 | 0.4050, 9.09 | | |
| VMID from VDD/2 (mV), at 1 MHz (Ohm) | -5.9, 585 | -7.7, 840 | | |
| power_uw | 197.2 | 165.7 | 154.9 | 242.2 |

The same `tail_ripple.sp` on the block as committed (commit e5c1ed8, which holds f2c6f10's netlist) reads at 20 MHz 0.022% (tt -40 C), 0.013% (tt 125 C) and 0.011% (ff 125 C), and at DC 0.024, 0.055 and 0.005%; at the four points above it reads as the table does. The plan's 0.08% at 20 MHz holds at all seven points.

The replica loop's step (`benches/tail_step.sp`, ss 125 C, 10 mV in 20 ps): step 0.059% after 300 ns and -0.039% back (the filtered drop still moving), first spike 1.96%, swing past the settled value 2.3% of the spike, within 0.01% in 6.1 ns (the block of commit 383cbfc: 0.121% and -0.121%, 1.92%, 0.08%, 2.1 ns; 89 s). The bias bench at tt -40,
tt 125 and ff 125 C, the preset bench and the step at other points were not rerun on this block. Before, the
bias bench read itail_pct_10mv -0.057, +0.038, -0.212 and -0.008 at these four points (the same bench on a scratch
copy of commit 383cbfc's netlist).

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
- Power is 128 to 227 uW against the plan's 150 uW (bench of commit fd6c5bb); the reference filter and the
  1/12.5 replica (commit f2c6f10) add 28 to 40 uW (tt 25 C 197 uW, ss 125 C 166, ss -40 C 155, ff -40 C 242); the
  other points were not rerun.
- With the drop filtered, the tails' settled answer to VDD and their 20 MHz answer differ by the drop's own
  answer (up to 0.15% for 10 mV at ss -40 C); the pair and tap share it, and the settled answer at ss -40 C reads
  -0.097% for 10 mV (tail_ripple) against -0.042% before, and the bias bench's itail_pct_10mv there -0.286 against
  -0.212 (both over the 0.12% budget). The oscillator bench read pushing -78.3 MHz/V at ss 125 C
  (was -4.5) and -42.9 MHz/V at ss -40 C (was +6.0); the other four points were not run. Taking the drop's answer to VDD out of the sink (VBI moves 9 to 15 mV/V) would let both answers meet.
- Rf is 16 MOhm (20 kHz with 0.5 pF): as an ideal resistor in the schematic; drawn, it is a long high-resistance
  strip, or a device whose leakage would offset RBF; not weighed.
- Below 100 kHz VBN_VCO's noise is slightly higher than before (197 against 181 nV/sqrt(Hz) at 10 kHz, tt): Rf's
  and the drop's noise below the corner. The model's random jitter reads it through its 100 kHz point as flicker
  (noise notes).
- The preset bench was rerun on the present block at ss 125 C only (cells of commit fd6c5bb, 164 s): VCTRL
  settles in 40.5 ns against the plan's 40, the C1 node in 100.7 ns, 0.19 mV off at 130 ns; tt and ff were not
  rerun. The mismatch run was not done. The varactor
  load on VCTRL is a 0.3 pF stand-in: the MOS varactors put their gate-to-channel capacitance on VCTRL, 8 x 160
  fins (about 15 fF an output at VMID, 0.12 pF for the ring, from the varactor bench).
