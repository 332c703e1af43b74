# ci_time (a clean-clone CI run inside 40 minutes on 8 cores)

The architecture's budget (section 5) gives CI about 40 minutes on 8 cores and 4.2 CPU-hours: the spec phase near
29 minutes, set by the loop bench, and the planted faults near 12, four at a time. The CI run of commit 2f2ecb4
took 93 minutes and 7.0 CPU-hours (spec check 2905 s, planted faults 2676 s).

## Where the time goes
signoff runs the spec phase's points eight at a time, the oscillator and model points first and the loop bench's
three corners as workers free up, then the planted faults. The filter fault reruns the model bench at its six
points four at a time: two waves, each as long as the slowest model point beside three others. So the wall time
is about the oscillator or model point that frees the third loop worker, plus the slowest loop corner, plus two
model points.

## The attempts
This row's attempts are the benches' own, each recorded with its runs: the oscillator bench's three (attempt
record for its run time), the model bench's three (attempt record for its run time) and the loop bench's four
(attempt record for the loop's run time). Measured in CI:

| CI run | vco s a point | model s a point | loop s a corner | spec check | faults | wall | CPU (benches) |
|---|---|---|---|---|---|---|---|
| 2f2ecb4 (before) | 665-868 | 781-1373 | 1397-1833 | 2905 s | 2676 s | 93 min | 7.0 h |
| 3bbbdb5 (vco 1-3, model 1-3, loop 4; stopped in its faults, see below) | 436-525 | 451-692 | 1151-1279 | - | - | - | - |
| 6c05f3d (the grid's windows taken back) | 415-507 | 443-666 | 1144-1245 | 1720 s | 1218 s | 49.5 min | 3.8 h |
| 01f2a6e (supply answers, noise, zero-charge point; model stopped at -40 C) | 436-517 | 866-1069 at 125 C | 1296-1412 | 1986 s | 1686 s | 62 min | - |
| 10bc4d6 (the same, model bench at all six points) | 480-611 | 1081-1619 | 1597-1802 | 2711 s | 2083 s | 80.6 min | 7.6 h (user time of .ci/run) |
| 185dda8 (ten mismatch seeds, bank bench and its fault, the filter fault at the typical point; machine shared for the first quarter hour) | 742-906 | 1307-1974 | 1753-2071 | 3254 s | 1283 s | 76.8 min | 7.0 h (user time of .ci/run) |
| 8d40f89 (the same benches, the machine unshared) | 497-591 | 1261-1891 | 1686-1995 | 2948 s | 1196 s | 70.1 min | 6.6 h (user time of .ci/run) |

The run of commit 3bbbdb5 read 9.03% of alternation at tt -40 C (failure notes) and was stopped once the spec
phase's loop benches had finished.

## Where it stands
The benches' CPU, 13,624 s in the run of commit 6c05f3d (spec 10,163 s, faults 3,461 s), is inside the plan's
4.2 hours; the pump and loop benches are inside their budgets, the oscillator bench 4 to 27% over and the model
bench over at five of six points (443 to 666 s against 500). The spec phase took 29 minutes, as the plan has it;
the faults took 20 minutes against its 12, because each wave runs as long as its slowest model point (676 s at
ss -40 C under the fault). Left: the model bench's time at the points of the fault (its oscillator transients, the
pump at two trims), which the fault pays twice. Not met; ci_time stays on the pending list with this run.

## The run of commit 10bc4d6
The supply answers at 20 MHz, the ISF and noise runs and the zero-charge point made the model bench 1081 to 1619 s
a point (supply stage 324 to 466 s wall, 715 to 869 s CPU, three ngspice runs at once), and it runs twelve times
in CI. With its three supply decks beside the other seven benches the loop corners took 1597 to 1802 s against
1144 to 1245 s before, and the spec phase 2711 s. The filter fault's six model runs took 833 to 1348 s each, four
at a time, and the faults phase 2083 s.

signoff gives each planted fault an equal share of the cores (eight cores over two faults: four model runs at
once): each fault's own signoff run in this CI run was started with `-j 4`. With the bank and the
flow faults still to come, four faults would leave the filter fault two cores, so its six model runs would go in
three waves; at this run's model times the faults phase alone would take about 55 minutes. The model bench's time
is therefore what CI's time hangs on. Not met; ci_time stays on the pending list with this run.

## The run of commit 185dda8
The bank fault made three planted faults, so signoff's share of the cores for each fault's run fell to two
(`-j 2`): the filter fault's six model runs would have gone in three waves of 1300 to 1600 s, about 70 minutes,
past CI's 120-minute stop with the spec phase. The filter fault is now caught on an own row, supply_jitter at the
typical point (tt 25 C, model), which the spec phase runs as a seventh model point; under the fault that point
read 94.8 ps (1150 s), and the faults phase took 1283 s against 2083 before. The specification's supply_jitter
row still runs at every corner at both temperature ends. The spec phase grew to 3254 s: the seventh model point,
the ten mismatch seeds in each model run (110 to 181 s, two at once), the bank bench (122 to 184 s a point), and
a machine that two model benches with doubled wire loads and a pump study shared for the first quarter hour (the
oscillator bench took 742 to 906 s a point against 480 to 611 before, with nothing changed in it). Not met;
ci_time stays on the pending list with this run.

The run of commit 8d40f89 (the same benches, a model trace option and documentation added, the machine unshared)
took 70.1 minutes: spec phase 2948 s, faults 1196 s (the filter fault's one model run 1081 s). Not met.

## The run of commit 0e7e810
The filtered bias block with FAST, the bank switch nodes tied to their outputs, every model-bench deck from a
solved operating point (design review P8) and the filter at 1/1.7 of its impedance. The clean-clone run took 68.8
minutes on 8 cores, 6.7 CPU-hours: spec phase 3195 s, faults 871 s (the filter fault's one model run 728 s). Per
point: the oscillator bench 748 to 882 s, the model bench 821 to 1415 s (1691 to 1934 s of CPU; no deck retried),
the loop bench 2244 to 2312 s, the bank bench 102 to 198 s, the pump bench 60 to 74 s, the bias bench 3 to 4 s. Beside the
last 9 minutes of the spec phase the machine ran one model bench with doubled wire loads and `make ripple`, and
beside the faults three more model benches with doubled wire loads. Not met; ci_time stays on the pending list with this run.

## Attempt: the decks in parts, the supply decks' detector cut to FB's input stages, half the cores for signoff
The clean-clone CI runs of commit a4e9621 on this session's machine took 138 and 107 minutes and failed: the model
bench passed its 40-minute time-out at five of seven points in the first and at ff -40 C in the second (the
oscillator bench 1466 to 2158 s a point, the loop bench 3402 to 3586 s, 4457 s at ff in the first run, two
corners past their 75 minutes). The CI of that commit failed the same way at four of the six model points. Each
model point needed 2830 to 3820 s of CPU and ran beside five or six others, each of those with three to six
ngspice runs at once: load averages of 20 to 27 on 8 cores.
- Commit 222e5dd (model and oscillator attempt records, attempts 10 and 4): the supply decks' detector cut to
  its FB input stages; every deck of several bands or points in parts side by side, the oscillator bench's too.
  Its clean-clone CI run, stopped after 34 minutes: the oscillator bench 630 to 821 s a point (against 1466 to
  1883 s), so the six model points at -40 and 125 C all ran at once beside two loop corners (load 22 to 27);
  tt 125 C took 1732 s (2395 s of CPU), and the others were on course for 2200 to 2400 s.
- A bench point's wall time is about the CPU of all points in flight over the cores, so it falls only with fewer
  points at once. A processor-sharing estimate of the spec phase (tools run here by hand, not committed; points
  in signoff's order, model points 2000 s of CPU at 3.5 runs, loop corners 1900 s at one, oscillator points 900 s
  at three, and 15% more CPU a run for each load of 8 above the first) gave, at 4, 5, 6 and 8 points at once:
  the slowest model point 1113, 1445, 1866 and 2237 s; the slowest loop corner 1940, 2091, 2011 and 3433 s; the
  phase 4342, 4173, 4679 and 4941 s. With 20% more CPU everywhere: model 1336, 1734, 2239, 2684 s.
- Change: `make signoff` runs `signoff run -j N` with N half the cores (`SIGNOFF_JOBS`, 4 on 8 cores).
- result: the clean-clone CI run of commit a183ad2 (empty HOME, this session's machine otherwise idle) took 83.4
  minutes, exit 0, SIGNOFF OPEN (spec check 4136 s, 40 of 43 items, the three failing ones the pending flow rows;
  planted faults 781 s, 3 of 3; ctest 343 of 343). A point: the oscillator bench 303 to 451 s, the model bench 622
  to 1064 s (1982 to 2264 s of CPU, no deck retried), the loop bench 1841 to 1918 s, the bank bench 49 to 69 s,
  the pump bench 85 to 106 s, the bias bench 6 to 7 s; the filter fault's model run 592 s. The spec phase began
  at 22:01, the loop bench's tt and ss corners at 22:30 and its ff corner at 22:39, once the model points before
  them in signoff's order had ended, and the ff corner ended the phase at 23:10. Taken; still over the plan's 55
  minutes (pending ci_time). Left: the loop corners, which start after the twelve oscillator and model points.
- The clean-clone CI run of commit 88eaf33 (documents changed only) took 92.0 minutes, exit 0, SIGNOFF OPEN: spec
  check 4451 s (40 of 43), planted faults 978 s; the oscillator bench 384 to 504 s a point, the model bench 629 to
  1194 s, the loop bench 1951 to 2021 s; every figure equal to the run of a183ad2. Pending ci_time.
