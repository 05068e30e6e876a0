"""Table 1 of the paper against the comparator rule and the encoder rule."""
import importlib.util
import re
from pathlib import Path

import pytest

FIXTURES = Path(__file__).resolve().parent / "fixtures"
TABLE = FIXTURES / "table1.txt"
COPY = FIXTURES / "copy_table1.py"
HEADER = ["A", "B", "C", "D", "O1", "O2", "O3"]
ROWS = 8

# threshold magnitudes of B, C and D (V), signed by A's decision
THRESHOLDS = (0.25, 0.5, 0.75)
SWAPPED_B_D = (0.75, 0.5, 0.25)
BIN_CENTRES = [-0.875 + 0.25 * k for k in range(ROWS)]


class TableError(ValueError):
    pass


def read_table(path):
    """Table 1 as a list of (A, B, C, D) patterns with their codes O1 O2 O3 as integers."""
    lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or not lines[0].startswith("Table 1:"):
        raise TableError(f"{path}: the first line is not the title of Table 1")
    headers = [n for n, line in enumerate(lines) if line.split() == HEADER]
    if not headers:
        raise TableError(f"{path}: no column header '{' '.join(HEADER)}'")

    rows = []
    for number, line in enumerate(lines[headers[0] + 1:]):
        fields = line.split()
        if len(fields) != len(HEADER) or set(fields) - {"0", "1"}:
            raise TableError(f"{path}: row {number} is not seven binary digits: {line.strip()!r}")
        a, b, c, d, o1, o2, o3 = (int(field) for field in fields)
        rows.append(((a, b, c, d), 4 * o1 + 2 * o2 + o3))
    if len(rows) != ROWS:
        raise TableError(f"{path}: {len(rows)} rows where Table 1 has {ROWS}")
    return rows


def comparators(vin, thresholds=THRESHOLDS):
    """A, B, C and D for a differential input; A's decision picks the sign of the others."""
    a = int(vin > 0)
    sign = 1 if a else -1
    return (a,) + tuple(int(vin > sign * threshold) for threshold in thresholds)


def encode(pattern):
    a, b, c, d = pattern
    return 4 * a + b + c + d


def encode_gates(pattern):
    a, b, c, d = pattern
    majority = (b & c) | (b & d) | (c & d)
    parity = b ^ c ^ d
    return 4 * a + 2 * majority + parity


def is_thermometer(pattern):
    # with A high B trips first, with A low D does
    a, *others = pattern
    order = others if a else others[::-1]
    return order == sorted(order, reverse=True)


def derive(thresholds=THRESHOLDS, encoder=encode):
    """Pattern and code of one input in each bin, from the comparator rule and an encoder."""
    rows = []
    for vin in BIN_CENTRES:
        pattern = comparators(vin, thresholds)
        rows.append((pattern, encoder(pattern)))
    return rows


def spelled(pattern):
    return " ".join(str(bit) for bit in pattern)


def faults(table, derived):
    """Every row where Table 1 and the derived rows disagree, or a derived pattern has a bubble."""
    found = []
    if len(table) != len(derived):
        found.append(f"Table 1 has {len(table)} rows, the rule gives {len(derived)}")
    for number, (vin, (table_pattern, table_code), (pattern, code)) in enumerate(
            zip(BIN_CENTRES, table, derived)):
        where = f"row {number} ({vin:+.3f} V)"
        if not is_thermometer(pattern):
            found.append(f"{where}: derived pattern {spelled(pattern)} has a bubble")
        if pattern != table_pattern:
            found.append(f"{where}: Table 1 has {spelled(table_pattern)}, "
                         f"the comparator rule gives {spelled(pattern)}")
        if code != table_code:
            found.append(f"{where}: Table 1 has code {table_code:03b}, "
                         f"the encoder gives {code:03b}")
    return found


def rule_faults(table):
    """Rows of Table 1 whose code is not 4A + ones(B, C, D)."""
    return [f"row {number}: Table 1 has code {code:03b} for {spelled(pattern)}, "
            f"4A + ones(B, C, D) is {encode(pattern):03b}"
            for number, (pattern, code) in enumerate(table) if encode(pattern) != code]


def first_mismatch(expected, actual):
    """Index of the first row where the two lists differ, or None; a missing row counts."""
    for number in range(max(len(expected), len(actual))):
        if number >= len(expected) or number >= len(actual) or expected[number] != actual[number]:
            return number
    return None


def rows_named(found):
    matches = [re.match(r"row (\d+)", line) for line in found]
    return {int(match.group(1)) for match in matches if match}


@pytest.fixture
def table():
    return read_table(TABLE)


# Table 1 against the rules

def test_table1_matches_comparator_and_encoder_rules(table):
    derived = derive()
    assert first_mismatch(table, derived) is None, "\n".join(faults(table, derived))
    assert faults(table, derived) == []


def test_derived_patterns_have_no_bubble():
    bubbles = [spelled(pattern) for pattern, _ in derive() if not is_thermometer(pattern)]
    assert bubbles == []


def test_table1_rows_follow_encoder_rule(table):
    assert rule_faults(table) == []


