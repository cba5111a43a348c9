# ----------------------------------------------------------------------
# blocks.py  block runs and the model terms taken from them
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lvmeasure import MeasurementError, read_table

from .combiner import CombinerModel
from .compose import STATES, MacroModel, decode
from .netlist import (
    is_ground,
    read_subcircuits,
    subcircuit,
    wire_capacitors,
    wiring_cards,
)
from .pga import PgaModel
from .qsg import QuadratureNetwork, TwoPort
from .simulate import (
    FREQUENCY_MATCH,
    read_levels,
    read_sweep_table,
    run_deck,
)

CORE_NETLIST    = "netlist/lv_core.spice"
DECKS           = {
    "elements": "benches/model_elements.sp",
    "combiner": "benches/model_combiner.sp",
    "pga":      "benches/model_pga.sp",
    "macro":    "benches/model_macro.sp",
}
INSTANCES       = {
    "qsg":   ("xqsg", "lv_qsg"),
    "pga_i": ("xpgai", "lv_pga"),
    "pga_q": ("xpgaq", "lv_pga"),
    "bias":  ("xbias", "lv_bias"),
}
RESISTOR_MODEL  = re.compile(r"^sky130_fd_pr__res_", re.I)
NOISE_SENSE_OHM = 1e-3
PGA_SENSE_OHM   = 0.1
GATE_LINE       = re.compile(r"^[pnd]\d$", re.I)


# ---- macro topology --------------------------------------------------

@dataclass
class Core:
    """Nets of lv_core that join the blocks, and the cells they hold."""
    cells: dict
    core: object
    qsg_nets: dict
    gates: dict
    outputs: tuple
    lines: dict
    bias_nets: dict

    @classmethod
    def read(cls, root, netlist):
        cells = read_subcircuits(Path(netlist).read_text())
        core_path = Path(root) / CORE_NETLIST
        core = subcircuit(read_subcircuits(core_path.read_text()), "lv_core")

        def ports(role):
            name, cell_name = INSTANCES[role]
            instance = core.elements.get(name)
            if instance is None or instance.model.lower() != cell_name:
                raise MeasurementError(
                    f"{core_path}: no instance {name.upper()} of {cell_name}"
                )
            cell = subcircuit(cells, cell_name)
            if len(cell.ports) != len(instance.nodes):
                raise MeasurementError(
                    f"{core_path}: {name.upper()} does not match the ports "
                    f"of {cell_name}"
                )
            return {port.lower(): node.lower()
                    for port, node in zip(cell.ports, instance.nodes)}

        qsg = ports("qsg")
        pga = {channel: ports(f"pga_{channel}") for channel in ("i", "q")}
        bias = ports("bias")
        return cls(
            cells=cells,
            core=core,
            qsg_nets=qsg,
            gates={channel: (nets["gp"], nets["gn"])
                   for channel, nets in pga.items()},
            outputs=(pga["i"]["outp"], pga["i"]["outn"]),
            lines={channel: [net for port, net in nets.items()
                             if GATE_LINE.match(port)]
                   for channel, nets in pga.items()},
            bias_nets={name: bias[name] for name in ("vg", "vcas", "vcmb")},
        )

    def qsg_net(self, node):
        if is_ground(node):
            return None
        return self.qsg_nets.get(node.lower(), f"qsg.{node.lower()}")

    def write_wiring(self, path, nets):
        cards = wiring_cards(self.core, nets)
        path.write_text("* wire loads of lv_core on the nets of this block\n"
                        + "\n".join(cards) + "\n")


# ---- quadrature-generator elements -----------------------------------

@dataclass
class Branch:
    """Elements of lv_qsg joined in series through inner nets that reach
    nothing else, measured as one two-port between its ends."""
    tag: str
    elements: list
    ends: list
    inner: list

    @property
    def name(self):
        return "+".join(element.name for element in self.elements)

    @property
    def resistive(self):
        return any(is_resistor(element) for element in self.elements)

    def cards(self, suffix, ends):
        """The branch with its ends on the given nets and ground on 0."""
        nets = {node: f"{self.tag}_{suffix}_{node}" for node in self.inner}
        nets |= dict(zip(self.ends, ends))
        cards = [f"* {self.name}, {suffix}"]
        for element in self.elements:
            nodes = ["0" if is_ground(node) else nets[node.lower()]
                     for node in element.nodes]
            words = element.card.split()
            rest = words[1 + len(element.nodes):]
            cards.append(" ".join([f"{element.name}_{self.tag}{suffix}",
                                   *nodes, *rest]))
        return cards


def is_resistor(element):
    return element.kind == "r" or (
        element.kind == "x" and RESISTOR_MODEL.match(element.model)
    )


def qsg_branches(qsg):
    ports = {port.lower() for port in qsg.ports}
    elements = list(qsg.elements.values())
    touching = {}
    for number, element in enumerate(elements):
        for node in element.nodes:
            if not is_ground(node):
                touching.setdefault(node.lower(), set()).add(number)

    # join elements across inner nets with exactly two terminals
    group = list(range(len(elements)))

    def root(k):
        while group[k] != k:
            k = group[k]
        return k

    inner = [net for net, members in touching.items()
             if net not in ports and len(members) == 2]
    for net in inner:
        first, second = (root(k) for k in touching[net])
        group[second] = first

    branches = []
    for leader in sorted({root(k) for k in range(len(elements))}):
        members = [element for k, element in enumerate(elements)
                   if root(k) == leader]
        nets = []
        for element in members:
            for node in element.nodes:
                node = node.lower()
                if not is_ground(node) and node not in nets:
                    nets.append(node)
        ends = [net for net in nets if net not in inner]
        if not 1 <= len(ends) <= 2:
            raise MeasurementError(
                f"lv_qsg {'+'.join(e.name for e in members)}: "
                f"{len(ends)} ends off ground"
            )
        branches.append(Branch(f"b{len(branches)}", members, ends,
                               [net for net in nets if net in inner]))
    return branches


def element_deck_parts(core, sweep, noise):
    """Test circuits, output and noise commands for every lv_qsg branch.

    Each branch appears twice, driven at one end with the other held,
    so that one AC run gives its whole admittance matrix.
    """
    branches = qsg_branches(subcircuit(core.cells, "lv_qsg"))
    circuit, output, noise_lines = [], [], []
    for branch in branches:
        count = len(branch.ends)
        drives = ("f", "r")[:count]
        columns = []
        for column, suffix in enumerate(drives, start=1):
            ports = [f"{branch.tag}_{suffix}{k}" for k in range(count)]
            circuit += branch.cards(suffix, ports)
            for k, port in enumerate(ports):
                ac = " ac 1" if k == column - 1 else ""
                circuit.append(f"V{port} {port} 0 dc 0{ac}")

                # current into the branch at each port
                name = f"y{k + 1}{column}"
                output += [f"let {name}_re = -real(i(v{port}))",
                           f"let {name}_im = -imag(i(v{port}))"]
                columns += [f"{name}_re", f"{name}_im"]
        output.append(f"wrdata element_{branch.tag}.txt {' '.join(columns)}")

        # short-circuit noise current through noiseless sense resistors
        if noise and branch.resistive:
            ports = [f"{branch.tag}_n{k}" for k in range(count)]
            circuit += branch.cards("n", ports)
            circuit += [f"R{port} {port} 0 {NOISE_SENSE_OHM:g} noisy=0"
                        for port in ports]
            noise_lines += [f"noise v({', '.join(ports)}) IVG {sweep.command}",
                            f"wrdata noise_{branch.tag}.txt onoise_spectrum"]
    if noise:
        noise_lines += [f"noise v(vg) IVG {sweep.command}",
                        "wrdata noise_vg.txt onoise_spectrum"]
    return circuit, output, noise_lines, branches


