Design notes
============

Each entry is a failure met while the filter was designed, with its cause and its
fix.

OTA and bias
------------

Folding sinks in triode
   The first cascode bias diodes (W = 2 um, L = 1 um) left the folding nodes at
   0.11 to 0.18 V and 0.2 V across the top sources. Weaker diodes (nMOS
   W = 1 um, L = 2 um, pMOS W = 1 um, L = 1 um) now hold the folding nodes at
   0.29 to 0.46 V and the sources at 0.31 to 0.46 V.

CMFB capacitors leaving inversion
   With their source and drain on the CMFB node the body effect is large, and
   at ss and -40 C a gate 0.9 V above a 0.8 V plate reaches only a quarter of
   Cox. The sinks were made wide (W/L = 100) to hold the CMFB node at 0.74 to
   0.81 V. That leaves about 1.2 V across the sense capacitors at slow, which is
   the edge of strong inversion.

Feedback factor below 0.45
   The 0.5 V plates and the input gates added 46% of the capacitance at the
   summing node, not the 23% planned, and the OTA bench read a feedback factor
   of 0.38. The bench's input capacitors were cut from 18 to 11 units.

Margins read too high
   Voltage injection alone read 110 degrees on the OTA bench and 102 degrees in
   the filter, because the gates behind the break load it about as much as the
   node in front of it. Both benches now inject a voltage and then a current and
   combine them by Middlebrook's rule, which reads 90 and 97 degrees.

Output offset set by the input pair's length
   After the folding sinks were grown nine times (300/3) and the top sources
   doubled, ten samples still gave an output sigma of 4.4 mV. The kit draws a
   channel-length error of about 3 nm sigma on every device whatever its size,
   and on the 0.5 um input pair that alone gave -9.6 mV of one sample's
   -6.5 mV. The pair is now 160/1, and ten samples give a sigma of 2.4 mV.

Output common mode 37 mV low
   The 3 um sinks took another gate voltage than the 1 um reference of the
   beta multiplier, and the switched-capacitor CMFB turns that difference into
   an output common-mode error one for one. The beta multiplier's nMOS and its
   pMOS mirror now have the sinks' and sources' lengths.

Sinks in triode with the first replica
   Cascode replicas at four times the density left the sinks 6 mV into triode
   and the gain at 62 dB. Denser replica diodes (0.7 um nMOS, 2.3 um pMOS)
   give margins of 0.09 to 0.22 V over the corners.

Swing search misled by a rising gain
   Near the rail the gain rose to 81 dB at slow, so "6 dB below the sweep's
   peak" landed at 0.25 V. The reference is now the running peak from the
   common mode outward.

Start-up run stopped at vbn on the 1 us ramp
   The start-up bench stopped with "timestep too small" at node vbn on the 1 us
   supply ramp: with the single 20 um pull-up at 0.86 us at ff with wcs passives
   and 3.6 V among the crossings, and with the pull-up as two 10 um halves in
   series at 0.36 us at typ and fast in the CI run of commit 9814ba9. The
   operating point at the end state releases cleanly, and 2 fF on each inner
   node of the bias did not help. The waveforms up to the stop show the cause: the simulator crossed
   the ramp in steps of 30 to 100 ns, and the pull-up starts conducting near
   1.1 V of supply, where the kick node rises 0.3 V within one such step and the
   beta multiplier regenerates. With the largest step a hundredth of the ramp
   (10 ns for the 1 us ramp, 100 ns as before for the 1 ms one) every corner
   runs through: settled 0.45 to 0.48 us after the ramp, 32.8 to 45.1 uA
   (``signoff sim`` of the startup bench at typ, slow and fast). The bench now
   also carries the common-mode buffer, whose tail is the third gate load on
   vbn in the filter, and the amplifiers take their reference from its output.

Clock generator
---------------

No operating point at fast
   The non-overlap generator is a latch through about twenty stages, and gmin
   and source stepping gave up at fast. Every deck that starts from an
   operating point sets ``.nodeset`` on p1, p1d, p2 and p2d to the p2 state
   that a low clk gives.

Filter transient sixteen times slower than with ideal clocks
   The first clock generator made its delays with rppd resistors into gate
   capacitance. The slow ramps into high-gain inverters held ngspice to steps of
   about 0.08 ns for 40 ns after every clk edge, about 1,000 timepoints a clock
   period, so the whole filter took about 40 s of CPU per microsecond. The
   generator was redrawn with 38 devices instead of 90: the level shifter and
   the non-overlap gate are one stage, whose weak pMOS load sets the
   non-overlap, and long-channel inverters set the lag. Its bench fell from
   39 s to 15 s of CPU for 5 us, and the whole filter from about 40 to about
   5 s of CPU per microsecond at reltol 1e-3.

