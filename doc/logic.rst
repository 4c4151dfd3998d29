Cutoff control
==============

``fromb_ctrl`` (``rtl/fromb_ctrl.sv``) sets the filter's cutoff code and switches
the capacitor banks of both cores. It is synthesised on the sg13g2 standard cells
and runs on vdd_dig from the filter clock ``clk``. The microcontroller writes a
code on ``fc_sel`` with the strobe ``fc_load``, which is asynchronous to ``clk``.
The rising edge of ``fc_load`` captures ``fc_sel`` into a holding register and
flips a toggle bit. Two flip-flops synchronise the toggle to ``clk``, and its
edge loads the holding register into the code register, so both code bits change
on one clock edge and a rewrite of the same code is seen like any other write.
Bank k (weight 2^k) follows code bit k, and ``ready`` tells the microcontroller
when the filter has settled at the new code.

Codes 00, 01, 10 and 11 give 100, 50, 33.3 and 25 kHz. Level shifters carry the
bank lines and ``ready`` to vdd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - filter clock, 2 MHz
   * - ``rst_n``
     - in
     - reset, low active, asserted asynchronously and released through a
       two-flop synchroniser
   * - ``fc_load``
     - in
     - write strobe, rising edge active, asynchronous to ``clk``
   * - ``fc_sel[1:0]``
     - in
     - cutoff code, captured on the rising edge of ``fc_load``
   * - ``bank_join[1:0]``
     - out
     - bank k joins its integrator while bit k is high
   * - ``bank_park[1:0]``
     - out
     - bank k is parked on the ladder's unfiltered taps while bit k is high
   * - ``ready``
     - out
     - high once the filter has settled after the last write or reset

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Reset value
     - Function
   * - ``reset_meta``, ``reset_sync``
     - ``clk``
     - 0
     - reset synchroniser, cleared by ``rst_n``
   * - ``held_sel[1:0]``
     - ``fc_load``
     - 00
     - holding register of ``fc_sel``, cleared by ``rst_n``
   * - ``write_toggle``
     - ``fc_load``
     - 0
     - flips on every write, cleared by ``rst_n``
   * - ``toggle_meta``, ``toggle_sync``, ``toggle_seen``
     - ``clk``
     - 0
     - toggle synchroniser and the stage that detects its edge
   * - ``code[1:0]``
     - ``clk``
     - 00
     - cutoff code in use
   * - ``bank_join[1:0]``, ``bank_park[1:0]``
     - ``clk``
     - 00, 11
     - bank lines, registered
   * - ``count[7:0]``, ``settled``, ``toggle_done``
     - ``clk``
     - 0, 0, 0
     - settling count, and the write toggle's last stage that masks ``ready``

Every register is cleared asynchronously, so the outputs take their reset values
(``bank_join`` 00, ``bank_park`` 11, ``ready`` 0, code 00) as soon as ``rst_n``
falls, with or without a running clock.

Writes
------

A write is taken on the third rising edge of ``clk`` after ``fc_load`` rises (the
load edge L, or the fourth edge when the first synchroniser stage resolves late).
Break-before-make holds in both directions. A joining bank first opens its park,
and its join closes one period later. A leaving bank first opens its join, and its
park closes one period later. Join and park of one bank are never high together.

.. list-table::
   :header-rows: 1

   * - Rising clk edge
     - Joining bank (bit 0 to 1)
     - Leaving bank (bit 1 to 0)
     - ``ready``
   * - L
     - join 0, park 1
     - join 1, park 0
     - low since ``fc_load`` rose
   * - L + 1
     - park opens
     - join opens
     - low
   * - L + 2
     - join closes
     - park closes
     - low
   * - L + 256
     -
     -
     - rises

``ready`` falls as ``fc_load`` rises, through one gate from the write toggle, and
stays low while ``clk`` is stopped, so a write is never followed by a stale ``ready``.
It rises exactly 256 clk periods after the load edge (128 us at 2 MHz). The
count covers the references' settling after a bank change and exceeds the 200
periods after reset that the Fromb architecture sets (section Blocks). After reset the count starts when the
reset synchroniser releases, so ``ready`` rises on the 258th rising edge of
``clk`` after ``rst_n`` rises. A rewrite of the same code drops ``ready`` and
restarts the count like any other write, and a write during the count restarts
it.

The microcontroller must keep these rules:

- ``fc_sel`` is valid from 10 ns before to 10 ns after the rising edge of
  ``fc_load``.
- Writes are at least 4 clk periods apart, counted with ``clk`` running, so the
  holding register is still when the code register loads it.
- A write while ``rst_n`` is low is lost. ``fc_load`` must be low when ``rst_n``
  rises. A write in the first two clk periods after ``rst_n`` rises is taken once
  the synchroniser has left reset.

Note that a reset opens the joins and closes the parks in the same instant. The
outputs of the filter are not valid during reset, so break-before-make is held
only for code changes.

Logic bench
-----------

``scripts/logic.py`` (the command bench ``logic``, or ``make logic``) lints the RTL
with Verilator, runs the testbench ``tb/fromb_ctrl_tb.sv`` around the filter model
in Verilator, and runs the reset test ``tb/fromb_ctrl_reset_tb.sv`` in Icarus. A
missing simulator, a compile error, a bench that stops early or checks too little
fails the command. The model file is an argument (``--model``), and
``--simulator icarus`` runs the testbench in Icarus. Until ``model/fromb_model.sv``
exists, the bench runs around ``tests/cases/fromb_model_standin.sv``, a first-order
low-pass with the model's ports whose -3 dB point follows the joined banks.

