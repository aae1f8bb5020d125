import re
from pathlib import Path

import pytest

from egris import jobs, paths, sessions
from egris.errors import EgrisError

GOOD = """ngspice banner
EGRIS timing t0 0 0 1e-11 2e-11 1.5e-11 2.5e-11 1e-15 -1e-13 -8e-15 1.8 0 1e-9 0 0.001 8e-10 0.0002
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
    (GOOD.replace(" 0.001 8e-10 0.0002\n", " 0.001 8e-10\n"), "printed 13 values"),
    (GOOD.replace("2e-11 1.5e-11", "$&t_out 1.5e-11"), "printed"),
    (GOOD.replace("1.5e-13", "nan"), "printed"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS fail t0 1 2 unsettled vend=1"), "did not settle"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS fail t0 1 2 edge=1e-12 tmax=3e-14 runs=2"),
     "point t0 1 2 held too few steps across its output edge"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS fail t0 1 2"), "point t0 1 2 failed for a reason the log does not"),
    (GOOD.replace("EGRIS leakage", "EGRIS other"), "unparsed"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS leakage"), "unparsed"),
    (GOOD.replace("EGRIS leakage s0 1.5e-13", "EGRIS "), "unparsed"),
    (GOOD.replace("t0 0 0 1e-11", "t0 x 0 1e-11"), "unparsed"),
    (GOOD.replace("t0 0 0 1e-11 2e-11 1.5e-11 2.5e-11 1e-15 -1e-13 -8e-15 1.8 0 1e-9 0", "t0 0"), "unparsed"),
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


# failed sessions in a shared worker folder

FAKE = """#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** ngspice-0 : fake for the session tests"
    exit 0
fi
title=$(head -n 1 "$2")
echo "$title" >> "{record}"
echo "$title"
case "$title" in
    *complaint*) echo "Error: no such vector q" ;;
    *exit*) exit 3 ;;
    *missing*) echo "EGRIS end"; exit 0 ;;
esac
echo "EGRIS leakage s0 1.5e-13"
echo "EGRIS end"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    record = tmp_path / "record.txt"
    (folder / "ngspice").write_text(FAKE.replace("{record}", str(record)))
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sessions, "model_hash", lambda: "models")
    sessions.ngspice_version.cache_clear()
    yield record
    sessions.ngspice_version.cache_clear()


def session(title):
    return f"* {title}\nr1 a 0 1k\n.end\n"


def logged(error):
    return Path(re.search(r"; log (\S+)$", str(error)).group(1))


@pytest.mark.parametrize("failure, words", [("complaint", "no such vector"), ("exit", "exited with 3"),
                                            ("missing", "s0 was not printed")])
def test_a_failed_session_keeps_its_own_log(fake_ngspice, tmp_path, failure, words):
    workdir = tmp_path / "build" / "runs" / "worker-0"
    expected = {("leakage", "s0")}
    with pytest.raises(EgrisError, match=words) as caught:
        sessions.run(session(f"bad one, {failure}"), "", "bad one", workdir, expected)
    sessions.run(session("good one"), "", "good one", workdir, expected)

    log = logged(caught.value)
    assert log.parent.parent == tmp_path / "build" / "runs" / "failed"
    assert log.read_text().startswith(f"* bad one, {failure}\n")
    assert (log.parent / "session.sp").read_text() == session(f"bad one, {failure}")
    assert (workdir / "session.log").read_text().startswith("* good one\n")
    key = sessions.cache_key(session(f"bad one, {failure}"), "")
    assert log.parent.name == key[:16]
    assert not (tmp_path / "build" / "cache" / f"{key}.json").exists()


@pytest.mark.parametrize("workers", [1, 2])
@pytest.mark.parametrize("failure, words", [("complaint", "no such vector"), ("exit", "exited with 3"),
                                            ("missing", "s0 was not printed")])
def test_the_pool_stops_at_the_first_failure(fake_ngspice, tmp_path, workers, failure, words):
    titles = ["first", f"second, {failure}", "third"]
    tasks = [(session(title), "", title, {("leakage", "s0")}) for title in titles]
    with pytest.raises(EgrisError, match=words) as caught:
        jobs.run_sessions(tasks, jobs=workers)

    log = logged(caught.value)
    assert log.is_file() and log.read_text().startswith(f"* second, {failure}\n")
    ran = fake_ngspice.read_text().splitlines()
    assert f"* second, {failure}" in ran
    cache = tmp_path / "build" / "cache"
    assert not (cache / f"{sessions.cache_key(tasks[1][0], '')}.json").exists()
    if workers == 1:
        assert ran == ["* first", f"* second, {failure}"]
        assert len(list((tmp_path / "build" / "runs").glob("*-worker-*"))) == 1
        assert (cache / f"{sessions.cache_key(tasks[0][0], '')}.json").is_file()


def test_every_session_of_a_clean_pool_returns(fake_ngspice):
    tasks = [(session(title), "", title, {("leakage", "s0")}) for title in ("first", "second", "third")]
    results = jobs.run_sessions(tasks, jobs=2)
    assert [points[("leakage", "s0")] for points in results] == [[1.5e-13]] * 3
