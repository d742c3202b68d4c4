import re
import threading
import time
import types

import numpy as np
import pytest

from ringsizer import ROOT, corners, emit, ffratio, pnratio, relations, ringsim, size

DESIGN = ROOT / "designs" / "column.toml"
TOLERANCE = relations.TOLERANCE
# 2.5 MHz/uA for 24 stages
KCCO_24 = 2.5e12


def kcco(ratios):
    """KCCO by stage count for the given (48 over 24, 24 over 12) ratios."""
    ratio_long, ratio_short = ratios
    return {12: KCCO_24 / ratio_short, 24: KCCO_24, 48: KCCO_24 * ratio_long}


# ratio and tolerance

@pytest.mark.parametrize("error, met", [
    (TOLERANCE + 1e-4, False),
    (TOLERANCE - 1e-4, True),
    (-TOLERANCE + 1e-4, True),
    (-TOLERANCE - 1e-4, False),
])
def test_ratio_against_the_model(error, met):
    model = kcco((0.5, 0.5))
    simulated = kcco((0.5, 0.5 * (1 + error)))
    rows, _worst = relations.check(simulated, model)
    assert rows[0]["met"]
    assert rows[1]["met"] is met
    assert rows[1]["against_model"] == pytest.approx(error)


@pytest.mark.parametrize("error, met", [(TOLERANCE + 1e-4, False), (-TOLERANCE - 1e-4, False),
                                        (TOLERANCE - 1e-4, True)])
def test_ratio_against_one_half(error, met):
    ratios = (0.5 * (1 + error), 0.5)
    rows, _worst = relations.check(kcco(ratios), kcco(ratios))
    assert rows[0]["against_model"] == pytest.approx(0)
    assert rows[0]["against_half"] == pytest.approx(error)
    assert rows[0]["met"] is met


@pytest.mark.parametrize("errors, worst", [((0.03, 0.06), 1), ((0.06, 0.03), 0), ((-0.06, 0.03), 0),
                                           ((0.03, -0.06), 1)])
def test_worst_relation_in_either_order(errors, worst):
    simulated = kcco(tuple(0.5 * (1 + error) for error in errors))
    rows, found = relations.check(simulated, kcco((0.5, 0.5)))
    assert found is rows[worst]
    assert not found["met"]
    assert rows[1 - worst]["met"]


def test_slope():
    currents = np.linspace(24e-6, 42e-6, 5)
    assert relations.slope(currents, 1e6 + 2e12 * currents, "ring") == pytest.approx(2e12)


@pytest.mark.parametrize("frequencies", [[5e7, 5e7, 5e7, 5e7, 5e7], [6e7, 5e7, 4e7, 3e7, 2e7],
                                         [5e7, 6e7, np.nan, 8e7, 9e7], [5e7, 6e7]])
def test_slope_that_cannot_form_a_ratio_fails(frequencies):
    with pytest.raises(relations.RelationError, match="ring"):
        relations.slope(np.linspace(24e-6, 42e-6, 5), frequencies, "ring")


# runs with a stand-in simulator and model

def stand_in_model(ratios=(0.5, 0.5)):
    def ring(sizing, corner, current_a, wires=False):
        assert corner.name == "tt" and wires is False
        frequency = kcco(ratios)[sizing["stages"]] * current_a + 3e6
        return {"f_hz": frequency, "kcco_hz_per_a": kcco(ratios)[sizing["stages"]], "vosc_v": 0.95}
    return types.SimpleNamespace(ring=ring)


def ring_data(run, frequency, edges=1, vosc=0.95, samples=100):
    time = np.arange(0, run.stop_s, 1 / frequency / samples)
    columns = {"time": time, ringsim.VOSC: np.full_like(time, vosc)}
    names = ringsim.cycle(run.stages)
    for index, name in enumerate(names):
        phase = 2 * np.pi * (frequency * time - edges * index / len(names))
        columns[name] = vosc * (0.5 + 0.5 * np.tanh(8 * np.sin(phase)))
    return columns


def stand_in_simulator(ratios=(0.5, 0.5), edges=1, damage=None):
    def simulate(run, folder):
        frequency = kcco(ratios)[run.stages] * run.current_a + 3e6
        columns = ring_data(run, frequency, edges)
        names = list(columns)
        path = folder / ringsim.DATA
        if damage == "missing":
            return 0.5
        np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.8e",
                   header=" ".join(names), comments="")
        if damage == "garbled":
            lines = path.read_text().splitlines()
            lines[5] = "0.0 nan? " + lines[5]
            path.write_text("\n".join(lines) + "\n")
        return 0.5
    return simulate


