"""The kit's SPICE model library as every ngspice deck of ours loads it.

The kit's sections (sky130.lib.spice tt, ss, ...) also load BJT, diode, resistor, capacitor and
special-cell models: 2.4 s of the 2.5 s a run takes to start, and ngspice repeats that set-up at
every `tran` of a .control loop (measured: one transient of an extracted flop, 9.3 s with the
whole 'tt' section, 0.9 s with the files below, the same result to every printed digit). A deck
whose devices are all 1.8 V MOSFETs needs only the files below, included by path exactly as the
kit's section does, with the section's own switches. tests/test_seu.py checks that both give the
same numbers.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..signoff import tools

CORNERS = ("tt", "ss", "ff", "sf", "fs")
LEAN_MODELS = {f"sky130_fd_pr__{m}" for m in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt",
                                               "special_nfet_01v8", "special_pfet_01v8_hvt")}
LEAN_FILES = ("continuous/parameters_fet_{c}.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "corners/{c}.spice")

LEAN = True     # tests switch this off to compare with the kit's full section

_MODEL = re.compile(r"\bsky130_fd_pr__\w+", re.I)


def check_corner(corner: str) -> str:
    """The kit section's base corner of `corner` (tt, ss, ff, sf, fs, or tt_mm: tt with the kit's
    mismatch); ValueError naming it otherwise."""
    base = corner[:-3] if corner.endswith("_mm") else corner
    if base not in CORNERS or (corner.endswith("_mm") and base != "tt"):
        raise ValueError(f"corner={corner!r}: one of {', '.join(CORNERS)}, tt_mm")
    return base


def model_lib(corner: str, models: set[str] | None = None, lean: bool | None = None) -> str:
    """Model library lines for `corner` (see check_corner). `models`: the device models the deck
    uses; the lean set is used only if it holds them all."""
    base = check_corner(corner)
    lib = tools.spice_lib()
    if not (LEAN if lean is None else lean) or (models is not None and not set(models) <= LEAN_MODELS):
        return f".lib {lib} {corner}"
    mm = int(corner.endswith("_mm"))
    lines = [f"* kit section '{corner}' of {lib}, the MOSFET files only",
             f".param MC_MM_SWITCH={mm} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {lib.parent / f.format(c=base)}" for f in LEAN_FILES]
    return "\n".join(lines)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends\b", re.I | re.M | re.S)


@lru_cache(maxsize=None)
def _file_subckts(path: str, mtime: float) -> tuple[dict[str, str], frozenset[str]]:
    """(subckt name -> body, every model named anywhere in the file)."""
    text = Path(path).read_text(errors="replace")
    subs = {m.group(1).lower(): m.group(2) for m in _SUBCKT.finditer(text)}
    return subs, frozenset(m.lower() for m in _MODEL.findall(text))


def _instantiated(text: str) -> set[str]:
    """Names an X line may instantiate: its tokens before the first key=value."""
    out = set()
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][:1] in "xX":
            out.update(t.lower() for t in toks[1:] if "=" not in t)
    return out


def models_used(texts: list[str] = (), files=()) -> set[str]:
    """Every sky130_fd_pr model a deck instantiates: named in `texts`, or inside the subckts of
    the included files that the texts instantiate (and those they instantiate in turn), so that
    a deck of one kit cell does not count every model of the kit's whole cell library."""
    body = "\n".join(texts)
    out = {m.lower() for m in _MODEL.findall(body)}
    subs: dict[str, str] = {}
    for f in files:
        p = Path(f).resolve()
        s, everything = _file_subckts(str(p), p.stat().st_mtime)
        if not s:                       # not a subckt library: count all it names
            out |= everything
        subs.update(s)
    todo, seen = [n for n in _instantiated(body) if n in subs], set()
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        out |= {m.lower() for m in _MODEL.findall(subs[n])}
        todo += [k for k in _instantiated(subs[n]) if k in subs and k not in seen]
    return out


def deck_models(corner: str, texts: list[str] = (), files=()) -> str:
    """Model lines for a deck of these texts and included files: lean when it can be."""
    return model_lib(corner, models_used(texts, files))


_FATAL = re.compile(r"Fatal error: detected during \S+ parameter checking for\s*\n\s*model \S+ of device "
                    r"instance m\.x(\d+)\.", re.M)
