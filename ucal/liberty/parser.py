"""Liberty reader on a lark LALR grammar."""

from __future__ import annotations

import functools
import gzip
import re
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.lexer import Lexer
from lark.exceptions import UnexpectedCharacters, UnexpectedInput

from ucal.errors import UcalError
from ucal.liberty.model import Attribute, Group, Value

GRAMMAR = Path(__file__).with_name("liberty.lark")
MULTILINE = ("NEWLINE", "CONTINUATION", "COMMENT", "STRING")

# Groups nested deeper than this are refused as they are read. The kit nests at most 6 (library, cell, bundle,
# pin, timing, rise_constraint), and the writer, the comparisons and the copies recurse once a group, so a file
# far deeper would end in Python's RecursionError instead of an error that names it.
DEPTH_LIMIT = 32

READABLE = {
    "WORD": "a name or value",
    "STRING": "a quoted string",
    "_LPAR": "'('",
    "_RPAR": "')'",
    "_LBRACE": "'{'",
    "_RBRACE": "'}'",
    "_COLON": "':'",
    "_SEMI": "';'",
    "_COMMA": "','",
    "$END": "end of file",
}


class LibertySyntaxError(UcalError):
    def __init__(self, source: str, line: int, column: int, reason: str):
        super().__init__(f"{source}:{line}:{column}: {reason}")
        self.source = source
        self.line = line
        self.column = column
        self.reason = reason


class _TooDeep(Exception):
    def __init__(self, line: int, column: int):
        super().__init__(line, column)
        self.line = line
        self.column = column


class _Lexer(Lexer):
    """One-regex scanner that also supplies the ';' a writer may leave off.

    An attribute may end without ';' at the end of its line or before '}'.
    We insert the ';' there, so the grammar stays strict and a missing ';'
    with more text on the same line is still a syntax error.
    """

    def __init__(self, conf):
        self.skip = set(conf.ignore) - {"NEWLINE", "COMMENT"}
        alternatives = [f"(?P<{t.name}>{t.pattern.to_regexp()})" for t in conf.terminals]
        self.scanner = re.compile("|".join(alternatives))

    def lex(self, text):
        match = self.scanner.match
        position, line, line_start = 0, 1, 0
        depth = groups = 0
        before = last = None
        line_end = None
        while position < len(text):
            # next token and its line
            found = match(text, position)
            if found is None:
                raise UnexpectedCharacters(text, position, line, position - line_start + 1)
            kind = found.lastgroup
            value = found.group()
            start = position
            column = start - line_start + 1
            position = found.end()
            newlines = value.count("\n") if kind in MULTILINE else 0
            token_line = line
            if newlines:
                line += newlines
                line_start = start + value.rindex("\n") + 1

            # layout and comments
            if kind in self.skip:
                continue
            if kind == "NEWLINE" or (kind == "COMMENT" and newlines):
                line_end = line_end or Token("_SEMI", ";", start, token_line, column)
                continue
            if kind == "COMMENT":
                continue

            # implied semicolon
            ends_value = (
                (last in ("WORD", "STRING") and before == "_COLON")
                or (last == "_RPAR" and depth == 0)
            )
            if ends_value and kind not in ("_SEMI", "_LBRACE"):
                if line_end is not None:
                    yield line_end
                elif kind == "_RBRACE":
                    yield Token("_SEMI", ";", start, token_line, column)

            # nesting depth
            if kind == "_LPAR":
                depth += 1
            elif kind == "_RPAR":
                depth = max(depth - 1, 0)
            elif kind == "_LBRACE":
                groups += 1
                if groups > DEPTH_LIMIT:
                    raise _TooDeep(token_line, column)
            elif kind == "_RBRACE":
                groups -= 1
            before, last = last, kind
            line_end = None
            yield Token(kind, value, start, token_line, column)


class _Build(Transformer):
    def __init__(self):
        super().__init__()
        self.top = None

    def start(self, children):
        return children[0]

    def group(self, children):
        kind, names, *items = children
        self.top = kind
        return Group(str(kind), names or [], items)

    def simple(self, children):
        name, value = children
        return Attribute(str(name), [value], complex=False)

    def complex(self, children):
        name, values = children
        return Attribute(str(name), values or [], complex=True)

    def names(self, children):
        return children

    def value(self, children):
        (token,) = children
        if token.type == "STRING":
            return Value(token[1:-1], True)
        return Value(str(token), False)


@functools.cache
def _parser() -> tuple[Lark, _Build]:
    build = _Build()
    lark = Lark(
        GRAMMAR.read_text(),
        parser="lalr",
        lexer=_Lexer,
        transformer=build,
        maybe_placeholders=True,
    )
    return lark, build


def word_pattern() -> str:
    """The regular expression of an unquoted name or value."""
    lark, _ = _parser()
    return lark.get_terminal("WORD").pattern.to_regexp()


def _fault(error: UnexpectedInput, text: str, source: str) -> LibertySyntaxError:
    line, column = error.line, error.column
    if isinstance(error, UnexpectedCharacters):
        char = text[error.pos_in_stream]
        if char == '"':
            reason = "unterminated string"
        elif text.startswith("/*", error.pos_in_stream):
            reason = "unterminated comment"
        else:
            reason = f"unexpected character {char!r}"
        return LibertySyntaxError(source, line, column, reason)

    expected = getattr(error, "expected", ())
    interactive = getattr(error, "interactive_parser", None)
    if interactive is not None:
        # Follows the pending reductions, so it names fewer tokens than `expected`
        expected = interactive.accepts()
    expected = sorted(READABLE.get(name, name) for name in expected)
    wanted = f", expected {' or '.join(expected)}" if expected else ""
    token = getattr(error, "token", None)
    if token is None or token.type == "$END":
        line = text.count("\n") + (0 if text.endswith("\n") else 1)
        column = len(text.rstrip("\n").rsplit("\n", 1)[-1]) + 1
        return LibertySyntaxError(source, line, column, f"unexpected end of file{wanted}")
    at = text[token.start_pos:token.start_pos + 1]
    if token.type == "_SEMI" and at == "\n":
        shown = "end of line"
    elif token.type == "_SEMI" and at != ";":
        shown = f"'{at}'"
    else:
        shown = f"'{token}'"
    return LibertySyntaxError(source, token.line, token.column, f"unexpected {shown}{wanted}")


def parse(text: str, source: str = "<string>") -> Group:
    """Read Liberty text and return its top library group."""
    lark, build = _parser()
    try:
        library = lark.parse(text)
    except UnexpectedInput as error:
        raise _fault(error, text, source) from None
    except _TooDeep as error:
        reason = f"groups nested {DEPTH_LIMIT + 1} deep, past the limit of {DEPTH_LIMIT}"
        raise LibertySyntaxError(source, error.line, error.column, reason) from None
    if library.kind != "library":
        top = build.top
        raise LibertySyntaxError(
            source, top.line, top.column, f"top group is '{library.kind}', expected 'library'"
        )
    return library


def parse_file(path) -> Group:
    """Read a .lib or .lib.gz file."""
    path = Path(path)
    try:
        if path.name.endswith(".gz"):
            with gzip.open(path, "rt", encoding="utf-8") as handle:
                text = handle.read()
        else:
            text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise UcalError(f"{path}: no such Liberty file") from None
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise UcalError(f"{path}: cannot read Liberty file ({error})") from None
    return parse(text, source=str(path))