@pytest.fixture(scope="module")
def sizing():
    return size.size(DESIGN)


def stand_in_emit(monkeypatch):
    """An emit stage that writes a placeholder netlist for each variant, because the simulator is a stand-in too."""
    def views(sizing, cells):
        netlist = ringsim.netlist(cells, "sim")
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f"* stand-in for {sizing['stages']} stages\n")
        return [netlist]
    monkeypatch.setattr(relations.emit, "views", views)


def start(monkeypatch, tmp_path, sizing, model=None, pending_rows="", full=True, **simulator):
    if not full:
        stand_in_emit(monkeypatch)
    monkeypatch.setattr(relations, "model", model or stand_in_model())
    monkeypatch.setattr(ringsim, "simulate", stand_in_simulator(**simulator))
    pending = tmp_path / "pending"
    pending.write_text(pending_rows)
    return relations.run(sizing, folder=tmp_path / "relations", report=tmp_path / "relations.md", which=("stages",),
                         pending=pending, full=full)


def test_relation_met(monkeypatch, tmp_path, sizing):
    paths = start(monkeypatch, tmp_path, sizing)
    report = tmp_path / "relations.md"
    assert paths[-1] == report
    text = report.read_text()
    assert "generated by `ringsizer relations --full designs/column.toml` with ngspice-" in text
    assert text.count("| met |") == 3
    assert "| stages | met | none | 9 | 4 s |" in text
    bias = sizing["bias"]
    currents = (bias["i_zero_ua"], bias["i_mid_ua"], bias["i_zero_ua"] + bias["i_full_scale_ua"])
    frequencies = " | ".join(f"{3 + 2.5 * current:.3f}" for current in currents)
    assert f"| 24 | {frequencies} | 2.5000 | 2.5000 | 1 |" in text
    assert "The 9 ngspice runs took 4 s of CPU time" in text


def test_relation_missed_fails_after_the_report(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="KCCO\\(48\\)/KCCO\\(24\\) = 0.5300"):
        start(monkeypatch, tmp_path, sizing, ratios=(0.53, 0.5))
    text = (tmp_path / "relations.md").read_text()
    assert "| KCCO(48)/KCCO(24) | 0.5300 | 0.5000 | +6.00 % | +6.00 % | missed |" in text


def test_missed_relation_with_a_pending_row_passes(monkeypatch, tmp_path, sizing):
    start(monkeypatch, tmp_path, sizing, ratios=(0.53, 0.5),
          pending_rows="# open\nringsizer:relation:stages   the ratio is missed\n")
    assert "| stages | missed | open |" in (tmp_path / "relations.md").read_text()


def test_met_relation_with_a_pending_row_fails(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="must leave signoff/pending"):
        start(monkeypatch, tmp_path, sizing, pending_rows="ringsizer:relation:stages   not checked yet\n")


def test_missing_pending_list_fails(monkeypatch, tmp_path, sizing):
    monkeypatch.setattr(relations, "model", stand_in_model())
    with pytest.raises(relations.RelationError, match="no pending list"):
        relations.run(sizing, folder=tmp_path / "relations", report=tmp_path / "relations.md", which=("stages",),
                      pending=tmp_path / "absent")


def test_several_edges_fail(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="other than one travelling edge"):
        start(monkeypatch, tmp_path, sizing, edges=3)
    assert "12, 24 and 48 stages ran with other than one travelling edge" in (tmp_path / "relations.md").read_text()


@pytest.mark.parametrize("damage, message", [("missing", "ring.txt: no such file"),
                                             ("garbled", "ring.txt: line 6 has")])
def test_missing_or_garbled_result_fails(monkeypatch, tmp_path, sizing, damage, message):
    with pytest.raises(ringsim.RingsimError, match=message):
        start(monkeypatch, tmp_path, sizing, damage=damage)
    assert not (tmp_path / "relations.md").exists()


def test_model_without_frequency_fails(monkeypatch, tmp_path, sizing):
    broken = types.SimpleNamespace(ring=lambda sizing, corner, current_a, wires=False: {"f_hz": float("nan")})
    with pytest.raises(relations.RelationError, match="no finite f_hz for 12 stages"):
        start(monkeypatch, tmp_path, sizing, model=broken)


def test_model_that_fails_fails(monkeypatch, tmp_path, sizing):
    def ring(sizing, corner, current_a, wires=False):
        raise ValueError("build/lut/nfet_01v8_tt_27.npz: no table")
    zero = sizing["bias"]["i_zero_ua"]
    with pytest.raises(relations.RelationError, match=f"model.ring failed for 12 stages at {zero:.4g} uA.*no table"):
        start(monkeypatch, tmp_path, sizing, model=types.SimpleNamespace(ring=ring))


