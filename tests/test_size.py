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
    path = design("w = 0.42", f"w = {width}")
    if good:
        assert size.size(path)["devices"]["feedforward_n"]["w"] == width
    else:
        with pytest.raises(size.DesignError, match="below the kit minimum"):
            size.size(path)


def test_unknown_model_fails(design):
    with pytest.raises(size.DesignError, match="nokit"):
        size.size(design('model = "sky130_fd_pr__nfet_01v8"', 'model = "nokit_fd_pr__nfet_01v8"'))


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "column.json"
    path.write_text("{ not json")
    with pytest.raises(size.DesignError, match="garbled"):
        size.read(path)
