# ==============================================================================
# datasheet_check.py    Datasheet tables against the figures of their run
# ==============================================================================

import argparse
import fnmatch
import re
import sys
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

from dahlo import run_figures
from dahlo.run_figures import RunError, RunFigures

ROOT           = Path(__file__).resolve().parents[1]
DATASHEET      = ROOT / "doc" / "datasheet.rst"

TABLE          = re.compile(r"^(\s*)\.\. list-table::")
OTHER_TABLE    = re.compile(r"^\s*(\.\. (csv-table|table)::|\+[-=]+\+|=+( +=+)+\s*$)")
RUN_LINE       = re.compile(r"^\.\. run figures: (\S+) of commit ([0-9a-f]{7,40})\s*$", re.M)
MARKUP_START   = re.compile(r"^(\s*)\.\. figures: (.*)$")
PARAGRAPH_MARK = re.compile(r"^\.\. figures in the paragraph above\s*$")
HEADING_RULE   = re.compile(r"^([=\-~^])\1{2,}\s*$")
NUMBER         = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?")
FIGURE_ITEM    = re.compile(r"(\w+)\.(\w+)(?:@([\w.+-]+))?")
REDUCED_ITEM   = re.compile(r"(max|min)\((\w+)\.(\w+)@([\w.+*?-]+)\)")
LITERAL_ITEM   = re.compile(r"[-+]?\d+(?:\.\d+)?")
FIXED_KINDS    = ("label", "specification", "design")


class MarkupError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables of the datasheet
# ------------------------------------------------------------------------------

@dataclass
class Number:
    text:  str
    start: int
    end:   int


@dataclass
class Cell:
    segments: list[tuple[int, int]]
    text:     str = ""
    numbers:  list[Number] = field(default_factory=list)


@dataclass
class Markup:
    kind:     str
    reason:   str
    line:     int
    columns:  list[str] = field(default_factory=list)
    rows:     list[tuple[str, str]] = field(default_factory=list)
    decimals: int | None = None


@dataclass
class Table:
    line:     int
    section:  str
    header:   int
    rows:     list[list[Cell]]
    markup:   Markup | None = None

    @property
    def name(self) -> str:
        return f"table at line {self.line} ({self.section})"


def line_starts(text: str) -> list[int]:
    starts = [0]
    for match in re.finditer("\n", text):
        starts.append(match.end())
    return starts


def numbers_in(text: str, segments: list[tuple[int, int]]) -> list[Number]:
    found = []
    for start, end in segments:
        found += [Number(match[0], start + match.start(), start + match.end())
                  for match in NUMBER.finditer(text[start:end])]
    return found


def section_of(lines: list[str], index: int) -> str:
    for number in range(index - 1, 0, -1):
        if HEADING_RULE.match(lines[number]) and lines[number - 1].strip() and not HEADING_RULE.match(lines[number - 1]):
            return lines[number - 1].strip()
    return "no section"


def read_markup(lines: list[str], index: int) -> Markup | None:
    """The comment block that stands just before the table's directive, if it is a figures block."""
    number = index - 1
    while number >= 0 and not lines[number].strip():
        number -= 1
    body = []
    while number >= 0 and lines[number].strip() and lines[number][:1].isspace():
        body.insert(0, lines[number].strip())
        number -= 1
    match = MARKUP_START.match(lines[number]) if number >= 0 else None
    if not match:
        return None
    first = match[2].strip()
    kind, _, reason = first.partition(",")
    kind, reason = kind.strip(), reason.strip()
    if kind == "outside the run" and reason:
        kind = "outside"
    elif kind not in ("run", "none") or kind == "none" and not reason:
        raise MarkupError(f"line {number + 1}: '{first}' is none of 'run', 'outside the run, SOURCE', 'none, REASON'")
    markup = Markup(kind, reason, number + 1)
    for offset, entry in enumerate(body, start=number + 2):
        word, _, rest = entry.partition(" ")
        if word == "columns":
            markup.columns = [column.strip() for column in rest.split(",")]
        elif word == "decimals" and rest.strip().isdigit():
            markup.decimals = int(rest)
        elif word == "row" and " = " in rest:
            label, _, entries = rest.partition(" = ")
            markup.rows.append((label.strip(), entries.strip()))
        else:
            raise MarkupError(f"line {offset}: '{entry}' is no columns, decimals or row line")
    if markup.kind == "run" and not markup.columns:
        raise MarkupError(f"line {number + 1}: a run table's markup needs its columns")
    if markup.kind != "run" and (markup.columns or markup.rows or markup.decimals is not None):
        raise MarkupError(f"line {number + 1}: only a run table's markup holds columns, decimals and rows")
    return markup


