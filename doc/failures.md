# Design failures

Each entry gives what failed, its cause and its fix. Runs are schematic runs at typical unless stated. The block
design notes keep the longer account and the figures of each run.

## Oscillator

- The first landing dropped the MOS varactor on a wrong reading: "only the overlap capacitance, about 0.011 fF a
  fin at every gate voltage and length". Cause: the measured device never left depletion. 0.0113 fF a fin is one
  gate overlap (cgso 1.6e-10 F/m times the fin's 70.5 nm perimeter); a ramp on the tied source, drain and body
  with the gate held at 0 V (VGS running from +0.1 down to -0.8 V) reproduces a flat reading at l = 20 and 200 nm
  (0.0226 fF a fin, the two overlaps). The first landing's deck was not kept, so the wrong terminal is the
  reproduced cause, not a confirmed one. The cards carry intrinsic capacitance: with the gate swept, `.ac` at 1 GHz
  and a transient ramp agree within 0.2% (`benches/varactor_tb.sp`, tt 25 C, nfin 10): 0.226 fF in depletion,
  0.680 / 1.115 / 1.983 / 4.588 fF in inversion at l = 20 / 40 / 80 / 200 nm. Fix: a MOS-varactor fine tune (gate
  on the output, channel on VCTRL) in five slices of staggered threshold and length.
- A ring of 32-fin pairs did not start. Cause: stage gain about 1.4, below the 1.41 that four stages need. Fix: 64
  fins, then 128 fins when the 64-fin ring died at 125 C.
- Each fine-tune slice showed a negative Kvco lobe past its transition, and the slice nodes drifted up to 60 mV off
  VCTRL. Cause: rectification in the channel. Fix: 100 kOhm from each slice node to VCTRL; the lobe is smaller but
  stays.
- Bands came out of order. Cause: a text edit meant for the tune slices also changed two bank capacitors that shared
  their names. Fix: bank and slice elements renamed apart.
- The band-overlap row failed at ss 125 C (-4.0%). Cause: most of the slice capacitance sat in an rvt slice whose
  step lies below the window's low end there, so the two fastest bands left a gap. Fix: six slices with steps spread
  evenly over VDD - VCTRL = 0.21 to 0.50 V, placed from `.ac` runs of one slice at three corners (75.4% at ss 125 C).
- With 3 fF slices the reach at ss 125 C was 1.02 to 1.23 steps. Cause: above VMID the slope fell to half as the slvt
  and lvt slices switched near the top of the window when hot. Fix: the first two slices at 4.5 fF (1.49 steps;
  still short of 1.5 on the upward side, open).
- Pushing read 1.0 to 1.8 GHz/V once the bench used the bias block instead of a fixed-current stand-in (569 MHz/V
  at ss 125 C with the stand-in). Cause: the bias block's reference is VDD/2 across a resistor, so the tails follow
  VDD, and the ring's frequency follows its tail current (df/f about 0.54 of dI/I: a constant tail gate reads
  782 MHz/V at ss 125 C, band 0, with the present ring). Fix: a reference that is a diode's VGS over R, and tails
  held by a replica whose drain follows VDD (see the bias section).
- The c2c converter's 1 ps edges into no load stopped nearly every oscillator transient at ff -40 C. Fix: the bench
  carries the converter's specified 10 fF load.
- Four equal varactor slices (sram, rvt, lvt, slvt, l=80n, 32 fins each) gave a slope falling from 2.2 to
  0.5 GHz/V across the window (tt 25 C, band 12). Cause: the ring's outputs sit about 0.14 V below VDD, 40 mV
  lower than the varactor bench's gate, so every C-V step lands lower in VCTRL. Fix: slices lean to slvt and
  stagger its length (l = 80, 40, 20 nm).
- Pushing stayed at -133 MHz/V at tt 125 C (band 9) once the tails held their current. Cause: an on bank switch
  has its gate on the band bit at VDD, so its resistance, and the capacitance it presents, follow VDD. Fix: the
  switches three times wider (-67 and -42 MHz/V at two and four times in the same run; -38 MHz/V with every bit
  off).
- At ss -40 C the oscillator read pushing +238 MHz/V (old fine tune) and +244.5 MHz/V (coupled fine tune, bench
  `benches/vco.py`, schematic), with Kvco spread 31.5% and reach 1.00 band steps on the old fine tune (the
  coupled fine tune took those two to 14.4% and 1.47, see the bandwidth attempts). Cause: the ring's tail current
  follows its drain, which follows VDD, and the bias replica takes out only part of it. Diagnosis runs of the
  oscillator deck at ss -40 C, band 6, VMID, VDD +-10 mV with VDD - VCTRL held (a script outside the project,
  one run each): +244.5 MHz/V as built; +591 with the bias block, divider, converter and band bits on a fixed
  supply, +574 with only the bias block there (so the replica takes out about -330); -21 with the ring's tail an
  ideal 0.43 mA source; +264.5 with only the band bits fixed; +241.5 with only the divider and converter fixed.
  Fix: the ring's tail `nmos_lvt` l=160n nfin=200 (was l=40n nfin=50), its replica l=160n nfin=4 and the VBN_VCO
  diode l=160n nfin=8: +6 MHz/V at ss -40 C in the same deck (+129 with l=80n, nfin doubled), and +1, -14, -4.5,
  -1.5 and -59 MHz/V at ff -40, ff 125, ss 125, tt -40 and tt 125 C. A DC run of the two tails at ss -40 C (drain
  0.29 and 0.31 V, gate 0.36 to 0.42 V) reads gds/Id 0.34 to 0.40 /V at l=40n and 0.35 to 0.38 /V at l=160n:
  the longer tail's own output conductance is no lower, so the gain lies in how closely the replica follows the
  ring's tail, which was not traced further. The bench's figures at six points are in the oscillator notes.
- With Cu = 2.6 fF the oscillator read reach 1.31 band steps and Kvco spread 21.0% at ss 125 C (bands 3 and 0;
  plan: 1.5 and 20%). Cause: 4% band steps at the top of the range, where the slope falls above VMID. Fix: Cu =
  2.1 fF.
- Oscillator reads 4 to 8 ns after the start were 0.08% fast at tt 25 C and 0.14% fast at ss 125 C against a
  300 ns run. Cause: the off bank switches' floating nodes started near -80 mV and charged through the switch
  for 50 to 80 ns. Fix: start from the balanced operating point, those nodes at their level from one 80 ns
  calibration run, and a charge kick (within 0.01% of the long run).
- Without `.ic` on the ring the operating point failed at -40 C with VCTRL at VDD - 0.2 V (every such point at
  tt -40 C; at ss -40 C and ff -40 C also with the hints below, on a singular matrix at a varactor's internal
  node). Fix: `.nodeset` at the balanced levels and `rshunt=1e12` (1 TOhm from every node to ground).
- Slow bands stopped on "Timestep too small" at a 9.6 ps step (a period/80 at 1.3 GHz). Fix: at most 4 ps.
- The fine tune with every gate on the output read Kvco 1.33, 2.29 and 0.71 GHz/V at VCTRL 0.225, 0.35 and
  0.475 V (tt 25 C, band 12), 3.2:1 over the window, so one pump trim per band could not hold the loop's
  bandwidth (the model read 1.2 to 4.4 MHz). Cause: a slice's C-V step lies near VCTRL = V(gate) - VT, and with
  the gate on an output whose mean is VDD - 0.14 V no NMOS of the kit steps above about 0.37 V; tripling the
  slvt l=20n slice moved nothing (3.13:1). Fix: two slices (slvt, lvt) coupled to the output through a series
  capacitor with the gate held at VDD through 100 kOhm, which puts their steps in the top half of the window.

- The model's Kvco at lock zig-zagged (review X6): band 21 at tt 25 C had 50 mV segment slopes 1.11, 1.18, 0.98,
  0.96, 0.92, 1.10, 0.84 and 1.20 GHz/V, and a 10 mV central difference of that table read 0.84 GHz/V where a
  cubic over the band read 1.01. Cause: each band's rows were stitched from runs with different histories, read
  0.8 ns after each VCTRL step, while the coupled varactor gates settle through 100 kOhm with their series
  capacitor and slice, about 4 ns. A 50 mV step at tt 25 C, band 12, read 3.49109, 3.49184, 3.49238, 3.49280,
  3.49328 and 3.49378 GHz at 1, 2, 3, 5, 7 and 18 ns after it (0.077% still to go after 1 ns; a time constant of 3
  to 4 ns). Fix: the gate resistors at 20 kOhm (0.8 ns; the same step reads within 0.015% after 1.5 ns and 0.002%
  after 2.5 ns; the resistors' load on the outputs is made up by 670 ohm loads, next note), each band's rows from
  one staircase of equal steps held 2 ns, and Kvco at a lock point from a local least-squares parabola over the
  five nearest rows.
- The first staircase bench read the first 25 mV segment of each picked band 10 to 17% steep (tt 25 C, band 13:
  1.829 against 1.605 GHz/V next). Cause: the first row was read 1.5 ns after the start, which reads about 0.14%
  low. Fix: each staircase starts one step below its first row and drops that read (1.658 and 1.602 GHz/V).
- With the 20 kOhm gate resistors the drift row failed at ff -40 C: drift_margin_mv -13.5 (33.0 on the 100 kOhm
  ring; `benches/vco.py --corner ff --temp -40`, schematic). Cause: the resistors, seen from the output through
  the series capacitor, load each output with 76 uS at 3.5 GHz (15 uS at 100 kOhm), 3.9% more of the 650 ohm
  load's 1.54 mS, so the ring ran 2.6 to 2.7% faster in every band; at ff -40 C the slowest band reached 3.0 GHz
  only near the bottom of the window (fmin 2.908 GHz). A fixed load C0 of 43 fF mended ff -40 C (+50.7 mV) but
  cut band 0's top by 6.5%, toward the 4.0 GHz floor at ss 125 C. Fix: the loads at 670 ohm and the bias
  block's replica at 50 times them, which runs the ring at the 100 kOhm ring's frequencies (tt 25 C, VMID:
  +0.01, -0.04 and -0.15% in bands 0, 11 and 31); ff -40 C then reads drift_margin_mv +43.4, fmin 2.829 GHz.
- The two benches read the same oscillator's pushing 17 times apart at ss 125 C (review X13: 4.5 MHz/V from
  +-10 mV, 76.7 MHz/V from +-50 mV), and the model applied the 3.5 GHz band's figure to every band (X7). Cause:
  the frequency has a maximum near the nominal supply, so a wide step reads higher orders, and the switches'
  resistance makes pushing differ by band. Fix: one library fit, a line over settled points at +-5 and
  +-10 mV with VDD - VCTRL held, in each band that the logic's search may lock in for a ratio, at its lock
  voltage, with the curvature and the drift over 0.665 to 0.735 V beside it; the model reads each band's own
  points and fails on a band without them.