def test_feedforward_relation_without_the_latchup_report_fails(tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="no such edges file"):
        relations.ff_ratio(sizing, tmp_path, edges=tmp_path / "absent.json")


def test_feedforward_relation_with_a_garbled_latchup_report_fails(tmp_path, sizing):
    garbled = tmp_path / "column.json"
    garbled.write_text("{ not json")
    with pytest.raises(relations.RelationError, match="garbled edges file"):
        relations.ff_ratio(sizing, tmp_path, edges=garbled)


def test_pending_relations_are_read_from_their_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# a comment naming ringsizer:relation:stages\n\ncore:spec:span   open\n"
                       "ringsizer:relation:pn_ratio   missed\nringsizer:relation:ff_ratio missed\n")
    assert relations.open_relations(pending) == {"pn_ratio", "ff_ratio"}


# short form of the stages relation

NUDGE = 1e-3


def test_short_form_met(monkeypatch, tmp_path, sizing):
    start(monkeypatch, tmp_path, sizing, full=False)
    text = (tmp_path / "relations.md").read_text()
    assert re.search(r"^This report is generated by `ringsizer relations designs/column\.toml` with ngspice-\d+ at "
                     r"(commit [0-9a-f]+( with uncommitted changes)?|an unknown commit \(git gave no answer\))\. ",
                     text, re.M)
    assert "This is the short form, which CI runs." in text
    assert "| stages | met | none | 6 | 3 s |" in text
    bias = sizing["bias"]
    currents = (bias["i_zero_ua"], bias["i_zero_ua"] + bias["i_full_scale_ua"])
    assert f"| stages | {currents[0]:g} uA | {currents[1]:g} uA | KCCO simulated |" in text
    frequencies = " | ".join(f"{3 + 2.5 * current:.3f}" for current in currents)
    assert f"| 24 | {frequencies} | 2.5000 | 2.5000 | 1 |" in text
    assert "at the zero-input and at the full-scale ring current" in text
    assert "In this short form the verdict rests on these 6 runs." in text
    assert len(list((tmp_path / "relations" / "short").glob("s*/run_*"))) == 6


@pytest.mark.parametrize("errors, worst", [
    ((TOLERANCE - NUDGE, 0.0), None),
    ((TOLERANCE + NUDGE, 0.0), 0),
    ((0.0, -TOLERANCE + NUDGE), None),
    ((0.0, -TOLERANCE - NUDGE), 1),
    ((0.06, 0.07), 1),
    ((0.07, 0.06), 0),
])
def test_short_form_at_the_ends_of_the_band(sizing, errors, worst):
    """KCCO from the two currents of the short form, each ratio off one half by the given share."""
    currents = relations.levels(sizing, relations.SHORT_LEVELS)
    assert currents * 1e6 == pytest.approx([16.13, 16.13 + 20.076], abs=0.01)
    kcco_model = kcco((0.5, 0.5))
    simulated = {}
    for stages, value in kcco(tuple(0.5 * (1 + error) for error in errors)).items():
        simulated[stages] = relations.slope(currents, 3e6 + value * currents, f"{stages} stages")
    rows, found = relations.check(simulated, kcco_model)
    assert [row["against_half"] for row in rows] == pytest.approx(list(errors))
    assert [row["met"] for row in rows] == [abs(error) <= TOLERANCE for error in errors]
    if worst is not None:
        assert found is rows[worst]


def test_short_form_missed_names_the_worst(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match=re.escape("worst KCCO(24)/KCCO(12): KCCO(24)/KCCO(12) = ")):
        start(monkeypatch, tmp_path, sizing, full=False, ratios=(0.5 * 1.02, 0.5 * 1.07))
    assert "| stages | missed | none | 6 |" in (tmp_path / "relations.md").read_text()


def test_several_edges_miss_the_short_form(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="other than one travelling edge"):
        start(monkeypatch, tmp_path, sizing, full=False, edges=3)


@pytest.mark.parametrize("damage, message", [("missing", "ring.txt: no such file"),
                                             ("garbled", "ring.txt: line 6 has")])
def test_missing_or_garbled_result_fails_the_short_form(monkeypatch, tmp_path, sizing, damage, message):
    with pytest.raises(ringsim.RingsimError, match=message):
        start(monkeypatch, tmp_path, sizing, full=False, damage=damage)
    assert not (tmp_path / "relations.md").exists()


