import pytest


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    """A header and a cells file as signoff hands them to a bench, nearly empty."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return tmp_path
