"""Read one subckt out of any SPICE netlist and make the copies the SEU and variation tools simulate.

The tools must work on the library's schematics, the kit's libs.ref netlists and Magic extractions
(with parasitic C lines and ports in any order), so everything here goes by NAME: ports are taken
from the .subckt line, storage nodes must be nets of the body, devices are the X lines whose model
is a sky130_fd_pr__* subcircuit.

In a testbench the cell is instantiated as X<inst>; ngspice then names an internal net
`<inst>.<net>` (lower case, e.g. v(xdut.a_560_47#)) and the transistor model inside device <dev>
`m.<inst>.<dev>.m<model>` (e.g. m.xdut.x1.msky130_fd_pr__nfet_01v8), both checked on real runs
(tests/test_seu.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

DEVICE_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str              # instance name as written (X0, XMN, ...)
    nodes: tuple[str, ...]  # d g s b
    model: str
    params: str            # the rest of the line, unchanged


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    body: tuple[str, ...]           # logical lines (continuations joined), comments dropped
    path: Path
    storage: tuple[str, ...] = ()   # from a '* storage:' header line, if the file has one
    deps: tuple[str, ...] = field(default=())   # text of other subckts of the file it instantiates

    @property
    def devices(self) -> list[Device]:
        out = []
        for line in self.body:
            toks = line.split()
            if toks[0][0] in "Xx":
                model_at = next((i for i, t in enumerate(toks) if t.startswith(DEVICE_PREFIX)), None)
                if model_at == 5:
                    out.append(Device(toks[0], tuple(toks[1:5]), toks[5], " ".join(toks[6:])))
        return out

    @property
    def models(self) -> set[str]:
        """Every kit device model the subckt (or a subckt it uses) instantiates."""
        out = {d.model for d in self.devices}
        for dep in self.deps:
            out |= {t for line in dep.splitlines()[1:] for t in line.split() if t.startswith(DEVICE_PREFIX)}
        return out

    @property
    def nets(self) -> set[str]:
        nets = set(self.ports)
        for line in self.body:
            toks = line.split()
            kind = toks[0][0].upper()
            if kind == "X":
                n = next((i for i, t in enumerate(toks[1:], 1) if "=" in t), len(toks)) - 1
                nets.update(toks[1:n])
            elif kind in "CRVIL":
                nets.update(toks[1:3])
        return nets

    def check_nodes(self, nodes: list[str] | tuple[str, ...]) -> None:
        missing = [n for n in nodes if n not in self.nets]
        if missing:
            raise ValueError(f"{self.name} ({self.path}): node(s) {', '.join(missing)} are not nets of the "
                             f"subckt; its nets are: {', '.join(sorted(self.nets))}")

    def text(self, name: str | None = None, extra_ports: list[str] | tuple[str, ...] = ()) -> str:
        """The subckt (and the subckts it uses) as SPICE text; `extra_ports` are internal nets made
        ports so a testbench can strike and probe them without touching the cell's body."""
        self.check_nodes(extra_ports)
        dup = [n for n in extra_ports if n in self.ports]
        if dup:
            raise ValueError(f"{self.name}: {', '.join(dup)} already port(s); strike them through the port")
        head = f".subckt {name or self.name} {' '.join(self.ports + tuple(extra_ports))}"
        return "\n".join([*self.deps, head, *self.body, ".ends", ""])

    def tie_off(self, device: str, terminal: str = "g", on: bool = False) -> "Subckt":
        """A damaged copy: `terminal` of `device` is cut from its net and tied to the rail that keeps
        the transistor off (gate of an nfet to VGND, of a pfet to VPWR): the worst case of an open
        feedback wire, the restoring transistor never conducts. With on=True the gate is tied to
        the other rail (the open wire's other worst case: the transistor always conducts, so the
        stage it belongs to loses that input). The copy is renamed
        <name>__cut_<device>_<terminal>[on] so its files never mix with the intact cell's."""
        idx = {"d": 1, "g": 2, "s": 3}.get(terminal)
        if idx is None:
            raise ValueError(f"terminal={terminal!r}: one of d, g, s")
        body, hit = [], False
        for line in self.body:
            toks = line.split()
            if toks[0] == device:
                dev = next(d for d in self.devices if d.name == device)
                if terminal == "g":
                    rail = "VPWR" if ("pfet" in dev.model) != on else "VGND"
                else:
                    rail = f"{device}_cut_{terminal}"     # an open drain/source: a dangling net
                if rail in ("VPWR", "VGND") and rail not in self.ports:
                    raise ValueError(f"{self.name}: no {rail} port to tie {device}.{terminal} to")
                toks[idx] = rail
                line, hit = " ".join(toks), True
            body.append(line)
        if not hit:
            raise ValueError(f"{self.name}: no device {device!r}; devices: {', '.join(d.name for d in self.devices)}")
        return replace(self, name=f"{self.name}__cut_{device}_{terminal}{'on' if on else ''}", body=tuple(body))


def _logical_lines(text: str) -> list[str]:
    text = re.sub(r"\n\+", " ", text)
    return [l.rstrip() for l in text.splitlines()]


def _blocks(lines: list[str]) -> dict[str, tuple[list[str], list[str]]]:
    """subckt name (lower) -> (header tokens, body lines)."""
    out, cur = {}, None
    for line in lines:
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        low = toks[0].lower()
        if low == ".subckt":
            cur = toks[1].lower()
            out[cur] = (toks, [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not low.startswith("."):
            # drop trailing comments (; or $ after whitespace)
            line = re.split(r"\s[;$]", line)[0]
            out[cur][1].append(line.strip())
    return out


def load(path: Path | str, name: str) -> Subckt:
    """The subckt `name` of the netlist file `path` (with the subckts of that file it instantiates)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} " + ("is a folder" if path.is_dir() else "does not exist"))
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"netlist {path} is not a text (SPICE) file") from None
    lines = _logical_lines(text)
    blocks = _blocks(lines)
    if name.lower() not in blocks:
        near = [b for b in blocks if name.lower()[:8] in b][:10]
        raise ValueError(f"netlist {path} has no subckt {name!r}" + (f"; similar: {', '.join(near)}" if near else ""))
    head, body = blocks[name.lower()]
    ports = tuple(t for t in head[2:] if "=" not in t)
    deps, seen, todo = [], {name.lower()}, [body]
    while todo:
        for line in todo.pop():
            toks = line.split()
            if toks[0][0] in "Xx":
                sub = next((t for t in reversed(toks) if "=" not in t), "").lower()
                if sub in blocks and sub not in seen:
                    seen.add(sub)
                    h, b = blocks[sub]
                    deps.append("\n".join([" ".join(h), *b, ".ends"]))
                    todo.append(b)
    storage = ()
    for line in lines:
        m = re.match(r"\*\s*storage:\s*(.*)", line, re.I)
        if m:
            storage = tuple(m.group(1).split())
    sc = Subckt(head[1], ports, tuple(body), path, storage, tuple(deps))
    if not sc.devices:
        raise ValueError(f"{path}: subckt {name} has no sky130_fd_pr__ devices")
    if storage:
        sc.check_nodes(storage)
    return sc