- The model bench's first run with per-band pushing measured it in bands 7, 13 and 20 (tt 25 C) and the model
  then locked in bands 8 and 21 and named them as missing. Cause: the bench picked the slowest band at or above
  the target at VMID, while the logic's search takes a band at 98.0 to 98.6% of it. Fix: `lock-bands` in the
  library gives the bands at both shares, and the model bench measures any band that the model still names.

- The oscillator bench under the planted bank fault (bits 3 and 4 exchanged; tt -40 C, once, outside CI, cells of
  commit 944aa18 patched): it stopped in its every-band table run on a failed measure in bands 12 and 13. Cause: that
  run sizes its read windows with the period linear in the band code, which an exchanged bank breaks (20 and 21 Cu
  where the estimate has 12 and 13), and a measure error raises in the runner before the staircase's fallback to the
  guess's windows. Fix: not made; the bank bench (row bank_binary) catches the fault, and with the windows at 0.75
  of the estimate in that copy the bench ran and band_overlap read 78.65%, met (oscillator notes, bank bit steps).

- With every wire load doubled (0.30 fF; `signoff sim ... model --at cwire=0.30e-15`, commit 527ed27) the model
  bench stopped at tt -40 C: the noise deck's first operating point (a ring stage held at its levels, the bias
  block, the pump) failed through gmin stepping, source stepping and the transient op. Cause: not separated; the
  deck had no shunt on nodes that only capacitors and off switches reach. Fix: the deck runs once as before, and
  on a failure again with 1 TOhm from every node, as the ISF deck has (the rerun converged at that point in 6 s).
- The ring answered 10 mV at 20 MHz on VDD with 241.8 MHz/V at ss 125 C (band 0, -198.8 in phase and -137.7 in
  quadrature; the model's supply figure 10.38 ps, 16.18 ps with the wire loads doubled on the earlier bias block).
  Cause: an off bank switch's node floated behind its capacitor and settled through the switch's own leakage, some
  8 ns at ss 125 C, so it took the outputs' common-mode ripple through Cb and leaked it back: held at its DC level
  the answer fell to 75.7 MHz/V with no quadrature (breakdown by path, oscillator notes). Fix: each switch node
  tied to its output through 4 MOhm/2^k (attempt record supply_jitter, attempt 14).
- With the switch nodes tied to their outputs, the bank calibration (24 ns of band 0 from 50 mV) read them 50 to
  80 mV low. Cause: through 4 MOhm/2^k they settle in some 17 ns, where the floating nodes had settled near 50 mV.
  Fix: the calibration starts them at their operating point, which reads the settled level at 24 ns.
- With those resistors at 1 MOhm/2^k the oscillator bench read drift_margin_mv -0.91 at ff -40 C (40.89 on the
  cells before). Cause: with a bit on, the resistor draws the output's mean through the switch, 15 uA an output
  with every bit on, and band 31 ran 1.6% fast. Fix: 4 MOhm/2^k (30.36 mV, commit 1fd8827).
- A band found at one end of -40 to 125 C lost its target at the other (model bench's temperature move, tree of
  commit d5d7b97 on the cells of commit 1a3b61f: tmove_reach_mv -73.3 mV at tt -40 C and -152.4 mV at ss -40 C,
  every held pair lost; at tt 125 C band 21 reached 2.628 to 2.929 GHz over the window against 3.0 GHz). Cause: the
  ring slowed 6.5 to 8.2% from -40 to 125 C in every band, most of it (6.0 to 6.6%, the pair heated alone through
  its DTEMP) in the lvt pair of 128 fins near weak inversion, while a band reaches 4 to 7% either side of VMID.
  Fix: an slvt pair of 384 fins, the bias block's replica pair slvt too, a 10% larger swing and a 38 fF fixed
  load: +2.1 to -2.0% over the range (attempt record temp_move).
- With the slvt ring pair beside the lvt replica pair, the settled pushing read 176 MHz/V at tt 125 C and 270 at
  ss 125 C (oscillator bench, cells of commit 31a00fa). Cause: the replica's tail drain sat some 50 mV below the
  ring's tail nodes, so their drain answers to VDD no longer cancelled. Fix: the replica pair slvt (90 fins):
  9.9 to 53.6 MHz/V at the seven points (oscillator bench, cells of commit abaad84).
- With the replica pair at 90 fins the oscillator bench's operating point failed at ff -40 C (source stepping,
  then the transient op). Cause: every deck hinted the ring's tail nodes at VDD - 0.42 V, the lvt pair's level;
  the slvt pair holds them 0.25 to 0.32 V below VDD. Fix: the hints, and the bias bench's probe of a ring tail,
  at VDD - 0.29 V.
- With the hints at VDD - 0.29 V the oscillator bench stopped at tt -40 C in the CI run of commit 0cb2eff: one
  pushing point (band 19, VCTRL 0.346 V, VDD 0.705 V) failed its transient operating point (a singular matrix at
  a varactor's internal node, then gmin and source stepping) as planned, held, and held at a 2 ps step. Cause:
  Newton's path from that hint; hinted at 0.25, 0.356, 0.37 or 0.42 V below VDD the deck solves and reads the same
  frequency to 1e-6, at 0.29 or 0.33 V it fails, and the held reruns fix the tails at a level the ring does not
  sit at (the balanced tails are 0.28 to 0.37 V below VDD over the six points). Fix: a point that stops is first
  run again with the tails hinted at the solved balanced operating point's level (0.356 V at tt -40 C), before
  the ring is held; decks that solve at their first try are unchanged (`signoff sim ... vco --corner tt --at
  temp=-40`, tree of commit 5862d8b).
- The model bench stopped at ss 125 C on its divider-delay deck ("measure t_fb out of interval"). Cause: the ring
  started from its `.ic` more slowly (its eighth rise at 3.3 ns) and FB's first edge came after the deck's 5.6 ns
  stop. Fix: an 8 ns stop.

## Charge pump

- Replica opamp built from two five-transistor amplifiers: 5.0% current mismatch at TRIM 0, VCTRL 0.20 V. Cause: the
  output could not rise above the PMOS pair's tail node. Fix: both input pairs summed into mirrors with a mirrored
  output stage (0.31%).
- slvt steering switches: 1.84% mismatch at ss. Cause: the off switch leaks at 125 C with about 80 mV of cut-off.
  Fix: lvt switches and doubled follower tails (0.71% at ss).
- The replica loop rang at about 220 MHz at TRIM 0. Cause: the replica node's pole falls with the trim current. Fix:
  4 kOhm in series with its 500 fF, and 50 fF directly on the UP gate to hold the net charge a cycle at -0.05 fC.
- Icp 11% high at TRIM 15. Cause: drain-induced barrier lowering along the mirror chain. Fix: a 9-fin reference
  diode (40.06 uA at TRIM 15).
- With the replica opamp's output held at VDD and VCTRL at 0 V, the pump could not raise VCTRL (the second review's
  latch-up case). Cause: Iup follows Idn, which is zero at 0 V. Fix: a quarter of the UP source biased from the trim
  DAC and not from the replica loop (Iup at 0 V about 10 uA at TRIM 15).
- The first loop bench released HOLD 30 ns after a start without an operating point, with the pump's replica opamp
  still slewing (design review V1). Cause: the deck's start; from zero the pump settles in 35-59 ns at trim 15 (pump
  bench, six points) and in up to 78.5 ns at trim 0 (ss), inside the 128 ns BIAS state. Fix: a loop deck starts from the
  operating point of the bias block and the pump, or after a 128 ns pre-run with HOLD on.
- Pump bench: a start from zero stopped after 15-50 ps with "timestep too small". Cause: the first steps from an
  all-zero state were too long. Fix: breakpoints every 10 ps through the first 2 ns.
- Pump bench: charges per cycle came out in 0.01 fC steps. Cause: the charge referred to VDD printed with six digits.
  Fix: the charge referred to VMID.
