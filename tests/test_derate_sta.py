import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_derate import CELL, FRESH, SDC, build, run

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "INVx1_ASAP7_75t_R"
SAMPLE = ROOT / "reports" / "samples" / f"{INVERTER}.tt.lib"
ARRIVAL = re.compile(r"^y \(output\)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def sta(folder, script):
    """Run OpenSTA on a Tcl script in folder; a missing sta fails the test."""
    tool = shutil.which("sta")
    assert tool, "OpenSTA (sta) is not on PATH"
    (folder / "run.tcl").write_text(script)
    done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"\b(Warning|Error)\b", output), output
    return output


def design(folder, library, cell, pins):
    """Tcl that reads one instance of cell between ports, with a slew, a load and a max delay to report against."""
    inputs = [pin.lower() for pin in pins]
    ports = ", ".join(f".{pin}({port})" for pin, port in zip(pins, inputs))
    (folder / "top.v").write_text(f"module top ({', '.join(inputs)}, y);\n  input {', '.join(inputs)};\n  output y;\n"
                                  f"  {cell} u1 ({ports}, .Y(y));\nendmodule\n")
    return (f"read_liberty {library}\nread_verilog top.v\nlink_design top\n"
            f"set_input_transition 20 [all_inputs]\nset_load 2.88 [get_ports y]\n"
            f"set_max_delay 1000 -from [all_inputs] -to [get_ports y]\n")


def delays(output, names):
    """The arrival at y of each report, in the order the script printed them."""
    found = [float(match[2]) for match in ARRIVAL.finditer(output)]
    assert len(found) == len(names), output
    return dict(zip(names, found))


def reports(port, tag):
    return "".join(f'puts "{tag} {edge}"\nreport_checks -{edge}_from [get_ports {port}] -format end -digits 4\n'
                   for edge in ("rise", "fall"))


def test_a_rise_derate_moves_the_rising_input_arc_alone(tmp_path):
    shutil.copy(SAMPLE, tmp_path)
    script = design(tmp_path, SAMPLE.name, INVERTER, ["A"]) + reports("a", "before")
    script += f"set_timing_derate -cell_delay -late -rise 2.0 [get_lib_cells */{INVERTER}]\n" + reports("a", "after")
    found = delays(sta(tmp_path, script), ["rise", "fall", "rise derated", "fall derated"])

    assert found["rise"] > 2 and found["fall"] > 2
    assert found["rise derated"] / found["rise"] == pytest.approx(2.0, rel=0.01)
    assert found["fall derated"] / found["fall"] == pytest.approx(1.0, rel=0.001)


def test_sta_reads_the_written_sdc_without_a_warning(tmp_path):
    folder = build(tmp_path)
    assert run(tmp_path, folder) == 0
    library = folder / FRESH
    script = design(tmp_path, library, CELL, ["A", "B"]) + reports("a", "before")
    script += f"read_sdc {folder / SDC}\n" + reports("a", "after")
    found = delays(sta(tmp_path, script), ["rise", "fall", "rise derated", "fall derated"])

    # the late factors of the case: 1.35 on rising inputs and 1.30 on falling ones
    assert found["rise derated"] / found["rise"] == pytest.approx(1.35, rel=1e-3)
    assert found["fall derated"] / found["fall"] == pytest.approx(1.30, rel=1e-3)