def read_table(text: str, lines: list[str], starts: list[int], index: int) -> Table:
    indent = len(TABLE.match(lines[index])[1])
    header, rows, cell = 0, [], None
    for number in range(index + 1, len(lines)):
        line = lines[number]
        body = line.strip()
        if body and len(line) - len(line.lstrip()) <= indent:
            break
        item = re.match(r"(\* )?- ", body)
        if re.fullmatch(r":header-rows:\s*\d+", body):
            header = int(body.split(":")[-1])
        elif re.match(r":[\w-]+:", body) and not rows:
            continue
        elif item and (item[1] or rows):
            if item[1]:
                rows.append([])
            start = starts[number] + len(line) - len(line.lstrip()) + item.end()
            cell = Cell([(start, start + len(body) - item.end())])
            rows[-1].append(cell)
        elif body and cell is not None:
            start = starts[number] + len(line) - len(line.lstrip())
            cell.segments.append((start, start + len(body)))
        elif body:
            raise MarkupError(f"line {number + 1}: '{body}' is not a list-table line")
    for row in rows:
        for one in row:
            one.text = " ".join(text[start:end] for start, end in one.segments)
            one.numbers = numbers_in(text, one.segments)
    if not rows or len({len(row) for row in rows}) != 1:
        raise MarkupError(f"line {index + 1}: the table's rows are missing or of unequal length")
    return Table(index + 1, section_of(lines, index), header, rows)


def read_tables(text: str) -> list[Table]:
    lines, starts = text.split("\n"), line_starts(text)
    tables = []
    for number, line in enumerate(lines):
        if OTHER_TABLE.match(line) and not HEADING_RULE.match(line):
            raise MarkupError(f"line {number + 1}: only list-tables can be checked, and this is another table")
        if TABLE.match(line):
            table = read_table(text, lines, starts, number)
            table.markup = read_markup(lines, number)
            tables.append(table)
    return tables


# ------------------------------------------------------------------------------
# Figures that a row names
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Item:
    text:      str
    literal:   str | None = None
    bench:     str = ""
    figure:    str = ""
    point:     str | None = None
    reduction: str | None = None

    def where(self, column: str) -> str:
        return self.point or column

    def describe(self, column: str) -> str:
        return (f"{self.reduction}({self.bench}.{self.figure}@{self.point})" if self.reduction
                else f"{self.bench}.{self.figure} at {self.where(column)}")


def parse_item(text: str, label: str) -> Item:
    spelled = text.replace("{label}", label)
    if LITERAL_ITEM.fullmatch(spelled):
        return Item(spelled, literal=spelled)
    if match := REDUCED_ITEM.fullmatch(spelled):
        return Item(spelled, bench=match[2], figure=match[3].lower(), point=match[4], reduction=match[1])
    if match := FIGURE_ITEM.fullmatch(spelled):
        return Item(spelled, bench=match[1], figure=match[2].lower(), point=match[3])
    raise MarkupError(f"'{text}' is no figure (BENCH.FIGURE, BENCH.FIGURE@CORNER, max(BENCH.FIGURE@PATTERN)) "
                      f"or number, for the row '{label}'")


def parse_groups(entries: str, label: str, points: int) -> list[list[Item] | None]:
    """One list of items, or None for a cell without figures, for each point column."""
    groups = [group.strip() for group in entries.split("|")]
    if len(groups) == 1:
        groups *= points
    if len(groups) != points:
        raise MarkupError(f"the row '{label}' gives {len(groups)} cells for {points} corner columns")
    return [None if group == "-" else [parse_item(item.strip(), label) for item in group.split(",")]
            for group in groups]


