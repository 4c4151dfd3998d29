Cutoff control
==============

``fromb_ctrl`` (``rtl/fromb_ctrl.sv``) sets the filter's cutoff code and switches
the capacitor banks of both cores. It is synthesised on the sg13g2 standard cells
and runs on vdd_dig from the filter clock ``clk``. The microcontroller writes a
code on ``fc_sel`` with the strobe ``fc_load``, which is asynchronous to ``clk``.
The rising edge of ``fc_load`` captures ``fc_sel`` into a holding register and
sets a pending flag, which drops ``ready`` at once, with or without a running
``clk``. The ``clk`` domain synchronises the flag, clears it, and loads the code
register from two equal samples of the holding register once the synchronised
flag is low again, so both code bits change on one clock edge, a rewrite of the
same code is seen like any other write, and any number of writes before the load
leave the last code in force. Bank k (weight 2^k) follows code bit k, and
``ready`` tells the microcontroller when the filter has settled at the new code.
Power-down is not part of the block yet (Fromb architecture, section Modes).

Codes 00, 01, 10 and 11 give 100, 50, 33.3 and 25 kHz. Level shifters carry the
bank lines to vdd; ``ready`` stays on vdd_dig for the microcontroller.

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
       two-flop synchroniser; must stay low until vdd and vdd_dig are within
       their ranges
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
     - high 264 clk edges after ``rst_n`` rises and 256 clk periods after a
       load; it counts clk edges and does not sense the supply; low from the
       rising edge of ``fc_load`` on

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
     - holding register of ``fc_sel``, cleared by ``rst_n``; every write
       overwrites it
   * - ``pending``
     - ``clk``
     - 1
     - pending flag: set asynchronously while ``fc_load`` is high or ``rst_n``
       is low, cleared on a ``clk`` edge on which ``flag_sync`` is high; the set
       wins over the clear
   * - ``flag_meta``, ``flag_sync``
     - ``clk``
     - 0
     - synchroniser of the pending flag
   * - ``sel_meta[1:0]``, ``sel_sync[1:0]``, ``sel_last[1:0]``
     - ``clk``
     - 00
     - three samples of the holding register; a load needs ``sel_sync`` and
       ``sel_last`` equal
   * - ``taken``
     - ``clk``
     - 0
     - set on every edge on which ``flag_sync`` is high, cleared by the load
   * - ``code[1:0]``
     - ``clk``
     - 00
     - cutoff code in use, loaded from ``sel_last``
   * - ``bank_join[1:0]``, ``bank_park[1:0]``
     - ``clk``
     - 00, 11
     - bank lines, registered
   * - ``count[7:0]``, ``settled``
     - ``clk``
     - 0, 0
     - settling count, held at zero from the edge that sees a write until its
       load

``rst_n`` clears the reset synchroniser and ``held_sel`` asynchronously, and
every other ``clk`` register but ``pending`` is cleared through ``reset_sync``,
so the outputs take their reset
values (``bank_join`` 00, ``bank_park`` 11, ``ready`` 0, code 00) as soon as
``rst_n`` falls, with or without a running clock. Reset sets ``pending``, so that
the block then loads the cleared holding register like a write.

The load is ``taken & ~flag_sync & (sel_sync == sel_last)``, and ``ready`` is
``settled & ~pending & ~flag_sync``. The Verilog has no combinational loop.

Writes
------

Let S be the first rising edge of ``clk`` after ``fc_load`` rises (or the next
one, when ``flag_meta`` resolves late). A single write runs as follows; the load
edge L is S + 5, the sixth edge after ``fc_load`` rises.

.. list-table::
   :header-rows: 1

   * - Instant
     - Pending flag
     - Joining bank (bit 0 to 1)
     - Leaving bank (bit 1 to 0)
     - ``ready``
   * - ``fc_load`` rises
     - set; the code goes into ``held_sel``
     - join 0, park 1
     - join 1, park 0
     - falls through the flag, no ``clk`` edge needed
   * - S
     - ``flag_meta`` high
     -
     -
     - low
   * - S + 1
     - ``flag_sync`` high
     -
     -
     - low
   * - S + 2
     - cleared (not while ``fc_load`` is high), ``taken`` set, count held,
       ``held_sel`` sampled into ``sel_meta``
     -
     -
     - low
   * - S + 3, S + 4
     - ``flag_sync`` still high from the flag before its clear
     -
     -
     - low
   * - L = S + 5
     - load from ``sel_last``, ``taken`` cleared
     - join 0, park 1
     - join 1, park 0
     - low
   * - L + 1
     -
     - park opens
     - join opens
     - low
   * - L + 2
     -
     - join closes
     - park closes
     - low
   * - L + 256
     -
     -
     -
     - rises

