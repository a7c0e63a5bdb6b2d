"""Read an ngspice netlist into flat elements and nodes, and give its deck back for a run."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KINDS = "rcldgevimx"
GROUND = {"0", "gnd"}

KEPT_CARDS = {".model", ".options", ".option", ".opt", ".temp", ".ic", ".nodeset", ".global",
              ".func", ".csparam", ".title"}
DROPPED_CARDS = {".op", ".ac", ".dc", ".tran", ".noise", ".pz", ".sens", ".tf", ".disto", ".meas",
                 ".measure", ".print", ".plot", ".save", ".probe", ".four", ".end"}
WAVEFORMS = {"pulse", "sin", "exp", "pwl", "sffm", "am", "trnoise", "trrandom", "pat"}
VALUE_KEYS = {"r": ("r", "resistance"), "c": ("c", "capacitance"), "l": ("l", "inductance")}
UNSUPPORTED_SOURCES = {"poly", "value", "table", "vol", "cur", "laplace", "freq"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")
KEY = re.compile(r"[a-z_][a-z0-9_.]*")
# ngspice reads a value from its leading number and scale and drops the rest (4k7 is 4k)
LEADING_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?")
CLOSERS = {"{": "}", "(": ")"}


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nodes: list[str]
    value: str | None
    model: str | None
    params: dict[str, str]
    source: str


def si_value(text: str) -> float:
    """A SPICE number with its scale suffix, as ngspice reads it ("1meg", "2.14f", "10pF")."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, scale, _ = match.groups()
    return float(number) * SCALES.get(scale, 1.0)


# cards

@dataclass
class _Card:
    text: str
    file: str
    line: int
    kit: bool = False

    @property
    def source(self):
        return f"{self.file}:{self.line}"

    @property
    def keyword(self):
        return self.text.split(None, 1)[0]

    def error(self, message):
        return NetlistError(f"{self.source}: {message}")


def _strip_comment(line):
    for index, char in enumerate(line):
        before = index == 0 or line[index - 1] in " \t"
        if char == ";" and before:
            return line[:index]
        if char == "$" and before and (index + 1 == len(line) or line[index + 1] in " \t"):
            return line[:index]
    return line


def _tokens(card):
    """Split a card on blanks outside braces, parentheses and quotes, and join key = value."""
    tokens, current, stack = [], "", []
    for char in card.text:
        if stack and stack[-1] in "'\"":
            current += char
            if char == stack[-1]:
                stack.pop()
            continue
        if char in " \t" and not stack:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
        if char in "{(\"'":
            stack.append(char)
        elif char in "})":
            if not stack or CLOSERS[stack[-1]] != char:
                raise card.error(f"unbalanced '{char}' in {card.keyword}")
            stack.pop()
    if stack:
        raise card.error(f"unclosed '{stack[-1]}' in {card.keyword}")
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _key_value(token):
    key, equals, value = token.partition("=")
    if not equals or not KEY.fullmatch(key):
        return None
    return key, value


def _is_value(token):
    if token[0] in "{'\"":
        return True
    try:
        si_value(token)
    except NetlistError:
        return False
    return True


def _file_argument(card, text):
    """The file named on a .include or .lib card, in its own case, and the words after it."""
    argument = text.split(None, 1)[1].strip() if len(text.split()) > 1 else ""
    if not argument:
        raise card.error(f"{card.keyword} names no file")
    quote = argument[0]
    if quote in "'\"":
        end = argument.find(quote, 1)
        if end < 0:
            raise card.error(f"unclosed quote in {card.keyword}")
        return argument[1:end], argument[end + 1:].split()
    words = argument.split()
    return words[0], words[1:]


# reading files

def _quoted(path):
    return f'"{path}"' if re.search(r"\s", str(path)) else str(path)


