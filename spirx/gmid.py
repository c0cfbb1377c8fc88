"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps of the kit's models."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 10
COLUMNS = ("l_um", "vds", "vgs", "id_a", "gm_id", "id_w", "ft_ghz", "gm_gds", "cgs_cgd", "cgd_cgg")
OPVARS = ("ids", "gm", "gds", "cgs", "cgd", "cgg", "cgsol", "cgdol")


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not models.is_dir():
        raise SystemExit(f"gmid: no SG13G2 models under {models}")
    return models


def deck(device, length_um, vds, wrfile):
    device_name = f"n.xm1.n{device}"
    sign = 1 if device.endswith("nmos") else -1
    saves = " ".join(f"@{device_name}[{var}]" for var in OPVARS)
    return f"""gm/ID sweep {device} L={length_um}u
.lib {kit_root()}/models/cornerMOSlv.lib mos_tt
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata {wrfile} {saves}
.endc
.end
"""


def sweep(device, length_um, vds, workdir):
    wrfile = Path(workdir, f"{device}_{length_um}_{vds}.txt")
    deckfile = Path(workdir, f"{device}_{length_um}_{vds}.sp")
    deckfile.write_text(deck(device, length_um, vds, wrfile))
    init = Path(workdir, ".spiceinit")
    osdi = kit_root() / "osdi"
    init.write_text("".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    result = subprocess.run(["ngspice", "-b", str(deckfile)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not wrfile.exists():
        raise RuntimeError(f"gmid: ngspice failed for {device} L={length_um} um\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = numpy.loadtxt(wrfile)
    if data.ndim != 2 or data.shape[1] != 2 * len(OPVARS):
        raise RuntimeError(f"gmid: unexpected columns in {wrfile}")
    sweep_voltage = numpy.abs(data[:, 0])
    values = {var: numpy.abs(data[:, 2 * index + 1]) for index, var in enumerate(OPVARS)}
    return sweep_voltage, values


def table(device, length_um, vds, workdir):
    vgs, values = sweep(device, length_um, vds, workdir)
    current = values["ids"]
    usable = current > 1e-9
    cgs = values["cgs"] + values["cgsol"]
    cgd = values["cgd"] + values["cgdol"]
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
    rows = []
    for index in numpy.flatnonzero(usable):
        gm = values["gm"][index]
        rows.append((
            length_um, vds, vgs[index], current[index], gm / current[index], current[index] / WIDTH_UM,
            gm / (2 * math.pi * cgg[index]) / 1e9, gm / values["gds"][index], cgs[index] / cgd[index],
            cgd[index] / cgg[index],
        ))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, nargs="+", default=[0.6, 1.2])
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            rows = []
            for length_um in LENGTHS_UM:
                for vds in args.vds:
                    rows.extend(table(device, length_um, vds, workdir))
            path = out / f"{device}.csv"
            with path.open("w") as handle:
                handle.write(",".join(COLUMNS) + "\n")
                for row in rows:
                    handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
            print(f"gmid: {path} ({len(rows)} rows, W {WIDTH_UM} um in {FINGERS} fingers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
