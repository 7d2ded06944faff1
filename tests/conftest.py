import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from plaid import assemble, template  # noqa: E402
from plaid.__main__ import library_cells, main  # noqa: E402


@pytest.fixture(scope="session")
def tech():
    return template.load()


@pytest.fixture(scope="session")
def built(tmp_path_factory, tech):
    out = tmp_path_factory.mktemp("build")
    assert main(["--out", str(out)]) == 0
    cells = {name: assemble.build(name, tech) for name in library_cells()}
    return out, cells
