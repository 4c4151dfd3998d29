Fromb datasheet
===============

Fromb is a fully differential switched-capacitor biquad for IHP SG13G2. It is a
second-order Butterworth low-pass, clocked at 2 MHz, that serves as the antialias
filter ahead of a delta-sigma converter. Its -3 dB frequency is 100 kHz at code 00
and can be set to 50, 33.3 or 25 kHz by a two-bit code. Every capacitor is the gate of
an ``sg13_hv_nmos`` held in strong inversion, with the gate on the 2.2 V side and the
joined source and drain on the 0.5 V side, so the filter needs no MIM mask. Every
path is differential, which cancels the gate capacitors' second harmonic.

Function
--------

::

               vdd
                |
            fromb_ref ---- vcmo (2/3 vdd), vcmi (0.152 vdd); unfiltered taps tapg, taps
            fromb_vcmbuf - vcms, vcmo buffered
            fromb_bias --- vbp vbpc vbnc vbn

   inp/inn --> fromb_int1_core --> fromb_ota --> fromb_int2_core --> fromb_ota --> outp/outn
                     |   ^                             |   ^                          |
               fromb_bank1 +--------- output feedback --- fromb_bank2 --- damping ----+

   clk --------> fromb_clkgen --> p1 p1d p2 p2d and complements
   fc_load, fc_sel --> fromb_ctrl --> bank_join, bank_park --> 4 x fromb_lvlshift --> banks

The two integrators form a low-Q Fleischer-Laker loop with bottom-plate sampling.
Integrator 1 sums the sampled input and the sampled output, and integrator 2
integrates integrator 1's output and carries the damping branch. The output is
valid at the end of p1, when integrator 2 holds, and the converter samples it as p1
falls. The sampling and feedback gates of both integrators and both OTAs' CMFB
capacitors switch against vcms, a buffered copy of vcmo, so the 2.2 V input common
mode does not pump vcmo's low-pass and the output common mode sits at 2/3 vdd.

Each integrator has two banks of integrating-capacitor units (31 and 62 units beside
integrator 1's 39, 15 and 30 beside integrator 2's 16). A joined bank lies in parallel
with its integrating capacitor. A parked bank has its gate on the ladder's unfiltered
2/3 tap and its source and drain on its unfiltered 0.152 tap, so it keeps its bias,
loads no OTA and stays off the filtered references. The banks' own weights hold Q
near 0.70 at every code, and the damping branch is fixed.

Pins
----

.. list-table:: fromb_biquad
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range
   * - ``vdd``
     - supply
     - analog
     - 3.0 to 3.6 V
   * - ``vdd_dig``
     - supply
     - digital
     - 1.08 to 1.32 V
   * - ``vss``
     - ground
     -
     - 0 V
   * - ``clk``
     - input
     - vdd_dig
     - 2 MHz, 50% duty
   * - ``inp``, ``inn``
     - input
     - vdd
     - common mode 2.2 V, 1.0 Vpp differential nominal
   * - ``outp``, ``outn``
     - output
     - vdd
     - common mode 2/3 vdd, into 0.6 pF a side switched at 2 MHz
   * - ``bank_join0``, ``bank_join1``
     - input
     - vdd_dig
     - from ``fromb_ctrl``
   * - ``bank_park0``, ``bank_park1``
     - input
     - vdd_dig
     - from ``fromb_ctrl``

.. list-table:: fromb_ctrl (standard cells on vdd_dig)
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``clk``
     - input
     - vdd_dig
     - the filter clock
   * - ``rst_n``
     - input
     - vdd_dig
     - asynchronous reset, low active, released through two flip-flops
   * - ``fc_load``
     - input
     - vdd_dig
     - write strobe, asynchronous to ``clk``, rising edge
   * - ``fc_sel[1:0]``
     - input
     - vdd_dig
     - cutoff code, valid 10 ns either side of the rising edge of ``fc_load``
   * - ``bank_join[1:0]``, ``bank_park[1:0]``
     - output
     - vdd_dig
     - bank switch lines, to ``fromb_biquad``
   * - ``ready``
     - output
     - vdd_dig
     - high once the filter and references have settled after a write or a reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - analog supply ``vdd``
     - 3.0 to 3.6 V, 3.3 V typical
   * - digital supply ``vdd_dig``
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - -40 to 105 C
   * - clock
     - 2 MHz, 1 ns edges, through 100 ohm and 1 pF
   * - input
     - common mode 2.2 V, 500 ohm a side
   * - load
     - 0.5 pF of MOS gate a side, sampled in p1 and reset in p2, plus 0.1 pF of wiring
   * - writes of ``fc_sel``
     - at least 4 clk periods apart

