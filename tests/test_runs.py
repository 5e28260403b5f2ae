import json
import math

import numpy as np
import pytest

from caudal_notch import runs
from caudal_notch.runs import RunError
from tests.run_folder import FREQUENCIES, REVISION, four_port, write_run


@pytest.fixture
def small_run(tmp_path):
    configuration, folder = write_run(tmp_path)
    return tmp_path, configuration.relative_to(tmp_path), folder


def open_small(small_run, revision=None):
    root, configuration, folder = small_run
    return runs.open_run(folder, root, configuration, revision)


def test_run_identity_and_corner_order(small_run):
    run = open_small(small_run)
    assert run.revision == REVISION
    assert (run.name, run.version, run.verdict) == ("small", "0.0test", "PASS")
    assert run.configuration_path == "signoff/small.toml"
    assert run.corners == ["typical", "slow_hot", "fast_cold"]

    fast = run.configuration.corner("fast_cold")
    assert (fast.process, fast.vdd, fast.temp) == ("ff", 1.32, -20.0)
    assert [fast.passive(name) for name in runs.PASSIVES] == ["bcs", "bcs", "bcs"]
    assert run.configuration.corner("typical").passive("res") == "typ"

    rows = run.configuration.rows
    assert list(rows) == ["s21_low", "gain_imbalance", "model_s21", "stability"]
    assert rows["s21_low"].specification and not rows["stability"].specification


def test_values(small_run):
    values = open_small(small_run).values
    assert len(values) == 6
    stability = [value for value in values if value.row == "stability"]
    assert [(value.corner, value.condition, value.value) for value in stability] == [
        ("typical", "notch=0", 1.25), ("typical", "notch=1", 1.5)]


def test_bench_runs_in_corner_order_with_their_parameters(small_run):
    found = [(run.corner, run.conditions) for run in open_small(small_run).bench_runs("sparams")]
    assert found == [
        ("typical", {}), ("typical", {"indq": 1.0, "notch": 1.0}), ("typical", {"notch": 0.0}),
        ("slow_hot", {}), ("slow_hot", {"notch": 0.0}),
        ("fast_cold", {}), ("fast_cold", {"notch": 0.0})]


def test_folder_names():
    corners = ["typical", "slow_hot", "slow"]
    assert runs.folder_conditions("typical_pin_dbm_-20", corners, "x") == ("typical", {"pin_dbm": -20.0})
    assert runs.folder_conditions("slow_hot_notch_1", corners, "x") == ("slow_hot", {"notch": 1.0})
    assert runs.folder_conditions("slow_sample_12", corners, "x") == ("slow", {"sample": 12.0})
    with pytest.raises(RunError, match="nominal_notch_1: names no corner"):
        runs.folder_conditions("nominal_notch_1", corners, "nominal_notch_1")
    with pytest.raises(RunError, match="parameter notch has no value"):
        runs.folder_conditions("typical_notch", corners, "typical_notch")


def test_sparams_network(small_run):
    run = open_small(small_run)
    network = run.sparams("slow_hot", "off")
    assert network.name == "small_slow_hot_notch_off"
    assert network.port_names == ["rfin_p", "rfin_n", "rfout_p", "rfout_n"]
    assert np.allclose(network.f, FREQUENCIES)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s, four_port(0.5))
    assert run.sparams_folder("typical", "on").name == "typical"


def test_noise_mismatch_and_model(small_run):
    run = open_small(small_run)
    low, high = run.noise("typical")
    assert np.allclose(low[1], 10 * math.log10(2))
    assert np.allclose(high[0], [1.5e9, 2.5e9])

    samples = run.mismatch("typical")
    assert samples["gain_imbalance_db"] == pytest.approx([20 * math.log10(2)] * 2)
    assert samples["phase_imbalance_deg"] == pytest.approx([2.0, -2.0])

    model = run.model()
    assert list(model) == ["typical"]
    assert model["typical"].figures == {"s21_error_db": 0.25, "id_m1_ma": 6.0}
    assert [path.name for path in model["typical"].plots] == ["model_s21.png"]


def test_netlists(small_run):
    netlists = open_small(small_run).netlists()
    assert netlists.kinds == {"mc": "extracted", "model": "model", "sparams": "extracted"}
    assert netlists.sentence() == \
        "lna_core from its Magic extraction (capacitance only) and lna_bias from its schematic with estimated wire loads"
    assert netlists.label() == "extracted lna_core, schematic lna_bias"


# revisions

def test_revision_given_where_the_file_is_missing(small_run):
    (small_run[2].parent / "small.revision").unlink()
    assert open_small(small_run, "5528bca").revision == "5528bca"


def test_missing_revision_fails(small_run):
    (small_run[2].parent / "small.revision").unlink()
    with pytest.raises(RunError, match=r"small\.revision: no such file"):
        open_small(small_run)


def test_revision_that_disagrees_fails(small_run):
    with pytest.raises(RunError, match=r"small\.revision: the run was made from 0123abc-dirty"):
        open_small(small_run, "5528bca")


def test_garbled_revision_fails(small_run):
    (small_run[2].parent / "small.revision").write_text("0123abc\nfatal: not a git repository\n")
    with pytest.raises(RunError, match=r"small\.revision: expected one line"):
        open_small(small_run)


# missing and garbled inputs

def remove(path):
    path.unlink()


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


