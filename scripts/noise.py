"""Integrated output noise, 10 Hz to 100 kHz, as an estimate from .noise.

ngspice has no periodic noise analysis. The filter samples three kinds of voltage once
a period: the ratio-weighted sum of each integrator's branch voltages in p1 and in p2,
whose charge it integrates, and the output, which the converter and the feedback and
damping branches sample at the end of p1. Each is probed in its phase's frozen network,
so that noise that two branches share adds in amplitude, and reaches the output through
its own transfer. The output is probed as a sampler of the converter's bandwidth sees
it, through a noiseless bench-only low-pass, so that the converter's own sampling noise
stays out of the filter's figure.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import design, noise, phasedeck, rawfile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Above 1 GHz the terminal density flattens into the gate capacitors' own series-resistance
# noise, which the stored charge never sees. The sweep runs on to 100 GHz to show that floor,
# and the band stops at 1 GHz. A floor may still fall as slowly as f^-1/2 (ten times over the
# two decades), where a network still rolling off would fall as f^-1 or faster.
BAND_TOP = 1e9
SWEEP_TOP = 1e11
FLOOR_SPREAD = 10.0
# channel-to-substrate capacitance of a sampling capacitor's 0.5 V plate, as a share of its
# gate capacitance; the plate is charged to vcmi in p1 and dumped into the summing node in p2
PLATE_SHARE = 0.23
# a sampling switch of the converter with its 0.5 pF settles with a bandwidth near 200 MHz
SAMPLER_BANDWIDTH = 200e6
SAMPLED_OUTPUT = ("sampled", "0")
CORES = {"int1": ("xcore1", "xdut.sum1p", "xdut.sum1n"), "int2": ("xcore2", "xdut.sum2p", "xdut.sum2n")}


def cap(core, branch, side):
    return f"xdut.{core}.g{branch}{side}", f"xdut.{core}.b{branch}{side}"


def probe_terms(integrator, phase, ratios):
    """(weight, plus, minus) terms of one integrator's sampled charge in phase, in volts on its capacitor.

    In p1 the feedback or damping branch tracks the output, whose own noise the output
    source carries, so the probe takes that branch's voltage less the sampled output.
    """
    core, sum_p, sum_n = CORES[integrator]
    sampling, tracking = (ratios.a1, ratios.a2) if integrator == "int1" else (ratios.b, ratios.d)
    terms = []
    for weight, branch in ((sampling, "in"), (tracking, "fb")):
        gate_p, bottom_p = cap(core, branch, "p")
        gate_n, bottom_n = cap(core, branch, "n")
        terms += [(weight, gate_p, bottom_p), (-weight, gate_n, bottom_n)]
    if phase == "p1":
        terms.append((tracking, SAMPLED_OUTPUT[0], SAMPLED_OUTPUT[1]))
    else:
        terms.append((-PLATE_SHARE * (sampling + tracking), sum_p, sum_n))
    return terms


def probe_lines(ratios):
    resistance = 1 / (2 * math.pi * SAMPLER_BANDWIDTH * 1e-12)
    lines = ["vnoise noise_in 0 dc 0 ac 1", "rnoise noise_in 0 1k",
             "e_sampler sampler_in 0 outp outn 1", f"r_sampler sampler_in sampled {resistance:.6g} noisy=0",
             "c_sampler sampled 0 1p"]
    for integrator in CORES:
        for phase in ("p1", "p2"):
            expression = noise.probe_expression(probe_terms(integrator, phase, ratios))
            lines.append(f"b_{integrator}_{phase} probe_{integrator}_{phase} 0 v = {expression}")
    return "\n".join(lines)


def noise_control(folder, phase):
    control, files = ["set filetype=binary"], {}
    outputs = {f"{integrator}": f"v(probe_{integrator}_{phase})" for integrator in CORES}
    if phase == "p1":
        outputs["output"] = f"v({SAMPLED_OUTPUT[0]})"
    for count, (label, output) in enumerate(outputs.items(), start=1):
        path = os.path.join(folder, f"noise_{phase}_{label}.raw")
        control += [f"noise {output} vnoise dec 20 10 {SWEEP_TOP:g}", f"setplot noise{2 * count - 1}",
                    f"write {path} onoise_spectrum"]
        files[label] = path
    return control, files


def in_band(frequency, density, where):
    """The density up to BAND_TOP where the rest is a flat floor, else the whole sweep once it has rolled off,
    and the variance of the floor left out."""
    try:
        noise.check_floor(frequency, density, BAND_TOP, SWEEP_TOP, FLOOR_SPREAD)
    except noise.NoiseError as floor:
        try:
            noise.sampled_variance(frequency, density)
        except noise.NoiseError as tail:
            raise noise.NoiseError(f"{where}: {floor}, and {tail}") from None
        return frequency, density, 0.0
    keep = frequency <= BAND_TOP
    return frequency[keep], density[keep], noise.integrate_density(frequency, density, f_low=BAND_TOP)


def main():
    header, netlist, folder = phasedeck.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    _, ideal = design.corrected_ratios()
    units, _ = design.round_to_units(ideal)
    ratios = units.ratios()
    state, internal = phasedeck.transient_state(ROOT, header, netlist, folder, "fromb noise")

    densities = {"output": [], "int1": [], "int2": []}
    lines = []
    for phase in ("p1", "p2"):
        control, files = noise_control(folder, phase)
        figures = phasedeck.phase_deck(ROOT, header, netlist, folder, "fromb noise", phase, state[phase],
                                       internal, control, extra=probe_lines(ratios))
        lines.append(f"tie_error_mv = {figures['tie_error_mv']:.3f}")
        for label, path in files.items():
            plot = rawfile.read_plot(path)
            frequency, density, left_out = in_band(plot["frequency"].real, plot["onoise_spectrum"].real,
                                                   f"{label} in {phase}")
            densities[label].append((frequency, density))
            variance = noise.integrate_density(frequency, density)
            lines.append(f"probe_{label}_{phase}_uvrms = {variance ** 0.5 * 1e6:.2f}")
            lines.append(f"probe_{label}_{phase}_floor_uvrms = {left_out ** 0.5 * 1e6:.2f}")

    transfers = ratios.source_transfers()
    sources = [noise.Source(name, densities[name], transfers[name]) for name in densities]
    result = noise.estimate(sources)
    for name, value in result.figures().items():
        lines.append(f"{name} = {value:.2f}")
    lines.append(f"noise_temperature_c = {temperature:g}")
    terms = ", ".join(f"{name} {value:.1f}" for name, value in result.terms_uvrms.items())
    lines.append(f"Output noise {result.band_hz[0]:g} Hz to {result.band_hz[1] / 1e3:g} kHz at {temperature:g} C: "
                 f"{result.total_uvrms:.1f} uVrms differential, an {result.label}, from each source probed in its "
                 f"hold phase; terms in uVrms: {terms}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasedeck.DeckError, noise.NoiseError, rawfile.RawFileError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
