# Progress: fromb_ctrl, its benches and its flow (branch logic)

## Works
- rtl/fromb_ctrl.sv: toggle-synchronised write strobe, break-before-make bank lines, ready 256 clk
  periods after the load edge (258th edge after rst_n rises), asynchronous assert and synchronous release
  of reset. Verilator -Wall lint clean.
- Logic bench (scripts/logic.py, bench `logic`): Verilator testbench tb/fromb_ctrl_tb.sv around the model
  file given by --model (stand-in tests/cases/fromb_model_standin.sv until model/fromb_model.sv lands),
  Icarus reset test tb/fromb_ctrl_reset_tb.sv. failures = 0, unknowns = 0, unknown_state = 0,
  tone_error_db_max = 0 (stand-in), 13517 checks, 37 tone readings.
  `signoff sim signoff/fromb.toml logic --corner typ` (commit 5c2ba76): 14 s CPU.
  The testbench also runs in Icarus (--simulator icarus): failures = 0.
- Fault tests/faults/ctrl_join_before_park.patch ([[fault]] fails = "spec:logic_bench"): patched copy gives
  failures = 54 under the same signoff sim command.
- Flow (scripts/flow.py, flow/config.mk, flow/constraint.sdc, flow/timing.tcl, bench `flow`): stock ORFS
  to route, then one openroad session a corner with RCX parasitics (x1.1 slow, x0.9 fast) and 5% derate.
  setup_slack_ns = 9.3699 (slow; 9.7466 fast), hold_slack_ns = 0.1185 (fast; 0.3533 slow), violations = 0
  (DRC 0, unrouted 0, antenna 0), electrical_violations = 0. clk constrained at 50 MHz.
  `signoff sim signoff/fromb.toml flow --corner typ` (commit 990e22c): 1.1 CPU-minutes, 53 s wall.
- Own rows in signoff/fromb.toml: logic_reset_registers (logic.unknown_state), flow_electrical.
- pytest: tests/test_simlog.py, tests/test_flowreport.py, tests/test_logic_script.py, tests/test_cosim.py.
- d_cosim: `make cosim` builds build/cosim/fromb_ctrl_cosim.so (ngspice vlnggen + Verilator, 9 s CPU) from
  the vector wrapper rtl/fromb_ctrl_cosim.v (d_cosim takes a vector's first node as its MSB);
  `make cosim-deck` runs tests/cases/fromb_ctrl_cosim.cir (reset, write 01 at 5 us, 2 MHz clk) and prints
  park0 opening at 7 us, join0 closing at 7.5 us, ready at 134.5 us; tests/test_cosim.py checks it.
- doc/logic.rst: ports, registers, write timing, ready count, reset values, bench and flow figures.

## Missing
- The real model (model/fromb_model.sv, branch model): when it lands, change the logic command in
  signoff/fromb.toml to `--model model/fromb_model.sv` (the default) and drop the pending row logic_model.
  Its tone check is -3.01 dB within 0.5 dB at each code's cutoff; a biquad whose Q drifts to 0.65 at the
  low codes reads about -3.7 dB there and would fail it.

## Reproduce
    make deps
    make logic                     # or: signoff sim signoff/fromb.toml logic --corner typ
    make flow                      # or: signoff sim signoff/fromb.toml flow --corner typ
    make cosim-deck
    python3 -m pytest -q tests/test_simlog.py tests/test_flowreport.py tests/test_logic_script.py tests/test_cosim.py
