import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def test_jobs_follow_the_setting(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("CLOCKGEN_JOBS", "3")
    assert spice.jobs() == 3


def test_jobs_never_exceed_the_cores(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setenv("CLOCKGEN_JOBS", "6")
    assert spice.jobs() == 2


def test_jobs_default_to_one(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv("CLOCKGEN_JOBS", raising=False)
    assert spice.jobs() == 1


@pytest.mark.parametrize("text", ["0", "two", "-1", ""])
def test_garbled_setting_fails(monkeypatch, text):
    monkeypatch.setenv("CLOCKGEN_JOBS", text)
    with pytest.raises(ValueError):
        spice.jobs()
