# =============================================================================
# characterise.py        Block simulations and wiring read for the model
# =============================================================================

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.parameters import Node, Parameters, Stage

ROOT          = Path(__file__).resolve().parent.parent
DECKS         = Path(__file__).resolve().parent / "decks"
OSCILLATOR    = ROOT / "benches" / "osc_4m.sp"
TOP_LEVEL     = ROOT / "spice" / "melquad.spice"
TOP_INCLUDE   = ".include spice/melquad.spice"
FIGURE_LINE   = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|fatal)\b")


class SimulationError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

def compose(deck, header, netlist, parameters=None, top_level=False):
    """Deck text with the corner's header and the bench's netlist after its
    title line. The oscillator bench's own include of the top level is
    replaced by its text, since the run folder is not the project's."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        word = line.strip().lower()
        if line.strip() == TOP_INCLUDE and top_level:
            continue
        if word.startswith((".include", ".lib", ".inc ")):
            raise SimulationError(f"{deck} includes a file of its own: {line.strip()}")
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if top_level:
        head += top_level_lines()
    for name, value in (parameters or {}).items():
        head.append(f".param {name}={value:.9g}")
    return "\n".join(head + body) + "\n"


# The sequencer's bridges and co-simulation, which the model's transient
# leaves out. Its input bridge doubles the transient's timepoints (design
# notes, section 14), and the model compares analog figures only: the bridge
# reads clk_i without loading it, and ready drives nothing in the circuit.
SEQUENCER = ("aseq_in ", "aseq ", "aseq_out ", ".model seq_in ", ".model sequencer ",
             ".model seq_out ")
READY_TIE = "Rready_model ready vss 1meg"


def top_level_lines():
    """The top level without the sequencer, whose ready pin is held low through
    1 MOhm."""
    lines, left_out = [], 0
    for line in TOP_LEVEL.read_text().splitlines():
        if line.startswith(SEQUENCER):
            left_out += 1
            continue
        if line.strip().lower() == ".ends melquad":
            lines.append(READY_TIE)
        lines.append(line)
    if left_out != len(SEQUENCER) or READY_TIE not in lines:
        raise SimulationError(f"{TOP_LEVEL}: the sequencer's lines or .ends melquad "
                              f"were not found as expected")
    return lines


@dataclass
class Run:
    name:    str
    folder:  Path
    process: subprocess.Popen
    log:     object


def start(name, folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return Run(name, folder, process, log)


def finish(run, marker=None):
    """Wait for a run and return its printed figures."""
    status = run.process.wait()
    run.log.close()
    if status != 0:
        raise SimulationError(f"{run.name}: ngspice exited with {status}, see {run.folder}/run.log")
    return log_figures(run.folder, run.name, marker)


def stop(run):
    """End a run that is still going, so that a failed bench leaves none behind."""
    if run.process.poll() is None:
        run.process.terminate()
        run.process.wait()
    if not run.log.closed:
        run.log.close()


def log_figures(folder, name, marker=None):
    """Figures printed in a run's log. Fails on an ngspice error line or a
    missing end marker."""
    text = (Path(folder) / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.match(line)]
    if errors:
        raise SimulationError(f"{name}: {errors[0]} ({len(errors)} error lines)")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    if marker and figures.get(marker) != 1:
        raise SimulationError(f"{name}: the run stopped before its end ({marker} not printed)")
    return figures


def figure(figures, name, run):
    if name not in figures:
        raise SimulationError(f"{run}: {name} was not printed")
    value = figures[name]
    if not math.isfinite(value):
        raise SimulationError(f"{run}: {name} is not finite")
    return value


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with one scale and names."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path} holds {len(rows) - 1} rows")
    header = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SimulationError(f"{path} has a field that is not a number") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is garbled or holds a value that is not finite")
    table = {}
    for name in ("frequency",) + tuple(columns):
        if name not in header:
            raise SimulationError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


# -----------------------------------------------------------------------------
# Parameters from the core and node runs
# -----------------------------------------------------------------------------

def node_noise(node_folder):
    """Noise current into each held node from every block on it, A/rtHz."""
    return [read_table(Path(node_folder) / f"noise_{name}.txt", ("onoise_spectrum",))
            ["onoise_spectrum"][1:] for name in ("i", "q")]


def grid(tables):
    frequencies = tables[0]["frequency"]
    for table in tables[1:]:
        if len(table["frequency"]) != len(frequencies) or not np.allclose(
                table["frequency"], frequencies, rtol=1e-6):
            raise SimulationError("the AC and noise runs are not on one frequency grid")
    return frequencies


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def parameters(corner, core_folder, core_figures, node_folder, coupling, outputs, tone_hz):
    """Parameters of both stages and nodes. The node amplitudes are the
    transistor run's output amplitudes over the buffer gains at its tone."""
    core_folder, node_folder = Path(core_folder), Path(node_folder)
    responses = [read_table(core_folder / f"stage{k}_y.txt",
                            ("follower_re", "follower_im", "net_re", "net_im")) for k in (1, 2)]
    mirrors = [read_table(core_folder / f"stage{k}_x.txt",
                          ("mirror_re", "mirror_im")) for k in (1, 2)]
    zout = read_table(core_folder / "zout.txt", ("zout1_g", "zout2_g"))
    noises = [read_table(core_folder / f"noise{k}.txt", ("onoise_spectrum",)) for k in (1, 2)]
    nodes = [read_table(node_folder / f"node_{name}.txt",
                        ("node_g", "node_b", "buffer_re", "buffer_im", "cross_re", "cross_im"))
             for name in ("i", "q")]
    frequencies = grid(responses + mirrors + [zout] + noises + nodes)

    # The 1 kHz point serves as the reference of each response, and a node's
    # susceptance there is too small to give its capacitance, so the tables
    # start at the next point.
    tables = responses + mirrors + [zout] + noises + nodes
    for table in tables:
        for name in table:
            table[name] = table[name][1:]
    frequencies = frequencies[1:]
    omega = 2 * math.pi * frequencies

    stages = tuple(Stage(
        drawn_ohm=figure(core_figures, "r_drawn", "core"),
        rx_ohm=figure(core_figures, f"rx{k}", "core"),
        rail_ohm=figure(core_figures, f"rail{k}", "core"),
        z_gain=figure(core_figures, f"alpha{k}", "core"),
        follower=complex_column(responses[k - 1], "follower"),
        mirror=complex_column(mirrors[k - 1], "mirror"),
        net=complex_column(responses[k - 1], "net"),
        z_conductance=zout[f"zout{k}_g"],
        z_noise=noises[k - 1]["onoise_spectrum"],
    ) for k in (1, 2))

    node_parameters = tuple(Node(
        conductance=table["node_g"],
        capacitance=table["node_b"] / omega,
        buffer=complex_column(table, "buffer"),
        buffer_cross=complex_column(table, "cross"),
        amplitude=output / float(np.interp(tone_hz, frequencies,
                                           np.abs(complex_column(table, "buffer")))),
    ) for table, output in zip(nodes, outputs))

    return Parameters(corner=corner, frequencies=frequencies, coupling=coupling,
                      stages=stages, nodes=node_parameters)