def test_model_that_fails_fails_the_short_form(monkeypatch, tmp_path, sizing):
    def ring(sizing, corner, current_a, wires=False):
        raise ValueError("build/lut/nfet_01v8_tt_27.npz: no table")
    with pytest.raises(relations.RelationError, match="model.ring failed for 12 stages.*no table"):
        start(monkeypatch, tmp_path, sizing, model=types.SimpleNamespace(ring=ring), full=False)


# the shared pool

def counted(log, length, value=None, fail=False):
    def work():
        log.append(length)
        if fail:
            raise ringsim.RingsimError(f"run {length} failed")
        return value if value is not None else length
    return length, work


def test_pool_runs_the_longest_first():
    log = []
    plans = {"one": ([counted(log, 3.0), counted(log, 1.0), counted(log, 5.0)], list),
             "two": ([counted(log, 4.0), counted(log, 2.0)], list)}
    results = relations.pooled(plans, parallel=1)
    assert log == [5.0, 4.0, 3.0, 2.0, 1.0]
    assert results == {"one": [3.0, 1.0, 5.0], "two": [4.0, 2.0]}


def test_pool_holds_its_count():
    lock, busy, most = threading.Lock(), [0], [0]

    def work():
        with lock:
            busy[0] += 1
            most[0] = max(most[0], busy[0])
        time.sleep(0.02)
        with lock:
            busy[0] -= 1
        return 1

    plans = {"one": ([(1.0, work)] * 12, sum)}
    assert relations.pooled(plans, parallel=3) == {"one": 12}
    assert most[0] == 3


def test_failed_run_stops_the_pool():
    log = []
    plans = {"one": ([counted(log, 5.0, fail=True), counted(log, 1.0)], list), "two": ([counted(log, 2.0)], list)}
    with pytest.raises(ringsim.RingsimError, match="run 5.0 failed"):
        relations.pooled(plans, parallel=1)
    assert log == [5.0]


# report

@pytest.mark.parametrize("answers, words", [
    (["ac53567\n", ""], "commit ac53567"),
    (["ac53567\n", "?? ringsizer/new.py\n"], "commit ac53567"),
    (["ac53567\n", " M ringsizer/cli.py\n"], "commit ac53567 with uncommitted changes"),
    (["fatal: not a git repository\n", ""], "an unknown commit (git gave no answer)"),
    ([None, ""], "an unknown commit (git gave no answer)"),
])
def test_revision(monkeypatch, answers, words):
    replies = iter(answers)

    def git(*arguments):
        reply = next(replies)
        if reply is None:
            raise relations.subprocess.CalledProcessError(128, ["git", *arguments])
        # the stand-in leaves out untracked files, as the option asks
        if arguments[0] == "status":
            assert "--untracked-files=no" in arguments
            reply = "".join(line for line in reply.splitlines(keepends=True) if not line.startswith("??"))
        return reply

    monkeypatch.setattr(relations, "git", git)
    assert relations.revision() == words


def test_revision_of_this_tree():
    head = relations.git("rev-parse", "--short", "HEAD").strip()
    assert relations.revision().startswith(f"commit {head}")


def test_reports_of_the_two_forms(monkeypatch, tmp_path, sizing):
    monkeypatch.setattr(relations, "REPORT", tmp_path / "short.md")
    monkeypatch.setattr(relations, "FULL_REPORT", tmp_path / "full.md")
    stand_in_emit(monkeypatch)
    monkeypatch.setattr(relations, "model", stand_in_model())
    monkeypatch.setattr(ringsim, "simulate", stand_in_simulator())
    pending = tmp_path / "pending"
    pending.write_text("")
    for full in (False, True):
        paths = relations.run(sizing, folder=tmp_path / "relations", which=("stages",), pending=pending, full=full)
        assert paths[-1] == tmp_path / ("full.md" if full else "short.md")
    assert "This is the full form" in (tmp_path / "full.md").read_text()
    assert "`ringsizer relations --full designs/column.toml`" in (tmp_path / "full.md").read_text()
    assert "This is the short form" in (tmp_path / "short.md").read_text()


# every relation in short form, with stand-ins for ngspice

def stand_in_window(monkeypatch, lower):
    """Feedforward verdicts of a window whose lower edge lies at lower[corner], with no upper edge."""
    def verdict(self, width_um, corner, current_ua, start, section):
        latched = width_um < lower[corner.name] and start == "forced_common"
        record = {"verdict": "latched_common" if latched else "oscillating", "width_um": width_um,
                  "scale": max(1.0, 0.42 / width_um), "corner": corner.name, "current_ua": current_ua,
                  "start": start, "section": section, "cpu_s": 10.0}
        with self.lock:
            self.records.append(record)
        return record
    monkeypatch.setattr(ffratio.Bench, "verdict", verdict)


