import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.hesfir import POOL, Model, nominal, uniform  # noqa: E402

# the bench script shares its name with the model package, so it is loaded under another one
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
deck = bench.model_deck
sequences = bench.sequences


def known_model():
    """Unequal taps, plates and branches, with the pool plates of a pool of 4 sharing their gain."""
    z = ((35.4,), (35.9, 36.2), (36.7, 36.6, 36.65, 36.72), (36.5, 36.58, 36.55, 36.6))
    a = ((0.302,), (0.405, 0.401), (0.404, 0.399, 0.399, 0.399), (0.301, 0.298, 0.298, 0.298))
    return Model(z=z, a=a, c2=(-2e-4, 3e-4, 3e-4, -2e-4), c3=(4e-6, -5e-6, -5e-6, 4e-6),
                 g=(0.71, 0.69, 0.705, 0.695), offset=15.9)


def block_log(model, skip=(), replace=None):
    """The block deck's log as ngspice prints it, for a circuit that behaves exactly like the model."""
    lines = []
    for n in deck.READS:
        widths = [float(model.tap_width(k, deck.read_plate(k, n), deck.read_input(k, n))) for k in range(4)]
        values = {f"t{k}_{n}": widths[k] for k in range(4)} | {f"y_{n}": float(model.out_width(widths))}
        for name, value in values.items():
            if name in skip:
                continue
            text = f"{value * 1e-9:.9e}" if replace is None or name != replace[0] else replace[1]
            lines.append(f"{name:<20}=  {text} targ=  1.0e-06 trig=  1.0e-06")
    return "\n".join(lines) + "\n"


# the model's equations

def test_tap_width_is_complementary():
    m = nominal()
    assert m.tap_width(1, 0, 0.0) == pytest.approx(31.0)
    assert m.tap_width(1, 0, 40.0) == pytest.approx(31.0 - 16.0)
    assert m.tap_width(0, 0, 40.0) == pytest.approx(31.0 - 12.0)


def test_cubic_term_bends_the_tap():
    m = Model(z=nominal().z, a=nominal().a, c2=(1e-3, 0, 0, 0), c3=(1e-5, 0, 0, 0), g=(0.7,) * 4, offset=20.0)
    assert m.tap_width(0, 0, 10.0) == pytest.approx(31.0 - 0.3 * (10 + 0.1 + 0.01))


def test_out_width_is_offset_plus_weighted_shortening():
    m = nominal()
    assert m.out_width([31.0] * 4) == pytest.approx(20.0)
    assert m.out_width([31.0, 21.0, 31.0, 31.0]) == pytest.approx(27.0)


def test_variants():
    m = nominal()
    assert m.with_adder_units(1, 9).coefficients()[1] == pytest.approx(0.36)
    assert m.with_adder_units(1, 9).coefficients()[2] == pytest.approx(0.28)
    shifted = m.with_plate_gain(2, 3, 1.01)
    assert shifted.a[2] == (0.4, 0.4, 0.4, 0.404)
    assert m.a[2][3] == 0.4
    assert m.coefficients() == pytest.approx([0.21, 0.28, 0.28, 0.21])


def test_wrong_pool_sizes_are_refused():
    with pytest.raises(ValueError):
        uniform(z=(31,) * 4, a=(0.3,) * 4, g=(0.7,) * 4, offset=20).__class__(
            z=((31,),) * 4, a=((0.3,),) * 4, c2=(0,) * 4, c3=(0,) * 4, g=(0.7,) * 4, offset=20)


# sequences

def test_impulse_response():
    y = nominal().widths([0] * 4 + [30] + [0] * 4)
    assert y == pytest.approx([20, 20, 20, 20, 26.3, 28.4, 28.4, 26.3, 20])


