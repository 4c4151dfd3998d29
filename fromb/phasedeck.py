"""Decks that freeze the filter in one clock phase for .ac and .noise.

.ac and .noise solve their own operating point, in which the summing nodes and the
CMFB nodes float. The filter is therefore run in a transient first. Each OTA's loops
are then closed at DC only, through 1 GH inductors: each output to the summing node
that it drives back, through a source equal to the transient's output-to-node
difference, and the CMFB node to the outputs' mean, through a source equal to the
transient's difference. The .op that follows is compared node by node with the
transient, and a difference over 10 mV voids the run.

The OTAs are copies of fromb_ota from the signed-off netlist, with voltage probes in
series with the input gates and the CMFB gates and current probes beside them, so that
loop gains can be measured by injection.
"""

import os
import re
import subprocess

TIE_HENRY = 1e9
TIE_LIMIT = 0.010
OTA_PORTS = "vdd vss inp inn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b".split()
PHASE_END = {"p1": 248e-9, "p2": 498e-9}
OTAS = ("xota1", "xota2")


class DeckError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set; run this through signoff") from None
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise DeckError(f"{path} is missing")
    return header, netlist, folder


def subckt(netlist_text, name):
    """The lines of one .subckt, joined across continuation lines."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    body, inside = [], False
    for line in lines:
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", name]:
            inside = True
            body.append(line)
            continue
        if inside:
            body.append(line)
            if words and words[0].lower() == ".ends":
                return body
    raise DeckError(f"no subckt {name} in the netlist")


def probe_ota(netlist_text, tied=True):
    """fromb_ota with injection sources at its input gates and CMFB gates, and DC ties.

    The ties stay out of transients: a 1 GH inductor over a picosecond step swamps the matrix.
    """
    body = subckt(netlist_text, "fromb_ota")
    ports = body[0].split()[2:]
    if ports != OTA_PORTS:
        raise DeckError(f"fromb_ota ports are {' '.join(ports)}, expected {' '.join(OTA_PORTS)}")

    renamed = {"inp": "inp_g", "inn": "inn_g", "cmfb": "cmfb_g"}
    lines = [".subckt fromb_ota_probe " + " ".join(OTA_PORTS) + " tiep=-1.7 tien=-1.7 tiecm=-1.4"]
    gates = set()
    nodes = set()
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        # mos instances are X<name> d g s b model; only their gates move to the probe side
        if words[0][0] in "xX" and len(words) >= 6 and "mos" in words[5]:
            if words[2] in renamed:
                gates.add(words[2])
                words[2] = renamed[words[2]]
            nodes.update(words[1:5])
        elif words[0][0] in "xX":
            nodes.update(words[1:3])
        lines.append(" ".join(words))
    if gates != set(renamed):
        raise DeckError(f"fromb_ota has no gates on {', '.join(sorted(set(renamed) - gates))}")

    lines += [
        "vdmp inp_g inp dc 0 ac 0",
        "vdmn inn_g inn dc 0 ac 0",
        "idmp 0 inp_g dc 0 ac 0",
        "idmn 0 inn_g dc 0 ac 0",
        "vcmp cmfb_g cmfb dc 0 ac 0",
        "icmp 0 cmfb_g dc 0 ac 0",
    ]
    if tied:
        lines += [
            f"ltiep inn tiep_n {TIE_HENRY}",
            "vtiep tiep_n outp dc {tiep}",
            f"ltien inp tien_n {TIE_HENRY}",
            "vtien tien_n outn dc {tien}",
            "etiecm1 tiecm_a vss outp vss 0.5",
            "etiecm2 tiecm_b tiecm_a outn vss 0.5",
            "vtiecm tiecm_n tiecm_b dc {tiecm}",
            f"ltiecm cmfb tiecm_n {TIE_HENRY}",
        ]
    lines.append(".ends fromb_ota_probe")
    internal = sorted(n for n in nodes if n not in OTA_PORTS and n != "0" and not n.endswith("_g"))
    return "\n".join(lines), internal


def probe_filter(root, ota_params):
    """fromb_biquad with its OTAs swapped for the probe copies."""
    text = open(os.path.join(root, "spice", "fromb_biquad.spice")).read()
    text = text.replace(".subckt fromb_biquad ", ".subckt fromb_biquad_probe ")
    text = text.replace(".ends fromb_biquad", ".ends fromb_biquad_probe")
    for ota, params in ota_params.items():
        pattern = re.compile(rf"^({ota} .*) fromb_ota$", re.MULTILINE)
        text, count = pattern.subn(rf"\1 fromb_ota_probe {params}", text)
        if count != 1:
            raise DeckError(f"{ota} not found once in fromb_biquad")
    return text


def run(deck_path, log_path):
    """ngspice in batch mode; every 'name = number' line it prints, as floats."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if result.returncode != 0 or re.search(r"^Error|fatal|timestep too small|doAnalyses", text, re.M | re.I):
        raise DeckError(f"ngspice failed on {deck_path}; see {log_path}")
    figures = {}
    for match in re.finditer(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


OTA_NETS = {
    "xota1": {"inp": "xdut.sum1n", "inn": "xdut.sum1p", "outp": "xdut.v1p", "outn": "xdut.v1n"},
    "xota2": {"inp": "xdut.sum2n", "inn": "xdut.sum2p", "outp": "outp", "outn": "outn"},
}


# The switched branches load the references with a mean current that a frozen .op lacks,
# so the references are tied at DC to their transient values too.
REFERENCES = ("xdut.vcmo", "xdut.vcmi")
# the sampling-bias buffer's nodes, hinted and compared but not tied: the buffer holds vcms itself
BUFFER = ("xdut.vcms", "xdut.xbuf.tail", "xdut.xbuf.mirror")


def node_list(internal):
    """Every node that the comparison reads: the references, the buffer and the OTAs' ports and inner nodes."""
    nodes = list(REFERENCES) + list(BUFFER)
    for ota, nets in OTA_NETS.items():
        nodes += list(nets.values())
        nodes += [f"xdut.{ota}.{node}" for node in internal]
    return nodes


def key(node):
    return re.sub(r"[^a-z0-9]", "_", node.lower())


TOP = """{title}

.include {header}
.include {netlist}
.include {root}/benches/dsload.spice

{ota}

{filter}

vdd vdd 0 {{vdd}}
vdig vdd_dig 0 {{vdd_dig}}
{clock}
rclk clk0 clk 100
xclkwire clk 0 cparasitic c=1p
vinp inp0 0 2.2
vinn inn0 0 2.2
rinp inp0 inp 500
rinn inn0 inn 500
xinwirep inp 0 cparasitic c=0.5p
xinwiren inn 0 cparasitic c=0.5p

xdut vdd vdd_dig 0 clk inp inn outp outn {banks} fromb_biquad_probe
{load}
{extra}
{start}

.control
{control}
.endc
.end
"""

FROZEN_START = {
    "p1": ".nodeset v(xdut.p1)={vdd} v(xdut.p1d)={vdd} v(xdut.p2)=0 v(xdut.p2d)=0",
    "p2": ".nodeset v(xdut.p1)=0 v(xdut.p1d)=0 v(xdut.p2)={vdd} v(xdut.p2d)={vdd}",
}
# the bank lines bank_join0 bank_join1 bank_park0 bank_park1 for each cutoff code held static
BANK_LINES = {"00": "0 0 vdd_dig vdd_dig", "11": "vdd_dig vdd_dig 0 0"}
RUNNING_CLOCK = "vclk clk0 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)"
RUNNING_LOAD = "xload vdd 0 outp outn xdut.p1 xdut.p1b xdut.p2 xdut.p2b dsload"
STATIC_LOAD = """vphs phs 0 {sample}
vphsb phsb 0 {sample_b}
vphr phr 0 {reset}
vphrb phrb 0 {reset_b}
vlcm lcm 0 {{vdd*2/3}}
vlbot lbot 0 0.5
xloadp outp lgp phs phsb phr phrb lcm lbot vdd 0 dsside
xloadn outn lgn phs phsb phr phrb lcm lbot vdd 0 dsside"""


# the control lines before a running transient that start each CMFB node at vbn (benches/start.spice)
START_CONTROL = ["op", "let start_vbn = v(xdut.vbn)", "alterparam cmfb_start = $&start_vbn", "reset"]


def running_start(root):
    """The start that every transient bench of the running filter uses."""
    with open(os.path.join(root, "benches", "start.spice")) as handle:
        return handle.read().strip()


def transient_state(root, header, netlist, folder, title, settle=10e-6, code="00"):
    """Node values at the ends of p1 and p2 of the running filter at a static cutoff code."""
    text = open(netlist).read()
    ota, internal = probe_ota(text, tied=False)
    nodes = node_list(internal)
    t_p1 = settle + PHASE_END["p1"]
    t_p2 = settle + PHASE_END["p2"]
    control = [*START_CONTROL, "save " + " ".join(f"v({n})" for n in nodes), f"tran 10n {t_p2 + 2e-9:.9g}"]
    for node in nodes:
        control.append(f"meas tran {key(node)}__p1 find v({node}) at={t_p1:.9g}")
        control.append(f"meas tran {key(node)}__p2 find v({node}) at={t_p2:.9g}")
    deck = TOP.format(title=title + " transient", header=header, netlist=netlist, root=root, ota=ota,
                      filter=probe_filter(root, {o: "" for o in OTAS}), clock=RUNNING_CLOCK,
                      load=RUNNING_LOAD, extra="", start=running_start(root), control="\n".join(control),
                      banks=BANK_LINES[code])
    path = os.path.join(folder, "transient.sp")
    open(path, "w").write(deck)
    figures = run(path, os.path.join(folder, "transient.log"))
    state = {}
    for phase in ("p1", "p2"):
        values = {}
        for node in nodes:
            name = f"{key(node)}__{phase}"
            if name not in figures:
                raise DeckError(f"transient gave no value for {node} in {phase}")
            values[node] = figures[name]
        state[phase] = values
    return state, internal


def frozen_start(phase, state):
    """Clock state and every transient node value as .nodeset hints for the frozen .op."""
    hints = " ".join(f"v({node})={value:.6f}" for node, value in state.items())
    return FROZEN_START[phase] + "\n.nodeset " + hints


def ties(state):
    """Tie source values of each OTA from one phase's transient values."""
    params = {}
    for ota, nets in OTA_NETS.items():
        outp, outn = state[nets["outp"]], state[nets["outn"]]
        params[ota] = (f"tiep={state[nets['inn']] - outp:.6f} tien={state[nets['inp']] - outn:.6f} "
                       f"tiecm={state[f'xdut.{ota}.cmfb'] - (outp + outn) / 2:.6f}")
    return params


def phase_deck(root, header, netlist, folder, title, phase, state, internal, control, extra="", code="00"):
    """A deck frozen in phase, tied at DC to state, that checks its .op before control runs."""
    text = open(netlist).read()
    ota, _ = probe_ota(text)
    nodes = node_list(internal)
    high = phase == "p1"
    clock = "vclk clk0 0 {vdd_dig}" if high else "vclk clk0 0 0"
    load = STATIC_LOAD.format(sample="{vdd}" if high else "0", sample_b="0" if high else "{vdd}",
                              reset="0" if high else "{vdd}", reset_b="{vdd}" if high else "0")
    references = "\n".join(f"ltie_{key(node)} {node} tie_{key(node)} {TIE_HENRY}\n"
                           f"vtie_{key(node)} tie_{key(node)} 0 dc {state[node]:.6f}" for node in REFERENCES)
    check = ["op"]
    for node in nodes:
        check.append(f"let {key(node)}__op = v({node})")
        check.append(f'echo "{key(node)}__op = $&{key(node)}__op"')
    deck = TOP.format(title=f"{title} {phase}", header=header, netlist=netlist, root=root, ota=ota,
                      filter=probe_filter(root, ties(state)), clock=clock, load=load,
                      extra=extra + "\n" + references, start=frozen_start(phase, state),
                      control="\n".join(check + control), banks=BANK_LINES[code])
    path = os.path.join(folder, f"{phase}.sp")
    open(path, "w").write(deck)
    figures = run(path, os.path.join(folder, f"{phase}.log"))

    worst, where = tie_error(figures, state, nodes, phase)
    figures["tie_error_mv"] = worst * 1e3
    figures["tie_error_node"] = where
    return figures


def tie_error(figures, state, nodes, phase):
    """Largest difference between the tied .op and the transient over nodes; over TIE_LIMIT raises."""
    if not nodes:
        raise DeckError("no node to compare")
    worst, where = -1.0, None
    for node in nodes:
        name = f"{key(node)}__op"
        if name not in figures:
            raise DeckError(f".op gave no value for {node} in {phase}")
        error = abs(figures[name] - state[node])
        if error > worst:
            worst, where = error, node
    if worst > TIE_LIMIT:
        raise DeckError(f"{phase}: .op differs from the transient by {worst * 1e3:.1f} mV at {where}")
    return worst, where
