"""The loop bench's fallbacks: a failed attempt keeps its log, and later runs start with the fallback."""

from qpll import ngspice
from test_detector_drivers import load_loop_bench


def test_keep_failed_numbers_each_failed_log(tmp_path):
    loop = load_loop_bench()
    for text in ("first", "second"):
        (tmp_path / "start.log").write_text(text)
        loop.keep_failed(tmp_path, "start")
    assert (tmp_path / "start.failed1.log").read_text() == "first"
    assert (tmp_path / "start.failed2.log").read_text() == "second"
    assert not (tmp_path / "start.log").exists()


def test_whole_run_holds_qbuf_after_a_failed_start(tmp_path, monkeypatch):
    loop = load_loop_bench()
    decks = []

    def fake_deck(*args, held=None, **kwargs):
        return f"held={held}"

    def fake_run(deck, folder, name):
        decks.append((name, deck))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("ngspice cpu time 1.00 s\n")
        if deck == "held=None":
            raise ngspice.SimulationError("ngspice failed: operating point could not be found")
        return ""

    monkeypatch.setattr(loop, "loop_deck", fake_deck)
    monkeypatch.setattr(loop.ngspice, "run", fake_run)
    monkeypatch.setattr(loop.lockfig, "read_wrdata", lambda path, names: {})
    loop.whole_run(tmp_path, "start", "", 8, 0.6, 1e-6, 30e-9, {})
    loop.whole_run(tmp_path, "restart", "", 8, 0.6, 1e-6, 30e-9, {})
    assert decks == [("start", "held=None"), ("start", "held=xtop.xqbuf."), ("restart", "held=xtop.xqbuf.")]
    assert (tmp_path / "start" / "start.failed1.log").is_file()
    assert not list((tmp_path / "restart").glob("*.failed*.log"))


def test_whole_run_passes_other_failures_on(tmp_path, monkeypatch):
    loop = load_loop_bench()

    def fake_run(deck, folder, name):
        raise ngspice.SimulationError("ngspice failed: timestep too small")

    monkeypatch.setattr(loop, "loop_deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(loop.ngspice, "run", fake_run)
    try:
        loop.whole_run(tmp_path, "lag", "", 8, 0.6, 1e-6, 30e-9, {})
    except ngspice.SimulationError as error:
        assert "timestep" in str(error)
    else:
        raise AssertionError("a failure other than the operating point was swallowed")
    assert loop.NEEDED == {"op_shunt": False, "held": False}
