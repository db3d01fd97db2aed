import pytest

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A work folder, with a private .spiceinit that loads the kit's devices without touching the user's own."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    work = tmp_path / "work"
    work.mkdir()
    return work
