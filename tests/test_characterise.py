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
    print("jobs: busk_sdff_2's delay tables run at twice the X1 loads, and its constraint tables name busk_sdff_1")
    settings = characterise.load_settings()
    jobs = {job.table: job for job in characterise.jobs_of("busk_sdff_2", "sdff", settings.corners[0], Path("f"), Path("d"), settings, "busk_sdff_1")}
    assert jobs["clock_to_q"].settings.loads == tuple(2 * load for load in settings.loads)
    assert jobs["clock_to_q"].source == "" and jobs["pins"].source == ""
    assert {table for table, job in jobs.items() if job.source == "busk_sdff_1"} == set(characterise.SHAREABLE)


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