``ready`` thus rises 256 clk periods after the load edge, on the 262nd rising
edge of ``clk`` after ``fc_load`` rises (about 131 us at 2 MHz). The count covers
the references' settling after a bank change. After reset, the flag that reset
set is taken in the same way once the synchroniser releases on the second edge
after ``rst_n`` rises, the cleared code is loaded on the eighth edge, and
``ready`` rises on the 264th edge after ``rst_n`` rises (132 us), beyond the 200
periods after reset that the Fromb architecture sets (section Blocks).

Break-before-make holds in both directions: a joining bank first opens its park,
and its join closes one period later; a leaving bank first opens its join, and
its park closes one period later. Join and park of one bank are never high
together.

Close writes and writes with ``clk`` stopped:

- Every write that rises before the edge that clears the flag only sets the flag
  again and overwrites ``held_sel``, so two, four or any number of writes inside
  one clk period, or while ``clk`` is stopped, leave one load of the last code.
  ``ready`` falls with the first of them and stays low.
- A write after the clear sets the flag again. ``flag_sync`` is then high on a
  later edge, which sets ``taken`` again and holds the count, and the block loads
  once more. It may first load the code of the write before, a code that was
  written; the last code is in force once the flag has been taken, and ``ready``
  rises 256 periods after that last load.
- The flag is set asynchronously and cleared only on a ``clk`` edge on which
  ``fc_load`` is low, so the set wins over a clear in the same instant. A write
  whose flag is not yet in ``flag_meta`` on the clearing edge is in it on the
  next, because the flag stays set until a later clear.
- A load on edge L takes ``sel_last``, which sampled ``held_sel`` on edge L - 3,
  and compares it with ``sel_sync``, sampled on L - 2. A write whose code first
  reaches ``sel_meta`` on L - 3 has set the flag early enough to hold
  ``flag_sync`` high on L, even when ``flag_meta`` resolves late. A write whose
  code first reaches ``sel_meta`` on L - 2 may not, when ``flag_meta`` resolves
  late; then ``sel_sync`` and ``sel_last`` differ and the comparison holds the
  load back. A sample taken while ``held_sel`` changes (a write on a clk edge) can
  mix the bits of two codes only in that one sample, so no mixed code is loaded.
- A rewrite of the same code drops ``ready`` and restarts the count like any
  other write, and a write during the count restarts it.

The microcontroller keeps these rules:

- ``fc_sel`` is valid from 10 ns before to 10 ns after the rising edge of
  ``fc_load``.
- ``fc_load`` stays high and low for at least 20 ns each. Writes need no spacing;
  the bench writes as close as 100 ns apart. While ``fc_load`` stays high the flag
  is not cleared and no load is made.
- A write while ``rst_n`` is low is lost. ``fc_load`` must be low when ``rst_n``
  rises. A write while the synchroniser is still in reset is taken once it has
  left reset.

A reset opens the joins and closes the parks in the same instant. The outputs of
the filter are not valid during reset, so break-before-make is held only for code
changes.

Logic bench
-----------

``scripts/logic.py`` (the command bench ``logic``, or ``make logic``) lints the RTL
with Verilator, runs the testbench ``tb/fromb_ctrl_tb.sv`` around the real-number
model ``model/fromb_model.sv`` in Verilator, and runs the reset test
``tb/fromb_ctrl_reset_tb.sv`` in Icarus. A missing simulator or model, a compile
error, a bench that stops early or checks too little fails the command. The model
file is an argument (``--model``, by default the real-number model, for
``make logic`` too), and ``--simulator icarus`` runs the testbench in Icarus.

