# Deck runner for the measurement tests
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

from ngspice_run import failed, figures, inline, write_spiceinit  # noqa: E402
KIT_CORNER = [
    ".lib {models}/cornerMOSlv.lib mos_tt",
    ".lib {models}/cornerMOShv.lib mos_tt",
    ".lib {models}/cornerRES.lib res_typ",
    ".lib {models}/cornerCAP.lib cap_typ",
    ".lib {models}/cornerHBT.lib hbt_typ",
]


class Run:
    """Outcome of one ngspice run of a case deck."""

    def __init__(self, returncode, output):
        self.returncode = returncode
        self.output = output
        self.figures = figures(output)

    @property
    def failed(self):
        return failed(self.returncode, self.output)


def _set_params(text, params):
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)\S+", re.M)
        text, count = pattern.subn(rf"\g<1>{value}", text)
        if count != 1:
            raise KeyError(f"no single .param {name} in the deck")
    return text


def run_deck(name, tmp_path, params=None, kit=False):
    """Run tests/cases/NAME with its project includes inlined, optional .param values and the kit models."""
    text = inline(CASES / name)
    text = _set_params(text, params or {})
    if kit:
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        header = [line.format(models=pdk / "models") for line in KIT_CORNER]
        title, body = text.split("\n", 1)
        text = "\n".join([title] + header + [body])
        try:
            write_spiceinit(tmp_path)
        except RuntimeError as error:
            pytest.fail(str(error))
    print(f"running {name} {params or ''}", file=sys.stderr)
    return run_text(Path(name).name, text, tmp_path)


def run_text(name, text, tmp_path):
    """Run deck text as tmp_path/NAME."""
    deck = tmp_path / name
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600
    )
    return Run(result.returncode, result.stdout + result.stderr)
