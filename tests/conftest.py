"""Shared test fixtures"""

import os
import shutil

import pytest


@pytest.fixture
def fake_ngspice_script(tmp_path, monkeypatch):
    """Put a fake kit and a fake ngspice first on PATH; the returned function writes the fake's script."""
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* fake kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def write(script: str):
        path = tools / "ngspice"
        path.write_text("#!/bin/sh\n" + script + "\n")
        path.chmod(0o755)
        assert shutil.which("ngspice") == str(path)
        return path

    return write
