import re

import numpy as np
import pytest

from ringsizer import ROOT, characterise, corners, kit, pnratio, size

DESIGN = ROOT / "designs" / "column.toml"
TOLERANCE = pnratio.TOLERANCE
VOSC = 0.95
SOURCE, LOAD = f"v(a{pnratio.MEASURED - 1})", f"v(a{pnratio.MEASURED})"


def chain_waves(rise, fall, vosc=VOSC, points=8000, seed=5):
    """The measured stage's input and output: the input falls at 5 ns and rises at 25 ns, uneven time steps."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(0.5, 1.5, points))))
    time = time * 40e-9 / time[-1]

    def step(centre):
        return 0.5 + 0.5 * np.tanh((time - centre) / 40e-12)

    falling, rising = 5e-9, 25e-9
    return {"time": time,
            SOURCE: vosc * (1 - step(falling) + step(rising)),
            LOAD: vosc * (step(falling + rise) - step(rising + fall))}


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


# delay measurement

@pytest.mark.parametrize("rise, fall", [(310e-12, 120e-12), (120e-12, 310e-12)])
def test_delays_of_known_edges(rise, fall):
    columns = chain_waves(rise, fall)
    found = pnratio.delays(columns["time"], columns[SOURCE], columns[LOAD], VOSC / 2)
    assert found == pytest.approx((rise, fall), abs=0.5e-12)


def test_delays_from_a_data_file(tmp_path):
    write(tmp_path / pnratio.DATA, chain_waves(200e-12, 150e-12))
    assert pnratio.measure_folder(tmp_path, VOSC) == pytest.approx((200e-12, 150e-12), abs=0.5e-12)


def test_output_that_never_switches_fails():
    columns = chain_waves(200e-12, 150e-12)
    stuck = np.full_like(columns["time"], 0.1)
    with pytest.raises(pnratio.PnRatioError, match="output crosses 0.475 V 0 times rising and 0 times falling"):
        pnratio.delays(columns["time"], columns[SOURCE], stuck, VOSC / 2)


def test_output_that_glitches_fails():
    columns = chain_waves(200e-12, 150e-12)
    time = columns["time"]
    glitch = VOSC * np.exp(-(((time - 35e-9) / 50e-12) ** 2))
    with pytest.raises(pnratio.PnRatioError, match="output crosses 0.475 V 2 times rising"):
        pnratio.delays(time, columns[SOURCE], columns[LOAD] + glitch, VOSC / 2)


def test_output_ahead_of_its_input_fails():
    columns = chain_waves(-100e-12, 150e-12)
    with pytest.raises(pnratio.PnRatioError, match="does not follow the input"):
        pnratio.delays(columns["time"], columns[SOURCE], columns[LOAD], VOSC / 2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(pnratio.PnRatioError, match="chain.txt: no such file"):
        pnratio.measure_folder(tmp_path, VOSC)


def test_garbled_output_fails(tmp_path):
    write(tmp_path / pnratio.DATA, chain_waves(200e-12, 150e-12))
    lines = (tmp_path / pnratio.DATA).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / pnratio.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(pnratio.PnRatioError, match="chain.txt: line 41 is garbled"):
        pnratio.measure_folder(tmp_path, VOSC)


def test_output_without_the_load_column_fails(tmp_path):
    columns = chain_waves(200e-12, 150e-12)
    del columns[LOAD]
    write(tmp_path / pnratio.DATA, columns)
    with pytest.raises(pnratio.PnRatioError, match="chain.txt: no column v\\(a4\\)"):
        pnratio.measure_folder(tmp_path, VOSC)


# bisection

@pytest.mark.parametrize("root", [3.3, 0.5, 23.5])
@pytest.mark.parametrize("sign", [1, -1])
def test_bisection_finds_a_known_root(root, sign):
    calls = []

    def difference(width):
        calls.append(width)
        return sign * np.log(root / width)

    assert pnratio.bisect(difference) == pytest.approx(root, rel=2.5e-3)
    assert len(calls) == pnratio.BISECTIONS + 2


@pytest.mark.parametrize("root", [24.5, 0.41, 60.0])
def test_root_outside_the_bracket_fails(root):
    with pytest.raises(pnratio.PnRatioError, match="outside the bracket"):
        pnratio.bisect(lambda width: np.log(root / width), where="stand-in")


# the tool's ratio

def test_tool_ratio_against_the_table(sizing):
    """At V_OSC = 1 V, a grid point, the ratio recomputed from the currents stored in the tables."""
    corner = corners.named("tt")
    stored = {}
    for role in ("inverter_n", "inverter_p"):
        entry = sizing["devices"][role]
        table = characterise.load(entry["model"], corner.process, corner.temp)
        axes = table.axes
        index = (int(np.argmin(abs(axes["w"] - entry["w"]))), int(np.argmin(abs(axes["l"] - entry["l"]))), 0,
                 int(np.argmin(abs(axes["vgs"] - 1.0))), 1)
        assert axes["w"][index[0]] == pytest.approx(entry["w"]) and axes["vgs"][index[3]] == pytest.approx(1.0)
        current = float(table.data["id"][index])
        stored[role] = axes["vds"][1] / (current / entry["w"])
    found = pnratio.tool_ratio(sizing, corner, 1.0)
    assert found["r_n"] == pytest.approx(stored["inverter_n"], rel=1e-5)
    assert found["r_p"] == pytest.approx(stored["inverter_p"], rel=1e-5)
    assert found["ratio"] == pytest.approx(stored["inverter_p"] / stored["inverter_n"], rel=1e-5)


def test_missing_table_fails(sizing, monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "LUT", tmp_path)
    with pytest.raises(pnratio.PnRatioError, match=f"{tmp_path}.*no such table"):
        pnratio.tool_ratio(sizing, corners.named("tt"), 1.0)


# tolerance

@pytest.mark.parametrize("error, met", [(TOLERANCE + 1e-4, False), (TOLERANCE - 1e-4, True),
                                        (-TOLERANCE + 1e-4, True), (-TOLERANCE - 1e-4, False)])
def test_tolerance(error, met):
    tool = {"ratio": 4.0 * (1 + error), "r_n": 3000.0, "r_p": 12000.0 * (1 + error)}
    entry = pnratio.row("tt", 0.98, tool, 3.36, 0.84, [{"cpu_s": 1.0}])
    assert entry["ngspice"] == pytest.approx(4.0)
    assert entry["deviation"] == pytest.approx(error)
    assert entry["met"] is met


# deck

def test_deck(sizing, tmp_path):
    corner = corners.named("ss_hot")
    pnratio.prepare(sizing, corner, 0.97, 3.5, tmp_path)
    library, _spinit = kit.models()
    lines = (tmp_path / pnratio.DECK).read_text().splitlines()
    assert lines[0].startswith("chain of 6 inverters, pfet 3.5 um against nfet 0.84 um, at ss_hot")
    assert f".lib {library} ss" in lines and ".temp 85" in lines and "VOSC vosc 0 0.97" in lines
    pfets = [line for line in lines if line.startswith("xp")]
    nfets = [line for line in lines if line.startswith("xn")]
    assert len(pfets) == len(nfets) == pnratio.CHAIN
    assert pfets[3].startswith("xp4 a4 a3 vosc vosc sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad=")
    assert nfets[3].startswith("xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=")
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("model", ["pfet_01v8", "nfet_01v8"])
def test_diffusions_are_the_kit_symbols(model):
    rcfile = kit.xschemrc()
    template = (rcfile.parent / "sky130_fd_pr" / f"{model}.sym").read_text().replace('\\\\"', "")
    for setting in re.findall(r"(\w+)='([^']*)'", pnratio.DIFFUSIONS):
        assert f"{setting[0]}='{setting[1]}'" in template


def test_unknown_kit_fails(sizing, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pnratio.PnRatioError, match="nokit"):
        pnratio.run(sizing, tmp_path)


# runs with a stand-in simulator

def stand_in_simulator(roots, damage=None, points=1500):
    """Writes the measured stage's waves, with rise minus fall delay falling through zero at roots[corner]."""
    def simulate(folder):
        text = (folder / pnratio.DECK).read_text()
        width = float(re.search(r"^xp1 .* W=(\S+)", text, re.M)[1])
        corner, vosc = re.search(r"at (\w+) and (\S+) V$", text.splitlines()[0]).groups()
        if damage == "missing":
            return 0.25
        root = roots[corner]
        write(folder / pnratio.DATA, chain_waves(200e-12 * np.sqrt(root / width), 200e-12 * np.sqrt(width / root),
                                                 float(vosc), points=points))
        if damage == "stuck":
            columns = kit.read_columns(folder / pnratio.DATA, ["time", SOURCE, LOAD])
            write(folder / pnratio.DATA, columns | {LOAD: np.full_like(columns["time"], 0.1)})
        if damage == "garbled":
            lines = (folder / pnratio.DATA).read_text().splitlines()
            lines[7] = lines[7].replace("e", "x", 1)
            (folder / pnratio.DATA).write_text("\n".join(lines) + "\n")
        return 0.25
    return simulate


