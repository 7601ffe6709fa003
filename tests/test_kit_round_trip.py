import gzip

import pytest

from ucal.checks.library import round_trip_file
from ucal.kit import expand
from ucal.liberty import LibertySyntaxError, parse, write

KIT_FILES = ("asap7sc7p5t_INVBUF_RVT_TT_*.lib.gz", "asap7sc7p5t_SEQ_RVT_TT_*.lib")


def kit_file(pattern):
    found = sorted(expand("$FLOW_HOME/platforms/asap7/lib/NLDM").glob(pattern))
    assert len(found) == 1, f"{pattern}: {len(found)} files in the kit"
    return found[0]


def text_of(path):
    return gzip.open(path, "rt").read() if path.name.endswith(".gz") else path.read_text()


@pytest.mark.parametrize("pattern", KIT_FILES)
def test_kit_library_round_trips(pattern):
    path = kit_file(pattern)
    library, misses = round_trip_file(path)
    assert misses == []
    assert len(library.groups("cell")) > 30

    # Table rows come back with the text they had in the file
    text = text_of(path)
    table = next(group for cell in library.groups("cell") for pin in cell.groups("pin")
                 for timing in pin.groups("timing") for group in timing.groups())
    rows = [value.text for value in table.attribute("values").values]
    assert all(f'"{row}"' in text for row in rows)
    assert write(library).count("\n") > 1000


SNIPPETS = {
    "semicolons left off": 'library (x) {\n  a : b\n  c (d, "e")\n  f : "g" }\n',
    "group name on the next line": "library (x) {\n  cell\n  (A) {\n    area : 1\n  }\n}\n",
    "list split by continuations": 'library (x) {\n  v ( \\\n    "1, 2", \\\n    "3, 4" \\\n  );\n}\n',
    "comments inside": "library (x) { /* one */ a /* two\n */ : b /* three */ ; c ( /* four */ d ) ; }",
    "empty lists": "library () {\n  timing () {\n  }\n  define ();\n}\n",
    "value on the next line": "library (x) {\n  a :\n    b;\n}\n",
    "windows line ends": 'library (x) {\r\n  a : b\r\n  v ( \\\r\n    "1", \\\r\n    "2" );\r\n}\r\n',
    "bracketed name": "library (x) {\n  bus (D[3:0]) {\n    pin (D[0]) { a : b; }\n  }\n}\n",
}
REFUSED = {
    "two top groups": "library (x) {\n}\nlibrary (y) {\n}\n",
    "attribute at top": "a : b;\nlibrary (x) {\n}\n",
    "missing colon": "library (x) {\n  a b;\n}\n",
    "two semicolons": "library (x) {\n  a : b;;\n}\n",
    "stray comma": "library (x) {\n  c (d,);\n}\n",
    "value then group": "library (x) {\n  a : b cell (c) {\n  }\n}\n",
    "unclosed": "library (x) {\n  a : b;\n",
    "top group not a library": "cell (x) {\n}\n",
    "control character": "library (x) {\n  a : \x01;\n}\n",
}


@pytest.mark.parametrize("case", SNIPPETS)
def test_odd_but_legal_text_reads_back(case):
    library = parse(SNIPPETS[case])
    assert parse(write(library)) == library


@pytest.mark.parametrize("case", REFUSED)
def test_illegal_text_fails(case):
    with pytest.raises(LibertySyntaxError):
        parse(REFUSED[case])
