"""Loop gain and phase margin of each OTA's differential and CMFB loops, in p1 and p2."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import phasedeck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOPS = ("dm", "cm")


def loop_control(ota, loop, plot):
    """Voltage and then current injection at the loop's break, combined by Middlebrook's rule.

    The break sits at gates that load it as much as the node behind it, so neither
    injection alone is accurate. plot is the number of the first of the two .ac plots.
    """
    nets = phasedeck.OTA_NETS[ota]
    prefix = f"{loop}_{ota[1:]}"
    base = f"@{{kind}}.xdut.{ota}.{{name}}"
    if loop == "dm":
        voltages, currents = ("vdmp", "vdmn"), ("idmp", "idmn")
        forward = f"(v(xdut.{ota}.inp_g)-v(xdut.{ota}.inn_g))"
        back = f"(v({nets['inp']})-v({nets['inn']}))"
        returned = f"(i(v.xdut.{ota}.vdmp)-i(v.xdut.{ota}.vdmn))"
    else:
        voltages, currents = ("vcmp",), ("icmp",)
        forward = f"v(xdut.{ota}.cmfb_g)"
        back = f"v(xdut.{ota}.cmfb)"
        returned = f"i(v.xdut.{ota}.vcmp)"

    def drive(names, kind, magnitude):
        lines = []
        for index, name in enumerate(names):
            target = base.format(kind=kind, name=name)
            lines.append(f"alter {target}[acmag] = {magnitude}")
            lines.append(f"alter {target}[acphase] = {180 if index else 0}")
        return lines

    return (drive(voltages, "v", 1) + [
        "ac dec 40 100 2g",
        f"let tv = -{back}/{forward}",
    ] + drive(voltages, "v", 0) + drive(currents, "i", 1) + [
        "ac dec 40 100 2g",
        f"let ti = {returned}/({len(currents)}-{returned})",
        f"let t = (ac{plot}.tv*ti-1)/(ac{plot}.tv+ti+2)",
        "let t_db = db(t)",
        "let t_deg = 180 / pi * cph(t)",
        f"meas ac {prefix}_lf_db find t_db at=1k",
        f"meas ac {prefix}_ugf when t_db=0 fall=1",
        f"meas ac {prefix}_phase find t_deg when t_db=0 fall=1",
        f"let {prefix}_pm = 180 + {prefix}_phase",
        f'echo "{prefix}_pm = $&{prefix}_pm"',
    ] + drive(currents, "i", 0))


def main():
    header, netlist, folder = phasedeck.environment()
    state, internal = phasedeck.transient_state(ROOT, header, netlist, folder, "fromb stability")

    lines = []
    for phase in ("p1", "p2"):
        control = []
        plot = 1
        for ota in phasedeck.OTAS:
            for loop in LOOPS:
                control += loop_control(ota, loop, plot)
                plot += 2
        figures = phasedeck.phase_deck(ROOT, header, netlist, folder, "fromb stability", phase,
                                       state[phase], internal, control)
        lines.append(f"tie_error_mv = {figures['tie_error_mv']:.3f}")
        for ota in phasedeck.OTAS:
            for loop in LOOPS:
                prefix = f"{loop}_{ota[1:]}"
                for name in (f"{prefix}_pm", f"{prefix}_ugf", f"{prefix}_lf_db"):
                    if name not in figures:
                        raise phasedeck.DeckError(f"{phase}: no {name} from the .ac")
                pm = figures[f"{prefix}_pm"]
                lines.append(f"{loop}_pm_deg = {pm:.2f}")
                lines.append(f"{prefix}_{phase}_pm_deg = {pm:.2f}")
                lines.append(f"{prefix}_{phase}_ugf_mhz = {figures[f'{prefix}_ugf'] / 1e6:.3f}")
                lines.append(f"{prefix}_{phase}_lf_db = {figures[f'{prefix}_lf_db']:.2f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except phasedeck.DeckError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
