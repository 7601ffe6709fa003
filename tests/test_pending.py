import codecs
import json
import shutil
from pathlib import Path

import pytest

from ucal.checks import pending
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


def test_a_key_may_name_a_bus_bit_of_a_netlist(tmp_path):
    key = "ucal:miss:downstream/tt_eol/adder8/sum[3]/late-rise"
    assert pending.read(listed(tmp_path, f"{key} the bound breaks here\n"))[0].key == key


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


# renewing the rows that the build decides

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "renew"
INVERTER, NAND = "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"


@pytest.fixture
def case(tmp_path):
    """A copy of the renew case's build and list."""
    shutil.copytree(CASE / "build", tmp_path / "build")
    shutil.copy(CASE / "pending", tmp_path / "pending")
    return tmp_path


def renew(folder, *options):
    return main(["pending", "--renew", "--stress", str(CASE / "eol.toml"), "--release", str(CASE / "release.toml"),
                 "--build", str(folder / "build"), *options, str(folder / "pending")])


def lines(folder):
    return (folder / "pending").read_text().splitlines()


def test_a_renew_of_the_list_that_the_build_decides_changes_nothing(case, capsys):
    assert renew(case) == 0
    assert capsys.readouterr().out == f"{case / 'pending'} holds the 36 rows that the build decides; nothing added, removed or renewed\n"
    assert (case / "pending").read_bytes() == (CASE / "pending").read_bytes()


def test_a_missing_row_is_put_back_where_it_stood(case, capsys):
    before = lines(case)
    row = next(line for line in before if line.startswith(f"ucal:miss:ageing/tt_state_eol/{NAND}/"))
    (case / "pending").write_text("".join(f"{line}\n" for line in before if line != row))
    assert renew(case) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"added: {row}"
    assert out[1] == f"renewed {case / 'pending'}: 1 rows added, 0 removed and 0 renewed in place; the build decides 36 rows"
    assert lines(case) == before


def test_a_row_the_build_no_longer_shows_is_removed_and_rows_of_other_corners_stay(case, capsys):
    stale = f"ucal:miss:ageing/tt_aged_eol/{INVERTER}/B_to_Y/any/cell_rise cell_rise of B to Y: 1 of 56 entries below fresh"
    other = f"ucal:miss:ageing/tt_aged_bol/{INVERTER}/B_to_Y/any/cell_rise cell_rise of B to Y: 1 of 56 entries below fresh"
    (case / "pending").write_text((CASE / "pending").read_text() + f"{stale}\n{other}\n")
    assert renew(case) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"removed: {stale}"
    assert lines(case) == (CASE / "pending").read_text().splitlines() + [other]


def test_a_row_whose_reason_changed_is_renewed_in_place(case, capsys):
    before = lines(case)
    at = next(number for number, line in enumerate(before) if line.startswith(f"ucal:miss:ageing/tt_scaled_eol/{NAND}/"))
    key, _, reason = before[at].partition(" ")
    (case / "pending").write_text("".join(f"{line}\n" for line in before[:at] + [f"{key.upper()} an older reason"] + before[at + 1:]))
    assert renew(case) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"renewed: {key} {reason} (was: {key.upper()} an older reason)"
    assert lines(case) == before


def left_out(folder, view, cell, reason):
    """Leave the cell out of a characterised view: its run record and misses file say so."""
    record = folder / "build" / "lib" / view / "run.tt_eol.json"
    data = json.loads(record.read_text())
    record.write_text(json.dumps(data | {"left_out": [cell]}))
    (record.parent / "misses.tt_eol.txt").write_text(f"{cell}: {reason}\n")


def test_a_cell_left_out_gets_its_configuration_s_row_and_loses_its_ageing_rows(case, capsys):
    left_out(case, "aged", NAND, "truth table: ngspice stopped")
    (case / "build" / "ratios" / "misses.tt_eol.txt").write_text(f"{INVERTER}: leakage: ngspice stopped\n{INVERTER}: a second miss\n")
    rows = [f"aged:liberty:{NAND}/tt_aged_eol/present left out of the aged view: truth table: ngspice stopped",
            f"aged:liberty:{INVERTER}/tt_scaled_eol/present left out of the scaled view because its fit did not run: leakage: ngspice stopped"]
    gone = [line for line in lines(case) if line.startswith((f"ucal:miss:ageing/tt_aged_eol/{NAND}/", f"ucal:miss:ageing/tt_scaled_eol/{INVERTER}/"))]
    kept = [line for line in lines(case) if line not in gone]

    assert renew(case) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"removed: {line}" for line in gone] + [f"added: {row}" for row in rows] + [
        f"renewed {case / 'pending'}: 2 rows added, {len(gone)} removed and 0 renewed in place; the build decides {36 - len(gone) + 2} rows"]
    assert lines(case) == kept + rows

    # the list now passes the scaled view's own check, and a second renew changes nothing
    assert main(["scaled", "--stress", str(CASE / "eol.toml"), "--release", str(CASE / "release.toml"), "--build", str(case / "build"),
                 "--pending", str(case / "pending")]) == 0
    capsys.readouterr()
    assert renew(case) == 0
    assert "nothing added, removed or renewed" in capsys.readouterr().out


