"""Characteriser inputs, extraction gate, decks and sessions."""

import os
import stat
from pathlib import Path

import pytest

from busk import characterise, liberty, spice
from busk.characterise import CharacterisationError, GateError
from busk.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "characterise"
REPOSITORY = Path(__file__).resolve().parents[1]


def test_settings_of_the_library_load():
    print("settings: spec/characterisation.toml")
    settings = characterise.load_settings()
    assert [corner.name for corner in settings.corners] == ["lay_tt_025C_1v80", "lay_ss_100C_1v60"]
    assert len(settings.slews) == 5 and len(settings.loads) == 5 and len(settings.constraint_slews) == 2
    assert settings.resolution == pytest.approx(1e-12)
    assert settings.limit == pytest.approx(3e-9)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_search.toml", "missing search"),
        ("falling_slews.toml", "slews_ns must rise"),
        ("garbled.toml", "Unclosed array"),
        ("bad_corner.toml", "process 'xx'"),
        ("no_workers.toml", "workers must be at least 1"),
    ],
)
def test_settings_refuse_bad_files(case, message):
    print(f"settings: {case}")
    with pytest.raises((CharacterisationError, ValueError), match=message):
        characterise.load_settings(CASES / case)


def test_settings_refuse_a_missing_file(tmp_path):
    print("settings: a missing file")
    with pytest.raises(CharacterisationError, match="No such file"):
        characterise.load_settings(tmp_path / "absent.toml")


def test_ports_from_a_continued_subckt_line():
    print("ports: .subckt line with a continuation")
    assert characterise.subcircuit_ports(CASES / "continued.spice", "busk_sdff_1") == [
        "D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND"
    ]
    with pytest.raises(CharacterisationError, match="no subcircuit busk_clkdrv"):
        characterise.subcircuit_ports(CASES / "continued.spice", "busk_clkdrv")


def test_bind_by_port_name(tmp_path):
    print("bind: ports in the extracted order, bench nodes in any order")
    nodes = ["vgnd", "vpwr", "q", "clkb", "clk", "se", "si", "d"]
    path = characterise.bind("busk_sdff_1", CASES / "continued.spice", tmp_path, nodes)
    assert path.read_text().splitlines()[-1] == "xdut d si se clk clkb q vpwr vgnd busk_sdff_1"


def test_bind_refuses_a_missing_or_extra_node(tmp_path):
    print("bind: one node short, one node more")
    nodes = ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"]
    with pytest.raises(CharacterisationError, match="no node for port VGND"):
        characterise.bind("busk_sdff_1", CASES / "continued.spice", tmp_path, nodes[:-1])
    with pytest.raises(CharacterisationError, match="no port for bench node de"):
        characterise.bind("busk_sdff_1", CASES / "continued.spice", tmp_path, nodes + ["de"])


def fake_signoff(folder: Path, body: str) -> str:
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_gate_passes_a_matched_cell(tmp_path):
    print("gate: a match that writes the netlist")
    command = fake_signoff(tmp_path, "mkdir -p build/extracted\necho x > build/extracted/$3.spice\necho wrote build/extracted/$3.spice\n")
    netlist = characterise.extract("busk_sdff_1", Path("build"), root=tmp_path, command=command)
    assert netlist.exists()


def test_gate_removes_an_old_netlist_and_stops_on_a_mismatch(tmp_path):
    print("gate: a failed match with an old netlist left behind")
    old = tmp_path / "build" / "extracted" / "busk_sdff_1.spice"
    old.parent.mkdir(parents=True)
    old.write_text("* from an earlier run\n")
    command = fake_signoff(tmp_path, "echo 'FAIL  busk_sdff_1: the layout does not match the schematic'\nexit 1\n")
    with pytest.raises(GateError, match="extraction gate: signoff extract did not match busk_sdff_1"):
        characterise.extract("busk_sdff_1", Path("build"), root=tmp_path, command=command)
    assert not old.exists()


def test_gate_refuses_a_zero_exit_without_a_netlist(tmp_path):
    print("gate: exit 0 but no netlist written")
    command = fake_signoff(tmp_path, "echo done\n")
    with pytest.raises(GateError, match="did not match"):
        characterise.extract("busk_sdff_1", Path("build"), root=tmp_path, command=command)


def test_gate_fails_without_the_command(tmp_path):
    print("gate: signoff missing")
    with pytest.raises(GateError, match="not on the PATH"):
        characterise.extract("busk_sdff_1", Path("build"), root=tmp_path, command=str(tmp_path / "nothing"))


