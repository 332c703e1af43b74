# Charge pump

## Design

The pump (`spice/cp.sp`, 53 transistors, one resistor, three capacitors) steers two always-on sources. The DN source
(`Nsn`, 32 fins) and the UP source (`Npv` + `Npf`, 32 fins) are each switched by a differential pair of lvt switches
(24 fins, l = 20 nm) either to VCTRL or to a dump node. A follower holds the dump node at VCTRL, so the sources keep
their drain voltage when they are switched and no charge is shared. A 200 fF capacitor on the dump node carries the
50 ps one-sided pulses of lock. The follower cannot carry the full pump current for long, so during long one-sided
pulses (acquisition) the dump node moves towards a rail.

The trim acts on the bias. IREF feeds a diode (`Npref`), which sets a 2.5 uA reference into `Nnd1`. A binary DAC of
NMOS slices (0.3125 uA a fin, enables in series, TRIM0 the LSB, one slice always on) sums Icp/8 into the PMOS diode
`Npd2` (node vbpf). A second mirror makes the NMOS gate voltage vbn at the same Icp/8. The sources therefore keep a
fixed size and their current density follows the trim, and the replica can be a plain one-eighth copy of the pump
(sources and switches). Its switch drop equals the pump's at every trim.

The replica branch has its midpoint x held at VCTRL by the replica opamp, which drives the gate of the UP source's
variable three quarters (`Npv`, vbp). Iup then equals Idn at the present VCTRL. The opamp is a single-stage OTA with
slvt NMOS and PMOS input pairs whose currents are summed in mirrors, so its output swings rail to rail whatever the
input common mode (0.2 V to VDD-0.2 V). Its pole is set by 500 fF on vbp, with 4 kOhm in series for a zero, and 50 fF
directly on vbp holds it against the kicks of the UP switches. The dump follower is two five-transistor followers
(NMOS and PMOS pairs) sharing one output.

### Minimum UP current (start-up fault)

One quarter of the UP source (`Npf`, 8 of 32 fins, and `Nrpf` in the replica) takes its gate from vbpf, the DAC's
diode, and not from the replica loop. At VCTRL = 0 V the DN source has no drain voltage and the replica opamp may
turn the variable part off, but the fixed quarter still sources about Icp/4, and VCTRL rises. Once the DN source has
drain voltage again, the replica loop takes over. The replica has the same fixed share, so matching is unchanged.
At VCTRL = 0 V both input pairs of the replica opamp lack headroom (the PMOS pair drains onto NMOS diodes), so its
output is not set by its offset there. The bench therefore also holds vbp at VDD, the worst case.

## Figures

Runs with `python3 tools/spicerun.py benches/X.sp --corner C`, schematic `spice/cp.sp` as it stands in the work tree. Currents in uA
at VCTRL = 0.20 V, VMID and VDD-0.20 V. Mismatch is the worst |Iup-Idn|/mean over seven points from 0.20 V to VDD-0.20 V
and over TRIM 0, 15 and 31, each current measured in DC with the other side steered to the dump node.

`benches/cp_tb.sp`

