import json
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

DECK = Path("libs.tech/klayout/tech/drc")
RUNSET = "ihp-sg13g2.drc"
SETTINGS = "rule_decks/sg13g2_tech_default.json"
EXTRA_RULES = "rule_decks/sg13g2_maximal.drc"

INCLUDE = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.MULTILINE)
CONTINUED = re.compile(r"(?:,|\\|\+|&&|\|\|)\s*$")
OPENER = re.compile(
    r"(?:if|unless|while|until|case|def|class|module|begin|for)\b"
    r"|(?P<do>.*\bdo\s*(?:\|(?P<parameters>[^|]*)\|)?$)",
    re.S,
)
DEFINITION = re.compile(r"def\s+(?:\w+\.)?(?P<name>[^\s(]+)\s*\(?(?P<parameters>.*?)\)?")
LOOP = re.compile(r"(?P<receiver>.+)\.(?P<kind>each|each_with_index)\s+do\b", re.S)
ASSIGNMENT = re.compile(r"(?P<name>\w+)\s*=(?![=~])(?P<value>.+)", re.S)
SETTING = re.compile(r"\s*drc_rules\['(?P<key>\w+)'\]\.to_(?P<kind>[fi])(?:\s*/\s*(?P<divisor>\d+(?:\.\d+)?))?\s*")
CALL = re.compile(r"(?<![\w.$@:])(\w+[?!]?)\(")
OUTPUT = re.compile(r"\.output\b")
PLAIN_OUTPUT = re.compile(r'\.output\("([^"\\#]*)", "([^"\\#]*)"\)')
INTERPOLATION = re.compile(r"#\{([^}]*)\}")
STRING = re.compile(r"'(?:[^'\\]|\\.)*'|\"(?:[^\"\\]|\\.)*\"")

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

    # runset and rule files
    runset = folder / RUNSET
    text = _text(runset)
    if SETTINGS not in text:
        raise DeckError(f"{runset} no longer loads its values from {SETTINGS}")
    includes = INCLUDE.findall(text)
    if not includes:
        raise DeckError(f"{runset} includes no rule files")

    # The runset merges the optional tech JSON under the default one (defaults win),
    # so the default table alone gives every value the rule files read.
    reader = Reader(_settings(folder / SETTINGS))
    for include in includes:
        reader.read(folder / include, folder)
    missed = sorted(reader.outputs - reader.reached)
    if missed:
        raise DeckError(f"the reader never reaches the rule output at {', '.join(missed[:5])}")
    if not reader.reports:
        raise DeckError(f"{runset} and its rule files report no rules")

    # hand-written extra rules
    extra = _extra_rules(folder / EXTRA_RULES, folder)
    if not extra:
        raise DeckError(f"{folder / EXTRA_RULES} reports no rules")
    return Deck(reader.reports + extra)


def _text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeckError(f"deck file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read deck file {path}: {error}") from None