- In the CI run the model bench stopped at ss -40 C: the pump transfer deck at trim 5 found no operating point
  (gmin and source stepping failed, then "timestep too small" on the bias block's enable node), while trims 4 and
  15 ran. Cause: a singular start for Newton at that point; `rshunt=1e12` did not help. Fix: 1 GOhm from every
  node to ground in the transfer and settling decks (`rshunt=1e9`), which leaks 0.3 nA from VCTRL, about 0.001 fC
  a cycle against 2 fC at 100 ps of skew.
  With it the pump bench (trim 15) read slope errors 1.55 / 1.14 / 1.15%, offsets 0.038 / 0.011 / 0.019 fC and
  settling 34.8 / 59.1 / 54.5 ns at ff -40, ss 125 and ss -40 C (0.026 / 0.002 / 0.007 fC of offset without it);
  every pump row stays met. The other three points were not rerun with it.
- Pump bench: a trim step that changes nothing would read trim_settle_ns = 0 and pass (design review X2). Cause:
  the settling figures came from ngspice control code that reported 0 ns when the error never left its band, and
  the bench took the worse step in Python. Fix: the settling run writes its wave, and `measure pump-settle` finds
  each step's settling there: a step whose error never leaves its band, or is still out of it at the window's end,
  fails; the worse trim step is picked in the library. Likewise the slopes, the offset and their errors, with the
  filter's capacitance read from `.subckt lpf` instead of 13 pF and 0.65 pF typed into the bench.
- Pump bench: a dead zone below about 13 ps passed the slope row (design review Y4). Cause: the fit through the
  zero-skew point at +-100 to +-300 ps reads a dead zone D only as a slope loss of D/233 ps. Fix: skews of +-2, +-5,
  +-10 and +-20 ps in the transfer run, and `deadzone_pct`, the charge at +-5 ps against the slope's.
- Pump bench: 121-159 s a point against the 100 s of the CI budget. Cause: 26 REF cycles (three a skew) at a 2 ps
  step throughout. Fix: one cycle a skew, and breakpoints every 2 ps only through each edge and the detector's and
  pump's switching, with steps up to 10 ps between. With the breakpoints ending 200 ps after a cycle's later edge,
  the model records at trim 3 (tt 25 C) stopped with "timestep too small" 236 ps after a -300 ps cycle's REF edge,
  where the pump's smaller current still switched; they run to 400 ps. At ff -40 C a run stopped 151 ps after a
  REF falling edge, where the error flag's delayed sample clock falls, and with steps up to 20 ps one at ss 125 C
  350 ps after it; they run to 500 ps after REF falls. Steps up to 20 ps ran ff -40 C in 83 s against 98 s but
  ss 125 C in 122 s against 91 s, so the bench keeps 10 ps.
- Pump transfer run with skews of a few ps: "timestep too small" at a source edge (FB rising 5 ps before REF at a
  2 ps step; at the run's end, which fell on a REF edge; at a 5 or 20 ps step, 40 ps after a REF edge, on the bias
  block's enable node). Cause: not separated; it moved with the step (1.9 and 2.5 ps ran the deck that 2.0 ps
  stopped), with REF from a pulse source beside FB's PWL, and with FB's falling edges a few ps from REF's. Fix:
  REF and FB both PWL with every time written from whole picoseconds alike, FB falling 0.5 ns before REF, the run
  ending between edges, and short steps forced through the switching by breakpoints.
- Pump transfer: the first zero-skew cycle after HOLD and PRESET are released read 0.017 fC off the next at
  ff -40 C (-0.009 against -0.026 fC), which moved the offset by 0.009 fC and the dead-zone figure by 4 points.
  Cause: the first pulses meet a pump settled in DC, not in the loop's periodic state. Fix: that cycle is run but
  not counted. A zero-skew cycle right after a 300 ps pulse likewise read 0.02 fC off, so no zero follows one.

- Ten mismatch seeds on the detector and the pump at tt 25 C, trim 11 (each device's `delvtrand` from the
  architecture's sigma; `benches/pump.py --seeds`, outside signoff, tree of commit 527ed27): Icp from 8.6 to 86 uA
  against a nominal 32 uA, Iup and Idn up to 80% apart, charge at zero skew up to 4.1 fC a cycle; the DC currents
  of the same seeds agree. With the model at tt 125 C the static phase error reaches -148 ps against the plan's
  10 ps; the spur, -62.0 dBc, meets the specification's -35. Cause: the reference and DAC mirrors and the replica's
  copies are 1 to 4 fins at 40 nm near gm/ID 14, so each pair carries 20 to 30% of current for one sigma of
  threshold, and four pairs lie between IREF and the sources. Fix: mirrors and the replica's copies of about
  thirty times the area at gm/ID 10-13 (attempt record for pump_matching, attempt 1: Icp within -7.1/+7.7% and
  |q|/Icp at most 8.9 ps over the seeds; not yet on the main line).

- Mirrors at 640 and 1280 nm in lvt, fins for gm/ID 10-13 at trim 11 (first matching cut, scratch decks; attempt
  record for pump_matching): Icp at ss 125 C, trim 31 fell from 69.3 to 48.3 uA (66.0 against 75.6 uA at tt), and
  at trim 11 it sat 9% under 2.5 uA (TRIM+1). Cause: at trim 31 the vbn diode and the PMOS copy feeding it (and the
  DAC under the vbpf diode) need more than VDD at gm/ID 6-8, and the long devices lack the drain-induced lowering
  that the 9-fin diode had been set against. Fix: those diodes, their copies and the sources in slvt, the diodes
  wider (gm/ID 10 at trim 31), `Npref` trimmed for Icp at trim 15; 63.0 uA at ss 125 C, trim 31, VMID (`cp_tb`).
- The resized pump at ss 125 C (`cp_tb`, same attempt): mismatch 3.3% (limit 2) at trim 31, VCTRL = VDD-0.20 V,
  Iup 62.0 against Idn 64.1 uA. Cause: the 64-fin UP source at 640 nm ran out of drop, with vbp near 0 V. Fix:
  `Npv` 96 fins (and `Nrpv` 24); 0.78%.

- The pump's share of the random jitter read 0.54 ps at tt 25 C (model, N = 14) against the plan's 0.3 ps. Cause:
  the replica at one eighth of the pump: the replica loop copies the replica's current noise into the UP source
  eight times over, so the replica's devices gave 89% of the on-state noise and the sources 11% (`.noise` by
  device; the mirrors and IREF move both sides and cancel). Fix, in part: the replica a full copy of the pump
  (attempt record for noise_shares, attempt 3): 0.28 ps at tt 25 C, but 0.33 ps at tt 125 C, where less of the
  mirrors' noise cancels at 100 MHz (open); a half copy (attempt 1) left 0.33 ps at tt 25 C.
- RC filters on the pump's source gates (8 kOhm and 1 pF each on vbn, vbpf and vbp) cut the pump's noise floor to
  0.18 of the cell's, but the pump then settled 133 to 195 ns after power-up at the three 125 C points (BIAS state
  128 ns), and its trim steps never left the settling band (1.1 to 1.3% against 2%), which the bench fails as
  unmeasured. A filter on `Npv`'s gate alone raised the floor threefold: `Npv` no longer followed the mirrors' noise
  that the replica loop had cancelled. Cause: the filters' time constant includes the diodes' 1/gm, which grows as
  the current falls at start. Not kept (same attempt record, attempt 2).

## Phase-frequency detector

- UP never rose. Cause: the first flop's keeper fought the precharge devices, so the precharge node reached 0.45 V.
  Fix: a clock-gated device in series with the keeper's pull-down.
- UPB lagged UP by 11 ps. Cause: UPB was driven from a heavily loaded node. Fix: its own inverter (-1.0 ps).
- PERR read 1 at 20 ps lag. Cause: the sample came 5 ps after UP reset. Fix: sample moved to about 200 ps after REF.
- Reset pulse 55 ps. Fix: 0.5 fF on the first delay stage (66 ps).
- HOLD released 50 ps after a REF rising edge lost that edge, and the detector then pumped the wrong way (3.9 ns DN
  pulses each cycle). Cause: the released flop never saw the REF edge. Fix: HOLD is released on REF's falling edge;
  the sequencer must do the same.

## Dividers and converter

- The first ÷2 (tail-less latches, clock biased straight from VBN) did not divide at 3.5 GHz. Cause: both latches
  were transparent at the clock crossing. Fix: a steered clock pair on a triode tail, current set by a replica.
- That latch collapsed at ss 125 C (hold loop gain about 1.2), then toggled in bursts at 3.5 GHz and glitched at
  2 GHz. Fixes: 3.6 kOhm and 100 uA with 14-fin pairs (gain about 2), 20-fin clock pairs, hold gates 50 mV above the
  track gates.
- The c2c had no operating point at ff -40 C, then at ss -40 C with EN low. Cause: keeper loops of a static enable
  flop, then a cross-coupled pair between the clock phases. Fix: a dynamic enable flop, and the pair removed.
- The TSPC divider's DC operating point does not converge (dynamic nodes have no DC path). Fix: its bench starts
  with `uic`; the loop deck starts from initial conditions.
- A TSPC output that stays high dipped to 0.43 V at each CK edge. Cause: the output stage's clocked NMOS turned on
  while the internal node was still falling, plus charge sharing. Fix: a stronger clocked pull-down in the middle
  stage and rvt devices in the output stage (dip to 0.56 V).

## Bias and filter

- The VMID follower had 1.47 kOhm at an 80 uA tail. Fix: more input fins and a 150 uA tail (970 Ohm at ss).
- Start-up took 43 ns of the 50 ns budget at ss. Fix: later start-up release and a smaller compensation capacitor
  (16 ns).
- lvt preset gates took 93 ns to settle VCTRL. Fix: larger rvt gates, the C1 node's PMOS at l=80n for leakage
  (0.79 nA at ss).
- Preset settling at ss is 40.8 ns against the 40 ns plan budget (VCTRL started above the supply after the ramp).
  Open; the 130 ns figure of design-review R1 holds with 0.2 mV.
- Longer oscillator tails did not reject their drain voltage: 0.32 to 0.42% of current for 10 mV at l = 40 to
  320 nm (tt 25 C, 0.27 V drain). Cause: the cards' drain-induced barrier lowering hardly falls with length.
  Fix: a 1/50 replica of a stage whose tail drain follows VDD as the ring's does, held by an amplifier.
