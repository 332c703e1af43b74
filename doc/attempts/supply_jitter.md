# supply_jitter (and vco_pushing, which sets it)

The specification's supply-induced jitter, 10 mV peak at 20 MHz on VDD, peak to peak, at most 15 ps, taken by the
loop model with the oscillator's pushing (VDD and VCTRL moved together, the filter returning to VDD); the
project's own row `vco_pushing` holds that pushing at 100 MHz/V at most. Above the loop's bandwidth the ring's
phase follows its pushing: at 3.5 GHz and 20 MHz, 10 mV at K MHz/V gives about K x 0.045 ps peak to peak before
the loop's peaking, so 15 ps asks for K below about 250 MHz/V with a well-damped loop.

## Attempt 1: a reference that is a diode's VGS over R, tails held by a replica
- change: the bias block's reference was VDD/2 across a resistor; it became a diode's VGS over R, and the ring's
  tails are held by a 1/50 replica whose drain follows VDD (commit acd6ac1, bias notes).
- analysis: the ring's frequency follows its tail current (df/f about 0.54 of dI/I), and a VDD-derived reference
  moved the tails with VDD.
- run: `benches/vco.py` at the six points, schematic (oscillator notes, figures table of that commit).
- result: pushing 995 to 1785 MHz/V before; after, +238 MHz/V at ss -40 C and -45 to +74 MHz/V at the other
  five points. supply_jitter (CI run of the issue-6 loop, model): 16.85 ps at ss -40 C, 2.25 to 11.09 ps at the
  other five.
- kept: yes.

## Attempt 2: bank switches three times wider
- change: every bank switch's fins tripled (`vco_cell_bank`, commit 5277a53).
- analysis: an on switch's gate sits on the band bit at VDD, so its resistance, and the capacitance it presents,
  follow VDD.
- run: oscillator pushing runs at tt 125 C, band 9, schematic, one run each (failure notes, oscillator).
- result: -133 MHz/V before; -67 and -42 MHz/V at two and four times the fins, -38 MHz/V with every bit off.
- kept: yes (three times). It did not move ss -40 C, where the sign is the other way.

## Attempt 3: tails held against VDD within the budget of the design review
- change: a parallel branch reworked the bias block so that the tail moves at most 0.12% for 10 mV of VDD with
  its drain 0.4 V below VDD (the review's budget); it was run and not merged, and its files are not in the
  project's history.
- analysis: the bias bench read the tail -0.325% for 10 mV at ss -40 C, which at 0.54 of dI/I is about
  -600 MHz/V; a flat tail was expected to take pushing toward zero.
- run: bias bench and `benches/vco.py` at ss -40 C, tt -40 C and ss 125 C on that branch, schematic, old fine
  tune.
- result: tail -0.064% for 10 mV at ss -40 C (met), +0.129% and +0.124% at tt and ff 125 C (missed); pushing
  +326 MHz/V at ss -40 C (was +238), 121.5 MHz/V at tt -40 C, 107.5 at ss 125 C: worse. The bias bench holds
  the tail's drain at a fixed drop, while the ring's tail node moves with its own operating point.
- kept: no.

## Attempt 4: the ring's tail and its replica at l=160n
- change: `Ntail` in `vco_cell` `nmos_lvt` l=160n nfin=200 (was l=40n nfin=50), the bias block's replica tail
  l=160n nfin=4 and the VBN_VCO diode l=160n nfin=8, the ratios kept.
- analysis: diagnosis runs of the oscillator deck at ss -40 C (band 6, VMID, VDD +-10 mV with VDD - VCTRL held;
  a script outside the project, one run each) split the +244.5 MHz/V of the coupled fine tune: +574 MHz/V with
  the bias block on a fixed supply, -21 MHz/V with the tail an ideal source, +264.5 with the band bits on a fixed
  supply, +241.5 with the divider and converter on one. The tail's current following its drain sets the pushing,
  and the replica takes out only part of it. In the same deck l=80n read +129 and l=160n +6 MHz/V at ss -40 C,
  and l=160n read +1 (ff -40 C), -14 (ff 125 C), -4.5 (ss 125 C), -1.5 (tt -40 C), -59 MHz/V (tt 125 C). A DC
  run reads the same gds/Id at both lengths (0.34 to 0.40 /V), so the gain is in the replica's tracking, not
  traced further.
- run: `benches/vco.py` at the six points and tt 25 C, schematic; then the model bench at the six points.
- result: oscillator bench (cells of commit fd6c5bb, one run a point): pushing -1.0 (tt -40 C), -59.0 (tt 125 C),
  +6.0 (ss -40 C), -4.5 (ss 125 C), +1.0 (ff -40 C), -14.0 MHz/V (ff 125 C); the band rows, the drift margin
  (at least 26.3 mV), reach (at least 1.54 steps) and Kvco spread (at most 15.9%) hold. Model bench on the
  three-table trim: sij_pp_ps 0.12 (tt -40 C), 3.47 (tt 125 C), 1.24 (ss -40 C), 4.73 (ss 125 C), 0.025
  (ff -40 C), 1.23 (ff 125 C); on the seven-table trim 0.12, 3.50, 0.025 and 1.24 at tt -40, tt 125, ff -40 and
  ff 125 C.
- kept: yes. supply_jitter and vco_pushing are met at every point in these runs.

## Attempt 5: the figure on the supply's whole path at 20 MHz (design review Z1, Z3)
- change: the model moves the ring's frequency by its answer at 20 MHz in phase and quadrature, FB's edges by
  the dividers' delay answer and CLKOUT's by the output converter's, each from one open-loop run of the supply
  deck in the model's lock bands; the figure is CLKOUT's time error, the difference of two runs from one lock,
  over ten 100 ns windows after 1 us (model and loop notes). Not a design change: the figure as the
  specification means it.
- analysis: the settled pushing left out the ring's quadrature answer (the tails' replica loop corrects slowly)
  and the delays between the ring and the pins.
- run: model bench at ss 125 C and tt 25 C, schematic (loop notes, runs with the supply answers at 20 MHz).
- result: sij_pp_ps 14.83 ps at ss 125 C (0.82 before) and 6.68 ps at tt 25 C (1.53 before); ratio 14 at 14.54 and
  6.57 ps against 14.5 and 6.67 ps at CLKOUT in the locked transistor loops (`make ripple`). The row's 15 ps is met
  by 1% at ss 125 C, the stretch 8 ps there is not; |Kp(20 MHz)| 191 to 230 MHz/V at ss 125 C, 67 to 97 MHz/V at
  tt 25 C, against the plan's 70. The four other points were not run.
- kept: yes.
- next: the bias block's replica carried to 20 MHz or the tail's own drain sensitivity cut (review Z1, Z4; the
  bias is another branch's work), then this bench at six points.
