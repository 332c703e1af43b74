Design review: second round
===========================

The cases below came from a second reading of the plan and the specification. Each was checked with the shortest
simulation that shows it, on the schematic. The first round's findings (R1 to R10) are kept in the review table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 25

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1 lock range has no allowance for drift after the search
     - The band is searched at one supply and temperature and the loop then holds it while VDD and temperature
       move. The oscillator runs on VDD - VCTRL, so a 70 mV supply drift after a search at 0.735 V asks VCTRL to
       leave the pump's window when the search ended one band step fast. LOL starts no new search.
     - high
     - The oscillator's reach is sized for one band step plus the full supply drift: VCTRL stays inside the
       window after a search at either supply end, with 87.5 mV to spare at worst over the six oscillator points.
       Drift in temperature after the search is left to a model case (lock at one extreme, move to the other
       without a new search), which waits for the model.
     - oscillator bench figure ``drift_margin_mv`` (search at one supply end, hold at the other, each target),
       held by the project's own row ``drift_reach``
   * - S2 PERR can't see a feedback edge that leads the reference
     - FB leading REF by 1 ns: DN sets at -1 ns, UP at REF, both reset 50-80 ps later, so a sample of UP or DN at
       REF + 150 ps reads no error, and the count is exactly W.
     - high
     - A copy of DN delayed by about 145 ps is sampled on the REF edge and ORed into PERR.
     - PFD bench: PERR reads 1 at 300 ps and 1 ns lead and lag, and 0 at 0 and +-20 ps, at tt, ss and ff
       (``perr_lead_1ns`` and the rest)
   * - S3 replica-biased pump can latch with no UP current
     - REF lost in lock: DN discharges VCTRL to 0 V, where Idn is zero; the replica opamp sets Iup = Idn and turns
       UP off, so VCTRL can't rise when REF returns.
     - high
     - A quarter of the UP source takes its bias from the trim DAC and not from the replica loop, so Iup stays at
       about Icp/4 or more at any opamp state.
     - pump start bench from VCTRL = 0 V with UP on, replica offset +-5 mV and the opamp output held at VDD: VCTRL
       rises at tt, ss and ff; with the fixed quarter removed in the bench it stays at 0 V
