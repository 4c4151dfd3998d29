"""Integrated output noise, 10 Hz to 100 kHz, as an estimate from .noise.

ngspice has no periodic noise analysis. The estimate adds the hold-phase (p1) output
density in band to the noise that each switched branch samples in p1 and p2, taken
from .noise of that phase's network over its whole bandwidth, white after sampling
and shaped by the branch's transfer to the output.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import design, noise, phasedeck, rawfile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Above 1 GHz the terminal density flattens into the gate capacitors' own series-resistance
# noise, which the stored charge never sees. The sweep runs on to 100 GHz to show that floor,
# the band stops at 1 GHz, and a density that still falls by more than FLOOR_SPREAD above
# 1 GHz is refused in place of the usual tail check.
BAND_TOP = 1e9
SWEEP_TOP = 1e11
FLOOR_SPREAD = 2.5
BRANCHES = {
    "int1_input": ("xcore1", "in"),
    "int1_feedback": ("xcore1", "fb"),
    "int2_coupling": ("xcore2", "in"),
    "int2_damping": ("xcore2", "fb"),
}


def branch_probe(name, core, branch):
    """A bench-only source whose voltage is the branch's differential capacitor voltage."""
    gate_p, bottom_p, gate_n, bottom_n = (f"xdut.{core}.{plate}{branch}{side}"
                                          for side in ("p", "n") for plate in ("g", "b"))
    return (f"e_{name}_p half_{name} 0 {gate_p} {bottom_p} 1\n"
            f"e_{name}_n br_{name} half_{name} {gate_n} {bottom_n} -1")


def branch_variance(frequency, density, where):
    """Variance held on a branch capacitor: its density integrated up to BAND_TOP."""
    # real parts only, so that a negative or complex density still reaches the product code's checks
    frequency = np.real(frequency)
    density = np.real(density)
    floor = density[frequency >= BAND_TOP]
    if floor.size < 2 or frequency[-1] < SWEEP_TOP * 0.99:
        raise noise.NoiseError(f"{where}: the sweep does not reach {SWEEP_TOP:g} Hz")
    if floor.max() > FLOOR_SPREAD * floor.min():
        raise noise.NoiseError(f"{where}: the density above {BAND_TOP:g} Hz falls by "
                               f"{floor.max() / floor.min():.2f} times, so it is no floor")
    band = frequency <= BAND_TOP
    return noise.sampled_variance(frequency[band], density[band], tail_limit=1.0)


def noise_control(folder, phase):
    control, files = [], {}
    count = 0

    def analysis(output, sweep, label):
        nonlocal count
        count += 1
        path = os.path.join(folder, f"noise_{phase}_{label}.raw")
        control.extend([f"noise {output} vnoise {sweep}", f"setplot noise{2 * count - 1}",
                        f"write {path} onoise_spectrum"])
        files[label] = path

    control.append("set filetype=binary")
    if phase == "p1":
        analysis("v(outp,outn)", "dec 20 10 100k", "hold")
    for name in BRANCHES:
        analysis(f"v(br_{name})", f"dec 20 10 {SWEEP_TOP:g}", name)
    return control, files


def main():
    header, netlist, folder = phasedeck.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    probes = "\n".join(branch_probe(name, *where) for name, where in BRANCHES.items())
    probes += "\nvnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1k"
    state, internal = phasedeck.transient_state(ROOT, header, netlist, folder, "fromb noise")

    variances = {name: [] for name in BRANCHES}
    hold = None
    lines = []
    for phase in ("p1", "p2"):
        control, files = noise_control(folder, phase)
        figures = phasedeck.phase_deck(ROOT, header, netlist, folder, "fromb noise", phase, state[phase],
                                       internal, control, extra=probes)
        lines.append(f"tie_error_mv = {figures['tie_error_mv']:.3f}")
        for label, path in files.items():
            plot = rawfile.read_plot(path)
            if label == "hold":
                hold = (plot["frequency"], plot["onoise_spectrum"])
            else:
                variance = branch_variance(plot["frequency"], plot["onoise_spectrum"], f"{label} in {phase}")
                variances[label].append(variance)
                lines.append(f"sampled_{label}_{phase}_uvrms = {variance ** 0.5 * 1e6:.2f}")

    # branch transfers of the drawn unit counts
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    transfers = units.ratios().branch_transfers()
    branches = [noise.Branch(name, variances[name], transfers[name]) for name in BRANCHES]
    result = noise.estimate(hold[0], hold[1], branches)

    for name, value in result.figures().items():
        lines.append(f"{name} = {value:.2f}")
    lines.append(f"noise_temperature_c = {temperature:g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasedeck.DeckError, noise.NoiseError, rawfile.RawFileError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
