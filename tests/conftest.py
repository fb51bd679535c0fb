"""Shared fixtures"""

import pytest

from jerlin import build, cells


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    """One Magic device cache for the whole session"""

    return tmp_path_factory.mktemp("devices")


@pytest.fixture
def refused_unbuilt(tmp_path, monkeypatch):
    """Check that a spec is refused with error and words, and that building it writes no file"""

    def check(spec, error, words):
        with pytest.raises(error, match=words):
            spec.check()

        # Build it through the command line and find no file
        monkeypatch.setattr(cells, "reference", lambda: {"bad": spec})
        status = build.main(["bad", "--out", str(tmp_path / "out"), "--cache", str(tmp_path / "cache")])
        assert status == 1
        assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
        assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").glob("*.gds"))

    return check


@pytest.fixture
def signoff_inputs(monkeypatch):
    """Point a bench at a header, a netlist and a run folder as signoff does, and at a supply when given"""

    def point(header, netlist, folder, vdd=None):
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        if vdd is not None:
            monkeypatch.setenv("SIGNOFF_VDD", str(vdd))

    return point