def _settings(path):
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DeckError(f"cannot parse {path}: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise DeckError(f"{path} has no drc_rules table")
    return table


def _extra_rules(path, folder):
    source = str(path.relative_to(folder))
    reports = []

    # one plain output a line
    for number, line in enumerate(_text(path).splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        for match in OUTPUT.finditer(line):
            plain = PLAIN_OUTPUT.match(line, match.start())
            if not plain:
                raise DeckError(f'{source}:{number}: expected output("rule", "description") with plain strings')
            reports.append(Report(plain[1], _stated_value(plain[2]), f"{source}:{number}"))
    return reports


def _stated_value(description):
    match = STATED_VALUE.search(description)
    if not match:
        return None
    value = float(match["number"])
    return value / 1000 if match["unit"] and match["unit"].lstrip(".") == "nm" else value


class Setting(float):
    """A number read from drc_rules, as opposed to one the deck writes itself."""


@dataclass
class Statement:
    source: str
    line: int
    text: str
    body: list | None = None

    def where(self, offset=0):
        line = self.line + self.text.count("\n", 0, offset)
        return f"{self.source}:{line}"


class Reader:
    """Walks the rule files far enough to name every rule and find its value.

    Every branch runs, a loop over a list or hash written in the deck runs once per
    element, and any other block runs once with its parameters unknown (None).
    """

    def __init__(self, settings):
        self.settings = settings
        self.names = {}
        self.definitions = {}
        self.calling = set()
        self.reports = []
        self.outputs = set()
        self.reached = set()
        self.unreported = []

    def read(self, path, folder):
        statements = _statements(_text(path), str(path.relative_to(folder)))
        self.outputs |= {each.where(match.start()) for each in statements for match in OUTPUT.finditer(each.text)}
        self.unreported = []
        self.run(_nest(statements), self.names)

    def run(self, statements, names):
        for statement in statements:
            definition = statement.body is not None and DEFINITION.fullmatch(statement.text)
            if definition:
                self.definitions[definition["name"]] = (_split(definition["parameters"], ","), statement.body)
            elif statement.body is not None:
                self.block(statement, names)
            else:
                self.statement(statement, names)

    def block(self, statement, names):
        loop = LOOP.match(statement.text)
        items = _evaluate(loop["receiver"], names) if loop else None
        if not isinstance(items, list):
            self.statement(statement, names)
            items = [None]
        elif loop["kind"] == "each_with_index":
            items = [[item, index] for index, item in enumerate(items)]

        opener = OPENER.match(statement.text)
        known = set(names)
        for item in items:
            _bind(opener["parameters"] or "", item, names)
            self.run(statement.body, names)

        # variables first set in a do block end with it
        if opener["do"]:
            for name in set(names) - known:
                if not name[:1].isupper():
                    del names[name]

    def call(self, name, arguments, names, statement):
        if name in self.calling:
            raise DeckError(f"{statement.where()}: {name} calls itself")
        parameters, body = self.definitions[name]
        values = [_evaluate(argument, names) for argument in _split(arguments, ",") if argument.strip()]

        # parameters and constants only
        scope = {key: value for key, value in names.items() if key[:1].isupper()}
        for position, parameter in enumerate(parameters):
            parameter, _, default = parameter.partition("=")
            value = values[position] if position < len(values) else _evaluate(default, scope)
            scope[parameter.strip(" *&:")] = value

        self.calling.add(name)
        self.run(body, scope)
        self.calling.discard(name)

    def statement(self, statement, names):
        text = statement.text

        # calls of deck methods
        for call in CALL.finditer(text):
            if call[1] in self.definitions:
                self.call(call[1], _inside(text, call.end() - 1), names, statement)

        # variables
        assignment = ASSIGNMENT.fullmatch(text)
        if "drc_rules" in text:
            setting = assignment and SETTING.fullmatch(assignment["value"])
            if not setting:
                raise DeckError(f"{statement.where()}: cannot read this use of drc_rules")
            names[assignment["name"]] = self.setting(setting, statement)
        elif assignment:
            names[assignment["name"]] = _evaluate(assignment["value"], names)

        # rule outputs
        for output in OUTPUT.finditer(text):
            self.output(statement, output.start(), names)

    def setting(self, match, statement):
        key = match["key"]
        if key not in self.settings:
            raise DeckError(f"{statement.where()}: drc_rules['{key}'] is not in {Path(SETTINGS).name}")
        value = self.settings[key]
        if isinstance(value, bool) or not isinstance(value, int | float):
            raise DeckError(f"{statement.where()}: drc_rules['{key}'] is {value!r}, not a number")

        value = int(value) if match["kind"] == "i" else float(value)
        if match["divisor"]:
            value /= float(match["divisor"])
        self.unreported.append(key)
        return Setting(value)

    def output(self, statement, offset, names):
        where = statement.where(offset)
        self.reached.add(where)
        start = offset + len(".output")
        arguments = statement.text[start : start + 1] == "(" and _split(_inside(statement.text, start), ",")
        arguments = [argument.strip() for argument in arguments or []]
        if not 1 <= len(arguments) <= 2:
            raise DeckError(f"{where}: expected output(rule, description)")

        # rule name
        rule = _pieces(arguments[0])
        if rule is None:
            raise DeckError(f"{where}: cannot resolve the rule name {arguments[0]}")
        for position in range(1, len(rule), 2):
            value = _evaluate(rule[position], names)
            if type(value) not in (str, int):
                raise DeckError(f"{where}: cannot resolve the rule name {arguments[0]}: {rule[position]} is unknown")
            rule[position] = str(value)
        rule = "".join(rule)

        # description
        description = _pieces(arguments[1] if len(arguments) == 2 else "''")
        if description is None:
            raise DeckError(f"{where}: cannot resolve the description of rule {rule}")
        for position in range(1, len(description), 2):
            expression = description[position].strip()
            if re.match(r"\w*", expression)[0] not in names:
                raise DeckError(
                    f"{where}: the description of rule {rule} uses {expression}, which the reader cannot resolve"
                )
            description[position] = _evaluate(expression, names)

        # A description may quote several settings, as in "wider than W and longer than L is S";
        # the last one is the limit, the others are its conditions.
        settings = [float(piece) for piece in description if isinstance(piece, Setting)]
        text = "".join("?" if piece is None or isinstance(piece, list) else str(piece) for piece in description)
        value = settings[-1] if settings else _stated_value(text)
        if value is None and self.unreported:
            raise DeckError(f"{where}: rule {rule} follows drc_rules['{self.unreported[-1]}'] but states no value")
        self.unreported = []
        self.reports.append(Report(rule, value, where))


def _mask(text):
    """The text with each string literal blanked out, so brackets, commas and comments stand out."""
    return STRING.sub(lambda match: "_" * len(match[0]), text)


def _statements(text, source):
    statements, lines = [], []
    for number, line in enumerate(text.splitlines(), 1):
        lines.append(line)
        mask = _mask("\n".join(lines))

        # A '#' starts a comment unless it sits in a string still open from an earlier line,
        # as in a description that runs over two lines.
        tail = len(mask) - len(line)
        found = re.search(r"[#'\"]", mask[tail:])
        if found and found[0] == "#":
            lines[-1], mask = line[: found.start()], mask[: tail + found.start()]

        if not "".join(lines).strip():
            lines = []
        elif not re.search(r"['\"]", mask) and _depth(mask) <= 0 and not CONTINUED.search(mask):
            statements.append(Statement(source, number - len(lines) + 1, "\n".join(lines).strip()))
            lines = []

    if lines:
        first = number - len(lines) + 1
        if quote := re.search(r"['\"]", mask):
            line = first + mask.count("\n", 0, quote.start())
            raise DeckError(f"{source}:{line}: unterminated string")
        raise DeckError(f"{source}:{first}: statement started here is never closed")
    return statements


def _depth(mask):
    return sum(map(mask.count, "([{")) - sum(map(mask.count, ")]}"))


def _nest(statements):
    root, stack = [], []
    for statement in statements:
        if re.match(r"end\b", statement.text):
            if statement.text != "end" or not stack:
                raise DeckError(f"{statement.where()}: cannot read this 'end'")
            stack.pop()
            continue
        (stack[-1].body if stack else root).append(statement)
        if OPENER.match(statement.text):
            statement.body = []
            stack.append(statement)
    if stack:
        raise DeckError(f"{stack[-1].where()}: block opened here is never closed")
    return root


def _split(text, separator):
    pieces, start, depth = [], 0, 0
    for position, character in enumerate(_mask(text)):
        depth += (character in "([{") - (character in ")]}")
        if character == separator and depth == 0:
            pieces.append(text[start:position])
            start = position + 1
    return pieces + [text[start:]]


def _inside(text, start):
    """What the parenthesis at start encloses."""
    return _split(text[start:], ")")[0][1:]


def _pieces(literal):
    """A string literal as its text with each interpolated expression in between."""
    if re.fullmatch(r"'[^']*'", literal):
        return [literal[1:-1]]
    if re.fullmatch(r'"[^"]*"', literal):
        return INTERPOLATION.split(literal[1:-1])
    return None


def _bind(parameters, value, names):
    """Binds block parameters as Ruby does: one takes the whole item, several take a list apart."""
    pieces = [piece.strip(" *&") for piece in _split(parameters, ",") if piece.strip()]
    if len(pieces) == 1 and not pieces[0].startswith("("):
        names[pieces[0]] = value
        return
    values = value if isinstance(value, list) else []
    for position, piece in enumerate(pieces):
        item = values[position] if position < len(values) else None
        _bind(piece[1:-1] if piece.startswith("(") else piece, item, names)


def _evaluate(text, names):
    """The few expressions the deck builds rule names from; None for anything else."""
    text = text.strip().removesuffix(".freeze")
    if re.fullmatch(r"\d+", text):
        return int(text)
    if re.fullmatch(r"\w+", text):
        return names.get(text)
    if re.fullmatch(r"'[^'\\]*'|\"[^\"\\#]*\"", text):
        return text[1:-1]
    if words := re.fullmatch(r"%w\[([^\]]*)\]", text):
        return words[1].split()
    if text[:1] + text[-1:] == "[]":
        return [_evaluate(piece, names) for piece in _split(text[1:-1], ",") if piece.strip()]
    if text[:1] + text[-1:] == "{}":
        pairs = [piece.split("=>", 1) for piece in _split(text[1:-1], ",") if piece.strip()]
        if not all(len(pair) == 2 for pair in pairs):
            return None
        return [[_evaluate(pair[0], names), None] for pair in pairs]
    if zipped := re.fullmatch(r"(\w+)\.zip\((.*)\)", text, re.S):
        lists = [_evaluate(piece, names) for piece in [zipped[1], *_split(zipped[2], ",")]]
        if not all(isinstance(items, list) for items in lists):
            return None
        width = len(lists[0])
        return [[items[index] if index < len(items) else None for items in lists] for index in range(width)]
    if index := re.fullmatch(r"(\w+)\[(.+)\]", text):
        items, position = names.get(index[1]), _evaluate(index[2], names)
        if isinstance(items, list) and type(position) is int and -len(items) <= position < len(items):
            return items[position]
        return None

    # sums and joined strings
    terms = _split(text, "+")
    if len(terms) == 1:
        return None
    terms = [_evaluate(term, names) for term in terms]
    if all(type(term) is int for term in terms):
        return sum(terms)
    return "".join(terms) if all(type(term) is str for term in terms) else None