SUPPLIES = {"tt": 0.98, "ss_hot": 0.97, "ff_cold": 1.0}


def stand_in(monkeypatch, sizing, deviations, damage=None, points=1500):
    """A stand-in simulator whose ngspice ratio lies below the tool's by the given deviation at each CI corner;
    returns the pfet width of equal delay at each corner."""
    monkeypatch.setattr(pnratio, "supply", lambda sizing, corner: SUPPLIES[corner.name])
    w_n = sizing["devices"]["inverter_n"]["w"]
    roots = {name: w_n * pnratio.tool_ratio(sizing, corners.named(name), SUPPLIES[name])["ratio"] / (1 + error)
             for name, error in zip(corners.CI, deviations)}
    monkeypatch.setattr(pnratio, "simulate", stand_in_simulator(roots, damage, points))
    return roots


def start(monkeypatch, tmp_path, sizing, deviations, damage=None):
    stand_in(monkeypatch, sizing, deviations, damage)
    return pnratio.run(sizing, tmp_path / "pn_ratio", parallel=3)


def test_relation_met(monkeypatch, tmp_path, sizing):
    result = start(monkeypatch, tmp_path, sizing, (0.1, -0.1, 0.0))
    assert result["met"]
    assert [row["corner"] for row in result["rows"]] == list(corners.CI)
    assert [row["deviation"] for row in result["rows"]] == pytest.approx([0.1, -0.1, 0.0], abs=0.005)
    text = result["text"]
    assert text.startswith("## P/N ratio\n")
    assert text.count("| met |") == 3
    assert re.search(r"^\| tt \| 0\.9800 \| \d+\.\d{3} \| \d+\.\d{3} \| \+\d+\.\d % \| 2 \| [+-]\d+\.\d % \| "
                     r"[+-]\d+\.\d % \| met \|$", text, re.M)
    runs = 3 * (pnratio.BISECTIONS + 2)
    assert f"The {runs} ngspice runs (ngspice-" in text and f"took {runs * 0.25:.0f} s of CPU time" in text
    assert len(list((tmp_path / "pn_ratio" / "ff_cold").glob("run_*"))) == pnratio.BISECTIONS + 2


