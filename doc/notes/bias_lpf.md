# Bias block and loop filter (`spice/bias.sp`, `spice/lpf.sp`)

## Bias

The block makes every current of the PLL from one reference, V/R with V the gate-source voltage of a diode, not a
fraction of VDD, and holds the ring's tails with a replica of one stage. Its ports: EN, FAST (from the logic, high
through the BIAS state), VBN_VCO (the ring's four tails), VBN_DIV and VBN_C2C (the divider's and the converters'
tails), IREF (the pump's reference, sunk), VMID (VDD/2, buffered).

**V/R core.** An amplifier (NMOS SLVT pair `Na1a/b` at 1.25 uA a fin, PMOS mirror) forces the diode voltage VREF
of `Nd` (`nmos_lvt l=80n nfin=1`, fed 5 uA by `Nrd`) across Rref = 84 kOhm through `Nref`: I = VGS / R = 5 uA. At
5 uA a fin and l = 80 nm the diode sits near its zero-temperature-coefficient point (0.41 V from -40 to 125 C).
Every PMOS copy of PG is `pmos_slvt l=240n` at the core's density (6 fins for 5 uA, 24 for 20 uA): SLVT keeps PG
high enough that the core amplifier's output device stays saturated at ss 125 C, and the length holds a copy's
gds/ID at 0.3 to 0.6 /V, so that a copy whose drain sits 20 to 40 mV from `Nref`'s moves 0.01 to 0.04% for 10 mV
of VDD where l = 80 nm moved it 0.2% (below). Ccomp = 0.02 pF from PG to VDD; the core loop's gain is 3.1 to 4.9
at DC and its phase margin 62 to 65 degrees (Tian's double injection at `Nref`'s gate, seven points).

**VBI.** `Nbi` feeds the NMOS diode `Nbid` (`nmos_lvt l=40n nfin=1`, 5 uA) through Rbx = 8 kOhm, so its drain sits
8/84 of VREF (39 mV at any resistor corner) above VBI, at X's level as `Nref`'s does. VBI drives the reference
sink, the amplifiers' tails, IREF (`Niref`, 2 fins, 10 uA) and the VMID follower's tail. The start-up
(`Nsu1`-`Nsu5`) pulls PG low until VBI passes about 0.3 V.

**Divider and converter diodes.** `Ndiv1`, `Nc2c1` (l=240n, 24 fins, 20 uA) into `nmos_lvt l=40n nfin=2` diodes;
their drains sit near the core's, so VDD cancels.

**Ring tails: the replica loop.** A replica of one stage at full switch, scaled 1/6.25: Rrp1 + Rrp2 = 4.19 kOhm
(6.25 x the ring's 670 Ohm) from VDD, a pair device `Nrp` (`nmos_slvt l=20n nfin=90`, the ring pair's flavour) with
its gate on the tap 0.11 V below VDD (the ring's mean level), and a tail `Nrt` (`nmos_lvt l=160n nfin=32`, the ring's
length and density) on VBN_VCO. Its drain follows VDD as the ring's tail node does, so the tail's own drain
sensitivity cancels; an lvt replica pair beside the slvt ring pair sat some 50 mV lower and left -254 MHz/V of
settled pushing at ss 125 C. Its fins set the ring's answer at 20 MHz: 30, 61, 90 and 128 read -164, -102, -85 and
-74 MHz/V in phase at ss 125 C, band 4 (`make supply-paths`, whole answer), and 128 stopped an operating point at
ff -40 C. The replica carries the 0.358 V drop over 4.19 kOhm, 85.4 uA. Its reference drop is 20 uA through Rx = 17.875 kOhm from VDD: the sink `Nxs` (4 x VBI)
under a cascode `Nxc` on VREF. The replica amplifier (pair `nmos_slvt` 8 fins at 1.25 uA a fin, mirror 4 fins,
tail 20 uA) compares the replica's drain RA with that drop and drives the gate of `Nk` (8 fins), which feeds the
VBN_VCO diode `Nvd` (`l=160n nfin=8`, 1/25 of a tail) under the cascode `Nvc` on the replica's tap. Its output is
a PMOS gate that rides VDD as its own mirror does, so VDD puts no offset on it. Ck = 0.1 pF with Rkz = 10 kOhm
from PK to VDD is the dominant pole and a zero near the loaded VBN_VCO pole. Cv = 0.15 pF from VBN_VCO to VSS puts
the loop's second pole in the block: without it, with no tails on VBN_VCO (the pump bench), the loop crossed
unity at 25 GHz with -39 degrees (tt -40 C) and rang at 17 GHz. With it the loop's gain is 40 to 137 at DC and its
phase margin 71 to 88 degrees without the tails and 78 to 82 with the ring's four (seven points).

**Reference filter.** The noise of everything that makes the drop (core, copies, sink, Rx) reaches the replica
amplifier through Rf = 16 MOhm and Cf = 0.5 pF to VDD (20 kHz): RBF follows VDD at the ripple's rate as RB does.
A transmission gate of 4 + 4 fins (`Nbp`, `Nbn`) bypasses Rf while FAST is high, so that RBF settles with RB
(Rx Cf = 8 ns). When FAST falls the gate's charge moves RBF by -1 to +49 uV (a scratch copy of the bias bench's start deck,
RBF - RB over 40 ns from 22 ns after the fall), and the tails move by -0.013 to +0.045% (the bias bench's
`fast_step_pct`, which also holds the off gates' leakage starting to build across Rf: 0.03 to 0.12 mV at the
operating point). The remainder, at most 0.06% of the tails from their operating point, decays with Rf Cf (8 us);
it moves the ring by about 0.013% of its frequency, which the loop follows. With 8-fin gates the charge moved RBF
by up to 108 uV (ff 125 C); with 2 fins the tails took 66 ns to 1% at ss. A lower Rf with a larger Cf is quieter (Rf's density above the corner goes as
sqrt(4kT/Rf) / (2 pi f Cf)) but settles slower through Rx: 8 MOhm with 1 pF took the tails to 1% in 99 ns and left
them 0.27% off when FAST fell at ss (0.38 nV/sqrt(Hz) less at 1 MHz, ss 125 C); 4 MOhm with 2 pF left 2.6%. A
faster RB needs more sink current; not taken.