The sign-off corners are typ (tt, 3.3 V, 27 C, vdd_dig 1.2 V), slow (ss, 3.0 V,
-40 C, wcs passives, 1.08 V), slow_hot (ss, 3.0 V, 105 C, wcs, 1.08 V) and fast (ff,
3.6 V, -40 C, bcs, 1.32 V).

Cutoff codes
------------

.. list-table::
   :header-rows: 1

   * - ``fc_sel``
     - Banks joined
     - Units, integrator 1 / 2
     - Design -3 dB, kHz
     - Q
   * - 00
     - none
     - 39 / 16
     - 100.10
     - 0.704
   * - 01
     - bank 0
     - 70 / 31
     - 50.22
     - 0.700
   * - 10
     - bank 1
     - 101 / 46
     - 33.58
     - 0.699
   * - 11
     - both
     - 132 / 61
     - 25.23
     - 0.698

The design figures are those of ``python3 -m fromb.design``. Code 00 is measured on
transistors at every corner. The other codes are measured on the model at every
corner, because a transistor record grows as 1/fc, and code 11 once on transistors
at typ, with ``fromb_ctrl`` switching the banks during the run (the 25 kHz gain of
the ``codeswitch`` bench, against -3 dB within 0.5 dB).

A write is loaded on the sixth clk edge after ``fc_load`` rises, and writes closer
together, or made while clk is stopped, leave the last code in force. A joining bank
first opens its park switches, and its join switches close one clk period later. A
leaving bank first opens its join switches, and its park switches close one clk
period later. ``ready`` falls as ``fc_load`` rises and rises 256 clk periods (128 us)
after the load. *Cutoff control* gives the timing in full.

Power-up
--------

The filter needs no initial condition. From a 1 us supply ramp the beta multiplier's
start-up brings the bias up, the clock generator's latch settles with p2 high while
clk is low, and the CMFB loops bring both OTAs to their output common mode. The
``powerup`` bench times the output until its common mode stays within 10 mV and its
differential output within 2 mV of their final values, and ``ref`` times vcmo and
vcmi to 1 mV, both with the parked banks on the taps. After reset ``fromb_ctrl``
holds code 00 (banks parked) and raises ``ready`` on the 264th clk edge after
``rst_n`` rises, 132 us, beyond both.

Results
-------

The table is written by ``scripts/results_table.py`` from the run that it names, the
CI run on a clean clone of commit ee2be56. The
first integrator's core is simulated from its extracted layout (each capacitor's
units merged into one kit device, with all of Magic's capacitance), and every other
block from its schematic with estimated wire loads. Rows marked model come from the
real-number model, fitted at the same corner to block runs of the schematic. Noise is
an estimate from ``.noise``. Where a corner has several runs (mismatch samples, ramp
times) the range is given.

<!-- corners: generated by scripts/results_table.py, do not edit -->