def test_each_tap_reads_the_plate_of_its_sample():
    # only plate 2 of tap 3 is short, so only the output three periods after a slot-2 sample moves
    z = tuple(tuple(31.0 for _ in range(POOL[k])) for k in range(4))
    z = z[:3] + ((31.0, 31.0, 30.0, 31.0),)
    m = Model(z=z, a=nominal().a, c2=(0,) * 4, c3=(0,) * 4, g=(0.7,) * 4, offset=20.0)
    y = m.widths([0] * 12)
    assert [round(v - 20.0, 6) for v in y] == [0, 0.7, 0, 0, 0, 0.7, 0, 0, 0, 0.7, 0, 0]


def test_jitter_only_where_asked():
    m = nominal().with_jitter(0.05)
    assert np.all(m.widths([10] * 8) == nominal().widths([10] * 8))
    noise = m.widths([10] * 2000, np.random.default_rng(3)) - nominal().widths([10] * 2000)
    assert np.std(noise) == pytest.approx(0.05, rel=0.1)


# notch and SNDR

def test_nominal_notch():
    m = nominal()
    assert abs(m.frequency_response(2.5e6)) < 1e-12
    depth, frequency = m.notch()
    assert depth > 100
    assert frequency == pytest.approx(1.3833e6, abs=2e3)


def test_notch_of_a_heavy_tap_in_both_orders():
    m = nominal()
    for heavy in (1, 2):
        depth, frequency = m.with_adder_units(heavy, 9).notch()
        assert depth == pytest.approx(24.45, abs=0.05)
        assert frequency == pytest.approx(1.456e6, abs=3e3)
    assert m.with_adder_units(1, 8).notch_db() == pytest.approx(30.3, abs=0.05)


def test_notch_uses_every_plate_and_the_polynomial():
    # a gain polynomial common to all taps scales every coefficient alike and keeps the zero
    m = Model(z=nominal().z, a=nominal().a, c2=(1e-3,) * 4, c3=(0,) * 4, g=(0.7,) * 4, offset=20)
    assert m.notch_db() > 100
    weak = nominal().with_plate_gain(1, 1, 0.9)
    assert weak.effective_coefficients()[1] == pytest.approx(0.28 * 0.95)
    assert weak.notch_db() < 40


def test_sndr_of_jitter_alone():
    m = nominal().with_jitter(0.05)
    amplitude = 20 * sum(m.coefficients())
    expected = 10 * math.log10(amplitude**2 / 2 / 0.05**2)
    assert m.sndr_db() == pytest.approx(expected, abs=0.5)
    assert m.sndr_db() == m.sndr_db()


def test_sndr_sees_the_plate_pattern():
    clean = nominal().with_jitter(0.001).sndr_db()
    patterned = nominal().with_jitter(0.001).with_plate_gain(2, 1, 1.01).sndr_db()
    assert patterned < clean - 10


# the bench's fit and agreement

def test_fit_recovers_a_known_model():
    known = known_model()
    fitted, quality = bench.fit(*bench.read_blocks(block_log(known)))
    for k in range(4):
        assert fitted.g[k] == pytest.approx(known.g[k], abs=1e-6)
        assert fitted.c2[k] == pytest.approx(known.c2[k], abs=1e-8)
        assert fitted.c3[k] == pytest.approx(known.c3[k], abs=1e-10)
        for p in range(POOL[k]):
            assert fitted.z[k][p] == pytest.approx(known.z[k][p], abs=1e-6)
            assert fitted.a[k][p] == pytest.approx(known.a[k][p], abs=1e-7)
    assert fitted.offset == pytest.approx(known.offset, abs=1e-6)
    assert quality["tap_fit_rms_ps"] < 1e-3
    assert quality["adder_multi_error_ps"] < 1e-3


def test_fit_sees_a_heavy_adder_branch():
    heavy = known_model().with_adder_units(1, 9)
    fitted, _ = bench.fit(*bench.read_blocks(block_log(heavy)))
    assert fitted.g[1] == pytest.approx(0.69 * 9 / 7, abs=1e-6)
    assert fitted.notch_db() < 30


def test_fitted_model_predicts_the_impulse():
    known = known_model()
    fitted, _ = bench.fit(*bench.read_blocks(block_log(known)))
    expected = known.widths(sequences.IMPULSE.inputs)
    widths = {("y", n): expected[n] for n in sequences.IMPULSE.outputs}
    assert bench.agreement(fitted, widths) < 1e-6