Lag stages overshooting the rails
   Fanout-one lag inverters with 2.5 um channels still overshot the rails by
   0.28 V at typ, because the input edge couples through the channel of the
   holding device in triode. Current-starved stages with long limiters drove the
   lag node to 3.87 and -0.46 V, because a limiter's channel charge was partly
   drawn from its drain. Each lag is now a weak short-channel inverter into a
   MOS-gate capacitor, squared by a second inverter, and every node stays within
   0.15 V of its rail.

Level-shifter nodes below ground
   The falling output coupled through the triode gate-drain capacitance of the
   opposite pMOS load onto the other output, whose pull-down had already been
   released, and pulled it to -0.64 V. The pMOS loads were shortened to 1 um,
   the pull-downs widened to 3.5 um, and three lv inverters now turn each
   pull-down on fast and off slowly, so that the other one still holds its node.
   The level-shifter nodes stay within 58 mV of the rails.

Edge figures that moved from period to period
   With slow ramps ngspice took steps of 1 to 4.5 ns, and the interpolated
   edges read 1.38 to 2.26 ns in different periods. The clkgen bench runs with a
   0.2 ns largest step.

Simulator stops at the clk pin traced to the generator's inner nodes
   The "timestep too small" stops reported at node ``clk`` (psr and offset samples,
   the code-switch run at 76 us, and a buffer bench sample at fast) were traced in
   a fast buffer-bench sample that stopped 0.77 ns into a rising clk edge. There
   ``clk_l`` leapt from -64 mV to 0.59 V in 62 ps. The generator's inner nodes
   carried no wire load, so a 1 um lv pMOS drove a few femtofarads of gate, and
   the solver could not follow. Every inner node now carries 2 fF of estimated
   wiring and every phase line 20 fF toward both cores. The three psr samples at
   fast that had stopped at reltol 1e-3 then ran through at 1e-3, and psr dropped
   its reltol 3e-4 at 3.6 V. The clock rows moved little (non-overlap 5.8 to
   13.3 ns, lag 3.5 to 7.1 ns, edges at most 2.0 ns).

Drawn core
----------

Switch guard rings too close to the gate
   The device generator's guard ring (``guard 1``) broke pSD.i and pSD.j. The
   switches are drawn without it, with a ptap stripe and an n-well tap of their
   own, the tap narrowed to meet NW.e1 inside the thick oxide.

Vias at track ends
   Via3 and via4 at the ends of tracks and spines lacked end caps (V3.c1,
   V4.c1, M5.c1, M5.d). Tracks now run 0.15 um past each spine.

A unit exchange that LVS cannot see
   Exchanging the places of an input unit and an integrating unit keeps both
   counts and is electrically identical, so no check catches it. The planted
   layout fault draws one input unit as an integrating unit instead.

Couplings into the summing nodes over budget
   The first drawn core coupled the gate side into the summing nodes and their
   plates well beyond the 2 fF a branch of the plan, and loaded the two outputs
   of OTA 1 unequally. The bfbp spine ran 0.4 um beside the outp spine for
   58 um, the sump and sumn tracks on metal3 crossed the poly of every unit on
   their way, neighbouring units of the two halves faced each other across
   0.3 um with their plate strips, and the gate tracks lay in one order in
   every gap, so that outp ran beside its own row's gate contacts and outn
   over the next row's. The core is now drawn as follows:

   - a vss shield of metal1 and metal2 runs down every gap between columns
     (column pitch 5.8 um instead of 5.48 um), strapped to the tie stripes;
   - a vss strip on metal2 runs under the other half's summing-node track
     across every unit, and vss on metal4 covers the plate tracks out past the
     gate spines;
   - each unit carries its plate metal2 only on the half where its own tracks
     run (``viasrc`` and ``viadrn`` of +45 or -45), so that a summing-node track
     never crosses the other half's plates;
   - p gates rise to the gap above their row and n gates drop to the gap below,
     with a vss track in the middle of every gap, so that each row turned half
     round has its p and n wiring exchanged, as its units are;
   - the gate spines lie next to the array, then a vss spine, then the plate
     spines, every p spine spans the height of its n twin, and the switch row
     is mirrored as well.

   The figures below, in fF, are sums of the merged extraction's capacitors
   (``make extract``) at commit 311e1a4 and at commit 60c9083. The summing-node
   figures of the latter are those that the transfer bench printed in
   ``signoff run signoff/fromb_int1_core.toml`` at that commit. A load is the
   net's whole wiring capacitance.

   ==========================  =============  =============
   coupling or load            311e1a4        60c9083
   ==========================  =============  =============
   bfbp to outp                8.47           0.70
   sump to outn, sumn to outp  3.78, 3.21     0.66, 0.66
   sump to sumn                39.77          0.89
   sump to ginp, gfbp          0.52, 0.58     0.36, 0.36
   sump to ginn, gfbn          0.30, 0.38     0.04, 0.12
   binp to outp, outn          0.88, 0.82     0.53, 0.49
   sump to outp                26.98          21.04
   load of outp, outn          285.0, 296.9   366.1, 366.1
   load of ginp, ginn          122.4, 123.3   143.5, 143.4
   load of gfbp, gfbn          103.7, 104.0   147.4, 147.4
   ==========================  =============  =============

   Every p and n pair now carries equal load within 1% (fbp and fbn, 2.9 fF
   each, differ most, by 0.9%). sump to outp is the integrating units' own
   gate-to-plate fringe, 0.54 fF a unit against 0.55 fF a unit of binp to ginp,
   so it scales with its capacitor and leaves the ratio alone. The transfer
   bench prints it and leaves it out of its worst coupling (``sum_coupling_ff``,
   0.89 fF). The redrawn core costs OTA 1 some 75 fF on each output. With the
   metal2 strips left out the output load read 341 fF and sump to outn 1.97 fF,
   with the metal4 left out 331 fF and 2.61 fF. A metal2 sheet under all the
   plate tracks, tried first, loaded each output with 412 fF and was dropped.
   In the same sign-off run the transfer row read 0.05, 0.16, 0.22 and 0.18%
   at typ, slow, slow_hot and fast. With this core the whole filter's step
   response at typ read 100.19 kHz and 0.002 dB (``signoff sim
   signoff/fromb.toml f3db --corner typ`` at commit 60c9083, 3.3 CPU-minutes).