| figure | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| Iup / Idn TRIM 0, 0.20 V | 2.796 / 2.789 | 3.176 / 3.156 | 3.241 / 3.237 |
| Iup / Idn TRIM 0, VMID | 2.950 / 2.943 | 3.331 / 3.313 | 3.452 / 3.445 |
| Iup / Idn TRIM 0, VDD-0.20 V | 3.054 / 3.046 | 3.436 / 3.412 | 3.591 / 3.584 |
| Iup / Idn TRIM 15, 0.20 V | 37.92 / 37.90 | 34.39 / 34.34 | 44.58 / 44.56 |
| Iup / Idn TRIM 15, VMID | 40.08 / 40.05 | 36.43 / 36.34 | 47.34 / 47.32 |
| Iup / Idn TRIM 15, VDD-0.20 V | 40.98 / 40.92 | 37.32 / 37.14 | 48.50 / 48.44 |
| Iup / Idn TRIM 31, 0.20 V | 72.00 / 72.01 | 63.10 / 63.15 | 85.55 / 85.54 |
| Iup / Idn TRIM 31, VMID | 76.57 / 76.55 | 67.76 / 67.71 | 91.08 / 91.05 |
| Iup / Idn TRIM 31, VDD-0.20 V | 78.08 / 77.99 | 69.26 / 69.13 | 92.99 / 92.89 |
| mismatch_pct (limit 2) | 0.26 | 0.71 | 0.20 |
| icp_ua_trim15 | 40.06 | 36.39 | 47.33 |
| power_uw (TRIM 15, both off, VMID) | 59.3 | 50.6 | 73.5 |
| power_uw_trim31 | 94.6 | 79.6 | 117.8 |
| ileak_off_na (VCTRL pin, both off) | -0.010 | 0.006 | -0.017 |
| qnet_fc (equal 50 ps pulses, 250 MHz, TRIM 15) | -0.048 | -0.034 | -0.044 |
| dump_swing_mv in that cycle | 1.7 | 1.6 | 2.0 |
| run_s | 25.7 | 20.2 | 23.4 |

Icp follows IREF = 10 uA/rscale, so it goes as 1/R over the corners by design. The worst mismatch at every corner is at
TRIM 0, where the replica opamp's systematic offset (x 4 mV above VCTRL at tt, 10 mV at ss) weighs most. The net charge
of -0.048 fC a cycle at tt is 2.4% of one 50 ps pulse (2.0 fC) and equals a static phase offset of 1.2 ps at 40 uA.

`benches/cp_start_tb.sp`: VCTRL and the C1 node start at 0 V, UP held on, DN off, TRIM 15 unless stated. Currents in
uA at t = 0.5-1.5 ns, VCTRL in mV at 50 ns and 200 ns. The offset is planted with `alter` of `delvtrand` on the x-side
input devices (NMOS +5 mV, PMOS -5 mV for "pos"); at VMID and tt this moves x by -5.0 mV (pos) and +5.0 mV (neg) from
its 1.2 mV systematic value (one-off op run, not part of the bench).

| case | tt Iup / 50 ns / 200 ns | ss | ff |
|---|---|---|---|
| offset +5 mV | 10.37 / 258 / 665 | 11.52 / 315 / 620 | 11.72 / 422 / 716 |
| offset -5 mV | 11.55 / 440 / 671 | 12.62 / 406 / 625 | 12.54 / 509 / 720 |
| vbp held at VDD | 10.00 / 127 / 236 | 9.24 / 126 / 216 | 11.70 / 137 / 279 |
| vbp at VDD, fixed quarter removed (the fault) | 0.0016 / 0.02 / 0.04 | 0.064 / 0.9 / 1.5 | 0.00004 / 0.0004 / 0.0009 |
| vbp at VDD, TRIM 0 | 0.71 / 9.0 / 16.8 | 0.87 / 11.8 / 20.4 | 0.83 / 9.7 / 19.8 |
| run_s | 70.7 | 71.1 | 90.3 |

The removal of the fixed quarter is done in the bench only (`delvtrand` = -1 V on `Npf` and `Nrpf`). Without it the
pump holds VCTRL at 0 V, which reproduces the review's fault. With it VCTRL rises in every case.

Replica loop step (one-off deck, tt, not in the project): VCTRL stepped by 100 mV in 20 ps, both switches off. With
the 4 kOhm zero and the 50 fF, x - VCTRL peaks at 16 mV (TRIM 15) and 79 mV (TRIM 0) and settles within 10 ns with at
most 5 mV of undershoot.

Crossings of the ranges, `cp_tb` only (`--corner ss --temp -40`; `--corner ff --temp 125 --vdd 0.665`):

