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

A capacitor of ``n`` units with ``V`` across it (gate less the 0.5 V plate) is
held in strong inversion, where its capacitance follows

.. math::

   C(V) = C_\infty \left( 1 - \frac{m}{V - V_T} + p \, (V - V_R) \right)

and holds the charge

.. math::

   q(n, V) = n C_\infty \left( (V - V_R) - m \ln \frac{V - V_T}{V_R - V_T}
             + \frac{p}{2} (V - V_R)^2 \right)

above its value at the bias ``VR``. The term in ``m`` is the inversion charge's
own law, with ``m`` near :math:`2 \phi_t`, and ``p`` is a small linear residue of
the gate's depletion and the charge centroid. ``UNIT_CAP`` is ``C`` at ``VR``,
so :math:`C_\infty = C_0 / (1 - m / (V_R - V_T))`. The law is fitted from the
corner's C-V sweep over the whole swing of every capacitor: ``CV_SWING`` (0.5 V,
the 2 Vpp row) beyond the lowest and the highest bias. At 3.0 V the input branch
samples the 2.2 V input common mode while every other gate sits at vcmo, so its
capacitors sit 0.2 V above the others and the window reaches 0.7 V above ``VR``;
at 3.6 V they sit 0.2 V below. Over these windows the law leaves 12 to 44 ppm rms,
where a quadratic in ``V - VR`` leaves 0.1 to 0.3%, and a quadratic fitted over
+-0.3 V and used out to +0.45 V misses the curvature of the capacitors at the
higher bias, which sets the loss of cancellation between branches at 3.0 V.
``CV_A1`` and ``CV_A2`` of earlier fits are printed as ``cv_a1`` and ``cv_a2``, the
law's coefficients about ``VR``. Each summing node also carries the 0.5 V plates'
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
its differential output ``d``. The fit gives the incremental gain
:math:`A(x) = 10^{(G_0 - k (x/2)^2)/20}` at each output level, so the input that
holds the output at ``d`` is its integral

.. math::

   v_n - v_p = \int_0^d \frac{dx}{A(x)}
             = 10^{-G_0/20} \sum_{j \ge 0} \frac{\alpha^j d^{2j+1}}{j! \, (2j+1)},
   \qquad \alpha = \frac{k \ln 10}{80}

``G0`` is the OTA's DC gain and ``k`` its droop with output level a side. Taking
``d = A(d) (v_n - v_p)`` instead, as the first model did, counts the droop's cubic
term three times over.

The outputs sit at :math:`v_{cm} \pm d/2`, and the common mode is not fixed. The
switched-capacitor CMFB holds the summed charge of its MOS-gate capacitors from
each output to the CMFB node, so with ``L = d/2`` the outputs' common mode obeys
:math:`q_c(V_c + \delta + L) + q_c(V_c + \delta - L) = 2 q_c(V_c)`. For a
capacitor of the law above this gives, to first order in its slope,

.. math::

   v_{cm} = v_{cmo} + \frac{m_c}{2} \ln\left( 1 - \frac{L^2}{x_c^2} \right)

a fall of :math:`(m_c / 2)(L / x_c)^2` at small levels, which grows as ``L``
nears ``x_c``. ``CMFB_SLOPE`` (``m_c``) and ``CMFB_OVERDRIVE`` (``x_c``) are
fitted to a staircase of output levels in ``benches/ota_fit.sp``, with the
CMFB acting: from the settled state 0.1 pC is put into each summing node every
2 us, about 50 mV a side, and each level's common mode is read in p1 before the
next step. The fit takes the levels up to ``CMFB_FIT_LEVEL`` (0.35 V a side),
past the 1 Vpp swing and inside every corner's output limit. The overdrive is
an effective one: near threshold the CMFB capacitors fall faster than the law.
Beyond 0.975 ``x_c`` the level is held there.

This common mode follows the signal at twice its frequency, and because every
capacitor's C rises with V (``a1`` of 0.03 to 0.08 /V), the same shift of both
sides changes the two sides' charges by :math:`C_0 a_1 d \, \delta`. A shift
of :math:`\delta_2 \cos 2\omega t` then puts a third harmonic of about
:math:`a_1 \delta_2 / 2` on the charge that each branch transfers, which is the
distortion that sets the filter's THD at every corner (*Sources of distortion*).

The settled ``d`` is found with both nodes' charges held, and it is clipped at
the output limits ``SWING_LOW`` and ``SWING_HIGH``. The output then settles from
its value at the start of the phase with one pole:

.. math::

   d_{end} = d_{settled} + (d_{start} - d_{settled}) e^{-2 \pi \, GBW \, \beta \, t_s}

where ``beta`` is the feedback factor of that integrator in that phase, the
integrating capacitance over everything on the summing node, and
``t_s = 235 ns`` is the half period less the non-overlap and the delayed edges.
The summing nodes then take the voltages that their charges give.

Sources of distortion
---------------------

The transistors' THD is their third harmonic at every corner (HD2 lies 35 dB or
more below it). On the records of the thd bench at commit 4e1a5de, the outputs'
common mode carries a component at twice the tone of 1.37 mV at typ, 5.44 mV at
slow, 3.08 mV at slow_hot and 0.59 mV at fast, while vcms carries 0.04 to 0.47 mV,
so it comes from the OTAs' CMFB and not from the reference. The following runs
of the thd deck at typ, made by hand from that commit's deck, show that the
distortion is static and not numerical:

.. list-table::
   :header-rows: 1

   * - Run at typ
     - THD, dBc
   * - the bench as it is, 1.0 Vpp
     - -84.8
   * - clock at 1 MHz and tone at 12.5 kHz, so every phase has twice the time
     - -85.1
   * - reltol 1e-4 in place of 1e-3
     - -86.0
   * - 0.5 Vpp
     - -94.1

A slower clock leaves the THD where it was, so settling, slewing, the OTA's
transconductance and the switches' resistance do not set it. Halving the level
lowers it by 9.2 dB, near the 12 dB of a third-order term. With the model's
terms taken one at a time from the same block fits at 1 Vpp:

.. list-table::
   :header-rows: 1

   * - Model at 1 Vpp, THD in dBc
     - typ
     - slow
     - slow_hot
     - fast
   * - first model (quadratic C-V over +-0.3 V, gain droop as A(d))
     - -95.5
     - -86.6
     -
     -
   * - C-V law over the swing and the OTA's integral, common mode fixed
     - -101.4
     - -76.7
     - -77.3
     - -82.5
   * - with the common-mode law
     - -85.4
     - -69.0
     - -71.1
     - -84.0
   * - transistors
     - -84.8
     - -68.1
     - -70.3
     - -80.4

At typ every capacitor holds the same bias, the capacitors' own third harmonic
cancels between branches and the common-mode term sets the THD. At 3.0 V the
branches sit at 1.54, 1.64 and 1.74 V, the cancellation is lost in part, and the
common-mode term adds 6 to 8 dB to it. At 3.6 V the common mode moves little
(1.0 mV at 0.25 V a side) and partly cancels the capacitors' term. The switches'
charge injection and resistance are not modelled: bottom-plate sampling leaves
their charge independent of the signal to first order, the slow-clock run shows
no settling term, and the model lies within 1 dB of the transistors at typ, slow
and slow_hot without them. At fast it reads 3.6 to 3.9 dB better than the
transistors, against the 3 dB of the row ``thd_model_gap``, which stays open at
that corner. The model's common mode at twice the tone reads 11 to 25% below the
transistors' (25% at fast), because the common-mode loop does not settle within
a phase and the held sample still carries part of each edge's kick, which the
OTA bench's staircase does not see. A law fitted to integrator 2 run in the
filter's own setting brought that ripple within 6% at every corner and the gap
to 0.04 to 0.44 dB at typ, slow and slow_hot, but widened it to 4.1 dB at fast,
and was not kept (*Design notes*, *Real-number model*). Against that model the
transistors' third harmonic at fast lies at 134 degrees and the model's at 147,
each against three times the fundamental's phase, and the difference is a
component of -88 dBc at 114 degrees that the model lacks, 41 degrees from the
capacitors' own term and 109 degrees from the common-mode term. It was not
traced.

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
   * - ``UNIT_CAP``, ``CV_BIAS``
     - unit capacitance at the bias, the bias ``VR``
     - C-V of ``fromb_capunit`` with its plate at vcmi, ``VR`` = vcmo - vcmi
   * - ``CV_THRESHOLD``, ``CV_SLOPE``, ``CV_LINEAR``
     - ``VT``, ``m`` and ``p`` of the strong-inversion law
     - the same sweep, from 0.5 V below the lowest bias to 0.5 V above the
       highest (``fromb.modelfit.capacitor_window``)
   * - ``BOTTOM_SHARE``
     - 0.5 V plate to substrate, a share of ``UNIT_CAP``
     - the same run, the substrate current with the plate driven
   * - ``OTA_GAIN_DB``, ``OTA_DROOP_DB``
     - DC gain at the common mode, droop in dB/V^2 of level a side
     - ``benches/ota_fit.sp``, gain against differential output level
   * - ``CMFB_SLOPE``, ``CMFB_OVERDRIVE``
     - ``m_c`` and ``x_c`` of the common-mode law
     - ``benches/ota_fit.sp``, the common-mode staircase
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

