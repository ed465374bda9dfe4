import struct
import subprocess
import sys

import klayout.db as db
import pytest

from gabrel import plot_layout


def write_gds(path, shapes, child_shapes=(), child_at=(0, 0), extra_top=False):
    """A layout of boxes in um, (layer, datatype, left, bottom, right, top); child shapes go in a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("tiny_child")
        for layer, datatype, *box in child_shapes:
            child.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    if extra_top:
        layout.create_cell("stray").shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "gabrel.plot_layout", *map(str, arguments)], capture_output=True,
                          text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_known_layout_gives_its_size_and_a_small_picture(tmp_path):
    gds, png = tmp_path / "tiny.gds", tmp_path / "tiny.png"
    write_gds(gds, [(65, 20, 0, 0, 4, 2), (66, 20, 1.5, -0.5, 2, 2.5), (68, 20, 0, 0, 3, 1)],
              child_shapes=[(69, 20, 0, 0, 2, 1)], child_at=(10, 3))
    done = run(gds, png)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # the subcell at (10, 3) reaches x = 12 and y = 4, past the top cell's own shapes
    assert found["width_um"] == pytest.approx(12.0)
    assert found["height_um"] == pytest.approx(4.5)
    assert found["area_um2"] == pytest.approx(54.0)
    width, height = png_size(png)
    assert 850 <= width <= 950 and height >= 200
    assert png.stat().st_size < 150_000


def test_layers_have_their_own_colours():
    names = [name for name, *_ in plot_layout.LAYERS]
    assert set(names) == {"nwell", "diff", "poly", "li", "met1", "met2", "met3", "met4", "capm"}
    assert len({colour for *_, colour in plot_layout.LAYERS}) == len(names)
    assert len({(layer, datatype) for _, layer, datatype, _ in plot_layout.LAYERS}) == len(names)


def test_subcell_shapes_are_drawn(tmp_path):
    gds = tmp_path / "tiny.gds"
    write_gds(gds, [(68, 20, 0, 0, 1, 1)], child_shapes=[(66, 20, 0, 0, 2, 1)], child_at=(5, 0))
    layout, cell = plot_layout.top_cell(gds)
    drawn = {name: polygons for name, _, polygons in plot_layout.layer_polygons(layout, cell)}
    assert set(drawn) == {"poly", "met1"}
    assert drawn["poly"][0] and min(x for x, _ in drawn["poly"][0]) == pytest.approx(5.0)


@pytest.mark.parametrize("make", ["missing", "empty", "garbled", "two_tops"])
def test_unusable_layout_exits_non_zero(tmp_path, make):
    gds, png = tmp_path / "bad.gds", tmp_path / "bad.png"
    if make == "empty":
        layout = db.Layout()
        layout.create_cell("nothing")
        layout.write(str(gds))
    elif make == "garbled":
        gds.write_bytes(b"not a layout\n" * 10)
    elif make == "two_tops":
        write_gds(gds, [(68, 20, 0, 0, 1, 1)], extra_top=True)
    done = run(gds, png)
    assert done.returncode != 0
    assert not png.exists()
    assert "plot_layout:" in done.stderr


def test_named_cell_of_several_tops(tmp_path):
    gds, png = tmp_path / "two.gds", tmp_path / "two.png"
    write_gds(gds, [(68, 20, 0, 0, 3, 2)], extra_top=True)
    done = run(gds, png, "--cell", "tiny")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["area_um2"] == pytest.approx(6.0)
