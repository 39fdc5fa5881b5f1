"""The npn13G2 instances of a simulated netlist, and ngspice's binary raw files.

The npn rows read every npn13G2 instance under the device under test, found from the deck that
ngspice ran (run.sp and the cells file it includes), so that a device added to any block, or the
devices of an extracted layout, are read with no list to keep. Node names follow ngspice's
flattening: a net local to instance path P is P.net, a port takes its parent's net, and 0 is ground.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.tqmeas import MeasError

GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    path: str       # ngspice instance path, e.g. xdut.xtop.xcore.xq1_001
    group: str      # parent instance and local terminal nets, e.g. xcore_op_da_yca
    c: str
    b: str
    e: str


def _logical_lines(text: str):
    line = None
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+"):
            if line is None:
                raise MeasError(f"continuation with nothing to continue: {raw[:60]!r}")
            line += " " + s[1:]
            continue
        if line is not None:
            yield line
        line = None if (not s or s.startswith("*")) else re.split(r"\s;|\s\$\s", s)[0]
    if line is not None:
        yield line


def read_deck(path) -> tuple[dict, list]:
    """Subcircuits {name: (ports, instances)} and top-level instances of a deck.

    An instance is (name, nodes, subckt). `.include` files in the deck's own folder are read too;
    the kit's libraries (.lib, and includes elsewhere) are not: their cells are leaves here.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    subckts: dict = {}
    top: list = []
    stack: list = []
    files = [p]
    seen = set()
    while files:
        f = files.pop(0)
        if f in seen:
            continue
        seen.add(f)
        for line in _logical_lines(f.read_text(errors="strict")):
            tok = line.split()
            key = tok[0].lower()
            if key == ".include":
                inc = Path(tok[1].strip("'\""))
                inc = inc if inc.is_absolute() else f.parent / inc
                if inc.parent.resolve() == p.parent.resolve():
                    if not inc.is_file():
                        raise MeasError(f"{f}: included file {inc} is missing")
                    files.append(inc)
                continue
            if key == ".subckt":
                if len(tok) < 2:
                    raise MeasError(f"{f}: .subckt without a name")
                ports = [t.lower() for t in tok[2:] if "=" not in t and t.lower() != "params:"]
                stack.append((tok[1].lower(), ports, []))
                continue
            if key == ".ends":
                if not stack:
                    raise MeasError(f"{f}: .ends without .subckt")
                name, ports, insts = stack.pop()
                subckts[name] = (ports, insts)
                continue
            if key.startswith("x"):
                words = [t for t in tok[1:] if "=" not in t]
                if len(words) < 2:
                    raise MeasError(f"{f}: unparsed instance line {line[:60]!r}")
                inst = (key, [w.lower() for w in words[:-1]], words[-1].lower())
                (stack[-1][2] if stack else top).append(inst)
    if stack:
        raise MeasError(f"{p}: .subckt {stack[-1][0]} has no .ends")
    return subckts, top


def npn_devices(subckts: dict, top: list, dut: str = "xdut", model: str = "npn13g2") -> list:
    """Every instance of `model` under the top-level instance `dut`, with full node names."""
    roots = [i for i in top if i[0] == dut.lower()]
    if len(roots) != 1:
        raise MeasError(f"{len(roots)} top-level instances named {dut}")
    found: list = []

    def walk(inst, path, netmap, parent):
        name, nodes, sub = inst
        full = f"{path}.{name}" if path else name
        mapped = [n if n in GROUND else netmap.get(n, f"{path}.{n}" if path else n) for n in nodes]
        if sub == model:
            if len(nodes) < 3:
                raise MeasError(f"{full}: an npn with {len(nodes)} nodes")
            group = "_".join([parent] + nodes[:3])
            found.append(Device(full, group, *mapped[:3]))
            return
        if sub not in subckts:
            return
        ports, insts = subckts[sub]
        if len(ports) != len(nodes):
            raise MeasError(f"{full}: {len(nodes)} nodes for {sub}'s {len(ports)} ports")
        inner = dict(zip(ports, mapped))
        for child in insts:
            walk(child, full, inner, name)

    walk(roots[0], "", {}, dut.lower())
    if not found:
        raise MeasError(f"no {model} instance under {dut}")
    return found


def read_raw(path) -> dict:
    """Vectors of an ngspice binary raw file (real data): {name: array}, names as written."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    blob = p.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasError(f"{p}: not a binary raw file")
    head = blob[:mark].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in head:
        if in_vars:
            parts = line.split()
            if len(parts) < 3:
                raise MeasError(f"{p}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            k, v = line.split(":", 1)
            fields[k.strip().lower()] = v.strip()
    try:
        nvar = int(fields["no. variables"])
        npts = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise MeasError(f"{p}: header without the number of variables or points") from exc
    if "complex" in fields.get("flags", ""):
        raise MeasError(f"{p}: complex data (an AC plot) where a real one is expected")
    if len(names) != nvar or npts < 1:
        raise MeasError(f"{p}: {len(names)} variables listed for {nvar}, {npts} points")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size != nvar * npts:
        raise MeasError(f"{p}: {data.size} values where the header gives {nvar} x {npts}")
    data = data.reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{p}: non-finite values")
    return {n: data[:, i] for i, n in enumerate(names)}


def node(vectors: dict, net: str) -> np.ndarray:
    """The voltage of a net from a raw file's vectors (ground is zero)."""
    if net in GROUND:
        some = next(iter(vectors.values()))
        return np.zeros_like(some)
    for key in (f"v({net})", net):
        if key in vectors:
            return vectors[key]
    raise MeasError(f"net {net} is not in the record")


def npn_extremes(devices: list, vectors: dict) -> dict:
    """Per group: (worst VCE, lowest VCE, worst forward VBC, worst reverse VBE) over every device
    of the group and every point of the record."""
    out: dict = {}
    for d in devices:
        vc, vb, ve = node(vectors, d.c), node(vectors, d.b), node(vectors, d.e)
        vals = (float(np.max(vc - ve)), float(np.min(vc - ve)), float(np.max(vb - vc)),
                float(np.max(ve - vb)))
        old = out.get(d.group)
        out[d.group] = vals if old is None else (max(old[0], vals[0]), min(old[1], vals[1]),
                                                 max(old[2], vals[2]), max(old[3], vals[3]))
    return out


def npn_report(run, raw_names, dut: str = "xdut"):
    """Devices of the run's deck and the extremes over the named raw files in the run folder."""
    run = Path(run)
    subckts, top = read_deck(run / "run.sp")
    devices = npn_devices(subckts, top, dut)
    total: dict = {}
    for name in raw_names:
        for grp, vals in npn_extremes(devices, read_raw(run / name)).items():
            old = total.get(grp)
            total[grp] = vals if old is None else (max(old[0], vals[0]), min(old[1], vals[1]),
                                                   max(old[2], vals[2]), max(old[3], vals[3]))
    return devices, total


def npn_worst_per_point(devices: list, vectors: dict) -> tuple:
    """At each point of the record: the worst VCE and the worst forward VBC over every device."""
    vce = np.max([node(vectors, d.c) - node(vectors, d.e) for d in devices], axis=0)
    vbc = np.max([node(vectors, d.b) - node(vectors, d.c) for d in devices], axis=0)
    return vce, vbc