def resolve(item: Item, column: str, lookup: dict) -> float | None:
    if item.reduction:
        values = [float(figure.value) for (bench, corner, name), figure in lookup.items()
                  if bench == item.bench and name == item.figure and fnmatch.fnmatchcase(corner, item.point)]
        return (max if item.reduction == "max" else min)(values) if values else None
    figure = lookup.get((item.bench, item.where(column), item.figure))
    return float(figure.value) if figure else None


def printed(value: float, decimals: int, signed: bool) -> str:
    text = f"{value:{'+' if signed else ''}.{decimals}f}"
    if float(text) == 0:
        text = text.lstrip("+-")
    return text


def decimals_of(text: str) -> int:
    return len(text.partition(".")[2])


def same(text: str, value: float) -> bool:
    # Half a unit of the last printed digit, so that a tie rounds either way
    return abs(float(text) - value) <= 0.5 * 10 ** -decimals_of(text) + 1e-9 * max(1.0, abs(value))


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    errors:     list[str] = field(default_factory=list)
    mismatches: list[str] = field(default_factory=list)
    checked:    int = 0
    unresolved: int = 0
    fixed:      dict[str, int] = field(default_factory=dict)
    outside:    list[str] = field(default_factory=list)
    changes:    list[tuple[int, int, str]] = field(default_factory=list)
    references: list[tuple[Item, str, Number]] = field(default_factory=list)
    phrases:    int = 0

    @property
    def failed(self) -> bool:
        return bool(self.errors or self.mismatches)


def row_markup(table: Table, label: str) -> tuple[str, str] | None:
    chosen = [row for row in table.markup.rows if row[0] != "*" and label.startswith(row[0])]
    if len(chosen) > 1:
        raise MarkupError(f"{table.name}: the row '{label}' matches {len(chosen)} markup rows")
    every = [row for row in table.markup.rows if row[0] == "*"]
    return (chosen or every or [None])[0]


def check_run_table(table: Table, lookup: dict | None, outcome: Outcome) -> None:
    markup, width = table.markup, len(table.rows[0])
    if len(markup.columns) != width:
        raise MarkupError(f"{table.name}: the markup names {len(markup.columns)} columns and the table has {width}")
    points = [index for index, kind in enumerate(markup.columns) if kind not in FIXED_KINDS]
    if not points or markup.columns[0] != "label":
        raise MarkupError(f"{table.name}: the first column must be the label and another a corner")
    used = set()
    for row in table.rows[table.header:]:
        label = row[0].text.strip()
        chosen = row_markup(table, label)
        if chosen is None:
            raise MarkupError(f"{table.name}: no markup row for '{label}', so its numbers are unchecked")
        used.add(chosen[0])
        for index, kind in enumerate(markup.columns):
            if kind in FIXED_KINDS:
                outcome.fixed[kind] = outcome.fixed.get(kind, 0) + len(row[index].numbers)
        groups = parse_groups(chosen[1], label, len(points))
        for index, items in zip(points, groups):
            check_cell(table, label, markup.columns[index], row[index], items, lookup, outcome)
    if unused := [label for label, _ in markup.rows if label not in used]:
        raise MarkupError(f"{table.name}: the markup rows {unused} match no row of the table")


def check_cell(table: Table, label: str, column: str, cell: Cell, items: list[Item] | None,
               lookup: dict | None, outcome: Outcome) -> None:
    place = f"{table.name}, row '{label}', column {column}"
    if items is None:
        if cell.numbers:
            raise MarkupError(f"{place}: '{cell.text}' holds numbers where the markup names no figure")
        return
    if not cell.numbers:
        # A cell without numbers says that the run has no such figure
        if lookup is None:
            return
        found = [item for item in items if item.literal is None and resolve(item, column, lookup) is not None]
        if found:
            outcome.mismatches.append(f"{place}: the run has {found[0].describe(column)}, "
                                      f"and the datasheet prints '{cell.text}'")
            if table.markup.decimals is not None and all(item.literal is None for item in items):
                text = ", ".join(printed(value, table.markup.decimals, False)
                                 for value in (resolve(item, column, lookup) for item in items) if value is not None)
                outcome.changes.append((cell.segments[0][0], cell.segments[-1][1], text))
        return
    if len(cell.numbers) != len(items):
        raise MarkupError(f"{place}: '{cell.text}' holds {len(cell.numbers)} numbers and the markup names {len(items)}")
    for number, item in zip(cell.numbers, items):
        if item.literal is not None:
            if float(number.text) != float(item.literal):
                raise MarkupError(f"{place}: {number.text} stands where the markup fixes {item.literal}")
            outcome.fixed["design"] = outcome.fixed.get("design", 0) + 1
            continue
        check_number(place, number, item, column, lookup, outcome)