**Disabled.** EN low pulls PG, A1D, A2D, PK and M2D to VDD and holds VREF, A1T, XS, SM, VBI and every output at
VSS (`Ndz`, `Na1o`, `Na1z`, `Nxz`, `Nsmz`, `Nm2o` besides the earlier clamps; `nmos_rvt`/`pmos_rvt l=80n`; with them on the
enabled block the tails' current moved under 0.02% at every point). Every node of the disabled block is then held by a conducting device,
and its operating point is solved at every point (with A1T, XS and SM free it failed at ss -40 C after one change
elsewhere in the block). VMID is held low.

**VMID.** A five-transistor follower of VDD/2 (200 kOhm divider), 150 uA tail, 1 pF, and a small `nmos_rvt` (nfin 8)
sink boost for the C1 preset that idles near 9 uA and sets VMID 1 to 28 mV below VDD/2.

| output | how | nominal at tt 25 C |
|---|---|---|
| VBN_VCO | cascoded diode fed by the replica loop's PMOS | ring tails 420 uA each (drain at the ring's tail node) |
| VBN_DIV, VBN_C2C | PMOS l=240n nfin 24 into `nmos_lvt l=40n nfin=2` | 20 uA each |
| IREF | `nmos_lvt l=40n nfin=2` on VBI | 9.8 uA sunk |
| VMID | follower of VDD/2 | VDD/2 - 6 mV, 590 Ohm at 1 MHz |

### Noise on VBN_VCO

