import json
import re
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

DECK = Path("libs.tech/klayout/tech/drc")
RUNSET = "ihp-sg13g2.drc"
SETTINGS = "rule_decks/sg13g2_tech_default.json"
EXTRA_RULES = "rule_decks/sg13g2_maximal.drc"

INCLUDE = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.MULTILINE)

# A description states its value last: "... = 0.45", "... is 0.62 um", "...: 0.15 µm.",
# or "(... drawing grid of 5 nm)".
STATED_VALUE = re.compile(
    r"(?:=|:|\bis|\bof)\s*(?P<number>-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*"
    r"(?P<unit>\.?(?:nm|um|µm|μm))?²?\s*\)?\s*\.?\s*$"
)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Report:
    rule: str
    value: float | None
    source: str


class Deck(Mapping):
    """Rule name to value in um, as the kit's DRC deck reports it.

    A rule reported by both the main runset and sg13g2_maximal.drc keeps every report;
    reports() gives them all, and the mapping gives the first (the main runset's).
    """

    def __init__(self, reports):
        self._reports = {}
        for report in reports:
            known = self._reports.setdefault(report.rule, [])
            if all((report.value, report.source) != (other.value, other.source) for other in known):
                known.append(report)

    def __getitem__(self, rule):
        return self._reports[rule][0].value

    def __iter__(self):
        return iter(self._reports)

    def __len__(self):
        return len(self._reports)

    def reports(self, rule):
        return list(self._reports[rule])

    def disagreements(self):
        return {
            rule: list(reports)
            for rule, reports in self._reports.items()
            if len({report.value for report in reports}) > 1
        }


def read_deck(kit_root):
    kit_root = Path(kit_root)
    if not kit_root.is_dir():
        raise DeckError(f"kit {kit_root} does not exist")
    folder = kit_root / DECK
    if not folder.is_dir():
        raise DeckError(f"kit {kit_root} has no KLayout DRC deck: {folder} does not exist")

    runset = folder / RUNSET
    text = _text(runset, folder)
    if SETTINGS not in text:
        raise DeckError(f"{runset} no longer loads its values from {SETTINGS}")
    includes = INCLUDE.findall(text)
    if not includes:
        raise DeckError(f"{runset} includes no rule files")

    # The runset merges the optional tech JSON under the default one (defaults win),
    # so the default table alone gives every value the rule files read.
    interpreter = Interpreter(_settings(folder / SETTINGS, folder))
    for include in includes:
        interpreter.read(folder / include, folder)
    interpreter.check_reached()
    main = interpreter.reports
    if not main:
        raise DeckError(f"{runset} and its rule files report no rules")

    extra = _extra_rules(folder / EXTRA_RULES, folder)
    if not extra:
        raise DeckError(f"{folder / EXTRA_RULES} reports no rules")
    return Deck(main + extra)


def _text(path, folder):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeckError(f"deck file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read deck file {path}: {error}") from None


