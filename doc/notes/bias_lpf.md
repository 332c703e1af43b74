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
| VBN_VCO | diode `nmos_lvt l=160n nfin=8` fed by a PMOS that the replica loop sets | ring tails 0.43 mA each |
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

The start-up (weak PMOS pull-up, NMOS pull-down on VBI) pulls PG low until VBI passes about 0.3 V. Ccomp
(0.15 pF, PG to VDD) and Ck (0.2 pF, PK to VDD) set the two loops' dominant poles. EN low pulls PG, the replica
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

R1's thermal noise is the filter's share of the random jitter (noise notes): 4kTR1 through the filter, 83% of it
integrated from 1 to 10 MHz, where the loop's bandwidth lies. The loop's shape fixes R1 C1, R1 C2 and Icp Kvco R1 / N,
so the one free choice is the impedance level: with R1 / a, C1 a, C2 a and Icp a the share goes as a^-1/2 (the model
on the tt 25 C records: 0.52, 0.47, 0.43, 0.39 and 0.37 ps at N = 14 for a = 1 to 2 in steps of 0.25). The preset
sets the other end. The VCTRL gate settles VCTRL only as fast as the C1 node comes to VMID, since R1 pulls VCTRL
towards the C1 node, and each gate's leakage grows with the width that lowers its resistance, so at a fixed
leakage the preset's time grows with C1. At a = 1.5 (6.67 kOhm, 19.5 pF, 0.975 pF, Icp 30 uA in the table) R1 reads
0.43 ps, and at ss 125 C the preset settles VCTRL in 56.6 ns and the C1 node in 117 ns with the C1 node's gate 1.5
times wider (0.93 nA), or in 46.2 and 118 ns with every gate 1.5 times wider (1.19 nA), against the plan's 40 ns and
1 nA. The filter therefore stays at a = 1, over R1's 0.5 ps at some points (attempt record for noise_shares).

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

## Results

Schematic, with the files as committed; `python3 tools/spicerun.py BENCH --corner C` at each corner's own
temperature and supply (tt 25 C 0.70 V, ss 125 C 0.665 V, ff -40 C 0.735 V).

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

## Supply answer at the ripple's rate and noise on VBN_VCO

The block above is the one in the design. Two reworked blocks were built and measured but did not land: a faster
replica loop (supply-jitter attempt record, attempts 5 to 11) and a replica that reads its reference drop through a
20 kHz filter (random-jitter attempt record, attempts 1 to 3, and supply-jitter attempt 13). The second met the
random-jitter row and the tails' 20 MHz target at the points run, but in a clean-clone CI run of commit e5c1ed8 it
stopped the pump bench's power-up run at tt, ss and ff -40 C (time step too small), the model bench's start at
ss -40 C and its tt -40 C supply deck (failure notes), so the block was taken back.

`benches/tail_ripple.sp`: the bias block and the balanced four-stage ring (band 4, not oscillating; VCTRL VDD/2
below VDD and the band bit on VDD, both riding it), an `.ac` source on VDD. A 1/25 probe tail (`nmos_lvt l=160n
nfin=8`) on VBN_VCO with its drain on stage 1's tail node carries the tail's current. `tail_pct_F` is the tail
current's answer in % for 10 mV at DC, 3, 20 and 100 MHz. On this block it reads, at ss 125 C, 0.088% at DC and
0.496% at 20 MHz, 59 deg ahead of VDD (supply-jitter attempt record). `benches/tail_step.sp` steps VDD by 10 mV
under the block with four stand-in tails; `benches/tail_ripple_tran.sp` runs the open-loop ring on a rippled supply
(its fit was a scratch script, a design exploration). `benches/vbn_noise.sp` prints VBN_VCO's noise by device and
reads the filtered block's nodes, so it runs only on that block's netlist.