@pytest.mark.parametrize("deviations, missed", [((TOLERANCE + 0.02, 0.0, 0.0), "tt"),
                                                ((0.0, 0.0, -TOLERANCE - 0.02), "ff_cold")])
def test_relation_missed_does_not_raise(monkeypatch, tmp_path, sizing, deviations, missed):
    result = start(monkeypatch, tmp_path, sizing, deviations)
    assert not result["met"]
    assert [row["corner"] for row in result["rows"] if not row["met"]] == [missed]
    assert f"The relation is missed at {missed}." in result["text"]


def test_root_outside_the_bracket_names_the_corner(monkeypatch, tmp_path, sizing):
    # ff_cold's tool ratio is near 10, so a deviation of -0.8 puts its root above 24 um
    with pytest.raises(pnratio.PnRatioError, match="pn_ratio/ff_cold .*outside the bracket"):
        start(monkeypatch, tmp_path, sizing, (0.0, 0.0, -0.8))


@pytest.mark.parametrize("damage, message", [("missing", "chain.txt: no such file"),
                                             ("garbled", "chain.txt: line 8 is garbled")])
def test_missing_or_garbled_run_fails(monkeypatch, tmp_path, sizing, damage, message):
    with pytest.raises(pnratio.PnRatioError, match=f"pn_ratio/tt/run_00/{message}"):
        start(monkeypatch, tmp_path, sizing, (0.0, 0.0, 0.0), damage)