CASES = {
    "no report": (lambda run: remove(run / "report.json"), lambda run: run.name, r"small/report\.json: no such file"),
    "garbled report": (lambda run: (run / "report.json").write_text("{\"version\": "),
                       lambda run: run.name, r"small/report\.json: Expecting value"),
    "report of another configuration": (
        lambda run: garble(run / "report.json", '"name": "small"', '"name": "other"'),
        lambda run: run.name, r"report\.json: run of configuration other"),
    "garbled value": (lambda run: garble(run / "spec" / "values.csv", "12.5", "12.5x"),
                      lambda run: run.values, r"values\.csv:2: value '12\.5x' is not a number"),
    "garbled sparams": (lambda run: garble(run / "spec/sparams/typical_notch_0/sparams.dat", "5.0000000000e+08", "5.0q+08"),
                        lambda run: run.sparams("typical", "off"),
                        r"typical_notch_0/sparams\.dat:2: not a number"),
    "missing sparams": (lambda run: remove(run / "spec/sparams/fast_cold/sparams.dat"),
                        lambda run: run.sparams("fast_cold", "on"), r"fast_cold/sparams\.dat: no such file"),
    "deck of another corner": (lambda run: garble(run / "spec/sparams/slow_hot/run.sp", "mos_ss", "mos_ff"),
                               lambda run: run.sparams("slow_hot", "on"),
                               r"slow_hot/run\.sp: mos models 'ff', corner slow_hot asks for 'ss'"),
    "deck at another temperature": (lambda run: garble(run / "spec/sparams/fast_cold/run.sp", ".temp -20", ".temp 27"),
                                    lambda run: run.bench_runs("sparams"),
                                    r"fast_cold/run\.sp: \.temp 27, corner fast_cold asks for -20"),
    "deck against its folder": (
        lambda run: garble(run / "spec/sparams/typical_indq_1_notch_1/run.sp", "indq=1", "indq=2"),
        lambda run: run.bench_runs("sparams"), r"typical_indq_1_notch_1/run\.sp: indq = 2\.0, the folder name says 1"),
    "folder of no corner": (lambda run: (run / "spec/sparams/nominal").mkdir(),
                            lambda run: run.bench_runs("sparams"), r"sparams/nominal: names no corner"),
    "sample without mismatch models": (
        lambda run: garble(run / "spec/mc/typical_sample_1/run.sp", "mos_tt_mismatch", "mos_tt"),
        lambda run: run.bench_runs("mc"),
        r"typical_sample_1/run\.sp: mos models 'tt', corner typical asks for 'tt_mismatch'"),
    "missing noise": (lambda run: remove(run / "spec/noise/typical/noise_high.dat"),
                      lambda run: run.noise("typical"), r"typical/noise_high\.dat: no such file"),
    "garbled noise": (lambda run: garble(run / "spec/noise/typical/noise_low.dat", "inoise_spectrum", "onoise_spectrum"),
                      lambda run: run.noise("typical"), r"noise_low\.dat: missing vector\(s\) inoise_spectrum"),
    "garbled mismatch sample": (lambda run: garble(run / "spec/mc/typical_sample_2/mc.dat", "2e9", "3e9"),
                                lambda run: run.mismatch("typical"),
                                r"typical_sample_2: mc\.dat: row is at 3e\+09 Hz"),
    "no mismatch samples": (lambda run: [remove(path) for path in (run / "spec/mc").glob("*/mc.dat")],
                            lambda run: run.mismatch("typical"), r"typical_sample_1/mc\.dat: no such file"),
    "model log without figures": (lambda run: (run / "spec/model/typical/command.log").write_text("error: killed\n"),
                                  lambda run: run.model(), r"typical/command\.log: no figure printed"),
    "model figure not finite": (lambda run: garble(run / "spec/model/typical/command.log", "0.25", "nan"),
                                lambda run: run.model(), r"typical/command\.log: s21_error_db = nan"),
    "missing model log": (lambda run: remove(run / "spec/model/typical/command.log"),
                          lambda run: run.model(), r"typical/command\.log: no such file"),
    "missing netlist": (lambda run: remove(run / "spec/mc/typical_sample_2/cells.spice"),
                        lambda run: run.netlists(), r"typical_sample_2/cells\.spice: no such file"),
}


@pytest.mark.parametrize("case", CASES)
def test_missing_or_garbled_input_fails(small_run, case):
    change, read, message = CASES[case]
    change(small_run[2])
    with pytest.raises(RunError, match=message):
        read(open_small(small_run))


def test_corner_without_supply_fails(small_run):
    root = small_run[0]
    garble(root / "signoff/small.limits.toml", "vdd = 1.08\n", "")
    with pytest.raises(RunError, match=r"small\.limits\.toml: corner slow_hot has no vdd"):
        open_small(small_run)


def test_garbled_configuration_fails(small_run):
    root = small_run[0]
    garble(root / "signoff/small.toml", "[[cell]]", "[[cell]")
    with pytest.raises(RunError, match=r"signoff/small\.toml: "):
        open_small(small_run)


def test_missing_run_folder_fails(small_run):
    root, configuration, folder = small_run
    with pytest.raises(RunError, match=r"signoff/other: no such folder"):
        runs.open_run(folder.parent / "other", root, configuration)


def test_report_without_verdict_fails(small_run):
    report = small_run[2] / "report.json"
    data = json.loads(report.read_text())
    del data["verdict"]
    report.write_text(json.dumps(data))
    with pytest.raises(RunError, match=r"report\.json: no 'verdict'"):
        open_small(small_run)