def check_number(place: str, number: Number, item: Item, column: str, lookup: dict | None, outcome: Outcome) -> None:
    if lookup is None:
        outcome.unresolved += 1
        outcome.references.append((item, column, number))
        return
    value = resolve(item, column, lookup)
    if value is None:
        outcome.errors.append(f"{place}: {number.text} stands for {item.describe(column)}, which the run lacks")
        return
    outcome.checked += 1
    if not same(number.text, value):
        outcome.mismatches.append(f"{place}: {number.text} against {item.describe(column)} = {value:.6g}")
        outcome.changes.append((number.start, number.end,
                                printed(value, decimals_of(number.text), number.text.startswith("+"))))


# ------------------------------------------------------------------------------
# Figures in running text
# ------------------------------------------------------------------------------

def check_paragraphs(text: str, lookup: dict | None, outcome: Outcome) -> None:
    """The phrases that a comment below a paragraph marks, each holding one number of the run."""
    lines, starts = text.split("\n"), line_starts(text)
    for index, line in enumerate(lines):
        if not PARAGRAPH_MARK.match(line):
            continue
        last = index - 1
        while last >= 0 and not lines[last].strip():
            last -= 1
        first = last
        while first > 0 and lines[first - 1].strip():
            first -= 1
        if last < 0 or lines[first].startswith(".."):
            raise MarkupError(f"line {index + 1}: no paragraph stands above the figures comment")
        paragraph = text[starts[first]:starts[last] + len(lines[last])]
        entries = []
        for number in range(index + 1, len(lines)):
            if not lines[number][:1].isspace() or not lines[number].strip():
                break
            entries.append((number + 1, lines[number].strip()))
        if not entries:
            raise MarkupError(f"line {index + 1}: the figures comment names no phrase")
        for line_number, entry in entries:
            phrase, _, reference = entry.rpartition(" = ")
            found = list(re.finditer(r"(?<![\w.])" + r"\s+".join(map(re.escape, phrase.split())) + r"(?![\w])", paragraph))
            numbers = numbers_in(phrase, [(0, len(phrase))])
            place = f"line {line_number}, '{phrase}'"
            if not phrase or len(numbers) != 1:
                raise MarkupError(f"{place}: a marked phrase holds exactly one number")
            if len(found) != 1:
                raise MarkupError(f"{place}: the phrase stands {len(found)} times in the paragraph above, not once")
            item = parse_item(reference.strip(), "")
            if item.literal is not None or item.point is None:
                raise MarkupError(f"{place}: a figure in running text names its corner")
            inside = numbers_in(paragraph, [(found[0].start(), found[0].end())])[0]
            number = Number(inside.text, starts[first] + inside.start, starts[first] + inside.end)
            changes = len(outcome.changes)
            check_number(place, number, item, "", lookup, outcome)
            outcome.phrases += 1

            # The comment's phrase must follow the paragraph when a fill writes it
            if len(outcome.changes) > changes:
                written = outcome.changes[-1][2]
                start = starts[line_number - 1] + lines[line_number - 1].index(phrase) + numbers[0].start
                outcome.changes.append((start, start + len(numbers[0].text), written))