def test_atomic_write_keeps_the_old_file_when_writing_fails(tmp_path, monkeypatch):
    print("write: a failure leaves the committed file")
    path = tmp_path / "busk__tt_025C_1v80.lib"
    path.write_text("old\n")

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", broken)
    with pytest.raises(OSError):
        characterise.write_atomic(path, "new\n")
    assert path.read_text() == "old\n"


def test_area_from_the_lef_size(tmp_path):
    print("area: SIZE line of a LEF, and a LEF without one")
    (tmp_path / "a.lef").write_text("MACRO a\n  SIZE 12.880 BY 2.720 ;\nEND a\n")
    (tmp_path / "b.lef").write_text("MACRO b\nEND b\n")
    assert characterise.cell_area("a", tmp_path) == pytest.approx(35.0336)
    with pytest.raises(CharacterisationError, match="no SIZE"):
        characterise.cell_area("b", tmp_path)
    with pytest.raises(CharacterisationError, match="no SIZE"):
        characterise.cell_area("c", tmp_path)


def test_table_rows_must_fill_the_grid():
    print("liberty: five values for a 2 x 3 table")
    with pytest.raises(liberty.LibertyError, match="do not fill 2 x 3"):
        liberty._table("cell_rise", "delay_2d", [1e-9, 2e-9], [1e-9] * 5, 1e-9, index_2=[1e-15, 2e-15, 3e-15])