def test_agreement_takes_the_largest_error_in_either_order():
    m = nominal()
    predicted = m.widths(sequences.IMPULSE.inputs)
    for errors in ((0.1, -0.25, 0, 0, 0.05), (0.05, 0, 0, -0.25, 0.1)):
        widths = {("y", n): predicted[n] + e for n, e in zip(sequences.IMPULSE.outputs, errors)}
        assert bench.agreement(m, widths) == pytest.approx(0.25)


def test_agreement_needs_every_output():
    m = nominal()
    predicted = m.widths(sequences.IMPULSE.inputs)
    widths = {("y", n): predicted[n] for n in sequences.IMPULSE.outputs[:-1]}
    with pytest.raises(bench.figures.MissingWidth):
        bench.agreement(m, widths)


def test_a_missing_block_width_fails():
    with pytest.raises(bench.FailedRun):
        bench.read_blocks(block_log(known_model(), skip=("t2_6",)))
    with pytest.raises(bench.FailedRun):
        bench.read_blocks(block_log(known_model(), skip=(f"y_{deck.READS[-1]}",)))


def test_a_garbled_block_width_fails():
    for bad in ("failed", "nan", "-3.1e-08", "3.1e-02"):
        with pytest.raises(bench.FailedRun):
            bench.read_blocks(block_log(known_model(), replace=("t1_5", bad)))


def test_committed_deck_is_the_generators():
    assert deck.DECK.read_text() == deck.deck()


def test_adder_reads_are_a_reference_and_one_a_branch():
    reads = deck.adder_reads()
    moved = sorted(tuple(k for k in range(4) if deck.read_input(k, n) > 0) for n in reads)
    assert moved == [(), (0,), (1,), (2,), (3,)]


def test_adder_gains_come_from_the_single_reads():
    # an adder whose output also falls with the square of the total shortening: the single reads
    # set the gains, and the reads with several short taps show the bend
    known = known_model()
    taps, outs = bench.read_blocks(block_log(known))
    for n in outs:
        shortening = sum(known.g[k] * (known.z[k][deck.read_plate(k, n)] - taps[k, n]) for k in range(4))
        if n not in deck.adder_reads():
            outs[n] -= 0.001 * shortening**2
    fitted, quality = bench.fit(taps, outs)
    assert fitted.g == pytest.approx(known.g, abs=1e-6)
    assert quality["adder_multi_error_ps"] > 100


def test_every_plate_is_read_in_the_fitted_periods():
    for k in range(4):
        assert {deck.read_plate(k, n) for n in deck.READS} == set(range(POOL[k]))


def test_the_script_fails_outside_a_run():
    done = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py")], env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_jitter_is_the_noise_estimate():
    sys.path.insert(0, str(ROOT / "tests"))
    import test_noise_sum
    text = test_noise_sum.log_text(test_noise_sum.figures())
    expected = bench.noise_sum.estimate(bench.noise_sum.read_figures(text))["out_ps"]
    assert bench.jitter_ns(text) == pytest.approx(expected / 1000)
    with pytest.raises(bench.FailedRun):
        bench.jitter_ns(test_noise_sum.log_text(test_noise_sum.figures(), skip=("v2add_cmp",)))


def test_block_deck_settings_are_chosen_by_name_only(capsys):
    for argv in (["--blocks"], ["--blocks", "nokit"], ["--deck", "check"], ["--blocks", "check", "extra"]):
        assert bench.main(argv) == 2
    # the check deck is the model deck with four times tighter settings and nothing else changed
    model, check = deck.deck("model"), deck.deck("check")
    assert "reltol=2.5e-5" in model and "0.125n" in model.split(".tran")[1].split("\n")[0]
    assert "reltol=6.25e-6" in check and "0.03125n" in check.split(".tran")[1].split("\n")[0]
    differing = [pair for pair in zip(model.splitlines(), check.splitlines()) if pair[0] != pair[1]]
    assert len(differing) == 4 and len(model.splitlines()) == len(check.splitlines())
