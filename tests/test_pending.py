import pytest

from ixlib import ROOT, pending

PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "ixlib.limits.toml"
STRETCH_LIMITS = """
[[spec]]
name = "small"
figure = "a.b"
max = 1
stretch = true
[[spec]]
name = "binding"
figure = "a.c"
min = 1
"""


def test_project_list_reads():
    assert len(pending.read(PENDING)) > 0


def test_project_list_has_no_stretch_row():
    assert pending.stretch_problems(PENDING, LIMITS) == []


def test_project_limits_have_stretch_rows():
    assert sorted(pending.stretch_rows(LIMITS)) == ["tmrst_area", "tmrst_energy"]


def test_stretch_row_in_list_is_found(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(STRETCH_LIMITS)
    rows = tmp_path / "pending"
    rows.write_text("ixlib:spec:binding   no bench\nixlib:spec:small   not measured\n")
    problems = pending.stretch_problems(rows, limits)
    assert len(problems) == 1 and "small" in problems[0]


def test_binding_row_in_list_is_fine(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(STRETCH_LIMITS)
    rows = tmp_path / "pending"
    rows.write_text("# comment\n\nixlib:spec:binding   no bench\n")
    assert pending.stretch_problems(rows, limits) == []


@pytest.mark.parametrize("text, message", [
    ("plan:cell:ixdff_1\n", "has no reason"),
    ("plan:widget:ixdff_1   not built yet\n", "neither"),
    ("other:cell:x   reason\n", "neither"),
    ("plan:cell:a   one\nplan:cell:a   two\n", "stands twice"),
])
def test_garbled_list(tmp_path, text, message):
    rows = tmp_path / "pending"
    rows.write_text(text)
    with pytest.raises(pending.PendingError, match=message) as error:
        pending.read(rows)
    assert str(rows) in str(error.value)


def test_missing_list(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "pending")


def test_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(pending.PendingError, match=str(limits)):
        pending.stretch_rows(limits)
