"""Loop gain and phase margin of each OTA's differential and CMFB loops, in p1 and p2."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import loopgain, phasedeck, rawfile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOPS = ("dm", "cm")


def loop_control(ota, loop, path):
    """Voltage and then current injection at the loop's break, each .ac written to path with its suffix.

    The break sits at gates that load it as much as the node behind it, so neither
    injection alone is accurate; they are combined by Middlebrook's rule afterwards.
    """
    nets = phasedeck.OTA_NETS[ota]
    base = f"@{{kind}}.xdut.{ota}.{{name}}"
    if loop == "dm":
        voltages, currents = ("vdmp", "vdmn"), ("idmp", "idmn")
        probes = {"forward_p": f"v(xdut.{ota}.inp_g)", "forward_n": f"v(xdut.{ota}.inn_g)",
                  "back_p": f"v({nets['inp']})", "back_n": f"v({nets['inn']})"}
        returns = {"returned_p": f"i(v.xdut.{ota}.vdmp)", "returned_n": f"i(v.xdut.{ota}.vdmn)"}
    else:
        voltages, currents = ("vcmp",), ("icmp",)
        probes = {"forward": f"v(xdut.{ota}.cmfb_g)", "back": f"v(xdut.{ota}.cmfb)"}
        returns = {"returned": f"i(v.xdut.{ota}.vcmp)"}

    def drive(names, kind, magnitude):
        lines = []
        for index, name in enumerate(names):
            target = base.format(kind=kind, name=name)
            lines.append(f"alter {target}[acmag] = {magnitude}")
            lines.append(f"alter {target}[acphase] = {180 if index else 0}")
        return lines

    def record(vectors, suffix):
        return ([f"let {name} = {expression}" for name, expression in vectors.items()]
                + [f"write {path}_{suffix}.raw {' '.join(vectors)}"])

    return (drive(voltages, "v", 1) + ["ac dec 40 100 2g"] + record(probes, "v") + drive(voltages, "v", 0)
            + drive(currents, "i", 1) + ["ac dec 40 100 2g"] + record(returns, "i") + drive(currents, "i", 0))


def loop_margin(loop, path):
    """Middlebrook's loop gain of one break from its two written .ac runs, and its margin."""
    voltage = rawfile.read_plot(f"{path}_v.raw")
    current = rawfile.read_plot(f"{path}_i.raw")
    if loop == "dm":
        forward = loopgain.differential(voltage["v(forward_p)"], voltage["v(forward_n)"])
        back = loopgain.differential(voltage["v(back_p)"], voltage["v(back_n)"])
        returned = loopgain.differential(current["i(returned_p)"], current["i(returned_n)"])
        injected = 2
    else:
        forward, back = voltage["v(forward)"], voltage["v(back)"]
        returned, injected = current["i(returned)"], 1
    loop_gain = loopgain.middlebrook(loopgain.voltage_ratio(forward, back),
                                     loopgain.current_ratio(returned, injected))
    return loopgain.margin(voltage["frequency"], loop_gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", choices=sorted(phasedeck.BANK_LINES), default="00",
                        help="cutoff code whose banks the filter holds joined")
    code = parser.parse_args(argv).code
    header, netlist, folder = phasedeck.environment()
    state, internal = phasedeck.transient_state(ROOT, header, netlist, folder, "fromb stability", code=code)

    lines = []
    for phase in ("p1", "p2"):
        control = ["set filetype=binary"]
        paths = {}
        for ota in phasedeck.OTAS:
            for loop in LOOPS:
                paths[ota, loop] = os.path.join(folder, f"loop_{phase}_{loop}_{ota[1:]}")
                control += loop_control(ota, loop, paths[ota, loop])
        figures = phasedeck.phase_deck(ROOT, header, netlist, folder, "fromb stability", phase,
                                       state[phase], internal, control, code=code)
        lines.append(f"tie_error_mv = {figures['tie_error_mv']:.3f}")
        for (ota, loop), path in paths.items():
            prefix = f"{loop}_{ota[1:]}"
            margin = loop_margin(loop, path)
            lines.append(f"{loop}_pm_deg = {margin.phase_margin_deg:.2f}")
            lines.append(f"{prefix}_{phase}_pm_deg = {margin.phase_margin_deg:.2f}")
            lines.append(f"{prefix}_{phase}_ugf_mhz = {margin.crossover_hz / 1e6:.3f}")
            lines.append(f"{prefix}_{phase}_lf_db = {margin.low_frequency_db:.2f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasedeck.DeckError, loopgain.LoopGainError, rawfile.RawFileError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