Spines of unequal height
   With p gates on the gap above their row and n gates on the gap below, each p
   gate spine reached 4.9 to 6.7 um higher than its n twin (each n plate spine
   0.9 to 2.8 um higher than its p twin), and ginp and gfbp
   carried 1.3% more load than ginn and gfbn. Each pair of spines now spans the
   union of both heights. The switch row still had every device drawn the same
   way round on both sides, which left fbp and fbn 2.8% apart, so its wiring is
   now mirrored too.

Plate metal drawn in the middle of the unit
   The first half-unit plate metal came out centred and left the sump units'
   strips unconnected (LVS: 62 devices against 24). Tcl's ``expr`` returned the
   string "+45" as the number 45, which drops the generator's anchor sign, so
   the sign is now taken from a list instead.

Shield rule errors
   The metal4 over the plate tracks stopped 0.04 um from the via pads of the
   outer vss plate tracks at the vss spines (M4.b), and the via1 at each end of a
   column shield had no end cap (M2.c1). Only the middle vss track of each row
   now drops to the spines, and the column shields run 0.2 um past the outer
   tie stripes.

Junction area of the summing nodes
   Magic reports 163.75 um2 of n+ on each summing node of the first drawn core
   (156.3 um2 on the present one), against 120.7 um2 drawn: 39 units of
   3.06 um2 and four switch strips of 0.34 um2. The drawing is not at fault.
   Magic extracts a unit whose source and drain are joined as one device with a
   single source and drain terminal spanning both strips, measured as one strip
   (1.53 um2, 9.68 um), and writes its other terminal with no area. ext2spice
   fills that empty terminal, once on each node, with the node's area and
   perimeter on metal1 (103.06 um2 and 736.24 um on each summing node, the
   first metal of its 39 units and three switches). A single unit shows it:
   9 um2 more metal1 on its plate raised that terminal's area by exactly 9 um2.
   The merged extraction keeps Magic's figures, so each summing node carries
   some 36 um2 and 360 um of junction that is not drawn, about 40 fF at zero
   bias by the kit's junction coefficients. That lowers the feedback factor a
   little and leaves the charge-transfer ratio alone.

Filter benches
--------------

Outputs at a rail in the first operating point
   The summing nodes and the CMFB nodes have no DC path, so the first
   operating point of a transient put the OTA outputs near a rail. Held at
   0.77 V, the CMFB nodes then stopped the operating point at fast with
   mismatch (gmin and source stepping and the transient fallback all failed),
   and 0.74 V failed two of three fast samples. The decks now set ``.ic`` on
   the summing nodes (0.5 V), the CMFB nodes (0.72 V) and the four OTA outputs
   (two thirds of vdd), and ``.nodeset`` on the references and the bias. All
   twelve operating points of three samples at each corner then converge
   without a fallback. The common-mode recovery that remains has a time
   constant of about 3 us.

DC ties that stopped the transient
   The 1 GH inductors that tie the loops at DC made the first transient step
   fail ("timestep too small"), because over a picosecond step they swamp the
   matrix. The ties now appear only in the frozen-phase decks, after the
   transient.

