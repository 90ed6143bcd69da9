# ----------------------------------------------------------------------------
# test_saves.py    decks keep only the vectors they write
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import detector
import line
import monitor
import noise
import pump
import spice


def saved_and_written(deck):
    """Vectors of the save line and of the wrdata line, with the save line checked to come before tran."""
    control = deck[deck.index(".control"):]
    save = re.search(r"^save (.+)$", control, re.MULTILINE)
    write = re.search(r"^wrdata \S+ (.+)$", control, re.MULTILINE)
    analysis = re.search(r"^tran ", control, re.MULTILINE)
    if not (save and write and analysis) or save.start() > analysis.start():
        raise AssertionError("the deck has no save line before its transient")
    return save.group(1).split(), write.group(1).split()


DECKS = {
    "pump step":       lambda stepped: pump.step_deck(0.4, pump.schedule(), "tt", stepped=stepped),
    "pump reset":      lambda stepped: pump.reset_deck("tt", stepped=stepped),
    "monitor":         lambda stepped: monitor.deck(monitor.staircase(0.7, monitor.nominal_shares()), "tt",
                                                    stepped=stepped),
    "line monitor":    lambda stepped: line.monitor_deck("tt", stepped=stepped),
    "detector ramp":   lambda stepped: detector.ramp_deck([(64, -5.0, 5.0, 4)], "tt", stepped=stepped),
}


@pytest.mark.parametrize("stepped", [True, False])
@pytest.mark.parametrize("name", DECKS)
def test_deck_saves_exactly_what_it_writes(name, stepped):
    saved, written = saved_and_written(spice.only_written(DECKS[name](stepped)))
    assert saved == written
    assert len(written) >= 1


def test_curve_and_kick_decks_save_exactly_what_they_write():
    curve = line.deck(1, "pwl(0 0.3 5200p 0.3 5220p 0.5)", 288.0, 9000.0, "tt", vbp=0.3, settle_ns=4.5)
    kick = noise.kick_deck(1, 0.4, None, 200.0, noise.stop_ps(200.0, 34), state={"vbp": 0.31})
    for deck in (curve, kick):
        saved, written = saved_and_written(spice.only_written(deck))
        assert saved == written
    assert saved[:2] == ["v(ref)", "v(tap8)"] and len(saved) == len(noise.PROBES)


def test_a_power_up_kick_deck_writes_no_vector_and_is_refused():
    with pytest.raises(spice.SimulationError, match="writes no vector"):
        spice.only_written(noise.kick_deck(1, 0.4, 0.31, 200.0, noise.settling_ps(200.0)))


@pytest.mark.parametrize("state", [None, {"vbp": 0.31}])
def test_only_the_restarted_kick_runs_keep_their_written_vectors(monkeypatch, tmp_path, state):
    runs = []

    def run(deck, folder, name, **options):
        runs.append(options)
        (pathlib.Path(folder) / "state.ic").write_text(".ic v(vbp) = 3.1e-01\n")

    monkeypatch.setattr(noise.spice, "run", run)
    monkeypatch.setattr(noise.spice, "read_columns", lambda path, names: {})
    tmp_path.mkdir(exist_ok=True)
    if state is None:
        noise.settle(tmp_path, 1, 0.4, 0.31, 200.0)
        assert runs == [{}]
    else:
        noise.run_kicks(tmp_path, state, 1, 0.4, 200.0, 34)
        assert runs == [{"written": True}]


@pytest.mark.parametrize("stalls", [False, True])
def test_stepped_runs_and_their_fallback_keep_only_written_vectors(tmp_path, monkeypatch, stalls):
    runs = []

    def run(deck, folder, name, **options):
        runs.append((deck, options))
        if stalls and len(runs) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spice.SimulationError("ngspice stopped: timestep too small")
        return ""

    monkeypatch.setattr(detector.spice, "run", run)
    detector.run_stepped("long step deck", "short step deck", tmp_path, "reset")
    assert [deck for deck, _ in runs] == ["long step deck", "short step deck"][:1 + stalls]
    assert all(options == {"written": True} for _, options in runs)


def test_a_save_line_after_the_transient_or_short_of_a_vector_is_caught():
    deck = spice.only_written(pump.reset_deck("tt"))
    late = deck.replace("save v(vctrl)\n", "").replace("wrdata reset.txt", "save v(vctrl)\nwrdata reset.txt")
    with pytest.raises(AssertionError):
        saved_and_written(late)
    with pytest.raises(AssertionError):
        saved_and_written(deck.replace("save v(vctrl)\n", ""))
    short = spice.only_written(pump.step_deck(0.4, pump.schedule(), "tt")).replace("save v(det_clk) v(vctrl)",
                                                                                  "save v(vctrl)")
    saved, written = saved_and_written(short)
    assert saved != written
