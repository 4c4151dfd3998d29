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
   delays are now made with short inverter chains.

Filter benches
--------------

Outputs at a rail in the first operating point
   The summing nodes and the CMFB nodes have no DC path, so the first
   operating point of a transient put the OTA outputs near ground and the
   recovery took several microseconds. The decks now set ``.ic`` on the four
   summing nodes (0.5 V), the CMFB nodes (0.77 V) and the four OTA outputs
   (two thirds of vdd). The remaining common-mode recovery has a time constant
   of about 3 us, well inside the 30 us allowed before a measurement.

DC ties that stopped the transient
   The 1 GH inductors that tie the loops at DC made the first transient step
   fail ("timestep too small"), because over a picosecond step they swamp the
   matrix. The ties now appear only in the frozen-phase decks, after the
   transient.

Noise floor of the gate capacitors
   ``.noise`` of a branch capacitor's terminal voltage flattens above 1 GHz at
   about 1 nV/sqrt(Hz), the thermal noise of the gate capacitor's own series
   resistance, which the stored charge never sees. Integrated to 100 GHz it
   would double the sampled variance. The sweep stops at 1 GHz, past the
   switch networks' bandwidth, and the remaining floor makes the estimate
   pessimistic by some 10%.
