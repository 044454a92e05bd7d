# =============================================================================
# make_cases.py        Parameter files for the model's tests
# =============================================================================
# Writes flat.json, two equal stages at 4 MHz on 4 pF, and the broken copies
# that the parameter reader must refuse. Run from the project's root:
# python3 tests/cases/model/make_cases.py

import json
import math
from pathlib import Path

import numpy as np

from model import parameters
from model.parameters import Node, Parameters, Stage

HERE        = Path(__file__).resolve().parent
FREQUENCIES = np.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6])
CAPACITANCE = 4e-12
GAIN        = 2 * math.pi * 4e6 * CAPACITANCE


def flat(value):
    return np.full(len(FREQUENCIES), value, dtype=complex if isinstance(value, complex) else float)


def flat_stage():
    return Stage(drawn_ohm=1.0 / GAIN - 80.0, rx_ohm=70.0, rail_ohm=10.0, z_gain=1.0,
                 follower=flat(complex(1.0, -0.0)), mirror=flat(complex(1.0, -0.0)),
                 net=flat(complex(1.0, 0.0)),
                 z_conductance=flat(1e-7), z_noise=flat(8e-12))


def flat_node():
    return Node(conductance=flat(0.0), capacitance=flat(CAPACITANCE),
                buffer=flat(complex(0.9)), buffer_cross=flat(complex(0.0)), amplitude=0.16)


def main():
    flat_model = Parameters(corner="tt", frequencies=FREQUENCIES, coupling=0.0,
                            stages=(flat_stage(), flat_stage()), nodes=(flat_node(), flat_node()))
    parameters.save(flat_model, HERE / "flat.json")
    text = (HERE / "flat.json").read_text()

    # Broken copies
    (HERE / "garbled.json").write_text(text[:len(text) // 2])

    data = json.loads(text)
    del data["nodes"]["q"]["capacitance_f"]
    (HERE / "incomplete.json").write_text(json.dumps(data, indent=1) + "\n")

    data = json.loads(text)
    data["stages"]["2"]["net"]["im"][3] = math.nan
    (HERE / "not_finite.json").write_text(json.dumps(data, indent=1) + "\n")

    data = json.loads(text)
    data["nodes"]["i"]["conductance_s"].pop()
    (HERE / "short_table.json").write_text(json.dumps(data, indent=1) + "\n")

    data = json.loads(text)
    data["stages"]["1"]["z_gain"] = "1.0"
    (HERE / "text_value.json").write_text(json.dumps(data, indent=1) + "\n")

    data = json.loads(text)
    data["nodes"]["i"]["capacitance_f"][4] = -CAPACITANCE
    (HERE / "negative_cap.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()