# a size outside every bin of the model: ngspice prints the instance line, then this
_NO_BIN = re.compile(r"^\s*m\.x(\d+)\.\S+ .*\n\s*could not find a valid modelname", re.M)


def bin_errors(devices: list[tuple[str, float, float]], corner, workdir: Path) -> list[tuple[str, float, float]]:
    """The (model, W, L) of `devices` (finger width and length, um) for which ngspice's BSIM4
    parameter check of the kit's model bin fails at `corner` (a char.corners Corner): such a
    device aborts every simulation it is in; so does one outside every bin of its model. One
    ngspice run: each device alone, biased on (ngspice stops at the first device it finds no bin
    for, so the run is repeated without it, at most once per device)."""
    fatal, unbinned = _bin_check(devices, corner, workdir)
    return sorted(fatal | unbinned)


def no_bin(devices: list[tuple[str, float, float]], corner, workdir: Path) -> list[tuple[str, float, float]]:
    """The (model, W, L) of `devices` that lie outside every bin of their model (ngspice: "could
    not find a valid modelname"); a size inside a bin whose parameter check fails is not listed."""
    return sorted(_bin_check(devices, corner, workdir)[1])


def _bin_check(devices, corner, workdir) -> tuple[set, set]:
    from . import corners
    c = corners.corner(corner)
    todo = sorted(set(devices))
    fatal, unbinned = set(), set()
    for _ in range(len(todo) + 1):
        f, u = _bin_run(todo, c, Path(workdir))
        fatal |= f
        unbinned |= u
        if not u:
            break
        todo = [d for d in todo if d not in u]
    return fatal, unbinned


def _bin_run(devices: list[tuple[str, float, float]], c, workdir: Path) -> tuple[set, set]:
    """One ngspice run of bin_errors: (devices failing the parameter check, devices with no bin)."""
    lines = [f"* model bins at {c.name}", model_lib(c.models, {m for m, _, _ in devices}), f".temp {c.temp:g}",
             f"Vdd vdd 0 {c.vdd:g}"]
    for k, (m, w, l) in enumerate(devices):
        p = "pfet" in m
        lines.append(f"X{k} d{k} {'0' if p else 'vdd'} {'vdd' if p else '0'} {'vdd' if p else '0'} {m} w={w:.12g} l={l:.12g} nf=1")
        lines.append(f"R{k} d{k} {'0' if p else 'vdd'} 1e6")
    lines += [".op", ".end", ""]
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"bins_{c.name}.sp"
    deck.write_text("\n".join(lines))
    r = tools.ngspice_batch(deck.name, workdir)
    out = r.stdout + r.stderr
    fatal = {devices[int(k)] for k in _FATAL.findall(out)}
    unbinned = {devices[int(k)] for k in _NO_BIN.findall(out)}
    if not (fatal or unbinned) and ("Fatal" in out or "valid modelname" in out):
        raise RuntimeError(f"{deck}: ngspice reports a fatal error this check cannot place: "
                           + next(x for x in out.splitlines() if "Fatal" in x or "valid modelname" in x))
    return fatal, unbinned


FET_MODELS = "libs.tech/combined/continuous/models_fet.spice"
_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")


def model_bins(model: str) -> list[tuple[float, float, float, float]]:
    """(lmin, lmax, wmin, wmax) in um of every bin of the kit's MOSFET `model` (the `.model X.N`
    cards inside its subckt in the kit's models_fet.spice, which give them in metres)."""
    text = tools.kit(FET_MODELS).read_text(errors="replace")
    m = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"model {model!r} has no subckt in {tools.kit(FET_MODELS)}")
    bins = []
    for card in re.split(r"^\.model\s+", m.group(0), flags=re.M | re.I)[1:]:
        vals = {k.lower(): float(v) for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", card, re.I)}
        if set(vals) != set(_BIN_KEYS):
            raise ValueError(f"{model}: a .model card without all of {', '.join(_BIN_KEYS)}: {card[:60]!r}")
        bins.append(tuple(round(vals[k] * 1e6, 6) for k in _BIN_KEYS))
    if not bins:
        raise ValueError(f"model {model!r}: its subckt holds no .model card")
    return bins