class _Reader:
    def __init__(self, pdk_root):
        self.pdk_root = pdk_root
        self.cards = []
        self.kit_libraries = []
        self.kit_includes = []
        self.control_blocks = []
        self.open_files = []

    def read(self, text, shown, folder, section=None, top=False, asked_by=None):
        lines = text.splitlines()
        title = ""
        start = 0
        if top:
            title = lines[0].strip() if lines else ""
            start = 1
        cards = self._logical(lines, shown, start, top)
        for card in self._section(cards, section, shown, asked_by):
            self._card(card, folder)
        return title

    def _logical(self, lines, shown, start, top):
        """Logical cards of one file: comments gone, continuations joined, control blocks skipped."""
        cards = []
        control = None
        for number, raw in enumerate(lines[start:], start + 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            line = _strip_comment(line).strip()
            if not line:
                continue
            word = line.split(None, 1)[0].lower()
            if control is not None:
                if word == ".endc":
                    control = None
                continue
            if word == ".control":
                control = f"{shown}:{number}"
                self.control_blocks.append(control)
                continue
            if line.startswith("+"):
                if not cards:
                    raise NetlistError(f"{shown}:{number}: continuation line with no card before it")
                cards[-1].text += " " + line[1:].strip()
                continue
            if top and word == ".end":
                break
            cards.append(_Card(line, shown, number))
        if control is not None:
            raise NetlistError(f"{control}: .control without .endc")
        return cards

    def _section(self, cards, section, shown, asked_by):
        """The cards of one .lib section, or those of a whole file outside any section."""
        opener = None
        found = False
        selected = []
        for card in cards:
            words = card.text.lower().split()
            if words[0] == ".lib" and len(words) == 2 and opener is None:
                opener = card
                found = found or words[1] == section
                continue
            if words[0] == ".endl":
                if opener is None:
                    raise card.error(".endl without .lib")
                opener = None
                continue
            inside = opener.text.lower().split()[1] if opener else None
            if inside == section:
                selected.append(card)
        if opener is not None:
            raise opener.error(f"library section {opener.text.split()[1]} has no .endl")
        if section is not None and not found:
            raise asked_by.error(f"library section {section} is not in {shown}")
        return selected

    def _card(self, card, folder):
        original = card.text
        card.text = original.lower()
        if card.keyword not in (".include", ".inc", ".lib"):
            self.cards.append(card)
            return

        name, rest = _file_argument(card, original)

        # ngspice expands environment variables in file names, as in $PDK_ROOT/sky130A/...
        expanded = Path(os.path.expanduser(os.path.expandvars(name)))
        path = expanded if expanded.is_absolute() else folder / expanded
        shown = str(expanded)
        if not expanded.is_absolute() and not card.file.startswith("<"):
            shown = os.path.normpath(os.path.join(os.path.dirname(card.file), expanded))
        if not path.is_file():
            raise card.error(f"{card.keyword} file {name} not found")
        path = path.resolve()

        if card.keyword == ".lib":
            if len(rest) != 1:
                raise card.error(f".lib {name} needs exactly one section name")
            section = rest[0].lower()
        else:
            section = None

        _check_kit_root(card, path, self.pdk_root)

        # kit files are left to ngspice, which knows their dialect
        if path.is_relative_to(self.pdk_root):
            if section is None:
                self.kit_includes.append(path)
                self.cards.append(_Card(f".include {_quoted(path)}", card.file, card.line, kit=True))
            else:
                self.kit_libraries.append((path, section))
                self.cards.append(_Card(f".lib {_quoted(path)} {section}", card.file, card.line, kit=True))
            return

        key = (path, section)
        if key in self.open_files:
            raise card.error(f"{name} is read again from inside itself")
        self.open_files.append(key)
        self.read(path.read_text(errors="replace"), shown, path.parent, section, asked_by=card)
        self.open_files.pop()


def _check_kit_root(card, path, pdk_root):
    """A file of a kit tree (ROOT/KIT/libs.tech/...) outside PDK_ROOT would be read as the deck's own,
    and the parser would stop on the kit's dialect."""
    parts = path.parts
    if "libs.tech" in parts[2:] and not path.is_relative_to(pdk_root):
        root = Path(*parts[:parts.index("libs.tech") - 1])
        raise card.error(f"{card.keyword} {path} belongs to the kit under {root}, but PDK_ROOT is {pdk_root}")


# circuit structure

@dataclass
class _Local(Element):
    card: _Card


@dataclass(eq=False)
class _Subckt:
    name: str
    ports: list[str]
    defaults: dict[str, str]
    card: _Card
    parent: _Subckt | None = None
    body: list[_Local] = field(default_factory=list)
    params: list[tuple[str, str]] = field(default_factory=list)
    definitions: dict[str, _Subckt] = field(default_factory=dict)


def _check_nodes(card, nodes):
    for node in nodes:
        if any(char in node for char in "{}()'\"=,"):
            raise card.error(f"{card.keyword} has a bad node name {node}")


def _split(card, tokens):
    """Positional tokens, then key=value pairs, with nothing positional after the first pair."""
    positional, params = [], {}
    for token in tokens:
        if token == "params:":
            continue
        pair = _key_value(token)
        if pair:
            if not pair[1]:
                raise card.error(f"{card.keyword} gives no value for {pair[0]}")
            params[pair[0]] = pair[1]
        elif params:
            raise card.error(f"{card.keyword} has {token} after its parameters")
        else:
            positional.append(token)
    return positional, params


def _two_terminal(card, tokens):
    kind = card.keyword[0]
    positional, params = _split(card, tokens[1:])
    if len(positional) < 2:
        raise card.error(f"{card.keyword} needs 2 nodes")
    nodes, rest = positional[:2], positional[2:]
    value = model = None
    for token in rest:
        if _is_value(token) and value is None and model is None:
            value = token
        elif not _is_value(token) and model is None:
            model = token
        else:
            raise card.error(f"{card.keyword} has an unexpected {token}")
    for key in VALUE_KEYS[kind]:
        if value is None and key in params:
            value = params.pop(key)
    if value is None and model is None:
        raise card.error(f"{card.keyword} has no value")
    return nodes, value, model, params


def _controlled(card, tokens):
    form = re.match(r"([a-z]+)(?![a-z0-9_])", tokens[3]) if len(tokens) > 3 else None
    if form and form.group(1) in UNSUPPORTED_SOURCES:
        raise card.error(f"{card.keyword} uses {form.group(1).upper()}, but intoc reads only "
                         f"linear E and G sources (no POLY, VALUE= or TABLE)")
    positional, params = _split(card, tokens[1:])
    if len(positional) < 4:
        raise card.error(f"{card.keyword} needs 4 nodes")
    if len(positional) == 4:
        raise card.error(f"{card.keyword} has no value")
    if len(positional) > 5:
        raise card.error(f"{card.keyword} has an unexpected {positional[5]}")
    return positional[:4], positional[4], None, params


def _independent(card, tokens):
    words = tokens[1:]
    nodes = [word for word in words[:2] if not _key_value(word)]
    if len(nodes) < 2:
        raise card.error(f"{card.keyword} needs 2 nodes")
    value, params = None, {}
    rest = words[2:]
    index = 0

    def operand(position):
        if position >= len(rest) or not _is_value(rest[position]):
            raise card.error(f"{card.keyword} gives no value after dc")
        return rest[position]

    while index < len(rest):
        word = rest[index]
        pair = _key_value(word)
        head = re.match(r"[a-z]*", word).group()
        if pair:
            params[pair[0]] = pair[1]
            index += 1
        elif word == "dc":
            value = operand(index + 1)
            index += 2
        elif word == "ac":
            # a bare ac means unit magnitude, as in ngspice
            index += 1
            magnitude = []
            while index < len(rest) and len(magnitude) < 2 and _is_value(rest[index]):
                magnitude.append(rest[index])
                index += 1
            params["ac"] = " ".join(magnitude) or "1"
        elif head in WAVEFORMS:
            spec = [word]
            index += 1
            if word == head:
                while index < len(rest) and (rest[index].startswith("(") or _is_value(rest[index])):
                    spec.append(rest[index])
                    index += 1
            params["tran"] = " ".join(spec)
        elif value is None and index == 0 and _is_value(word):
            value = word
            index += 1
        else:
            raise card.error(f"{card.keyword} has an unexpected {word}")
    return nodes, value, None, params


def _mosfet(card, tokens):
    positional, params = _split(card, tokens[1:])
    if len(positional) < 5:
        raise card.error(f"{card.keyword} needs 4 nodes and a model")
    return positional[:-1], None, positional[-1], params


def _diode(card, tokens):
    positional, params = _split(card, [token for token in tokens[1:] if token != "off"])
    if len(positional) < 3 or _is_value(positional[2]):
        raise card.error(f"{card.keyword} needs 2 nodes and a model")
    nodes, model, rest = positional[:2], positional[2], positional[3:]
    if len(rest) > 1 or (rest and not _is_value(rest[0])):
        raise card.error(f"{card.keyword} has an unexpected {rest[-1]}")
    if rest:
        if "area" in params:
            raise card.error(f"{card.keyword} gives its area twice")
        params["area"] = rest[0]
    return nodes, None, model, params


def _instance(card, tokens):
    positional, params = _split(card, tokens[1:])
    if not positional:
        raise card.error(f"{card.keyword} names no subcircuit")
    return positional[:-1], None, positional[-1], params


READERS = {"r": _two_terminal, "c": _two_terminal, "l": _two_terminal, "d": _diode, "g": _controlled,
           "e": _controlled, "v": _independent, "i": _independent, "m": _mosfet, "x": _instance}


def _element(card):
    name = card.keyword
    kind = name[0]
    if kind not in KINDS:
        raise card.error(f"unknown element {name}: intoc handles only R, C, L, G, E, V, I, M and X cards "
                         f"and junction diodes (D)")
    tokens = _tokens(card)
    nodes, value, model, params = READERS[kind](card, tokens)
    _check_nodes(card, nodes)
    return _Local(name, kind, nodes, value, model, params, card.source, card)


# parameter expressions

EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*)"
                              r"|(?P<name>[a-z_][a-z0-9_.]*)|(?P<operator>\*\*|[-+*/^(),]))")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log, "log10": math.log10,
             "abs": abs, "min": min, "max": max}


