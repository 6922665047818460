import pytest

from fake_run import kit


@pytest.fixture
def place(tmp_path, monkeypatch):
    """A kit under tmp_path/kit; a run's start-up folder is set with use(corner)."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    kit(str(tmp_path / "kit"))

    def use(corner):
        monkeypatch.setenv("SPICE_USERINIT_DIR", corner.startup)
        return corner
    return use