The ring's tails copy the replica's relative current error: a relative error e of the replica's current puts
e x 0.098 V on VBN_VCO (the tail's Id/gm). What makes the drop is filtered; what is left above 20 kHz is the
replica itself (its tail `Nrt` and its resistors, relative density sqrt(4kT gamma gm)/I and sqrt(4kT/(V I))), the
replica amplifier's input noise against the 0.325 V drop, and Rf. VBN_VCO's density at 1 MHz by device (bias
bench's noise deck, `shares.csv` in its run folder; nV/sqrt(Hz), share of the power), run on the block before the
replica pair and Rx took their present sizes (an lvt replica pair of 20 fins, a 0.325 V drop); the present block's
figure at each point is the datasheet's bias_noise row:

| device | tt 25 C | ss 125 C |
|---|---|---|
| replica tail `Nrt` | 3.76 (29.7%) | 5.40 (24.9%) |
| Rf | 3.12 (20.5%) | 3.97 (13.5%) |
| replica amplifier pair `Na2a`, `Na2b` | 2.25 + 2.25 (21.2%) | 4.05 + 4.09 (28.3%) |
| its mirror `Na2c`, `Na2d` | 1.80 + 1.94 (14.7%) | 3.14 + 3.52 (19.1%) |
| replica resistors Rrp2, Rrp1 | 2.05 + 1.34 (12.6%) | 3.24 + 2.03 (12.5%) |
| every other device | under 0.41 each (1.3%) | under 0.66 each (1.7%) |
| total | 6.90 | 10.82 |

A hand check of the resistors' share: sqrt(4kT/(V I)) at 0.325 V and 77.6 uA is 2.56e-8 /sqrt(Hz) at 300 K, 2.5
nV/sqrt(Hz) on VBN_VCO; the two read 2.45 at tt 25 C. Halving the replica's relative noise took the replica from
1/12.5 to 1/6.25 (38.8 to 77.6 uA): 12.70 to 10.82 nV/sqrt(Hz) at ss 125 C. A mirror at lower gm/ID (l=80n, 2
fins) left the replica amplifier's pair in triode at 125 C (tails 7% low); not taken.

## Loop filter

R1 = 5.88 kOhm in series with C1 = 22.1 pF, and C2 = 1.105 pF, all from VCTRL to VDD, with the corner's scales:
the first cut's 10 kOhm, 13 pF and 0.65 pF at 1/1.7 of their impedance, with Icp 1.7 times higher in the trim table
(Icp Kvco / N held at 34 uA x 2.45 GHz/V / 14), so that R1 C1 (130 ns), R1 C2 (6.5 ns) and Icp Kvco R1 / N, the loop's
shape, are the first cut's. The table's codes run 14 to 31 (37.5 to 80 uA); bands 9 and 10 at N = 12, which hold 3.0 GHz at ss but which the
search does not take there, ask for 82 and 84 uA and get the DAC's top, 80 uA.

R1's thermal noise is the filter's share of the random jitter (noise notes): 4kTR1 through the filter, 83% of it
integrated from 1 to 10 MHz, where the loop's bandwidth lies. At a fixed loop shape the one free choice is the
impedance level: with R1 / a, C1 a, C2 a and Icp a the share goes as a^-1/2 (the model on the tt 25 C records: 0.52,
0.47, 0.43, 0.39 and 0.37 ps at N = 14 for a = 1 to 2 in steps of 0.25). Its largest reading at a = 1, 0.634 ps
(N = 16, tt 125 C), asks a >= 1.61; at a = 1.7 the model reads 0.345 to 0.444 ps at tt 25 C and 0.379 to 0.486 ps at
tt 125 C over N = 12 to 16 (attempt record for noise_shares).

Two transmission gates connect VMID to VCTRL and to the R1-C1 node (C1N). The cost of a larger C1 is the preset's:
at power-up C1 holds no charge and C1N sits at VDD, and when PRESET rises the gates pour C1's charge into VMID,
whose follower sinks it at some 180 uA (ss -40 C): VMID is dragged to about 0.62 V within a nanosecond and comes
back over some 50 ns. The bench takes VCTRL's error against VMID, so what matters is VCTRL's error while VMID is
high, about Rv dV/dt (C2 + Cvar + C1 Rc / R1), Rv and Rc the two gates' resistances and dV/dt VMID's fall: C2 and
the varactors discharge through the VCTRL gate as fast as VMID falls, and C1's current crosses R1 in the ratio Rc /
R1. While VMID is high the PMOS halves carry (their Vsg is VMID) and the NMOS halves hardly conduct; the error
peaks as VMID nears its level, some 60 mV above it at ss -40 C, where neither half conducts well. With VMID held
ideal, gates of the same kinds with SRAM l = 20n PMOS halves of 64 fins settle in 32.7 ns at ss -40 C, where
the follower makes it 57.5 ns: the time is the follower's, not the gates'.

Each gate's leakage is counted on the side of VMID that leaks (the leakage deck holds VCTRL 0.2 V above and below):
an NMOS half leaks to the low side (subthreshold, its source the far node) and some 2 to 4.4 pA a fin to the high
side, a PMOS half to the high side. The devices (gm/ID tables: one fin, 10 mV across, source at VDD/2 or above it,
ss -40 C; leakage at 125 C):

| device | on at VDD/2 / +60 mV (uS a fin) | leakage, high side ss / ff 125 C (pA a fin) | low side ss 125 C |
|---|---|---|---|
| `nmos_lvt l=40n` | 35.0 / 10.8 | 2.05 / 4.43 | 16.1 |
| `nmos_rvt l=40n` | 8.4 / 0.74 | 2.39 / 5.12 | 2.2 |
| `pmos_rvt l=40n` | 5.5 / 17.4 | 7.62 / 4.09 | 0.03 |
| `pmos_sram l=20n` | 3.0 / 15.4 | 5.23 / 2.73 | 0.03 |
| `pmos_sram l=40n` | 1.8 / 9.9 | 2.84 / 1.48 | 0.03 |

The NMOS halves are LVT: four times RVT's conductance at VDD/2 and -40 C, where the preset ends, their leakage on
the low side, which no PMOS half shares; 26 fins on each node take 0.85 nA of that side together at ss 125 C. The PMOS halves are
SRAM l = 40n, the most conductance per pA of the high side at VMID + 30 to + 90 mV (3.5 uS per pA at + 60 mV,
against 2.9 for SRAM l = 20n and 2.3 for RVT l = 40n), where the error peaks: 170 fins on VCTRL and 115 on C1N, the
larger share on VCTRL because C2 and the varactors discharge through it (the error's least for a given sum lies near
0.6 of it on VCTRL). The high side then reads 0.918 nA at ss 125 C, the worst point. The sums of the per-fin
leakages give the leakage deck's figures within 3%, and the C1 node's decay in that ideal-VMID run, 18.8 to 20.5 ns,
matches the 19.7 ns of C1 (Rc || (R1 + Rv)) from the on-conductance column.

## Benches

`benches/bias.py` (signoff command bench `bias`, cells bias and vco_cell; `python3 benches/bias.py --corner ss
--temp -40` outside signoff; about 5 to 9 s a point) runs three decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
and hands each one's output to `measure`:

- start: VDD steady, EN and FAST rise at 10 ns, FAST falls at 138 ns (the BIAS state's 32 REF cycles); a full
  ring tail on VBN_VCO (drain 0.29 V below VDD) and 121 fF for the other three tails' gates, 20 uA copies of the
  divider's and the converter's diodes at 0.35 V, IREF into a PMOS diode on its own supply. The run starts from
  the disabled block's operating point; the operating point with EN high and FAST low (the sources' DC values)
  is the solved state. `measure bias-start` gives `up_ns` (from EN to the last time any of the tail current, the
  two copies, IREF or VMID lies more than 1% from its solved value), `fast_settled_pct`, `fast_after_pct`,
  `fast_step_pct` (the tail's mean over 50 ns before FAST falls and over 50 ns from 20 ns after it, against the
  solved value), `itail_ua`, `power_uw` (the block alone) and `vmid_err_mv` (VMID less VDD/2).
- supply: the bias block and the balanced ring (band 4, not oscillating, VCTRL VDD/2 below VDD and the bits
  riding VDD), a 1/25 probe tail on VBN_VCO with its drain on stage 1's tail node; a DC sweep of VDD by +-10 mV in
  5 mV steps and `.ac` at 1 kHz and 20 MHz. `measure bias-supply` gives `itail_sweep_pct` (least-squares slope),
  `itail_ac_pct` (1 kHz), `itail_settled_pct` (the worse magnitude of the two, the row), `itail_20mhz_pct` and
  `itail_20mhz_deg`, and `itail_fixed_drain_pct`, a record: a second probe with its drain 0.4 V below VDD, as
  the block bench had it.
- noise: the ring's four tails on VBN_VCO (drains 0.29 V below VDD), `.noise` at VBN_VCO from 10 kHz to 100 MHz.
  `measure bias-noise` gives `vbn_noise_nv` at 1 MHz (the row) and at 10 kHz, 100 kHz, 10 and 100 MHz, and
  writes each device's share.

A run whose operating point needed ngspice's transient op fails (in the preset bench that fallback once reported
success with VDD at 0).

Rows (signoff configuration): `bias_noise` (at most 12 nV/sqrt(Hz)), `bias_up` (128 ns), `bias_tail_settled`
(0.12%), `bias_tail_20mhz` (0.08%), each at six points.

The tail's settled answer depends on where its drain sits: with a probe's drain at a fixed drop below VDD the
answer moves by about 0.1% for 20 mV of that drop (0.36 to 0.46 V, every point), because the replica's drain (0.22
V at ss -40 C) and the tail's then differ. The ring puts its tail node at 0.21 V there (VDD - 0.455 V), near the
replica's; the row takes the ring's own node.

