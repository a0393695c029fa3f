# ============================================================================
# conftest.py    shared fixtures of the test suite
# ============================================================================

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ibslicegen import __main__ as cli  # noqa: E402
from ibslicegen import flow, rules, template  # noqa: E402


@pytest.fixture(scope="session")
def rule_table():
    return rules.load()


@pytest.fixture(scope="session")
def row(rule_table):
    return template.build(rule_table)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every library cell built once from its template."""
    build = tmp_path_factory.mktemp("build")
    for name in cli.library_cells():
        flow.build_cell(name, build)
    return build


# ----------------------------------------------------------------------------
# Kit copies
# ----------------------------------------------------------------------------

def kit_copy(tmp_path):
    """A new PDK root whose kit holds links to the layout files and the ngspice folders."""
    kit = rules.KITS[rules.DEFAULT_KIT]
    source = rules.kit_root()
    names = [kit[key] for key in rules.SOURCES]
    for folder in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"):
        names += [path.relative_to(source).as_posix()
                  for path in sorted((source / folder).iterdir()) if path.is_file()]
    pdk = tmp_path / "pdk"
    for name in names:
        target = pdk / rules.DEFAULT_KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        os.symlink(source / name, target)
    return pdk


def change_one_byte(path):
    """Put a real copy in place of the link, with one byte in its middle changed."""
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.unlink()
    path.write_bytes(bytes(data))
