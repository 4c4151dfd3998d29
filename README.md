# Fromb

Fromb is a fully differential switched-capacitor biquad for IHP SG13G2. It is a
second-order Butterworth low-pass with its -3 dB point at 100 kHz, clocked at
2 MHz, and it serves as the antialias filter ahead of a microcontroller's
delta-sigma converter. Every capacitor is the gate of an `sg13_hv_nmos` held in
strong inversion, with the gate on the 2.2 V side and the joined source and drain
on the 0.5 V side, so the filter needs no MIM mask. Every path is differential,
which cancels the gate capacitors' second harmonic.

```
              vdd
               |
           fromb_ref ---- vcmo (2/3 vdd), vcmi (0.152 vdd), rppd ladder with rppd + MOS-gate low-passes
           fromb_vcmbuf - vcms, vcmo buffered for every gate that switches against it
           fromb_bias --- vbp vbpc vbnc vbn, beta multiplier on rppd with start-up

  inp/inn --> fromb_int1_core --> fromb_ota --> fromb_int2_core --> fromb_ota --> outp/outn
                |    ^              (V1)          |    ^                           |
          fromb_bank1 +----------- output feedback fromb_bank2 ------ damping -----+

  clk (vdd_dig) --> fromb_clkgen --> p1 p1d p2 p2d and complements, to both cores and both OTAs
  fc_load, fc_sel --> fromb_ctrl --> bank_join, bank_park --> 4 x fromb_lvlshift --> both banks
```
## Design

The filter is a low-Q Fleischer-Laker loop of two bottom-plate integrators. Every
branch samples in p1 and transfers in p2:

    (z - 1) V1 = a1 z^(1/2) Vin - a2 Vout
    (z - 1 + d) Vout = b V1

`python3 -m fromb.design` derives the ratios. It starts from the bilinear
Butterworth denominator prewarped at 100 kHz, moves the poles so that the
constant numerator of these branches puts -3 dB at exactly 100 kHz, scales
integrator 1 so that its peak swing equals the output's, and rounds to units of
0.089 pF (one 4.5 um by 4.5 um gate).

| branch | units | pF | ratio |
|---|---|---|---|
| integrator 1 capacitor | 39 | 3.47 | |
| input (a1) | 7 | 0.62 | 7/39 |
| output feedback (a2) | 7 | 0.62 | 7/39 |
| integrator 2 capacitor | 16 | 1.42 | |
| coupling (b) | 7 | 0.62 | 7/16 |
| damping (d) | 7 | 0.62 | 7/16 |

The rounded ratios give an ideal -3 dB frequency of 100.10 kHz and 0 dB of gain.
Codes 01, 10 and 11 of `fc_sel` join the banks and move it to 50.22, 33.58 and
25.23 kHz with Q held near 0.70. *Fromb datasheet* gives the pins, the codes and
the results at every corner.
The output is valid at the end of p1, when integrator 2 holds, and the converter
samples it as p1 falls. The benches read it 5 ns before p1 falls through its middle.

The sampling gates carry the 2.2 V input common mode every period. They switch
against vcms, a buffered copy of the filtered vcmo, so that this charge does not
pump the low-pass, and both OTAs' CMFB take vcms as their reference. The output
common mode then sits within 15 mV of 2/3 vdd at every corner.

| cell | kind | function |
|---|---|---|
| `fromb_capunit` | xschem | one unit gate capacitor, for the C-V bench |
| `fromb_ota` | xschem | pMOS-input folded cascode with switched-capacitor CMFB on MOS-gate capacitors |
| `fromb_int1_core` | xschem, drawn | sampling and integrating gate capacitors with their switches, common-centroid in `layout/fromb_int1_core.tcl`, with its LEF abstract |
| `fromb_int2_core` | xschem | the same for integrator 2 |
| `fromb_ref` | xschem | rppd ladder and the two RC low-passes for vcmo and vcmi |
| `fromb_vcmbuf` | xschem | nMOS-input follower of vcmo that drives vcms, the level that both cores' sampling and feedback gates and both OTAs' CMFB capacitors switch against |
| `fromb_bias` | xschem | beta multiplier with start-up and replica cascode bias |
| `fromb_clkgen` | xschem | ratioed level shifter, NOR non-overlap latch, delayed phases and line drivers |
| `fromb_bank1`, `fromb_bank2` | xschem | cutoff banks of integrators 1 and 2 (31 and 62, 15 and 30 units a side), joined or parked on the ladder's unfiltered taps |
| `fromb_lvlshift` | xschem | vdd_dig to vdd level shifter of one control line |
| `fromb_biquad` | SPICE | the filter, `spice/fromb_biquad.spice` |
| `fromb_ctrl` | SystemVerilog | cutoff code control, `rtl/fromb_ctrl.sv`, through the stock OpenROAD flow |
| `fromb_model` | SystemVerilog | real-number model of the filter, `model/fromb_model.sv` |

## Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic,
Python 3 with the packages of `requirements.txt` (numpy, scipy, pytest and
matplotlib, installed by the make targets), and the sign-off command `signoff`.
The logic, the model and the code-switch run need Verilator (the last through
ngspice's vlnggen), Icarus Verilog and the stock OpenROAD flow under
`$FLOW_HOME` (`make logic`, `make flow`). Only a run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`.

## Getting started

Run the filter's step response at the typical corner and print its -3 dB
frequency and gain:

    make f3db

Run the tests of the measurement code:

    make test

Both install the pinned Python packages first. `make thd CORNER=fast AMP=1.0`,
`make psr`, `make noise` and `make cv CORNER=slow` run the other benches,
`make layout extract` draws the first integrator's core and writes its merged
extraction, `make sweep CORNER=typ` runs the real-number model over amplitude and
supply, and `make signoff` runs the whole sign-off. `make offset-mc` (100 offset
samples) and `make crossings` run outside CI.

## Results

The table is written by `scripts/results_table.py` from the last whole
`signoff run signoff/fromb.toml`, that of the CI run on a clean clone of commit d877ae0. The first integrator's core is simulated from its
extracted layout, with each capacitor's units merged into one kit device, and every
other block from its schematic, with the cutoff banks parked (code 00) except in the
code-switch run. Rows on the model come from the real-number model fitted at the same
corner, and rows on the logic from its RTL and its routed netlist. signoff's Status
column reads "schematic" for every filter row because the rest of the filter is
schematic; the transfer row of
`signoff/fromb_int1_core.toml`, on the drawn core alone, signed off with SIGNOFF PASS
in the same CI run (worst branch error 0.42% against 1%, worst coupling into a summing
node 0.89 fF against 2). The filter's run ended SIGNOFF OPEN: every row was met but
`thd_model_gap` at fast, where the model's THD lies 3.72 dB from the transistors'
against 3, which stands in `signoff/pending`. Noise is an estimate from `.noise`.

<!-- results: generated by scripts/results_table.py, do not edit -->

Run: `signoff run signoff/fromb.toml`, signoff 1.6c, finished 2026-12-24 20:39 UTC, verdict SIGNOFF OPEN. The Where column names the corner of the worst figure; the Status column says whether it comes from the schematic or the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency, transistors | at least 95, at most 105 | 99.531 | kHz | slow_hot | 99.531 | 100.44 | met on the schematic |
| THD at 25 kHz and 1.0 Vpp differential output, transistors with the extracted first-integrator array | at most -60 | -68.1 | dBc | slow | -84.771 | -68.1 | met on the schematic |
| 50 mV-peak 30 kHz ripple on the 3.3 V rail to the differential output, with fixed-seed mismatch | at least 45 | 69.916 | dB | slow sample 1 | 69.916 | 80.246 | met on the schematic |
| integrated differential output noise, 10 Hz to 100 kHz, estimate from .noise (hold phase in band plus folded sampled terms) | at most 200 | 142.92 | uVrms | slow_hot | 99.04 | 142.92 | met on the schematic |
| differential output offset magnitude, worst of the mismatch run, no trim, typical | at most 15 | 6.0976 | mV | typ sample 1 | 0.21953 | 6.0976 | met on the schematic |
| power from the 3.3 V supply while filtering | at most 2.6 | 1.6993 | mW | typ | 1.6993 | 1.6993 | met on the schematic |
| model -3 dB frequency against the transistors' at the same corner | at most 2 | 0.19578 | % | slow_hot | 0.091041 | 0.19578 | met on the schematic |
| THD at 25 kHz and 1.0 Vpp, transistors, typical | at most -70 | -84.771 | dBc | typ | -84.771 | -84.771 | met on the schematic (stretch) |
| model THD at 25 kHz and 2 Vpp differential output, 3.3 V | at most -55 | -69.663 | dBc | typ | -69.663 | -69.663 | met on the schematic (stretch) |
| low-frequency gain of the whole filter, transistors | at least -0.5, at most 0.5 | -0.011496 | dB | typ | -0.011496 | -0.011496 | met on the schematic |
| low-frequency gain of the whole filter, transistors | at least -0.5, at most 0.5 | 0.10805 | dB | slow_hot | -0.079424 | 0.10805 | met on the schematic |
| differential loop phase margin of each OTA with its feedback network and load, in both phases | at least 60 | 89.22 | deg | fast | 89.22 | 96.18 | met on the schematic |
| common-mode feedback loop phase margin of each OTA, in both phases | at least 45 | 83.54 | deg | fast | 83.54 | 91.92 | met on the schematic |
| bias settled within 2% after the supply ramp ends (0 when earlier), fast and slow ramps | at most 20 | 0.565 | us | slow_hot ramp_us=1 | 0 | 0.565 | met on the schematic |
| bias reference current after the supply ramp, so the zero-current state fails | at least 1 | 32.767 | uA | slow ramp_us=1 | 32.767 | 45.137 | met on the schematic |
| self-checking bench failures around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 | 3.7877 | ns | typ | 3.7877 | 3.7877 | met |
| worst hold slack of the routed logic at the slow and fast corners | at least 0 | 0.1089 | ns | typ | 0.1089 | 0.1089 | met |
| violations left after detailed routing of the logic | at most 0 | 0 |  | typ | 0 | 0 | met |
| gain at 25 kHz after fromb_ctrl moves the cutoff from code 00 to 11, one coherent tone period | at least -3.5, at most -2.5 | -2.9349 | dB | typ | -2.9349 | -2.9349 | met on the schematic |
| least time over both banks from a bank's park switches opening to its join switches closing, read on the level-shifted lines inside the filter after fromb_ctrl moves the cutoff from code 00 to 11; the logic opens the park one clk period (500 ns) before it closes the join, so the level shifters' delays and edges may take at most 100 ns of it | at least 400 | 499.27 | ns | typ | 499.27 | 499.27 | met on the schematic |
| whole filter from a 1 us supply ramp with no initial conditions: output common mode within 10 mV and differential output within 2 mV of final | at most 100 | 48.754 | us | slow_hot | 45.75 | 48.754 | met on the schematic |
| differential loop phase margin of each OTA in both phases with both banks joined (code 11) | at least 60 | 89.94 | deg | typ | 89.94 | 90.93 | met on the schematic |
| common-mode feedback loop phase margin of each OTA in both phases with both banks joined (code 11) | at least 45 | 89.5 | deg | typ | 89.5 | 90.6 | met on the schematic |
| output common mode's distance from 2/3 vdd, mean of the held samples of the thd record | at most 15 | 6.3463 | mV | slow_hot | 0.20561 | 6.3463 | met on the schematic |
| output common mode's greatest distance from the vcmo node over the thd record, held samples | at most 15 | 9.9181 | mV | slow_hot | 2.0154 | 9.9181 | met on the schematic |
| output common mode's greatest distance from the vcmo node over the psr record, with its mismatch | at most 15 | 11.335 | mV | fast sample 3 | 5.6658 | 11.335 | met on the schematic |
| vcms against the vcmo node at the held samples of the thd record, so a dead buffer fails | at most 10 | 2.0694 | mV | fast | 0.51536 | 2.0694 | met on the schematic |
| clock generator: least gap from a delayed phase falling to the other phase rising | at least 5 | 5.819 | ns | fast | 5.819 | 13.289 | met on the schematic |
| clock generator: greatest gap from a delayed phase falling to the other phase rising | at most 15 | 13.29 | ns | slow_hot | 5.831 | 13.29 | met on the schematic |
| clock generator: least lag of a delayed phase behind its advanced phase | at least 3 | 3.533 | ns | fast | 3.533 | 7.015 | met on the schematic |
| clock generator: greatest lag of a delayed phase behind its advanced phase | at most 8 | 7.142 | ns | slow_hot | 3.587 | 7.142 | met on the schematic |
| clock generator: worst excursion of any of its nodes beyond either rail | at most 300 | 121.23 | mV | slow | 105.54 | 121.23 | met on the schematic |
| clock generator: slowest 10 to 90% edge at the switch load | at most 3 | 2.009 | ns | slow_hot | 1.014 | 2.009 | met on the schematic |
| control-line level shifter: worst excursion of any of its nodes beyond either rail | at most 300 | 43.323 | mV | typ | 32.925 | 43.323 | met on the schematic |
| control-line level shifter: slowest input-to-output delay, a tenth of the clk period that separates park from join | at most 50 | 10.202 | ns | slow_hot | 3.617 | 10.202 | met on the schematic |
| sampling-bias buffer: loop phase margin with its decoupling capacitor, in p1, from its closed-loop response | at least 60 | 77.847 | deg | slow_hot fclk_mhz=2 | 77.847 | 78.296 | met on the schematic |
| sampling-bias buffer: vcms against vcmo at the end of p2, both cores switching against it, at 2 and 4 MHz | at most 10 | 2.025 | mV | fast fclk_mhz=2 | 0.253 | 2.025 | met on the schematic |
| sampling-bias buffer: vcms against vcmo at the end of p2 with mismatch, 2 MHz | at most 10 | 2.227 | mV | typ sample 5 | 0.182 | 2.227 | met on the schematic |
| OTA DC gain at the output common mode and 0.25 V either side | at least 60 | 70.95 | dB | fast | 70.95 | 78.424 | met on the schematic |
| OTA unity-gain bandwidth with 3 pF and its feedback network on each output | at least 12 | 16.599 | MHz | slow_hot | 16.599 | 21.447 | met on the schematic |
| vcmo and vcmi within 1 mV of their final values after power-up | at most 100 | 64.923 | us | slow_hot | 56.714 | 64.923 | met on the schematic |
| unit gate capacitor: least ratio of the fitted voltage coefficient to (13b), both temperature ends and every bias | at least 0.8 | 0.91679 |  | slow | 0.91679 | 0.9462 | met on the schematic |
| unit gate capacitor: greatest ratio of the fitted voltage coefficient to (13b), both temperature ends and every bias | at most 1.25 | 1.0246 |  | fast | 0.98345 | 1.0246 | met on the schematic |
| unknown register bits of fromb_ctrl after reset in Icarus, with unknown and random inputs before it | at most 0 | 0 |  | typ | 0 | 0 | met |
| slew, capacitance and fanout violations of the routed logic at the slow and fast corners | at most 0 | 0 |  | typ | 0 | 0 | met |
| model -3 dB frequency at cutoff code 01, 50 kHz within the 5% that the specification allows at code 00 | at least 47.5, at most 52.5 | 50.342 | kHz | fast | 49.874 | 50.342 | met on the schematic |
| model -3 dB frequency at cutoff code 10, 33.3 kHz within the 5% that the specification allows at code 00 | at least 31.67, at most 35 | 33.66 | kHz | fast | 33.353 | 33.66 | met on the schematic |
| model -3 dB frequency at cutoff code 11, 25 kHz within the 5% that the specification allows at code 00 | at least 23.75, at most 26.25 | 25.291 | kHz | fast | 25.061 | 25.291 | met on the schematic |
| OTA output level a side at which the differential gain is 6 dB down, as the model takes it | at least 0.25 | 0.41238 | V | slow_hot | 0.41238 | 0.65352 | met on the schematic |
| OTA output level a side at which the differential gain is 6 dB down, at 3.3 V for the 2 Vpp row | at least 0.5 | 0.53654 | V | typ | 0.53654 | 0.53654 | met on the schematic |
| magnitude of the model's THD less the transistors' at 25 kHz and the same differential output level, both from one run of the thd bench | at most 3 | 3.72 | dB | fast | 0.69793 | 3.72 | missed on the schematic |

<!-- end of results -->

Rows that are not met yet, and parts not built yet, are listed with their reasons
in `signoff/pending`. The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C), slow_hot (ss, 3.0 V, 105 C) and fast (ff, 3.6 V, -40 C), with vdd_dig at
1.2, 1.08, 1.08 and 1.32 V.

![Frequency response at typ](doc/response.png)

![THD record at typ](doc/spectrum.png)

Both plots are made by `scripts/plots.py` from the raw files of the same run.

![First integrator's core](doc/layout.png)

The core is 109 um by 103 um: 106 unit gate capacitors in a ring of dummies, 165
units in all, with the switches in a row below. `scripts/layout_png.py` renders it
from the GDS that `make layout` writes.

## Documents

- *Fromb datasheet* (`doc/datasheet.rst`): the filter's function, pins, operating conditions, cutoff
  codes and results at every corner, and what is not verified.
- *Benches* (`doc/benches.rst`): what each bench runs, its figures and its CPU time.
- *Design notes* (`doc/design_notes.rst`): design failures met so far, with cause and fix.
- *Design review* (`doc/design_review.rst`): the review of the plan and the test or run that covers
  each case.
- *Crossings* (`doc/crossings.rst`): the blocks at the crossings of the specification's ranges.
- *Cutoff control* (`doc/logic.rst`): `fromb_ctrl`, the cutoff control, with its benches and its flow.
- *Real-number model* (`doc/model.rst`): the real-number model, its fit, its agreement with the
  transistors and the sweep.
