# =============================================================================
# parameters.py        Model parameters and their JSON file
# =============================================================================

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

STAGES = ("1", "2")
NODES  = ("i", "q")


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """One conveyor and its bank. Responses are complex over the frequency
    grid, normalised to their 1 kHz value."""
    drawn_ohm:     float
    rx_ohm:        float
    rail_ohm:      float
    z_gain:        float
    follower:      np.ndarray
    mirror:        np.ndarray
    net:           np.ndarray
    z_conductance: np.ndarray
    z_noise:       np.ndarray

    @property
    def conductance(self):
        """g = 1 / (R + Rx), with the rail's share of the stage's own current."""
        return 1.0 / (self.drawn_ohm + self.rx_ohm + self.rail_ohm)


@dataclass(frozen=True)
class Node:
    """One integrating node. buffer is the node's own output over the node
    voltage, and buffer_cross the other output over the same voltage."""
    conductance:  np.ndarray
    capacitance:  np.ndarray
    buffer:       np.ndarray
    buffer_cross: np.ndarray
    amplitude:    float


@dataclass(frozen=True)
class Parameters:
    corner:      str
    frequencies: np.ndarray
    coupling:    float
    stages:      tuple
    nodes:       tuple

    def with_stage(self, index, **changes):
        stages = list(self.stages)
        stages[index] = replace(stages[index], **changes)
        return replace(self, stages=tuple(stages))


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def from_dict(data):
    record = Record(data, "file")
    frequencies = record.array("frequency_hz")
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ParameterError("frequency_hz must be at least two positive, rising values")
    points = len(frequencies)

    stages = []
    for name in STAGES:
        stage = record.child("stages").child(name)
        stages.append(Stage(
            drawn_ohm=stage.number("drawn_ohm", positive=True),
            rx_ohm=stage.number("rx_ohm"),
            rail_ohm=stage.number("rail_ohm"),
            z_gain=stage.number("z_gain", positive=True),
            follower=stage.response("follower", points),
            mirror=stage.response("mirror", points),
            net=stage.response("net", points),
            z_conductance=stage.array("z_conductance_s", points),
            z_noise=stage.array("z_noise_a_rthz", points, positive=True),
        ))
        if stages[-1].drawn_ohm + stages[-1].rx_ohm + stages[-1].rail_ohm <= 0:
            raise ParameterError(f"stage {name} has no positive resistance")

    nodes = []
    for name in NODES:
        node = record.child("nodes").child(name)
        nodes.append(Node(
            conductance=node.array("conductance_s", points),
            capacitance=node.array("capacitance_f", points, positive=True),
            buffer=node.response("buffer", points),
            buffer_cross=node.response("buffer_cross", points),
            amplitude=node.number("amplitude_v", positive=True),
        ))

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner is missing or not a name")
    return Parameters(corner=corner, frequencies=frequencies,
                      coupling=record.number("coupling_f", positive=False),
                      stages=tuple(stages), nodes=tuple(nodes))


class Record:
    """A JSON object with the path to it, so that every error names the key."""

    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise ParameterError(f"{where} is not an object")
        self.data = data
        self.where = where

    def field(self, key):
        if key not in self.data:
            raise ParameterError(f"{self.where} has no {key}")
        return self.data[key]

    def child(self, key):
        return Record(self.field(key), f"{self.where}.{key}")

    def number(self, key, positive=False):
        return checked_number(self.field(key), f"{self.where}.{key}", positive)

    def array(self, key, length=None, positive=False):
        values = self.field(key)
        where = f"{self.where}.{key}"
        if not isinstance(values, list):
            raise ParameterError(f"{where} is not a list")
        if length is not None and len(values) != length:
            raise ParameterError(f"{where} has {len(values)} values, the frequency "
                                 f"grid has {length}")
        return np.array([checked_number(value, f"{where}[{index}]", positive)
                         for index, value in enumerate(values)])

    def response(self, key, length):
        part = self.child(key)
        return part.array("re", length) + 1j * part.array("im", length)


def checked_number(value, where, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive, not {value}")
    return float(value)


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def to_dict(parameters):
    def response(values):
        return {"re": [float(v) for v in values.real], "im": [float(v) for v in values.imag]}

    def listed(values):
        return [float(v) for v in values]

    return {
        "corner": parameters.corner,
        "frequency_hz": listed(parameters.frequencies),
        "coupling_f": parameters.coupling,
        "stages": {name: {
            "drawn_ohm":       stage.drawn_ohm,
            "rx_ohm":          stage.rx_ohm,
            "rail_ohm":        stage.rail_ohm,
            "z_gain":          stage.z_gain,
            "follower":        response(stage.follower),
            "mirror":          response(stage.mirror),
            "net":             response(stage.net),
            "z_conductance_s": listed(stage.z_conductance),
            "z_noise_a_rthz":  listed(stage.z_noise),
        } for name, stage in zip(STAGES, parameters.stages)},
        "nodes": {name: {
            "conductance_s": listed(node.conductance),
            "capacitance_f": listed(node.capacitance),
            "buffer":        response(node.buffer),
            "buffer_cross":  response(node.buffer_cross),
            "amplitude_v":   node.amplitude,
        } for name, node in zip(NODES, parameters.nodes)},
    }


def save(parameters, path):
    Path(path).write_text(json.dumps(to_dict(parameters), indent=1) + "\n")
