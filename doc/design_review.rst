Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults that they could
show. A second reading of the plan and the specification added cases S1 to S3. The
table keeps each failing case, the fix and the test or run that covers it. The later
reviews follow it.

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
     - The core's extraction is merged, each capacitor's units into one kit
       device with all of Magic's capacitance: 32 devices in place of 191. A
       psr run at slow took 203 s of CPU merged and 341 s unmerged (81.2 and
       80.8 dB).
     - ``make extract``; bench times in *Benches*
   * - R8
     - At 3.0 V the capacitors hold 1.54, 1.64 and 1.74 V rather than one
       bias, and the summing nodes settle near 0.36 V.
     - low
     - ``make cv`` fits at 1.54, 1.64, 1.70 and 1.74 V at both temperature ends.
     - ``make cv CORNER=slow``; ``gain_db`` at every corner
   * - R9
     - The parked banks add 24 pF between vcmo and vcmi and form a slow mode.
     - low
     - The parked banks sit on the ladder's unfiltered taps (P2), and the vcmi
       filter is 18 times faster than the vcmo filter.
     - ``ref`` and ``powerup`` at every corner with the banks parked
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
       is taken, and ``f3db_error_pct`` and ``thd_model_gap_db`` are
       magnitudes too.
     - ``tests/test_benchpost.py`` feeds a negative offset; the model's tests
   * - S3
     - ``ready`` stays high for a synchroniser delay after a new cutoff code is
       written, so software can accept unsettled data.
     - medium
     - ``fromb_ctrl`` holds ``ready`` low from every write, a rewrite of the
       same code included, until 256 clk periods after the load (*Cutoff
       control*).
     - ``logic``

Review of the landed filter
---------------------------

