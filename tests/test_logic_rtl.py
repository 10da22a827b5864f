"""Lint and reset tests of the control logic."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_lint_clean():
    done = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stdout + done.stderr


def test_lint_catches_an_unused_signal(tmp_path):
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, tmp_path)
    path = tmp_path / "sync2.sv"
    path.write_text(path.read_text().replace("    logic meta;", "    logic meta;\n    logic spare;"))
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "gopril_logic",
                           *map(str, sorted(tmp_path.glob("*.sv")))], capture_output=True, text=True)
    assert done.returncode != 0 and "UNUSED" in done.stderr


def reset_test(folder, sources):
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(ROOT / "tb" / "reset_tb.sv"),
                    *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.search(r"^reset_unknowns = (\d+)$", done.stdout, re.MULTILINE)
    assert found, done.stdout
    return int(found.group(1)), done.returncode


def test_reset_leaves_no_unknown(tmp_path):
    assert reset_test(tmp_path, sorted((ROOT / "rtl").glob("*.sv"))) == (0, 0)


def test_reset_test_counts_a_register_without_reset(tmp_path):
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, tmp_path)
    path = tmp_path / "band_search.sv"
    text = path.read_text()
    assert "code       <= '0;" in text
    path.write_text(text.replace("code       <= '0;", ""))
    unknowns, code = reset_test(tmp_path, sorted(tmp_path.glob("*.sv")))
    assert unknowns == 4 and code != 0
