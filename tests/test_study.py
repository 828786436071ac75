import pytest

from irilay.blocks import study


class StudyError(Exception):
    pass


DECK = "divider\nR1 a 0 1k\nR2 b a 1k\nV1 b 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_a_deck_runs_in_a_fresh_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("left from an earlier run")
    printed = study.run_deck(folder, "tt", {"deck.sp": DECK}, "deck.sp", StudyError)
    assert "v(a) = 5.000000e-01" in printed
    assert not (folder / "stale.txt").exists()
    assert "no_auto_gnd" in (folder / ".spiceinit").read_text()
    assert ".temp 27" in (folder / "corner.spice").read_text()


def test_a_failing_deck_is_refused(tmp_path):
    broken = DECK.replace("V1 b 0 1", "V1 b 0 1\nX9 a b nosuchcell")
    with pytest.raises(StudyError, match="ngspice failed"):
        study.run_deck(tmp_path / "run", "ss_cold", {"deck.sp": broken}, "deck.sp", StudyError)


@pytest.mark.parametrize("corner, deck, message", [
    ("nocorner", "deck.sp", "unknown corner"),
    ("tt", "other.sp", "not among"),
])
def test_bad_arguments_are_refused_before_anything_is_written(tmp_path, corner, deck, message):
    with pytest.raises(StudyError, match=message):
        study.run_deck(tmp_path / "run", corner, {"deck.sp": DECK}, deck, StudyError)
    assert not (tmp_path / "run").exists()