def test_the_row_of_a_cell_back_in_its_view_is_removed(case, capsys):
    row = f"fresh:liberty:{NAND}/tt/present left out of the fresh view: truth table: ngspice stopped"
    (case / "pending").write_text((CASE / "pending").read_text() + f"{row}\n")
    assert renew(case) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"removed: {row}"
    assert (case / "pending").read_bytes() == (CASE / "pending").read_bytes()


@pytest.mark.parametrize("path", ["lib/state/run.tt_eol.json", "lib/fresh/misses.tt.txt", f"lib/aged/{INVERTER}.tt_eol.lib",
                                  f"lib/scaled/{NAND}.tt_eol.leakage.json", "ratios/misses.tt_eol.txt", f"ratios/{NAND}.tt_eol.unseen.json",
                                  f"ratios/{INVERTER}.tt_eol.ratio.lib"])
def test_a_missing_input_is_refused_and_the_list_is_kept(case, capsys, path):
    (case / "build" / path).unlink()
    (case / "pending").write_text((CASE / "pending").read_text() + "ucal:miss:ageing/tt_aged_eol/X/a/cell_fall a stale row to remove\n")
    before = (case / "pending").read_bytes()
    assert renew(case) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("ucal: ") and str(case / "build" / path) in err, err
    assert (case / "pending").read_bytes() == before


def test_a_ratio_file_edited_after_the_fit_is_refused(case, capsys):
    path = case / "build" / "ratios" / f"{NAND}.tt_eol.ratio.lib"
    text = path.read_text()
    assert text.count('"1.166964, ') == 1
    path.write_text(text.replace('"1.166964, ', '"2.5, '))  # the ratio at the first slew and load, a training point
    assert renew(case) == 1
    assert capsys.readouterr().err.startswith(f"ucal: {path}: not the ratio file that ")


def test_renew_needs_its_stress_file_and_the_stress_file_needs_renew(case, capsys):
    assert main(["pending", "--renew", str(case / "pending")]) == 1
    assert capsys.readouterr().err == "ucal: ucal pending --renew needs the stress file of the build (--stress)\n"
    assert main(["pending", "--stress", str(CASE / "eol.toml"), str(case / "pending")]) == 1
    assert capsys.readouterr().err == "ucal: --stress goes with --renew\n"


def family(owned, *keys):
    return pending.Family(lambda key: key.startswith(owned), [(key, f"the reason of {key}") for key in keys])


def test_new_rows_go_after_the_row_before_them_or_before_the_first_of_their_family(tmp_path):
    path = listed(tmp_path, "# head\nucal:unbuilt:a the reason of a\nucal:miss:b/2 the reason of ucal:miss:b/2\n# tail\n"
                            "ucal:unbuilt:z the reason of z\n")
    found = pending.renew(path, [family("ucal:miss:b/", "ucal:miss:b/1", "ucal:miss:b/2", "ucal:miss:b/3"), family("ucal:miss:c/", "ucal:miss:c/1")])
    assert found.lines == [f"added: ucal:miss:{key} the reason of ucal:miss:{key}" for key in ("b/1", "b/3", "c/1")]
    assert path.read_text() == ("# head\nucal:unbuilt:a the reason of a\nucal:miss:b/1 the reason of ucal:miss:b/1\n"
                                "ucal:miss:b/2 the reason of ucal:miss:b/2\nucal:miss:b/3 the reason of ucal:miss:b/3\n# tail\n"
                                "ucal:unbuilt:z the reason of z\nucal:miss:c/1 the reason of ucal:miss:c/1\n")


def test_a_renew_that_would_write_a_list_that_cannot_be_read_writes_nothing(tmp_path):
    path = listed(tmp_path, "ucal:unbuilt:a the reason of a\n")
    with pytest.raises(UcalError, match="needs its reason"):
        pending.renew(path, [pending.Family(lambda key: key.startswith("ucal:miss:"), [("ucal:miss:b", "short")])])
    assert path.read_text() == "ucal:unbuilt:a the reason of a\n"
