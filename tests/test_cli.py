"""photank command line"""

import os
from pathlib import Path

from click.testing import CliRunner

from photank import cli

SPECS = Path(__file__).resolve().parent.parent / "specs"


def test_help_names_only_what_the_commands_do():
    result = CliRunner().invoke(cli.main, ["--help"])
    print(result.output)
    assert result.exit_code == 0
    description = " ".join(result.output.split("Options:")[0].split())
    commands = set(cli.main.commands)
    print("commands:", sorted(commands))
    assert {"devices", "size", "fit", "layout", "stages", "sweep", "measure"} <= commands

    # Claim sign-off only once a command does it
    if "signoff" not in commands:
        assert "Size, lay out and sign off" not in description
        assert "The signoff tool, not photank, signs them off" in description


def test_size_refuses_a_frequency_outside_the_fitted_range(tmp_path):
    cases = (
        ("pa", "pa_2g4.toml", {"frequency_hz = 2.4e9": "frequency_hz = 1e8"}, "operation.frequency_hz = 1e+08"),
        ("vco", "vco_2g4.toml", {"centre_frequency_hz = 2.442e9": "centre_frequency_hz = 1e9",
                                 "band_low_hz = 2.4e9": "band_low_hz = 0.9e9"},
         "operation.centre_frequency_hz = 1e+09"),
    )
    for block, spec, edits, named in cases:
        text = (SPECS / spec).read_text()
        for old, new in edits.items():
            assert old in text, old
            text = text.replace(old, new)
        path = tmp_path / spec
        path.write_text(text)
        print(f"photank size {block} with {', '.join(edits.values())}")
        result = CliRunner().invoke(cli.main, ["size", block, "--spec", str(path), "--out", str(tmp_path / block)])
        print(result.output)
        assert result.exit_code == 1
        assert f"{named} Hz is outside 2.2 to 2.6 GHz" in result.output
        assert not (tmp_path / block).exists()


def test_layout_gives_klayout_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    # A fake klayout records its TMPDIR and writes the GDS it is asked for
    tools = tmp_path / "bin"
    tools.mkdir()
    seen = tmp_path / "seen.txt"
    fake = tools / "klayout"
    fake.write_text("#!/bin/sh\n"
                    f"echo \"$TMPDIR\" >> {seen}\n"
                    "[ -d \"$TMPDIR\" ] || exit 3\n"
                    "for word in \"$@\"; do case \"$word\" in output=*) : > \"${word#output=}\";; esac; done\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    sizing = tmp_path / "sizing.json"
    sizing.write_text("{}\n")
    for run in (1, 2):
        result = CliRunner().invoke(cli.main, ["layout", "pa", "--sizing", str(sizing),
                                               "--out", str(tmp_path / f"run{run}.gds")])
        print(result.output)
        assert result.exit_code == 0, result.output
    folders = seen.read_text().split()
    print("klayout's temporary folders:", folders)
    assert len(folders) == 2 and folders[0] != folders[1]
    for folder in folders:
        assert Path(folder).name.startswith("photank-klayout-")
        assert not Path(folder).exists()
