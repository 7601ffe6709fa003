"""Yosys and OpenSTA runs from the templates in flow/, one run folder each."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..errors import UcalError
from ..files import make_folder, write_text

FLOW = Path(__file__).resolve().parents[2] / "flow"
MAP_TEMPLATE = FLOW / "map.tcl"
TIME_TEMPLATE = FLOW / "time.tcl"

# tools by name, with the arguments before the script
COMMANDS = {"yosys": ["-q", "-c"], "sta": ["-no_init", "-no_splash", "-exit"]}
# With TERM unset, as in CI, Yosys and its ABC both wait on their pipe for good, while with xterm the map ends, so
# Yosys is always started with that terminal type.
TERMINAL = {"yosys": {"TERM": "xterm"}, "sta": {}}
SCRIPT = "run.tcl"
LOG = "run.log"


def tool(name) -> str:
    found = shutil.which(name)
    if not found:
        raise UcalError(f"{name} is not on PATH; the downstream check needs Yosys (yosys) and OpenSTA (sta)")
    return found


def version(name) -> str:
    """The tool's version line, for the record."""
    flag = "-V" if name == "yosys" else "-version"
    done = subprocess.run([tool(name), flag], capture_output=True, text=True)
    line = (done.stdout or done.stderr).strip().splitlines()
    if done.returncode != 0 or not line:
        raise UcalError(f"{name} {flag} ended with status {done.returncode} and printed no version")
    return line[0]


def tcl_word(value) -> str:
    """A value as one braced Tcl word. A value that braces cannot hold whole is refused by name."""
    text = str(value)
    if re.search(r"[{}\\\s]", text) or not text:
        raise UcalError(f"{text!r}: a path or name given to Yosys or OpenSTA must be one word without braces or backslashes")
    return "{" + text + "}"


def script(template: Path, values: dict) -> str:
    """The template with a set line for each value above it; a list becomes a Tcl list."""
    try:
        body = template.read_text()
    except OSError as error:
        raise UcalError(f"{template}: {error.strerror}") from None
    lines = [f"# written by ucal downstream from {template.parent.name}/{template.name}"]
    for name, value in values.items():
        if isinstance(value, (list, tuple)):
            lines.append(f"set {name} [list {' '.join(tcl_word(each) for each in value)}]")
        else:
            lines.append(f"set {name} {{}}" if value == "" else f"set {name} {tcl_word(value)}")
    return "\n".join(lines) + "\n\n" + body


def run(name, template, values, folder) -> str:
    """Run a tool on its filled template in a fresh run folder; its whole output, or an error naming the log."""
    folder = Path(folder)
    clear(folder)
    write_text(folder / SCRIPT, script(template, values))

    # Yosys keeps a cache of converted libraries under the temporary folder, so each run gets its own.
    temporary = make_folder(folder / "tmp")
    done = subprocess.run([tool(name), *COMMANDS[name], SCRIPT], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": str(temporary.resolve()), **TERMINAL[name]})
    output = done.stdout + done.stderr
    write_text(folder / LOG, output)
    shutil.rmtree(temporary, ignore_errors=True)
    if done.returncode != 0:
        last = next((line for line in reversed(output.splitlines()) if line.strip()), "no output")
        raise UcalError(f"{folder / LOG}: {name} ended with status {done.returncode}: {last.strip()}")
    return output


def clear(folder):
    """An empty folder; what an earlier run left there goes first."""
    try:
        shutil.rmtree(folder)
    except FileNotFoundError:
        pass
    except OSError as error:
        raise UcalError(f"{folder}: cannot clear the folder of an earlier run ({error.strerror or error})") from None
    make_folder(folder)
