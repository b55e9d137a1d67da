import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CONFIG = CASES / "hesfir.toml"
PENDING = CASES / "pending"


@pytest.fixture
def run(tmp_path):
    """A copy of the case's spec folder that a test may change."""
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "run", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def made(folder):
    config = datasheet.load_config(CONFIG)
    return config, datasheet.results(config, datasheet.read_values(folder), datasheet.read_table(folder),
                                     datasheet.pending_keys(PENDING))


def by_name(results):
    return {result.row.name: result for result in results}


def generate(folder, doc):
    return datasheet.main([str(folder), "--config", str(CONFIG), "--pending", str(PENDING), "--doc", str(doc)])


# table

def test_figures_at_each_corner(run):
    rows = by_name(made(run)[1])
    assert rows["tap1_gain"].figures == {"tt": 0.2856, "ss": 0.286, "ff": 0.2831}
    assert rows["tap1_gain"].worst == 0.286
    assert rows["noise"].figures == {"tt": 54.56, "ss": 67.19, "ff": 47.25}
    assert rows["tap0_mismatch"].figures == {"tt": 2.63}
    assert rows["pattern_mismatch"].figures == {"tt": 93.54}


@pytest.mark.parametrize("order", [("0.2102", "0.2180"), ("0.2180", "0.2102")])
def test_worst_at_a_corner_in_both_orders(run, order):
    first, second = order
    edit(run / "values.csv", "tap3_gain,ff,0.2102,,configured",
         f"tap3_gain,ff,{first},,configured\ntap3_gain,ff,{second},,configured")
    edit(run / "table.md", "| 0.2119 |  | tt | 0.2102 | 0.2119 | met |", "| 0.218 |  | ff | 0.2102 | 0.218 | met |")
    rows = by_name(made(run)[1])
    assert rows["tap3_gain"].figures["ff"] == 0.218
    assert rows["tap3_gain"].worst == 0.218


@pytest.mark.parametrize("low_first", [True, False])
def test_three_sigma_bound_in_both_orders(run, low_first):
    lines = ['tap0_mismatch,"tt, 3sigma of 20 samples",-1.07,%,configured',
             'tap0_mismatch,"tt, 3sigma of 20 samples",2.63,%,configured']
    if not low_first:
        edit(run / "values.csv", "\n".join(lines), "\n".join(reversed(lines)))
    assert by_name(made(run)[1])["tap0_mismatch"].figures == {"tt": 2.63}


def test_worst_sample_in_both_orders(run):
    edit(run / "values.csv", "tt sample 1,70.1", "tt sample 1,93.54")
    edit(run / "values.csv", "tt sample 2,93.54", "tt sample 2,70.1")
    assert by_name(made(run)[1])["pattern_mismatch"].figures == {"tt": 93.54}


def test_lower_limit_picks_the_least(run):
    edit(run / "values.csv", "tap2_gain,ff,0.2796", "tap2_gain,ff,0.2700")
    edit(run / "table.md", "| 0.2841 |  | ss | 0.2796 |", "| 0.27 |  | ff | 0.27 |")
    assert by_name(made(run)[1])["tap2_gain"].worst == 0.27


def test_status_and_netlist(run):
    rows = by_name(made(run)[1])
    assert datasheet.status_text(rows["pattern_mismatch"]) == "missed, pending"
    assert datasheet.status_text(rows["noise_stretch"]) == "missed (stretch)"
    assert datasheet.status_text(rows["noise"]) == "met"
    assert datasheet.status_text(rows["model_notch"]) == "not measured, pending"
    assert rows["tap0_gain"].kind == "extracted core"
    assert rows["noise"].kind == "extracted core"
    assert rows["model_notch"].kind == "model"


def test_limit_text():
    row = datasheet.Row("r", "b.x", min=0.2016, max=0.2184)
    assert datasheet.limit_text(row) == "0.2016 to 0.2184"
    row = datasheet.Row("r", "b.x", max=6, unit="%", samples=20, statistic="3sigma")
    assert datasheet.limit_text(row) == "at most 6 %, 3-sigma of 20 samples"
    assert datasheet.limit_text(datasheet.Row("r", "b.x", min=45, unit="deg")) == "at least 45 deg"


def test_missing_row_fails(run):
    edit(run / "table.md", "| tap 2 gain | at least 0.2688, at most 0.2912 | 0.2841 |  | ss | 0.2796 | 0.2841 | met |\n", "")
    with pytest.raises(datasheet.Missing, match="tap2_gain"):
        made(run)


def test_row_met_without_values_fails(run):
    edit(run / "values.csv", "noise,ff,47.25,ps,configured\n", "")
    edit(run / "values.csv", "noise,ss,67.19,ps,configured\n", "")
    edit(run / "values.csv", "noise,tt,54.56,ps,configured\n", "")
    with pytest.raises(datasheet.Missing, match="noise"):
        made(run)


