import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck from tests/cases in a fresh folder and returns that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(name, replace=None, files=(), kit=False):
        text = (CASES / name).read_text()
        if kit:
            root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            osdi = sorted((root / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
            if not osdi:
                pytest.fail(f"no SG13G2 OSDI models under {root}")
            (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
            text = text.replace("@PDK_ROOT@", str(root))
        for key, value in (replace or {}).items():
            text = text.replace(key, value)
        for source in files:
            shutil.copy(ROOT / source, tmp_path)
        deck = tmp_path / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or "error" in result.stdout.lower():
            pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
        run.stdout = result.stdout
        return tmp_path

    return run
