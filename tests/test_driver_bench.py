"""Clock driver bench tests."""

import re
import tomllib
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "driver_bench"
CONFIG = REPOSITORY / "signoff" / "busk.toml"
GRID = REPOSITORY / "spec" / "characterisation.toml"
DECK = "benches/clkdrv.sp"
BENCH = "clkdrv"

MEASURE = re.compile(
    r"\.meas(?:ure)?\s+tran\s+(?P<name>[a-z_]\w*)\s+"
    r"(?:when\s+[^=\s]+\s*=\s*\S.*|trig\s+\S.*\starg\s+\S.*|param\s*=\s*'[^']+')",
    re.IGNORECASE,
)
CLAUSE = re.compile(r"\b(?:when|trig|targ)\b", re.IGNORECASE)
EDGE = re.compile(r"\b(?:rise|fall|cross)\s*=\s*(\S+)", re.IGNORECASE)
FIRST_HELD_EDGE = 2


class BenchError(Exception):
    pass


# Read the inputs


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{Path(path).name}: {error.strerror}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def measures(deck):
    """Each measure of a deck as its name and its whole line."""
    # Join continued lines, so a trig and its targ are read together
    text = re.sub(r"\n\+", " ", read_text(deck))
    found = []
    for line in map(str.strip, text.splitlines()):
        if not line.lower().startswith(".meas"):
            continue
        match = MEASURE.fullmatch(line)
        if not match:
            raise BenchError(f"{Path(deck).name}: unreadable measure: {line}")
        found.append((match["name"].lower(), line))
    return found


def printed_figures(deck):
    names = [name for name, _ in measures(deck)]
    if not names:
        raise BenchError(f"{Path(deck).name} prints no figure")
    return names


def early_edges(deck):
    """Measures that read a crossing before a full period of held data."""
    early = []
    for name, line in measures(deck):
        for clause in CLAUSE.split(line)[1:]:
            counts = EDGE.findall(clause)
            if not counts:
                early.append(name)
                continue
            if not all(count.isdigit() for count in counts):
                raise BenchError(f"{Path(deck).name}: unreadable edge count: {line}")
            if min(map(int, counts)) < FIRST_HELD_EDGE:
                early.append(name)
    return sorted(set(early))


def bench_rows(config):
    data = read_toml(config)
    decks = [entry.get("deck") for entry in data.get("bench", []) if entry.get("name") == BENCH]
    if len(decks) != 1:
        raise BenchError(f"{Path(config).name} has no single [[bench]] {BENCH}")
    rows = [row for row in data.get("spec", []) if str(row.get("figure", "")).startswith(BENCH + ".")]
    if not rows:
        raise BenchError(f"{Path(config).name} has no [[spec]] row of bench {BENCH}")
    return decks[0], rows


def grid_slews(grid):
    slews = read_toml(grid).get("slews_ns")
    if not isinstance(slews, list) or not slews or not all(isinstance(slew, (int, float)) for slew in slews):
        raise BenchError(f"{Path(grid).name} has no list slews_ns")
    return slews


def check_slews(config, grid):
    # Compare every row, since rows with other conditions would run apart
    expected = grid_slews(grid)
    for row in bench_rows(config)[1]:
        slews = row.get("at", {}).get("ck_slew")
        if slews is None:
            raise BenchError(f"row {row['name']} sets no ck_slew")
        if slews != expected:
            raise BenchError(f"row {row['name']} runs CK slews {slews}, and slews_ns is {expected}")
    return expected


def unprinted(config, deck):
    printed = set(printed_figures(deck))
    return [row["name"] for row in bench_rows(config)[1] if row["figure"].partition(".")[2].lower() not in printed]


# The project's bench


def test_slews_follow_grid():
    print(f"slews: rows of {BENCH} against slews_ns")
    slews = check_slews(CONFIG, GRID)
    print("slews:", slews)


def test_rows_name_printed_figures():
    print(f"figures: rows of {BENCH} against {DECK}")
    deck, rows = bench_rows(CONFIG)
    assert deck == DECK
    assert unprinted(CONFIG, REPOSITORY / DECK) == []
    print("figures:", " ".join(sorted({row["figure"] for row in rows})))


def test_deck_prints_every_edge():
    print(f"figures: printed by {DECK}")
    printed = printed_figures(REPOSITORY / DECK)
    for figure in ("slew", "skew", "ck_to_clk"):
        assert any(figure in name for name in printed)
    for name in ("clk_rise_slew", "clk_fall_slew", "clkb_rise_slew", "clkb_fall_slew", "rise_skew", "fall_skew"):
        assert name in printed


