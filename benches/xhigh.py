import math
import re

# Body constants of sky130_fd_pr__res_xhigh_po, from the kit's model card (lengths in um)
LENGTH_TRIM = 0.0592
WIDTH_TRIM = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
TC1 = -1.47e-3
TC1_PER_SHEET = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
POLY_CD = "sw_polycd"

MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
IDENTIFIER = re.compile(r"^[A-Za-z_]\w*$")


class XhighError(ValueError):
    pass


# RESTORATION

def restore_tc(netlist_text, temp, sheet=None):
    """Scale the body of every res_xhigh_po instance by the card's TC at temp, through its length.

    temp is in C, or the name of a .param that holds it, so that alterparam and reset can move
    it within one run. With sheet=None the TC refers to the kit's sheet-resistance parameter
    and follows the corner. A number pins it (2000 is nominal).
    """
    if isinstance(temp, str):
        if not IDENTIFIER.match(temp):
            raise XhighError(f"temperature {temp!r} is neither a number nor a parameter name")
        delta = f"({temp}-{TNOM:g})"
        square = f"{delta}*{delta}"
    elif isinstance(temp, (int, float)) and not isinstance(temp, bool) and math.isfinite(temp):
        delta = float(temp) - TNOM
        square = delta * delta
    else:
        raise XhighError(f"temperature {temp!r} is not a number")

    if sheet is None:
        tc1 = f"({TC1:g}{TC1_PER_SHEET:+g}*{SHEET})"
    else:
        tc1 = TC1 + TC1_PER_SHEET * _positive(sheet, "sheet")

    if isinstance(delta, float) and not isinstance(tc1, str):
        factor = 1 + tc1 * delta + TC2 * square
        text = f"{factor:.10g}"
    else:
        factor = None
        text = f"(1+{_text(tc1)}*{_text(delta)}+{TC2:g}*{_text(square)})"

    def rewrite(instance):
        key, length = instance.parameter("l")
        if factor is not None and NUMBER.match(length):
            instance.set(key, f"{LENGTH_TRIM + (float(length) - LENGTH_TRIM) * factor:.10g}")
        else:
            instance.set(key, f"{{{LENGTH_TRIM:g}+({_bare(length)}-{LENGTH_TRIM:g})*{text}}}")
        return [instance.line()]

    return _edit(netlist_text, rewrite)