- The replica amplifier first drove VBN_VCO directly: the tail still moved 0.42% for 10 mV (tt). Cause: its PMOS
  mirror rides VDD while VBN does not, so every millivolt of VDD needed an input offset. Fix: the amplifier drives
  a PMOS gate that feeds the VBN_VCO diode (-0.02% at tt).
- The core moved 0.83% for 10 mV at ss 125 C. Cause: with LVT mirrors PG sat low and the core amplifier's output
  device ran in triode. Fix: SLVT mirrors. The same at the replica amplifier's output (PMOS nfin 4): nfin 8.
- A 0.2 V replica drop with SLVT amplifier loads (to lift the amplifier's tail) read 0.56% for 10 mV at ss 125 C.
  Cause: the pair's drains then sat 74 mV above its tail. Reverted to the 0.325 V drop.
- At ss -40 C the tail moved -0.32% for 10 mV (budget 0.12%). Cause given then: headroom at 0.665 V and cold (the
  reference sink's cascode leaves 0.15 V, the replica amplifier's tail 0.12 V); the traced cause and its fix are
  below (the tails moved -0.286%).
- The pump bench's power-up deck stopped at tt, ss and ff -40 C with the filtered-reference block of commit fc41de6
  ("Timestep too small ... trouble with node xbias.enb", 49 ns in at tt -40 C). Cause: the replica loop oscillated.
  The pump bench has no ring tails on VBN_VCO; past the Ck-Rkz zero the loop's gain stays near 10 into the GHz, and
  without the tails' 160 fF its second pole left with them: Tian's double injection at `Nk`'s gate read unity gain
  at 25 GHz with -39 degrees (tt -40 C), and a transient at a 2 ps step rang at 17 GHz. Fix: Cv = 0.15 pF on
  VBN_VCO inside the block (phase margin 71 to 88 degrees without the tails, 78 to 82 with them): all six points of
  the pump bench run (commit 730b284).
- "trouble with node xbias.enb" named no cause: ngspice names the first node of its order that has not converged,
  and ENB is the bias block's first internal node. With the enable inverter's lines moved to the block's end, the
  same failing operating point (the loop's start with the balanced ring, ss -40 C) named xbias.x.
- The disabled block's operating point (EN low, VDD up) failed at ss -40 C by every method once Rbx was added. Cause:
  A1T, A1D, XS and the start-up stack's middle node had no conducting device when disabled, only leakage; a
  1 GOhm test resistor on any of A1T, A1D or SM made it converge. Fix: EN-gated holds on A1D, A1T, VREF, XS, SM and
  M2D (rvt, l=80n); the operating point converges at tt, ss and ff from -40 to 125 C. Moving the start-up's
  ENB-gated PMOS below the VBI-gated one also held SM, but raised the tails' answer to VDD at ff 125 C from 0.10
  to 0.19% for 10 mV (the pull-up then sat on VDD and lifted S, and with it `Nsu5`'s leak from PG); not kept.
- The tails moved -0.286% for 10 mV of VDD at ss -40 C in the bias bench (drain 0.4 V below VDD). Cause: the
  reference drop moved -0.15% (VBI's copy `Nbi` lost 0.21% for 10 mV: its drain sat 38 mV below X, and
  at its drain `Nbi`'s gds/ID is 0.47 /V against `Nref`'s 0.64, whose loss the core's loop corrects for both), and the replica's drain, 0.22 V there, sat 45 mV below the probe's.
  Fix: Rbx (8/84 of VREF) puts `Nbi`'s drain at X; every PG copy at l=240n (0.01 to 0.04%). At l=240n alone, without
  Rbx, the copies still moved 0.19%; with Rbx alone the core's own loop gain of 3 at ss 125 C let the drop move
  +0.24%. The probe at a fixed 0.4 V drop still reads -0.116% at ss -40 C; at the ring's own tail node 0.037%.
- The preset bench's leakage operating point at ss -40 C returned nonsense after every method failed: ngspice's
  transient op reported success with VDD at 0, and the deck printed 43 nA. Cause: the operating point of bias,
  detector, pump and filter with HOLD and PRESET on fails there for some blocks and not others (the block of commit
  fc41de6 too, once the copies were moved off VMID); the leakage copies alone converge everywhere. Fix: the leakage
  in its own deck (`benches/preset_leak.sp`); the bias bench refuses a run whose operating point needed the
  transient op.
- The preset bench's VCTRL stood above the supply when PRESET rose (0.736 V at ss 125 C, open since the first
  landing). Cause: the leakage copies' gates hung on VMID and loaded it through the ramp. Without them VCTRL starts
  at the supply (0.663 V there) and the preset reads 33.9 ns at ss 125 C, but 65.7 ns at ss -40 C (54.7 ns with the
  copies), which was not run before; open (pending preset_settle).
- R1's share of the random jitter reads 0.52 ps at tt 25 C (N = 14) and up to 0.58 ps (N = 16) against the plan's
  0.5 ps (model). At a fixed loop shape it goes as R1, and a filter at two thirds of the impedance (6.67 kOhm,
  19.5 pF, 0.975 pF, Icp 30 uA in the trim table) gives 0.43 ps, but its preset settles VCTRL in 57 ns at ss 125 C
  (plan 40 ns) with the C1 node's gate 1.5 times wider, or leaks 1.19 nA (plan 1 nA) with every gate 1.5 times
  wider. Cause: the preset gates' settling time and leakage trade as C1. Open; not adopted (attempt record for
  noise_shares, R1 attempt 1).

## Closed loop

- First swap (transistor PFD, pump and filter into the behavioural loop): the loop slipped cycles, with 1.9 ns of
  phase error. Cause: REF's first edge came 39 ps into the run, before the detector had settled, and the FB edges
  before it set DN for whole cycles. Fix: the loop deck holds HOLD high and releases it on REF's falling edge before
  the first compared edge, as the sequencer does; the swap then locked (`lock_pe_ps` 20.4 after 60 cycles, as the
  behavioural loop).
- Second and third swaps (all blocks but the oscillator, then every block): the loop held lock. The whole-transistor
  loop at typical settled within 20 ps in 20 cycles (`lock_pe_ps` 2.3, 80 cycles, 30 minutes of run time).
- At ff -40 C the whole loop has no DC operating point (gmin and source stepping fail; a 1e12 ohm shunt on every
  node did not help). Cause: the dividers' dynamic nodes have no DC path. Fix: the loop deck starts from initial
  conditions (`uic`) with HOLD on, as after power-up, and the first compared edge comes after 30 ns.
- The first `uic` run at ss lost lock (VCTRL rose to 0.55 V, 1.8 ns of phase error). Cause: the supply node started
  at 0 V, so the filter capacitors, returned to VDD, started with no charge and VCTRL began at vpre + VDD. Fix: an
  initial condition on the supply node too; VCTRL then starts within 4 mV of its preset.
- The oscillator points of the loop bench's band search read a lock voltage 4 to 7 mV off the loop's. Cause: in that
  deck the ÷2 sat at its metastable point and the output converter was disabled, unlike in the loop. The same kick,
  enable and 10 fF load were given to that deck, but the gap stayed (3.3 mV at tt, 8 mV at ss), and at ss the loop
  ended 50 cycles on the slow tail of that frequency error (`lock_pe_ps` 30.9 against 20). Cause: the ring and its
  loads take tens of nanoseconds to reach their operating point; at ss the ring ran 0.5% slower after 43 ns than
  over its 6th to 16th cycles. Fix: after the secant steps on short runs, one run measured after 130 cycles
  corrects the preset. The preset then lies within 0.3 mV of the lock value, and ss settles in 15 cycles
  (`lock_pe_ps` 5.9).
- The model bench's oscillator table as separate settled runs of the shared oscillator deck cost 8 s a point, about
  25 minutes for the 180 points a corner needs, against a 10-minute budget. Cause: 6 ns of settling in every point.
  Fix: staircases of (band, VCTRL) steps in one transient, 0.8 ns a step after the first; at tt, band 12, they read
  the settled runs within 0.03%. A 0.4 ns hold read 0.1% low, and a 4.5 ps time step 0.05% slow, so both were
  kept out. The bench still takes 10 to 12 minutes at a corner, most of it in the grid of the bands that hold a
  target (open).
- The first run of the loop bench from the model's lock (tt 25 C) settled slower than the model: the transistors'
  phase error trailed the model's by up to 14.5 ps of an 89.7 ps start (`agree_pct` 16.2), and it stayed outside
  20 ps two cycles longer. Likely cause: the ring's off bank nodes started at 0 V in the loop deck and in the
  oscillator runs and charge for tens of nanoseconds, which slows the ring by about 0.1% (oscillator notes). Fix:
  both start those nodes at the level of the oscillator module's calibration run; the next run read `agree_pct`
  9.2 (other work-tree changes between the two runs were not separated).
- With the smaller bank unit, the loop bench (preset from the model's cold start on the band measured at 2 ps)
  read `lock_pe_ps` 25.3 at tt 25 C and 38.4 at ss 125 C, `agree_pct` 23.3 and 54.6, and one wrong-sign cycle
  at tt. Cause: the transistor loop locked 1.4 mV (tt) and 1.9 mV (ss) above the preset, the ring in the loop deck
  running about 0.1% slower than the oscillator table (not traced: in the loop deck the ÷2 also drives the
  divider path's converter and the output converter has one 10 fF load, not two, and the bank levels come from
  band 0 only); the start frequency error left a 25 to 40 ps transient
  on the filter zero's slow tail. Fix: the HOLD pre-run measures the ring in the loop deck and moves the preset by
  the frequency error over the table's Kvco, with a second pre-run above 0.2 mV; the model keeps its own preset.
  At tt 25 C, on a later design (band 13, trim 9), the correction was +0.26 mV and the run read `lock_pe_ps`
  14.1, `agree_pct` 5.7, `sign_err` 0 (schematic); ss 125 C was not run again.
- In the CI run the transistor loop at ss 125 C read lock_pe_ps 69.9 and agree_pct 63.4 (tt 15.3 and 6.7, ff
  16.1 and 6.3). The pre-run corrected the preset by 4.48 mV (its second pre-run read the ring 0.18 mV from the
  target), but the closed loop locked 3.6 mV below the corrected preset, so the transistors started about 0.2%
  off frequency and the phase error ran to -70 ps before it turned. Cause: not traced; the ring in the pre-run
  (HOLD on, 36 ns) and in the closed loop run at different frequencies for one VCTRL at ss, and the ring's slow
  settling at ss is suspected. Open, on the pending list.
- Cause of the CI run's ss 125 C figures (loop deck runs of 36 to 160 ns at ss 125 C, schematic): the loop deck's
  start, not a leak. It set only outp and outn of the ring; at the first step the off bank switches' floating
  nodes rose from 55 mV to about 0.5 V and took about 90 ns to return, with the ring 0.2% slow meanwhile (VCTRL
  held at 0.3571 V: 3.4925 GHz in the first 8 ns, 3.5000 GHz at 88 ns; the table says 3.5 GHz). The pre-run
  read in that time, and the closed loop later had to take C1 4 mV down. Leakage into VCTRL is about 0.1 to
  0.3 nA (varactors, oscillating) and 75 pA (pump and filter, HOLD on), 1000 times too small. Fix: the ring
  starts from its operating point with the bank nodes at their settled level, and VCTRL and C1 are clamped at
  the preset for 4 ns, since with `uic` the first step pulled VCTRL 36 mV down. The ring then holds within
  0.001% over the loop run and the correction is -0.15 mV; but the loop run's dividers then started one ring
  cycle from the pre-run's (first phase error -193.7 and +375.2 ps in two runs against about +90), so REF is
  misplaced and `lock_pe_ps` (29.7 in the first) measures a larger step. Fix: the run lasts for the model's
  settling from the worst of the three starts that the ÷2 allows, and a start one ring period off is measured
  and compared from where it is. In the loop benches of this version every ÷2 resolved as in its pre-run, and
  lock_pe_ps read 2.09, 3.84 and 1.68 ps at tt, ss and ff (loop notes).
- The loop bench at tt stopped in the comparison with "model_step.txt: 127 edges, 128 needed" (CI run of the
  previous landing, and again here at tt 25 C on the three-table trim). Cause: the model's step writes no row for
  its last REF edge, so a step of K cycles gives K - 1 rows, and the bench asked for as many cycles as the
  transistors had edges. Fix: the bench asks for one cycle more.
- At ff -40 C the loop bench read sign_err 2 with lock_pe_ps 1.68: two cycles at +1.00 and +1.04 ps whose net
  charge is negative. Cause: the pump's charge at zero skew, -0.045 to -0.056 fC a cycle there, sets the loop's
  static phase offset near +1.4 ps, above the measurement's 1 ps resolution; the error was still creeping toward
  it at the end of the run. Not fixed: the row stays on the pending list; a smaller charge at zero skew (about
  0.03 fC at 37 uA) is what would meet it as measured.
- The loop bench's own model stage (only what the N = 14 start needs) first stopped at tt 25 C: `pllmodel start`
  found no oscillator row for band 14. Cause: band 12 lies 0.3% below 3.5 GHz at VMID, inside the search count's
  resolution (a CK period in the 32-period window, 0.45%), and the model's search counted it as reaching the
  target and went on to band 14, while the bench had followed the search on the measured frequencies alone.
  Fix: a band within 1% of the target is followed both ways, and every band the search may end on gets its grid.
- The start deck's operating point with nodesets on the ÷2's four outputs put all four at 0.519 V (tt 25 C).
  Cause: at the balanced clock of the op both latches hold, and the op found their metastable point; a nodeset
  only guesses. Fix: in the op, sources hold the four outputs at the levels of one state (slave out high, master
  low), which the ring's kick keeps, so the ÷2 starts in that state in every run.

- After the 90 ps step the transistor loop undershot more than the model in the CI run of commit f2b7635 (-16.2
  against -11.9 ps at ss 125 C, -17.1 against -14.9 at ff -40 C, -14.2 against -13.4 at tt). Cause: the model
  left out the devices' own capacitance on VCTRL; at tt 25 C the .ac run puts 97.6 fF on it at 0.35 V (184 fF at
  0.10 V, 27 fF at 0.65 V), 15% of C2 at the lock voltage, most of it the varactors. Fix: the model bench measures
  it (`benches/vctrl_cap.sp`) and the model adds it to C2 at VCTRL; the loop bench fits the transistors' loop gain
  against the model's (`gain_ratio`) to show what remains: 1.06 at tt 25 C, with the model's least margin there
  2.4 deg lower (58.3 deg) than without the device capacitance.
- lock_sign counted cycles between zero error and the loop's static offset as wrong-sign (ff -40 C, +1.0 to
  +1.1 ps), where the pump rightly pulls toward the offset, and judged only the last ten cycles, which a swapped
  pump could pass. Cause: the sign was taken from zero error, and the net charge left out VCTRL's device
  capacitance. Fix: every cycle of the settling run more than 3 ps from the resting point (the mean of its last
  ten cycles) is judged against that point with the device capacitance in the charge, and the bench fails with
  fewer than five judged cycles of either sign.

- The loop bench's own model stage stopped at ff -40 C in CI (commit 23f51ab): `pllmodel start` found no row for
  band 28. Cause: the bench followed the search both ways only for bands within 1% of the target, while the
  logic's window closes half a REF period after its 32nd and takes a band from about 98.5% of the target; band 24
  at 98.6% counted as reaching in the model, whose search went on to band 28. Fix: bands from 97.5% to 101% of
  the target are followed both ways.

- The .ac run of VCTRL's device capacitance stopped on the ring's operating point (CI rehearsal of commit
  23f51ab): at ss -40 C at VCTRL 0.55 V, and, in the filter_return fault's runs, at ff -40 C at 0.35 V and at ss
  -40 C below 0.50 V, though the filter's return does not change the operating point. Cause: the balanced ring's
  operating point at -40 C is found or missed by Newton depending on the matrix's order. Fix: the sweep ends at
  VDD - 0.15 V (every lock point lies below VDD - 0.20 V), and a sweep that stops runs again with a gmin of
  1e-11 S, then with 1 TOhm from every node; both retried cases then read the capacitance of the unfaulted runs
  to 0.1 fF.
- lock_sign failed at ss 125 C on the 670 ohm ring (loop bench, schematic, cells of commit 20c8bda): sign_err 1,
  13 cycles judged above the resting point and 41 below, static offset -2.03 ps; lock_pe 3.82 ps, agree 2.32%,
  gain ratio 1.037 are met. The wrong cycle is the 13th of the settling run, 3.49 ps above the resting point on
  the first swing through it, with a net charge of -0.002 fC, none. Cause: the resting point (the mean of the
  last ten of 80 cycles) is still on the loop's slow tail, which rises 0.12 ps a cycle at the run's end; the
  charges of the judged cycles lie on one line through zero near +1.5 ps (the 14th, -3.01 ps from the resting
  point, carries -0.229 fC; the 55th, -3.02 ps, -0.230 fC), 3.5 ps above it, so a cycle between 3 and 3.5 ps
  above the resting point carries no charge and counts wrong. The CI rehearsal's run at ss 125 C (static offset
  -2.52 ps) had no cycle in that gap. Open: the resting point from the zero of a line fitted to the judged
  cycles' charges against their errors, or a settling run long enough for the tail, is a change to the loop
  bench's measurement (attempt record for lock_sign).
