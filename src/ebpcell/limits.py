"""A number a user gives on the command line, held to its limits before anything runs.

argparse's `type=float` takes 'nan', 'inf' and '-inf', and a nan passes every `<` and `>` test, so
a range check written as `if v <= 0` lets it through to a simulator. A `Limit` is the one parser
of every numeric option of `ebpcell`: it refuses nan and inf, and a value outside its range,
with one line naming the option, the value and the range. It raises `LimitError`, which is an
argparse.ArgumentTypeError (argparse then prints that line and exits 2 before the command runs)
and a ValueError (a library call that checks a value with it raises what every bad parameter
raises)."""
from __future__ import annotations

import argparse
import math
import re
from dataclasses import dataclass


class LimitError(argparse.ArgumentTypeError, ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    """`option` is what the message names (e.g. '--tau'); `lo` is excluded when `lo_open`; `hi`
    None: no upper limit but finiteness (and for a whole number, none at all)."""
    option: str
    lo: float
    hi: float | None
    unit: str = ""
    lo_open: bool = False
    whole: bool = False

    def range_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        kind = "a whole number" if self.whole else "a finite number"
        low = f"> {self.lo:g}" if self.lo_open else f">= {self.lo:g}"
        return f"{kind} {low}{u}" + (f" and <= {self.hi:g}{u}" if self.hi is not None else "")

    def __call__(self, value) -> float | int:
        """The value (text from the command line, or a number) as a float (an int when whole);
        LimitError unless it is within the range."""
        def refuse():
            return LimitError(f"{self.option}={value!r}: must be {self.range_text()}")
        if isinstance(value, bool):
            raise refuse()
        if self.whole:
            if isinstance(value, str):
                if not re.fullmatch(r"\s*[+-]?\d+\s*", value):
                    raise refuse()
                v = int(value)
            elif isinstance(value, int):
                v = value
            else:
                raise refuse()
        else:
            try:
                v = float(value)
            except (TypeError, ValueError, OverflowError):
                raise refuse() from None
            if not math.isfinite(v):
                raise refuse()
        if v < self.lo or (self.lo_open and v == self.lo) or (self.hi is not None and v > self.hi):
            raise refuse()
        return v
