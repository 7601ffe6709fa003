"""OpenSTA's report_checks output of flow/time.tcl, read into paths and arrivals."""

import dataclasses
import re

from ..errors import UcalError

DELAYS = ("max", "min")
EDGE_MARKS = {"^": "rise", "v": "fall"}

# lines of one run
MARKER = re.compile(r"ucal path (\S+) (max|min) (rise|fall)")
COUNT = re.compile(r"ucal paths (\d+)")
FIRST_LINES = (re.compile(r"Startpoint: (\S+) \(input port clocked by vclk\)"), re.compile(r"Endpoint: (\S+) \(output port clocked by vclk\)"),
               re.compile(r"Path Group: vclk"), re.compile(r"Path Type: (max|min)"))
HEADING = re.compile(r"Delay\s+Time\s+Description")
RULE = re.compile(r"-{20,}")
ROW = re.compile(r"(?:(-?\d+\.\d{4})\s+)?(-?\d+\.\d{4}) ([ ^v]) (\S.*)")
PIN_ROW = re.compile(r"(\S+)/(\S+) \((\S+)\)")
PORT_ROW = re.compile(r"(\S+) \((in|out)\)")

# rows of a path without a pin, by the side of the report they stand on
CLOCK_ROWS = ("clock vclk (rise edge)", "clock network delay (ideal)")
ARRIVAL_ROWS = ("input external delay",)
REQUIRED_ROWS = ("clock reconvergence pessimism", "output external delay", "data required time")
SLACK = re.compile(r"slack \((MET|VIOLATED)\)")


@dataclasses.dataclass(frozen=True)
class Stage:
    """One cell arc on a path: its input pin and edge, its output pin and edge, and its delay in ps."""

    instance: str
    cell: str
    pin: str
    edge: str
    output: str
    output_edge: str
    delay_ps: float

    def text(self):
        return f"{self.cell} {self.pin} {self.edge} to {self.output} {self.output_edge}"


@dataclasses.dataclass(frozen=True)
class Path:
    endpoint: str
    delay: str  # max or min
    edge: str  # at the endpoint
    startpoint: str
    arrival_ps: float
    stages: tuple


def read(output: str, where: str) -> dict:
    """{(endpoint, delay, edge): Path} of one run's output. A warning, an error, a line of no known shape, a marker
    without its report or a count that differs fails with the line's number."""
    lines = output.splitlines()
    paths, at = {}, 0

    while at < len(lines):
        text = lines[at].strip()
        place = f"{where} line {at + 1}"
        if not text:
            at += 1
            continue
        if found := COUNT.fullmatch(text):
            if int(found[1]) != len(paths) or any(line.strip() for line in lines[at + 1:]):
                raise UcalError(f"{place}: OpenSTA counted {found[1]} paths and {len(paths)} were read, or text follows the count")
            return paths
        found = MARKER.fullmatch(text)
        if not found:
            raise UcalError(f"{place}: not a line of a timing report: {text!r}")
        key = (found[1], found[2], found[3])
        if key in paths:
            raise UcalError(f"{place}: the {found[2]} {found[3]} path to {found[1]} is reported twice")
        paths[key], at = _path(lines, at + 1, key, where)

    raise UcalError(f"{where}: the output ends before OpenSTA's count of paths, so the run was cut off")