def test_deck_reads_second_period():
    print(f"edges: every crossing of {DECK} after a held period")
    assert early_edges(REPOSITORY / DECK) == []


# Slews against a grid


def test_slews_agree():
    print("slews: rows on the grid")
    assert check_slews(CASES / "agree.toml", CASES / "grid.toml") == [0.01, 0.04, 0.15, 0.5, 1.5]


@pytest.mark.parametrize(
    "name, message",
    [
        ("drifted_first.toml", "row clk_rise_slew_tt runs CK slews [0.01, 0.04, 0.15, 0.5, 1.5001], and slews_ns is "),
        ("drifted_last.toml", "row rise_skew_ss runs CK slews [0.0099, 0.04, 0.15, 0.5, 1.5], and slews_ns is "),
        ("short.toml", "row clk_rise_slew_tt runs CK slews [0.01, 0.04, 0.15, 0.5], and slews_ns is "),
        ("no_at.toml", "row clk_rise_slew_tt sets no ck_slew"),
        ("no_rows.toml", "no_rows.toml has no [[spec]] row of bench clkdrv"),
        ("grid.toml", "grid.toml has no single [[bench]] clkdrv"),
        ("garbled.toml", "garbled.toml: Expected newline or end of document after a statement (at line 5, column 10)"),
        ("absent.toml", "absent.toml: No such file or directory"),
    ],
)
def test_slews_refused(name, message):
    print(f"slews: {name}")
    with pytest.raises(BenchError) as error:
        check_slews(CASES / name, CASES / "grid.toml")
    assert str(error.value).startswith(message)


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_slews_grid.toml", "no_slews_grid.toml has no list slews_ns"),
        ("garbled.toml", "garbled.toml: Expected newline"),
        ("absent.toml", "absent.toml: No such file or directory"),
    ],
)
def test_grid_refused(name, message):
    print(f"slews: grid {name}")
    with pytest.raises(BenchError) as error:
        check_slews(CASES / "agree.toml", CASES / name)
    assert str(error.value).startswith(message)


# Figures of a deck


def test_printed_figures():
    print("figures: continued and spelt-out measures")
    assert printed_figures(CASES / "figures.sp") == [
        "t_clk_rise",
        "t_clkb_fall",
        "s_clk_rise",
        "clk_rise_slew",
        "rise_skew",
    ]
    assert unprinted(CASES / "agree.toml", CASES / "figures.sp") == []


def test_early_edges():
    print("edges: first, second and later crossings")
    assert early_edges(CASES / "figures.sp") == ["s_clk_rise", "t_clk_rise", "t_clkb_fall"]
    assert early_edges(CASES / "second_period.sp") == []
    assert early_edges(CASES / "no_count.sp") == ["s_clk_rise"]


def test_unprinted_figure():
    print("figures: a row whose figure is never printed")
    assert unprinted(CASES / "unprinted.toml", CASES / "figures.sp") == ["clk_slew_tt"]


@pytest.mark.parametrize(
    "reader, name, message",
    [
        (printed_figures, "misspelt_kind.sp", "misspelt_kind.sp: unreadable measure: .meas tran rise_skew pram="),
        (printed_figures, "open_quote.sp", "open_quote.sp: unreadable measure: .meas tran rise_skew param='("),
        (printed_figures, "no_target.sp", "no_target.sp: unreadable measure: .meas tran s_clk_rise trig "),
        (printed_figures, "bad_name.sp", "bad_name.sp: unreadable measure: .meas tran 2skew "),
        (printed_figures, "silent.sp", "silent.sp prints no figure"),
        (printed_figures, "absent.sp", "absent.sp: No such file or directory"),
        (early_edges, "last_edge.sp", "last_edge.sp: unreadable edge count: .meas tran t_clk_rise when "),
        (early_edges, "bare_measure.sp", "bare_measure.sp: unreadable measure: .meas tran t_clk_rise"),
        (early_edges, "absent.sp", "absent.sp: No such file or directory"),
    ],
)
def test_deck_refused(reader, name, message):
    print(f"{reader.__name__}: {name}")
    with pytest.raises(BenchError) as error:
        reader(CASES / name)
    assert str(error.value).startswith(message)