def run_elements(setting, core, sweep, noise=False):
    circuit, output, noise_lines, elements = element_deck_parts(core, sweep,
                                                                noise)
    run_deck(setting, setting.root / DECKS["elements"], "model_elements", {
        "SWEEP":          sweep.command,
        "ELEMENTS":       "\n".join(circuit),
        "ELEMENT_OUTPUT": "\n".join(output),
        "ELEMENT_NOISE":  "\n".join(noise_lines),
    })

    directory = setting.directory
    two_ports = {}
    for branch in elements:
        count = len(branch.ends)
        names = ["y11", "y21", "y12", "y22"] if count == 2 else ["y11"]
        table = read_sweep_table(directory / f"element_{branch.tag}.txt",
                                 sweep, names)
        y = np.zeros((sweep.points, 2, 2), dtype=complex)
        y[:, 0, 0] = table["y11"]
        if count == 2:
            y[:, 1, 0] = table["y21"]
            y[:, 0, 1] = table["y12"]
            y[:, 1, 1] = table["y22"]
        current = None
        if noise and branch.resistive:
            density = read_sweep_noise(directory / f"noise_{branch.tag}.txt",
                                       sweep)
            current = (density / (NOISE_SENSE_OHM * count)) ** 2
        nets = [core.qsg_net(end) for end in branch.ends]
        two_ports[branch.name.lower()] = TwoPort(
            branch.name, nets[0], nets[1] if count == 2 else None, y, current)

    vg = read_sweep_table(directory / "bias_vg.txt", sweep, ["vg"])["vg"]
    if np.any(vg == 0.0):
        raise MeasurementError("bias_vg.txt: VG shows no impedance")
    bias = {"admittance": 1.0 / vg}
    if noise:
        density = read_sweep_noise(directory / "noise_vg.txt", sweep)
        bias["noise"] = (density * np.abs(bias["admittance"])) ** 2
    return two_ports, bias


def read_sweep_noise(path, sweep):
    table = read_table(path, ("frequency", "onoise_spectrum"))
    if table["frequency"].shape != (sweep.points,) or not np.allclose(
        table["frequency"], sweep.frequencies, rtol=FREQUENCY_MATCH, atol=0.0
    ):
        raise MeasurementError(f"{path}: frequencies differ from the sweep")
    density = table["onoise_spectrum"]
    if np.any(density < 0.0):
        raise MeasurementError(f"{path}: negative noise density")
    return density


# ---- combiner --------------------------------------------------------

def run_combiner(setting, core, sweep, noise=False):
    """Summing-node and output voltage for a unit differential current,
    and the DC levels of the summing nodes."""
    nets = [*core.outputs, *core.bias_nets.values(), *core.lines["i"],
            *core.lines["q"]]
    core.write_wiring(setting.directory / "core_wiring_combiner.spice", nets)
    run_deck(setting, setting.root / DECKS["combiner"], "model_combiner", {
        "SWEEP": sweep.command,
        "NOISE": int(noise),
    })
    directory = setting.directory
    levels = read_levels(directory / "combiner_op.txt",
                         ("sump", "sumn", "vg", "vcmb"))
    table = read_sweep_table(directory / "combiner.txt", sweep,
                             ["out", "sump", "sumn"])

    # 1 A goes into SUMP and out of SUMN
    summing = 0.5 * (table["sump"] - table["sumn"])
    if np.any(summing == 0.0):
        raise MeasurementError("combiner.txt: the summing nodes do not move")
    return summing, table["out"], levels


# ---- PGA -------------------------------------------------------------

PGA_TABLE = re.compile(r"^pga_(\d+)\.txt$")