class _ExpressionError(ValueError):
    pass


class _Parameters:
    """The parameters that one scope sees, each evaluated from its text when first asked for."""

    def __init__(self, parent=None):
        self.parent = parent
        self.texts = {}
        self.values = {}
        self.pending = set()

    def define(self, name, text, scope=None):
        self.texts[name] = (text, scope or self)
        self.values.pop(name, None)

    def value(self, name):
        scope = self
        while scope is not None:
            if name in scope.texts:
                return scope._own(name)
            scope = scope.parent
        raise _ExpressionError(f"parameter {name} is not defined")

    def _own(self, name):
        if name not in self.values:
            if name in self.pending:
                raise _ExpressionError(f"parameter {name} depends on itself")
            self.pending.add(name)
            try:
                text, scope = self.texts[name]
                self.values[name] = scope.evaluate(text)
            finally:
                self.pending.discard(name)
        return self.values[name]

    def evaluate(self, text):
        """A number, a parameter or an expression in braces or quotes, as a float."""
        body = text.strip()
        if len(body) > 1 and (body[0], body[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
            body = body[1:-1]
        tokens = []
        position = 0
        while position < len(body):
            if body[position:].strip() == "":
                break
            match = EXPRESSION_TOKEN.match(body, position)
            if not match:
                raise _ExpressionError(f"cannot read {body[position:]!r}")
            tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        parser = _ExpressionParser(tokens, self)
        value = parser.sum()
        if parser.index != len(tokens):
            raise _ExpressionError(f"cannot read {text!r}")
        return value


class _ExpressionParser:
    def __init__(self, tokens, scope):
        self.tokens = tokens
        self.scope = scope
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise _ExpressionError("the expression ends early")
        kind, word = self.tokens[self.index]
        if expected is not None and word != expected:
            raise _ExpressionError(f"{expected} expected, not {word}")
        self.index += 1
        return kind, word

    def sum(self):
        value = self.product()
        while self.peek() in ("+", "-"):
            _, operator = self.take()
            value = value + self.product() if operator == "+" else value - self.product()
        return value

    def product(self):
        value = self.unary()
        while self.peek() in ("*", "/"):
            _, operator = self.take()
            right = self.unary()
            if operator == "/" and right == 0:
                raise _ExpressionError("division by zero")
            value = value * right if operator == "*" else value / right
        return value

    def unary(self):
        if self.peek() in ("+", "-"):
            _, operator = self.take()
            value = self.unary()
            return -value if operator == "-" else value
        return self.power()

    def power(self):
        value = self.atom()
        if self.peek() not in ("^", "**"):
            return value
        self.take()
        exponent = self.unary()
        try:
            result = value ** exponent
        except (OverflowError, ZeroDivisionError) as error:
            raise _ExpressionError(f"{value:g} to the power {exponent:g}: {error}") from None
        if isinstance(result, complex):
            raise _ExpressionError(f"{value:g} to the power {exponent:g} is not real")
        return result

    def atom(self):
        kind, word = self.take()
        if kind == "number":
            return si_value(word)
        if word == "(":
            value = self.sum()
            self.take(")")
            return value
        if kind != "name":
            raise _ExpressionError(f"unexpected {word}")
        if self.peek() != "(":
            return self.scope.value(word)
        if word not in FUNCTIONS:
            raise _ExpressionError(f"intoc does not evaluate the function {word}")
        self.take("(")
        arguments = [self.sum()]
        while self.peek() == ",":
            self.take()
            arguments.append(self.sum())
        self.take(")")
        try:
            return float(FUNCTIONS[word](*arguments))
        except (TypeError, ValueError, OverflowError) as error:
            raise _ExpressionError(f"{word}: {error}") from None


# the netlist

class Netlist:
    def __init__(self, title, reader):
        self.title = title
        self.kit_libraries = list(reader.kit_libraries)
        self.kit_includes = list(reader.kit_includes)
        self.params: list[tuple[str, str]] = []
        self.models: dict[str, str] = {}
        self.global_nodes: set[str] = set()
        self._cards = reader.cards
        self.control_blocks: list[str] = list(reader.control_blocks)
        self._top = _Subckt("", [], {}, None)
        self._top_cards: dict[str, _Card] = {}
        self._structure()
        self._elements = []
        self._by_name: dict[str, Element] = {}
        parameters = _Parameters()
        for name, value in self.params:
            parameters.define(name, value)
        self._expand(self._top, "", {}, [], parameters)
        self._check_values()

    def _structure(self):
        scope = self._top
        for card in self._cards:
            keyword = card.keyword
            if card.kit:
                continue
            if not keyword.startswith("."):
                local = _element(card)
                scope.body.append(local)
                if scope is self._top:
                    self._top_cards[local.name] = card
            elif keyword == ".subckt":
                positional, defaults = _split(card, _tokens(card)[1:])
                if not positional:
                    raise card.error(".subckt names no subcircuit")
                name = positional[0]
                if name in scope.definitions:
                    raise card.error(f"subcircuit {name} is defined twice")
                definition = _Subckt(name, positional[1:], defaults, card, scope)
                _check_nodes(card, definition.ports)
                scope.definitions[name] = definition
                scope = definition
            elif keyword == ".ends":
                if scope is self._top:
                    raise card.error(".ends without .subckt")
                scope = scope.parent
            elif keyword == ".param":
                for token in _tokens(card)[1:]:
                    pair = _key_value(token)
                    if not pair or not pair[1]:
                        raise card.error(f".param cannot read {token}")
                    (self.params if scope is self._top else scope.params).append(pair)
            elif keyword == ".model":
                words = _tokens(card)
                if len(words) < 3:
                    raise card.error(".model needs a name and a type")
                self.models[words[1]] = re.match(r"[a-z0-9_]*", words[2]).group()
            elif keyword == ".global":
                self.global_nodes.update(_tokens(card)[1:])
            elif keyword not in KEPT_CARDS and keyword not in DROPPED_CARDS:
                raise card.error(f"unknown dot card {keyword}")
        if scope is not self._top:
            raise scope.card.error(f".subckt {scope.name} has no .ends")

    def _lookup(self, name, scope):
        while scope is not None:
            if name in scope.definitions:
                return scope.definitions[name]
            scope = scope.parent
        return None

    def _expand(self, definition, path, ports, stack, parameters):
        """Flatten one subcircuit body with ngspice's names, user subcircuits recursively."""
        def node(local):
            if local in ports:
                return ports[local]
            if local in GROUND:
                return "0"
            if local in self.global_nodes or not path:
                return local
            return f"{path}.{local}"

        for local in definition.body:
            nodes = [node(name) for name in local.nodes]
            if local.kind == "x":
                name = f"{path}.{local.name}" if path else local.name
                child = self._lookup(local.model, definition)
                if child is not None:
                    if len(nodes) != len(child.ports):
                        raise local.card.error(
                            f"{local.name} has {len(nodes)} nodes but subcircuit {child.name} "
                            f"has {len(child.ports)} ports")
                    if child in stack:
                        raise local.card.error(f"subcircuit {child.name} instantiates itself")
                    scope = self._scope(local, child, parameters)
                    self._check_multiplier(local, name, child, parameters)
                    self._expand(child, name, dict(zip(child.ports, nodes)), stack + [child], scope)
                    continue
                if not (self.kit_libraries or self.kit_includes):
                    raise local.card.error(f"subcircuit {local.model} of {local.name} is not defined")
            else:
                name = f"{local.kind}.{path}.{local.name}" if path else local.name

            if name in self._by_name:
                raise local.card.error(f"element {name} is defined twice (first at {self._by_name[name].source})")
            element = Element(name, local.kind, nodes, local.value, local.model,
                              dict(local.params), local.source)
            self._elements.append(element)
            self._by_name[name] = element

    def _check_values(self):
        """Refuse an R, C or L value that ngspice would misread rather than reject.

        A value that starts as a number is read up to its first bad character, even where a
        .model has that name, so 2O0k (letter O) is 2 ohm. A bare name can be a .model or a .param.
        A kit can define either, so with a kit loaded a name is left to ngspice.
        """
        names = self._parameter_names()
        kit = bool(self.kit_libraries or self.kit_includes)
        for element in self._elements:
            token = element.model
            if element.kind not in "rcl" or token is None:
                continue
            leading = LEADING_NUMBER.match(token)
            if leading:
                raise NetlistError(f"{element.source}: {element.name} has the value {token}, which is not "
                                   f"a number (ngspice would read {leading.group()})")
            if not kit and KEY.fullmatch(token) and token not in self.models and token not in names:
                raise NetlistError(f"{element.source}: {element.name} has the value {token}, which is "
                                   f"neither a number nor a .model or .param of the netlist")

    def _parameter_names(self):
        """Every name that a .param, a .subckt default or an instance sets, in any scope."""
        names = {name for name, _ in self.params}
        scopes = [self._top]
        while scopes:
            scope = scopes.pop()
            names.update(name for name, _ in scope.params)
            names.update(scope.defaults)
            names.update(name for local in scope.body if local.kind == "x" for name in local.params)
            scopes.extend(scope.definitions.values())
        return names

    def _scope(self, local, child, parameters):
        """The parameters inside one instance: its subcircuit's defaults, the instance's own
        values (read where the instance is) and the subcircuit's .param cards."""
        top = parameters
        while top.parent is not None:
            top = top.parent
        scope = _Parameters(top if child.parent is self._top else parameters)
        for name, value in child.defaults.items():
            scope.define(name, value)
        for name, value in local.params.items():
            scope.define(name, value, parameters)
        for name, value in child.params:
            scope.define(name, value)
        return scope

    def _check_multiplier(self, local, name, child, parameters):
        # ngspice multiplies the resistors and capacitors inside by m but leaves the kit's
        # devices as they are, so the stage it solves is not m copies of the subcircuit
        if "m" not in local.params:
            return
        text = local.params["m"]
        try:
            value = parameters.evaluate(text)
        except (_ExpressionError, NetlistError) as error:
            raise local.card.error(f"m={text} on {name} cannot be evaluated: {error}") from None
        if value != 1:
            raise local.card.error(
                f"m={text} on {name}, an instance of the netlist's own subcircuit {child.name}: ngspice "
                f"multiplies the resistors and capacitors inside but not the kit's devices, so repeat "
                f"the instance instead")

    def elements(self) -> list[Element]:
        return list(self._elements)

    def nodes(self) -> set[str]:
        return {node for element in self._elements for node in element.nodes if node != "0"}

    def element(self, name) -> Element:
        try:
            return self._by_name[name.lower()]
        except KeyError:
            raise NetlistError(f"no element {name} in the netlist") from None

    def deck(self, *, series_resistance=None, load=None, extra_cards=()) -> str:
        """The circuit for ngspice, without control blocks, analyses or .end."""
        replaced = {}
        added = []
        if series_resistance is not None:
            source, ohms = series_resistance
            source = source.lower()
            card = self._top_cards.get(source)
            if card is None or source[0] not in "vi":
                raise NetlistError(f"{source} is not a top-level V or I source.")
            if "r_intoc_source" in self._by_name or "intoc_source" in self.nodes():
                raise NetlistError("the name r_intoc_source or the node intoc_source is already in use")
            tokens = _tokens(card)
            original = tokens[1]
            tokens[1] = "intoc_source"
            replaced[id(card)] = " ".join(tokens)
            added.append(f"r_intoc_source intoc_source {original} {_number(ohms)}")
        if load is not None:
            node, farads = load
            node = node.lower()
            if node not in self.nodes():
                raise NetlistError(f"node {node} is not in the netlist")
            if "c_intoc_load" in self._by_name:
                raise NetlistError("the name c_intoc_load is already in use")
            added.append(f"c_intoc_load {node} 0 {_number(farads)}")

        lines = [self.title]
        for card in self._cards:
            if card.keyword in DROPPED_CARDS:
                continue
            lines.append(replaced.get(id(card), card.text))
        lines += added
        lines += list(extra_cards)
        return "\n".join(lines) + "\n"


def _number(value):
    if isinstance(value, str):
        return value
    return format(float(value), ".12g")


def _pdk_root():
    from .ngspice import pdk_root
    return pdk_root().resolve()


def parse_text(text: str, folder: Path) -> Netlist:
    reader = _Reader(_pdk_root())
    title = reader.read(text, "<text>", Path(folder), top=True)
    return Netlist(title, reader)


def parse(path: str | Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    reader = _Reader(_pdk_root())
    reader.open_files.append((path.resolve(), None))
    title = reader.read(path.read_text(errors="replace"), str(path), path.resolve().parent, top=True)
    return Netlist(title, reader)
