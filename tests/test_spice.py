import pytest

from quefold import MeasurementError, spice

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n"


def test_deck_gets_header_netlist_and_parameters_after_its_title(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("block title\n.include ../supplies.sp\n.include /abs/clock.sp\nr1 a 0 1k\n.end\n")
    text = spice.deck_text(deck, "/h/header.spice", "/n/cells.spice", {"common": 1.25}).splitlines()
    assert text[:4] == ["block title", ".include /h/header.spice", ".include /n/cells.spice", ".param common=1.25"]
    assert text[4] == f".include {(tmp_path.parent / 'supplies.sp').resolve()}"
    assert text[5] == ".include /abs/clock.sp"


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text(".include x.sp\n")
    with pytest.raises(MeasurementError, match="title"):
        spice.deck_text(deck, "h", "n")


def test_mismatch_header_switches_on_and_fixes_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = spice.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "MC_MM_SWITCH=0" not in text
    header.write_text(HEADER.replace(".option seed=1 \n", ""))
    with pytest.raises(MeasurementError, match="seed"):
        spice.mismatch_header(header, 7)
    header.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(MeasurementError, match="MC_MM_SWITCH"):
        spice.mismatch_header(header, 7)


def test_figures_keep_names_and_the_last_value():
    log = "offset_mv3 = -1.25\nnoise = 2e-3\nnoise = 3e-3\ntext line = word\n"
    assert spice.figures_of(log) == {"offset_mv3": -1.25, "noise": 3e-3}


def test_run_returns_figures_and_fails_on_an_error(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* none\n")
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 {supply}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\n"
                    "print half\n.endc\n.end\n")
    where, figures = spice.run(good, tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice",
                               parameters={"supply": 2.0})
    assert figures["half"] == pytest.approx(1.5)
    assert (where / "good.log").is_file()
    bad = tmp_path / "bad.sp"
    bad.write_text("broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="bad.sp"):
        spice.run(bad, tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("log, status, reason", [
    ("Note: Transient op started\nNote: Transient op finished successfully\nx = 1\n", 0, "Transient op started"),
    ("", 0, "empty log"),
    ("   \n", 0, "empty log"),
    ("x = 1\n", 1, "exit status 1"),
    ("Error: no such vector nothere\nx = 1\n", 0, "no such vector"),
])
def test_log_check_fails(log, status, reason):
    with pytest.raises(MeasurementError, match=reason):
        spice.check_log(log, status, "block.sp", "block.log")


def test_log_check_passes_a_clean_log():
    spice.check_log("Note: Simulation executed from .control section\nx = 1\n", 0, "block.sp", "block.log")


def test_missing_signoff_paths_fail(tmp_path):
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        spice.signoff_paths({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "x"})
    with pytest.raises(MeasurementError, match="no such file"):
        spice.signoff_paths({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h"),
                             "SIGNOFF_NETLIST": str(tmp_path / "n")})
