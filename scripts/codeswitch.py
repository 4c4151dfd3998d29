"""Whole filter on transistors with fromb_ctrl in d_cosim moving the cutoff from code 00 to 11.

The code is written shortly after reset and the 25 kHz gain is read from one coherent tone
period once the code-11 response has settled. The park-to-join gap of each bank is read on the
level-shifted lines inside the filter, and ready must stay low from the write to the end.
"""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import benchpost, phasedeck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"
FILTER = "xdut vdd vdd_dig 0 clk inp inn outp outn {banks} fromb_biquad"
CODE00 = FILTER.format(banks=phasedeck.BANK_LINES["00"])
DRIVEN = FILTER.format(banks="bank_join0 bank_join1 bank_park0 bank_park1")
AMPLITUDE = 0.5
TONE = 25e3
WINDOW_START = 75e-6
STOP = WINDOW_START + 1 / TONE + 0.5e-6

# microcontroller side; every edge lies 3 ns after a clk edge (clk rises at multiples of 500 ns
# and falls 250 ns later)
RESET_RELEASE = 1.003e-6
SEL_SET = 2.753e-6
WRITE = 3.003e-6
WRITE_END = 3.253e-6
SEL_BACK = 3.503e-6
EDGE = 1e-9

LOGIC = f"""* microcontroller side, every edge 3 ns after a clk edge: reset released at 1.003 us, fc_sel
* at 11 from 2.753 us, fc_load high from 3.003 to 3.253 us, fc_sel back at 00 from 3.503 us.
* Reset sets the pending flag, and the write comes before the edge that clears it, so the block
* loads code 11 from its holding register on the edge at 5 us, opens the parks at 5.5 us and
* closes the joins at 6 us.
vrst rst 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + EDGE:.9g} {{vdd_dig}})
vload load 0 pwl(0 0 {WRITE:.9g} 0 {WRITE + EDGE:.9g} {{vdd_dig}} {WRITE_END:.9g} {{vdd_dig}} {WRITE_END + EDGE:.9g} 0)
vsel sel 0 pwl(0 0 {SEL_SET:.9g} 0 {SEL_SET + EDGE:.9g} {{vdd_dig}} {SEL_BACK:.9g} {{vdd_dig}} {SEL_BACK + EDGE:.9g} 0)
""" + """actrl_in [sel sel load rst clk] [dsel1 dsel0 dload drst dclk] ctrl_in
.model ctrl_in adc_bridge(in_low={0.3*vdd_dig} in_high={0.7*vdd_dig})
* d_cosim takes the first node of each vector as its most significant bit
actrl [dsel1 dsel0 dload drst dclk] [dready dpark1 dpark0 djoin1 djoin0] ctrl
.model ctrl d_cosim simulation="{library}"
actrl_out [dready dpark1 dpark0 djoin1 djoin0] [ready cpark1 cpark0 cjoin1 cjoin0] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_dig} t_rise=0.5n t_fall=0.5n)

* standard-cell drive and the route to the filter
rjoin0 cjoin0 bank_join0 1k
rjoin1 cjoin1 bank_join1 1k
rpark0 cpark0 bank_park0 1k
rpark1 cpark1 bank_park1 1k
xwirej0 bank_join0 0 cparasitic c=20f
xwirej1 bank_join1 0 cparasitic c=20f
xwirep0 bank_park0 0 cparasitic c=20f
xwirep1 bank_park1 0 cparasitic c=20f
"""

# the level shifters' outputs inside the filter, at vdd: the switches of bank k take both lines
SHIFTED = [f"xdut.{line}{k}{suffix}" for k in (0, 1) for line in ("join", "park") for suffix in ("", "b")]
INSTANTS = {f"{line}{k}{suffix}_ns": (f"xdut.{line}{k}{suffix}", edge)
            for k in (0, 1) for line, suffix, edge in (("join", "", "rise"), ("join", "b", "fall"),
                                                       ("park", "", "fall"), ("park", "b", "rise"))}

CONTROL = """.csparam logic_half={{vdd_dig/2}}
.csparam line_half={{vdd/2}}
.control
* ngspice cuts trtol to 1 for the bridges, which doubles the run; the filter keeps
* the default of every other transient bench, and the bridges' edges are breakpoints
set xtrtol=7
* the row reads a gain to 0.5 dB: reltol 2e-3 moved it by 0.012 dB and takes a third less CPU
option reltol=2e-3
set filetype=binary
set half = $&logic_half
set shalf = $&line_half
save v(outp) v(outn) v(xdut.p1) v(ready) {saved}
tran 10n {stop:.9g}
write codeswitch.raw v(outp) v(outn) v(xdut.p1)
* first crossing of half of vdd on each shifted line after the write, in ns; -1 if none
{instants}
* ready from the write to the end of the record, on the logic side
let ready_max = -1
meas tran ready_max max v(ready) from={write:.9g} to={stop:.9g}
echo "ready_max_v = $&ready_max"
echo "logic_half_v = $half"
let join_end = v(xdut.join0)[length(time) - 1] + v(xdut.join1)[length(time) - 1]
let park_end = v(xdut.park0)[length(time) - 1] + v(xdut.park1)[length(time) - 1]
echo "join_end_v = $&join_end"
echo "park_end_v = $&park_end"
.endc
"""