def stand_in_chain(monkeypatch, deviation):
    """Chain runs whose equal-delay pfet width lies below the tool's by the given deviation."""
    tools = {}

    def tool_ratio(sizing, corner, vosc):
        tools[corner.name] = {"ratio": 4.0, "r_n": 3000.0, "r_p": 12000.0}
        return tools[corner.name]

    def chain_run(sizing, corner, vosc, width, folder):
        root = sizing["devices"]["inverter_n"]["w"] * tools[corner.name]["ratio"] / (1 + deviation)
        return {"w_p_um": width, "rise_s": 200e-12 * np.sqrt(root / width), "fall_s": 200e-12 * np.sqrt(width / root),
                "cpu_s": 1.0, "folder": folder}

    monkeypatch.setattr(pnratio, "supply", lambda sizing, corner: 0.98)
    monkeypatch.setattr(pnratio, "tool_ratio", tool_ratio)
    monkeypatch.setattr(pnratio, "chain_run", chain_run)


def every_relation(monkeypatch, tmp_path, sizing, lower_share, deviation, pending_rows):
    predicted_um = {name: edges["lower_um"] for name, edges in ffratio.load_edges(relations.EDGES).items()}
    stand_in_window(monkeypatch, {name: value * lower_share for name, value in predicted_um.items()})
    stand_in_chain(monkeypatch, deviation)
    stand_in_emit(monkeypatch)
    monkeypatch.setattr(relations, "model", stand_in_model())
    monkeypatch.setattr(ringsim, "simulate", stand_in_simulator())
    pending = tmp_path / "pending"
    pending.write_text(pending_rows)
    return relations.run(sizing, folder=tmp_path / "relations", report=tmp_path / "relations.md", pending=pending)


def test_every_relation_in_short_form(monkeypatch, tmp_path, sizing):
    every_relation(monkeypatch, tmp_path, sizing, 1.0, 0.0, "")
    text = (tmp_path / "relations.md").read_text()
    assert "| stages | met | none | 6 | 3 s |" in text
    assert "| pn_ratio | met | none | 6 | 6 s |" in text
    assert f"| ff_ratio | met | none | {4 * len(corners.CI)} | 120 s |" in text
    assert text.index("## Stages relation") < text.index("## P/N ratio") < text.index("## Feedforward window")


@pytest.mark.parametrize("lower_share, deviation, missed", [(1.3, 0.0, "ff_ratio"), (1.0, 0.3, "pn_ratio")])
def test_missed_relation_in_short_form_fails_without_its_row(monkeypatch, tmp_path, sizing, lower_share,
                                                            deviation, missed):
    with pytest.raises(relations.RelationError, match=f"the {missed} relation is missed"):
        every_relation(monkeypatch, tmp_path, sizing, lower_share, deviation, "")
    every_relation(monkeypatch, tmp_path, sizing, lower_share, deviation, f"{relations.ROW}{missed}   missed\n")
    assert f"| {missed} | missed | open |" in (tmp_path / "relations.md").read_text()


def test_met_relation_in_short_form_fails_with_its_row(monkeypatch, tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="the ff_ratio relation is met, so its row"):
        every_relation(monkeypatch, tmp_path, sizing, 1.0, 0.0, f"{relations.ROW}ff_ratio   missed\n")


def test_feedforward_short_form_without_the_latchup_report_fails(tmp_path, sizing):
    with pytest.raises(relations.RelationError, match="no such edges file"):
        relations.ff_ratio_short(sizing, tmp_path, edges=tmp_path / "absent.json")


def test_feedforward_short_form_with_a_garbled_latchup_report_fails(tmp_path, sizing):
    garbled = tmp_path / "column.json"
    garbled.write_text("{ not json")
    with pytest.raises(relations.RelationError, match="garbled edges file"):
        relations.ff_ratio_short(sizing, tmp_path, edges=garbled)


def test_short_stage_runs_last_for_their_crossings_at_a_share_of_the_model(monkeypatch, tmp_path, sizing):
    share = 0.75
    monkeypatch.setattr(emit, "views", lambda variant, cells: [])
    model_hz = {count: [20e6 * 24 / count, 40e6 * 24 / count] for count in relations.STAGES}
    jobs, _modelled, _finish = relations.stage_runs(sizing, tmp_path, relations.SHORT_LEVELS, model_hz)
    crossings = ringsim.SETTLE_CROSSINGS + relations.WINDOW_CROSSINGS
    wanted = [crossings / (share * frequency) for count in relations.STAGES for frequency in model_hz[count]]
    assert [run.stop_s for run, _folder in jobs] == pytest.approx(wanted, rel=1e-12)