def test_waves_refuse_garbled_and_missing_files(tmp_path):
    print("waves: a garbled row, a wrong header, no points and no file")
    signals = ["v(clk)", "v(q)"]
    good = " time v(clk) v(q)\n 0 0 0\n 1e-9 1.8 0\n"
    (tmp_path / "good.txt").write_text(good)
    assert spice.read_waves(tmp_path / "good.txt", signals)["v(clk)"][1] == 1.8
    cases = {
        "garbled.txt": " time v(clk) v(q)\n 0 0 0\n 1e-9 1.8 oops\n",
        "header.txt": " time v(clk) v(d)\n 0 0 0\n 1e-9 1.8 0\n",
        "short.txt": " time v(clk) v(q)\n 0 0 0\n 1e-9 1.8\n",
        "empty.txt": " time v(clk) v(q)\n",
        "backwards.txt": " time v(clk) v(q)\n 0 0 0\n 2e-9 1.8 0\n 1e-9 1.8 0\n",
        "nan.txt": " time v(clk) v(q)\n 0 0 0\n 1e-9 nan 0\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(SimulationError):
            spice.read_waves(tmp_path / name, signals)
    with pytest.raises(SimulationError, match="wrote no waveform"):
        spice.read_waves(tmp_path / "absent.txt", signals)


@pytest.mark.parametrize(
    "line",
    [
        "doAnalyses: TRAN:  Timestep too small; initial timepoint",
        "Error: no such vector v(x)",
        "run simulation(s) aborted",
        "Warning: singular matrix:  check node q",
    ],
)
def test_failure_lines_are_recognised(line):
    print(f"session: '{line}' is a failure")
    assert spice.FAILURE.match(line)


def test_ordinary_lines_are_not_failures():
    print("session: echo and note lines pass")
    for line in ["ngspice 3 -> tran 1e-11 5e-09", "Note: No compatibility mode selected!", "loaded"]:
        assert not spice.FAILURE.match(line)


def test_session_stops_on_an_aborted_transient(tmp_path):
    print("session: an impossible transient is an error, never a point")
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\nv2 c 0 1\nv3 c 0 2\n.end\n")
    with spice.Session(deck, tmp_path / "run") as session:
        with pytest.raises(SimulationError, match="singular matrix"):
            session.transient(1e-11, 2e-9, [], ["v(b)"])


def test_session_limits_the_count_of_transients(tmp_path):
    print("session: a table stops past its transient limit")
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    with spice.Session(deck, tmp_path / "run", limit=1) as session:
        session.transient(1e-11, 1e-10, [], ["v(b)"])
        with pytest.raises(SimulationError, match="more than 1 transients"):
            session.transient(1e-11, 1e-10, [], ["v(b)"])


def test_session_fails_without_ngspice(tmp_path):
    print("session: a missing simulator")
    deck = tmp_path / "deck.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(SimulationError, match="cannot start"):
        spice.Session(deck, tmp_path / "run", command=str(tmp_path / "no-ngspice"))


def test_command_line_refuses_bad_requests_before_any_run(tmp_path, capsys):
    print("command line: an unknown cell, and --views with --cells")
    assert characterise.main(["--cells", "busk_unknown_1", "--out", str(tmp_path)]) == 1
    assert "not a cell of spec/library.toml: busk_unknown_1" in capsys.readouterr().err
    assert characterise.main(["--cells", "busk_clkdrv", "--views", str(tmp_path / "lib"), "--out", str(tmp_path)]) == 1
    assert "cannot be used with --cells" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_command_line_refuses_unknown_corners_and_tables(tmp_path, capsys):
    print("command line: an unknown corner or table, and --views with --tables")
    assert characterise.main(["--cells", "busk_sdff_1", "--corners", "lay_nokit_025C_1v80", "--out", str(tmp_path)]) == 1
    assert "not a corner of characterisation.toml: lay_nokit_025C_1v80" in capsys.readouterr().err
    assert characterise.main(["--cells", "busk_clkdrv", "--tables", "leakage", "--out", str(tmp_path)]) == 1
    assert "no such table of busk_clkdrv: leakage" in capsys.readouterr().err
    assert characterise.main(["--tables", "pins", "--views", str(tmp_path / "lib"), "--out", str(tmp_path)]) == 1
    assert "cannot be used with --corners or --tables" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_tables_of_each_kind():
    print("tables: the flop's ten, the driver's two and none for the end cap")
    flop = characterise.table_names("busk_sdff_1")
    assert flop[:4] == ["clock_to_q", "pins", "leakage", "pulse"]
    assert sorted(flop[4:]) == sorted(f"{kind}_{pin}" for pin in ("D", "SI", "SE") for kind in ("setup", "hold"))
    assert characterise.table_names("busk_clkdrv") == ["arcs", "pins"]
    assert characterise.table_names("busk_endcap") == []


@pytest.mark.parametrize("cells", [["busk_sdff_1", "busk_sdff_2", "busk_clkdrv"], ["busk_clkdrv", "busk_sdff_2", "busk_sdff_1"]])
def test_a_further_drive_takes_the_least_drive_in_either_order(cells):
    print(f"sharing: cells in the order {cells}")
    assert characterise.source_of("busk_sdff_2", cells) == "busk_sdff_1"
    assert characterise.source_of("busk_sdff_1", cells) == ""
    assert characterise.source_of("busk_clkdrv", cells) == ""
    assert characterise.source_of("busk_sdff_2", ["busk_sdff_2"]) == ""


def test_jobs_scale_the_loads_by_the_drive_and_name_the_source():
    print("jobs: busk_sdff_2's delay tables run at twice the X1 loads, and its shared and searched tables name busk_sdff_1")
    settings = characterise.load_settings()
    jobs = {job.table: job for job in characterise.jobs_of("busk_sdff_2", "sdff", settings.corners[0], Path("f"), Path("d"), settings, "busk_sdff_1", nets=("s1", "s2"))}
    assert jobs["clock_to_q"].settings.loads == tuple(2 * load for load in settings.loads)
    assert jobs["clock_to_q"].source == "" and jobs["leakage"].source == ""
    assert {table for table, job in jobs.items() if job.source == "busk_sdff_1"} == set(characterise.SHAREABLE + characterise.SEARCHED)
    assert all(job.nets == ("s1", "s2") for job in jobs.values())

    # Check that a further drive searches its pulse table and runs its pin table, taking neither
    assert "pulse" in characterise.SEARCHED and "pulse" not in characterise.SHAREABLE
    assert "pins" not in characterise.SHAREABLE + characterise.SEARCHED and jobs["pins"].after is None


@pytest.mark.parametrize("cell, source", [("busk_sdff_1", ""), ("busk_sdff_2", "busk_sdff_1")])
@pytest.mark.parametrize("corner", [0, 1])
def test_jobs_wait_for_the_table_that_they_start_from(cell, source, corner):
    settings = characterise.load_settings()
    first, here = settings.corners[0].name, settings.corners[corner].name
    print(f"jobs: {cell} at {here}, after the first corner {first}")
    jobs = characterise.jobs_of(cell, "sdff", settings.corners[corner], Path("f"), Path("d"), settings, source, first)
    after = {job.table: job.after for job in jobs}
    expected = {table: None for table in characterise.table_names(cell)}
    if source:
        # Wait for the first drive's same table and corner
        for table in set(characterise.SHAREABLE + characterise.SEARCHED):
            expected[table] = (source, here, table)
    elif corner:
        # Wait for the first corner's same table
        for table in characterise.SEARCHED:
            expected[table] = (cell, first, table)
    else:
        # Wait for the D sibling of each SI table
        expected.update({"setup_SI": (cell, first, "setup_D"), "hold_SI": (cell, first, "hold_D")})
    assert after == expected
    assert {job.table for job in jobs if job.source} == ({table for table, key in expected.items() if key} if source else set())


def test_predict_moves_a_found_point_by_the_steps_seen():
    print("predict: a start from the points found so far")
    assert characterise.predict({}, (True, "a", 1, 1), 0.3) == (0.3, False)
    known = {(True, "a", 1, 1): 100.0, (True, "a", 1, 2): 160.0, (True, "a", 2, 1): 130.0}
    # Both steps are known from pairs that differ in one factor alone
    assert characterise.predict(known, (True, "a", 2, 2), 0.0) == (190.0, True)
    # A side state never seen has no step, so the start is a guess
    start, sure = characterise.predict(known, (True, "b", 1, 1), 0.0)
    assert not sure and start == 100.0


def test_predict_prefers_the_latest_of_equal_points():
    print("predict: two points one unknown step away, in either order")
    for first, second in ((100.0, 200.0), (200.0, 100.0)):
        known = {(True, "a"): first, (True, "b"): second}
        assert characterise.predict(known, (True, "c"), 0.0) == (second, False)


def test_bisection_for_comparison_returns_its_last_fail():
    print("find: the bisection of the earlier search ends with a pass and the fail below it")
    settings = characterise.load_settings()
    bracket = characterise.find(lambda value: -1.0 if value >= 88.8e-12 else 1.0, 0.0, settings, method="bisection")
    assert bracket.failing < 88.8e-12 <= bracket.passing <= bracket.failing + settings.resolution
    with pytest.raises(CharacterisationError, match="no search method"):
        characterise.find(lambda value: -1.0, 0.0, settings, method="golden")


def test_pins_table_names_each_clock_pin_edge_by_its_own_sense():
    print("pins: CLKB takes more charge while it rises, which is while CLK falls")
    from types import SimpleNamespace

    from busk.benches import SDFF

    class Bench:
        flop = SDFF
        vdd = 2.0

        def clock_edges(self, state, slew):
            edge = lambda clock, bar: {"charge": clock, "charge_bar": bar, "energy": 0.0}
            return {"rise": edge(4e-15, 2e-15), "fall": edge(6e-15, 8e-15)}

        def input_edges(self, pin, state, clock, slew):
            return {"rise": {"charge": 1e-15, "energy": 0.0}, "fall": {"charge": 1e-15, "energy": 0.0}}

    table = characterise.pins_table(Bench(), SimpleNamespace(slews=(0.04e-9,)))
    clock, bar = table[("CLK", 0.04e-9)], table[("CLKB", 0.04e-9)]
    assert clock["rise"]["capacitance"] == pytest.approx(2e-15)
    assert clock["fall"]["capacitance"] == pytest.approx(3e-15)
    assert bar["rise"]["capacitance"] == pytest.approx(4e-15)
    assert bar["fall"]["capacitance"] == pytest.approx(1e-15)


PS = 1e-12


def straight_case(label, threshold, calls, captures=True):
    """A case whose margin falls 0.1 a ps through zero at threshold, with no capture below it unless captures."""

    def margin(value):
        calls.append((label, value))
        if value < threshold and not captures:
            return None
        return (threshold - value) / (10 * PS)

    margin.reference = lambda: 250 * PS
    return label, margin


@pytest.mark.parametrize("predicted", ["A", "B"])
@pytest.mark.parametrize("worse", ["A", "B"])
def test_worst_case_finds_the_worse_case_whichever_is_predicted(worse, predicted):
    print(f"worst case: case {worse} is worse and case {predicted} is predicted worst")
    settings = characterise.load_settings()
    thresholds = {label: 180.4 * PS if label == worse else 120.4 * PS for label in "AB"}
    prior = {(True, label, 40 * PS): 180 * PS if label == predicted else 120 * PS for label in "AB"}
    calls = []
    cases = [straight_case(label, thresholds[label], calls) for label in "AB"]
    search = characterise.Search(prior=prior)
    bracket, label = characterise.worst_case(cases, lambda label: (True, label, 40 * PS), search, settings)
    other = "B" if predicted == "A" else "A"
    print(f"worst case: {len(calls)} runs, {search.searched} searched and {search.tried} tried")
    assert (round(bracket.passing / PS), round(bracket.failing / PS), label) == (181, 180, worse)
    assert search.tried == 1
    if predicted == worse:
        assert search.searched == 1
        assert [value for name, value in calls if name == other] == [bracket.passing]
    else:
        assert search.searched == 2
    assert calls[0][0] == predicted


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_worst_case_searches_a_case_without_a_capture_at_the_worst_pass(order):
    print(f"worst case: cases in the order {order}, B has no capture at A's pass and lies 30 ps higher")
    settings = characterise.load_settings()
    calls = []
    thresholds = {"A": 150.4 * PS, "B": 180.4 * PS}
    cases = [straight_case(label, thresholds[label], calls, captures=label == "A") for label in order]
    search = characterise.Search(prior={(True, "A", 40 * PS): 150 * PS, (True, "B", 40 * PS): 100 * PS})
    bracket, label = characterise.worst_case(cases, lambda label: (True, label, 40 * PS), search, settings)
    assert (round(bracket.passing / PS), label) == (181, "B")
    assert (search.searched, search.tried) == (2, 1)
    assert set(search.known) == {(True, "A", 40 * PS), (True, "B", 40 * PS)}


def test_start_of_moves_a_prior_by_the_mean_offset_found():
    print("start: a sibling's crossings moved by the mean of 10 and 20 found above them")
    prior = {(True, "a", 1): 100.0, (True, "b", 1): 120.0, (False, "a", 1): 200.0, (False, "b", 1): 210.0, (True, "a", 2): 300.0}
    known = {(True, "a", 1): 125.0, (True, "b", 1): 130.0, (False, "b", 1): 230.0}
    search = characterise.Search(known=known, prior=prior)
    assert characterise.start_of(search, (True, "a", 2), 0.0) == (pytest.approx(315.0), True)

    # Take the prior's worst as it is before any entry is found
    assert characterise.start_of(characterise.Search(prior=prior), (False, "a", 1), 0.0) == (210.0, True)

    # Fall back on this table's own points for an entry that the prior lacks
    assert characterise.start_of(search, (True, "a", 3), 7.0) == characterise.predict(known, (True, "a", 3), 7.0)


@pytest.mark.parametrize("fitted, used", [(0.49, 0.5), (0.51, 0.51), (2.99, 2.99), (3.01, 3.0)])
def test_start_of_clamps_the_slope_of_a_scaled_prior(fitted, used):
    print(f"start: a slope of {fitted} fitted between the corners is used as {used}")
    prior = {(True, "a", 1): 100.0, (True, "a", 2): 200.0, (True, "a", 3): 300.0}
    known = {(True, "a", 1): 100.0, (True, "a", 2): 100.0 + 100.0 * fitted}
    search = characterise.Search(known=known, prior=prior, scaled=True)
    mean = 100.0 + 50.0 * fitted
    start, sure = characterise.start_of(search, (True, "a", 3), 0.0)
    assert sure and start == pytest.approx(mean + used * 150.0)


def test_start_of_fits_the_same_edge_first():
    print("start: a scaled prior moves by the entry of the same edge, 10 for rising and 50 for falling")
    prior = {(True, "a", 1): 100.0, (True, "a", 2): 150.0, (False, "a", 1): 100.0, (False, "a", 2): 170.0}
    known = {(True, "a", 1): 110.0, (False, "a", 1): 150.0}
    search = characterise.Search(known=known, prior=prior, scaled=True)
    assert characterise.start_of(search, (True, "a", 2), 0.0) == (pytest.approx(160.0), True)
    assert characterise.start_of(search, (False, "a", 2), 0.0) == (pytest.approx(220.0), True)

    # Fit the other edge's entries while none of the same edge is found
    known = {(False, "a", 1): 150.0, (False, "a", 2): 220.0}
    search = characterise.Search(known=known, prior=prior, scaled=True)
    assert characterise.start_of(search, (True, "a", 2), 0.0) == (pytest.approx(200.0), True)


def test_start_of_scales_by_the_reference_delays_before_any_entry_is_found():
    print("start: references of 300 ps here and 200 ps at the first corner scale a prior of 100 to 150")
    prior = {(True, "a", 1): 100.0, (True, "b", 1): 80.0}
    search = characterise.Search(prior=prior, scaled=True, references={(True, "a", 1): 300 * PS}, prior_references={(True, "a", 1): 200 * PS})
    assert characterise.start_of(search, (True, "b", 1), 0.0) == (pytest.approx(150.0), True)
    search = characterise.Search(prior=prior, scaled=True)
    assert characterise.start_of(search, (True, "b", 1), 0.0) == (100.0, True)


@pytest.mark.parametrize("first, second", [(100.0, 120.0), (120.0, 100.0)])
def test_start_of_takes_the_worst_of_unequal_prior_cases_in_either_order(first, second):
    print(f"start: prior cases of one entry at {first} and {second}, and neighbouring entries in either order")
    prior = {(True, "a", 1): first, (True, "b", 1): second}
    assert characterise.entries(prior) == {(True, 1): 120.0}
    assert characterise.start_of(characterise.Search(prior=prior), (True, "a", 1), 0.0) == (120.0, True)

    # Follow neighbouring entries that rise or fall
    prior = {(True, "a", 1): first, (True, "a", 2): second, (True, "a", 3): 2 * second - first}
    known = {(True, "a", 1): first + 5.0, (True, "a", 2): second + 5.0}
    search = characterise.Search(known=known, prior=prior, scaled=True)
    assert characterise.start_of(search, (True, "a", 3), 0.0) == (pytest.approx(2 * second - first + 5.0), True)


def test_slope_of_prefers_the_same_entry_then_the_prior_then_the_nearest():
    print("slope: another case of the same entry, the prior's entry, the nearest known point, the last slope")
    search = characterise.Search(slope=-9.0, slopes={(True, "a", 1, 1): -1.0, (True, "a", 2, 2): -2.0}, prior_slopes={(True, "b", 1, 2): -3.0})
    assert characterise.slope_of(search, (True, "b", 1, 1)) == -1.0
    assert characterise.slope_of(search, (True, "b", 1, 2)) == -3.0
    assert characterise.slope_of(search, (False, "b", 2, 2)) == -2.0
    assert characterise.slope_of(characterise.Search(slope=-9.0), (True, "a", 1, 1)) == -9.0


def outcome(cell, corner, table, transients, cpu, points=0):
    # Count two side states an entry, as setup_D has
    return characterise.Outcome(cell, corner, table, {}, transients, 1.0, {}, [], {}, points=points, cpu=cpu, cases=2 * points)


def test_costs_give_transients_a_point_for_constraint_tables_and_the_totals():
    print("costs: two cells, a constraint table with points and tables without")
    costs = [
        outcome("busk_sdff_1", "lay_tt_025C_1v80", "setup_D", 40, 2.0, points=8),
        outcome("busk_sdff_1", "lay_tt_025C_1v80", "pins", 90, 3.0),
        outcome("busk_sdff_1", "lay_ss_100C_1v60", "setup_D", 24, 1.0, points=8),
        outcome("busk_clkdrv", "lay_tt_025C_1v80", "arcs", 25, 4.0),
    ]
    said = []
    characterise.say_costs(costs, said.append)
    for line in said:
        print(line)
    lines = {line.split(":")[1].strip(): line for line in said}
    assert lines["busk_sdff_1 lay_tt_025C_1v80 setup_D"].startswith("cost: busk_sdff_1 lay_tt_025C_1v80 setup_D: 40 transients, 2.0 CPU-s, 5.0 transients a point over 8")
    assert lines["busk_sdff_1 lay_ss_100C_1v60 setup_D"].startswith("cost: busk_sdff_1 lay_ss_100C_1v60 setup_D: 24 transients, 1.0 CPU-s, 3.0 transients a point over 8")
    assert lines["busk_sdff_1 lay_tt_025C_1v80 pins"] == "cost: busk_sdff_1 lay_tt_025C_1v80 pins: 90 transients, 3.0 CPU-s"
    assert lines["busk_clkdrv lay_tt_025C_1v80 arcs"] == "cost: busk_clkdrv lay_tt_025C_1v80 arcs: 25 transients, 4.0 CPU-s"
    assert lines["busk_sdff_1"] == "cost: busk_sdff_1: 154 transients, 6 CPU-s over 2 corners"
    assert lines["busk_clkdrv"] == "cost: busk_clkdrv: 25 transients, 4 CPU-s over 1 corners"
    assert lines["constraint tables"].startswith("cost: constraint tables: 64 transients")
    assert "4.0 transients a point over 16" in lines["constraint tables"]
    assert said[-1] == "cost: all: 179 transients, 10 CPU-s"