- The model bench stopped at ss -40 C on the 670 ohm ring (signoff sim of the model bench, schematic, before the
  CI run): the start deck's operating point of bias, detector, pump and filter with HOLD on (no ring) failed
  after gmin and source stepping ("timestep too small", node xbias.enb). Cause: not traced past the bias block's
  new replica load (33.5 kOhm); the oscillator bench's own bias operating point at that point converged. Fix: the
  start deck is tried again with a gmin of 1e-11 S, then with 1 TOhm from every node, as the device-capacitance
  sweep is; with the gmin the deck converged on the running state (VBN_VCO 0.404 V, VMID 0.325 V, the start-up
  released: VBI 0.374 V).
- The supply-ripple bench stopped at ss -40 C before its pre-run (`make ripple`, schematic, main at 92328c6): the
  loop start's operating point with the balanced ring failed all four tries (ring hinted, ring held, held with a
  gmin of 1e-11 S, held with 1 TOhm from every node), each after gmin and source stepping with "Transient op
  failed, timestep too small" (trouble at node xbias.enb). Cause: the ÷2's converter. The same deck at band 7,
  trim 11, 0.3606 V converges directly without it (2 s) and fails with it and without the ÷2 (its inputs held by
  the sources): its self-biased inverters sit at their trip point and drive the enable flop's c2mos stages with a
  mid-rail clock at 0.665 V and -40 C. Fix: the ripple bench tries the ring hinted with 100 GOhm from every node
  (`rshunt=1e11`, as VCTRL's capacitance bench does where 1 TOhm and the gmin did not), which converges in 2 s;
  against the start without the converter it moves the detector's dynamic nodes by up to 1 mV and every other
  node by under 1 uV. The loop bench's own start (`benches/loop.py`) still lacks that try; it runs at ss 125 C.
- The supply-ripple bench's run at ff -40 C stopped at 443.84 of 512 ns ("Timestep too small", timestep 3.75e-24,
  trouble with node ref; `make ripple`, schematic, main at 92328c6 with the fitted figure; 3 ps step, 10 mV at
  20 MHz on VDD), 36 ps after a REF edge began, with FB's edge beside it and VDD 9 mV low. Cause: the detector's
  dummy inverters (xub, and likewise xud and xdc in `spice/pfd.sp`) drive only their 0.15 fF wire load; xub rose
  to 0.742 V (16 mV over VDD) and fell 0.5 V within one step, as the converters' unloaded complementary outputs
  did before the top level loaded them. The node named is not the culprit. The detector and pump alone (ideal
  REF and FB through 1 kOhm, VDD 0.726 V, FB 29.5 ps early, 3 ps step) stop at the same 36.5 ps after REF's
  edge; the same deck runs 42 ns with 1 fF on xpfd.xub, and at a 2 ps step. Which skews and supplies stop it
  depends on both (FB 20 ps early at 0.725 V stops, 10 ps early does not), which is why the ripple, moving VDD and
  the edges, met it where the loop bench's run did not. Fix: the design change is 1 fF on each dummy's output, as
  a routed wire would carry (not made here: `spice/` is another block's); the ripple bench meanwhile runs again
  at the loop bench's 2 ps fallback step after such a stop, and runs at 2 ps at ff -40 C (`--step 2e-12`).

- `make ripple-at-ss_-40 AMPLITUDE=0` (the zero check of the ripple run, tree of commit 10bc4d6, schematic) read
  0.37 ps in the window before the ripple's place at the ring and at CLKOUT (fit residual 0.29 ps) against 0.3 ps;
  the two windows of the ripple's place read 0.012 ps, and ss 125 and ff -40 C passed. Cause: the run places its
  windows after the model's settled stretch (15 REF cycles at ss -40 C), and the transistor loop is still on its
  overshoot there (phase error 3.7 ps at cycle 15, 5.0 at 25). Fix: the settled stretch held to at least 30
  cycles, as at the other corners; the zero check then reads 0.016 ps at ss -40 C.

- The model bench ran its retry ladders at every -40 C point (design review P8; the clean-clone CI run of main
  62d6739, and again on the bias block of commit fc41de6, `benches/loop.py model`, schematic): at ss -40 C
  VCTRL's capacitance sweep failed whole and ran voltage by voltage (422 s, 0.15 and 0.45 V again with 100 GOhm
  shunts), the noise deck's eighth level failed, and the three supply decks failed with 1 TOhm shunts and ran with
  100 GOhm; at ff and tt -40 C the supply decks failed twice and ran with 10 GOhm; the loop start with the ring
  failed at ss -40 C. Cause: nodes that only leakage reaches in a deck's start state: the series nodes that two off
  devices bound (nine of the detector with HOLD on, seven of the TSPC divider in its reset state) and the c2mos
  nodes of the converters' enable flops at the mid-rail clock of an operating point (the self-biased inverters sit
  at their trip point whatever the input). At -40 C they carry a few pA against 1e-12 S, so Newton cannot settle
  them: a supply deck with a full `.nodeset` of its own solution (solved with 100 GOhm) still failed with 1 TOhm,
  and with those nodes held it converged. Between 10 and 100 GOhm shunts they moved by 5 to 250 mV, every other
  node by under 2 mV, the bias block's 16 MOhm node the most (0.18 mV between 100 GOhm and 1 TOhm at ss -40 C,
  the ring's tails 0.1 mV), so the retried supply decks' ring answer read 0.44% high in phase (band 7 at ss -40 C,
  one run at each shunt from the same start). The ÷2's master sits at its metastable point at a balanced clock
  (0.2 V apart between shunts at ff -40 C). Fix: those nodes start at mid-rail, by `.ic` in the supply decks and by
  sources in the loop start and VCTRL's capacitance (a dynamic node's level is arbitrary; the first clock edges
  set the converters' and the divider's), the ÷2's master as the loop start holds it, and every deck's other
  nodes hinted by a solved operating point (loop notes, model stage): the supply decks by one operating point of
  the first band's deck, VCTRL's capacitance one control voltage a run, each from the one 50 mV before it, the
  noise deck's levels by its own operating point's bias and pump nodes. VCTRL's capacitance deck also takes the
  oscillator decks' 1 TOhm: high in the window the varactors' internal nodes (source, drain and body on VCTRL,
  channel off) have no conductance, a singular matrix at tt 25 C, 0.55 V, even from its own solution. Then every
  operating point converged at its first try at the seven points (attempt record for the model's run time,
  attempt 7), and VCTRL's capacitance took 3 s at ss -40 C. The ladders stay as safety nets, each use a `RETRY`
  line and a count in `deck_retries`.
