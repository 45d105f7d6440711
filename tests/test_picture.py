import klayout.db as db
import pytest

from havic.blocks import picture
from havic.errors import HavicError


@pytest.fixture
def written(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_boxes")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 4000))
    top.shapes(layout.layer(30, 0)).insert(db.Box(0, 6000, 20000, 10000))
    path = tmp_path / "two_boxes.gds"
    layout.write(str(path))
    return path


def test_picture_keeps_the_cell_aspect(written, tmp_path):
    out = tmp_path / "two_boxes.png"
    width, height = picture.draw(written, "two_boxes", out)
    assert (width, height) == (picture.WIDTH, round(picture.WIDTH * 12 / 22))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(HavicError, match="not found"):
        picture.draw(tmp_path / "none.gds", "none", tmp_path / "none.png")


def test_gds_without_the_cell_is_refused(written, tmp_path):
    with pytest.raises(HavicError, match="has no cell other"):
        picture.draw(written, "other", tmp_path / "other.png")


def test_unreadable_gds_is_refused(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(HavicError, match="not readable"):
        picture.draw(garbled, "garbled", tmp_path / "garbled.png")
