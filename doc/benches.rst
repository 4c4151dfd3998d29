Benches
=======

Every bench is a plain ngspice deck, or a Python command where several
simulations are needed, and is run by ``signoff`` at the four corners of the
specification. The filter benches drive each input through 500 ohm from a source
at 2.2 V, drive ``clk`` from ``{vdd_dig}`` with 1 ns edges through 100 ohm into
1 pF of pad and route, put 100 fF of pin wiring on ``inp`` and ``inn``, feed
the ``vdd_dig`` pin from ``{vdd_dig}``, and load each output with the
delta-sigma input of ``benches/dsload.spice`` (0.5 pF of gate sampled in p1 and
reset in p2, plus 0.1 pF of wiring). The output is sampled once a clock period,
2 ns before the falling clk edge that ends p1.

Each transient starts from an operating point in which the summing nodes are
held at 0.5 V, the CMFB nodes at 0.72 V, the OTA outputs at two thirds of vdd
and the clock phases in the p2 state, then runs for the recovery time shown
before it measures.

The simulator runs with ``method=gear reltol=1e-3 gmin=1e-11``. The larger
gmin carries the transients through the clock generator's junction excursions
(see the design notes) and leaks about 20 pA from a summing node, which is
negligible over a clock period. At typical, tightening
reltol to 1e-4 moved the -3 dB frequency by 0.05% and THD by 0.5 dB
(-84.8 against -84.3 dBc) and doubled the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
     - Recovery, record
   * - ``f3db``
     - 100 mV differential input step, impulse response by differencing the
       sampled step response, DTFT (``fromb.stepresponse``)
     - ``f3db_khz``, ``gain_db``
     - 15 us, 30 us
   * - ``thd``
     - 25 kHz tone at ``amp`` volts peak to peak differential (1.0 by
       default), coherent FFT of 160 samples (``fromb.spectrum``)
     - ``thd_dbc``, ``hd2_dbc``, ``hd3_dbc``, and the extremes of V1 and of
       the output
     - 40 us, 80 us
   * - ``psr``
     - 50 mV peak at 30 kHz on vdd, zero input, fixed-seed mismatch, the
       ripple bin of 200 samples
     - ``psr_db``, ``ripple_out_uv``
     - 30 us, 100 us
   * - ``offset``
     - zero input, fixed-seed mismatch, magnitude of the mean of 16 samples
     - ``offset_mv``, ``offset_drift_mv``
     - 12.5 us, 8 us
   * - ``power``
     - 25 kHz tone at 1 Vpp, mean supply current
     - ``power_mw``, ``digital_uw``
     - 10 us, 20 us
   * - ``stability``
     - the filter frozen in p1 and in p2 after a transient and tied at DC
       (``fromb.phasedeck``); each OTA's differential and CMFB loops broken
       at their gates, voltage and current injection combined
     - ``dm_pm_deg``, ``cm_pm_deg``, with each loop's crossover and
       low-frequency gain, ``tie_error_mv``
     - 20 us
   * - ``noise``
     - the same frozen decks; ``.noise`` of the output in p1 from 10 Hz to
       100 kHz and of each branch capacitor's differential voltage in p1 and
       p2 from 10 Hz to 1 GHz (``fromb.noise``)
     - ``noise_uvrms`` and each term, an estimate
     - 20 us
   * - ``startup``
     - ``fromb_bias`` with both OTAs as load, vdd ramped over ``ramp_us``
     - ``settle_us``, ``ibias_ua``
     -
   * - ``cv``
     - C-V sweep of ``fromb_capunit`` at -40 and 105 C, fitted at 1.54,
       1.64, 1.70 and 1.74 V (``fromb.cvfit``)
     - coefficients beside (13b), (15a) and (15b)
     -
   * - ``ota``, ``ref``, ``clkgen``
     - block benches of ``fromb_ota`` with ``fromb_bias``, ``fromb_ref`` and
       ``fromb_clkgen``
     - gain, bandwidth, margins, levels, poles, non-overlap, lag and edges
     -

The frozen-phase decks tie each OTA's loops at DC only, through 1 GH inductors:
each output to the summing node that it drives back, through a source equal to
the transient's output-to-node difference, and each CMFB node to the mean of its
outputs, through a source equal to the transient's difference. Their ``.op`` is
compared with the transient at every OTA node, and a difference over 10 mV voids
the run.

The sampled terms of the noise estimate stop at 1 GHz, because above it the
terminal density of a gate capacitor flattens into its own series-resistance
noise, which the stored charge does not see. The sweep runs on to 100 GHz, and a
density that still falls by more than 2.5 times between 1 and 100 GHz voids the
run. The floor left inside the band makes the estimate pessimistic by some 10%.

CPU time a run
--------------

Each run is one ngspice thread. The figures are wall times of single runs with
seven or eight other runs on the 8-core machine, so they are close to CPU times.
They were taken at reltol 1e-3 from the run folders of the whole sign-off runs
and the ``signoff sim`` runs named.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time a run
     - Taken from
   * - ``f3db``
     - 6.2 to 7.0 min
     - sign-off run with gmin 1e-11, four corners
   * - ``thd``
     - 15.3 to 16.0 min
     - sign-off run with gmin 1e-11, four corners
   * - ``psr``
     - 11 to 14 min
     - first whole sign-off run, typ and slow samples
   * - ``offset``
     - 1.6 to 2.4 min
     - first whole sign-off run, typ samples
   * - ``noise``
     - 2.4 to 2.5 min
     - first whole sign-off run, typ, slow and slow_hot
   * - ``stability``
     - 3.6 min
     - ``signoff sim`` at typ, 30 us transient (now 20 us)
   * - ``power``
     - not taken separately
     -
   * - ``startup``
     - 3 to 12 s
     - ``signoff sim`` at typ, 1 us and 1 ms ramps
   * - ``cv``
     - 2.5 s
     - ``signoff sim`` at typ
   * - ``ota``
     - 39 s
     - ``signoff sim`` at typ
   * - ``ref``
     - 18 s
     - ``signoff sim`` at typ
   * - ``clkgen``
     - 15 s
     - ``signoff sim`` at typ
