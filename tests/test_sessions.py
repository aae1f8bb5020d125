import pytest

from egris import paths, sessions
from egris.errors import EgrisError

GOOD = """ngspice banner
EGRIS timing t0 0 0 1e-11 2e-11 1.5e-11 2.5e-11 1e-15 -1e-13 -8e-15 1.8 0 1e-9 0 0.001
EGRIS leakage s0 1.5e-13
EGRIS end
"""


def test_parse_good_log():
    points = sessions.parse_log(GOOD, "cell corner", "log")
    assert points[("timing", "t0", 0, 0)][1] == 2e-11
    assert points[("leakage", "s0")] == [1.5e-13]


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("EGRIS end\n", ""), "before its end"),
    (GOOD.replace("ngspice banner", "Error: measure  t_out  when(WHEN) : out of interval"), "point t0 0 0"),
    (GOOD.replace("EGRIS leakage", " meas tran t failed!\nEGRIS leakage"), "point s0"),
    (GOOD.replace(" 1e-9 0 0.001\n", " 1e-9 0\n"), "printed 11 values"),
    (GOOD.replace("2e-11 1.5e-11", "$&t_out 1.5e-11"), "printed"),
    (GOOD.replace("1.5e-13", "nan"), "printed"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS fail t0 1 2 unsettled vend=1"), "did not settle"),
    (GOOD.replace("EGRIS leakage", "EGRIS other"), "unparsed"),
])
def test_garbled_or_failed_log(text, words):
    with pytest.raises(EgrisError, match=words):
        sessions.parse_log(text, "cell corner", "log")


DECK = """* tiny session
r1 a 0 1k
v1 a 0 dc 1
.control
op
{body}
echo "EGRIS end"
.endc
.end
"""


def test_failed_run_caches_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    deck = DECK.format(body="let q = nosuchvector + 1\necho \"EGRIS leakage s0 $&q\"")
    with pytest.raises(EgrisError, match="log"):
        sessions.run(deck, "", "cell corner", tmp_path / "run")
    assert not (tmp_path / "build" / "cache").exists()


def test_good_run_is_cached(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    deck = DECK.format(body="let p = i(v1)\necho \"EGRIS leakage s0 $&p\"")
    points, cached = sessions.run(deck, "", "cell corner", tmp_path / "run", {("leakage", "s0")})
    assert not cached and points[("leakage", "s0")][0] == pytest.approx(-1e-3)
    again, cached = sessions.run(deck, "", "cell corner", tmp_path / "run")
    assert cached and again == points


def test_missing_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    deck = DECK.format(body="let p = i(v1)\necho \"EGRIS leakage s0 $&p\"")
    with pytest.raises(EgrisError, match="s1 was not printed"):
        sessions.run(deck, "", "cell corner", tmp_path / "run", {("leakage", "s0"), ("leakage", "s1")})


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", str(tmp_path))
    sessions.ngspice_version.cache_clear()
    try:
        with pytest.raises(EgrisError, match="ngspice"):
            sessions.run(DECK.format(body=""), "", "cell corner", tmp_path / "run")
    finally:
        sessions.ngspice_version.cache_clear()