def check(text: str, run: RunFigures | None) -> Outcome:
    """Every table's numbers, and with a run each figure against it at the precision that the datasheet prints."""
    outcome = Outcome()
    named = RUN_LINE.findall(text)
    if len(named) != 1:
        outcome.errors.append("the datasheet needs one line '.. run figures: FILE of commit HASH'")
    elif run is not None and not run.commit.startswith(named[0][1]):
        outcome.mismatches.append(f"the datasheet names commit {named[0][1]} and the figures are of {run.commit[:7]}")
        match = RUN_LINE.search(text)
        outcome.changes.append((match.start(2), match.end(2), run.commit[:7]))
    lookup = run.lookup() if run is not None else None
    try:
        tables = read_tables(text)
    except MarkupError as error:
        outcome.errors.append(str(error))
        return outcome
    for table in tables:
        try:
            if table.markup is None:
                raise MarkupError(f"{table.name}: no '.. figures:' markup before it")
            numbers = sum(len(cell.numbers) for row in table.rows[table.header:] for cell in row)
            if table.markup.kind == "none":
                outcome.fixed["specification or design"] = outcome.fixed.get("specification or design", 0) + numbers
            elif table.markup.kind == "outside":
                outcome.outside.append(f"{table.name}: {numbers} numbers from {table.markup.reason}, not checked")
            else:
                check_run_table(table, lookup, outcome)
        except MarkupError as error:
            outcome.errors.append(str(error))
    try:
        check_paragraphs(text, lookup, outcome)
    except MarkupError as error:
        outcome.errors.append(str(error))
    return outcome


def apply(text: str, changes: list[tuple[int, int, str]]) -> str:
    for start, end, replacement in sorted(changes, reverse=True):
        text = text[:start] + replacement + text[end:]
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

DESCRIPTION = """\
Compares every number in the datasheet's tables that its markup takes from
the sign-off run with that run's figures file, at the precision that the
datasheet prints, and fails on a number that no markup accounts for. With
--fill it writes the run's values into the marked numbers and the run's
commit into the run line, and changes nothing else."""


def report(outcome: Outcome, run: RunFigures | None, path: Path) -> None:
    if run is not None:
        print(f"{path}: {outcome.checked} figures checked against commit {run.commit[:7]} ({run.command})")
    else:
        print(f"{path}: markup only, {outcome.unresolved} figures not compared with any run")
    if outcome.phrases:
        print(f"  {outcome.phrases} of them in running text")
    for kind, count in sorted(outcome.fixed.items()):
        print(f"  {count} {kind} values, not from the run")
    for line in outcome.outside:
        print(f"  {line}")
    for line in outcome.errors + outcome.mismatches:
        print(f"FAIL {line}")


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dahlo.datasheet_check", description=DESCRIPTION)
    parser.add_argument("datasheet", type=Path, nargs="?", default=DATASHEET)
    parser.add_argument("--figures", type=Path, help="the run's figures file (default: the one that the datasheet names)")
    parser.add_argument("--markup-only", action="store_true", help="check the markup and every number's place, without a run")
    parser.add_argument("--fill", action="store_true", help="write the run's values into the datasheet")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.datasheet.read_text()
        run = None
        if not arguments.markup_only:
            named = RUN_LINE.search(text)
            figures = arguments.figures or (arguments.datasheet.parent / named[1] if named else None)
            if figures is None:
                raise RunError("the datasheet names no figures file and none was given")
            if not figures.is_file():
                raise RunError(f"no figures file {figures}: make run-figures writes it from a finished sign-off run")
            run = run_figures.read(figures)
    except (OSError, RunError) as error:
        print(f"dahlo.datasheet_check: {error}", file=sys.stderr)
        return 1

    outcome = check(text, run)
    if arguments.fill and run is not None:
        if outcome.errors:
            report(outcome, run, arguments.datasheet)
            print("dahlo.datasheet_check: nothing written, since the errors above need the markup or the run mended")
            return 1
        text = apply(text, outcome.changes)
        arguments.datasheet.write_text(text)
        print(f"{arguments.datasheet}: {len(outcome.changes)} places written from the run")
        outcome = check(text, run)
    report(outcome, run, arguments.datasheet)
    return int(outcome.failed)


if __name__ == "__main__":
    sys.exit(main())