- The oscillator staircases still stop on "Timestep too small" (timestep 5e-24, trouble with node vb3#branch or
  vb4#branch) at a 50 ps VCTRL ramp's end, in a band or two at tt 25, tt -40 and ss -40 C (model bench on commit
  fc41de6 and after the fix above), and each such band runs again with 60 ps ramps (`deck_retries` 1 to 2). Cause:
  not traced past where it stops; it is the transient's step at a breakpoint, not an operating point. A ramp
  without breakpoints (a B source, ss -40 C's stopped deck) ran through, but its last read in every band failed
  and the other rows moved by up to 8e-5, more than a differentiated table allows, so it was not taken. Open.

## Loop model

- With the device capacitance on VCTRL the pump-charge test read 7% low (0.186 against 0.200 fC at zero skew).
  Cause: the model's charge was taken as C(v) v, which moves when the capacitance moves with VCTRL. Fix: the
  charge is C1 v1 + C2 v plus the integral of the device capacitance over VCTRL; the filter's step itself was
  right, since it uses C dv = I dt.

- The Verilated logic never left reset in the model (HOLD stayed low, no state changed). Cause: rst_n started low,
  so the asynchronous resets saw no falling edge. Fix: the model starts with rst_n high and then drops it.
- The first cold start stopped with a time of NaN. Cause: with BIAS_EN low the oscillator's phase does not advance,
  and the divider's threshold search divided zero by zero. Fix: a threshold is crossed only while the phase grows.
- The first drift case (supply and frequency shift over 4 us) set LOL 0.26 us into the ramp. Cause: tracking 8% of
  frequency in 4 us needs about 0.45 uA of mean pump current, 90 ps of phase error at 20 uA, past PERR's lag edge.
  Fix: a 100 us ramp, slow against the loop, as a drift in temperature or supply is.
- With the drift cases' scales taken from the oscillator bench's tt tables in `rtl/trim` (a band's f(VMID) at -40
  and 125 C over 25 C) in place of the typed-in x1.0256 and x0.9715, drift_cold_to_hot failed (logic bench, commit
  6bbf072): band 13 found at 0.735 V and x1.0319 ended at 0.665 V and x0.9612 with VCTRL 0.480 V, 15.4 mV above the
  window. Cause: the tables' ring (cells of commit 05e269e) moved band 13 7.1% from -40 to 125 C; the typed-in
  factors moved it 5.4%. Fix: the ring above; on the tables of the cells of commit abaad84 band 13 moves
  x1.0193 and x1.0214 against 25 C and both cases hold 124.5 and 133.5 mV inside the window.

- The model's supply-induced jitter read 1.55 ps (ratio 14, tt 25 C) where the locked transistor loop with 10 mV
  at 20 MHz on VDD read 5.02 ps at the ring and 7.00 ps at CLKOUT (`make ripple`, loop notes). Cause: the model
  takes pushing from two settled points, which gives the in-phase part (-28 MHz/V); at 20 MHz the ring's
  frequency also answers the supply's rate of change (79 MHz/V in quadrature, open-loop run of the loop deck), and
  the output converter's and dividers' delays follow VDD, which the model does not carry. Fix: open; pushing
  measured at the ripple's frequency, and the converter's delay against VDD, as model inputs.
- With the bias block's reference filtered to 20 kHz the model read the bias block's density at 1 MHz 2.4 (tt)
  and 2.0 (ss 125 C) times its `.noise` table's own value (design review, P2). Cause: each source was taken as
  white + flicker / f through 100 kHz and 100 MHz, and a source that falls faster than 1/f between them reads as
  flicker. Fix: each source read at the five decades 10 kHz to 100 MHz and joined log-log (noise notes).

## Logic

- The latch check passed a design with an incomplete `always_comb` (a test edit of the sequencer). Cause:
  read_slang builds such a block as a combinational loop, not as a latch cell, so a search for latch cells
  finds none. Fix: `check -assert` after `proc` and after synthesis, which fails on the loop.
- `make trim-table` deleted the oscillator bench's run tables after copying them. Cause: make treats files made
  by a chain of pattern rules as intermediate. Fix: the run tables are marked precious.
- The first search self-check never advanced past the first band change. Cause: the ideal ring computed its next
  edge from the current time, and a delay rounded to 1 fs left it just short of the edge, so it waited zero time
  for ever. Fix: the edge index is taken with a margin of a thousandth of a half period.
- The lock time register read 32 cycles short in the logic bench's registers case. Cause: the counter was cleared
  on every cycle whose next state was BIAS, so it stood at zero through the whole BIAS state. Fix: it is cleared
  only on entering BIAS.
- A band exactly on target read W - 1 at some start phases (logic bench exact_count, one phase of eight). Cause:
  the TSPC's 32nd FB rise lands up to the divider delay after the 32nd REF edge, where the window closed. Fix:
  the window closes on the falling edge half a period later; the threshold moves to 1.4 to 1.9% below the target.
- With that window, the tt cold start at N = 14 ended in CAL_FAIL. Cause: band 13 lies 1.57% below the target,
  inside the phase-dependent threshold range; its trial counted W, its final check W - 1, and the final check
  failed on a found band that misses W. Fix: a found band that alone misses W is kept; CAL_FAIL only for band 31,
  band 0 missing W, or a slower neighbour reaching W where the found band misses.
- At ff -40 C and N = 12 the search ended on band 31 (3.118 GHz at VMID, 3.9% above the target) and set CAL_FAIL,
  so the output stayed gated although band 31 reaches 3.0 GHz at about 0.31 V (trim table run of the oscillator
  bench, schematic). Cause: the final check flagged every search that ended on band 31, and band 0 missing W, as
  a target outside the bank, while a count at VMID can't tell whether VCTRL reaches past the end band. Fix: an end
  band goes on to the acquisition, and its 512-cycle time-out sets CAL_FAIL for a target beyond the bank; only
  counts out of order fail in the search. The search self-check gained a PERR that fires when FB moves against
  REF, as a loop that can't pull in shows it, and the logic bench's targets outside the bank lie 3% beyond every
  band's window.
- With the trim table from the oscillator tables at tt 25, ss 125 and ff -40 C only, the model bench read bw_max
  13.58 MHz at ff 125 C (limit 12) and bw_min 5.67 MHz at ss -40 C (l=160n-tail oscillator, model bench, one run
  a point). Cause: at the three points that the tables left out, some bands lock on slopes outside the tables'
  range, so their centred trim was off. Fix: the table from all six points and tt 25 C (bw_max at most 11.72 MHz;
  bw_min still 3.77 to 5.55 MHz at three points, open; attempt records for bandwidth_low).
- The loop bench at ff -40 C counted two wrong-sign cycles (+1.00 and +1.04 ps with negative charge) while the
  loop crept to its static phase offset of about +1.4 ps (CI rehearsal of commit 1c62fdf). Cause: the PFD's
  complementary outputs (pass gate against inverter) steered each pump side break before make, so its source
  node floated for a few ps at every edge (ns 0.15 to 0.22 V low), and the two sides' conduction windows ran
  through different gate types: the DN side conducted 0.3 to 1.7 ps longer than the UP side at nine (corner,
  trim) cases of a diagnosis deck, most at ff -40 C and low trims. Fix: cross-coupled NOR and NAND pairs that
  make before they break, fed by inverter chains so that each side opens and closes through the same kinds of
  stage: -0.60 to -0.17 ps at the same cases (attempt record for lock_sign).
- The first CI run with the make-before-break detector stopped the model bench at ss -40 C: the start deck's
  operating point (bias, PFD, pump and filter with HOLD on) failed, "timestep too small" at the bias block's
  enable node. Cause: not traced; the same deck converged with the first output stage and at the other five
  points. Fix: nodesets on the four PFD outputs at the levels HOLD sets, after which it converges there (one run).
- With the make-before-break detector the CI loop bench at ff -40 C still counted one wrong-sign cycle (+1.05 and
  +1.12 ps at the last cycles, creeping up), although the diagnosis deck put the pulse window's offset at -0.51
  to -0.60 ps there. Cause: that deck integrated 1.7 ns around each edge and left out the charge between pulses
  (about -0.008 fC a cycle), which the pump bench's four-ns cycles include (-1.0 to -1.3 ps). Open (attempt
  record for lock_sign); a loop bench run outside CI that started one ring period away ended still settling and
  hid it.
