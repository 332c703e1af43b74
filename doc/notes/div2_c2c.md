# Divide-by-2 and CML-to-CMOS converter: design notes

## div2

Two CML latches in a master-slave loop (`spice/div2.sp`). A latch is a resistor-loaded track pair and hold pair
(nmos_slvt, 14 fins each) over a steered clock pair (nmos_slvt, 20 fins), whose common source sits on an
nmos_lvt l=40n tail of 15 fins. The tail runs at 6.7 uA a fin, below the 10 uA a fin of VBN, so it sits in triode
near 0.1 V and takes no saturation headroom. That leaves the stack room at 0.665 V (review finding R6).

The clock is AC-coupled (20 fF) and its DC level comes from a replica of one latch at the clock crossing: 20 uA,
mirrored from VBN through a PMOS pair, flows through a diode-connected copy of one clock device (8 fins, 2.5 uA a
fin) on a copy of the tail (3 fins, 6.7 uA a fin). Each latch then draws five times the replica current, about
100 uA, and the swing is 100 uA x 3.6 kOhm = 360 mV, constant over resistor spread through the V/R bias.

The gates of the hold devices are biased 50 mV above those of the track devices (2.5 kOhm in the replica
branch). At the clock crossing both latches therefore hold, which stops the race-through that the slow crossing of a
2 GHz sine otherwise causes.

## c2c

An nmos_slvt pair with 2 kOhm loads and an 80 uA tail (`spice/c2c.sp`) drives, through 30 fF, two self-biased
inverters (100 kOhm feedback, p:n 3:2), one for each side. Each is followed by a second inverter. Both inverters
are followed by the gating and an output inverter that drives 10 fF.

EN is sampled by a C2MOS flip-flop on the falling edge of the internal clock ckp. Its output ens therefore changes
only while ckp is low, when OUT = ckp AND ens is already low. The complement ensb changes while ckn is high, when
OUTB = ckn OR ensb is already high. A pulse is thus either whole or absent. EN low holds OUT low and OUTB high.

In the loop neither converter's OUTB drives a gate (ckb and clkoutb). The top level loads each with 1 fF, which the
divider-delay deck repeats: with only its 0.15 fF of wire, OUTB's falling edge at ff -40 C overshoots to about
0.77 V and stops ngspice's 3 ps step (failure notes).

## Benches

- `benches/div_tb.sp`: a CML stage with 500 ohm loads and a 0.5 mA tail, driven by a sine, stands in for the
  oscillator and drives div2. div2 drives a c2c with EN high, which is loaded by nfin=2 inverters, as the TSPC
  input is. For each input frequency, rising edges are counted over 32 input periods after 1.5 ns plus
  8 periods. These counts are taken at the source, at the div2 output (differential, through +50 mV) and at the
  c2c output (through VDD/2). `div_ok_<MHz>` is 1 when the counts are 32, 16 and 16. `fmax_div_ghz` is the
  highest frequency below which every listed frequency counts right. `power_div2_uw` is measured at 3.5 GHz.
  A 20 uA, 50 ps current pulse into OUTP starts the divider, because in a noiseless transient it otherwise stays
  at its symmetric operating point.
- `benches/c2c_tb.sp`: the same source stage drives one c2c, with 10 fF on OUT and on OUTB. The duty cycle is
  taken over 8 ns (24 or 32 periods) with EN high. The delay is measured from the source's differential
  zero crossing to OUT at VDD/2. Power is measured at 4 GHz. In the EN test, EN comes from an inverter
  and toggles 16 times at 4 GHz, and its edges move 31 ps a cycle against the clock. The test reports the
  shortest OUT high pulse (`runt_min_ps`), the pulse count, and OUT's maximum and OUTB's minimum while EN is low.

## Figures

Every figure comes from the schematic and was run with `python3 tools/spicerun.py benches/X.sp --corner C [--temp T]`.

div_tb, with the final div2 and c2c (input frequencies 2 to 26 GHz). Every listed frequency counted right at every
corner run, so the bench's list, and not the divider, sets the printed 26 GHz. The divider's real limit was not
found. At the top frequencies the stand-in source's swing is smaller than the oscillator's, and the c2c output's
swing there was not checked. Power includes the 40 uA replica branch.