def _path(lines, at, key, where):
    """The report after a marker, and the index of the line after it."""
    endpoint, delay, edge = key

    # heading lines
    found = []
    for pattern in FIRST_LINES:
        match = pattern.fullmatch(_line(lines, at, where))
        if not match:
            raise UcalError(f"{where} line {at + 1}: expected {pattern.pattern!r} of the {delay} {edge} path to {endpoint}, "
                            f"found {_line(lines, at, where)!r}")
        found.append(match)
        at += 1
    startpoint = found[0][1]
    if found[1][1] != endpoint or found[3][1] != delay:
        raise UcalError(f"{where} line {at}: the report is of the {found[3][1]} path to {found[1][1]}, not the {delay} path to {endpoint}")
    at = _skip_blank(lines, at, where)
    for pattern in (HEADING, RULE):
        if not pattern.fullmatch(_line(lines, at, where)):
            raise UcalError(f"{where} line {at + 1}: expected the table heading, found {_line(lines, at, where)!r}")
        at += 1

    # arrival side
    rows, arrival = [], None
    while arrival is None:
        row = _row(lines, at, where)
        at += 1
        if row[3] == "data arrival time" and row[0] is None:
            arrival = row[1]
        elif row[3] in CLOCK_ROWS + ARRIVAL_ROWS:
            continue
        else:
            rows.append((at, row))
    stages = _stages(rows, where)
    last = rows[-1][1] if rows else None
    if last is None or PORT_ROW.fullmatch(last[3]) is None or PORT_ROW.fullmatch(last[3])[1] != endpoint:
        raise UcalError(f"{where} line {at}: the path to {endpoint} does not end at its port")
    if EDGE_MARKS.get(last[2]) != edge or abs(last[1] - arrival) > 1e-9:
        raise UcalError(f"{where} line {at}: the path to {endpoint} ends {EDGE_MARKS.get(last[2], 'without an edge')} at "
                        f"{last[1]}, not {edge} at its arrival {arrival}")

    # required side, checked line by line and not kept
    at = _skip_blank(lines, at, where)
    while True:
        text = _line(lines, at, where)
        at += 1
        if RULE.fullmatch(text):
            continue
        row = ROW.fullmatch(text)
        if row is None:
            raise UcalError(f"{where} line {at}: not a line of the required side: {text!r}")
        if SLACK.fullmatch(row[4]):
            return Path(endpoint, delay, edge, startpoint, arrival, stages), at
        if row[4] not in CLOCK_ROWS + REQUIRED_ROWS + ("data arrival time",):
            raise UcalError(f"{where} line {at}: not a line of the required side: {text!r}")


def _stages(rows, where) -> tuple:
    """Cell arcs from the pin rows, which come in pairs: an input pin, then the output of the same instance."""
    pins = [(at, row, PIN_ROW.fullmatch(row[3])) for at, row in rows]
    for at, row, pin in pins:
        if pin is None and PORT_ROW.fullmatch(row[3]) is None:
            raise UcalError(f"{where} line {at}: not a pin or port of the path: {row[3]!r}")
    cells = [(at, row, pin) for at, row, pin in pins if pin]
    if len(cells) % 2:
        raise UcalError(f"{where} line {cells[-1][0] if cells else 0}: a cell's input pin without its output, or the reverse")
    stages = []
    for (at, row, pin), (_, out_row, out) in zip(cells[::2], cells[1::2]):
        if pin[1] != out[1] or pin[3] != out[3] or row[2] not in EDGE_MARKS or out_row[2] not in EDGE_MARKS:
            raise UcalError(f"{where} line {at}: {row[3]} and {out_row[3]} are not the input and output of one stage")
        stages.append(Stage(pin[1], pin[3], pin[2], EDGE_MARKS[row[2]], out[2], EDGE_MARKS[out_row[2]], out_row[0]))
    return tuple(stages)


def _row(lines, at, where):
    """(delay or None, time, edge mark, description) of a table line."""
    text = _line(lines, at, where)
    found = ROW.fullmatch(text)
    if not found:
        raise UcalError(f"{where} line {at + 1}: not a line of the path table: {text!r}")
    return (float(found[1]) if found[1] is not None else None, float(found[2]), found[3], found[4].strip())


def _line(lines, at, where) -> str:
    if at >= len(lines):
        raise UcalError(f"{where}: the output ends inside a path report, so the run was cut off")
    return lines[at].strip()


def _skip_blank(lines, at, where):
    while not _line(lines, at, where):
        at += 1
    return at


# arrivals

def worst(paths: dict, endpoint: str, delay: str) -> Path:
    """The latest max path or the earliest min path to an endpoint over both edges; on a tie the rising one."""
    rise, fall = paths[(endpoint, delay, "rise")], paths[(endpoint, delay, "fall")]
    if delay == "max":
        return fall if fall.arrival_ps > rise.arrival_ps else rise
    return fall if fall.arrival_ps < rise.arrival_ps else rise


def endpoints(paths: dict) -> list[str]:
    """Endpoints in the order of the report, each once; one without all four paths fails."""
    names = list(dict.fromkeys(key[0] for key in paths))
    for name in names:
        missing = [f"{delay} {edge}" for delay in DELAYS for edge in EDGE_MARKS.values() if (name, delay, edge) not in paths]
        if missing:
            raise UcalError(f"the report has no {', '.join(missing)} path to {name}")
    return names