Noise floor of the gate capacitors
   ``.noise`` of a branch capacitor's terminal voltage flattens above 1 GHz at
   about 1 nV/sqrt(Hz), the thermal noise of the gate capacitor's own series
   resistance, which the stored charge never sees. Integrated to 100 GHz it
   would double the sampled variance. The band stops at 1 GHz, past the switch
   networks' bandwidth of about 150 MHz. The usual tail check then failed at
   fast (the tail beyond 1 GHz read 25% of the total), so the sweep now runs on
   to 100 GHz and the bench checks that the density above 1 GHz is a flat floor
   instead. The floor left inside the band makes the estimate pessimistic by
   some 10%.

Timestep too small
   Transients stopped with "timestep too small" at every corner, at reltol
   1e-3 and 1e-4, with gear and with trap, each within 20 ns of a clk edge and
   naming clk, inp or the level-shifter node ``ls1``. Two causes were found.
   The bench drove clk through 100 ohm into an sg13_lv gate of about 1 fF and
   each input through 500 ohm into a few fF of switch junction, time constants
   of 0.1 to 3 ps, so every filter deck now puts 1 pF on the clk pin (its pad
   and route) and 100 fF on inp and inn. The clock generator's level-shifter
   nodes are also pulled to about -0.65 V, and its lag nodes swing from -0.8 to
   3.8 V at slow, through gate coupling, which forward-biases drain junctions
   at each edge. itl4 = 100, rshunt and trtol = 1 did not help, and reversing
   the series pMOS pair of the level shifter moved the coupling onto its middle
   node, which then fell to -9 V. The simulator now runs with gmin = 1e-11,
   which carried one failing thd run at slow through, but the next whole run
   still lost a thd run at fast and a psr sample at slow the same way. The
   excursions were the project's own, and the generator's next cut removed
   them (see Clock generator). gmin is back at its default.

Frozen operating point at fast
   The frozen-phase decks found no operating point at fast and fell back to a
   transient one that ran for minutes. The .op now starts from every node value
   of the transient as a ``.nodeset``, and the references are tied at DC to
   their transient values, since the switched branches' mean current moves them
   by up to about 0.1 V at 3.0 and 3.6 V and a frozen network has no such
   current. Without that tie the CMFB refresh plate read 30 mV off the transient
   and voided the run.

THD record not coherent
   Starting the 160-sample record 20 us after the tone began left the start-up
   transient of the filter at -77 to -80 dBc beside the fundamental, and the
   coherence check refused the record. The record now starts at 40 us.

Measures named like nodes
   A ``meas`` named like a node (``v1p``) overwrites that node's vector, so the
   transfer bench names its measures ``s0p`` to ``s4n``.

Noise floor of the output
   The output node's density falls by some six times between 1 and 100 GHz, so
   it is no floor. The noise bench reads the output through a noiseless
   bench-only low-pass of 200 MHz, the converter's sampling bandwidth, whose
   density has rolled off by the end of the sweep.

Floor check on the extracted core
   With the extracted core the density of integrator 1's p1 probe falls 2.8
   times between 1 and 100 GHz (as f^-0.22), and the floor check, which allowed
   2.5 times, refused it. That fall is the gate capacitors' series-resistance
   floor with the extracted wiring, whereas a network still rolling off falls as
   f^-1 or faster (100 times over the two decades). The check now refuses a fall
   of more than ten times, that is faster than f^-1/2. The band still stops at
   1 GHz, and the 1 to 100 GHz part, which would add some 70 uV to that probe,
   stays out.

