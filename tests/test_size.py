import pytest

from ringsizer import ROOT, size


@pytest.fixture
def design(tmp_path):
    text = (ROOT / "designs" / "column.toml").read_text()

    def write(old="", new=""):
        path = tmp_path / "column.toml"
        path.write_text(text.replace(old, new, 1) if old else text)
        return path
    return write


def test_default_design_sizes(design):
    sizing = size.size(design())
    assert sizing["stages"] == 24
    assert sizing["devices"]["inverter_p"]["w"] == 1.68
    assert sizing["bias"]["i_mid_ua"] == pytest.approx(24 + 18 / 2)


def test_missing_design_fails(tmp_path):
    with pytest.raises(size.DesignError, match="no such design file"):
        size.size(tmp_path / "absent.toml")


def test_garbled_design_fails(design):
    with pytest.raises(size.DesignError):
        size.size(design("stages = 24", "stages = = 24"))


def test_missing_device_fails(design):
    with pytest.raises(size.DesignError, match="feedforward_n"):
        size.size(design("[device.feedforward_n]", "[device.unused]"))


@pytest.mark.parametrize("width, good", [(0.42, True), (0.41, False)])
def test_width_at_kit_minimum(design, width, good):
    path = design("w = 0.84", f"w = {width}")
    given(path)
    if good:
        assert size.size(path)["devices"]["inverter_n"]["w"] == width
    else:
        with pytest.raises(size.DesignError, match="below the kit minimum"):
            size.size(path)


# feedforward placement

def test_feedforward_is_placed_inside_the_window(design):
    sizing = size.size(design())
    gate = sizing["devices"]["feedforward_n"]
    assert gate["w"] == sizing["feedforward"]["placed_um"] >= size.MIN_W
    assert sizing["devices"]["feedforward_p"]["w"] == pytest.approx(2 * gate["w"])


def given(path, width=0.42):
    """The design with the feedforward widths given, which skips the placement."""
    text = path.read_text().replace("[feedforward]\nmargin = 1.0\np_to_n = 2.0\n", "")
    text = text.replace('[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\n',
                        f'[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = {width}\n')
    path.write_text(text.replace('[device.feedforward_p]\nmodel = "sky130_fd_pr__pfet_01v8"\n',
                                 f'[device.feedforward_p]\nmodel = "sky130_fd_pr__pfet_01v8"\nw = {2 * width}\n'))
    return path


def test_given_feedforward_width_is_kept(design):
    sizing = size.size(given(design(), 0.6))
    assert sizing["devices"]["feedforward_n"]["w"] == 0.6
    assert "feedforward" not in sizing


def test_width_and_placement_together_fail(design):
    path = design('[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\n',
                  '[device.feedforward_n]\nmodel = "sky130_fd_pr__nfet_01v8"\nw = 0.6\n')
    with pytest.raises(size.DesignError, match="give one or the other"):
        size.size(path)


@pytest.mark.parametrize("old, new", [("margin = 1.0", "margin = -0.1"), ("margin = 1.0", ""),
                                      ("p_to_n = 2.0", 'p_to_n = "two"')])
def test_bad_placement_fails(design, old, new):
    with pytest.raises(size.DesignError, match="feedforward"):
        size.size(design(old, new))


def test_unknown_model_fails(design):
    with pytest.raises(size.DesignError, match="nokit"):
        size.size(design('model = "sky130_fd_pr__nfet_01v8"', 'model = "nokit_fd_pr__nfet_01v8"'))


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "column.json"
    path.write_text("{ not json")
    with pytest.raises(size.DesignError, match="garbled"):
        size.read(path)
