"""Source and drain junction geometry of a FinFET, per fin.

Each source and each drain is taken as its own unshared diffusion, one fin pitch wide (27 nm)
and one gate space long (54 nm gate pitch less the 20 nm gate, 34 nm). The kit's cards set no
gate-edge sidewall capacitance, so the perimeter counts all four sides.
"""
import re

FIN_PITCH = 27e-9
GATE_SPACE = 54e-9 - 20e-9
AREA_PER_FIN = FIN_PITCH * GATE_SPACE
PERIMETER_PER_FIN = 2 * (FIN_PITCH + GATE_SPACE)

PARAMS = ("asej", "adej", "psej", "pdej")


def params(nfin):
    """The instance parameters of a device of nfin fins."""
    area = nfin * AREA_PER_FIN
    perimeter = nfin * PERIMETER_PER_FIN
    return (f"asej={area:.4g} adej={area:.4g} "
            f"psej={perimeter:.4g} pdej={perimeter:.4g}")


DEVICE = re.compile(r"^(N\S+(?:\s+\S+){4}\s+[np]mos_\w+\s+nfin=(\d+)\s+l=\S+)((?:\s+[a-z]+=\S+)*)(.*)$",
                    re.IGNORECASE)


def parse(line):
    """(nfin, {name: value}) of a transistor line, or None for any other line."""
    match = DEVICE.match(line)
    if not match:
        return None
    values = dict(item.split("=", 1) for item in match.group(3).split())
    return int(match.group(2)), {k.lower(): v for k, v in values.items()}


def with_params(line):
    """The line with its junction parameters set from its fin count; other lines unchanged."""
    match = DEVICE.match(line)
    if not match:
        return line
    others = [item for item in match.group(3).split() if item.split("=")[0].lower() not in PARAMS]
    tail = " ".join(others + [params(int(match.group(2)))])
    return f"{match.group(1)} {tail}{match.group(4)}"