# short form with a stand-in simulator

NUDGE = 1e-3


def short_form(monkeypatch, tmp_path, sizing, deviations, damage=None):
    # finer steps than the bisection's stand-in, because a nudge of 0.1 % moves the delays by about 0.2 ps
    stand_in(monkeypatch, sizing, deviations, damage, points=8000)
    runs, finish = pnratio.short(sizing, tmp_path / "pn_ratio")
    return finish([work() for _length, work in runs])


def test_short_form_runs_at_the_ends_of_the_band(monkeypatch, tmp_path, sizing):
    stand_in(monkeypatch, sizing, (0.0, 0.0, 0.0))
    runs, _finish = pnratio.short(sizing, tmp_path / "pn_ratio")
    assert [length for length, _work in runs] == [pnratio.CHAIN * pnratio.STOP / pnratio.MAX_STEP] * 6
    records = [work() for _length, work in runs]
    w_n = sizing["devices"]["inverter_n"]["w"]
    for index, name in enumerate(corners.CI):
        tool = pnratio.tool_ratio(sizing, corners.named(name), SUPPLIES[name])["ratio"]
        narrow, wide = records[2 * index:2 * index + 2]
        assert (narrow["w_p_um"], wide["w_p_um"]) == pytest.approx((w_n * tool / (1 + TOLERANCE),
                                                                    w_n * tool / (1 - TOLERANCE)))
        deck = (tmp_path / "pn_ratio" / name / "narrow" / pnratio.DECK).read_text()
        assert f" W={narrow['w_p_um']:.6g} " in deck and f"at {name} and {SUPPLIES[name]:.6g} V" in deck


@pytest.mark.parametrize("index", [0, 2])
@pytest.mark.parametrize("error, reason", [
    (TOLERANCE - NUDGE, ""),
    (TOLERANCE + NUDGE, "at the narrow end of .* um, so the tool's ratio lies more than 20 % above ngspice's"),
    (-TOLERANCE + NUDGE, ""),
    (-TOLERANCE - NUDGE, "at the wide end of .* um, so the tool's ratio lies more than 20 % below ngspice's"),
])
def test_short_form_just_inside_and_outside_the_band(monkeypatch, tmp_path, sizing, index, error, reason):
    deviations = [0.0, 0.0, 0.0]
    deviations[index] = error
    result = short_form(monkeypatch, tmp_path, sizing, deviations)
    rows = result["rows"]
    assert result["met"] is (not reason)
    assert [row["met"] for row in rows] == [not reason if position == index else True for position in range(3)]
    assert (abs(error) <= TOLERANCE) is rows[index]["met"]
    if reason:
        assert re.fullmatch(f"rise minus fall delay is [+-]?[0-9.]+ ps {reason}", rows[index]["reason"])


@pytest.mark.parametrize("narrow_ps, wide_ps, met", [(1.0, -1.0, True), (0.0, -1.0, True), (1.0, 0.0, True),
                                                     (-1.0, -2.0, False), (2.0, 1.0, False)])
