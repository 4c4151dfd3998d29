Benches
=======

Every bench is a plain ngspice deck, or a Python command where several
simulations are needed, and is run by ``signoff`` at the four corners of the
specification. The filter benches drive each input through 500 ohm from a source
at 2.2 V, drive ``clk`` from ``{vdd_dig}`` with 1 ns edges through 100 ohm into
1 pF of pad and route, put 0.5 pF of pad, ESD and route on ``inp`` and ``inn``, feed
the ``vdd_dig`` pin from ``{vdd_dig}``, and load each output with the
delta-sigma input of ``benches/dsload.spice`` (0.5 pF of gate sampled in p1 and
reset in p2 by kit switches on the filter's own p1 and p2 lines, plus 0.1 pF of
wiring). The output is read once a clock period, 5 ns before p1 falls through
half its swing, where it holds. The converter's sampling switch opens as p1 falls
and kicks the output, so a reading at the edge would see the kick.

Each transient except ``powerup`` starts from an operating point in which the OTA
outputs are held at two thirds of vdd, integrator 1's summing nodes at
vcmi - 0.47 (2.2 V - vcmo), integrator 2's at vcmi, each CMFB node at the
operating point's vbn (set by ``alterparam`` and ``reset`` before the transient),
and the clock generator in the state that a low clk gives (``benches/start.spice``).
It then runs for the recovery time shown before it measures. The code-switch run
keeps the CMFB nodes at 0.73 V, because its plain operating point does not
converge with the logic in d_cosim. ``powerup`` starts from zero on every node.