| corner, temperature | div_ok, 2-7.5 GHz | fmax_div_ghz | power_div2_uw | run_s |
|---|---|---|---|---|
| tt, 25 C | all 1 | >= 26 (every listed frequency) | 183.5 | 142.7 |
| ss, 125 C | all 1 | >= 26 | 139.3 | 145.5 |
| ss, -40 C | all 1 | >= 26 | 148.6 | 122.6 |
| ff, -40 C | all 1 | >= 26 | 241.2 | 136.8 |
| ff, 125 C | all 1 | >= 26 | 230.6 | 130.3 |

c2c_tb, with the final c2c:

| corner, temperature | duty_pct_3g | duty_pct_4g | delay_ps (4 GHz) | power_uw | runt_min_ps | pulses | run_s |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 50.56 | 50.94 | 42.4 | 116.1 | 126.5 | 20 | 51.6 |
| ss, 125 C | 49.78 | 50.14 | 61.9 | 102.7 | 124.5 | 20 | 46.8 |
| ss, -40 C | 51.04 | 51.36 | 52.7 | 95.1 | 127.0 | 20 | 49.0 |
| ff, -40 C | 50.99 | 51.18 | 29.4 | 135.7 | 127.0 | 20 | 48.0 |
| ff, 125 C | 49.98 | 50.20 | 36.2 | 153.9 | 125.0 | 20 | 58.2 |

With EN low, OUT stayed below 0.5 mV and OUTB within 0.2 mV of VDD in every run. The crossing of fast process,
125 C and the low supply (0.665 V) was also run: c2c_tb gave duty 50.08 / 50.20%, a delay of 39.6 ps, 122.5 uW and
runt_min_ps 125 (run_s 59.4). div_tb at the same crossing counted right at every listed frequency (fmax_div_ghz 26, power_div2_uw 196.2, run_s 138.7).

## Design failures

1. **The first div2 cut did not divide.** Its latches had no tail, and each clock device was an l=40n mirror of
   VBN with its gate AC-coupled. At 3.5 GHz (tt, 25 C) the outputs rang at about 30 GHz during half of each
   cycle and the division failed. The cause was that a tail-less clock device carries its full bias at the
   clock crossing, so both latches are transparent while the clock crosses, and the loop self-oscillates
   through them. Biasing the clock gates from a replica at 1.25 uA a fin made tt divide. That version failed at
   ss, 125 C, where the subthreshold peak current was too small and the latches collapsed. The fix was the
   steered clock pair on a triode tail, with the current set by the replica.
2. **The steered latch with 2.5 kOhm and 120 uA collapsed at ss, 125 C**, because the hold loop gain gm*R was
   about 1.2. The fix was 3.6 kOhm, 100 uA and 14-fin pairs (gm/ID 13 at 3.6 uA a fin at ss), which give a loop
   gain of about 2.
3. **The divider toggled in bursts at ss, 125 C, 3.5 GHz.** The clock pair ran at 10 uA a fin and did not steer
   fully with the +-90 mV clock of that corner. The fix was 20 fins (2.5 uA a fin, gm/ID near 20).
4. **At ss, 125 C, 2 GHz, the output glitched by half its swing at every clock crossing** (race-through on the
   slow crossing). The fix was to bias the hold gates 50 mV above the track gates. A bump of about 60 mV remains.
5. **c2c had no operating point at ff, -40 C.** The static C2MOS enable flip-flop's keeper loops, with the clock
   at mid-rail at DC, defeated gmin and source stepping. The fix was a dynamic C2MOS flip-flop, which is kept
   clocked by the running input. Next, a weak cross-coupled inverter pair between ckp and ckn left no
   operating point at ss, -40 C with EN low. The fix was to remove the pair. The duty cycle stayed within 50 +- 1.4%.
6. **The bench's stand-in source gave only 116 mV.** An nmos_lvt pair of 8 fins at a 0.575 V gate common mode
   cannot carry 0.5 mA. The stand-in now uses nmos_slvt with 24 fins, and its swing is about 225 mV.
7. **Counting zero crossings of the div2 output counted flat crossings several times** in the first cut. The count
   now uses +50 mV.

## Open

- div2 starts from a metastable operating point. The loop deck needs a start, either a kick like the bench's or
  an initial condition on OUTP/OUTN.
- The div2 input load on the oscillator (four 20 fF couplings into 20-fin gates) was not measured. The oscillator
  bench should carry div2 and c2c as its loads.
- The duty cycle of the divider-path c2c (input from div2) was not measured, only its edge count. Mismatch
  was not run.
- The dynamic enable flip-flop leaks when the clock stops. That is harmless, because the output has no edges then.