Timestep too small at fast after the new clock generator
   With the redrawn generator and the default gmin, the whole sign-off run lost
   psr fast sample 3 at 49.75 us, a falling clk edge, with "timestep too small"
   at node ``clk``; a 2 ns largest step moved the stop to sample 2. No node of
   the generator leaves its rail by more than 0.15 V there, and the cause was
   found only later (Clock generator, Simulator stops at the clk pin traced to
   the generator's inner nodes). The psr deck runs at reltol 1e-4 where vdd is 3.6 V, under which all
   three fast samples ran through, at about 2.2 times the CPU of a psr run. At
   1e-4 on every corner psr alone took 92 CPU-minutes and CI 190, over its 180,
   so the other corners and the other filter decks stay at 1e-3 and are exposed
   to the same stop.

Input pins too light
   With the clock lines loaded, a thd run at fast stopped with "timestep too
   small" at inp at 11.5 us, as p1d closed the input gates onto a pin of 100 fF
   behind 500 ohm (50 ps). The same deck ran through with 300 fF or 1 pF there.
   Each input pin now carries 0.5 pF, a pad with its ESD diodes and route, like
   the clk pin's 1 pF. The source's 500 ohm charges it in a quarter of a
   nanosecond, so the sampled input is not moved.

Output common-mode row refused by make thd
   ``make thd`` at typ ended with the row ``output_cm_dc`` not measured: its
   0.21 mV alone looked to signoff like a figure printed in volts, where the
   whole run's corners reach 6.35 mV and pass. ``cm_dc_mv`` is in millivolts,
   and the thd bench now lists it under ``as_printed``. ``make thd`` and ``make
   noise`` also print the bench's readable line after signoff's summary.

Step run stopped at inp at fast
   With 2 fF of wire load on the bias's inner nodes, the f3db deck at fast
   stopped with "timestep too small" at inp at 30.5 us in the clean-clone CI run
   of commit 37e638f, and so did the same deck inside the model bench. The same
   run folder ran through with abstol 1e-11 (100.439 kHz) and also with the
   five loads taken out (100.442 kHz), so the stop is the simulator's and not
   the bias's. The f3db deck now runs with abstol 1e-11, as psr does; at typ it
   reads 100.187 kHz against 100.189 kHz before (``signoff sim`` of f3db).

Output common mode 7 to 13 mV high
   Once vcms followed vcmo within a millivolt, the output common mode sat 7 mV
   above vcmo at typ and 11 to 13 mV at fast, and the psr record's 30 kHz
   ripple took it to 17.7 mV against its 15 mV row. The CMFB holds the sinks'
   gate at vbn plus the output's common-mode error, and the sinks run at vbn's
   current density but at a folding-node drain voltage some 0.3 V lower than the
   diode's, so they need a few millivolts more gate. An earlier buffer with 3.5 mV
   of its own systematic error below vcmo had hidden part of it. The sinks were
   widened by 7% (320/3 um), which put the common mode 0.2 mV from vcmo at typ and
   the psr record's worst distance at 10.2 to 11.4 mV at fast.

Driven sampling bias and the transient start
   With both cores and both CMFBs on the buffered vcms, the slow mode of vcmo no
   longer entered the benches through the pump, but it did through the start. At
   slow a CMFB node started at 0.72 V against its running 0.786 V threw both
   outputs' common mode 0.78 V up within 100 ns, because the sense capacitors
   carry only some 0.17 of an output step onto the CMFB node's 5.6 pF of sink
   gates. The outputs' excursion reached vcmi through the bottom plates and vcmo
   through the vcmi filter capacitor, which moved vcmo 77 mV, and vcmo recovers
   with its own 10 us time constant. Each deck now starts the CMFB nodes at vbn,
   where the sinks run at the running current density (0.784 against 0.786 V at
   slow), by an operating point, ``alterparam`` and ``reset``, and the summing
   nodes at their running levels. vcmo then moves under 1 mV at the start. A
   bench-only switch from each CMFB node to vbn did the same, and was dropped
   because it joined two of the filter's blocks. The code-switch deck keeps the
   fixed start: with its d_cosim the plain operating point does not converge.

Pre-rolls after the start
   Read again on the raw files of 71 us thd and 59.5 us psr records: thd from
   25 us moved by 0.03 dB at typ and 0.05 dB at slow against 30 us, from 20 us by
   0.4 dB, and from 15 us the coherence check refused the record. psr from 15 us
   stayed within 0.8 dB of 25 us with at most 2.3 uV of drift, while from 12 us
   the drift reached 18 uV. The limit is the offset's own build-up with the 2.25 us
   envelope (6 mV decays to about 8 uV by 15 us), not vcmo: a ripple phase of -27
   or 153 degrees, which would cancel the low-pass's onset, changed nothing. The
   f3db record holds within 14 uV from 0.75 us on, against 100 uV allowed, so the
   step moved from 15 to 6 us.

Reference bench loads after the buffer
   The ref bench still loaded vcmo with 5 pF of gates switched against a node
   50 mV below it, and hung the vcmi load's gates on vcmo, which read a
   -41.8 mV shift of vcmo at typ and made vcmo settle in 75.7 us. In the filter
   vcmo now drives only the buffer's input, and every switched gate sits on
   vcms. The bench now loads vcmo with the buffer and its bias, and switches
   its 5 pF of plates between vcmi and the summing nodes' level, vcmi less
   about half of 2.2 V - vcmo. With the real gap vcmi moves -50.3 mV at slow
   (3.0 V, 100 mV gap) and not at all at typ, where the gap vanishes, while
   vcmo moves -5.2 mV through the vcmi filter capacitor that hangs from it;
   ``ref_settle`` reads 60.8 us at typ and 61.7 us at slow (``signoff sim``
   of the ref bench). The filter's own benches carry whatever shift the
   cores' real plates cause, since they simulate ``fromb_ref`` with both cores
   on transistors.

Power-up slower without the pump
   The pump's charge had acted as a second resistor on vcmo. Without it the
   output common mode reaches 10 mV of final 45.8 to 48.8 us after the ramp, so
   the record runs to 81 us and its stillness check carries the last 10 us on to
   100 us.

Buffer tail and offset
   The buffer's tail was first labelled 22 to 30 uA, from the beta multiplier's
   whole current, but vbn's diode carries only 7.6 to 10.4 uA, so the tail was
   5.1 uA at slow and the residue at 4 MHz reached 7.9 mV. The tail is now four
   times the diode (31 to 42 uA) with an 80/1 um pair. The mirror then sat at
   1.86 V against the 2.2 V output, and the unequal drain voltages gave 3.5 mV of
   systematic error at typ and 5.9 mV at slow_hot. A 20/2 um mirror, whose
   source-gate voltage is near vdd/3, brought it to 0.3 to 2.0 mV.

Cutoff banks and their control
------------------------------

Banks slowing every filter run by half
   The first banks carried a transmission gate on each plate for both joining
   and parking, and the first level shifter had input buffers, a latch and three
   output inverters, 112 PSP instances in all. Every filter transient then took
   1.38 to 1.5 times as long (f3db at typ 229 s against 165 s). The join switch
   on the 2.2 V plate keeps only its pMOS, which still has 1.7 V of gate drive at
   the lowest output of the 2 Vpp row, the park switches are one device a plate,
   and the level shifter takes its outputs straight from the latch (six devices,
   10.5 ns at slow_hot). The banks and shifters now add 64 instances.

Logic that never drove its outputs
   Under d_cosim with Icarus (``simulation="ivlng"``) every output stayed at 0,
   even for a plain inverter, with no message. The Verilator route
   (``vlnggen``) works. vlnggen names its library after the first ``.v`` file
   and writes a hidden ``.so`` when it is given only ``.sv`` files, so the
   wrapper is a ``.v`` file.

Code-switch run twice as slow as the filter
   With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1, which
   doubled the code-switch run (7.7 s of CPU a simulated microsecond against
   4.2 s). ``set xtrtol=7`` keeps the default of every other transient bench. The
   25 kHz gain at code 11 read -2.904 dB with the lowered tolerance and -2.906 dB
   with the default.

Stale ready after a write
   ``ready`` fell only when the synchronised write reached the code register,
   three clk periods after ``fc_load``, and not at all while clk was stopped.
   It was then masked by the write toggle against the toggle's last clk-domain
   stage, and now falls through the pending flag that replaced the toggle (Close
   writes lost by the write toggle).

Close writes lost by the write toggle
   ``fromb_ctrl`` flipped a toggle on each rising edge of ``fc_load`` and loaded
   on the toggle's synchronised edge, so two writes inside one clk period, or
   while clk was stopped, returned the toggle to its old parity: both were lost,
   ``ready`` rose again with the old code, and a write on the loading edge could
   change the holding register as the code register took it. The extended logic
   bench against that design counted 8228 failures: 15 writes after which
   ``ready`` was still high 1 ns later, 8 tone readings with the old code still
   in force, and the rest the changed timing. A write now sets a pending flag,
   set asynchronously and cleared only on a clk edge with ``fc_load`` low, so the
   set wins; ``ready`` falls through the flag; the clk domain clears the flag
   once synchronised and loads, after the synchronised flag is low again, from
   two equal samples of the holding register. Reset sets the flag too, so the
   cleared code is loaded like a write (*Cutoff control*, Writes).

Untimed fall of ready
   With the pending flag, ``ready`` falls from ``fc_load`` through the flag's
   asynchronous set, and the stock timing follows no arc from a set or clear pin,
   so the first flow run of the new block (commit b9575ba) timed no path from
   ``fc_load`` to ``ready`` at all and read 9.344 ns of setup slack. The timing
   script now enables those arcs: the path takes 0.70 ns at slow, and the worst
   setup slack is 3.788 ns, on the bound from ``rst_n`` through the clear arcs to
   ``ready``.

Simulator stops at the clock pin
   With the banks and level shifters in the netlist, two of the 100 offset samples
   at typ (39 and 92) and psr samples 2 and 3 at typ stopped with "timestep too
   small" at node clk on a clk edge, as some fast psr samples did under reltol
   1e-3. The psr bench now runs with abstol 1e-11 (10 pA against the microamperes
   of every branch), under which both typ samples run through, and at 3.6 V with
   reltol 3e-4 as well. The two offset samples were not run again: the CI's ten
   samples run through, and the stops are listed in ``signoff/pending``. In the
   next 100-sample run (commit ee2be56, records ending at 12.1 us instead of 18.1)
   every sample ran through, which does not show that the cause is gone. The
   cause was then traced to the clock generator's inner nodes (*Simulator stops
   at the clk pin traced to the generator's inner nodes*), and with their wire
   loads every one of the 100 samples ran through again on the sources of commit
   5b413d7, at the project's reltol of 1e-3.

CI over its CPU budget
   With the banks, level shifters, model and code-switch run in, the first CI
   on a clean clone of commit 58a84c3 took 196 CPU-minutes and 32.8 minutes on 8
   cores. The thd record now starts at 30 us instead of 40, psr at 25 us instead
   of 30, offset at 10 us instead of 12.5, and powerup ends at 60 us instead of 80.
   Read again from that run's raw files, thd moved by at most 0.13 dB, psr by at
   most 3.2 dB at 82 dB (0.6 dB elsewhere), offset by 0.01 mV and powerup by
   0.5 us. psr's drift guard still voids a record that has not settled.
   The code-switch window was also moved from 75 to 65 us, and that CI run (commit
   5f5ad99) voided it: the switching transient left bins beside the tone at
   -62.5 dBc against the coherence limit of -80 dBc. The window is back at 75 us.
   That run still took 196 CPU-minutes and 32.8 minutes, because every run was
   slower with all eight cores busy (f3db 219 to 270 s against 227 s alone). The
   benches were then listed longest first, which, as the next run showed, does not
   set the order in which they start.

   The clean-clone CI of commit 21eaa72 took 186.3 CPU-minutes and 33.8 minutes.
   Its run folders show that signoff starts the benches in the order of their
   first row, the specification's rows first: the code-switch run (582 s) started
   at 1064 s, when the first-listed benches were all under way, and ran alone for
   its last 240 s, and the faults' model run (246 s) and the drawn core's
   configuration (75 s) followed one after the other. Tried without effect, and
   not kept:

   - ``chgtol`` 3e-13 and 1e-12 in place of 1e-14: 2.6 and 3.5 times fewer
     timepoints, but THD at typ read -88.6 dBc against -79.7, the f3db, powerup
     and two psr runs stopped with "timestep too small" at ``inp`` or ``clk``,
     and so did the code-switch run, at 15 us;
   - a largest step of 25 or 100 ns in place of 10: 3 and 5% less CPU, and psr
     moved by 0.17 dB;
   - looser tolerances for the recovery only, by ``stop``, ``option`` and
     ``resume``: ngspice kept the tolerances that the transient started with;
   - psr at 3.6 V at reltol 1e-3 with abstol 1e-11: fast sample 1 stopped at
     4.0 us at ``clk``, and at reltol 5e-4 fast sample 3 at 27 us, so 3.6 V keeps
     reltol 3e-4;
   - a start state nearer the running one: the slowest mode after the start is
     the output common mode following vcmo, which the switched branches' mean
     current moves from its ladder value by 2 mV at typ and 74 mV at slow_hot,
     with a time constant near 5 us; no constant ``.ic`` serves every corner.

   Now the two longest project rows, code switch and power-up, lead the project's
   rows; the code-switch deck runs at reltol 2e-3, since its row reads a gain to
   0.5 dB (from that run's deck at typ, alone with six other runs: 308 s of
   transient against 474 s, the gain -2.894 dB against -2.906 dB, and the
   coherence check passed; a largest step of 50 ns as well saved 5% more and was
   not kept); the model bench runs its transistor step beside its block runs and
   model; ``.ci/run`` starts the drawn core's configuration once the filter's
   spec check has ended, beside its faults; the f3db and model step records end
   25 us after the step instead of 30 (on the raw files of the 21eaa72 run f3db
   moved by at most 0.006 kHz, and the last ten samples move 0.06 per mille of
   the swing against the 1 per mille that the analysis allows); offset reads the
   mean of 8 samples from 8 us instead of 16 from 10 us (at most 0.03 mV on those
   raw files); powerup ends at 50 us (at most 0.5 us); and the frozen-phase
   transient of stability and noise runs 10 us instead of 20 (at slow_hot the
   margins moved by at most 0.06 degrees and noise read 142.81 against 142.44
   uVrms).

Real-number model
-----------------

Model distortion 11 to 18 dB optimistic
   With the common mode fixed, a quadratic C-V fitted over +-0.3 V and the gain
   droop taken as a large-signal gain, the model read -95.5 dBc at typ and 1 Vpp
   where the transistors read -84.8 (thd bench, commit 4e1a5de), and -86.6 dBc at
   slow where they read -68.1. The transistors' output common mode carries 1.37 mV
   at twice the tone at typ and 5.44 mV at slow, from the CMFB's MOS-gate
   capacitors, and the capacitors' first-order coefficient mixes it into a third
   harmonic. At 3.0 V the input branch's capacitors sit 0.2 V above the others and
   swing up to 0.45 V past the old fit window, whose quadratic did not follow
   their lower curvature. The gain droop's cubic term was counted three times. The
   model now holds the outputs' common mode on a law fitted to a staircase in the
   OTA fit, takes the strong-inversion C-V law over every capacitor's swing, and
   integrates the inverse of the incremental gain (*Real-number model*). It reads
   within 1 dB of the transistors at typ, slow and slow_hot, and some 4 dB below
   them at fast.

Common-mode staircase read from the operating point
   The first staircase read its zero level within 0.24 us of the operating point
   that starts its transient, while the CMFB's refresh capacitors still took the
   periodic state, and every level read 0.4 to 0.5 mV high at typ against levels
   read from the settled state. The staircase now starts 2.26 us into its
   transient.

Common-mode law from a sine on the OTA bench (not kept)
   The model's common mode at twice the tone read 0.504 mV at fast where the
   transistors' read 0.674 (commit 75d0772, ``signoff sim signoff/fromb.toml thd
   --corner fast``). Held samples of that run's filter follow a law 1.3 times as
   steep as the OTA bench's static staircase, and a 25 kHz sine of charge into
   the bench's summing nodes, read 5 ns before p1 falls, came closer to it. With
   the law fitted to that sine (commit 3c2a74c, ``signoff sim signoff/fromb.toml
   thd --corner fast`` and ``--corner typ``) the model read as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - THD, transistors, dBc
        - THD, model, dBc
        - Gap, dB
        - Ripple, transistors, mV
        - Ripple, model, mV
      * - fast
        - -80.56
        - -84.60
        - 4.04
        - 0.674
        - 0.621
      * - typ
        - -84.77
        - -85.73
        - 0.96
        - 1.362
        - 1.180

   The sine raised the model's ripple at fast and left it where it was at typ, so
   the output's motion on the OTA bench was not the cause, and the fit was not
   kept.

