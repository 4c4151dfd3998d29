Real-number model
=================

``model/fromb_model.sv`` describes the filter by its charge equations. It keeps
the voltages of both OTA outputs and both summing nodes of each integrator, and
it updates them once at each edge of ``clk``. The two integrators form the
Fleischer-Laker loop of ``fromb.design``, with bottom-plate sampling in p1 and
charge transfer in p2. Every capacitor is the unit gate capacitor, whose fitted
C-V curve gives the charge that it holds. The model's parameters come from
block runs at the corner being modelled, so the model follows the corner's
OTA and capacitors and not a typical guess.

Equations
---------

A capacitor of ``n`` units with ``V`` across it (gate less the 0.5 V plate)
holds the charge

.. math::

   q(n, V) = n C_0 \left( \Delta + \frac{a_1}{2} \Delta^2 + \frac{a_2}{3} \Delta^3 \right),
   \qquad \Delta = V - V_R

which is the integral of :math:`C(V) = C_0 (1 + a_1 \Delta + a_2 \Delta^2)`.
``C0``, ``a1`` and ``a2`` are the coefficients that ``fromb.cvfit`` fits about
the bias ``VR``, so the model's HD2 and HD3 come from the same fit that
``make cv`` prints. Each summing node also carries the 0.5 V plates'
capacitance to the substrate (``BOTTOM_SHARE`` of ``C0`` a unit) and the OTA's
input capacitance, both linear.

The charge on a summing node at voltage ``v`` is

.. math::

   Q = -q(N_F, v_o - v) - q(N_B, v_{cmo} - v) + (N_F + N_B) s C_0 v + C_{in} v

with ``N_F`` the integrating units and joined banks, ``N_B`` the branch units
joined to the node (none in p1, both branches in p2) and ``s`` the bottom share.
When p1 ends, every branch's bottom plate is left floating with the charge
:math:`-q(n, v_g - v_{cmi}) + n s C_0 v_{cmi}`, where ``v_g`` is the voltage on
its gate: the input for integrator 1's input branch, the other side's filter
output for both feedback and damping branches, and integrator 1's output for the
coupling branch. When p2 ends, that charge has joined the summing node.

In each phase the OTA balances the two summing nodes of its integrator against
its differential output ``d``:

.. math::

   d = A(d) (v_n - v_p), \qquad A(d) = 10^{(G_0 - k (d/2)^2)/20}

with the outputs at :math:`v_{cmo} \pm d/2`, because the CMFB holds the common
mode. ``G0`` is the OTA's DC gain and ``k`` its droop with output level a side.
The settled ``d`` is found with both nodes' charges held, and it is clipped at
the output limits ``SWING_LOW`` and ``SWING_HIGH``. The output then settles
from its value at the start of the phase with one pole:

.. math::

   d_{end} = d_{settled} + (d_{start} - d_{settled}) e^{-2 \pi \, GBW \, \beta \, t_s}

where ``beta`` is the feedback factor of that integrator in that phase, the
integrating capacitance over everything on the summing node, and
``t_s = 235 ns`` is the half period less the non-overlap and the delayed edges.
The summing nodes then take the voltages that their charges give.

Cutoff banks
------------

Bank ``k`` has weight 2^k: 31 and 62 units a side on integrator 1, 15 and 30
on integrator 2, as ``fromb.design.choose_banks`` gives them. A bank that joins
was parked on the ladder's taps, so it brings only its bias charge, the
integrator's signal charge is shared with it and the output scales down (by
16/31 on integrator 2 for bank 0). A bank that leaves takes its share of the
charge, so the output does not move. Bank changes are taken at each clock edge,
after that edge's phase. A bank with ``bank_join`` and ``bank_park`` both high
shorts its integrators to the ladder: the model calls ``$error``, sets its
``shorted`` flag and counts the clock edges at which it is seen in
``short_count``, and it ties both integrators' outputs to vcmo and their summing
nodes to vcmi. Verilator stops at the ``$error``, Icarus prints it and runs on.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - ``clk``
     - input logic
     - the 2 MHz filter clock, p1 while high
   * - ``vinp``, ``vinn``
     - input real
     - input voltages, common mode 2.2 V, read as ``clk`` falls
   * - ``bank_join[1:0]``
     - input logic
     - bank k joined to both integrators when bit k is 1
   * - ``bank_park[1:0]``
     - input logic
     - bank k on the ladder taps when bit k is 1
   * - ``voutp``, ``voutn``
     - output real
     - filter outputs, updated at each edge of ``clk``

