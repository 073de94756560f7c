# Layout pictures

import pytest

from gusla.cli import main
from gusla.picture import write_picture
from gusla.primitives.mos import Mos

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_picture_of_one_cell(tmp_path):
    print("drawing a picture of a 2-finger pfet")
    mos = Mos("pfet", 1, 1, 2)
    gds = next(path for path in mos.write(tmp_path) if path.suffix == ".gds")
    png = write_picture(gds, tmp_path / "pfet.png", width=400, height=300)
    data = png.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (400, 300)


def test_picture_needs_the_layout_and_the_kit(tmp_path, monkeypatch):
    print("drawing from a missing layout and without PDK_ROOT")
    with pytest.raises(FileNotFoundError, match="no such layout"):
        write_picture(tmp_path / "absent.gds", tmp_path / "absent.png")
    gds = next(path for path in Mos("nfet", 1, 1, 1).write(tmp_path) if path.suffix == ".gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        write_picture(gds, tmp_path / "nfet.png")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="no such layer properties file"):
        write_picture(gds, tmp_path / "nfet.png")


def test_pictures_before_build_fail(tmp_path, capsys):
    print("asking for pictures of an unbuilt sweep")
    cases = tmp_path / "cases.toml"
    cases.write_text('[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n')
    assert main(["pictures", "--cases", str(cases), "--build", str(tmp_path / "build")]) == 2
    assert "Run gusla build first" in capsys.readouterr().err
