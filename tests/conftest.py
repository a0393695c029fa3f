# ============================================================================
# conftest.py    shared fixtures of the test suite
# ============================================================================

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