def scale_sheet(netlist_text, factor):
    """Scale the body of every res_xhigh_po instance by factor, as a sheet resistance apart from
    the corner's would, while every other resistor stays at its corner."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) \
            or factor <= 0:
        raise XhighError(f"sheet factor {factor!r} must be a positive number")

    def rewrite(instance):
        key, length = instance.parameter("l")
        if NUMBER.match(length):
            instance.set(key, f"{LENGTH_TRIM + (float(length) - LENGTH_TRIM) * factor:.10g}")
        else:
            instance.set(key, f"{{{LENGTH_TRIM:g}+({_bare(length)}-{LENGTH_TRIM:g})*{factor:.10g}}}")
        return [instance.line()]

    return _edit(netlist_text, rewrite)


def add_body_noise(netlist_text, sheet=None):
    """Place a DC-free 4kT/R_body generator across every res_xhigh_po instance, in its subcircuit."""
    names = _element_names(netlist_text)
    if sheet is not None:
        _positive(sheet, "sheet")

    def rewrite(instance):
        tag = re.sub(r"\W", "_", instance.name)
        resistor, source, mirror, node = f"Rbody_{tag}", f"Vbody_{tag}", f"Fbody_{tag}", f"body_{tag}"
        if resistor.lower() in names:
            raise XhighError(f"{instance.name} already has a body noise generator ({resistor})")
        first, second = instance.nodes[0], instance.nodes[1]
        return [
            instance.line(),
            f"{resistor} {node} {first} r={body_resistance(instance, sheet)}",
            f"{source} {node} {first} 0",
            f"{mirror} {first} {second} {source} 1",
        ]

    return _edit(netlist_text, rewrite)


def body_resistance(instance, sheet=None):
    """Body resistance of one instance from the card, as a number or a kit expression."""
    _, length = instance.parameter("l")
    width = instance.width()
    if sheet is not None and NUMBER.match(length) and NUMBER.match(width):
        length, width = float(length), float(width)
        effective = width - WIDTH_TRIM - CROWDING * max(CROWDING_WIDTH - width, 0)
        return f"{float(sheet) * (length - LENGTH_TRIM) / effective:.10g}"
    sheet_text = SHEET if sheet is None else f"{float(sheet):.10g}"
    length, width = _bare(length), _bare(width)
    return (f"{{{sheet_text}*(({length})-{LENGTH_TRIM:g})/(({width})-{WIDTH_TRIM:g}+2*{POLY_CD}"
            f"-{CROWDING:g}*max({CROWDING_WIDTH:g}-({width}),0))}}")


# NETLIST PARSING

class Instance:
    def __init__(self, tokens):
        self.name = tokens[0]
        positional, rest = _split(tokens)
        if len(positional) < 4:
            raise XhighError(f"{self.name}: too few nodes")
        self.nodes = positional[1:-1]
        self.model = positional[-1]

        self.parameters = []
        index = 0
        while index < len(rest):
            if rest[index].lower() == "params:":
                index += 1
                continue
            if index + 2 >= len(rest) or rest[index + 1] != "=" or "=" in (rest[index], rest[index + 2]):
                raise XhighError(f"{self.name}: unreadable parameters {' '.join(rest[index:])!r}")
            self.parameters.append([rest[index], rest[index + 2]])
            index += 3

        for key in ("m", "mult"):
            found = [value for name, value in self.parameters if name.lower() == key]
            if found and NUMBER.match(found[0]) and float(found[0]) != 1:
                raise XhighError(f"{self.name}: ngspice does not simulate {key}={found[0]} as "
                                 "parallel bodies; repeat the instance instead")

    def parameter(self, key):
        found = [(name, value) for name, value in self.parameters if name.lower() == key]
        if len(found) != 1:
            what = "no" if not found else "more than one"
            raise XhighError(f"{self.name} ({self.model}) has {what} {key} parameter")
        name, value = found[0]
        if not _readable(value):
            raise XhighError(f"{self.name}: {name}={value} is not a length in um or an expression")
        return name, value

    def width(self):
        match = MODEL.match(self.model)
        if match.group(1) is not None:
            return f"{match.group(1)}.{match.group(2)}"
        return self.parameter("w")[1]

    def set(self, key, value):
        for pair in self.parameters:
            if pair[0] == key:
                pair[1] = value

    def line(self):
        parameters = " ".join(f"{name}={value}" for name, value in self.parameters)
        return " ".join([self.name, *self.nodes, self.model, parameters]).rstrip()


def _split(tokens):
    for index in range(1, len(tokens)):
        following = tokens[index + 1] if index + 1 < len(tokens) else ""
        if following == "=" or tokens[index] in ("=", "params:", "PARAMS:"):
            return tokens[:index], tokens[index:]
    return tokens, []


def _edit(netlist_text, rewrite):
    output = []
    in_control = False
    for statement in _statements(netlist_text.splitlines()):
        code = [line for line in statement if not _is_comment(line)]
        head = code[0].strip().lower() if code else ""
        if head.startswith(".control"):
            in_control = True
        elif head.startswith(".endc"):
            in_control = False

        joined = " ".join(_strip_comment(line.strip().lstrip("+")) for line in code)
        if not in_control and head[:1] == "x" and "res_xhigh_po" in joined.lower():
            tokens = _tokens(joined)
            if MODEL.match(_split(tokens)[0][-1]):
                output += [line for line in statement if _is_comment(line)]
                output += rewrite(Instance(tokens))
                continue
        output += statement
    text = "\n".join(output)
    return text + "\n" if netlist_text.endswith("\n") else text


def _statements(lines):
    # Comment and blank lines may sit between a line and its + continuations, so they are
    # held back until the next line shows whether the statement goes on.
    statements = []
    held = []
    for line in lines:
        if _is_comment(line):
            held.append(line)
        elif line.lstrip().startswith("+") and statements:
            statements[-1] += held + [line]
            held = []
        else:
            statements += [[comment] for comment in held]
            statements.append([line])
            held = []
    statements += [[comment] for comment in held]
    return statements


def _is_comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def _tokens(text):
    tokens = []
    current = ""
    depth = 0
    quote = None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in "{}":
            depth += 1 if character == "{" else -1
            current += character
        elif depth == 0 and (character.isspace() or character == "="):
            if current:
                tokens.append(current)
            if character == "=":
                tokens.append("=")
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    if depth or quote:
        raise XhighError(f"unbalanced braces or quotes in: {text.strip()}")
    return tokens


def _strip_comment(line):
    depth = 0
    for index, character in enumerate(line):
        if character in "{}":
            depth += 1 if character == "{" else -1
        elif depth == 0 and (character == ";" or (character == "$" and index > 0
                                                  and line[index - 1].isspace())):
            return line[:index]
    return line


def _element_names(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].isalpha():
            names.add(words[0].lower())
    return names


def _readable(value):
    if NUMBER.match(value) or IDENTIFIER.match(value):
        return True
    return len(value) > 2 and value[0] + value[-1] in ("{}", "''", '""')


def _bare(value):
    if len(value) > 2 and value[0] + value[-1] in ("{}", "''", '""'):
        return f"({value[1:-1]})"
    return value


def _text(value):
    return value if isinstance(value, str) else f"({value:.10g})"


def _positive(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise XhighError(f"{label} must be a positive number, not {value!r}")
    return float(value)