def test_unmeasured_row_not_pending_fails(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((PENDING.read_text()).replace("hesfir:spec:model_notch", "hesfir:spec:other"))
    config = datasheet.load_config(CONFIG)
    with pytest.raises(datasheet.Missing, match="model_notch"):
        datasheet.results(config, datasheet.read_values(run), datasheet.read_table(run), datasheet.pending_keys(pending))


def test_garbled_value_fails(run):
    edit(run / "values.csv", "tap1_gain,tt,0.2856", "tap1_gain,tt,0.28x6")
    with pytest.raises(datasheet.Missing, match="not a number"):
        made(run)


def test_worst_against_table_fails(run):
    edit(run / "table.md", "at most 80 | 67.19 |", "at most 80 | 76.19 |")
    with pytest.raises(datasheet.Missing, match="noise"):
        made(run)


def test_unknown_corner_fails(run):
    edit(run / "values.csv", "noise,ff,47.25", "noise,fs,47.25")
    with pytest.raises(datasheet.Missing, match="no known corner"):
        made(run)


def test_missing_file_fails(run, tmp_path):
    (run / "values.csv").unlink()
    assert generate(run, tmp_path / "doc") == 1
    assert not (tmp_path / "doc" / "datasheet_results.rst").exists()


# plots

def test_response_of_the_nominal_taps():
    # 0.21, 0.28, 0.28, 0.21: 0 dB at DC, |-0.07 - 0.07j| / 0.98 at a quarter of 5 MHz, a zero at 2.5 MHz
    levels = datasheet.response_db([0.21, 0.28, 0.28, 0.21], [0.0, 1.25e6, 2.5e6])
    assert levels[0] == pytest.approx(0.0, abs=1e-9)
    assert levels[1] == pytest.approx(-19.91, abs=0.01)
    assert levels[2] < -150


def test_impulse_from_the_step_bench(run):
    config, results = made(run)
    periods, measured, predicted, label, source = datasheet.impulse_data(config, run, results)
    assert periods == list(range(4, 26))
    assert measured[periods.index(12)] == pytest.approx(14.0)
    assert predicted[periods.index(12)] == pytest.approx(14.0)
    assert measured[periods.index(13)] == pytest.approx(15.4)
    assert predicted[periods.index(13)] == pytest.approx(15.4)
    assert "nominal model" in source


def test_model_bench_used_once_measured(run):
    edit(run / "values.csv", "row,where,value,unit,netlist\n",
         "row,where,value,unit,netlist\nmodel_notch,tt,40.5,dB,configured\nmodel_notch,ss,41.5,dB,configured\n"
         "model_notch,ff,42.5,dB,configured\n")
    edit(run / "table.md", "| model notch | at least 30 |  | dB |  |  |  | not measured |",
         "| model notch | at least 30 | 40.5 | dB | tt | 40.5 | 42.5 | met |")
    config, results = made(run)
    coefficients, source = datasheet.response_data(config, run, results)
    assert coefficients["ss"] == [0.21, 0.28, 0.29, 0.21]
    periods, measured, predicted, _, _ = datasheet.impulse_data(config, run, results)
    assert periods == [4, 5, 6, 7, 8]
    assert measured[1] == 30.6 and predicted[1] == 30.7

    (run / "model" / "ff" / "command.log").unlink()
    with pytest.raises(datasheet.Missing, match="command.log"):
        datasheet.response_data(config, run, results)


def test_noise_parts(run):
    config = datasheet.load_config(CONFIG)
    data = datasheet.noise_data(config, run)
    assert data["ss"]["adder_ps"] == 55.6 and data["ff"]["out_ps"] == 47.25


def test_noise_part_missing_fails(run):
    edit(run / "noise" / "ss" / "post.log", "tap28_ps = 12.8\n", "")
    with pytest.raises(datasheet.Missing, match="tap28_ps"):
        datasheet.noise_data(datasheet.load_config(CONFIG), run)


def test_step_width_missing_fails(run):
    edit(run / "step" / "tt" / "seq.log", "y14 = 3.140000e-08\n", "")
    config, results = made(run)
    with pytest.raises(datasheet.Missing, match="y14"):
        datasheet.impulse_data(config, run, results)


def test_whole_datasheet(run, tmp_path):
    doc = tmp_path / "doc"
    assert generate(run, doc) == 0
    text = (doc / "datasheet_results.rst").read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py")
    assert "   * - pattern_mismatch\n     - at most 80 ps, every one of 3 samples\n     - 93.54\n" in text
    for name in ("gains", "response", "impulse", "noise"):
        plot = doc / f"plot_{name}.png"
        assert plot.read_bytes().startswith(b"\x89PNG")
        assert plot.stat().st_size < 60_000


# the real configuration

def test_every_row_of_the_configuration():
    config = datasheet.load_config(ROOT / "signoff" / "hesfir.toml")
    names = [row.name for row in config.rows]
    assert names[:4] == list(datasheet.GAIN_ROWS)
    assert {"noise", "model_notch", "flow_hold", "pattern_mismatch", "step_return"} <= set(names)
    assert config.corners == ["tt", "ss", "ff"]
    assert datasheet.netlist_kind(config, "gain") == "extracted core"
    assert datasheet.netlist_kind(config, "mm") == "extracted core"
    assert datasheet.netlist_kind(config, "ctrlsim") == "logic"
    assert datasheet.netlist_kind(config, "model") == "model"


def test_netlist_kind_follows_the_hierarchy():
    hierarchy = datasheet.subcircuits(".subckt top a\nxa a mid\n.ends\n.subckt mid a\nxb a\n+ leaf w=1\n.ends\nx1 a top\n")
    assert datasheet.reaches(hierarchy, hierarchy[""], {"leaf"})
    assert not datasheet.reaches(hierarchy, hierarchy[""], {"other"})