The filter that landed on transistors at the typical corner was reviewed against the
specification before the corners were closed. Cases T1 to T11 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - The clock generator's lag nodes swung from -0.95 to 4.57 V and its
       level-shifter nodes from -0.64 to 3.62 V at fast, past the hv devices'
       rating and forward-biasing n+ drains into the substrate that is every
       capacitor's bottom plate. The same excursions stopped whole-filter
       transients with "timestep too small".
     - high
     - The generator was redrawn: a ratioed level shifter (3.5/0.45 hv nMOS
       against cross-coupled 0.3/1 hv pMOS, no series device), with lv
       inverters that turn each pull-down on fast and off slowly; a NOR latch
       fed back from p1d and p2d; each lag a weak short-channel inverter into
       a MOS-gate capacitor and a squaring inverter. The worst node now stays
       within 0.15 V of its rail, and gmin is back at its default.
     - ``clkgen`` prints ``excursion_mv`` under the row ``clock_excursion``
       (at most 300 mV) at every corner; the crossings run; thd and psr at
       every corner in the sign-off run
   * - T2
     - The psr and thd pending rows began with 'tool:', though the project's
       own clock generator caused the stops, and a row with one lost run kept
       no value.
     - high
     - The rows left the pending list once the generator was redrawn and
       gmin returned to its default.
     - ``signoff/pending``; thd and psr in the sign-off run
   * - T3
     - Offset passed by luck: the spread of ten samples gave an output sigma
       near 6.9 mV, so about 3% of parts exceed 15 mV. The folding sinks
       dominate it through their threshold mismatch times a gm ratio near 2.7.
     - high
     - The folding sinks were grown to 300/3 (nine times the area), the top
       sources to 70/1.4, and, because the kit's channel-length error of about
       3 nm set the offset on a 0.5 um pair, the input pair to 160/1. Ten
       samples give a signed sigma of 2.4 mV.
     - ``make offset-mc`` (100 samples at typ, outside CI, recorded in
       *Benches*); the locked ten-sample row in CI
   * - T4
     - At 3.3 V a 2 Vpp differential output left about 0.18 V across the top
       cascode, and the cascode bias from a W/L = 1 diode let the top sources
       wander from 0.31 to 0.46 V over the corners.
     - medium
     - The cascode gates come from replicas: a source replica at half the
       sources' density under a pMOS cascode diode at nine times the
       cascode's density, and a sink replica under an nMOS diode, so the top
       sources sit 0.09 to 0.13 V and the sinks 0.09 to 0.22 V above
       saturation over the corners (ota bench, schematic).
     - ``ota`` prints the gain at and beyond 0.5 V a side and the margins of
       the top sources and folding sinks at every corner
   * - T5
     - The noise estimate's terms were wrong by large factors in both
       directions: OTA 1's flicker noise, which reaches the output with a DC
       gain of (a1 + a2)/a2, was spread white and branches were added in
       power, while OTA 2's flicker noise was counted at full gain though
       integrator 1's loop nulls it at DC.
     - medium
     - The estimate now probes the ratio-weighted sum of each integrator's
       branch voltages in each phase, so that noise two branches share adds
       in amplitude, keeps each density's shape below fs/2, folds only what
       lies above, and takes each source through its own transfer: b/D into
       integrator 1, (z - 1)/D into integrator 2 and (z - 1)^2/D for the
       output that the feedback and damping branches sample. The plate
       parasitic enters the p2 probes (see C1).
     - ``tests/test_noise.py`` (noise shared by two branches, a 1/f input,
       doubling a capacitor); ``noise`` at every corner
   * - T6
     - Tests that could not fail: the benchpost test waveform held for the
       whole period, and the loop-gain arithmetic, the ties and the noise
       checks had no tests.
     - medium
     - The test waveform holds only through p1 and moves in p2 and early in
       p1. The loop-gain arithmetic lives in ``fromb.loopgain``, the tie check
       in ``fromb.phasedeck.tie_error``, the floor check in
       ``fromb.noise.check_floor``, each with tests. psr has a drift guard.
     - ``tests/test_benchpost.py``, ``tests/test_loopgain.py``,
       ``tests/test_phasedeck.py``, ``tests/test_noise.py``
   * - T7
     - scipy and pytest are not on a new machine, so the README's two
       commands failed there.
     - medium
     - ``make f3db`` and ``make test`` install the pinned packages of
       ``requirements.txt`` first.
     - CI on a clean clone with an empty HOME
   * - T8
     - Every filter deck started from .ic and .nodeset, so nothing showed that
       the CMFB and the clock generator come up by themselves.
     - medium
     - ``powerup`` runs the whole filter from a 1 us ramp of vdd with no
       initial conditions.
     - ``powerup`` at every corner, row ``powerup_time`` (at most 100 us)
   * - T9
     - ``cv`` never ran in CI.
     - low
     - ``cv`` prints the least and greatest ratio of the fitted coefficient to
       (13b) over both temperature ends and every bias.
     - rows ``cv_coefficient_low`` (0.8) and ``cv_coefficient_high`` (1.25)
   * - T10
     - THD moved with the instant at which the output was read inside p1,
       because the converter's load ran on fixed pulses that did not follow
       the filter's own clock delays.
     - medium
     - The load's sample and reset switches run on the filter's p1 and p2
       lines, the output is read as p1 falls, and ``thd_spread_db`` prints the
       THD spread over the last 40 ns before that instant.
     - ``thd`` at every corner; ``tests/test_benchpost.py``
   * - T11
     - *Benches* quoted a THD figure that the run did not give, and
       R7 pointed to the README for CPU times.
     - low
     - The figures in *Benches* name the run that made them.
     - *Benches*

Review of the changed plan
--------------------------

Cases P1 to P5 were found in the plan once budgets were added for the clock
generator, the offset, the cascode bias and CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - CI CPU would pass 180 CPU-minutes once the power-up bench, the drawn
       core and the banks come in.
     - high
     - The extracted core is simulated merged, THD takes one coherent period
       and psr a least-squares fit over one ripple period (each within
       0.06 dB of the longer record on the same raw files).
     - *Benches* CPU table from the CI run; ``.ci/run`` prints the
       total
   * - P2
     - Parked banks between vcmo and vcmi would double the references' slow
       mode.
     - high
     - The banks are parked on the ladder's unfiltered 2/3 and 0.152 taps
       (see B1 to B8 for their review).
     - ``ref`` and ``powerup`` carry the parked banks at every corner
   * - P3
     - Offset is met by size, not by luck (see T3).
     - medium
     - As T3.
     - As T3
   * - P4
     - The control logic had no write strobe, so a rewrite of the same code
       was invisible.
     - medium
     - ``fromb_ctrl`` captures ``fc_sel`` on ``fc_load`` and carries a toggle
       into the clk domain, so a rewrite is seen and both bits load together.
     - ``logic``: rewrites, every code transition, 01 to 10 at the least write
       spacing, resets
   * - P5
     - Halving the OTA tail would not move the model's f3db enough to be a
       model fault.
     - medium
     - The model fault is the p cascode replica of ``fromb_bias`` drawn at half
       its width, which moves the OTA output limit that the model fits.
     - the ``bias_pcascode_replica`` fault, caught by ``model_swing_typ``