def test_short_row_from_the_delay_differences(narrow_ps, wide_ps, met):
    tool = {"ratio": 4.0, "r_n": 3000.0, "r_p": 12000.0}

    def record(width, difference_ps):
        return {"w_p_um": width, "rise_s": 200e-12 + difference_ps * 1e-12, "fall_s": 200e-12, "cpu_s": 1.0}

    entry = pnratio.short_row("tt", 0.98, tool, record(2.8, narrow_ps), record(4.2, wide_ps))
    assert entry["met"] is met
    assert entry["difference_s"] == pytest.approx((narrow_ps * 1e-12, wide_ps * 1e-12), abs=1e-18)
    assert entry["runs"] == 2 and entry["cpu_s"] == 2.0


def test_short_form_text(monkeypatch, tmp_path, sizing):
    result = short_form(monkeypatch, tmp_path, sizing, (0.1, -0.1, 0.0))
    assert result["met"]
    text = result["text"]
    assert text.startswith("## P/N ratio\n")
    assert "In this short form the chain is run at those two pfet widths" in text
    assert re.search(r"^\| tt \| 0\.9800 \| \d+\.\d{3} \| 2 \| [+-]\d+\.\d % \| \d+\.\d{3} \| \+\d+\.\d \| "
                     r"\d+\.\d{3} \| -\d+\.\d \| met \|$", text, re.M)
    assert "The relation is met at every corner." in text
    assert "The 6 ngspice runs (ngspice-" in text and "took 2 s of CPU time" in text


@pytest.mark.parametrize("damage, message", [("missing", "chain.txt: no such file"),
                                             ("garbled", "chain.txt: line 8 is garbled"),
                                             ("stuck", "chain.txt: the output crosses 0.49 V 0 times rising")])
def test_missing_garbled_or_stuck_run_fails_the_short_form(monkeypatch, tmp_path, sizing, damage, message):
    with pytest.raises(pnratio.PnRatioError, match=f"pn_ratio/tt/narrow/{message}"):
        short_form(monkeypatch, tmp_path, sizing, (0.0, 0.0, 0.0), damage)


@pytest.mark.parametrize("record", [{"w_p_um": 3.0, "fall_s": 2e-10, "cpu_s": 1.0},
                                    {"w_p_um": 3.0, "rise_s": "2e-10?", "fall_s": 2e-10, "cpu_s": 1.0},
                                    {"w_p_um": 3.0, "rise_s": float("nan"), "fall_s": 2e-10, "cpu_s": 1.0}])
def test_garbled_record_fails_the_short_form(monkeypatch, tmp_path, sizing, record):
    stand_in(monkeypatch, sizing, (0.0, 0.0, 0.0))
    runs, finish = pnratio.short(sizing, tmp_path / "pn_ratio")
    records = [work() for _length, work in runs]
    records[3] = record
    with pytest.raises(pnratio.PnRatioError, match="pn_ratio ss_hot wide end: "):
        finish(records)


def test_records_short_of_the_runs_fail(monkeypatch, tmp_path, sizing):
    stand_in(monkeypatch, sizing, (0.0, 0.0, 0.0))
    runs, finish = pnratio.short(sizing, tmp_path / "pn_ratio")
    with pytest.raises(pnratio.PnRatioError, match="5 records for the 6 runs"):
        finish([work() for _length, work in runs[:5]])


def test_band_below_the_kit_minimum_fails(monkeypatch, tmp_path, sizing):
    stand_in(monkeypatch, sizing, (0.0, 0.0, 0.0))
    monkeypatch.setattr(pnratio, "tool_ratio", lambda sizing, corner, vosc: {"ratio": 0.5, "r_n": 1.0, "r_p": 0.5})
    runs, _finish = pnratio.short(sizing, tmp_path / "pn_ratio")
    with pytest.raises(pnratio.PnRatioError, match="pn_ratio tt: the narrow end of the band, 0.35 um, lies below"):
        runs[0][1]()