The testbench writes at random phases of ``clk``, 3 ns off its 10 ns grid, and
checks the outputs once a clock period, after every reset and every microsecond
while ``clk`` is stopped, in three ways:

- against a reference of the timing above, edge by edge (the pending flag, its
  two stages, the three samples, the load and the count): ``failures_ready`` and
  ``failures_banks``;
- against the bank rules on their own: join and park of a bank never high
  together (``failures_overlap``), a join closing only a period after its park
  opened and a park closing only a period after its join opened
  (``failures_break_before_make``);
- against the last code written, with no model of the mechanism: ``ready`` must
  be low 1 ns after every rising edge of ``fc_load`` (``failures_ready_drop``),
  and may be high, or rise, only once the bank lines have shown the last code
  written for at least 253 periods since the last write or reset
  (``failures_ready_early``); in the cases below that place a write on a clk edge,
  the bank lines may show only codes written (``failures_mixed_code``).

After each settled write a tone at the code's cutoff is applied, and two tone
periods of the model's differential output must read -3.01 dB within 0.5 dB
(``failures_tone``). The Verilator build starts unreset registers at random
values. A model assertion counts as a failure.

The cases:

- all 16 code transitions, rewrites included; a rewrite during the count;
  01 and 10 back and forth three periods apart;
- two writes 100 ns apart with the first 13, 113, 213, 313 and 413 ns after a clk
  edge, so that the pair falls inside one period or across an edge: the second
  code must be in force and ``ready`` low until it is;
- two writes inside one clk period (13 and 413 ns after an edge) and four
  (100 ns apart, twice);
- a second write 263 ns to 3763 ns after the first, one period further each
  time: before the flag is seen, while it is cleared, while the load waits, and
  after the load;
- writes on a clk edge: on the loading edge of the write before, and two and
  three edges before it. ``fc_load`` rises in the same instant as the clk edge,
  so the new code reaches ``held_sel`` on that edge, and the bench forces
  ``sel_meta`` to a mix of the two codes for one period, as a metastable stage may
  resolve each bit its own way, or for two periods, two equal mixed samples in a
  row, a stress beyond what one write can cause; with the flag seen late,
  ``flag_meta`` is forced low for a period as well. The reference cannot tell on
  which edge such a write is seen, so its checks rest from that write until
  ``ready`` rises, and the other checks go on;
- resets while settling and between park opening and join closing, and a write
  right after reset;
- clock stops during the count and in the middle of a bank change; one write
  and three writes (the last two 100 ns apart) with the clock stopped, with
  ``ready`` checked every microsecond; the clock stopped once a write's flag is
  seen, and once it is cleared with the load still to come, and another code
  written before it runs again; a reset asserted and released with the clock
  stopped;
- eight writes at random phases.

The reset test holds every input unknown, asserts ``rst_n`` with no clock edge,
starts the clock in reset with random and unknown inputs, then releases reset and
writes codes. It repeats a reset in operation and one with the clock stopped.
Every 50 ns from the assertion of each reset it counts the unknown output bits
(``unknowns``) and the unknown bits of every register (``unknown_state``),
because an unreset register can leave every output known in RTL simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``failures``
     - 0
     - the sum of every failure count above, bench errors, model assertions
       and lint warnings
   * - ``writes``, ``loads``
     - 94, 76
     - writes of the testbench and loads of its reference
   * - ``tone_error_db_max``
     - 0.071
     - worst tone reading against -3.01 dB (63 readings; at code 11 the model
       reads -2.940 dB)
   * - ``checks``
     - 22837
     - output checks of the testbench
   * - ``unknowns``
     - 0
     - unknown output bits in 12520 samples of the reset test
   * - ``unknown_state``
     - 0
     - unknown register bits in the same samples

The figures come from ``signoff sim signoff/fromb.toml logic --corner typ --out
build/logic-run`` at commit 45cc283. In Icarus (``scripts/logic.py --simulator
icarus`` in ``build/logic-icarus``, same commit) the testbench also reads 0
failures in 22837 checks, with 78 reference loads against 76, since the
reference's own loads while it rests follow the simulator's order of events in
one instant. The planted fault ``tests/faults/ctrl_join_before_park.patch`` closes
a joining bank's join on the edge that opens its park. On a patched copy of the
same commit ``scripts/logic.py`` gives 78 failures (42 break-before-make misses
and 36 reference mismatches of the bank lines).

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
and net by 5% early and late. The crossing from ``fc_load`` to ``clk`` (into the
pending flag's asynchronous set, the holding register's samples and ``ready``)
and the paths from ``rst_n`` have a bounded delay of 10 ns and no hold check.
Outputs have 20% of the period outside, and every input is driven by an
``sg13g2_buf_4``.