Common-mode law from integrator 2 in its own setting (not kept)
   The common-mode loop settles with a time constant of some 145 ns at fast (the
   thd deck of commit 75d0772 run by hand with the CMFB nodes saved), so the held
   sample at the end of p1 still carries part of the 8 to 13 mV kicks that each
   phase edge gives the output common mode, from the switched loads on the output
   and the CMFB's refresh capacitors. The OTA bench has neither those loads nor
   the clock generator and sampling-bias buffer, and its law misses what the
   filter's setting adds. ``benches/cmfb_fit.sp`` now runs integrator 2 with its
   OTA, core, parked banks and the converter's load, integrator 1's core as the
   load on its outputs, and the filter's reference, bias, clock generator and
   buffer, with integrator 1's outputs driven by a 25 kHz sine, and the law is
   fitted to its held samples. Which element of the setting steepens the law was
   not separated: 14 units of switched load alone on the OTA bench's outputs,
   with its ideal clocks, lowered the ripple at fast to 0.533 mV (hand run of
   ``benches/ota_fit.sp`` of commit 3c2a74c with the loads added, at fast). With
   the new law (commit c5599f0, ``signoff sim signoff/fromb.toml thd --corner
   fast``, ``typ``, ``slow`` and ``slow_hot``) the model read as follows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - THD, transistors, dBc
        - THD, model, dBc
        - Gap, dB
        - Ripple, transistors, mV
        - Ripple, model, mV
      * - fast
        - -80.56
        - -84.66
        - 4.09
        - 0.674
        - 0.634
      * - typ
        - -84.77
        - -84.81
        - 0.04
        - 1.362
        - 1.328
      * - slow
        - -68.10
        - -68.20
        - 0.10
        - 5.430
        - 5.391
      * - slow_hot
        - -70.10
        - -70.54
        - 0.44
        - 3.127
        - 3.013

   The model's ripple then lay within 1% of the transistors' at slow, 3% at typ,
   4% at slow_hot and 6% at fast. At fast the larger ripple cancels more of the
   capacitors' own third harmonic, and the gap grew from 3.72 dB (commit 75d0772,
   the same command) to 4.09 dB, so the row stays open either way. The deck costs
   some 175 s of CPU at typ in every run of thd and model, which share the fit,
   about 25 CPU-minutes over CI's eight runs, where CI stood at 26.5 minutes of
   its 30 on 8 cores. The law therefore stays the OTA bench's staircase, and the
   deck and its fit stand at commit c5599f0 (branch ``step4-model-gap``), off the
   main line. Against that model the fast corner lacks a third harmonic of
   -88 dBc at 114 degrees (*Real-number model* in the model document).