# -----------------------------------------------------------------------------
# Wiring capacitance of the extracted core
# -----------------------------------------------------------------------------

def core_lines(netlist, seen=None):
    """Lines of the melquad_core subcircuit, following includes."""
    netlist = Path(netlist)
    seen = seen if seen is not None else set()
    if netlist in seen:
        return []
    seen.add(netlist)
    if not netlist.exists():
        raise SimulationError(f"{netlist} does not exist")
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) > 1:
            included = Path(words[1].strip("\"'"))
            if not included.is_absolute():
                included = netlist.parent / included
            lines += core_lines(included, seen)
        elif keyword == ".subckt" and len(words) > 1:
            inside = words[1] == "melquad_core"
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    return lines


def wiring(netlist):
    """Sums of the extracted Cw capacitors (fF) on the loop's nets."""
    lines = core_lines(netlist)
    if not lines:
        raise SimulationError(f"no melquad_core subcircuit in {netlist} or its includes")
    capacitors = []
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("cw"):
            if len(words) < 4:
                raise SimulationError(f"unreadable wiring line: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise SimulationError(f"unreadable wiring line: {line.strip()}") from None
            capacitors.append((words[1], words[2], value * 1e15))
    if not capacitors:
        raise SimulationError("the core carries no Cw lines, so it is not the extracted core")

    def on(net):
        return sum(value for a, b, value in capacitors if net in (a, b))

    figures = {
        "coupling_iq_ff": sum(value for a, b, value in capacitors
                              if {a, b} == {"node_i", "node_q"}),
        "cap_x1_ff":      on("x1"),
        "cap_x2_ff":      on("x2"),
        "wire_node_i_ff": on("node_i"),
        "wire_node_q_ff": on("node_q"),
    }
    for net in ("node_i", "node_q", "x1", "x2"):
        if on(net) <= 0:
            raise SimulationError(f"no Cw line on {net} in the extracted core")
    return figures