Block decks, outside signoff (`python3 tools/spicerun.py BENCH --corner C [--temp T]`): `benches/bias_tb.sp`
(power-up with EN following the supply ramp, EN toggled at 300 and 400 ns, FAST high 128 ns after each rise;
VMID's source resistance at 1 and 10 MHz), `benches/vbn_noise.sp` (every device's share at five offsets),
`benches/tail_ripple.sp` (the tails' answer from 1 kHz to 1 GHz), `benches/tail_step.sp` (10 mV steps of VDD,
started from the operating point), `benches/tail_ripple_tran.sp` (the open-loop ring on a rippled supply).

`benches/preset_tb.sp`: bias, lpf, PFD and pump from a 10 ns supply ramp; HOLD high from the ramp, TRIM = 31,
REF at 250 MHz and FB at 280 MHz (ignored while held); PRESET rises at 12 ns through 1 kOhm and two inverters.
A 0.3 pF capacitor from VCTRL to VDD stands in for the varactors. The filter starts from what the ramp gives
(VCTRL and C1N at VDD). `vctrl_err_fulltrim_mv` is the largest |VCTRL - VMID| from 130 to 300 ns with the
pump held at full trim. `benches/preset_leak.sp`: two filter copies, PRESET low,
VCTRL held 0.2 V above and below VDD/2, both sides of the gates on a bench divider: their leakage from one
operating point. (It was part of the preset bench, whose whole circuit's operating point failed at -40 C.)

## Results

Bias bench, schematic, the block of commit 730b284 (bench of commit 6a725d4), each corner's supply:

| figure | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| vbn_noise_nv (1 MHz, row 12) | 6.90 | 5.32 | 9.63 | 5.95 | 10.82 | 4.95 | 9.08 |
| at 10 kHz / 100 kHz | 182 / 33.1 | 151 / 26.0 | 231 / 44.8 | 179 / 24.9 | 274 / 43.4 | 126 / 28.2 | 199 / 49.4 |
| at 10 / 100 MHz | 5.89 / 6.09 | 4.51 / 4.58 | 8.34 / 8.88 | 5.19 / 5.31 | 9.62 / 10.40 | 3.97 / 4.02 | 7.47 / 7.85 |
| up_ns (row 128) | 43.5 | 43.3 | 43.5 | 57.0 | 57.0 | 32.3 | 32.5 |
| fast_settled_pct | -0.027 | -0.026 | -0.030 | -0.052 | -0.054 | -0.040 | -0.047 |
| fast_step_pct | +0.005 | +0.007 | +0.001 | +0.045 | +0.039 | -0.003 | -0.013 |
| itail_settled_pct (row 0.12) | 0.026 | 0.036 | 0.021 | 0.037 | 0.067 | 0.032 | 0.049 |
| itail_sweep_pct | +0.026 | +0.035 | +0.021 | +0.037 | +0.067 | +0.032 | +0.049 |
| itail_fixed_drain_pct (record) | -0.006 | -0.022 | +0.056 | -0.116 | +0.042 | +0.010 | +0.094 |
| itail_20mhz_pct (row 0.08) | 0.016 | 0.021 | 0.016 | 0.043 | 0.031 | 0.015 | 0.013 |
| itail_20mhz_deg | 25 | 9 | 74 | 8 | 106 | 10 | 53 |
| itail_ua (drain 0.42 V below VDD) | 419.6 | 419.8 | 410.4 | 384.6 | 378.2 | 473.9 | 463.4 |
| power_uw | 219.1 | 213.3 | 228.1 | 173.5 | 183.9 | 269.0 | 291.4 |
| vmid_err_mv | -6.0 | -2.3 | -16.3 | -1.0 | -8.0 | -6.8 | -28.0 |

The same bench converged at its first try at tt, ss and ff at -40, -20, 0, 25, 50, 85 and 125 C.

`benches/bias_tb.sp`, same block: up_ns after the supply ramp 25.9 (tt 25), 24.2 (tt -40), 29.0 (tt 125), 34.1
(ss -40), 40.1 (ss 125), 16.5 (ff -40), 20.3 (ff 125); en_up_ns 3.2 to 7.0; itail_pct_10mv (drain 0.4 V below
VDD) -0.006, -0.021, +0.049, -0.116, +0.034, +0.010, +0.087; iref_pct_10mv -0.037 to +0.004 (-0.20 at ss -40 C
with the PG copies at l=80n); vmid_rout_ohm at 1 MHz 408 (ff -40) to 849 (ss 125).

`benches/tail_step.sp` (10 mV step of VDD, four tail stand-ins), same block: first spike 1.09 to 1.41%, ring 3.8 to
7.1% of the spike, within 0.01% in 1.9 to 4.8 ns; the step 300 ns later -0.055 (ss -40) to +0.092% (tt 125), the
filtered drop still moving.

Pump bench (`python3 benches/pump.py`, all decks, six points), same block: settle_ns 41.7 (ff -40) to 65.6 (ss 125),
trim_settle_ns 3.4 to 13.1, slope_err_pct 1.5 to 4.6, offset_ps 0.42 to 0.71.

Oscillator bench (`make vco`), same block: pushing_mhz_v 17.5 at ss 125 C (-17.5 in band; -78.3 with the block of
commit f2c6f10) and 39.8 at ss -40 C (+39.8; -42.9 before); drift_margin_mv 40.1 and 22.7, alternation_pct 0.82
and 2.33, overlap_min_pct 67.0 and 70.8.

The tail current holds within -9.9% and +12.9% of 420 uA over process and temperature (the diode's VGS and the
cascoded sink's density set it).

`benches/preset_tb.sp` (bias, lpf, pfd, cp; HOLD high, TRIM 31), the filter of this section (R1 attempt 3 of the
noise_shares record), the tree of main 05b7704 (bias block of commit 730b284, pump of commit 8e68f93), each corner's
supply, schematic; leakage from `benches/preset_leak.sp`. VCTRL's error is taken against VMID, which the preset drags
up (its highest below), so a preset_settle_ns under 1 ns means VCTRL never left 5 mV of VMID after the first
nanosecond; the largest error after 14 ns is 4.59 mV at ss -40 C, the margin of that row:

| figure | tt 25 | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| VCTRL when PRESET rises (V) | 0.700 | 0.700 | 0.699 | 0.665 | 0.664 | 0.735 | 0.733 |
| VMID's highest after PRESET rises (V) | 0.647 | 0.657 | 0.634 | 0.619 | 0.594 | 0.691 | 0.670 |
| vctrl_err_130ns_mv | 0.052 | 0.076 | 0.048 | 0.776 | 0.254 | 0.003 | 0.006 |
| c1node_err_130ns_mv | 0.58 | 0.73 | 0.58 | 5.71 | 2.81 | 0.03 | 0.07 |
| preset_settle_ns (VCTRL to 5 mV) | 0.64 | 0.59 | 0.69 | 0.89 | 1.00 | 0.43 | 0.52 |
| c1node_settle_ns | 69.8 | 74.7 | 68.0 | 122.9 | 98.8 | 46.8 | 47.2 |
| vctrl_err_fulltrim_mv | 0.052 | 0.076 | 0.048 | 0.776 | 0.254 | 0.003 | 0.006 |
| leak_na, high / low side | 0.136 / 0.006 | 0.128 / 0.000 | 0.756 / 0.798 | 0.084 / 0.001 | 0.918 / 0.846 | 0.206 / 0.000 | 0.673 / 0.695 |

VMID reads 0.3365 V at 130 ns at ss -40 C (0.3354 V with the first cut's filter and gates, 65.7 ns there), against
its settled 0.3315 V.

With the leakage copies in the deck (their gates on VMID, VCTRL on a divider) VCTRL stood 0.07 V above the supply
when PRESET rose at ss 125 C and the preset read 40.3 ns there and 54.7 ns at ss -40 C: the copies loaded VMID.
The block of commit fc41de6 reads the same as this one without them (65.5 ns and 33.9 ns at ss -40 and 125 C): the
preset's time is the filter's and the follower's, not the bias's change.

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

- C1's node is still 5.7 mV from VMID at 130 ns at ss -40 C (123 ns to 5 mV); PRESET stays on through SEARCH and
  TRIM, so it goes on settling. The release was run only in a scratch copy of the preset deck (PRESET falling at
  200 ns, HOLD high) at ss -40 and ff -40 C: VCTRL moved by +0.72 and +0.09 mV in the 40 ns after it, at most
  +0.89 mV; the loop benches start from the model's preset instead.
- The follower cannot sink the C1 preset charge at its tail current: VMID is pulled toward C1N for tens of ns
  after PRESET rises. R1's figures are taken against the VMID node and pass at 130 ns, but VMID itself must be back
  at VDD/2 by the first count window; that is not printed yet.
- The sink boost offsets VMID 1 to 28 mV below VDD/2 (28.0 mV at ff 125 C). A class-AB output would remove this and
  the point above, and most of the power: the block takes 173 to 291 uW against the plan's 150 uW, of it the
  follower's 150 uA (about 105 uW at tt) and, since the random-jitter work, the replica's 77.6 uA and the sink's and
  the replica amplifier's 20 uA each.
- The mismatch run was not done. The varactor load on VCTRL is a 0.3 pF stand-in: the MOS varactors put their
  gate-to-channel capacitance on VCTRL, 8 x 160 fins (about 15 fF an output at VMID, 0.12 pF for the ring, from the
  varactor bench).
- The ring's answer to VDD at 20 MHz beyond the tails (design review P5) is the ring's, not this block's: with the
  tails held ideal the ring alone answered 175 MHz/V at ss 125 C (supply-jitter attempt record).
