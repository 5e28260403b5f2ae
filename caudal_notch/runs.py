from pathlib import Path

import numpy as np
import skrf

from caudal_notch.measure import SPARAM_NAMES, MeasureError, read_four_port

PORT_NAMES = ("rfin_p", "rfin_n", "rfout_p", "rfout_n")
REFERENCE_OHMS = 50.0


def four_port_network(path, name=None):
    # single-ended four-port of one sparams run, ports in PORT_NAMES order
    path = Path(path)
    frequency, vectors, s = read_four_port(path)
    for vector in SPARAM_NAMES:
        if not np.iscomplexobj(vectors[vector]):
            raise MeasureError(f"{path}: {vector} is real, expected real and imaginary columns")
    if len(frequency) > 1 and np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency repeats")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                           z0=REFERENCE_OHMS, name=name or path.stem)
    network.port_names = list(PORT_NAMES)
    return network
