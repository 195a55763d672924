# ---------------------------------------------------------------------------
# test_design.py  Design file and the size command
# ---------------------------------------------------------------------------

import pytest

from clamp_sizer.cli import main
from clamp_sizer.design import read_design, sizing_table, write_design
from clamp_sizer.ota import SizingError

from conftest import SPEC


# ---------------------------------------------------------------------------
# Design file
# ---------------------------------------------------------------------------

def test_design_file_round_trip(tmp_path, design):
    path = write_design(design, SPEC, tmp_path / "design" / "integrator1.toml")
    assert read_design(path).devices == design.ota.devices
    assert not list(path.parent.glob("*.partial"))


def test_sizing_table_lists_every_device_and_corner(design):
    table = sizing_table(design)
    for device in design.ota.devices:
        assert device.name in table
    for corner in design.ota.notes["predictions"]:
        assert f"\n{corner} " in table


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no design file"):
        read_design(tmp_path / "absent.toml")


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"\x00\x17 not toml [[[")
    with pytest.raises(SizingError, match="not a readable design file"):
        read_design(path)


def test_design_file_without_width_fails(tmp_path, design):
    path = write_design(design, SPEC, tmp_path / "integrator1.toml")
    path.write_text(path.read_text().replace("w      = ", "width  = ", 1))
    with pytest.raises(SizingError, match="lacks or garbles"):
        read_design(path)


def test_design_file_of_another_format_fails(tmp_path, design):
    path = write_design(design, SPEC, tmp_path / "integrator1.toml")
    path.write_text(path.read_text().replace("format        = 1", "format        = 2"))
    with pytest.raises(SizingError, match="format"):
        read_design(path)


# ---------------------------------------------------------------------------
# Size command
# ---------------------------------------------------------------------------

def test_bad_specification_leaves_nothing(tmp_path, capsys):
    spec = tmp_path / "integrator1.toml"
    spec.write_text(SPEC.read_text().replace('target           = "8 uV"', 'target           = "8 uA"'))
    build = tmp_path / "build"
    (build / "design").mkdir(parents=True)
    (build / "design" / "integrator1.toml").write_text("stale\n")
    assert main(["size", str(spec), "--build", str(build)]) == 2
    assert "noise.target" in capsys.readouterr().err
    assert not (build / "design" / "integrator1.toml").exists()
    assert not list(build.rglob("*.partial"))


def test_garbled_limits_fail(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = ")
    assert main(["size", str(SPEC), "--limits", str(limits), "--build", str(tmp_path / "build")]) == 2
    assert "not readable TOML" in capsys.readouterr().err


def test_build_without_design_fails(tmp_path, capsys):
    assert main(["build", "--design", str(tmp_path / "absent.toml"), "--build", str(tmp_path)]) == 2
    assert "no design file" in capsys.readouterr().err