The testbench writes all 16 code transitions (rewrites included), changes
between 01 and 10 at the least write spacing, rewrites during the count, resets
while settling and between park opening and join closing, a write right after
reset, clock stops during the count and in the middle of a bank change, a write
with the clock stopped, a reset asserted and released with the clock stopped,
and eight writes at random phases. Writes fall at random phases of ``clk``. Once
a clock period, and after every reset, it compares the outputs with a reference
of the timing above and checks the bank rules on their own. After each settled
write a tone at the code's cutoff is applied, and two tone periods of the model's
differential output must read -3.01 dB within 0.5 dB. The Verilator build starts
unreset registers at random values. A model assertion counts as a failure.

The reset test holds every input unknown, asserts ``rst_n`` with no clock edge,
starts the clock in reset with random and unknown inputs, then releases reset and
writes codes. It repeats a reset in operation and one with the clock stopped.
Every 50 ns from the assertion of each reset it counts the unknown output bits
(``unknowns``) and the unknown register bits (``unknown_state``), because an
unreset register can leave every output known in RTL simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``failures``
     - 0
     - reference mismatches of ``ready`` and the bank lines, break-before-make
       and overlap misses, tone misses, model assertions and lint warnings
   * - ``tone_error_db_max``
     - 0.071
     - worst tone reading against -3.01 dB (37 readings; at code 11 the model
       reads -2.940 dB, its -3 dB frequency being 25.22 kHz)
   * - ``checks``
     - 13517
     - output checks of the testbench
   * - ``unknowns``
     - 0
     - unknown output bits in 12520 samples of the reset test
   * - ``unknown_state``
     - 0
     - unknown register bits in the same samples

The figures come from the CI run on a clean clone of commit ee2be56
(``signoff run signoff/fromb.toml``, SIGNOFF PASS), around the real-number model
``model/fromb_model.sv``; the bench's CPU time is in *Benches*. The planted fault ``tests/faults/ctrl_join_before_park.patch``
closes a joining bank's join on the edge that opens its park. On a patched copy
the same command gives 54 failures (26 break-before-make misses and 28 reference
mismatches).

Flow
----

``scripts/flow.py`` (the command bench ``flow``, or ``make flow``) takes
``fromb_ctrl`` through the stock OpenROAD flow in ``$FLOW_HOME`` for the
ihp-sg13g2 platform, up to detailed routing, in a build folder of its own
(``WORK_HOME`` and ``FLOW_VARIANT``). ``flow/config.mk`` sets:

- ``CORNERS = slow fast`` with the platform's ``SLOW_LIB_FILES`` (1.08 V, 125 C)
  and ``FAST_LIB_FILES`` (1.32 V, -40 C), and a hold margin of 0.1 ns
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because Liberty's
  fanout limit of 8 binds the clock tree too
- ``SKIP_CTS_REPAIR_TIMING = 1`` and a ``POST_CTS_TCL`` that sources the SDC
  again with the tree built, repairs timing and legalises
- tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a global
  routing layer adjustment of 0.3
- fillers without decaps (``sg13g2_fill_1``, ``sg13g2_fill_2``), placed before
  detailed routing so that the router checks them.

``flow/constraint.sdc`` clocks ``clk`` at 50 MHz, 25 times the filter clock, to
leave margin, and ``fc_load`` as its own clock of 100 ns. It derates every cell
and net by 5% early and late. The crossing from ``fc_load`` to ``clk`` and the
paths from ``rst_n`` have a bounded delay of 10 ns and no hold check. Outputs
have 20% of the period outside, and every input is driven by an ``sg13g2_buf_4``.

After routing, ``flow/timing.tcl`` times the routed database in one openroad
session for each corner, with that corner's library, parasitics extracted by
OpenRCX with the platform's rules and scaled by 1.1 at slow and 0.9 at fast, and
the same SDC with propagated clocks. ``violations`` adds the router's last count
of DRC violations, the signal nets left without wires and the antenna
violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack, ns
     - 5.245
     - 5.693
   * - worst hold slack, ns
     - 0.319
     - 0.100
   * - slew, capacitance and fanout violations
     - 0
     - 0

The slacks are from the CI run on a clean clone of commit ee2be56. The worst
setup paths are the 10 ns bounds of the crossings, the ``ready`` mask from the
write toggle among them. The router ended with 0 violations, and no net is
unrouted or breaks an antenna rule. The cell counts below are from the run at
commit 990e22c, before the mask added a flip-flop and a gate: synthesis gave 72
cells (23 flip-flops, 1631 um2), and the routed block held 96 cells and 946
fillers on a die of 108.7 um by 108.7 um, at 36% of the core.

Simulation in ngspice
---------------------

``make cosim`` builds ``build/cosim/fromb_ctrl_cosim.so`` with ngspice's
``vlnggen`` and Verilator, for the XSPICE model ``d_cosim``. Because ``vlnggen``
orders the ports by itself, ``rtl/fromb_ctrl_cosim.v`` wraps ``fromb_ctrl`` in one
input vector (``fc_sel[1]``, ``fc_sel[0]``, ``fc_load``, ``rst_n``, ``clk``) and one
output vector (``ready``, ``bank_park[1]``, ``bank_park[0]``, ``bank_join[1]``,
``bank_join[0]``), and ``d_cosim`` takes the first node of each as its most
significant bit. ``make cosim-deck`` runs ``tests/cases/fromb_ctrl_cosim.cir``,
which resets the block, writes code 01 at 5 us with a 2 MHz clock through
``adc_bridge`` and ``dac_bridge`` at 1.2 V, and prints the bank lines and
``ready`` around the load edge (6.5 us) and 256 periods after it.
``tests/test_cosim.py`` checks those lines.
