"""ngspice runs for the project's benches.

Under `signoff` the corner header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST.  Outside it (while designing) the same two files are written here from
the locked corner table and the leaf blocks in spice/.
"""
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# a field of a bench deck, filled in by its script
FIELD = re.compile(r"@([a-z][a-z0-9_]*)@")

# leaf blocks, in the order the cell netlist lists them; parents are included after
LEAF_BLOCKS = ["bias", "pfd", "cp", "lpf", "vwin", "v2i", "ring", "vcobuf", "div23",
               "prescaler", "outbuf"]
PARENT_BLOCKS = ["divider", "pll"]


class SimulationError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


class Corner:
    """The corner a bench runs at: from signoff's environment, or from the corner table."""

    def __init__(self, name=None, wire=None):
        self.lock = threading.Lock()
        env = os.environ
        self.under_signoff = "SIGNOFF_HEADER" in env and name is None
        if self.under_signoff:
            self.name = env["SIGNOFF_CORNER"]
            self.process = env["SIGNOFF_PROCESS"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.rscale = self._required(env, "SIGNOFF_RSCALE")
            self.cscale = self._required(env, "SIGNOFF_CSCALE")
            # signoff sets SIGNOFF_WIRE only for a row that changes the wire loads
            self.wire = float(env.get("SIGNOFF_WIRE", "1"))
            self.wire_in_header = "SIGNOFF_WIRE" in env
            self.header = pathlib.Path(env["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        else:
            table = corners()
            name = name or "tt"
            if name not in table:
                raise SimulationError(f"unknown corner {name!r}")
            c = table[name]
            self.name = name
            self.process = c["process"]
            self.vdd = float(c["vdd"])
            self.temp = float(c["temp"])
            self.rscale = float(c["params"]["rscale"])
            self.cscale = float(c["params"]["cscale"])
            self.wire = float(wire) if wire is not None else 1.0
            self.wire_in_header = wire is not None
            self.header = None
            self.netlist = None

    @staticmethod
    def _required(env, name):
        if name not in env:
            raise SimulationError(f"{name} is not set: the corner's passive spread is unknown")
        try:
            value = float(env[name])
        except ValueError as exc:
            raise SimulationError(f"{name} is not a number ({env[name]!r})") from exc
        if not value > 0:
            raise SimulationError(f"{name} must be positive, got {value}")
        return value

    def include_lines(self, folder, blocks=None):
        """Lines that bring in models, corner parameters and the project's blocks."""
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        with self.lock:
            self._write_files(folder)
        out = [f".include {self.header}", f".include {self.netlist}"]
        if not self.wire_in_header:
            out.append(".param wire=1")
        for parent in (blocks or []):
            out.append(f".include {ROOT / 'spice' / (parent + '.sp')}")
        return "\n".join(out) + "\n"

    def deck_fields(self, folder):
        """The corner fields of a bench deck: @header@, @netlist@, @wire@ (a default of 1 for a
        header that sets no wire factor, else nothing) and @spice@, the folder of parent blocks."""
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        with self.lock:
            self._write_files(folder)
        return {"header": str(self.header), "netlist": str(self.netlist),
                "wire": "" if self.wire_in_header else ".param wire=1",
                "spice": str(ROOT / "spice")}

    def _write_files(self, folder):
        if self.header is None:
            self.header = folder / "header.spice"
            lines = [f"* {self.name}",
                     f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILE[self.process]}",
                     f".temp {self.temp}", f".param vdd={self.vdd}",
                     f".param rscale={self.rscale}", f".param cscale={self.cscale}"]
            if self.wire_in_header:
                lines.append(f".param wire={self.wire}")
            self.header.write_text("\n".join(lines) + "\n")
            self.netlist = folder / "cells.spice"
            leaf = [b for b in LEAF_BLOCKS if (ROOT / "spice" / f"{b}.sp").exists()]
            self.netlist.write_text("".join(
                (ROOT / "spice" / f"{b}.sp").read_text() + "\n" for b in leaf))


def run(deck, folder, name="run", timeout=None, nice=0):
    """Run one deck in batch mode; return the log text.  Any error or an unfinished analysis raises.
    `nice` above 0 runs ngspice at that lower scheduling priority, which changes no result."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    try:
        argv = ["ngspice", "-b", path.name]
        if nice:
            argv = ["nice", "-n", str(int(nice))] + argv
        proc = subprocess.run(argv, cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    # a stalled time step is named first, so that a caller can repeat the run at a smaller step
    for line in text.splitlines():
        if "timestep too small" in line.lower():
            raise SimulationError(f"{name}: {line.strip()[-160:]} (see {log})")
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low \
                or "simulation(s) aborted" in low or "could not find" in low:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    if "ANALYSIS_DONE" not in text:
        raise SimulationError(f"{name}: the analysis did not finish, see {log}")
    return text


def stalled(exc):
    """Whether a failed run stopped on a collapsed time step (in its operating point or its
    transient), or its co-simulated logic saw time run backwards (Icarus's "time reversal", after
    ngspice rejected a step that the logic had already run past): the failures that other numerics
    may get past."""
    text = str(exc).lower()
    return "timestep too small" in text or "time reversal" in text


def run_ladder(make_deck, ladder, folder, name, timeout=None, nice=0):
    """Run the deck make_deck(setting) for each setting of `ladder` in turn until one does not
    stall; return that setting. Any other failure, or a stall at the last setting, raises."""
    if not ladder:
        raise SimulationError(f"{name}: no numerics to try")
    for attempt, setting in enumerate(ladder):
        try:
            run(make_deck(setting), folder, name, timeout, nice)
            return setting
        except SimulationError as exc:
            if not stalled(exc) or attempt == len(ladder) - 1:
                raise
            print(f"{pathlib.Path(folder).name}: {name} run stalled at {setting}, "
                  f"repeated at {ladder[attempt + 1]}", file=sys.stderr)


def _with_offset(line, offset):
    body, _, comment = line.partition(";")
    line = f"{body.rstrip()} delvtrand={offset(body):.6e}"
    if comment:
        line += f" ;{comment}"
    return line


def _instance_target(words):
    """Index in an X line's words of the subcircuit it names: the last word before any parameter."""
    names = [k for k, word in enumerate(words[1:], 1)
             if "=" not in word and word.lower() != "params:"]
    if len(names) < 2:
        raise SimulationError(f"instance line names no subcircuit: {' '.join(words)!r}")
    return names[-1]


def with_instance_offsets(source, target, blocks, offset):
    """Copy the cell netlist `source` to `target` with delvtrand = offset(device line) on every
    transistor instance of the subcircuits in `blocks`; return how many were set.

    A subcircuit instantiated inside one of those blocks would otherwise give every instance the
    same offsets, so each instance line gets its own renamed, seeded copy of its subcircuit
    (SUB__BLOCK_INSTANCE, and deeper copies likewise), written after the block. The subcircuit's
    own definition is left as it was for any other user. Blocks are seeded in netlist order, each
    block's lines in order, and a copy where its instance line stands, so a given `offset` sequence
    always gives the same text. A named block that the netlist lacks, that holds no transistor or
    that instantiates a subcircuit the netlist does not define raises, and so does a transistor
    that already carries a delvtrand or is an M device, which takes none."""
    lines = re.sub(r"\n\+", " ", pathlib.Path(source).read_text()).splitlines()

    definitions, inside = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside is not None:
                raise SimulationError(f"{source}: nested subcircuit definition in {inside[0]}")
            if len(words) < 2:
                raise SimulationError(f"{source}: unnamed subcircuit at line {index + 1}")
            inside = (words[1].lower(), index)
        elif low.startswith(".ends"):
            if inside is None:
                raise SimulationError(f"{source}: .ends outside a subcircuit at line {index + 1}")
            if inside[0] in definitions:
                raise SimulationError(f"{source}: subcircuit {inside[0]} defined twice")
            definitions[inside[0]] = (inside[1], index)
            inside = None
    if inside is not None:
        raise SimulationError(f"{source}: subcircuit {inside[0]} has no .ends")
    wanted = [block.lower() for block in blocks]
    missing = [block for block in wanted if block not in definitions]
    if not wanted or missing:
        raise SimulationError(f"{source}: no subcircuit {missing or 'named'} to seed")

    made = set()

    def seeded(name, new_name, block, path, above=()):
        """Lines of subcircuit `name`, seeded and renamed to `new_name` unless that is None; its
        copies follow it. `above` names the subcircuits that instantiate it here."""
        start, stop = definitions[name]
        out, copies, count = [], [], 0
        for line in lines[start:stop + 1]:
            words = line.split()
            low = line.strip().lower()
            if low.startswith(".subckt") and new_name:
                line = " ".join([words[0], new_name] + words[2:])
            elif low.startswith(".ends") and new_name:
                line = f".ends {new_name}"
            elif low.startswith("m"):
                raise SimulationError(f"{source}: {name}: an M device takes no delvtrand: {line.strip()!r}")
            elif low.startswith("n"):
                if "delvtrand" in low.partition(";")[0]:
                    raise SimulationError(f"{source}: {name}: offset already set: {line.strip()!r}")
                line = _with_offset(line, offset)
                count += 1
            elif low.startswith("x"):
                body, _, comment = line.partition(";")
                words = body.split()
                at = _instance_target(words)
                child = words[at].lower()
                if child not in definitions:
                    raise SimulationError(f"{source}: {name}: {words[0]} instantiates {words[at]}, "
                                          "which the netlist does not define")
                if child in above or child == name:
                    raise SimulationError(f"{source}: {name}: {words[0]} instantiates {words[at]} "
                                          "inside itself")
                trail = path + [words[0].lower()]
                copy = f"{child}__{block}_{'_'.join(trail)}"
                if copy in definitions or copy in made:
                    raise SimulationError(f"{source}: subcircuit name {copy} is taken")
                made.add(copy)
                text, set_inside = seeded(child, copy, block, trail, above + (name,))
                copies += text
                count += set_inside
                words[at] = copy
                line = " ".join(words) + (f" ;{comment}" if comment else "")
            out.append(line)
        return out + copies, count

    out, total, position = [], 0, 0
    for name, (start, stop) in sorted(definitions.items(), key=lambda item: item[1]):
        if name not in wanted:
            continue
        text, count = seeded(name, None, name, [])
        if not count:
            raise SimulationError(f"{source}: no transistor in {name}")
        out += lines[position:start] + text
        position = stop + 1
        total += count
    out += lines[position:]
    pathlib.Path(target).write_text("\n".join(out) + "\n")
    return total


def fill(template, values, spare=()):
    """The template with each @name@ replaced by values[name]. A field with no value raises, and
    so does a value that no field takes, unless its name is in `spare`."""
    fields = set(FIELD.findall(template))
    missing = sorted(fields - set(values))
    if missing:
        raise SimulationError(f"no value for the deck's fields {missing}")
    unused = sorted(set(values) - fields - set(spare))
    if unused:
        raise SimulationError(f"the deck has no fields {unused}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), template)


def pwl(points, times=".6g", values=".6g"):
    """A source's value from (time, value) points: a PWL, or the value alone for a single point.
    `times` and `values` are the number formats, which each bench keeps so that its PWL sources do
    not change; a single point is written as its value alone."""
    if not points:
        raise SimulationError("a PWL source needs at least one point")
    if len(points) == 1:
        return format(points[0][1], values)
    return "pwl(" + " ".join(f"{format(t, times)} {format(v, values)}" for t, v in points) + ")"


def stepped(initial, changes, edge):
    """PWL points holding `initial` and moving to each (time, value) of `changes` with a ramp of
    `edge`; a change to the value already held adds no points."""
    points = [(0.0, initial)]
    value = initial
    for t, new in changes:
        if new != value:
            points += [(t, value), (t + edge, new)]
            value = new
    return points


def clock(edges, vdd, edge, high):
    """PWL points of a clock that rises at each time of `edges` and stays high for `high`, with
    ramps of `edge`."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + edge, vdd), (t + high, vdd), (t + high + edge, 0.0)]
    return points


def bench_deck(name, corner, folder, /, **values):
    """benches/<name>.sp for a run in `folder` at `corner`, with its corner fields, @folder@ and
    `values` filled in."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no bench deck {path}")
    fields = corner.deck_fields(folder) | {"folder": str(folder)}
    return fill(path.read_text(), fields | values, spare=fields)


def read_table(path, columns):
    """Read a wrdata file written with `set wr_singlescale` and `set wr_vecnames`: time, then the vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    if not header or header[0].lower() != "time":
        raise SimulationError(f"{path}: no vector-name header")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != columns + 1:
        raise SimulationError(f"{path}: expected {columns + 1} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: time goes backwards")
    # event-driven breakpoints can repeat a time point: keep the last sample of each time
    return data[np.append(step > 0, True)]
