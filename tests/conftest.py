import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from plaid import assemble, template  # noqa: E402
from plaid.__main__ import library_cells, write  # noqa: E402


@pytest.fixture(scope="session")
def tech():
    return template.load()


@pytest.fixture(scope="session")
def built(tmp_path_factory, tech):
    # built once for the whole session, because the router takes half a minute on C3
    out = tmp_path_factory.mktemp("build")
    cells = {name: assemble.build(name, tech) for name in library_cells()}
    write(list(cells.values()), tech, out)
    return out, cells