Run: `signoff run signoff/fromb.toml`, signoff 1.6c, finished 2026-12-24 02:14 UTC, verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Source
     - typ
     - slow
     - slow_hot
     - fast
   * - -3 dB frequency, transistors
     - kHz
     - transistors
     - 99.96
     - 99.68
     - 99.57
     - 100.2
   * - THD at 25 kHz and 1.0 Vpp differential output, transistors with the extracted first-integrator array
     - dBc
     - transistors
     - -79.7
     - -68.04
     - -71.84
     - -85.32
   * - 50 mV-peak 30 kHz ripple on the 3.3 V rail to the differential output, with fixed-seed mismatch
     - dB
     - transistors
     - 70.92 to 83.03
     - 74.7 to 85.26
     - 70.78 to 78.87
     - 72.98 to 81.32
   * - integrated differential output noise, 10 Hz to 100 kHz, estimate from .noise (hold phase in band plus folded sampled terms)
     - uVrms
     - transistors
     - 119.6
     - 105.5
     - 142.8
     - 99.28
   * - differential output offset magnitude, worst of the mismatch run, no trim, typical
     - mV
     - transistors
     - 0.1068 to 6.155
     - 
     - 
     - 
   * - power from the 3.3 V supply while filtering
     - mW
     - transistors
     - 1.56
     - 
     - 
     - 
   * - model -3 dB frequency against the transistors' at the same corner
     - %
     - model
     - 0.08161
     - 0.2503
     - 0.2719
     - 0.1842
   * - THD at 25 kHz and 1.0 Vpp, transistors, typical
     - dBc
     - transistors
     - -79.7
     - 
     - 
     - 
   * - model THD at 25 kHz and 2 Vpp differential output, 3.3 V
     - dBc
     - model
     - -79.07
     - 
     - 
     - 
   * - low-frequency gain of the whole filter, transistors
     - dB
     - transistors
     - 0.01991
     - 
     - 
     - 
   * - low-frequency gain of the whole filter, transistors
     - dB
     - transistors
     - 0.01991
     - 0.05605
     - 0.07834
     - -0.03097
   * - differential loop phase margin of each OTA with its feedback network and load, in both phases
     - deg
     - transistors
     - 90.4 to 93.92
     - 90.29 to 93.65
     - 91.31 to 96.23
     - 89.35 to 91.81
   * - common-mode feedback loop phase margin of each OTA, in both phases
     - deg
     - transistors
     - 83.15 to 90.14
     - 82.91 to 90.08
     - 83.74 to 91.53
     - 82.47 to 88.76
   * - bias settled within 2% after the supply ramp ends (0 when earlier), fast and slow ramps
     - us
     - transistors
     - 0 to 0.3136
     - 0 to 0.3366
     - 0 to 0.3918
     - 0 to 0.2665
   * - bias reference current after the supply ramp, so the zero-current state fails
     - uA
     - transistors
     - 42.72
     - 32.75
     - 43.13
     - 45.08
   * - self-checking bench failures around the model
     - 
     - RTL
     - 0
     - 
     - 
     - 
   * - unknown outputs after reset in Icarus
     - 
     - RTL
     - 0
     - 
     - 
     - 
   * - worst setup slack of the routed logic at the slow and fast corners
     - ns
     - routed logic
     - 5.245
     - 
     - 
     - 
   * - worst hold slack of the routed logic at the slow and fast corners
     - ns
     - routed logic
     - 0.0999
     - 
     - 
     - 
   * - violations left after detailed routing of the logic
     - 
     - routed logic
     - 0
     - 
     - 
     - 
   * - gain at 25 kHz after fromb_ctrl moves the cutoff from code 00 to 11, one coherent tone period
     - dB
     - transistors
     - -2.894
     - 
     - 
     - 
   * - whole filter from a 1 us supply ramp with no initial conditions: output common mode within 10 mV and differential output within 2 mV of final
     - us
     - transistors
     - 27.26
     - 25.26
     - 29.26
     - 18.75
   * - differential loop phase margin of each OTA in both phases with both banks joined (code 11)
     - deg
     - transistors
     - 90.04 to 91
     - 
     - 
     - 
   * - common-mode feedback loop phase margin of each OTA in both phases with both banks joined (code 11)
     - deg
     - transistors
     - 88.22 to 89.95
     - 
     - 
     - 
   * - clock generator: least gap from a delayed phase falling to the other phase rising
     - ns
     - transistors
     - 8.266
     - 8.518
     - 13.05
     - 5.752
   * - clock generator: greatest gap from a delayed phase falling to the other phase rising
     - ns
     - transistors
     - 8.273
     - 8.522
     - 13.05
     - 5.754
   * - clock generator: least lag of a delayed phase behind its advanced phase
     - ns
     - transistors
     - 4.546
     - 4.757
     - 6.624
     - 3.369
   * - clock generator: greatest lag of a delayed phase behind its advanced phase
     - ns
     - transistors
     - 4.702
     - 4.836
     - 6.714
     - 3.438
   * - clock generator: worst excursion of any of its nodes beyond either rail
     - mV
     - transistors
     - 132.2
     - 143.4
     - 139.6
     - 108.1
   * - clock generator: slowest 10 to 90% edge at the switch load
     - ns
     - transistors
     - 1.3
     - 1.351
     - 1.853
     - 0.93
   * - control-line level shifter: worst excursion of any of its nodes beyond either rail
     - mV
     - transistors
     - 42.19
     - 37.03
     - 37.41
     - 47.4
   * - control-line level shifter: slowest input-to-output delay, a tenth of the clk period that separates park from join
     - ns
     - transistors
     - 5.821
     - 9.504
     - 10.55
     - 3.707
   * - OTA DC gain at the output common mode and 0.25 V either side
     - dB
     - transistors
     - 75.81
     - 75.05
     - 78.32
     - 70.82
   * - OTA unity-gain bandwidth with 3 pF and its feedback network on each output
     - MHz
     - transistors
     - 18.65
     - 18.51
     - 16.6
     - 21.45
   * - vcmo and vcmi within 1 mV of their final values after power-up
     - us
     - transistors
     - 75.79
     - 77.08
     - 79.85
     - 71.63
   * - unit gate capacitor: least ratio of the fitted voltage coefficient to (13b), both temperature ends and every bias
     - 
     - transistors
     - 0.9304
     - 0.9168
     - 0.9168
     - 0.9462
   * - unit gate capacitor: greatest ratio of the fitted voltage coefficient to (13b), both temperature ends and every bias
     - 
     - transistors
     - 1.003
     - 0.9834
     - 0.9834
     - 1.025
   * - unknown register bits of fromb_ctrl after reset in Icarus, with unknown and random inputs before it
     - 
     - RTL
     - 0
     - 
     - 
     - 
   * - slew, capacitance and fanout violations of the routed logic at the slow and fast corners
     - 
     - routed logic
     - 0
     - 
     - 
     - 
   * - model -3 dB frequency at cutoff code 01, 50 kHz within the 5% that the specification allows at code 00
     - kHz
     - model
     - 50.2
     - 49.92
     - 49.86
     - 50.34
   * - model -3 dB frequency at cutoff code 10, 33.3 kHz within the 5% that the specification allows at code 00
     - kHz
     - model
     - 33.57
     - 33.38
     - 33.35
     - 33.66
   * - model -3 dB frequency at cutoff code 11, 25 kHz within the 5% that the specification allows at code 00
     - kHz
     - model
     - 25.22
     - 25.09
     - 25.06
     - 25.29
   * - OTA output level a side at which the differential gain is 6 dB down, as the model takes it
     - V
     - model
     - 0.5313
     - 0.6477
     - 0.4036
     - 0.5285
   * - OTA output level a side at which the differential gain is 6 dB down, at 3.3 V for the 2 Vpp row
     - V
     - model
     - 0.5313
     - 
     - 
     - 