def control(stop):
    """The control block: the shifted lines' crossings after the write, ready, the end state."""
    lines = []
    for name, (node, edge) in INSTANTS.items():
        key = name[:-3]
        lines += [f"let t_{key} = -1e-9",
                  f"meas tran t_{key} when v({node})=$shalf {edge}=1 td={WRITE:.9g}",
                  f"let {key}_ns = t_{key} * 1e9",
                  f'echo "{name} = $&{key}_ns"']
    return CONTROL.format(saved=" ".join(f"v({node})" for node in SHIFTED), stop=stop, write=WRITE,
                          instants="\n".join(lines))


def bank_gaps(figures):
    """Park-to-join gap of each bank on the shifted lines, in ns: from the later of park falling and
    parkb rising (park switches open) to the earlier of join rising and joinb falling (join switches
    closed)."""
    gaps = {}
    for k in (0, 1):
        instants = [figures.get(f"{name}{k}{suffix}_ns") for name, suffix in
                    (("park", ""), ("park", "b"), ("join", ""), ("join", "b"))]
        if any(value is None or value <= WRITE * 1e9 for value in instants):
            raise BenchError(f"a shifted line of bank {k} did not switch after the write")
        park, parkb, join, joinb = instants
        gaps[k] = min(join, joinb) - max(park, parkb)
    return gaps


def check_ready(figures):
    """ready must stay low from the write to the end of the record, since the count outlasts it."""
    for name in ("ready_max_v", "logic_half_v"):
        if name not in figures:
            raise BenchError(f"the run printed no {name}")
    if figures["ready_max_v"] < 0:
        raise BenchError("ready was not measured after the write")
    if figures["ready_max_v"] >= figures["logic_half_v"]:
        raise BenchError(f"ready rose to {figures['ready_max_v']:.3g} V after the write, inside the record")


class BenchError(RuntimeError):
    pass


def build_logic(folder):
    """fromb_ctrl compiled by Verilator into the shared library that d_cosim loads."""
    if not shutil.which("verilator") or not os.path.isfile(VLNGGEN):
        raise BenchError("verilator or ngspice's vlnggen is missing")
    work = os.path.join(folder, "logic")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    for source in ("rtl/fromb_ctrl_cosim.v", "rtl/fromb_ctrl.sv"):
        shutil.copy(os.path.join(ROOT, source), work)
    with open(os.path.join(work, "vlnggen.log"), "w") as log:
        subprocess.run(["ngspice", VLNGGEN, "fromb_ctrl_cosim.v", "fromb_ctrl.sv"], cwd=work,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    library = os.path.join(work, "fromb_ctrl_cosim.so")
    if not os.path.isfile(library):
        raise BenchError(f"fromb_ctrl did not build; see {work}/vlnggen.log")
    return library


def fixture():
    """The transient benches' fixture, with the bank lines taken from the logic."""
    text = open(os.path.join(ROOT, "benches", "filter.spice")).read()
    if text.count(CODE00) != 1:
        raise BenchError("the code-00 filter line is not found once in benches/filter.spice")
    text = text.replace(CODE00, DRIVEN)
    return re.sub(r"^\.include (spice|benches)/", rf".include {ROOT}/\1/", text, flags=re.M)


def deck(header, netlist, library):
    start = phasedeck.running_start(ROOT)
    return "\n".join([
        "fromb code switch: fromb_ctrl moves the cutoff from code 00 to 11",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {{vdd}}",
        f"vinp inp0 0 sin(2.2 {AMPLITUDE / 2} {TONE:g})",
        f"vinn inn0 0 sin(2.2 {-AMPLITUDE / 2} {TONE:g})",
        fixture(),
        start,
        LOGIC.replace("{library}", library),
        control(STOP),
        ".end",
    ]) + "\n"


def main():
    header, netlist, folder = phasedeck.environment()
    library = build_logic(folder)
    path = os.path.join(folder, "codeswitch.sp")
    open(path, "w").write(deck(header, netlist, library))
    figures = phasedeck.run(path, os.path.join(folder, "codeswitch.log"))
    for name in (*INSTANTS, "join_end_v", "park_end_v"):
        if name not in figures:
            raise BenchError(f"the run printed no {name}")
    gaps = bank_gaps(figures)
    check_ready(figures)
    figures["park_to_join0_ns"] = gaps[0]
    figures["park_to_join1_ns"] = gaps[1]
    figures["park_to_join_ns"] = min(gaps.values())
    figures["join_us"] = min(figures["join1_ns"], figures["join1b_ns"]) * 1e-3
    if figures["join_us"] > 10:
        raise BenchError("bank 1 did not join within 10 us of the start")
    gain = benchpost.codeswitch(folder, start=WINDOW_START, tone=TONE, amplitude=AMPLITUDE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in gain.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
