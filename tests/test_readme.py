import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def pending_keys(text):
    keys = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def release_table(text, release=1):
    """Rows of the README's table of one release: item key to (state, pending keys)."""
    parts = re.split(rf"^## Release {release}\n", text, maxsplit=1, flags=re.M)
    if len(parts) != 2:
        raise TableError(f"README.md has no Release {release} section")
    section = parts[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        if not line.startswith(f"| release{release}:"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3:
            raise TableError(f"cannot read the row: {line}")
        item, state, listed = cells
        rows[item] = (state, set() if listed == "none" else {key.strip() for key in listed.split(",")})
    if not rows:
        raise TableError(f"the Release {release} section has no table rows")
    return rows


def owned(item, keys):
    """The pending rows that keep a release item open: its own row, and the plaid rows named after a cell."""
    kind, name = item.split(":")[1:3]
    found = {key for key in keys if key == item}
    if kind == "cell":
        found |= {key for key in keys if re.fullmatch(rf"plaid:[a-z]+:{name.lower()}_\S+", key)}
    return found


def mismatches(readme, pending, release=1):
    rows = release_table(readme, release)
    keys = pending_keys(pending)
    wrong = []
    for item, (state, listed) in rows.items():
        if listed != owned(item, keys):
            wrong.append(f"{item} lists {sorted(listed)}, signoff/pending has {sorted(owned(item, keys))}")
        if bool(listed) == state.startswith("done"):
            wrong.append(f"{item} is '{state}' with {len(listed)} pending rows")
    for key in keys:
        if key.startswith(f"release{release}:") and key not in rows:
            wrong.append(f"{key} is on signoff/pending but not in the README's table")
    return wrong


@pytest.mark.parametrize("release", [1, 2])
def test_readme_release_table_follows_pending(release):
    readme = (ROOT / "README.md").read_text()
    pending = (ROOT / "signoff" / "pending").read_text()
    assert mismatches(readme, pending, release) == []


README = """## Release 1

| item | state | rows on signoff/pending |
|---|---|---|
| release1:cell:C2R | built; open | plaid:goals:c2r_area_ratio |
| release1:view:lef | done | none |

## Sign-off
"""


def test_pending_row_not_in_the_table_is_named():
    pending = "release1:view:datasheet  no datasheet\nplaid:goals:c2r_area_ratio  3.22\n"
    assert mismatches(README, pending) == ["release1:view:datasheet is on signoff/pending but not in the README's table"]


def test_done_item_with_a_pending_row_is_named():
    pending = "release1:view:lef  no LEF\nplaid:goals:c2r_area_ratio  3.22\n"
    assert mismatches(README, pending) == ["release1:view:lef lists [], signoff/pending has ['release1:view:lef']"]


def test_open_item_whose_rows_went_is_named():
    assert mismatches(README, "") == ["release1:cell:C2R lists ['plaid:goals:c2r_area_ratio'], signoff/pending has []"]


def test_state_against_its_rows_is_named():
    readme = README.replace("| built; open |", "| done |")
    assert mismatches(readme, "plaid:goals:c2r_area_ratio  3.22\n") == ["release1:cell:C2R is 'done' with 1 pending rows"]


def test_garbled_or_missing_table_fails():
    with pytest.raises(TableError, match="no Release 1"):
        release_table("# PLAID\n")
    with pytest.raises(TableError, match="cannot read"):
        release_table("## Release 1\n\n| release1:cell:C2R | open |\n")


def test_release_two_table_is_read_on_its_own():
    readme = README + "\n## Release 2\n\n| item | state | rows on signoff/pending |\n|---|---|---|\n" \
                      "| release2:cell:C3 | done | none |\n"
    assert set(release_table(readme, 2)) == {"release2:cell:C3"}
    assert mismatches(readme, "release2:cell:C3  not built\n", 2) == [
        "release2:cell:C3 lists [], signoff/pending has ['release2:cell:C3']"]
    with pytest.raises(TableError, match="no Release 2"):
        release_table(README, 2)