The figures below are from the CI run on a clean clone of commit 5b413d7
(``signoff run signoff/fromb.toml``, SIGNOFF OPEN on ``thd_model_gap`` alone), on the schematic with the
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
     - 100.045
     - 99.468
     - 99.336
     - 100.347
   * - transistor f3db, kHz
     - 100.187
     - 99.636
     - 99.531
     - 100.439
   * - ``f3db_error_pct`` (limit 2)
     - 0.142
     - 0.169
     - 0.196
     - 0.091
   * - model f3db at code 01, kHz
     - 50.20
     - 49.94
     - 49.87
     - 50.34
   * - model f3db at code 10, kHz
     - 33.57
     - 33.39
     - 33.35
     - 33.66
   * - model f3db at code 11, kHz
     - 25.22
     - 25.09
     - 25.06
     - 25.29
   * - ``thd_2vpp_dbc`` (stretch -55, typ only)
     - -69.7
     - -53.8
     - -21.2
     - -72.3
   * - ``ota_swing_v``, V a side
     - 0.537
     - 0.654
     - 0.412
     - 0.528
   * - ``ota_gain_db``
     - 77.3
     - 75.8
     - 79.4
     - 72.7
   * - ``ota_gbw_mhz``
     - 18.7
     - 18.5
     - 16.6
     - 21.5
   * - ``cv_a1``, 1/V
     - 0.0502
     - 0.0626
     - 0.0796
     - 0.0314
   * - ``cv_a2``, 1/V^2
     - -0.0425
     - -0.0698
     - -0.0776
     - -0.0227
   * - ``cv_bottom_share``
     - 0.259
     - 0.266
     - 0.286
     - 0.238
   * - ``beta_int2_p2``
     - 0.363
     - 0.362
     - 0.356
     - 0.368


The model reads 0.09 to 0.20% from the transistors, and every code lies within 1% of the design script. The slowest settling,
integrator 2 in p2 at slow_hot, leaves 157 ppm. Of each run's CPU time the
transistors' f3db deck takes 2.8 to 3.5 minutes of wall time beside the rest,
which (block runs, Verilator build and model runs) ends in about half a minute. At slow_hot the output limit is 0.40 V a
side at 3.0 V, so 2 Vpp clips there, and the THD figure of that corner is not a
row.

The model leaves out the switches' resistance and charge injection, slewing,
the OTA's transconductance nonlinearity, the common-mode loop's settling within
a phase and noise. Its THD at 1 Vpp lies within 1 dB of the transistors' at typ,
slow and slow_hot and some 3.7 dB below them at fast (the thd bench), and
``make sweep`` prints that list with every run while the row ``thd_model_gap``
stays open.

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
reads a smaller fundamental. The run at typ below was made on the sources of
commit 5b413d7 and took 4.4 minutes of CPU. ``doc/sweep_typ.png`` is its ``thd.png``. It is not part of CI.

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
     - 0.540
     - -86.2
     - -73.1
     - -64.0
     - -52.1
     - -38.2
     - -23.6
   * - 3.1
     - 0.532
     - -89.4
     - -76.5
     - -67.8
     - -59.4
     - -35.2
     - -23.0
   * - 3.2
     - 0.539
     - -92.4
     - -79.9
     - -72.0
     - -65.7
     - -38.7
     - -23.7
   * - 3.3
     - 0.537
     - -98.4
     - -85.6
     - -77.2
     - -69.7
     - -37.6
     - -23.5
   * - 3.4
     - 0.521
     - -102.5
     - -90.2
     - -82.8
     - -77.2
     - -31.9
     - -22.1
   * - 3.5
     - 0.502
     - -99.7
     - -87.2
     - -79.4
     - -50.5
     - -27.7
     - -20.6
   * - 3.6
     - 0.487
     - -95.0
     - -82.4
     - -74.4
     - -37.5
     - -25.4
     - -19.6

Below the output limit the THD is the third harmonic of the capacitors, of the
output common mode and of the OTA's input, whose parts can have opposite signs. Above 2 Vpp every
supply clips. At 3.5 and 3.6 V the fitted limit is under 0.5 V a side, so 2 Vpp
already clips there.

.. image:: sweep_typ.png