<!-- end of corners -->

.. figure:: response_codes.png

   Response at every corner: transistors at code 00 from the ``f3db`` step, and the
   model at every code from the same step (``scripts/datasheet_plots.py``, from the
   run named above).

.. figure:: sweep_typ.png

   Model THD at 25 kHz against output amplitude and supply at typ (``make sweep``,
   recorded in *Real-number model*).

.. figure:: offset_histogram.png

   Differential output offset over 100 mismatch samples at typ (``make offset-mc``,
   recorded in *Benches*; ``scripts/datasheet_plots.py``).

.. figure:: cv_fit.png

   C-V curve of the unit gate capacitor at slow, at both temperature ends, with the
   fit about 1.7 V (``cv`` bench of the run named above; ``scripts/datasheet_plots.py``).

.. figure:: layout.png

   The first integrator's core, 109 um by 103 um (``scripts/layout_png.py``).

Not verified
------------

- The banks, the level shifters, integrator 2's core, the OTAs, the references, the
  bias and the clock generator are simulated from their schematics. Only the first
  integrator's core is drawn and extracted.
- Codes 01 and 10 were not run on transistors, and code 11 only at typ. The logic's
  switching of the cutoff on transistors at slow, slow_hot and fast is open
  (``signoff/pending``).
- The OTAs' stability is run at code 00 at every corner, and at code 11 (both banks
  joined, 11.7 pF more of integrating capacitor a side on OTA 1) at typ only.
- THD, supply rejection, noise and offset are measured at code 00 only.
- The noise figure is an estimate from ``.noise``. ngspice has no periodic noise
  analysis, and its devices make no noise in a transient.
- ``fromb_ctrl`` is simulated as RTL (Verilator and Icarus) and timed after routing.
  Its routed netlist was not simulated.
- The bias's start-up at ff with wcs passives and 3.6 V stops the simulator
  (``signoff/pending``).