Parameters
----------

Every parameter has a typical default. The model bench passes all of them with
Verilator's ``-G``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``VDD``, ``VCMO_SHARE``, ``VCMI_SHARE``, ``INPUT_COMMON``
     - supply, vcmo and vcmi as shares of it, input common mode
     - the corner, 2/3, 0.152, 2.2 V
   * - ``UNIT_CAP``, ``CV_BIAS``, ``CV_A1``, ``CV_A2``
     - unit capacitance and its C-V coefficients about the bias
     - C-V of ``fromb_capunit`` at vcmo - vcmi with its plate at vcmi, fitted
       over +-0.3 V
   * - ``BOTTOM_SHARE``
     - 0.5 V plate to substrate, a share of ``UNIT_CAP``
     - the same run, the substrate current with the plate driven
   * - ``OTA_GAIN_DB``, ``OTA_DROOP_DB``
     - DC gain at the common mode, droop in dB/V^2 of level a side
     - ``benches/ota_fit.sp``, gain against differential output level
   * - ``SWING_LOW``, ``SWING_HIGH``
     - output limits
     - vocm -+ the level a side at which the gain is 6 dB down
   * - ``OTA_GBW``
     - unity-gain bandwidth at the bench's 3 pF load
     - ``benches/ota_fit.sp``, loop by voltage and current injection
   * - ``OTA_INPUT_CAP``
     - OTA input capacitance
     - the bench's feedback factor at 1 MHz less its own capacitors
   * - ``INTEGRATING1`` to ``FEEDBACK2``, ``BANK1``, ``BANK2``
     - units a side
     - ``fromb.design``

The droop fit takes a point whose gain lies above the common-mode gain as no
droop. At slow one half's output conductance crosses zero near 0.6 V a side and
the differential gain peaks, which the model does not count as extra gain. The
output limits are symmetric because they come from the differential sweep,
which is the only way the filter drives its OTAs.

The feedback factor is read at 1 MHz, far above the band in which the bench's
1 GH ties act.

Agreement with the transistors
------------------------------

The bench ``model`` (``scripts/model.py``, ``signoff sim signoff/fromb.toml
model --corner CORNER``) runs the OTA and C-V decks through signoff's header and
netlist, builds the model in Verilator in a temporary folder, runs the step of
the ``f3db`` bench on it (100 mV at 15 us, sampled as ``clk`` falls, analysed by
``fromb.stepresponse``), and runs ``benches/f3db.sp`` again on transistors
through the same header and netlist, as a second process beside the block runs
and the model, since it needs nothing of their fit. ``f3db_error_pct`` is the magnitude of the
difference over the transistors' figure. ``thd_2vpp_dbc`` is the model's THD at
2 Vpp differential output and 25 kHz, four coherent periods after 100 us, with
the input set from the model's own gain at 25 kHz. It is run at the corner's own
supply, and its row is held at typical (3.3 V) only.

The figures below are from the CI run on a clean clone of commit ee2be56
(``signoff run signoff/fromb.toml``, SIGNOFF PASS), on the schematic with the
first integrator's merged extraction and the cutoff banks parked in the
transistors' run. The bench's CPU time is in *Benches*.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_hot
     - fast
   * - model f3db, kHz
     - 100.044
     - 99.428
     - 99.301
     - 100.356
   * - transistor f3db, kHz
     - 99.963
     - 99.678
     - 99.572
     - 100.172
   * - ``f3db_error_pct`` (limit 2)
     - 0.082
     - 0.250
     - 0.272
     - 0.184
   * - model f3db at code 01, kHz
     - 50.20
     - 49.92
     - 49.86
     - 50.34
   * - model f3db at code 10, kHz
     - 33.57
     - 33.38
     - 33.35
     - 33.66
   * - model f3db at code 11, kHz
     - 25.22
     - 25.09
     - 25.06
     - 25.29
   * - ``thd_2vpp_dbc`` (stretch -55, typ only)
     - -79.1
     - -74.4
     - -20.8
     - -70.4
   * - ``ota_swing_v``, V a side
     - 0.531
     - 0.648
     - 0.404
     - 0.529
   * - ``ota_gain_db``
     - 77.2
     - 75.7
     - 79.4
     - 72.5
   * - ``ota_gbw_mhz``
     - 18.7
     - 18.5
     - 16.6
     - 21.5
   * - ``cv_a1``, 1/V
     - 0.0526
     - 0.0681
     - 0.0845
     - 0.0326
   * - ``cv_a2``, 1/V^2
     - -0.0454
     - -0.0785
     - -0.0843
     - -0.0241
   * - ``cv_bottom_share``
     - 0.259
     - 0.266
     - 0.286
     - 0.238
   * - ``beta_int2_p2``
     - 0.363
     - 0.363
     - 0.357
     - 0.368


