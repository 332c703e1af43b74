# Attempts: lock_corners (phase error over the last 20 cycles, loop bench)

Before: CI run at ss 125 C (schematic), `lock_pe_ps` 69.9, `agree_pct` 63.4, settle 35 cycles against the
model's 12, preset correction +4.48 mV; tt 25 C 15.3, ff -40 C 16.1.

## Attempt 1: the ring started at its operating point
- change: `benches/loop_start.sp` adds the ring (band set) to the operating point with HOLD on; `benches/loop.py`
  starts every ring node there, the off bank nodes at their settled level and a differential kick on outp and
  outn that moves the bank nodes under them by the same step; `benches/loop_tran.sp` loses its own ring kick.
- analysis: the loop deck set only outp and outn, so at the first step the off bank switches' floating nodes
  rose from 55 mV to about 0.5 V and took about 90 ns to return at ss 125 C, the ring 0.2% (4 mV of VCTRL) slow
  meanwhile. The pre-run (12 to 36 ns) read that slow ring, and the closed loop then had to take C1 4 mV down.
- run: 100 ns of the loop deck with HOLD on, ss 125 C, band 5, trim 8, preset 0.35711 V, schematic, 362 s.
- result: the ring's frequency referred to VCTRL flat at 3.5004 GHz from 16 ns (before: 3.4935 GHz up to 56 ns,
  3.5003 GHz after 100 ns). VCTRL still fell 36 mV at the first step and pulled the C1 node 2.2 mV down.
- kept: yes, with attempt 2.

## Attempt 2: the filter clamped at the preset for 4 ns
- change: `benches/loop_tran.sp`: a switch holds VCTRL and the C1 node at the preset for the first 4 ns.
- analysis: with `uic` the kit's devices start from charges that don't match their nodes' initial voltages; the
  first step moved outp, the tails and PRESETB tens to hundreds of mV, and VCTRL 36 mV.
- run: 40 ns of the loop deck with HOLD on, ss 125 C, as attempt 1, schematic, 153 s; then the loop bench
  (`python3 benches/loop.py loop --corner ss`, run E), ss 125 C, schematic, 1708 s, 784 s of transistor loop.
- result: VCTRL and the C1 node within 0.05 mV of the preset; ring 3.50031 GHz at 0.35711 V (the table's
  3.5 GHz within 0.009%). Run E: preset correction -0.146 mV (was +4.48), the ring's frequency referred to VCTRL
  within 0.0006% over the whole loop run, `agree_pct` 1.35 (was 63.4), but `lock_pe_ps` 29.7: with the
  correction under 0.2 mV no second pre-run ran, the loop run started at another preset than its pre-run, its
  dividers started one ring cycle (284 ps) apart, and the first phase error was -193.7 ps instead of about
  +90 ps; the 35 cycles sized for a 100 ps step end on that larger step's overshoot (+29.7 ps, the model's too).
- kept: yes, with attempt 3.

## Attempt 3: a second pre-run at every corrected preset, a full-swing ring kick
- change: `benches/loop.py`: the second pre-run runs after every correction, so the loop run starts at its
  pre-run's preset and start state; ring kick +-0.14 V (was +-0.1); a first phase error more than 0.3 ring
  periods from 100 ps stops the bench.
- analysis: run E's loop run started its dividers one ring cycle away from its pre-run's; a run identical up
  to REF's first edge was expected to repeat the pre-run's FB edges.
- run: loop bench, ss 125 C (run F), schematic, about 25 minutes to the stop, 610 s of transistor loop.
- result: preset correction -0.145 mV, second pre-run 3.500014 GHz (-0.008 mV left); the loop run's first phase
  error +375.2 ps (one ring period, 285 ps, the other way), so the bench stopped with no figure. The phase error
  then ran to -56.2 ps (cycle 31) and stood at -54.5 ps after 35 cycles. The dividers' first count still depends
  on something that differs between the pre-run and the loop run before HOLD is released (REF's edges and their
  breakpoints are the one difference left); not traced.
- kept: the start-state changes, yes (they remove the 0.2% ring drift); the bench still misplaces REF at ss.
  Open.

## Attempt 4: the run sized from the worst of the ÷2's three starts; the model one cycle longer; the new loop
- change: `benches/loop.py`: the transistor run lasts for the model's settling from the worst of the three
  starts that the ÷2's resolution allows (100 ps and 100 ps +- one ring period), and a first phase error near
  either of the other two is noted and measured instead of stopping the bench; the model's step runs one cycle
  more than the transistors' edges (it writes no row for its last REF edge, so at tt the comparison stopped on
  "127 edges, 128 needed"). The oscillator (l=160n tails) and the seven-table trim table of this version.
- analysis: run F's first phase error was a whole ring period off the pre-run's; the start state is otherwise
  settled (attempts 1 to 3), so the loop must be run and measured from whichever start the ÷2 takes.
- run: loop bench (`python3 benches/loop.py loop --corner C`), schematic, cells of commit fd6c5bb, one run a
  corner, three at a time beside model benches: tt 25 C (before the model fix, on the three-table trim: first
  phase error 375.2 ps, the other way, 128 cycles, stopped in the comparison), then ss 125 C, ff -40 C and tt 25 C
  on the seven-table trim.
- result: ss 125 C: lock_pe_ps 3.84 (was 69.9), agree_pct 6.71 (was 63.4), settle 9 cycles, first phase error
  89.8 ps, 85 cycles, loop run 1208 s, bench 2107 s. ff -40 C: lock_pe_ps 1.68, agree_pct 4.53, settle 9 cycles,
  first error 89.6 ps, 77 cycles, loop run 1252 s, bench 2551 s; there sign_err reads 2 (see the loop notes).
  tt 25 C: lock_pe_ps 2.09 (was 15.3), agree_pct 2.77, settle 9 cycles, first error 89.7 ps, 84 cycles, loop run
  1306 s, bench 2418 s.
- kept: yes. lock_corners and model_agreement are met at the three corners in these runs.
