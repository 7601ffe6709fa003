import codecs

import pytest

from ucal import pending
from ucal.cli import main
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
    with pytest.raises(UcalError, match="UCAL:MISS:a stands twice"):
        pending.read(listed(tmp_path, "ucal:miss:a one two three\nUCAL:MISS:a one two three\n"))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(UcalError, match="No such file"):
        pending.read(tmp_path / "absent")


@pytest.mark.parametrize("key", ["FRESH:ARCS:X/tt/delay/A-Y/rise", "fresh:Reference", "aged:REFERENCE:tt/plain", "UCAL:GATE:unseen-points", "ucal:Gate:unseen-points"])
def test_a_gate_in_other_letter_case_is_that_gate(tmp_path, key):
    rows = pending.read(listed(tmp_path, f"{key} missed by a little\n"))
    assert [row.accuracy for row in rows] == [True]
    with pytest.raises(UcalError, match="accuracy gates stand on the list"):
        pending.check(listed(tmp_path, f"ucal:unbuilt:aged-view the aged view is not built\n{key} missed by a little\n"))


@pytest.mark.parametrize("key", ["fresh:arcs2:X/tt", "fresh:arc:X/tt", "fresh:referenced", "ucal:gates:unseen-points", "ucal:gateway:unseen-points"])
def test_a_key_just_outside_a_gate_is_no_gate(tmp_path, key):
    (row,) = pending.check(listed(tmp_path, f"{key} missed by a little\n"))
    assert not row.accuracy


def test_a_tool_row_in_capitals_still_needs_its_tool_reason(tmp_path):
    with pytest.raises(UcalError, match="starts with 'tool:'"):
        pending.read(listed(tmp_path, "UCAL:TOOL:arcs signoff cannot judge this\n"))
    assert pending.read(listed(tmp_path, "UCAL:TOOL:arcs tool: signoff cannot judge this\n"))[0].key == "UCAL:TOOL:arcs"


TEXT = "# open items\nucal:unbuilt:aged-view the aged view is not built, café\n"


@pytest.mark.parametrize("text, encoding, line, found", [
    (TEXT, "latin-1", 2, "byte 0xe9"),
    (TEXT, "utf-16", 1, "byte 0xff"),
    (TEXT, "utf-16-le", 2, "byte 0xe9"),
    # without a byte order mark, ASCII characters in UTF-16 are valid UTF-8 each followed by a NUL
    (TEXT.replace("é", "e"), "utf-16-le", 1, "a NUL byte"),
])
def test_a_list_in_another_encoding_fails_in_one_line(tmp_path, capsys, text, encoding, line, found):
    path = tmp_path / "pending"
    path.write_bytes(text.encode(encoding))
    with pytest.raises(UcalError) as caught:
        pending.read(path)
    assert str(caught.value) == f"{path}:{line}: not UTF-8 text ({found})"

    assert main(["pending", str(path)]) == 1
    assert capsys.readouterr().err == f"ucal: {path}:{line}: not UTF-8 text ({found})\n"


def test_a_list_in_utf8_with_or_without_a_byte_order_mark_is_read(tmp_path):
    path = tmp_path / "pending"
    for data in (TEXT.encode(), codecs.BOM_UTF8 + TEXT.encode()):
        path.write_bytes(data)
        (row,) = pending.read(path)
        assert (row.line, row.key, row.reason) == (2, "ucal:unbuilt:aged-view", "the aged view is not built, café")