def run_pga(setting, core, sweep, levels, noise=False):
    nets = [*core.bias_nets.values(), *core.lines["i"]]
    core.write_wiring(setting.directory / "core_wiring_pga.spice", nets)
    run_deck(setting, setting.root / DECKS["pga"], "model_pga", {
        "SWEEP":      sweep.command,
        "SUMP_LEVEL": f"{levels['sump']:.9g}",
        "SUMN_LEVEL": f"{levels['sumn']:.9g}",
        "SENSE_OHM":  PGA_SENSE_OHM,
        "NOISE":      int(noise),
    })
    directory = setting.directory
    measured = {}
    for path in sorted(directory.iterdir()):
        match = PGA_TABLE.match(path.name)
        if not match:
            continue
        forward = read_sweep_table(
            path, sweep, ["gp", "gn", "igp", "ign", "iop", "ion"], ("code",))
        reverse = read_sweep_table(
            directory / f"pga_output_{match[1]}.txt", sweep,
            ["op", "on", "igp", "ign", "iop", "ion"], ("code",))
        code = int(round(forward["code"]))
        if reverse["code"] != forward["code"]:
            raise MeasurementError(f"{path}: the output run holds another code")
        if code in measured:
            raise MeasurementError(f"{path}: code {code} appears twice")
        for table, names in ((forward, ("gp", "gn")), (reverse, ("op", "on"))):
            if any(np.any(table[name] == 0.0) for name in names) or np.any(
                table[names[0]] == table[names[1]]
            ):
                raise MeasurementError(f"{path}: a port is not driven")

        # differential halves: current out of the outputs, gate voltage
        gate = forward["gp"] - forward["gn"]
        current = 0.5 * (forward["iop"] - forward["ion"])
        output = -(reverse["iop"] - reverse["ion"]) / (reverse["op"] - reverse["on"])
        measured[code] = (current / gate,
                          {"p": forward["igp"] / forward["gp"],
                           "n": forward["ign"] / forward["gn"]},
                          output)
    model = PgaModel.from_codes(sweep.frequencies, measured)
    levels = read_levels(directory / "pga_op.txt",
                         ("vg", "vcas", "iop", "ion", "itail"))
    return model, measured, levels


def superposition_error_pct(model, measured):
    """Largest miss of the group sum against codes run whole."""
    worst = 0.0
    for code, (transfer, _, _) in measured.items():
        error = np.abs(model.transfer(code) - transfer) / np.abs(transfer)
        worst = max(worst, float(100.0 * error.max()))
    return worst


# ---- the macro itself ------------------------------------------------

def run_macro(setting, sweep):
    run_deck(setting, setting.root / DECKS["macro"], "model_macro",
             {"SWEEP": sweep.command})
    s21 = []
    for state in range(STATES):
        path = setting.directory / f"macro_{state}.txt"
        table = read_sweep_table(path, sweep, ["s21"], ("code_i", "code_q"))
        codes = (int(round(table["code_i"])), int(round(table["code_q"])))
        if codes != decode(state):
            raise MeasurementError(
                f"{path}: codes {codes} differ from the decode {decode(state)}"
            )
        s21.append(table["s21"])
    return np.array(s21)


# ---- the model -------------------------------------------------------

@dataclass
class Blocks:
    core: Core
    elements: dict
    bias: dict
    combiner: CombinerModel
    combiner_levels: dict
    pga: PgaModel
    pga_measured: dict
    pga_levels: dict

    def wire_shunts(self, frequencies):
        nets = [*self.core.gates["i"], *self.core.gates["q"],
                self.core.bias_nets["vg"]]
        omega = 2.0 * np.pi * np.asarray(frequencies)
        loads = wire_capacitors(self.core.core, nets)
        return {net: 1j * omega * capacitance
                for net, capacitance in loads.items()}

    def network(self, frequencies):
        inputs = (self.core.qsg_nets["rf_inp"], self.core.qsg_nets["rf_inn"])
        return QuadratureNetwork(self.elements, inputs, self.core.gates,
                                 self.core.bias_nets["vg"], frequencies)

    def macro_model(self, frequencies, pga_i=None, pga_q=None):
        shunts = self.wire_shunts(frequencies)
        vg = self.core.bias_nets["vg"]
        shunts[vg] = shunts.get(vg, 0.0) + self.bias["admittance"]
        return MacroModel(self.network(frequencies), pga_i or self.pga,
                          pga_q or self.pga, self.combiner, shunts)


def run_blocks(setting, sweep, noise=False):
    core = Core.read(setting.root, setting.netlist)
    elements, bias = run_elements(setting, core, sweep, noise)
    summing, output, combiner_levels = run_combiner(setting, core, sweep,
                                                     noise)
    pga, measured, pga_levels = run_pga(setting, core, sweep,
                                        combiner_levels, noise)
    combiner = CombinerModel.from_block(sweep.frequencies, summing, output,
                                        pga.output_admittance(0))
    return Blocks(core, elements, bias, combiner, combiner_levels, pga,
                  measured, pga_levels)