The model reads 0.08 to 0.27% from the transistors, and every code lies within 1% of the design script. The slowest settling,
integrator 2 in p2 at slow_hot, leaves 156 ppm. Of each run's CPU time the
transistors' f3db deck takes 2.8 to 3.5 minutes of wall time beside the rest,
which (block runs, Verilator build and model runs) ends in about half a minute. At slow_hot the output limit is 0.40 V a
side at 3.0 V, so 2 Vpp clips there, and the THD figure of that corner is not a
row.

The model leaves out the switches' resistance and charge injection, slewing,
the OTA's transconductance nonlinearity and noise. Its THD at 1 Vpp (-95.5 dBc
at typ) is therefore far below the transistors' (-79.5 dBc), and only the
capacitors' and the OTA gain's share of the distortion is modelled.

Output limit row and its fault
------------------------------

``model_swing`` holds ``ota_swing_v`` at 0.25 V a side or more at every corner
and ``model_swing_typ`` at 0.5 V or more at typical, from the budget of
2.2 V +-0.25 V a side at 1.0 Vpp and +-0.5 V at 3.3 V for the 2 Vpp row. The
fault ``tests/faults/bias_pcascode_replica.patch`` draws the p cascode replica
of ``fromb_bias`` at half its width. vbpc sits lower, the top sources take more
of the headroom and the output limit falls. On a copy of the worktree with the
patch and ``make netlists``, ``signoff sim signoff/fromb.toml model --corner
typ`` read ``ota_swing_v`` 0.459 V (``model_swing_typ`` missed),
``thd_2vpp_dbc`` -28.2 dBc and ``f3db_error_pct`` 0.081%, with the OTA gain
still 77.4 dB. Halving the OTA's tail would not serve, because it moves f3db by
under 0.1% in the model and the transistors alike.

Sweep
-----

``make sweep CORNER=typ`` (``scripts/sweep.py``) runs the OTA and C-V decks at
the corner's process and temperature for each supply from 3.0 to 3.6 V in
0.1 V steps, builds the model from each fit and runs a 25 kHz tone at output
amplitudes from 0.1 to 2.5 Vpp differential. It writes
``build/sweep/CORNER/thd.csv``, ``fit.csv`` and ``thd.png``. The amplitude is
the output that the model's small-signal gain at 25 kHz gives, so a clipped run
reads a smaller fundamental. The run at typ below was made at commit 36a74eb,
whose OTA, bias and unit capacitor are those of the current circuits, and took
3.2 minutes of CPU. ``doc/sweep_typ.png`` is its ``thd.png``. It is not part of CI.

.. list-table:: THD in dBc at typ, model
   :header-rows: 1

   * - vdd, V
     - swing, V a side
     - 0.5 Vpp
     - 1.0 Vpp
     - 1.5 Vpp
     - 2.0 Vpp
     - 2.2 Vpp
     - 2.5 Vpp
   * - 3.0
     - 0.517
     - -106.7
     - -95.2
     - -89.4
     - -86.7
     - -31.0
     - -21.8
   * - 3.1
     - 0.524
     - -112.8
     - -101.9
     - -97.3
     - -94.6
     - -33.1
     - -22.4
   * - 3.2
     - 0.532
     - -115.0
     - -101.6
     - -92.1
     - -83.8
     - -36.0
     - -23.1
   * - 3.3
     - 0.531
     - -108.6
     - -95.5
     - -86.6
     - -79.1
     - -35.5
     - -23.0
   * - 3.4
     - 0.517
     - -104.4
     - -91.4
     - -82.7
     - -75.5
     - -31.0
     - -21.7
   * - 3.5
     - 0.500
     - -101.2
     - -88.2
     - -79.6
     - -47.0
     - -27.3
     - -20.4
   * - 3.6
     - 0.486
     - -99.0
     - -86.1
     - -77.5
     - -36.8
     - -25.2
     - -19.5

Below the output limit the THD is the third harmonic of the capacitors and of
the OTA's gain droop, whose two parts can have opposite signs. Above 2 Vpp every
supply clips. At 3.5 and 3.6 V the fitted limit is under 0.5 V a side, so 2 Vpp
already clips there.

.. image:: sweep_typ.png