The simulator runs with ``method=gear reltol=1e-3`` and its default gmin, the psr
deck with abstol 1e-11 (see the design notes, Simulator stops at the clock pin),
and the code-switch deck at reltol 2e-3 (see the design notes, CI over its CPU
budget). The
first integrator's core is simulated from its extraction with each capacitor's
units merged into one kit device (``make extract``).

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
     - 6 us, 25 us
   * - ``thd``
     - ``benches/thd.sp`` on transistors through signoff's header and netlist
       (``scripts/thd.py``, a command bench): 25 kHz tone at ``amp`` volts peak
       to peak differential (1.0 by default, or signoff's ``amp``), coherent FFT
       of one tone period, 80 samples, whose wrap sample must repeat the first
       within -80 dBc (``fromb.spectrum``). Beside the deck, in the same run, the
       model's block fits and build of the ``model`` bench; the model then runs
       at the transistors' output level (*Real-number model*). Any error in the
       deck's log fails the run.
     - ``thd_dbc``, ``hd2_dbc``, ``hd3_dbc``, ``thd_spread_db`` (the spread
       over the last 40 ns before the sampling instant), the extremes of V1
       and of the output, ``cm_ripple_mv`` (the output common mode at twice the
       tone), ``model_thd_1vpp_dbc``, ``model_cm_ripple_mv``,
       ``thd_model_gap_db`` (row ``thd_model_gap``, 3 dB) and the fits behind
       the model, and the output common mode: ``cm_dc_mv`` (its mean against
       2/3 vdd), ``cm_track_mv`` (its greatest distance from the vcmo node),
       ``cm_drift_mv`` and ``vcms_error_mv`` (vcms against vcmo)
     - 25 us, 40 us
   * - ``psr``
     - 50 mV peak at 30 kHz on vdd, zero input, fixed-seed mismatch, a
       least-squares sine at 30 kHz beside an offset and a linear drift over
       one ripple period (68 samples); a drift over 28 uV across the record
       voids the run
     - ``psr_db``, ``ripple_out_uv``, ``drift_uv``, ``fit_residual_uv``,
       ``psr_spread_db`` (the spread over the last 40 ns before the sampling
       instant) and the output common-mode figures of ``thd``
     - 15 us, 33.5 us
   * - ``offset``
     - zero input, fixed-seed mismatch, magnitude of the mean of 8 samples
     - ``offset_mv``, ``offset_drift_mv``
     - 8 us, 4 us
   * - ``power``
     - 25 kHz tone at 1 Vpp, mean supply current
     - ``power_mw``, ``digital_uw``
     - 5 us, 20 us
   * - ``powerup``
     - the whole filter from a 1 us ramp of vdd with no initial conditions,
       the input common mode following the rail and the clock running
     - ``powerup_us`` (last exit of the output common mode from 10 mV and of
       the differential output from 2 mV of their final values, less the ramp
       end); outputs that move over the last 10 us by more than half of either
       band, or whose straight-line drift there would take them beyond it by
       100 us after the ramp, void the run
     - none, 80 us
   * - ``stability``
     - the filter frozen in p1 and in p2 after a transient and tied at DC
       (``fromb.phasedeck``); each OTA's differential and CMFB loops broken
       at their gates, voltage and current injection combined
     - ``dm_pm_deg``, ``cm_pm_deg``, with each loop's crossover and
       low-frequency gain, ``tie_error_mv``
     - 10 us
   * - ``stability_code11``
     - the stability bench with both banks joined (``--code 11``), at typ only
     - as ``stability``, rows ``dm_pm_code11`` and ``cm_pm_code11``
     - 10 us
   * - ``noise``
     - the same frozen decks; ``.noise`` from 10 Hz to 100 GHz of each
       integrator's ratio-weighted branch voltages in p1 and p2 and of the
       output seen through a noiseless 200 MHz sampler in p1, each through its
       own transfer to the output (``fromb.noise``)
     - ``noise_uvrms`` and each source's term, an estimate
     - 10 us
   * - ``vcmbuf``
     - ``fromb_vcmbuf`` between ``fromb_ref`` and both cores, whose branches
       switch against vcms on the transistor clock generator, with every OTA
       output held at 2/3 vdd and the input at 2.2 V through 500 ohm; the loop
       gain from the closed-loop response T as T / (1 - T) in p1, where the
       decoupling capacitor alone loads the buffer; 12 clock periods at
       ``fclk_mhz`` (2 by default, 4 for the row at both clocks)
     - ``pm_deg``, ``crossover_hz``, ``dc_gain_db``, ``error_mv`` (vcms against
       vcmo 5 ns before p2 falls, worst of the last four periods), ``p1_error_mv``
       (the same before p1 falls, where the CMFB capacitors take vcms),
       ``kick_mv``, ``tail_ua``, ``reference_ua``, ``vbn_v``
     - 8 periods, 4 periods
   * - ``startup``
     - ``fromb_bias`` with both OTAs as load, vdd ramped over ``ramp_us``
     - ``settle_us``, ``ibias_ua``
     -
   * - ``cv``
     - C-V sweep of ``fromb_capunit`` at -40 and 105 C, fitted at 1.54,
       1.64, 1.70 and 1.74 V (``fromb.cvfit``)
     - coefficients beside (13b), (15a) and (15b)
     -
   * - ``model``
     - ``benches/ota_fit.sp`` (gain, bandwidth, gain against output level and a
       common-mode staircase with the CMFB acting) and a C-V sweep of
       ``fromb_capunit`` over every capacitor's swing at the corner, the
       real-number model built from their fit in Verilator with the step of
       ``f3db`` and a 25 kHz tone, and beside them ``benches/f3db.sp`` again on
       transistors (*Real-number model*)
     - ``f3db_error_pct``, ``thd_2vpp_dbc``, ``ota_swing_v``, the model's
       -3 dB frequency at codes 01, 10 and 11, and every fitted parameter
     - 15 us, 25 us
   * - ``ota``, ``ref``, ``clkgen``
     - block benches of ``fromb_ota`` with ``fromb_bias``, ``fromb_ref`` and
       ``fromb_clkgen``; ``ref`` loads vcmo with the common-mode buffer and,
       from 120 us on, vcmi with 5 pF of plates switched at 2 MHz against the
       summing nodes' level (0.35 V at 3.0 V, 0.65 V at 3.6 V)
     - gain, bandwidth, margins, gain against output level and
       ``swing_6db_v``, the top sources' and sinks' margins above saturation,
       levels, poles, settling, the shift and ripple under the load,
       non-overlap, lag, edges and ``excursion_mv`` (the worst node of the
       generator beyond a rail)
     -
   * - ``lvlshift``
     - one ``fromb_lvlshift`` driven through 1 kohm, loaded by 0.47 pF of hv gate
       on each output
     - ``delay_max_ns``, ``excursion_mv``, ``level_error_mv``, ``idle_na``
     -
   * - ``codeswitch``
     - the whole filter with ``fromb_ctrl`` in d_cosim (Verilator through
       vlnggen), code 11 written at 3 us with every stimulus edge 3 ns after a
       clk edge, a 1.0 Vpp differential 25 kHz input, one coherent tone period
       from 75 us, at typ only and at reltol 2e-3; park-to-join read on the
       level-shifted lines, ``ready`` held low to the end
     - ``gain_25k_db``, ``park_to_join_ns``, ``join_us``, ``ready_max_v``,
       ``thd_code11_dbc``
     - 69 us after the join, 40 us
   * - ``logic``
     - the testbench of ``fromb_ctrl`` around the filter model in Verilator and
       the reset test in Icarus, once (*Cutoff control*)
     - ``failures``, ``unknowns``, ``unknown_state``
     -
   * - ``flow``
     - ``fromb_ctrl`` through the stock OpenROAD flow, timed after routing at
       the slow and fast library corners, once (*Cutoff control*)
     - ``setup_slack_ns``, ``hold_slack_ns``, ``violations``,
       ``electrical_violations``
     -
   * - ``transfer``
     - the drawn core of integrator 1 between its neighbours on transistors
       (``signoff/fromb_int1_core.toml``), four legs of six periods at
       +-0.1 V on the input and then on the feedback branch, each sample read
       5 ns before p1 falls through half the supply
     - ``ratio_error_pct``, the worst branch against 7/39; from the simulated
       netlist, each summing node's wiring capacitance to every gate-side net
       and to the other node, and the worst of them, ``sum_coupling_ff``
     - 8.4 us, 12 us

The frozen-phase decks tie each OTA's loops at DC only, through 1 GH inductors:
each output to the summing node that it drives back, through a source equal to
the transient's output-to-node difference, and each CMFB node to the mean of its
outputs, through a source equal to the transient's difference. Their ``.op`` is
compared with the transient at every OTA node, and a difference over 10 mV voids
the run.

The sampled terms of the noise estimate stop at 1 GHz, because above it the
terminal density of a gate capacitor flattens into its own series-resistance
noise, which the stored charge does not see. The sweep runs on to 100 GHz, and a
density that still falls by more than ten times between 1 and 100 GHz (faster than
f^-1/2) voids the run, because a network still rolling off falls as f^-1 or faster.
The floor left out, from 1 to 100 GHz, is printed for every probe as
``probe_NAME_PHASE_floor_uvrms``. The floor left inside the band makes the estimate
pessimistic by some 10%.

Record lengths
--------------

THD over one tone period and psr over one ripple period were read on the raw files
of longer records made with the same decks lengthened (121 us for thd, 131 us for
psr) at typ with two mismatch samples. One period against two moved THD by at most
0.06 dB (-82.88 against -82.94 dBc nominal) and one ripple period against three
moved psr by at most 0.04 dB (71.10 against 71.06 dB). The tolerance stated for
both is 0.2 dB. Those runs used the first clock generator and the schematic core.

Offset over 100 samples
-----------------------

``make offset-mc OFFSET_JOBS=8`` ran the offset bench at typ with 100 fixed-seed
mismatch samples (``signoff sim signoff/fromb.toml offset --corner typ --samples 100``
on the sources of commit 5b413d7, with the cutoff banks parked, the extracted core and
the common-mode buffer, 100.7 minutes of bench runs and 13.1 minutes on 8 cores), and
``scripts/offset_mc.py`` read each sample's signed output offset. All 100 samples gave
a figure: the mean is 0.32 mV, the sigma 3.18 mV against the 4 mV budget, and the
worst sample 7.86 mV (sample 64). Two earlier runs lost samples to "timestep too
small" at node clk, before the clock generator's inner nodes had their wire loads
(*Design notes*, *Simulator stops at the clock pin*); in this run none stopped.
``scripts/datasheet_plots.py`` draws them in ``doc/offset_histogram.png``. The run is
made once, outside CI.

CPU time a run
--------------

Each run is one ngspice thread, except a run of the model bench, which runs its
transistor step as a second process beside its block runs and model, and a run of
the thd bench, which runs the model's block runs and build beside its deck. The
model's part adds some 34 s of CPU to a thd run at typ (the OTA fit 13.8 s, of
which the common-mode staircase 7.7 s, the C-V sweep about 1 s and the Verilator
build 18.7 s, each measured alone).
``scripts/bench_times.py`` takes the time of each run from its run folder (from the
deck's writing to the last file written), which for the model bench is its wall time,
not its CPU time, and ``.ci/run`` prints that table and the CPU time of the whole run.

The figures below are from the CI run on a clean clone of commit d877ae0, whose
benches and sources are the ones described here (``bash .ci/run`` with an empty HOME
on this 8-core machine, nothing else running): 30.2 minutes on 8 cores and 208.6
CPU-minutes in all (206.9 user and 1.7 system, of everything that CI ran), over CI's
30 minutes; the bench runs' times add up to 201.0 minutes. The run before it, on a
clean clone of commit 5b413d7, whose decks differ only in comments, took 25.7 minutes
and 175.1 CPU-minutes (bench runs 168.0 minutes), and the CI run of commit 9814ba9
26.5 minutes and 186.3 CPU-minutes: the same work varies by up to 19% from run to run
on this machine, and at its slow end CI has no margin left under its 30 minutes. A
machine of the same kind elsewhere ran the built specification in two thirds of this
machine's CPU time. The Filter column is the simulated time of the whole filter, each
run's transient stop times its runs, which does not change with the machine: 1798 us
in all, of which the six deck benches (psr, thd, powerup, f3db, offset and power) take
1456 us against 1519 us at the built specification, and the command benches (code
switch, model, noise and stability) 342 us.

.. bench times: written by scripts/bench_times.py --rst, do not edit

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Least, s
     - Most, s
     - Sum, min
     - Filter, us
   * - ``fromb/clkgen``
     - 4
     - 23
     - 26
     - 1.7
     - 0.0
   * - ``fromb/codeswitch``
     - 1
     - 470
     - 470
     - 7.8
     - 115.5
   * - ``fromb/cv``
     - 4
     - 1
     - 1
     - 0.1
     - 0.0
   * - ``fromb/f3db``
     - 4
     - 186
     - 254
     - 14.5
     - 132.0
   * - ``fromb/flow``
     - 1
     - 94
     - 94
     - 1.6
     - 0.0
   * - ``fromb/logic``
     - 1
     - 35
     - 35
     - 0.6
     - 0.0
   * - ``fromb/lvlshift``
     - 4
     - 2
     - 4
     - 0.2
     - 0.0
   * - ``fromb/model``
     - 4
     - 188
     - 258
     - 14.2
     - 132.0
   * - ``fromb/noise``
     - 4
     - 69
     - 93
     - 5.2
     - 42.0
   * - ``fromb/offset``
     - 10
     - 63
     - 98
     - 12.2
     - 121.0
   * - ``fromb/ota``
     - 4
     - 13
     - 19
     - 1.0
     - 0.0
   * - ``fromb/power``
     - 1
     - 154
     - 154
     - 2.6
     - 25.0
   * - ``fromb/powerup``
     - 4
     - 434
     - 487
     - 30.8
     - 326.0
   * - ``fromb/psr``
     - 12
     - 256
     - 328
     - 58.7
     - 588.0
   * - ``fromb/ref``
     - 4
     - 26
     - 31
     - 1.8
     - 0.0
   * - ``fromb/stability``
     - 4
     - 77
     - 123
     - 6.5
     - 42.0
   * - ``fromb/stability_code11``
     - 1
     - 73
     - 73
     - 1.2
     - 10.5
   * - ``fromb/startup``
     - 8
     - 3
     - 12
     - 0.9
     - 0.0
   * - ``fromb/thd``
     - 4
     - 359
     - 474
     - 27.2
     - 264.0
   * - ``fromb/vcmbuf``
     - 18
     - 13
     - 33
     - 7.6
     - 0.0
   * - ``fromb_int1_core/transfer``
     - 4
     - 63
     - 74
     - 4.7
     - 0.0
   * - all
     - 101
     -
     -
     - 201.0
     - 1798.0

.. end of bench times