After routing, ``flow/timing.tcl`` times the routed database in one openroad
session for each corner, with that corner's library, parasitics extracted by
OpenRCX with the platform's rules and scaled by 1.1 at slow and 0.9 at fast, and
the same SDC with propagated clocks. It follows the timing arcs through
asynchronous set and clear pins too, so the fall of ``ready`` from ``fc_load``
through the pending flag is timed. ``violations`` adds the router's last count
of DRC violations, the signal nets left without wires and the antenna
violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack, ns
     - 3.788
     - 5.104
   * - worst hold slack, ns
     - 0.332
     - 0.109
   * - slew, capacitance and fanout violations
     - 0
     - 0

The figures are from ``signoff sim signoff/fromb.toml flow --corner typ --out
build/flow-run2`` at commit 45cc283 (1.65 CPU-minutes for the flow). The worst
setup path is the 10 ns bound from ``rst_n`` through the reset synchroniser's and
``flag_sync``'s clear arcs to ``ready``; the path from ``fc_load`` through the
flag's set to ``ready`` takes 0.70 ns of it at slow. The router ended with 0
violations, and no net is unrouted or breaks an antenna rule. Synthesis gave 86
cells (29 flip-flops, 1979.5 um2), and the routed block holds 115 cells and 1143
fillers on a die of 116.2 um by 116.2 um, at 36% of the core. The same run
without the asynchronous arcs (``build/flow-run``, commit b9575ba) read 9.344 and
9.731 ns of setup slack and the same hold slack, because it did not time the
paths through the flag's set and the clear arcs at all (*Design notes*, Cutoff
banks and their control).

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
``adc_bridge`` and ``dac_bridge`` at 1.2 V, returns ``fc_sel`` to 00 100 ns
after the write, and prints the bank lines and ``ready`` around the load edge
(8 us), park 0 opening (8.5 us), join 0 closing (9 us) and 256 periods after the
load. ``tests/test_cosim.py`` checks those lines.

The code-switch run (bench ``codeswitch``, ``scripts/codeswitch.py``) puts the
same library into the whole filter on transistors at typ. Every stimulus edge lies
3 ns after a clk edge: reset is released at 1.003 us, ``fc_sel`` goes to 11 at
2.753 us, ``fc_load`` is high from 3.003 to 3.253 us and ``fc_sel`` returns to 00
at 3.503 us. Reset has set the pending flag, and the write comes before the edge
that clears it, so the block loads code 11 from its holding register on the edge
at 5 us. The park-to-join gap of each bank is read on the outputs of the
``fromb_lvlshift`` instances inside the filter, at half of vdd: from the later of
park falling and its complement rising to the earlier of join rising and its
complement falling. ``ready`` is saved and must stay below half of vdd_dig from
the write to the end of the record at 115.5 us, since it rises only at 133 us;
the run fails otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``park_to_join_ns``
     - 499.23
     - least gap over both banks (bank 0 499.23 ns, bank 1 499.39 ns); the row
       ``codeswitch_park_to_join`` asks for 400 ns or more of the 500 ns clk
       period
   * - ``join_us``
     - 6.004
     - bank 1's join switches closed, on the shifted lines
   * - ``ready_max_v``
     - 0
     - highest level of ``ready`` from the write to the end of the record
   * - ``gain_25k_db``
     - -2.894
     - gain at 25 kHz at code 11, one coherent tone period from 75 us (row
       ``code11_gain``)
   * - ``thd_code11_dbc``
     - -83.68
     - distortion of that period

The figures are from ``signoff sim signoff/fromb.toml codeswitch --corner typ
--out build/codeswitch-run`` at commit 45cc283, which took 5 min 21 s of CPU in
all (the Verilator build of the library included) on this 8-core machine, with
the flow running beside it.
