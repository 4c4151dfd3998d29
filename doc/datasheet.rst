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
mode does not pump vcmo's low-pass and the output common mode sits at 2/3 vdd
(within 0.2 to 6.4 mV over the corners, in the table below).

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
     - asynchronous reset, low active, released through two flip-flops; must stay
       low until vdd and vdd_dig are within their ranges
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
     - high 264 clk edges after ``rst_n`` rises and 256 clk periods after a load; it
       counts clk edges and does not sense the supply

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
``rst_n`` rises, 132 us, beyond both. This holds when ``rst_n`` is released after
vdd and vdd_dig have reached their ranges.

Results
-------

The table is written by ``scripts/results_table.py`` from the run that it names, the
CI run on a clean clone of commit d877ae0. The
first integrator's core is simulated from its extracted layout (each capacitor's
units merged into one kit device, with all of Magic's capacitance), and every other
block from its schematic with estimated wire loads. Rows marked model come from the
real-number model, fitted at the same corner to block runs of the schematic. Noise is
an estimate from ``.noise``. Where a corner has several runs (mismatch samples, ramp
times) the range is given.

<!-- corners: generated by scripts/results_table.py, do not edit -->

Run: `signoff run signoff/fromb.toml`, signoff 1.6c, finished 2026-12-24 20:39 UTC, verdict SIGNOFF OPEN.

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
     - 100.2
     - 99.64
     - 99.53
     - 100.4
   * - THD at 25 kHz and 1.0 Vpp differential output, transistors with the extracted first-integrator array
     - dBc
     - transistors
     - -84.77
     - -68.1
     - -70.1
     - -80.56
   * - 50 mV-peak 30 kHz ripple on the 3.3 V rail to the differential output, with fixed-seed mismatch
     - dB
     - transistors
     - 70.44 to 75.93
     - 69.92 to 76.61
     - 70.88 to 72.27
     - 70.28 to 80.25
   * - integrated differential output noise, 10 Hz to 100 kHz, estimate from .noise (hold phase in band plus folded sampled terms)
     - uVrms
     - transistors
     - 119.4
     - 106.4
     - 142.9
     - 99.04
   * - differential output offset magnitude, worst of the mismatch run, no trim, typical
     - mV
     - transistors
     - 0.2195 to 6.098
     - 
     - 
     - 
   * - power from the 3.3 V supply while filtering
     - mW
     - transistors
     - 1.699
     - 
     - 
     - 
   * - model -3 dB frequency against the transistors' at the same corner
     - %
     - model
     - 0.1415
     - 0.1692
     - 0.1958
     - 0.09104
   * - THD at 25 kHz and 1.0 Vpp, transistors, typical
     - dBc
     - transistors
     - -84.77
     - 
     - 
     - 
   * - model THD at 25 kHz and 2 Vpp differential output, 3.3 V
     - dBc
     - model
     - -69.66
     - 
     - 
     - 
   * - low-frequency gain of the whole filter, transistors
     - dB
     - transistors
     - -0.0115
     - 
     - 
     - 
   * - low-frequency gain of the whole filter, transistors
     - dB
     - transistors
     - -0.0115
     - 0.077
     - 0.108
     - -0.07942
   * - differential loop phase margin of each OTA with its feedback network and load, in both phases
     - deg
     - transistors
     - 90.18 to 93.85
     - 90.24 to 93.9
     - 91.13 to 96.18
     - 89.22 to 91.87
   * - common-mode feedback loop phase margin of each OTA, in both phases
     - deg
     - transistors
     - 83.99 to 90.5
     - 83.86 to 90.73
     - 84.4 to 91.92
     - 83.54 to 89.24
   * - bias settled within 2% after the supply ramp ends (0 when earlier), fast and slow ramps
     - us
     - transistors
     - 0 to 0.4805
     - 0 to 0.481
     - 0 to 0.565
     - 0 to 0.4549
   * - bias reference current after the supply ramp, so the zero-current state fails
     - uA
     - transistors
     - 42.75
     - 32.77
     - 43.15
     - 45.14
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
     - 3.788
     - 
     - 
     - 
   * - worst hold slack of the routed logic at the slow and fast corners
     - ns
     - routed logic
     - 0.1089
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
     - -2.935
     - 
     - 
     - 
   * - least time over both banks from a bank's park switches opening to its join switches closing, read on the level-shifted lines inside the filter after fromb_ctrl moves the cutoff from code 00 to 11; the logic opens the park one clk period (500 ns) before it closes the join, so the level shifters' delays and edges may take at most 100 ns of it
     - ns
     - transistors
     - 499.3
     - 
     - 
     - 
   * - whole filter from a 1 us supply ramp with no initial conditions: output common mode within 10 mV and differential output within 2 mV of final
     - us
     - transistors
     - 47.25
     - 47.25
     - 48.75
     - 45.75
   * - differential loop phase margin of each OTA in both phases with both banks joined (code 11)
     - deg
     - transistors
     - 89.94 to 90.93
     - 
     - 
     - 
   * - common-mode feedback loop phase margin of each OTA in both phases with both banks joined (code 11)
     - deg
     - transistors
     - 89.5 to 90.6
     - 
     - 
     - 
   * - output common mode's distance from 2/3 vdd, mean of the held samples of the thd record
     - mV
     - transistors
     - 0.2056
     - 3.019
     - 6.346
     - 4.839
   * - output common mode's greatest distance from the vcmo node over the thd record, held samples
     - mV
     - transistors
     - 2.015
     - 9.209
     - 9.918
     - 5.177
   * - output common mode's greatest distance from the vcmo node over the psr record, with its mismatch
     - mV
     - transistors
     - 5.666 to 6.773
     - 6.038 to 7.585
     - 7.846 to 9.26
     - 10.18 to 11.33
   * - vcms against the vcmo node at the held samples of the thd record, so a dead buffer fails
     - mV
     - transistors
     - 0.7146
     - 0.6122
     - 0.5154
     - 2.069
   * - clock generator: least gap from a delayed phase falling to the other phase rising
     - ns
     - transistors
     - 8.399
     - 8.7
     - 13.29
     - 5.819
   * - clock generator: greatest gap from a delayed phase falling to the other phase rising
     - ns
     - transistors
     - 8.411
     - 8.713
     - 13.29
     - 5.831
   * - clock generator: least lag of a delayed phase behind its advanced phase
     - ns
     - transistors
     - 4.805
     - 5.087
     - 7.015
     - 3.533
   * - clock generator: greatest lag of a delayed phase behind its advanced phase
     - ns
     - transistors
     - 4.941
     - 5.133
     - 7.142
     - 3.587
   * - clock generator: worst excursion of any of its nodes beyond either rail
     - mV
     - transistors
     - 111.8
     - 121.2
     - 112.8
     - 105.5
   * - clock generator: slowest 10 to 90% edge at the switch load
     - ns
     - transistors
     - 1.399
     - 1.467
     - 2.009
     - 1.014
   * - control-line level shifter: worst excursion of any of its nodes beyond either rail
     - mV
     - transistors
     - 43.32
     - 33.85
     - 32.93
     - 43.3
   * - control-line level shifter: slowest input-to-output delay, a tenth of the clk period that separates park from join
     - ns
     - transistors
     - 5.645
     - 8.595
     - 10.2
     - 3.617
   * - sampling-bias buffer: loop phase margin with its decoupling capacitor, in p1, from its closed-loop response
     - deg
     - transistors
     - 78.02
     - 78.3
     - 77.85
     - 78.24
   * - sampling-bias buffer: vcms against vcmo at the end of p2, both cores switching against it, at 2 and 4 MHz
     - mV
     - transistors
     - 0.702 to 0.706
     - 0.462 to 0.573
     - 0.253 to 0.473
     - 1.968 to 2.025
   * - sampling-bias buffer: vcms against vcmo at the end of p2 with mismatch, 2 MHz
     - mV
     - transistors
     - 0.182 to 2.227
     - 
     - 
     - 
   * - OTA DC gain at the output common mode and 0.25 V either side
     - dB
     - transistors
     - 75.92
     - 75.15
     - 78.42
     - 70.95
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
     - 60.79
     - 61.67
     - 64.92
     - 56.71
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
     - 49.94
     - 49.87
     - 50.34
   * - model -3 dB frequency at cutoff code 10, 33.3 kHz within the 5% that the specification allows at code 00
     - kHz
     - model
     - 33.57
     - 33.39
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
     - 0.5365
     - 0.6535
     - 0.4124
     - 0.5285
   * - OTA output level a side at which the differential gain is 6 dB down, at 3.3 V for the 2 Vpp row
     - V
     - model
     - 0.5365
     - 
     - 
     - 
   * - magnitude of the model's THD less the transistors' at 25 kHz and the same differential output level, both from one run of the thd bench
     - dB
     - transistors
     - 0.9086
     - 0.7347
     - 0.6979
     - 3.72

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