Review of the clock generator, bias and bench changes
-----------------------------------------------------

The new clock generator, the cascode bias and the bench changes were given to one
fresh reviewer with the specification and the changed plan. Cases C1 to C6 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - The 0.5 V plate of every sampling capacitor carries about 23% of its
       gate capacitance to the substrate, charged to vcmi in p1 and dumped
       into the summing node in p2, so OTA 1's noise reaches the output with
       1.23 (a1 + a2)/a2, and a noise transfer without it reads 1.8 dB low.
     - medium
     - The p2 probes of the noise bench add the summing node's voltage
       weighted by 0.23 of the branch ratios.
     - ``noise`` at every corner. The suggested transistor check (1 mV at
       OTA 1's input moving the output by 2.45 mV) was not run.
   * - C2
     - A 3 to 8 ns lag window is narrower than an inverter chain's spread
       between fast and slow_hot.
     - medium
     - The lag window stays as the plan sets it. The new stages spread about
       2.0 to 2.3 times from fast to slow_hot, and every corner and crossing
       run lies inside 3 to 8 ns (3.37 to 6.71 ns) and 5 to 15 ns (5.74 to
       13.05 ns), with margins of 12 to 16%, short of a fifth. More margin
       would need the delays biased from a reference.
     - ``clkgen`` at every corner and the crossings run
   * - C3
     - The level at which the OTA's gain has fallen 6 dB has no crossing
       within 0.5 V a side at most corners, and a failed measure keeps its old
       value.
     - medium
     - The ota bench searches outward from the common mode up to 1 V a side
       against the running peak gain, prints ``swing_6db_v`` and the gain at
       +-0.5 V, and exits with an error where the gain never falls 6 dB.
     - ``ota`` at every corner
   * - C4
     - At ss, -40 C, vdd 3.6 V and vdd_dig 1.08 V the level shifter's margin
       over its pMOS loads falls from 3 to about 1.8.
     - low
     - The pull-down gives about four times the load current at 1.08 V, ss
       and -40 C with vdd at 3.0 V (an estimate of about three at 3.6 V was not
       simulated as a ratio); the generator meets its rows at that crossing.
     - crossing ``ss_high_vdd_low_dig`` in *Crossings*
   * - C5
     - The power-up polarity of the plan's latch did not match its gate
       connections.
     - low
     - With clk low the latch gives p2 high and p1 low. The clkgen bench and
       the filter decks set that state as a .nodeset, and ``powerup`` shows the
       filter coming up without it.
     - ``clkgen`` operating point; ``powerup`` at every corner
   * - C6
     - The converter's switches add load to the p1 and p2 lines that the
       clkgen bench did not carry, and no run shows the margin between p1
       falling and the output moving.
     - low
     - The filter benches carry the converter's switches on the p1 and p2
       lines, since the load now runs on them. The clkgen bench does not, and
       no run with the load clocked late was made; its edges keep 38% margin
       against 3 ns.
     - ``clkgen`` at every corner

Review of the programmable cutoff
---------------------------------

The banks, the control-line level shifters, ``fromb_ctrl`` and the model were given
to one fresh reviewer with the specification and the changed plan. It worked by
reading and hand calculation. Cases B1 to B8 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - With the plan's unit counts and the reviewer's reading of the branch
       form (damping delayed or not), code 00 lands at 78 to 82 kHz.
     - high
     - None. The reading differs from the branch form that is built, in which
       the design script's 100.10 kHz stands: the transistors read 99.97 kHz
       at typ with the banks parked.
     - ``f3db`` at every corner; ``make design``
   * - B2
     - Under the same reading, banks of 31 and 62 units on integrator 1's 39
       give 53.5, 36.5 and 27.7 kHz at codes 01, 10 and 11.
     - high
     - None, as B1. The design script gives 50.22, 33.58 and 25.23 kHz for the
       built form, the model follows it, and the transistors at code 11 read
       -2.91 dB at 25 kHz.
     - ``model`` rows ``model_code01`` to ``model_code11``; ``codeswitch``
   * - B3
     - The code-11 tone window opens 7.7 to 8.8 time constants after the join,
       fewer than the 13 that the code-00 benches allow, and ``ready`` rises
       after the record ends.
     - medium
     - The window opens 70 us (7.9 time constants of 8.8 us) after the join,
       where the switching transient is some 64 dB below the tone, which moves
       the gain by less than 0.01 dB. A window from 65 us failed the FFT's
       coherence check (bins beside the tone at -62.5 dBc against -80 dBc),
       which voids such a run. The record does not wait for ``ready``.
     - ``codeswitch`` prints the join instant and the gain
   * - B4
     - The logic switches the cutoff on transistors at typ only, while the
       specification asks for the whole circuit with its logic at every corner.
     - medium
     - Not fixed: three more code-switch runs would cost about 18 CPU-minutes
       and take CI to 174 or 187 of its 180 CPU-minutes (CI runs of ee2be56 and
       ad10aed).
     - pending (``codeswitch_corners``)
   * - B5
     - CI CPU would pass 180 CPU-minutes once the banks, the level shifters,
       the model and the code-switch run come in.
     - medium
     - The join switches keep only their pMOS on the 2.2 V plate, the park
       switches one device a plate, and the level shifter is six devices, so
       the banks and shifters add 64 PSP instances, not 112. The code-switch
       run keeps ngspice's default truncation tolerance with the XSPICE bridges
       (half the CPU, 0.002 dB apart from the reduced tolerance). With shorter
       records, the code-switch deck at reltol 2e-3 and the longest project rows
       first (*Design notes*, CI over its CPU budget), CI on a clean clone of
       ee2be56 took 156.1 CPU-minutes and 24.8 minutes.
     - *Benches* CPU table from the CI run
   * - B6
     - A zero-margin n cascode replica moves the OTA's low clip, which no used
       level reaches, so the model fault would not be caught.
     - medium
     - The fault is put on the p cascode replica, which lowers the high clip
       that the 2 Vpp row uses.
     - the ``bias_pcascode_replica`` fault, caught by ``model_swing_typ``
   * - B7
     - ``ready`` stays high for up to three clk periods after a write, and for
       as long as clk stops.
     - low
     - ``ready`` is masked by the write toggle against its last clk-domain
       stage, so it falls as ``fc_load`` rises. The mask clears one period
       after the count, so ``ready`` cannot glitch high.
     - ``logic``: the reference holds ``ready`` low from the write on
       (102 misses against the unmasked logic)
   * - B8
     - At 12 MHz and a feedback factor of 0.45 the OTA settles to 0.11%, not
       0.01%, in 200 ns, and code 11 adds 11.7 pF to OTA 1's feedback.
     - low
     - The OTA measures 18.7 MHz at typ (model fit), and the model's settling
       error is at most 44 ppm at typ and 156 ppm at slow_hot. The
       stability bench at code 11 (both banks joined, typ) reads crossovers of
       5.5 to 16.1 MHz against 9.4 to 20.6 MHz at code 00, and margins of 88.2
       to 91.0 degrees (``signoff sim signoff/fromb.toml stability_code11
       --corner typ``, and the same in the CI run of ee2be56).
     - ``model`` prints the settling errors; rows ``dm_pm_code11`` and
       ``cm_pm_code11`` (bench ``stability_code11``, typ)

Review of the built specification
---------------------------------

Once the specification was built and signed off, the landed design was read side by
side by four reviewers, one each for the circuit, the benches and their figures, the
drawn core and its extraction, and the logic, model and flow. They read the
netlists, the layout and the raw files of a clean-clone CI run and ran a few short
benches. Cases G1 to G9 are their findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - The sampling gates carried the 2.2 V input common mode onto vcmo every
       period, which pulled the output common mode 66 to 68 mV above 2/3 vdd at
       3.0 V and 51 mV below it at 3.6 V, with the references' slow time
       constant.
     - high
     - ``fromb_vcmbuf`` buffers the filtered vcmo, and every gate that switches
       against it, both cores' branches and both OTAs' CMFB capacitors, takes
       the buffered vcms (cases V1 to W3 below).
     - rows ``output_cm_dc``, ``output_cm_track`` (thd) and
       ``output_cm_track_ripple`` (psr, with mismatch); ``thd`` prints
       ``cm_drift_mv``
   * - G2
     - Every transient figure was read where p1 crosses half its swing, while the
       converter's switch kicks the output.
     - medium
     - Each sample is read 5 ns before p1 falls through its middle, some 3 ns
       before the edge starts at the slowest corner, in ``fromb.benchpost`` and
       in the transfer bench.
     - ``thd_spread_db`` and ``psr_spread_db`` over the last 40 ns; the unit
       tests in which only the edge differs
   * - G3
     - ``powerup_us`` took its final value as the mean of the last 10 us of a
       50 us record, so an 80 us, 50 mV tail read 20.5 us.
     - medium
     - The straight-line drift of the last 10 us, carried on to 100 us after the
       ramp, must stay within half of each band, or the run is void. The record
       now ends at 81 us.
     - the unit test with the 80 us tail, which must void the figure
   * - G4
     - Bank join switches of 20 and 40 um and level-shifter pull-downs of 12 um
       in one finger, and the bias's start-up pull-up at L = 20 um, lay outside
       the kit model's range.
     - medium
     - Fingers of 10 um or less, the pull-up as two 10 um devices in series
       (1.4 to 3.7 uA over the corners, as its label now says).
     - ``tests/test_devicerange.py`` over every netlist, the extraction and the
       benches
   * - G5
     - The drawn core coupled outp into the feedback plate by 8.47 fF and the
       summing tracks into the other half by 3.78 and 3.21 fF, and loaded OTA 1's
       outputs 4% apart.
     - medium
     - vss shields between columns and under the summing tracks, split gate and
       plate spines, mirrored gate tracks. The worst coupling into a summing
       node from another net is 0.89 fF and every p/n pair is within 1%.
     - ``transfer`` prints each coupling and the row ``sum_coupling``
   * - G6
     - Two writes of ``fromb_ctrl`` inside one clk period, or while clk was
       stopped, returned the toggle to its old parity and were both lost.
     - medium
     - A set-dominant pending flag and a load after two equal samples
       (*Cutoff control*).
     - ``logic``: close writes, writes with clk stopped, writes on the loading
       edge
   * - G7
     - The model's distortion was 16 dB optimistic against the transistors.
     - medium
     - The model carries the C-V law over the whole swing, the OTA's input as
       the integral of its inverse gain and the output common mode from the
       CMFB's gate capacitors (*Real-number model*).
     - row ``thd_model_gap`` (3 dB), from one run of ``thd`` at every corner:
       met at typ, slow and slow_hot, open at fast (3.7 dB) in
       ``signoff/pending``
   * - G8
     - The code-switch stimulus fell exactly on clk edges, park-to-join was read
       on the logic side and ``ready`` was not saved.
     - low
     - Stimulus 3 ns off the edges, park-to-join read on the level-shifted lines,
       ``ready`` held low to the end of the record, and ``make logic`` runs
       around the model.
     - row ``codeswitch_park_to_join``; ``ready_max_v``
   * - G9
     - CI took 181 CPU-minutes; the clk stop behind reltol 3e-4 at 3.6 V was not
       found; the noise floor check's documents said 2.5 where the code said 10.
     - medium
     - The stop came from the clock generator's inner nodes, which had no wire
       load, so that their edges took tens of picoseconds (*Design notes*). With
       estimated wire loads psr runs at reltol 1e-3 at every corner. The noise
       bench prints the floor that it leaves out. Pre-rolls were cut with a start
       at the running levels.
     - CPU table of *Benches* from the clean-clone CI run of d877ae0 (30.2
       minutes and 208.6 CPU-minutes on 8 cores, 25.7 and 175.1 for the same
       work in the run of 5b413d7; 1456 us of the filter in the deck benches
       against 1519; the third less and the wall time stay open as
       ``ci_simulated_time`` and ``ci_wall_time``); ``probe_*_floor_uvrms``

Review of the changed plan before steps 4 to 6
----------------------------------------------

The changed plan (the driven vcmo, the write flag, the budgets on the output common
mode and the sampled output, the modes and the CPU target) was given to one fresh
reviewer with the specification. Cases M1 to M5 are its findings; N1 was found on
a fresh clone and N2 in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - A wake-up bypass of the reference low-passes counted in clk periods or
       lasting only about 3 us leaves vcmo 0.4 to 0.6 V off.
     - high
     - Not built yet: power-down comes with the modes.
     - pending
   * - M2
     - A 30 us wake-up cannot hold below a cutoff of about 12.5 kHz, and a ready
       count fixed at code 00 rises too early at code 11.
     - medium
     - Not built yet, as M1.
     - pending
   * - M3
     - The cuts and the step's additions leave CI near 170 to 220 CPU-minutes.
     - high
     - The start at the running levels lets f3db step at 6 us, thd read from
       25 us and psr from 15 us, each cut read again on the same raw files
       (*Design notes*). The power-up record grew to 81 us because without the
       pump vcmo settles 1.3 to 1.5 times slower (V4), so the simulated time of
       the six deck benches falls by 4% and not by a third; the fast charge of
       the modes shortens it.
     - bench times and simulated microseconds printed by CI; pending
       ``ci_simulated_time``
   * - M4
     - With clk stopped a write left ready high over the old code.
     - high
     - As G6; power-down's asynchronous assertion comes with the modes.
     - ``logic``
   * - M5
     - The output common mode cannot stay within 15 mV of 2/3 vdd over the psr
       record, because the RC-filtered vcmo lags the 30 kHz ripple.
     - medium
     - The common mode is held against 2/3 vdd at DC and against the vcmo node
       over every record.
     - rows ``output_cm_dc``, ``output_cm_track``, ``output_cm_track_ripple``
   * - N1
     - ``make f3db`` on a fresh clone stopped because the merged extraction of
       the drawn core was not built.
     - medium
     - Every simulation target and ``make test`` build the layout and its
       merged extraction first.
     - ``tests/test_make_targets.py``, in CI: ``make -n -B`` of every daily
       target must netlist the cells that it reads and write the merged
       extraction, and a Makefile with the prerequisite dropped fails the same
       check; ``make f3db`` and ``make test`` on a fresh clone with an empty HOME
   * - N2
     - Released before vdd is up, ``rst_n`` lets ``ready`` rise before the
       filter settles.
     - low
     - ``rst_n`` must stay low until both supplies are in range.
     - none: documents only

Review of the sampling-bias buffer
----------------------------------

``fromb_vcmbuf``, a new block, was given to one fresh reviewer with the
specification and the changed plan before it was built. It worked by reading and
hand calculation with single-device operating points. Cases V1 to V4 are its
findings. Moving both OTAs' CMFB reference onto vcms went to another fresh reviewer,
whose findings are W1 to W3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - A block bench that only prints the kick's residue, runs without mismatch
       and has no stated clock can pass a buffer that is too slow or too small.
     - medium
     - The buffer's bench drives the kick through both cores' branches from the
       transistor clock generator and holds |vcms - vcmo| at the end of p2 at
       2 and 4 MHz, and with ten mismatch samples at typ.
     - rows ``vcmbuf_residue`` and ``vcmbuf_residue_mismatch``
   * - V2
     - With the CMFB on vcmo, a dead buffer left every filter row met.
     - low
     - vcms is saved in the thd and psr records. With the CMFB on vcms the
       common-mode rows fail on it too.
     - row ``vcms_in_filter``
   * - V3
     - A buffer offset moves the summing nodes by all of it, not by
       C_in/(C_in + C_int).
     - low
     - The plan's text was wrong; at the measured 3 mV the integrating
       capacitors' bias moves by 3 mV, well below any row.
     - ``f3db`` at every corner
   * - V4
     - Without the pump, vcmo settles 1.34 to 1.5 times slower, so power-up to
       10 mV takes 53 to 62 us.
     - low
     - The power-up record runs to 81 us after the ramp until the fast charge of
       the modes lands.
     - ``powerup`` at every corner
   * - W1
     - The buffer's tail, stated as 22 to 30 uA, was 5.1 uA at slow: vbn's diode
       carries 7.6 to 10.4 uA, not the 33 to 45 uA of the whole beta multiplier.
     - medium
     - The tail is four times the diode (31 to 42 uA) and the pair 80/1 um; the
       bench prints the tail current and vbn at every corner.
     - ``vcmbuf`` prints ``tail_ua``, ``reference_ua`` and ``vbn_v``
   * - W2
     - Once the CMFB takes vcms, the buffer's error reaches the output common
       mode one for one, beside the CMFB capacitors' own C-V term.
     - medium
     - The mirror was made stronger so that both halves sit at the same drain
       voltages, which took the buffer's systematic error from 3.5 to 0.7 mV at
       typ and from 5.9 to 0.5 mV at slow_hot; with mismatch the worst of ten
       samples is 2.2 mV at typ. The CMFB's own offset against vbn (about 8 mV
       at fast) is left and is the larger part of the budget.
     - ``vcmbuf`` prints ``p1_error_mv``; rows ``output_cm_*``
   * - W3
     - A bench-only switch from each CMFB node to vbn sits between two of the
       IP's blocks, which the specification forbids.
     - medium
     - No switch: each deck solves the operating point, sets the CMFB nodes'
       initial condition to vbn's value by ``alterparam`` and resets. The
       power-up deck has no start at all.
     - ``powerup`` at every corner with no initial condition
