"""Shared helpers: run a script or an ngspice session in its own process, read its figures."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# signoff's reading of a figure: a line 'name = value'.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def figures(text):
    """{name: float} of the 'name = number' lines of a script's output (each name once)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    return found


@pytest.fixture
def read_figures():
    """The function figures(text)."""
    return figures


@pytest.fixture
def run_post():
    """run_post(script, folder) -> (exit code, {figure: value}, stdout, stderr)."""

    def run(script, folder):
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
        return done.returncode, figures(done.stdout), done.stdout, done.stderr

    return run


@pytest.fixture
def spice_session(tmp_path):
    """spice_session(body, env=None) runs Python lines with `spice` = NgSpice(log) in a fresh
    process (the shared library is loaded once a process). The body sets `result`; returns it
    (from JSON), or the error's class name and text as {'error': ..., 'message': ...}."""

    def run(body, env=None):
        script = "\n".join([
            "import json, sys",
            "from tester.ngspice import NgSpice, SpiceError",
            "result = None",
            "try:",
            f"    spice = NgSpice({str(tmp_path / 'ngspice.log')!r})",
            *("    " + line for line in body.strip().splitlines()),
            "except SpiceError as problem:",
            "    result = {'error': 'SpiceError', 'message': str(problem)}",
            "print('RESULT ' + json.dumps(result))",
        ])
        base = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                              timeout=60, env=dict(base, PYTHONPATH=str(ROOT), **(env or {})))
        lines = [line for line in done.stdout.splitlines() if line.startswith("RESULT ")]
        assert done.returncode == 0 and len(lines) == 1, done.stdout + done.stderr
        return json.loads(lines[0][len("RESULT "):])

    return run


@pytest.fixture
def spiceinit():
    """spiceinit(folder, *lines) writes a .spiceinit that loads the kit's OSDI models (as
    signoff's does) and the extra lines; returns the folder."""
    return write_spiceinit


def write_spiceinit(folder, *extra):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    assert osdi, "the kit's OSDI models are not under $PDK_ROOT"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", *(f"osdi {path}" for path in osdi), *extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder
