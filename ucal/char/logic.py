"""Truth tables, function strings and timing arcs of combinational cells."""

import dataclasses
import itertools

from ..errors import UcalError


def vectors(inputs):
    """Every input vector, the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def level(volts, vdd):
    """0 or 1 for an output within 10% of a rail. Anything between is an error, since a combinational cell must drive."""
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    return None


def term(inputs, assignment):
    """A product of literals, such as A2 & !B1; "1" for no literal."""
    literals = [name if assignment[name] else f"!{name}" for name in inputs if assignment.get(name) is not None]
    return " & ".join(literals) or "1"


def _combine(first, second):
    """Two implicants that differ in one literal give one without it."""
    differing = [at for at, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(differing) == 1 and None not in (first[differing[0]], second[differing[0]]):
        merged = list(first)
        merged[differing[0]] = None
        return tuple(merged)
    return None


def _covers(implicant, minterm):
    return all(literal is None or literal == bit for literal, bit in zip(implicant, minterm))


def prime_implicants(minterms):
    current, primes = set(minterms), set()
    while current:
        used, merged = set(), set()
        for first, second in itertools.combinations(sorted(current, key=repr), 2):
            if (combined := _combine(first, second)) is not None:
                merged.add(combined)
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def cover(minterms):
    """A small set of prime implicants that covers every minterm: the essential ones, then greedily the widest."""
    primes = sorted(prime_implicants(minterms), key=lambda implicant: (sum(literal is not None for literal in implicant), repr(implicant)))
    left, chosen = set(minterms), []
    for minterm in minterms:
        holders = [implicant for implicant in primes if _covers(implicant, minterm)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    left -= {minterm for minterm in left for implicant in chosen if _covers(implicant, minterm)}
    while left:
        best = max(primes, key=lambda implicant: (sum(_covers(implicant, minterm) for minterm in left), -primes.index(implicant)))
        chosen.append(best)
        left -= {minterm for minterm in left if _covers(best, minterm)}
    return chosen


def function(inputs, table, output):
    """Liberty's function string of an output, as a sum of products."""
    minterms = [tuple(vector[name] for name in inputs) for vector, outputs in table if outputs[output]]
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    products = [term(inputs, dict(zip(inputs, implicant))) for implicant in cover(minterms)]
    return " | ".join(f"({product})" if "&" in product and len(products) > 1 else product for product in products)


def evaluate(expression, assignment):
    """The value of a function string of the form that function() writes."""
    for product in expression.split("|"):
        literals = product.strip().strip("()").split("&")
        if all(_literal(literal.strip(), assignment) for literal in literals):
            return 1
    return 0


def _literal(text, assignment):
    if text in ("1", "0"):
        return text == "1"
    if text.startswith("!"):
        return not assignment[text[1:]]
    return bool(assignment[text])


@dataclasses.dataclass(frozen=True)
class Arc:
    """One timing arc: the output's change as one input toggles with the others held."""

    pin: str
    output: str
    side: tuple  # ((input, level), ...) of the held inputs
    sense: str  # positive_unate or negative_unate

    @property
    def when(self):
        return term([name for name, _ in self.side], dict(self.side))

    @property
    def held(self):
        return dict(self.side)

    @property
    def label(self):
        state = "".join(f"{name}{value}" for name, value in self.side) or "any"
        return f"{self.pin}.{state}"


def arcs(inputs, table, output):
    """An arc for each input and each state of the other inputs in which it moves the output."""
    outputs = {tuple(vector[name] for name in inputs): row[output] for vector, row in table}
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            held = dict(zip(others, side))
            low, high = (outputs[tuple({**held, pin: bit}[name] for name in inputs)] for bit in (0, 1))
            if low != high:
                found.append(Arc(pin, output, tuple(held.items()), "positive_unate" if high else "negative_unate"))
    if not found:
        raise UcalError(f"no input moves {output}")
    return found