def _settings(path, folder):
    try:
        data = json.loads(_text(path, folder))
    except json.JSONDecodeError as error:
        raise DeckError(f"cannot parse {path}: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise DeckError(f"{path} has no drc_rules table")
    return Settings(path, table)


def _extra_rules(path, folder):
    source = str(path.relative_to(folder))
    tokens = Lexer(_text(path, folder), source).tokens()
    _statements(tokens)

    # these rules are written out by hand: name and description are plain strings
    reports = []
    for position in _output_calls(tokens):
        call = tokens[position]
        where = f"{source}:{call.line}"
        arguments = tokens[position + 2 : position + 6]
        shape = [token.kind if token.kind != "op" else token.text for token in arguments]
        if shape != ["string", ",", "string", ")"] or not all(
            _plain(token) for token in arguments[::2]
        ):
            raise DeckError(f"{where}: expected output(\"rule\", \"description\") with plain strings")
        name, description = arguments[0].parts[0], arguments[2].parts[0]
        reports.append(Report(name, _stated_value([description], [], where), where))
    return reports


def _plain(token):
    return all(isinstance(part, str) for part in token.parts)


def _output_calls(tokens):
    for position in range(1, len(tokens) - 1):
        token = tokens[position]
        if (
            token.kind == "name"
            and token.text == "output"
            and tokens[position - 1].text in (".", "&.")
            and tokens[position + 1].text == "("
        ):
            yield position


def _stated_value(pieces, chain, where):
    settings = [piece for piece in pieces if isinstance(piece, Number) and piece.setting]
    if settings:
        return float(settings[-1].value)

    # a check such as ongrid(grid) names its value only as an argument
    distinct = {float(number.value) for number in chain}
    if len(distinct) == 1:
        return distinct.pop()

    text = "".join(_render(piece) for piece in pieces)
    match = STATED_VALUE.search(text)
    if not match:
        return None
    value = float(match["number"])
    if match["unit"] and match["unit"].lstrip(".") == "nm":
        value /= 1000
    return value


def _render(piece):
    if isinstance(piece, str):
        return piece
    if isinstance(piece, Number):
        return _format(piece.value)
    return "\u2039measured\u203a"


def _format(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


# values


@dataclass(frozen=True)
class Number:
    value: int | float
    setting: bool = False


class Measured:
    def __repr__(self):
        return "MEASURED"


# something the layout decides at run time: a layer, a count, a condition
MEASURED = Measured()


@dataclass(frozen=True)
class Unknown:
    name: str


@dataclass(frozen=True)
class Settings:
    path: Path
    table: dict

    def get(self, key, token):
        if not isinstance(key, str):
            raise DeckError(f"{_where(token)}: drc_rules is read with a key that is not a string")
        if key not in self.table:
            raise DeckError(f"{_where(token)}: drc_rules['{key}'] is not in {self.path.name}")
        value = self.table[key]
        if isinstance(value, bool) or not isinstance(value, int | float | str):
            raise DeckError(f"{_where(token)}: drc_rules['{key}'] is {value!r}, not a number")
        if isinstance(value, str):
            return value
        return Number(value, setting=True)


def _where(token):
    return f"{token.source}:{token.line}"


# lexer


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    source: str
    line: int
    column: int
    parts: tuple = ()


KEYWORDS = {
    "and", "begin", "break", "case", "class", "def", "defined?", "do", "else", "elsif",
    "end", "ensure", "for", "if", "in", "module", "next", "not", "or", "redo", "rescue",
    "retry", "return", "then", "undef", "unless", "until", "when", "while", "yield",
}

OPERATORS = sorted(
    [
        "**=", "<=>", "===", "...", "<<=", ">>=", "&&=", "||=",
        "**", "==", "!=", ">=", "<=", "&&", "||", "<<", ">>", "+=", "-=", "*=", "/=",
        "%=", "|=", "&=", "^=", "=~", "!~", "::", "..", "->", "=>", "&.",
        "+", "-", "*", "/", "%", "=", "<", ">", "!", "&", "|", "^", "~", "?", ":",
        ",", ".", ";", "(", ")", "[", "]", "{", "}",
    ],
    key=len,
    reverse=True,
)

NAME = re.compile(r"(?:\$|@@?)?[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"\d[\d_]*(?:\.\d[\d_]*)?(?:[eE][-+]?\d+)?")
ESCAPES = {"n": "\n", "t": "\t", "r": "\r", "s": " ", "0": "\0", "e": "\x1b"}
PAIRS = {"[": "]", "(": ")", "{": "}", "<": ">"}


class Lexer:
    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.position = 0
        self.line = 1
        self.line_start = 0

    def tokens(self):
        return self._lex(closing=None)

    def fail(self, message):
        raise DeckError(f"{self.source}:{self.line}: {message}")

    def _token(self, kind, text, start, parts=()):
        return Token(kind, text, self.source, self.line, start - self.line_start + 1, parts)

    def _newline(self):
        self.line += 1
        self.line_start = self.position

    def _lex(self, closing):
        tokens = []
        braces = 0
        text = self.text
        while True:
            if self.position >= len(text):
                if closing:
                    self.fail("unterminated string interpolation")
                return tokens
            char = text[self.position]
            following = text[self.position + 1 : self.position + 2]
            start = self.position
            previous = tokens[-1] if tokens else None

            if char in " \t\r":
                self.position += 1
            elif char == "\\" and following == "\n":
                self.position += 2
                self._newline()
            elif char == "\n":
                tokens.append(self._token("newline", "\n", start))
                self.position += 1
                self._newline()
            elif char == "#":
                end = text.find("\n", self.position)
                self.position = len(text) if end < 0 else end
            elif char == "=" and self.position == self.line_start and text.startswith("=begin", start):
                self._skip_block_comment()
            elif text.startswith("__END__", start) and self.position == self.line_start:
                self.position = len(text)
            elif char == "}" and closing and braces == 0:
                self.position += 1
                return tokens
            elif char.isdigit():
                match = NUMBER.match(text, start)
                self.position = match.end()
                tokens.append(self._token("number", match.group(), start))
            elif char.isalpha() or char in "_$@":
                tokens.append(self._name(start))
            elif char == "'":
                tokens.append(self._single_quoted(start))
            elif char == '"':
                tokens.append(self._double_quoted(start))
            elif char == ":" and following == '"' and not _value_like(previous):
                self.position += 1
                string = self._double_quoted(start)
                tokens.append(self._token("symbol", ":" + "".join(map(str, string.parts)), start))
            elif char == ":" and (following.isalpha() or following == "_") and (
                not _value_like(previous) or text[start - 1] in " \t(,"
            ):
                match = NAME.match(text, start + 1)
                self.position = match.end()
                tokens.append(self._token("symbol", ":" + match.group(), start))
            elif char == "%" and following in "wWiI" and text[start + 2 : start + 3] in PAIRS:
                tokens.append(self._words(start))
            elif char == "%" and not _value_like(previous) and following and not following.isspace():
                self.fail("percent literals other than %w[] are not supported")
            elif char == "/" and not _value_like(previous):
                tokens.append(self._regex(start))
            elif char == "`":
                self.fail("backtick commands are not supported")
            elif text.startswith("<<", start) and not _value_like(previous) and _heredoc(text[start + 2 : start + 3]):
                self.fail("heredocs are not supported")
            else:
                operator = next((op for op in OPERATORS if text.startswith(op, start)), None)
                if operator is None:
                    self.fail(f"unexpected character {char!r}")
                if closing and operator == "{":
                    braces += 1
                elif closing and operator == "}":
                    braces -= 1
                self.position += len(operator)
                tokens.append(self._token("op", operator, start))

    def _skip_block_comment(self):
        end = self.text.find("\n=end", self.position)
        if end < 0:
            self.fail("=begin without =end")
        self.line += self.text.count("\n", self.position, end + 1)
        stop = self.text.find("\n", end + 1)
        self.position = len(self.text) if stop < 0 else stop
        self.line_start = self.text.rfind("\n", 0, self.position) + 1

    def _name(self, start):
        match = NAME.match(self.text, start)
        if not match:
            self.fail(f"unexpected character {self.text[start]!r}")
        end = match.end()
        suffix = self.text[end : end + 1]
        if suffix in ("?", "!") and self.text[end + 1 : end + 2] not in ("=", ":") and not match.group().startswith(("$", "@")):
            end += 1
        self.position = end
        return self._token("name", self.text[start:end], start)

    def _single_quoted(self, start):
        line, line_start = self.line, self.line_start
        self.position += 1
        characters = []
        while True:
            if self.position >= len(self.text):
                self.line, self.line_start = line, line_start
                self.fail("unterminated string")
            char = self.text[self.position]
            following = self.text[self.position + 1 : self.position + 2]
            if char == "\\" and following in ("\\", "'"):
                characters.append(following)
                self.position += 2
                continue
            self.position += 1
            if char == "'":
                break
            characters.append(char)
            if char == "\n":
                self._newline()
        return Token("string", self.text[start : self.position], self.source, line, start - line_start + 1, ("".join(characters),))

    def _double_quoted(self, start):
        line, line_start = self.line, self.line_start
        self.position += 1
        parts = []
        characters = []
        while True:
            if self.position >= len(self.text):
                self.line, self.line_start = line, line_start
                self.fail("unterminated string")
            char = self.text[self.position]
            following = self.text[self.position + 1 : self.position + 2]
            if char == "\\":
                characters.append(ESCAPES.get(following, following))
                self.position += 2
            elif char == '"':
                self.position += 1
                break
            elif char == "#" and following == "{":
                if characters:
                    parts.append("".join(characters))
                    characters = []
                self.position += 2
                parts.append(tuple(self._lex(closing="}")))
            else:
                characters.append(char)
                self.position += 1
                if char == "\n":
                    self._newline()
        if characters or not parts:
            parts.append("".join(characters))
        return Token("string", self.text[start : self.position], self.source, line, start - line_start + 1, tuple(parts))

    def _words(self, start):
        opening = self.text[start + 2]
        end = self.text.find(PAIRS[opening], start + 3)
        if end < 0:
            self.fail("unterminated word list")
        body = self.text[start + 3 : end]
        token = self._token("words", self.text[start : end + 1], start, tuple(body.split()))
        self.line += body.count("\n")
        self.position = end + 1
        if "\n" in body:
            self.line_start = self.text.rfind("\n", 0, end) + 1
        return token

    def _regex(self, start):
        position = start + 1
        in_class = False
        while True:
            if position >= len(self.text) or self.text[position] == "\n":
                self.fail("unterminated regular expression")
            char = self.text[position]
            if char == "\\":
                position += 2
                continue
            if char == "[":
                in_class = True
            elif char == "]":
                in_class = False
            elif char == "/" and not in_class:
                break
            position += 1
        position += 1
        while position < len(self.text) and self.text[position] in "imxo":
            position += 1
        self.position = position
        return self._token("regex", self.text[start:position], start)


def _heredoc(marker):
    return bool(marker) and (marker in "~-'\"" or marker.isupper())


def _value_like(token):
    if token is None:
        return False
    if token.kind in ("number", "string", "words", "symbol", "regex"):
        return True
    if token.kind == "name":
        return token.text not in KEYWORDS
    return token.kind == "op" and token.text in (")", "]", "}")


# statements and blocks


CONTINUING = {
    ",", ".", "&.", "+", "-", "*", "/", "%", "**", "=", "==", "!=", "<", ">", "<=", ">=",
    "&&", "||", "+=", "-=", "*=", "/=", "||=", "&&=", "<<", "=>", "?", ":", "=~", "..", "::",
}
CLOSING = {"(": ")", "[": "]", "{": "}"}
OPENERS = {"if", "unless", "while", "until", "case", "def", "class", "module", "begin", "for"}
BRANCHES = {"elsif", "else", "when", "rescue", "ensure"}
MODIFIERS = {"if", "unless", "while", "until", "rescue"}
ASSIGNMENTS = {"=", "+=", "-=", "*=", "/=", "%=", "**=", "||=", "&&=", "<<=", ">>=", "|=", "&="}


def _statements(tokens):
    statements = []
    current = []
    brackets = []
    for position, token in enumerate(tokens):
        if token.kind == "op" and token.text in CLOSING:
            brackets.append(token)
        elif token.kind == "op" and token.text in CLOSING.values():
            if not brackets or CLOSING[brackets[-1].text] != token.text:
                raise DeckError(f"{_where(token)}: unbalanced {token.text!r}")
            brackets.pop()
        if token.kind == "newline" or (token.text == ";" and token.kind == "op" and not brackets):
            if brackets or _continues(current) or _dot_follows(tokens, position):
                continue
            if current:
                statements.append(current)
                current = []
            continue
        current.append(token)
    if brackets:
        raise DeckError(f"{_where(brackets[-1])}: {brackets[-1].text!r} is never closed")
    if current:
        statements.append(current)
    return statements


def _continues(statement):
    if not statement:
        return False
    last = statement[-1]
    if last.kind == "op":
        return last.text in CONTINUING
    return last.kind == "name" and last.text in ("and", "or", "not")


def _dot_follows(tokens, position):
    for token in tokens[position + 1 :]:
        if token.kind != "newline":
            return token.kind == "op" and token.text in (".", "&.")
    return False


@dataclass
class Block:
    kind: str
    header: list
    body: list = field(default_factory=list)
    parameters: list = field(default_factory=list)


def _nest(statements):
    root = []
    stack = [root]
    openings = []
    for statement in statements:
        first = statement[0]
        keyword = first.text if first.kind == "name" else None
        if keyword == "end":
            if len(statement) > 1:
                raise DeckError(f"{_where(first)}: code after 'end' is not supported")
            if len(stack) == 1:
                raise DeckError(f"{_where(first)}: 'end' without an opening statement")
            stack.pop()
            openings.pop()
            continue
        if keyword in BRANCHES:
            if len(stack) == 1:
                raise DeckError(f"{_where(first)}: '{keyword}' outside a block")
            continue
        _check_inline_blocks(statement)
        if keyword in OPENERS:
            block = Block(keyword, statement)
        elif (do := _do_position(statement)) is not None:
            block = Block("do", statement[:do], parameters=_block_parameters(statement[do + 1 :], first))
        else:
            stack[-1].append(statement)
            continue
        stack[-1].append(block)
        stack.append(block.body)
        openings.append(first)
    if openings:
        raise DeckError(f"{_where(openings[-1])}: block opened here is never closed")
    return root


def _check_inline_blocks(statement):
    depth = 0
    for position, token in enumerate(statement):
        if token.kind == "op" and token.text in CLOSING:
            depth += 1
        elif token.kind == "op" and token.text in CLOSING.values():
            depth -= 1
        if token.kind != "name" or position == 0 or statement[position - 1].text in (".", "&.", "::"):
            continue
        if token.text == "end" or (depth == 0 and token.text in OPENERS - MODIFIERS):
            raise DeckError(f"{_where(token)}: '{token.text}' inside a statement is not supported")


def _do_position(statement):
    depth = 0
    for position, token in enumerate(statement):
        if token.kind == "op" and token.text in CLOSING:
            depth += 1
        elif token.kind == "op" and token.text in CLOSING.values():
            depth -= 1
        elif depth == 0 and token.kind == "name" and token.text == "do" and position > 0:
            if statement[position - 1].text not in (".", "&."):
                return position
    return None


def _block_parameters(tokens, first):
    if not tokens:
        return []
    if tokens[0].text != "|" or tokens[-1].text != "|":
        raise DeckError(f"{_where(first)}: cannot read the block parameters after 'do'")
    parameters, rest = _parameter_list(tokens[1:-1], first)
    if rest:
        raise DeckError(f"{_where(first)}: cannot read the block parameters after 'do'")
    return parameters


def _parameter_list(tokens, first):
    parameters = []
    while tokens:
        token = tokens[0]
        if token.text == "(":
            nested, tokens = _parameter_list(tokens[1:], first)
            if not tokens or tokens[0].text != ")":
                raise DeckError(f"{_where(first)}: cannot read the block parameters")
            parameters.append(tuple(nested))
            tokens = tokens[1:]
        elif token.text in ("*", "&") and len(tokens) > 1 and tokens[1].kind == "name":
            parameters.append(tokens[1].text)
            tokens = tokens[2:]
        elif token.kind == "name":
            parameters.append(token.text)
            tokens = tokens[1:]
        elif token.text == ")":
            return parameters, tokens
        elif token.text == ";":
            return parameters, []
        else:
            raise DeckError(f"{_where(first)}: cannot read the block parameters")
        if tokens and tokens[0].text == ",":
            tokens = tokens[1:]
    return parameters, tokens


# interpreter


class Scope:
    def __init__(self, parent=None):
        self.names = {}
        self.parent = parent

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.names:
                return True, scope.names[name]
            scope = scope.parent
        return False, None

    def bind(self, name, value):
        scope = self
        while scope is not None:
            if name in scope.names:
                scope.names[name] = value
                return
            scope = scope.parent
        self.names[name] = value


@dataclass
class Method:
    name: str
    parameters: list
    body: list


ITERATORS = {
    "each", "each_with_index", "each_pair", "map", "collect", "flat_map", "filter_map",
    "select", "reject", "each_value", "each_key",
}


class Interpreter:
    """Runs the rule files far enough to name every rule and find its value.

    Every branch of every condition runs, loops over lists and hashes written in the
    deck run once per element, and anything the layout decides is MEASURED. Names the
    reader never saw bound are Unknown; a rule whose name or value needs one is an error.
    """

    def __init__(self, settings):
        self.scope = Scope()
        self.scope.names["drc_rules"] = settings
        self.constants = {}
        self.globals = {}
        self.methods = {}
        self.reports = []
        self.calls = set()
        self.reached = set()
        self.depth = 0

    def read(self, path, folder):
        source = str(path.relative_to(folder))
        tokens = Lexer(_text(path, folder), source).tokens()
        for position in _output_calls(tokens):
            token = tokens[position]
            self.calls.add((token.source, token.line, token.column))
        self.execute(_nest(_statements(tokens)), self.scope)

    def check_reached(self):
        missed = sorted(self.calls - self.reached)
        if missed:
            where = ", ".join(f"{source}:{line}" for source, line, _ in missed[:5])
            raise DeckError(f"the reader never reaches the rule output at {where}")

    def execute(self, nodes, scope):
        for node in nodes:
            if not isinstance(node, Block):
                self.statement(node, scope)
            elif node.kind == "def":
                self.define(node)
            elif node.kind in ("class", "module"):
                continue
            elif node.kind == "do":
                self.statement(node.header, scope, node)
            elif node.kind == "for":
                raise DeckError(f"{_where(node.header[0])}: 'for' loops are not supported")
            else:
                self.execute(node.body, scope)

    def statement(self, tokens, scope, block=None):
        first = tokens[0]
        if first.kind == "name" and first.text in ("next", "break", "redo", "retry", "return"):
            # every path is explored, so a jump changes nothing the reader needs
            if block is not None:
                raise DeckError(f"{_where(first)}: a block after '{first.text}' is not supported")
            return
        tokens = _without_modifier(tokens)
        targets, operator, expression = _assignment(tokens)
        value = Evaluation(self, scope, expression, block).run()
        if operator is None:
            return
        if len(targets) > 1:
            for target in targets:
                self.assign(target, MEASURED, scope)
            return
        if not targets:
            return
        target = targets[0]
        if operator != "=":
            current = self.lookup(target, scope, first)
            if operator in ("||=", "&&="):
                value = value if isinstance(current, Unknown) else MEASURED
            else:
                value = self.binary(operator[:-1], current, value, first)
        self.assign(target, value, scope)

    def assign(self, name, value, scope):
        if name.startswith("$"):
            self.globals[name] = value
        elif name.startswith("@"):
            return
        elif name[0].isupper():
            self.constants[name] = value
        else:
            scope.bind(name, value)

    def lookup(self, name, scope, token):
        if name.startswith("$"):
            return self.globals.get(name, Unknown(name))
        if name.startswith("@"):
            return Unknown(name)
        found, value = scope.find(name)
        if found:
            return value
        if name in self.constants:
            return self.constants[name]
        if name in self.methods:
            return self.call(self.methods[name], [], {}, token)
        return Unknown(name)

    def define(self, block):
        header = block.header[1:]
        if len(header) >= 3 and header[1].text == ".":
            header = header[2:]
        if not header or header[0].kind != "name":
            raise DeckError(f"{_where(block.header[0])}: cannot read this method definition")
        name = header[0].text
        rest = header[1:]
        if rest and rest[0].text == "(":
            if rest[-1].text != ")":
                raise DeckError(f"{_where(block.header[0])}: cannot read the parameters of {name}")
            rest = rest[1:-1]
        parameters = []
        for piece in _split(rest, ","):
            if not piece:
                continue
            if piece[0].text in ("*", "**", "&"):
                parameters.append((piece[0].text, piece[1].text if len(piece) > 1 else "", None))
            elif len(piece) == 1 and piece[0].kind == "name":
                parameters.append(("", piece[0].text, None))
            elif len(piece) > 2 and piece[0].kind == "name" and piece[1].text in ("=", ":"):
                parameters.append((piece[1].text, piece[0].text, piece[2:]))
            elif len(piece) == 2 and piece[0].kind == "name" and piece[1].text == ":":
                parameters.append((":", piece[0].text, None))
            else:
                raise DeckError(f"{_where(piece[0])}: cannot read the parameters of {name}")
        self.methods[name] = Method(name, parameters, block.body)

    def call(self, method, positional, keywords, token):
        if self.depth > 40:
            raise DeckError(f"{_where(token)}: {method.name} calls itself too deeply")
        scope = Scope()
        remaining = list(positional)
        for kind, name, default in method.parameters:
            if kind == "*":
                value, remaining = list(remaining), []
            elif kind in ("**", "&"):
                value = MEASURED
            elif kind == ":":
                value = keywords.get(name, Unknown(name))
                if name not in keywords and default is not None:
                    value = Evaluation(self, scope, default).run()
            elif remaining:
                value = remaining.pop(0)
            elif default is not None:
                value = Evaluation(self, scope, default).run()
            else:
                value = Unknown(name)
            if name:
                scope.names[name] = value
        self.depth += 1
        try:
            self.execute(method.body, scope)
        finally:
            self.depth -= 1
        return MEASURED

    def run_block(self, block, values, scope):
        inner = Scope(scope)
        _bind_parameters(block.parameters, values, inner)
        self.execute(block.body, inner)

    def output(self, receiver_chain, positional, keywords, description, token):
        where = _where(token)
        self.reached.add((token.source, token.line, token.column))
        if not 1 <= len(positional) <= 2 or keywords:
            raise DeckError(f"{where}: expected output(rule, description)")
        name = positional[0]
        if not isinstance(name, str):
            raise DeckError(f"{where}: cannot resolve the rule name of this output")
        pieces = description if description is not None else []
        if description is None and len(positional) == 2:
            text = positional[1]
            if not isinstance(text, str):
                raise DeckError(f"{where}: cannot resolve the description of rule {name}")
            pieces = [text]
        for piece in pieces:
            if isinstance(piece, Unknown):
                raise DeckError(
                    f"{where}: the description of rule {name} uses {piece.name}, which the reader cannot resolve"
                )
        chain = [number for number in receiver_chain if number.setting]
        self.reports.append(Report(name, _stated_value(pieces, chain, where), where))

    def binary(self, operator, left, right, token):
        for value in (left, right):
            if isinstance(value, Unknown):
                return value
        if left is MEASURED or right is MEASURED:
            return MEASURED
        if isinstance(left, Number) and isinstance(right, Number):
            return _arithmetic(operator, left, right, token)
        if operator == "+" and isinstance(left, str) and isinstance(right, str):
            return left + right
        if operator == "+" and isinstance(left, list) and isinstance(right, list):
            return left + right
        if operator == "<<" and isinstance(left, list):
            left.append(right)
            return left
        if operator == "*" and isinstance(left, str) and isinstance(right, Number):
            return left * int(right.value)
        return MEASURED


def _arithmetic(operator, left, right, token):
    setting = left.setting or right.setting
    a, b = left.value, right.value
    try:
        if operator == "+":
            result = a + b
        elif operator == "-":
            result = a - b
        elif operator == "*":
            result = a * b
        elif operator == "/":
            result = a // b if isinstance(a, int) and isinstance(b, int) else a / b
        elif operator == "%":
            result = a % b
        elif operator == "**":
            result = a**b
        else:
            return MEASURED
    except ZeroDivisionError:
        raise DeckError(f"{_where(token)}: division by zero") from None
    return Number(result, setting)


def _bind_parameters(parameters, values, scope):
    if len(parameters) > 1 and len(values) == 1:
        value = values[0]
        if isinstance(value, list):
            values = value
        elif isinstance(value, Measured | Unknown):
            values = [value] * len(parameters)
    for position, parameter in enumerate(parameters):
        value = values[position] if position < len(values) else None
        if isinstance(parameter, tuple):
            if isinstance(value, Measured | Unknown):
                nested = [value]
            elif isinstance(value, list):
                nested = [value]
            else:
                nested = [[value]]
            _bind_parameters(list(parameter), nested, scope)
        else:
            scope.names[parameter] = value


def _without_modifier(tokens):
    depth = 0
    for position, token in enumerate(tokens):
        if token.kind == "op" and token.text in CLOSING:
            depth += 1
        elif token.kind == "op" and token.text in CLOSING.values():
            depth -= 1
        elif (
            depth == 0
            and position > 0
            and token.kind == "name"
            and token.text in MODIFIERS
            and tokens[position - 1].text not in (".", "&.")
        ):
            return tokens[:position]
    return tokens


def _assignment(tokens):
    depth = 0
    for position, token in enumerate(tokens):
        if token.kind == "op" and token.text in CLOSING:
            depth += 1
        elif token.kind == "op" and token.text in CLOSING.values():
            depth -= 1
        elif depth == 0 and token.kind == "op" and token.text in ASSIGNMENTS:
            left = tokens[:position]
            names = [piece[0].text for piece in _split(left, ",") if len(piece) == 1 and piece[0].kind == "name"]
            simple = len(names) == len(_split(left, ","))
            return (names if simple else []), token.text, tokens[position + 1 :]
        elif depth == 0 and token.kind == "op" and token.text == "?":
            break
    return [], None, tokens


def _split(tokens, separator):
    pieces = [[]]
    depth = 0
    for token in tokens:
        if token.kind == "op" and token.text in CLOSING:
            depth += 1
        elif token.kind == "op" and token.text in CLOSING.values():
            depth -= 1
        if depth == 0 and token.kind == "op" and token.text == separator:
            pieces.append([])
        else:
            pieces[-1].append(token)
    return pieces if any(pieces) else []


BINARY = {
    "or": 1, "and": 1,
    "..": 4, "...": 4,
    "||": 5, "&&": 6,
    "==": 8, "!=": 8, "=~": 8, "!~": 8, "===": 8, "<=>": 8,
    "<": 9, "<=": 9, ">": 9, ">=": 9,
    "|": 10, "^": 10, "&": 11,
    "<<": 12, ">>": 12,
    "+": 13, "-": 13,
    "*": 14, "/": 14, "%": 14,
    "**": 16,
}
TERNARY = 3


class Evaluation:
    def __init__(self, interpreter, scope, tokens, block=None):
        self.interpreter = interpreter
        self.scope = scope
        self.tokens = [token for token in tokens if token.kind != "newline"]
        self.position = 0
        self.block = block

    def run(self):
        if not self.tokens:
            if self.block is not None:
                raise DeckError(f"{_where(self.block.header[0])}: a block with nothing to call")
            return None
        value = self.expression()
        if self.position < len(self.tokens):
            self.fail(f"cannot read {self.tokens[self.position].text!r} here")
        if self.block is not None:
            # a block handed to something the reader does not model runs once
            self.interpreter.run_block(self.block, [MEASURED], self.scope)
        return value

    def fail(self, message, token=None):
        token = token or (self.tokens[self.position] if self.position < len(self.tokens) else self.tokens[-1])
        raise DeckError(f"{_where(token)}: {message}")

    def peek(self, offset=0):
        position = self.position + offset
        return self.tokens[position] if position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of statement")
        self.position += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.text != text or token.kind not in ("op", "name"):
            self.fail(f"expected {text!r}, found {token.text!r}", token)
        return token

    def at(self, text, offset=0):
        token = self.peek(offset)
        return token is not None and token.kind == "op" and token.text == text

    def expression(self, floor=0):
        left = self.unary()
        while True:
            token = self.peek()
            if token is None:
                return left
            if token.kind == "op" and token.text == "?" and floor <= TERNARY:
                self.take()
                first = self.expression(TERNARY + 1)
                self.expect(":")
                second = self.expression(TERNARY)
                left = first if first == second and not isinstance(first, list | dict) else MEASURED
                continue
            is_operator = token.kind == "op" or (token.kind == "name" and token.text in ("and", "or"))
            precedence = BINARY.get(token.text) if is_operator else None
            if precedence is None or precedence < floor:
                return left
            self.take()
            right = self.expression(precedence if token.text == "**" else precedence + 1)
            left = self.interpreter.binary(token.text, left, right, token)

    def unary(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of statement")
        if token.kind == "op" and token.text == "-":
            self.take()
            value = self.expression(15)
            if isinstance(value, Number):
                return Number(-value.value, value.setting)
            return value if isinstance(value, Unknown) else MEASURED
        if token.kind == "op" and token.text == "+":
            self.take()
            return self.expression(15)
        if token.kind == "op" and token.text in ("!", "~"):
            self.take()
            self.expression(17)
            return MEASURED
        if token.kind == "name" and token.text == "not":
            self.take()
            self.expression(2)
            return MEASURED
        if token.kind == "name" and token.text == "defined?":
            self.take()
            self.expression(17)
            return MEASURED
        return self.postfix(self.primary())

    def primary(self):
        token = self.take()
        if token.kind == "number":
            text = token.text.replace("_", "")
            return Number(float(text) if any(c in text for c in ".eE") else int(text))
        if token.kind == "string":
            return self.string(token)
        if token.kind == "words":
            return list(token.parts)
        if token.kind == "symbol":
            return token.text
        if token.kind == "regex":
            return MEASURED
        if token.kind == "op":
            if token.text == "(":
                value = self.expression() if not self.at(")") else None
                self.expect(")")
                return value
            if token.text == "[":
                values, _ = self.arguments("]")
                return values
            if token.text == "{":
                return self.hash()
            if token.text == "::":
                self.take()
                return MEASURED
            self.fail(f"cannot read {token.text!r} here", token)
        return self.name(token)

    def name(self, token):
        text = token.text
        if text == "nil":
            return None
        if text in ("true", "false"):
            return text == "true"
        if text in ("self", "__FILE__", "__dir__", "__method__", "binding"):
            return MEASURED
        if text in KEYWORDS:
            self.fail(f"cannot read {text!r} here", token)
        interpreter = self.interpreter
        if self.at("(") and self.peek().column == token.column + len(text):
            self.take()
            positional, keywords = self.arguments(")")
            return self.invoke(token, positional, keywords)
        found, value = self.scope.find(text)
        if found:
            return value
        if self._command_argument_follows():
            positional, keywords = self.arguments(None)
            return self.invoke(token, positional, keywords)
        return interpreter.lookup(text, self.scope, token)

    def _command_argument_follows(self):
        token = self.peek()
        return token is not None and token.kind in ("string", "number", "symbol", "words")

    def invoke(self, token, positional, keywords):
        block = self.take_block()
        method = self.interpreter.methods.get(token.text)
        if method is not None:
            value = self.interpreter.call(method, positional, keywords, token)
        else:
            value = MEASURED
        if block is not None:
            self.interpreter.run_block(block, [MEASURED], self.scope)
        return value

    def take_block(self):
        if self.at("{"):
            self.skip_braces()
            return None
        if self.block is not None and self.position == len(self.tokens):
            block, self.block = self.block, None
            return block
        return None

    def skip_braces(self):
        depth = 0
        while True:
            token = self.take()
            if token.kind == "op" and token.text == "{":
                depth += 1
            elif token.kind == "op" and token.text == "}":
                depth -= 1
                if depth == 0:
                    return

    def postfix(self, value):
        chain = []
        while True:
            if self.at(".") or self.at("&."):
                self.take()
                if self.at("("):
                    self.take()
                    self.arguments(")")
                    value = MEASURED
                    continue
                name = self.take()
                if name.kind != "name":
                    self.fail(f"expected a method name, found {name.text!r}", name)
                positional, keywords, description = [], {}, None
                if self.at("(") and self.peek().column == name.column + len(name.text):
                    self.take()
                    start = self.position
                    positional, keywords = self.arguments(")")
                    if name.text == "output":
                        description = self.description(start)
                elif self._command_argument_follows():
                    positional, keywords = self.arguments(None)
                if name.text == "output":
                    self.interpreter.output(chain, positional, keywords, description, name)
                    value = MEASURED
                    self.take_block()
                    continue
                chain.extend(
                    number for number in [*positional, *keywords.values()] if isinstance(number, Number)
                )
                value = self.method(value, name, positional, keywords, self.take_block())
            elif self.at("["):
                token = self.take()
                positional, _ = self.arguments("]")
                value = self.index(value, positional, token)
            elif self.at("::"):
                self.take()
                self.take()
                value = MEASURED
            else:
                return value

    def description(self, start):
        """The pieces of a description written as one string, each interpolation evaluated."""
        pieces = _split(self.tokens[start : self.position - 1], ",")
        if len(pieces) < 2 or len(pieces[1]) != 1 or pieces[1][0].kind != "string":
            return None
        return self.pieces(pieces[1][0])

    def pieces(self, token):
        pieces = []
        for part in token.parts:
            if isinstance(part, str):
                pieces.append(part)
                continue
            value = Evaluation(self.interpreter, self.scope, part).run() if part else ""
            if value is None:
                value = ""
            elif isinstance(value, list | dict | Settings):
                value = MEASURED
            elif isinstance(value, bool):
                value = _format(value)
            pieces.append(value)
        return pieces

    def string(self, token):
        pieces = self.pieces(token)
        for piece in pieces:
            if isinstance(piece, Unknown):
                return piece
            if piece is MEASURED:
                return MEASURED
        return "".join(_render(piece) for piece in pieces)

    def arguments(self, closing):
        positional = []
        keywords = {}
        while True:
            if closing is None and self.peek() is None:
                return positional, keywords
            if closing is not None and self.at(closing):
                self.take()
                return positional, keywords
            token = self.peek()
            if token.kind == "op" and token.text in ("*", "**", "&"):
                self.take()
                value = self.expression(TERNARY)
                positional.append(MEASURED if token.text != "*" else value)
            elif token.kind == "name" and self.at(":", 1) and self.peek(1).column == token.column + len(token.text):
                self.take()
                self.take()
                keywords[token.text] = self.expression(TERNARY)
            else:
                value = self.expression(TERNARY)
                if self.at("=>"):
                    self.take()
                    keywords[_key(value)] = self.expression(TERNARY)
                else:
                    positional.append(value)
            if self.at(","):
                self.take()
            elif closing is None and self.peek() is not None:
                self.fail(f"cannot read {self.peek().text!r} here")
            elif closing is not None and not self.at(closing):
                self.fail(f"expected ',' or {closing!r}")

    def hash(self):
        positional, keywords = self.arguments("}")
        if positional:
            self.fail("cannot read this hash")
        return keywords

    def index(self, value, positional, token):
        if isinstance(value, Unknown) or value is MEASURED:
            return value
        if len(positional) != 1:
            return MEASURED
        key = positional[0]
        if isinstance(value, Settings):
            return value.get(key, token)
        if isinstance(value, list) and isinstance(key, Number) and isinstance(key.value, int):
            return value[key.value] if -len(value) <= key.value < len(value) else None
        if isinstance(value, dict):
            return value.get(_key(key))
        return MEASURED

    def method(self, receiver, token, positional, keywords, block):
        name = token.text
        interpreter = self.interpreter
        if isinstance(receiver, Unknown) or receiver is MEASURED or receiver is None:
            if block is not None:
                value = receiver if isinstance(receiver, Unknown) else MEASURED
                interpreter.run_block(block, [value], self.scope)
            return receiver if receiver is not None else MEASURED
        if name in ("freeze", "dup", "itself"):
            return receiver
        if isinstance(receiver, Number):
            return self.number_method(receiver, name, positional, token, block)
        if isinstance(receiver, str):
            return self.string_method(receiver, name, token)
        if isinstance(receiver, list | dict):
            return self.collection_method(receiver, name, positional, block)
        if block is not None:
            interpreter.run_block(block, [MEASURED], self.scope)
        return MEASURED

    def number_method(self, number, name, positional, token, block):
        value = number.value
        if name in ("um", "um2", "micron"):
            return Number(value, setting=True)
        if name == "nm":
            return Number(value / 1000, setting=True)
        if name == "to_f":
            return Number(float(value), number.setting)
        if name == "to_i":
            return Number(int(value), number.setting)
        if name == "to_s":
            return _format(value)
        if name in ("abs", "floor", "ceil"):
            result = {"abs": abs, "floor": _floor, "ceil": _ceil}[name](value)
            return Number(result, number.setting)
        if name == "times" and block is not None and isinstance(value, int):
            for count in range(value):
                self.interpreter.run_block(block, [Number(count)], self.scope)
            return number
        if block is not None:
            self.interpreter.run_block(block, [MEASURED], self.scope)
        return MEASURED

    def string_method(self, text, name, token):
        if name == "to_s":
            return text
        if name == "to_f":
            try:
                return Number(float(text), setting=True)
            except ValueError:
                raise DeckError(f"{_where(token)}: {text!r} is not a number") from None
        if name == "to_i":
            try:
                return Number(int(float(text)), setting=True)
            except ValueError:
                raise DeckError(f"{_where(token)}: {text!r} is not a number") from None
        if name in ("upcase", "downcase", "strip"):
            return getattr(text, {"upcase": "upper", "downcase": "lower", "strip": "strip"}[name])()
        return MEASURED

    def collection_method(self, collection, name, positional, block):
        items = list(collection) if isinstance(collection, list) else [[key, value] for key, value in collection.items()]
        if name in ITERATORS and block is not None:
            for position, item in enumerate(items):
                values = [item, Number(position)] if name == "each_with_index" else [item]
                self.interpreter.run_block(block, values, self.scope)
            return collection if name.startswith("each") else MEASURED
        if block is not None:
            self.interpreter.run_block(block, [MEASURED], self.scope)
            return MEASURED
        if isinstance(collection, dict):
            if name == "keys":
                return list(collection)
            if name == "values":
                return list(collection.values())
        if name == "zip" and isinstance(collection, list):
            others = [other if isinstance(other, list) else None for other in positional]
            if any(other is None for other in others):
                return MEASURED
            return [
                [item, *[other[position] if position < len(other) else None for other in others]]
                for position, item in enumerate(collection)
            ]
        if name in ("size", "length", "count") and not positional:
            return Number(len(items))
        if name == "first" and not positional:
            return items[0] if items else None
        if name == "last" and not positional:
            return items[-1] if items else None
        if name == "to_a":
            return items
        return MEASURED


def _key(value):
    if isinstance(value, str | Number | int | float | bool) or value is None:
        return value
    return id(value)


def _floor(value):
    return int(value // 1)


def _ceil(value):
    return -int(-value // 1)
