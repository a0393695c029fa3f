# ============================================================================
# conftest.py    shared fixtures of the test suite
# ============================================================================

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT))

from ibslicegen import __main__ as cli  # noqa: E402
from ibslicegen import flow, rules, template  # noqa: E402


@pytest.fixture(scope="session")
def rule_table():
    return rules.load()


@pytest.fixture(scope="session")
def row(rule_table):
    return template.build(rule_table)


# modules that the build steps run, and whose change can move a built file
BUILD_CODE = ("flow", "draw", "frame", "geomcheck", "interrupt", "lef", "netlist", "placement",
              "rules", "template", "tracks")


def newest_source():
    """The latest change to the build's code, templates, sizes and rule table."""
    paths = [*(ROOT / "ibslicegen" / f"{name}.py" for name in BUILD_CODE),
             *(ROOT / "ibslicegen" / "data").iterdir(),
             *(ROOT / "cells").glob("*.tmpl"), ROOT / "cells" / "sizes.toml"]
    return max(paths, key=lambda path: path.stat().st_mtime)


def stale_cells(build, newest=None):
    """Library cells of a build folder that are missing or older than their sources.

    The step records tie each output to the template, sizes and rule table, but not to the
    generator's code, so an output older than the newest source file is stale too.
    """
    newest = newest or newest_source()
    problems = []
    for name in cli.library_cells():
        try:
            flow.CellBuild(name, build).verify("lef")
        except flow.FlowError as error:
            problems.append(f"{name}: {error}")
            continue
        older = [path for path in flow.paths(build, name).values()
                 if path.stat().st_mtime < newest.stat().st_mtime]
        if older:
            problems.append(f"{name}: {older[0]} is older than {newest}")
    return problems


@pytest.fixture(scope="session")
def built():
    """The build stage's folder, with every library cell checked back to its sources.

    Tests read it and never write into it. A cell that is missing, or whose template, sizes or
    rule table changed since it was built, fails every test that asks for it.
    """
    problems = stale_cells(BUILD)
    if problems:
        pytest.fail(f"{BUILD} is not the build of these sources ({'; '.join(problems)}); "
                    f"build it with make cells", pytrace=False)
    return BUILD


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
