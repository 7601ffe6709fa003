import pytest

from ucal import pending
from ucal.errors import UcalError


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_of_unbuilt_parts_pass_and_are_printed(tmp_path, capsys):
    rows = pending.check(listed(tmp_path, "# open items\nucal:unbuilt:aged-view the aged view is not built\n\nfresh:liberty:X/tt/present X missed its delay gate\n"))
    assert [row.key for row in rows] == ["ucal:unbuilt:aged-view", "fresh:liberty:X/tt/present"]
    assert "2 rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["fresh:arcs:X/tt/delay/A-Y/rise", "fresh:reference", "aged:reference:tt/plain", "ucal:gate:unseen-points"])
def test_an_accuracy_gate_on_the_list_fails(tmp_path, key):
    with pytest.raises(UcalError, match="accuracy gates stand on the list"):
        pending.check(listed(tmp_path, f"{key} missed by a little\n"))


def test_rows_need_a_reason_and_a_known_key(tmp_path):
    with pytest.raises(UcalError, match="three words"):
        pending.read(listed(tmp_path, "ucal:unbuilt:x not built\n"))
    with pytest.raises(UcalError, match="not a key"):
        pending.read(listed(tmp_path, "aged view is not built yet\n"))
    with pytest.raises(UcalError, match="starts with 'tool:'"):
        pending.read(listed(tmp_path, "ucal:tool:arcs signoff cannot judge this\n"))
    with pytest.raises(UcalError, match="stands twice"):
        pending.read(listed(tmp_path, "ucal:miss:a one two three\nucal:miss:a one two three\n"))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(UcalError, match="No such file"):
        pending.read(tmp_path / "absent")