| figure | ss -40 C 0.665 V | ff 125 C 0.665 V |
|---|---|---|
| Iup / Idn TRIM 0, 0.20 V | 2.150 / 2.148 | 5.068 / 5.036 |
| Iup / Idn TRIM 0, VDD-0.20 V | 2.324 / 2.321 | 5.497 / 5.456 |
| mismatch_pct | 0.13 | 0.76 |
| icp_ua_trim15 | 31.85 | 51.39 |
| power_uw | 45.3 | 71.0 |
| qnet_fc | -0.080 | -0.030 |
| run_s | 22.6 | 17.5 |

Normalised to IREF (10 uA/rscale), Icp at TRIM 15 is 0.92 (ss -40 C), 1.00 (tt), 1.05 (ss 125 C), 1.01 (ff -40 C) and
1.09 (ff 125 C) of 40 uA: the ratio moves with temperature by about +-9%.

## Failures

- Replica opamp as two five-transistor OTAs sharing one output. Failed: at tt, TRIM 0, VCTRL = 0.20 V, x sat 70 mV
  above VCTRL and the mismatch was 5.0%. Cause: a five-transistor OTA's output cannot rise above its PMOS pair's tail
  node (VCTRL + Vsg, about 0.50 V here), and vbp needed 0.50 V. Fix: both pairs summed into mirrors with a mirrored
  output stage; the mismatch fell to 0.31%.
- slvt steering switches. Failed: ss, mismatch 1.84% at TRIM 0 and 0.62% at TRIM 15. Cause: in a one-sided DC state
  the follower cannot carry the pump current, the dump node goes towards a rail, and the off slvt switch on the other
  side leaks at 125 C with only about 80 mV of gate cut-off. Fix: lvt switches, 24 fins (replica 3), and the dump
  follower's tails doubled; ss mismatch 0.71%.
- Replica loop ringing. Failed: a 100 mV VCTRL step at tt, TRIM 0, rang at about 220 MHz (x error -62, +39, -20 mV
  over 25 ns). Cause: the x node's pole falls with the trim current while the opamp's crossover does not. Fix:
  4 kOhm in series with the 500 fF. That raised qnet at tt from -0.044 to -0.081 fC (the UP switches kick vbp through
  the source's gate-drain capacitance); 50 fF directly on vbp brought it back to -0.048 fC.
- Icp 11% high (44.6 uA at TRIM 15, tt) with an 8-fin reference diode. Cause: drain-induced barrier lowering along
  the mirror chain, the copies sitting at a higher drain voltage than their diodes. Fix: a 9-fin diode; TRIM 15 gives
  40.06 uA, TRIM 0 still 18% high (2.95 uA), TRIM 31 4% low (76.6 uA).

## Open

- Icp at TRIM 0 is 18% above 2.5 uA at tt; the trim table has to use the measured Icp.
- The DC mismatch figures use one-sided states, where the dump node is off VCTRL by tens to hundreds of millivolts; in
  lock it is within 2 mV. No mismatch run with seeds has been made.
- Icp/IREF moves about +-9% with temperature. An op check of the chain at TRIM 15 (one-off deck) puts most of it in
  the DAC: its slices drain into vbpf (0.33-0.40 V) while `Nnd1` sits at 0.19-0.27 V, and in weak inversion the
  sum came out 2.5% (ss -40 C), 8% (tt) and 14.5% (ff 125 C, 0.665 V) above 16/9 of the reference. The trim table is
  made at typical, so this eats into the bandwidth window. A denser `Npd2` (lower vbpf) is the likely fix; it changes
  the fixed quarter's ratio and the replica's fin counts, so it was not tried in this cut.
- qnet is about -0.05 fC a cycle; its cause (switch charge injection against the residual kick on vbp) has not been
  separated.
- The start-up rise at TRIM 0 with vbp held at VDD is slow (17 mV in 200 ns at tt), although it is positive.
- Power is measured with both switches off at VMID; the driver inverters are on their own supply.
