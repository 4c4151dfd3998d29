"""Whole filter on transistors with fromb_ctrl in d_cosim moving the cutoff from code 00 to 11.

The code is written shortly after reset and the 25 kHz gain is read from one coherent tone
period once the code-11 response has settled.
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

LOGIC = """* microcontroller side: reset released at 1 us, code 11 written at 3 us
vrst rst 0 pwl(0 0 1u 0 1.001u {vdd_dig})
vload load 0 pwl(0 0 3u 0 3.001u {vdd_dig} 3.2u {vdd_dig} 3.201u 0)
vsel sel 0 {vdd_dig}
actrl_in [sel sel load rst clk] [dsel1 dsel0 dload drst dclk] ctrl_in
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

CONTROL = """.csparam logic_half={{vdd_dig/2}}
.control
* ngspice cuts trtol to 1 for the bridges, which doubles the run; the filter keeps
* the default of every other transient bench, and the bridges' edges are breakpoints
set xtrtol=7
* the row reads a gain to 0.5 dB: reltol 2e-3 moved it by 0.012 dB and takes a third less CPU
option reltol=2e-3
set filetype=binary
set half = $&logic_half
save v(outp) v(outn) v(xdut.p1) v(bank_join1) v(bank_park1) v(bank_join0) v(bank_park0)
tran 10n {stop:.9g}
write codeswitch.raw v(outp) v(outn) v(xdut.p1)
let t_open = -1
let t_close = -1
meas tran t_open when v(bank_park1)=$half fall=1
meas tran t_close when v(bank_join1)=$half rise=1
let park_to_join_ns = (t_close - t_open) * 1e9
let join_us = t_close * 1e6
echo "join_us = $&join_us"
echo "park_to_join_ns = $&park_to_join_ns"
let join_end = v(bank_join0)[length(time) - 1] + v(bank_join1)[length(time) - 1]
let park_end = v(bank_park0)[length(time) - 1] + v(bank_park1)[length(time) - 1]
echo "join_end_v = $&join_end"
echo "park_end_v = $&park_end"
.endc
"""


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
        CONTROL.format(stop=STOP),
        ".end",
    ]) + "\n"


def main():
    header, netlist, folder = phasedeck.environment()
    library = build_logic(folder)
    path = os.path.join(folder, "codeswitch.sp")
    open(path, "w").write(deck(header, netlist, library))
    figures = phasedeck.run(path, os.path.join(folder, "codeswitch.log"))
    for name in ("join_us", "park_to_join_ns", "join_end_v", "park_end_v"):
        if name not in figures:
            raise BenchError(f"the run printed no {name}")
    if figures["join_us"] <= 0 or figures["join_us"] > 10:
        raise BenchError("bank 1 did not join within 10 us of the start")
    gain = benchpost.codeswitch(folder, start=WINDOW_START, tone=TONE, amplitude=AMPLITUDE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in gain.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
