# ============================================================================
# test_kit_name.py    no project file reads the PDK variable
# ============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SCANNED = ("ibslicegen", "tools", "benches", "block", "Makefile", ".ci")

# PDK_ROOT is fine, and so is unsetting PDK with env -u
READS_PDK = re.compile(
    r"\$PDK(?![A-Za-z0-9_])"
    r"|\$\(PDK\)|\$\{PDK[}:]"
    r"|environ\s*\[\s*[\"']PDK[\"']\s*\]"
    r"|environ\.get\(\s*[\"']PDK[\"']"
    r"|getenv\(\s*[\"']PDK[\"']"
)


def project_files():
    """Tracked files of the scanned folders, with new ones not yet added."""
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH, so the project files cannot be listed")
    result = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard",
                             "--", *SCANNED], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"git ls-files failed: {result.stderr.strip()}")
    paths = [ROOT / line for line in result.stdout.splitlines() if line]
    return [path for path in paths if path.is_file()]


@pytest.mark.parametrize("line", [
    'cd $PDK/libs.tech', "$(PDK)/libs.ref", "${PDK}/libs.tech", "${PDK:-nokit}",
    'os.environ["PDK"]', "os.environ.get('PDK')", 'os.getenv("PDK", "x")',
])
def test_pattern_finds_a_read_of_pdk(line):
    assert READS_PDK.search(line)


@pytest.mark.parametrize("line", [
    "$PDK_ROOT/ihp-sg13g2", "$(PDK_ROOT)/ihp-sg13g2", "${PDK_ROOT}", 'environ.get("PDK_ROOT")',
    "env -u MAKEFLAGS -u PDK TMPDIR=/tmp", 'monkeypatch.setenv("PDK", "nokit")',
])
def test_pattern_passes_pdk_root_and_unsetting_pdk(line):
    assert not READS_PDK.search(line)


def test_no_project_file_reads_pdk():
    files = project_files()
    for folder in ("ibslicegen", "benches", "Makefile"):
        assert any(path.relative_to(ROOT).parts[0] == folder for path in files), \
            f"no file of {folder} was listed"
    found = []
    for path in files:
        text = path.read_bytes().decode("utf-8", errors="replace")
        for number, line in enumerate(text.splitlines(), 1):
            if READS_PDK.search(line):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not found, "\n".join(found)