- Under the planted filter_return fault the model bench stopped at ss -40 C (CI run of commit 2f2ecb4): the sweep
  of VCTRL's device capacitance found no operating point at 0.35 V (and, depending on the points run before it,
  at 0.30 V) with the plain options, a gmin of 1e-11 S or 1 TOhm from every node. Cause: with the filter returned
  to VSS the deck's transient operating point, which rescues the balanced ring in the unfaulted deck, stops too;
  in a fresh one-point deck gmin and source stepping both fail there, as did itl1 at 1000 and 5000, gear, pivtol,
  reltol, vntol and full nodesets taken from a DC sweep that converges by continuation. 100 GOhm, 10 GOhm and
  1 GOhm from every node converge. Fix: the retry ladder tries 100 GOhm (1e-11 S, about 2e-7 of the 10 MHz
  admittance measured) before the gmin; at the points that converge without it the nine-point sweep's
  admittance moved by less than 1e-6. The faulted model bench then ran whole at ss -40 C (signoff sim, schematic,
  13.8 min): sij_pp_ps 80.0 against 15, so supply_jitter fails as the fault asks.
- The oscillator bench read 40.9 MHz/V of pushing at ss -40 C in band 2 (curvature 1502 MHz/V^2) and 4.5 MHz/V
  at ff -40 C in band 16, and the model bench 0.40 ps of supply jitter at tt -40 C from +6.6 MHz/V in band 21 (CI
  run of commit 2f2ecb4). Cause: one settled point of each fit failed its operating point and was run again
  with the ring held at its balanced level, a start that reads 0.012 to 0.03% low (band 21 at 0.695 V: 2.99942
  against 2.99976 GHz); on a 5 mV step that is a slope error of tens of MHz/V. Fix: every run of the oscillator,
  model and loop benches hints its operating point with the nodes of one solved operating point (band 0 at
  VMID), so that Newton converges without gmin stepping and no point needs the held start; where both converge a
  point reads within 1.3e-6 of its value without the hints. Then (signoff sim, schematic) ss -40 C band 2 reads
  +11.2 MHz/V (curvature 2.6) and the model at tt -40 C 0.09 ps (attempt records for the benches' run times).
- Staircase transients of the oscillator bench's grids stopped on "Timestep too small" with a step of 5e-24 s
  (tt 125 C band 10 at 34.612 ns with commit 5bd7072, band 5 at 28.0285 ns with commit 41f1301, ss -40 C band 2
  at 33.3936 ns; signoff sim, schematic). Cause: each stop lies on a breakpoint, a corner of the VCTRL staircase
  (t11, t10 + 50 ps) or the run's end, where a time point falls a rounding sliver short of it: the staircase's
  times, not the circuit. The rerun at half the step (1.8 ps) read band 10 640 to 800 ppm above its rows at the
  bench's 4 ps step, which moved its pushing by 1.1 MHz/V and the alternation by 0.35 points. Fix so far: a band
  whose windows were sized runs again with the guess's windows at the same step (41f1301), which another set of
  times clears; a stop after the last read loses nothing. Breakpoints kept off such slivers are not done.
- The model bench's oscillator staircases stopped on "Timestep too small" (timestep 5e-24, trouble with node
  vbK#branch, a bank bit's source) in tt -40 C band 11 at 18.6432 ns and in ff -40 C bands 15 and 31 of the
  search bands' grid at 20.4038 and 20.2677 ns (signoff sim, schematic, commits 5bd7072 and 7f82d16); each was
  run again whole at 1.75 ps (48 to 113 s a point), whose rows read 0.06 to 0.17% above the 4 ps rows of the
  other bands. Cause: not traced past where it stops, the end of a 50 ps VCTRL ramp high in the window at
  -40 C, a breakpoint as in the note above; it is deterministic (the band alone stops at the same time), and
  holding the first row 0.1 ns longer moved the stop by 0.1 ns at ff -40 C. Fix: the stopped band first runs again at its own step with 60 ps ramps
  (commit e779e87), which ran through in all three bands (ff -40 C: 42 s; attempt record model_run_time,
  attempt 3); the half step stays the last resort.
- The loop bench's pre-run at ff -40 C stopped on a too-small step at the 3 ps step (1.0 to 2.7 ns; the node
  named was ref, vctrl or another), so ff runs at 2 ps, over its CI budget. Cause: the c2c converter's
  complementary output OUTB carries only its 0.15 fF wire load (clkoutb and ckb are used nowhere); at ff -40 C
  its falling edge after a Miller overshoot to about 0.77 V is too fast for a 3 ps step, and the step then
  collapses without a converged point. The cell alone with ideal inputs stops the same way at 2.5 to 3 ps and
  runs with 1 fF on OUTB (attempt record for the loop's run time, attempt 4). Fix: the top level loads both
  complementary outputs with 1 fF, as a real route would (`spice/pll.sp`); the bench's fallback to 2 ps stays
  for a pre-run that still stops.
- The oscillator bench read 9.03% of segment-slope alternation at tt -40 C against the row's 8% in the CI run of
  commit 3bbbdb5 (band 7's grid, a dip of the slope at 0.2875 V). Cause: the grid's read windows sized from the
  table's rows (run-time attempt 2) read each differentiated row over fewer periods, and the alternation rose at
  every point run (by 0.07 to 0.35 points before, 7.2 points here). Fix: the grid keeps the guess's windows; the
  same bench at tt -40 C then read 1.54% (signoff sim, schematic).
- Random jitter from 100 kHz to 125 MHz reads 6.86 (ss -40 C) to 10.18 ps (tt 125 C) against the specification's 5
  ps at the six corner points and tt 25 C (model bench, model from the ISF and .noise of the schematic, sources of
  commit 45befaa); the ring's share is 6.8 to 10.1 ps against the plan's 2.2 ps, L(1 MHz) of the free ring -75.4 to
  -71.7 dBc/Hz against -87. Cause: VBN_VCO, the tails' common gate, carries the bias block's noise (38 nV/sqrt(Hz)
  white, 41 at 1 MHz, tt) and the ring moves 7.8 GHz/V with it (tt, band 11, two settled points): -73.7 dBc/Hz at 1
  MHz, where the stage's own devices give -83.8 (still 3 dB over the ring's budget). The pump (0.51 to 0.57 ps) and
  R1 (up to 0.58 ps) lie over their budgets of 0.3 and 0.5 ps. Fix: not done. VBN_VCO needs a filter or a quieter
  replica; a capacitor on it slowed the replica's supply correction (review Z1), so a filter between the replica and
  the tails' gates has to be weighed against the ring's answer to supply ripple at 20 MHz.
- Design review Z1: at ss 125 C the ring tails moved 0.50% for 10 mV of VDD at 20 MHz (0.088% settled), and the
  running ring answered the ripple with 211 MHz/V (12 in phase, 211 in quadrature) against the plan's 70
  (`benches/tail_ripple.sp` and `benches/tail_ripple_tran.sp` on the bias block of commit 92328c6, schematic).
  Cause: three VDD answers that only the bias block's two loops took out, both fading from a few MHz: the tails'
  own drain (0.58% for 10 mV), the replica loop's PMOS `Nk` (0.67%), and the reference that the replica loop
  copies, whose PMOS copies of PG follow their drain voltage until the core loop corrects them (0.32% at
  20 MHz). Fix: the VBN_VCO diode's drain cascoded to follow VDD as the tails' drains do; Ccomp 0.15 -> 0.02 pF;
  the replica amplifier at low density and Ck 0.2 -> 0.1 pF with a 10 kOhm zero (phase margins 54 to 78 and 69
  to 93 deg at seven points). The tails then move 0.016 to 0.063% at 20 MHz at six points and 0.084% at ss 125 C
  (missed by 0.004; attempt record supply_jitter). The running ring's remaining answer is mostly its own: with an
  ideal tail source it answers 175 MHz/V at 20 MHz at ss 125 C, and 150 MHz/V with this block (bias notes);
  that path is not yet traced.
- Random jitter from 100 kHz to 125 MHz reads 8.58 ps at tt 25 C and 9.25 ps at ss 125 C against the
  specification's 5 ps (model bench, model from the ISF and .noise of the schematic, sources of commit 45befaa);
  the ring's share is 8.5 to 9.2 ps against the plan's 2.2 ps, L(1 MHz) of the free ring -73.3 and -72.2 dBc/Hz
  against -87. Cause: VBN_VCO, the tails' common gate, carries the bias block's noise (38 nV/sqrt(Hz) white, 41 at
  1 MHz, tt) and the ring moves 7.8 GHz/V with it (tt, band 11, two settled points): -73.7 dBc/Hz at 1 MHz, where
  the stage's own devices give -83.8 (still 3 dB over the ring's budget). The pump (0.54 ps) and R1 (0.52 ps at
  tt) lie over their budgets of 0.3 and 0.5 ps. Fix: not done. VBN_VCO needs a filter or a quieter replica; a
  capacitor on it slowed the replica's supply correction (review Z1), so a filter between the replica and the
  tails' gates has to be weighed against the ring's answer to supply ripple at 20 MHz.
- With the replica's reference drop filtered to 40 kHz in the bias block (commit f3b82d8) the oscillator bench read
  pushing -105.7 MHz/V at ss 125 C against the row's 100 (schematic; -4.5 MHz/V with the block of commit
  383cbfc). Cause: the drop's own answer to VDD (0.07 to 0.15% for 10 mV), which had offset part of the replica's
  error, left the loop above the filter's corner, and the replica's pair, sized then for the least 20 MHz answer,
  turned the tails' settled answer at ss 125 C from +0.076 to -0.049% for 10 mV. Fix: the pair and its tap set
  between the settled and the 20 MHz answers (commit f2c6f10): settled -0.016% at ss 125 C, pushing -78.3 MHz/V,
  every 20 MHz answer under the earlier block's (attempt record for random_jitter).
- The bias block with its replica reference filtered to 20 kHz (16 MOhm and 0.5 pF, bypassed for 60 ns after EN
  rises) met random jitter at tt 25 and ss 125 C but stopped benches at -40 C in the clean-clone CI run of commit
  e5c1ed8: the pump bench's power-up deck at tt, ss and ff -40 C on a too-small time step, the model bench's start
  operating point at ss -40 C, its supply deck at tt -40 C, and VCTRL's capacitance sweep at ff -40 C (at 0.35 V
  only). Cause: not separated; the block adds a 16 MOhm node and a timer-driven transmission gate to every deck that
  starts the bias from zero or solves its operating point. Fix: the block of commit 92328c6 restored; the
  capacitance sweep now retries each control voltage alone through its options ladder.
- The clean-clone CI run of commit 2b2ce53 stopped in its unit tests: five model tests (the known answers of
  `start`, `needs` and `ripple` at ratio 14, the ripple trace's sij_pp_ps, and the case that each figure is the worst
  item) failed after the trim table was generated again. Cause: the sequencer's pump trims are compiled from the
  product's trim table, so the tests' answers on the tt 25 C oscillator-table file follow the table (ratio 14's
  bands now at trim 11, sij_pp_ps 6.69 ps where 6.77 was written, and that file's least bandwidth its first pair);
  ctest was not run after the table's commit. Fix: the answers of the table from the cells of commit 05e269e, each
  test saying that its trims come from that table; the worst-item case now needs the least bandwidth clear of the
  last item in the oscillator-table file and clear of the first in the bench file, so a first- or last-taken
  figure still fails one of them.
- The model bench's staircase of band 10 at ss -40 C stopped on a too-small step (timestep 5e-24 at 5.434 ns,
  trouble with node vb4#branch, in a hold 0.52 ns after a ramp's end; commit 05b7704), and ran again with 60 ps
  ramps (`deck_retries` 1), the only retry of that run. Cause: the unknown that collapsed is the branch current
  of an ideal source tied straight to the bank switches' gates, not a breakpoint. Fix: each bit drives the gates
  through 2 kOhm, as a flop's output stage does: the stopped deck, alone, ran through with it (band 10's six rows
  within 7.5e-5 of the 60 ps-ramp rerun's).
- The model bench at tt -40 C (commit dccc2b0, wire loads 0.15 fF) stopped: the noise deck's own operating point,
  solved free, failed (dynamic gmin, true gmin and source stepping, then the transient op on a too-small step at
  node xbias.enb, the bias block's enable inverter); with the wire loads doubled the same point converged. Cause:
  the bias block's operating point from no hint at -40 C, as in its start before FAST (design review, P1); the
  noise deck was the only one left that solved it free. Fix: that operating point is hinted by the bias block's
  levels in the oscillator's solved operating point (the same block at the same supply): the stopped deck, alone,
  converged at once with them.
- With its operating point hinted, the model bench's noise deck at tt -40 C (0.15 fF) still failed once and ran
  again with 1 TOhm from every node (the RETRY line of the bench's log), which the wire-load run at tt -40 C had
  also needed before. Cause: a level's operating point in the .noise runs, not traced further (the failed log was
  overwritten by the retry). Fix: the noise deck carries 1 TOhm from every node from its first try, as the ISF
  and oscillator decks do; the safety net is 100 GOhm.
- The filter at 1/1.7 of its impedance (5.88 kOhm, 22.1 pF, 1.105 pF; R1's share 0.486 ps at worst in the model)
  with preset gates of `nmos_lvt` 26 and `pmos_sram l=20n` 76 fins on each node settled VCTRL in 50.9 ns at ss -40 C
  against the plan's 40 (19.0 ns at ss 125 C, 0.878 nA; preset bench, schematic). Cause: VMID's follower cannot
  sink C1's charge: VMID is dragged to 0.615 V and falls at about 176 uA; with VMID held ideal the same gates settle
  in 32.7 ns. Fix: not done here (the follower is the bias block's); attempt record for noise_shares, R1 attempt 2.
- The same filter with `pmos_sram l=40n` PMOS halves of 140 fins on each node read preset_settle_ns 40.26 at ss -40 C
  against 40 (0.903 nA). Cause: VCTRL's error peaked at 5.02 mV as VMID came down, and C2 with the varactors
  discharges through the VCTRL gate alone, so equal gates on both nodes were not the least error. Fix: 170 fins on
  VCTRL and 115 on the C1 node: peak 4.59 mV, under 1 ns at every point, 0.918 nA (R1 attempt 3, adopted).
- With the filter of the noise shares' R1 attempt 3 (Icp x 1.7 in the trim table) the least bandwidth moved from
  5.97 MHz at tt -40 C (one-off model bench run, commit 60ae7f9) to 5.81 MHz at ss -40 C in the CI run of commit
  0e7e810 (tt -40 C now 6.08): ratio 16 band 4 locks there at 0.457 V, near the window's top where Kvco falls to
  1.64 GHz/V, at trim 17 (35.1 uA at ss -40 C). Cause: the trim table holds Icp Kvco / N at one Kvco per (ratio,
  band), the geometric centre over the seven tables, and that pair's lock slope spans more than 2 to 1 over the
  corners (design review P4); why the worst pair moved from tt -40 C to ss -40 C with the new table was not traced
  further. Fix: not done; the row stays pending.
- The clean-clone CI runs of commit a4e9621 on a slower machine (107 and 138 minutes) and that commit's CI failed:
  the model bench passed its 40-minute time-out at one, five and four of its points. Cause: each model point needed
  2830 to 3820 s of CPU and ran beside five or six others, each with three to six ngspice runs of its own (load 20
  to 27 on 8 cores); a third of each supply deck's transistors were the detector, idle there as FB's load. Fix: the
  supply decks load FB with the detector's FB input stages, every deck of several bands or points runs in parts,
  and signoff runs four bench points at once (commits 222e5dd and a183ad2): 629 to 1194 s a point in the CI run of
  commit 88eaf33 (attempt records for the model bench's and CI's time).
