import json
import os
from pathlib import Path

import pytest

from fcoc import design, sizing, spec
from fcoc.devices import sweep

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "fcoc3.toml"


@pytest.fixture(scope="session")
def swept_tables(tmp_path_factory):
    """Every table the sizing reads: swept here, or FCOC_TABLES when make has just built them."""
    given = os.environ.get("FCOC_TABLES")
    if given:
        return Path(given)
    folder = tmp_path_factory.mktemp("tables")
    sweep.build(folder)
    return folder


def spec_path():
    # the record names its specification as given, so give it as make does
    try:
        return SPEC.relative_to(Path.cwd())
    except ValueError:
        return SPEC


@pytest.fixture(scope="session")
def sized(swept_tables, tmp_path_factory):
    """The product sized from its specification into this session's own folder."""
    out = tmp_path_factory.mktemp("fcoc3") / "design.json"
    sizing.run(spec.load(spec_path()), swept_tables, out)
    return out


@pytest.fixture(scope="session")
def record_data(sized):
    return json.loads(sized.read_text())


@pytest.fixture(scope="session")
def report(sized):
    return json.loads(sizing.report_path(sized).read_text())


@pytest.fixture(scope="session")
def record(sized):
    return design.load(sized)
