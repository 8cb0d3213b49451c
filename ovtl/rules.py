import difflib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

REPOSITORY = Path(__file__).resolve().parent.parent

# a deck value read back from its JSON or description may carry float noise
TOLERANCE_UM = 1e-9


@dataclass(frozen=True)
class Table:
    path: Path
    kit: MappingProxyType
    design: MappingProxyType
    rules: MappingProxyType
    bound: MappingProxyType

    def rule(self, name):
        if name not in self.rules:
            raise KeyError(f"{name} is not a kit entry of {self.path}")
        return self.rules[name]

    def bounds(self, name):
        if name not in self.bound:
            raise KeyError(f"{name} is not a design entry of {self.path}")
        return list(self.bound[name])


def load(path="tech/rules.toml"):
    # relative paths start at the repository, so generators can run from anywhere
    path = Path(path)
    if not path.is_absolute():
        path = REPOSITORY / path
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ValueError(f"rules file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read rules file {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"rules file {path} is not valid TOML: {error}") from None

    kit, rules = _section(data, "kit", "rule", path)
    design, bound = _section(data, "design", "bound_by", path)
    return Table(
        path,
        MappingProxyType(kit),
        MappingProxyType(design),
        MappingProxyType(rules),
        MappingProxyType(bound),
    )


def _section(data, section, key, path):
    table = data.get(section)
    if not isinstance(table, dict):
        raise ValueError(f"rules file {path} has no [{section}] table")
    if not table:
        raise ValueError(f"rules file {path} has an empty [{section}] table")

    values = {}
    references = {}
    for name, entry in table.items():
        where = f"rules file {path}: {section} entry {name}"
        if not isinstance(entry, dict):
            raise ValueError(f"{where} is not a table of value and {key}")
        unknown = set(entry) - {"value", key}
        if unknown:
            raise ValueError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
        if "value" not in entry:
            raise ValueError(f"{where} has no value")
        if key not in entry:
            raise ValueError(f"{where} has no {key}")
        values[name] = _nanometres(entry["value"], where)
        references[name] = _rule(entry[key], where) if key == "rule" else _bounds(entry[key], where)
    return values, references


def _nanometres(value, where):
    if isinstance(value, bool) or not isinstance(value, int | float):
        raise ValueError(f"{where}: value {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: value {value!r} is not a finite number")
    if value <= 0:
        raise ValueError(f"{where}: value {value!r} must be positive")
    nanometres = value * 1000
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6:
        raise ValueError(f"{where}: value {value!r} um is not a whole number of nanometres")
    return whole


def _rule(rule, where):
    if not isinstance(rule, str) or not rule.strip():
        raise ValueError(f"{where}: rule {rule!r} is not a rule name")
    return rule


def _bounds(rules, where):
    if not isinstance(rules, list) or not rules:
        raise ValueError(f"{where}: bound_by must be a non-empty list of rule names")
    return tuple(_rule(rule, where) for rule in rules)


def compare(table, deck):
    """Every disagreement between the table and the deck, one sentence each."""
    problems = []
    for name, nanometres in table.kit.items():
        rule = table.rule(name)
        value = nanometres / 1000
        if rule not in deck:
            problems.append(f"kit entry {name}: the deck reports no rule {rule}{_nearest(rule, deck)}")
            continue
        for report in deck.reports(rule):
            if report.value is None:
                problems.append(
                    f"kit entry {name} = {value:g} um, but the deck gives rule {rule} no value ({report.source})"
                )
            elif abs(report.value - value) > TOLERANCE_UM:
                problems.append(
                    f"kit entry {name} = {value:g} um, but the deck gives {rule} = {report.value:g} um"
                    f" ({report.source})"
                )

    for name in table.design:
        for rule in table.bounds(name):
            if rule not in deck:
                problems.append(f"design entry {name}: the deck reports no rule {rule}{_nearest(rule, deck)}")
    return problems


def _nearest(rule, deck):
    matches = difflib.get_close_matches(rule, list(deck), n=4, cutoff=0.6)
    return f" (nearest: {', '.join(matches)})" if matches else ""
