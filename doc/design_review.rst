Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults that they could
show. A second reading of the plan and the specification added cases S1 to S3. The
table keeps each failing case, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ``.ac`` and ``.noise`` solve their own operating point, in which the
       summing nodes and the CMFB nodes float, so the OTAs sit at a rail and
       the margins and noise mean nothing.
     - high
     - The stability and noise benches run the filter in a transient, then
       close each OTA's loops at DC only through 1 GH inductors (see S1) and
       void the run when the tied ``.op`` differs from the transient by more
       than 10 mV at any OTA node.
     - ``stability`` and ``noise`` print ``tie_error_mv`` at every corner
   * - R2
     - On the 1 ms supply ramp the bias settles before the ramp ends, so a
       settling time counted from the ramp end is negative or not found.
     - high
     - ``settle_us`` is the last exit from the 2% band of the final value less
       the ramp end, and 0 when that is negative.
     - ``startup`` at ``ramp_us`` 1 and 1000, every corner
   * - R3
     - Integrator 1 swings 1.3 to 1.6 times the output, which costs OTA 1
       headroom and THD at 3.0 V.
     - medium
     - The design script scales integrator 1 so that its peak swing equals the
       output's (b = 0.435, peak V1/Vout 1.01 after rounding). Integrator 1
       then takes 39 units (3.47 pF) so that its sampling capacitors keep
       7 units (0.62 pF).
     - ``make design``; ``thd`` prints the V1 extremes; ``ota`` prints gain
       against output level at slow
   * - R4
     - A noise bench that integrates only OTA 2's hold-phase density misses the
       sampled kT/C and folded OTA noise, so a design with every capacitor cut
       to a tenth would pass.
     - medium
     - ``noise_uvrms`` adds to the hold-phase term the variance that each
       branch samples in p1 and p2, taken from ``.noise`` of that phase's
       network, white after sampling and shaped by the branch's transfer.
       Each term is printed and labelled as an estimate.
     - ``noise`` at every corner; the unit test in which doubling one sampling
       capacitor lowers its term by 3 dB. At slow_hot the estimate read
       144 uVrms against a hand figure near 95 uVrms for kT/C alone, because it
       counts each branch in both phases, the OTA noise that p2 folds in and the
       gate capacitors' floor up to 1 GHz.
   * - R5
     - Stability benched in the integrating phase only misses the hold phase,
       where the feedback factor is higher and the margin lower.
     - medium
     - ``stability`` runs each OTA in p1 and p2 and prints each margin.
     - ``stability`` at every corner, eight margins a run
   * - R6
     - A fixed 1.2 V bench clock hides the level shifter at 1.08 V.
     - medium
     - Every deck drives ``clk`` and the ``vdd_dig`` pin from ``{vdd_dig}``.
     - ``clkgen`` at slow prints non-overlap, lag and edges
   * - R7
     - Magic's extraction of one device per drawn unit would take CI past its
       time budget.
     - medium
     - Not built yet: the layout is drawn in the next step. Every bench's CPU
       time at typ is recorded in the README so that the effect can be
       measured.
     - pending
   * - R8
     - At 3.0 V the capacitors hold 1.54, 1.64 and 1.74 V rather than one
       bias, and the summing nodes settle near 0.36 V.
     - low
     - ``make cv`` fits at 1.54, 1.64, 1.70 and 1.74 V at both temperature ends.
     - ``make cv CORNER=slow``; ``gain_db`` at every corner
   * - R9
     - The parked banks add 24 pF between vcmo and vcmi and form a slow mode.
     - low
     - Not built yet: the banks come in the next step. The vcmi filter is
       already 18 times faster than the vcmo filter.
     - pending
   * - S1
     - A tie from each summing node to a fixed source equals its source by
       construction, so the 10 mV check can never fail while the open-loop
       outputs sit at a rail.
     - high
     - Each tie runs from the OTA output that drives the node back, through a
       source equal to the transient's output-to-node difference, and the CMFB
       node is tied to the outputs' mean. The check compares every node of
       both OTAs, outputs and cascode nodes included.
     - ``stability`` and ``noise``, ``tie_error_mv``
   * - S2
     - A signed offset or model error passes a one-sided limit when it is
       negative.
     - medium
     - ``offset_mv`` is the magnitude of each sample's mean before the worst
       is taken. The model's error is not built yet and must be a magnitude
       too.
     - ``tests/test_benchpost.py`` feeds a negative offset; model pending
   * - S3
     - ``ready`` stays high for a synchroniser delay after a new cutoff code is
       written, so software can accept unsettled data.
     - medium
     - Not built yet: the control logic must hold ``ready`` invalid for a
       stated number of clk periods after every write, a rewrite of the same
       code included, and its bench must check it.
     - pending