def test_gate_encoder_equals_rule_on_every_pattern():
    patterns = [tuple((n >> shift) & 1 for shift in (3, 2, 1, 0)) for n in range(16)]
    assert [encode_gates(pattern) for pattern in patterns] == [encode(pattern) for pattern in patterns]


def test_bin_centres_stay_clear_of_thresholds():
    edges = [0.0] + [sign * threshold for threshold in THRESHOLDS for sign in (1, -1)]
    assert min(abs(vin - edge) for vin in BIN_CENTRES for edge in edges) == pytest.approx(0.125)


# faults that the comparison must report

def test_wrong_row_is_reported(table):
    table[5] = table[6]
    found = faults(table, derive())
    assert rows_named(found) == {5}
    assert rows_named(rule_faults(table)) == set()


def test_inverted_a_column_is_reported(table):
    inverted = [((1 - pattern[0],) + pattern[1:], code) for pattern, code in table]
    assert rows_named(faults(inverted, derive())) == set(range(ROWS))
    assert rows_named(rule_faults(inverted)) == set(range(ROWS))


def test_swapped_b_and_d_thresholds_make_bubbles(table):
    found = faults(table, derive(thresholds=SWAPPED_B_D))
    bubbles = [line for line in found if "bubble" in line]
    assert rows_named(bubbles) == {1, 2, 5, 6}
    assert any("0 1 0 0" in line for line in bubbles)


def test_wrong_encoder_code_is_reported(table):
    def encoder(pattern):
        return 3 if pattern == (0, 0, 1, 1) else encode(pattern)

    found = faults(table, derive(encoder=encoder))
    assert rows_named(found) == {2}
    assert "code 010, the encoder gives 011" in found[0]


def test_first_mismatch_in_both_orders(table):
    changed = list(table)
    changed[2] = table[3]
    changed[5] = table[0]
    assert first_mismatch(table, changed) == 2
    assert first_mismatch(changed, table) == 2
    assert first_mismatch(table, table[:6]) == 6
    assert first_mismatch(table[:6], table) == 6
    assert first_mismatch(table, list(table)) is None


# the fixture itself

GARBLED = {
    "digit_two": (lambda lines: [line.replace("0 1 1 1 0 1 1", "0 1 2 1 0 1 1") for line in lines],
                  "row 3 is not seven binary digits"),
    "short_row": (lambda lines: [line.replace("1 1 0 0 1 0 1", "1 1 0 0 1 0") for line in lines],
                  "row 5 is not seven binary digits"),
    "seven_rows": (lambda lines: lines[:-1], "7 rows where Table 1 has 8"),
    "nine_rows": (lambda lines: lines + lines[-1:], "9 rows where Table 1 has 8"),
    "no_header": (lambda lines: [line for line in lines if not line.startswith("A B C D")],
                  "no column header"),
    "no_title": (lambda lines: [line for line in lines if not line.startswith("Table 1:")],
                 "not the title of Table 1"),
    "empty": (lambda lines: [], "not the title of Table 1"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_fixture_is_refused(name, tmp_path):
    garble, message = GARBLED[name]
    copy = tmp_path / "table1.txt"
    copy.write_text("\n".join(garble(TABLE.read_text(encoding="utf-8").splitlines())) + "\n",
                    encoding="utf-8")
    with pytest.raises(TableError, match=message):
        read_table(copy)


# the copy script, on a stand-in for the paper's text

def stand_in_paper(table_lines):
    title, header, rows = table_lines[1:3], table_lines[3:5], table_lines[5:]
    return "\n".join(["3.  Modified Flash ADC", "", "into appropriate values using Table 1. ", ""]
                     + title + [" ", ""] + header + rows + ["", " ", "4. Comparator "]) + "\n"


@pytest.fixture(scope="module")
def copy_script():
    spec = importlib.util.spec_from_file_location("copy_table1", COPY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_copy_script_reproduces_fixture(copy_script, tmp_path):
    fixture = TABLE.read_text(encoding="utf-8")
    paper = tmp_path / "paper.txt"
    paper.write_text(stand_in_paper(fixture.splitlines()), encoding="utf-8")
    assert copy_script.main([str(paper), "--output", str(tmp_path / "table1.txt")]) == 0
    assert (tmp_path / "table1.txt").read_text(encoding="utf-8") == fixture


PAPER_GARBLED = {
    "seven_rows": (lambda lines: lines[:-1], "found 7 rows, expected 8"),
    "letter_in_row": (lambda lines: lines[:-1] + ["1 1 1 1 1 1 x"], "not seven binary digits"),
    "no_table": (lambda lines: [line.replace("Table 1:", "Table 2:") for line in lines],
                 "found 0"),
}


@pytest.mark.parametrize("name", sorted(PAPER_GARBLED))
def test_copy_script_refuses_and_writes_nothing(name, copy_script, tmp_path, capsys):
    garble, message = PAPER_GARBLED[name]
    paper = tmp_path / "paper.txt"
    paper.write_text(stand_in_paper(garble(TABLE.read_text(encoding="utf-8").splitlines())),
                     encoding="utf-8")
    output = tmp_path / "table1.txt"
    assert copy_script.main([str(paper), "--output", str(output)]) != 0
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == [paper]
