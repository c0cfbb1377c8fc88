"""Input impedance and first self-resonance of the feedback transformer.

The lumped model is that of "Monolithic Transformers for High Frequency Bulk CMOS
Circuits" (Section II, Fig. 1): coils L1 and L2 with coupling k, C1 and C2 to the
substrate and Cm between the windings, resistances left out. Its Eq. (1) holds with
n = sqrt(L2/L1), the secondary over the primary.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NAMES = ("l1", "l2", "k", "c1", "c2", "cm")


class TransformerError(ValueError):
    pass


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise TransformerError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


@dataclass(frozen=True)
class Transformer:
    l1: float
    l2: float
    k: float
    c1: float
    c2: float
    cm: float

    def __post_init__(self):
        for name in NAMES:
            if not math.isfinite(getattr(self, name)):
                raise TransformerError(f"{name} is not finite")
        if self.l1 <= 0 or self.l2 <= 0:
            raise TransformerError("inductances must be positive")
        if not -1 < self.k < 1:
            raise TransformerError(f"|k| must lie below 1, got {self.k}")
        if min(self.c1, self.c2, self.cm) < 0:
            raise TransformerError("capacitances must not be negative")

    @property
    def n(self):
        return math.sqrt(self.l2 / self.l1)

    def _denominator_terms(self):
        """Coefficients of Eq. (1)'s denominator as a polynomial in x = s^2."""
        leakage = 1 - self.k ** 2
        quadratic = leakage * self.l1 * self.l2 * (self.c1 * (self.c2 + self.cm) + self.c2 * self.cm)
        linear = self.l1 * self.c1 + self.l2 * self.c2 + (self.n ** 2 - 2 * self.k * self.n + 1) * self.l1 * self.cm
        return quadratic, linear

    def input_impedance(self, frequency):
        """Eq. (1): impedance into the primary with the secondary open (I2 = 0)."""
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        leakage = 1 - self.k ** 2
        numerator = s ** 3 * self.l1 * leakage * self.l2 * (self.c2 + self.cm) + s * self.l1
        quadratic, linear = self._denominator_terms()
        return numerator / (quadratic * s ** 4 + linear * s ** 2 + 1)

    def self_resonance(self):
        """Lowest frequency at which Eq. (1)'s denominator vanishes."""
        quadratic, linear = self._denominator_terms()
        if quadratic <= linear ** 2 * 1e-12:
            omega_squared = 1 / linear
        else:
            # The smaller root in omega^2 of quadratic w^4 - linear w^2 + 1 = 0
            discriminant = linear ** 2 - 4 * quadratic
            if discriminant < 0:
                raise TransformerError("no real self-resonance")
            omega_squared = 2 / (linear + math.sqrt(discriminant))
        return math.sqrt(omega_squared) / (2 * math.pi)

    def limit_capacitance(self, sign):
        """Effective capacitance of Eq. (1) as k goes to +1 (sign 1) or -1 (sign -1).

        Eq. (1) gives C1 + n^2 C2 + (1 - n)^2 Cm and C1 + n^2 C2 + (1 + n)^2 Cm, since
        its Cm term carries n^2 - 2 k n + 1. The printed Eq. (2) writes (1 - n^2) Cm and
        (1 + n^2) Cm instead, which is not the limit of Eq. (1) nor of a nodal solution
        of Fig. 1. Both forms agree that negative coupling resonates lower.
        """
        if sign not in (1, -1):
            raise TransformerError("sign must be 1 or -1")
        return self.c1 + self.n ** 2 * self.c2 + (1 - sign * self.n) ** 2 * self.cm

    def limit_impedance(self, frequency, sign):
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        return 1 / (s * self.limit_capacitance(sign) + 1 / (s * self.l1))


def coupling_from_z(frequency, z11, z21, z22):
    """k from open-circuit Z-parameters, Eq. (1) of "High Performance 3-D Helical RF
    Transformers": M = Im(Z21)/w, k = M / sqrt(Lp Ls) with Lp, Ls = Im(Z11)/w, Im(Z22)/w."""
    omega = 2 * math.pi * frequency
    primary, secondary = z11.imag / omega, z22.imag / omega
    if primary <= 0 or secondary <= 0:
        raise TransformerError("coils do not look inductive at this frequency")
    return (z21.imag / omega) / math.sqrt(primary * secondary)


INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


def netlist_lines(path, parents=()):
    """(path, line number, line) of a netlist, with its .include files read in where they stand."""
    path = Path(path)
    if not path.is_file():
        raise TransformerError(f"{path}: missing")
    if path.resolve() in parents:
        raise TransformerError(f"{path}: includes itself")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = INCLUDE.match(line.split(";")[0])
        if match:
            yield from netlist_lines(path.parent / match.group(1), (*parents, path.resolve()))
        else:
            yield path, number, line


def read(path):
    """Transformer values from the .param lines of lumped/transformer.sp and the files it includes."""
    values = {}
    for source, number, line in netlist_lines(path):
        code = line.split(";")[0]
        match = PARAM.match(code)
        if not match:
            if code.strip().lower().startswith(".param"):
                raise TransformerError(f"{source}:{number}: cannot read {line.strip()!r}")
            continue
        name = match.group(1).lower()
        if name in NAMES:
            if name in values:
                raise TransformerError(f"{source}:{number}: {name} given twice")
            try:
                values[name] = parse_value(match.group(2))
            except TransformerError as error:
                raise TransformerError(f"{source}:{number}: {error}") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise TransformerError(f"{path}: missing {', '.join(missing)}")
    return Transformer(**values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="input impedance and self-resonance of the transformer")
    parser.add_argument("netlist", nargs="?", default="lumped/transformer.sp")
    parser.add_argument("--frequency", type=float, default=2.44e9)
    args = parser.parse_args(argv)
    transformer = read(args.netlist)
    impedance = complex(transformer.input_impedance(args.frequency))
    print(f"n_secondary_over_primary = {transformer.n:.4g}")
    print(f"zin_reactance_ohm = {impedance.imag:.4g}")
    print(f"self_resonance_ghz = {transformer.self_resonance() / 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
