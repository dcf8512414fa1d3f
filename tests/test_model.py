"""Tests of the real-number model"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from orpine import coefficients, measure, model, sndr  # noqa: E402

TARGET = np.arange(2, 10)                    # l[n] = n + 1 of NTF (1 - z^-1)^2


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def vvp(folder):
    return model.build(folder)


def parameter_file(folder, name, **changes):
    return model.write_parameters(folder / f"{name}.txt", {**model.nominal_parameters(), **changes})


def derivation_with_ideal_otas():
    # Sampled response of the coefficient derivation's own integration, OTAs ideal
    g_fir, fir_delay, g_fir_sink = coefficients.tap_network()
    g_r2, delay_r2, g_r2_sink = coefficients.line_network(model.R2)
    comp = np.array([1, -1, -1, -1]) / np.array(model.COMP_R_EFF)
    networks = [coefficients.bridged_t(coefficients.shunt_for(abs(g))) for g in comp]
    paths = {"r_tap": 1 / g_fir, "fir_delay": fir_delay, "comp_delay": [network[1] for network in networks]}
    g1_total = 1 / coefficients.R_IN + 4 * g_fir_sink
    g2_total = g_r2_sink + sum(network[2] for network in networks)
    int1 = coefficients.integrator(coefficients.C1, g1_total, 0.0, 1e9, 1e13)
    int2 = coefficients.integrator(coefficients.C2, g2_total, 0.0, 1e9, 1e13)
    fixed, _ = coefficients.respond(paths, int1, int2, coefficients.C_FF, 0.0, delay_r2, 11e-9)
    main, taps = coefficients.respond(paths, int1, int2, 0.0, g_r2, delay_r2, 11e-9)
    scale = (coefficients.T / (coefficients.R_IN * coefficients.C1)
             * coefficients.T / (coefficients.R2_PLAN * coefficients.C2))
    return (fixed + main + sum(tap * g for tap, g in zip(taps, comp))) / scale


def in_band_density(bits, period_s):
    window = np.hanning(len(bits))
    sample_rate = 1 / period_s
    density = 2 * np.abs(np.fft.rfft(bits * window)) ** 2 / (sample_rate * np.sum(window ** 2))
    top = int(24e3 / (sample_rate / len(bits)))
    return density[3:top + 1].mean()


def test_nominal_impulse_is_n_plus_one(vvp, folder):
    # A quarter of the reference span keeps q inside OTA2's swing up to l[8], as in the
    # schematic bench of the loop impulse.
    quarter = parameter_file(folder, "quarter", vref_v=0.25)
    l = model.loop_impulse(vvp, quarter, folder)
    print("nominal loop l[1..8]:", " ".join(f"{value:.4f}" for value in l))
    assert np.all(np.abs(l / TARGET - 1) < 0.01)


def test_ideal_impulse_matches_derivation(vvp, folder):
    # The derivation samples at the CLK edge, so the comparator instant is moved there.
    at_clock = parameter_file(folder, "at_clock", t_sample_s=0.0, vref_v=0.25)
    l = model.loop_impulse(vvp, at_clock, folder, ideal=True)
    expected = derivation_with_ideal_otas()
    print("ideal loop l[1..8]:", " ".join(f"{value:.4f}" for value in l))
    print("derivation        :", " ".join(f"{value:.4f}" for value in expected))
    assert np.all(np.abs(l / expected - 1) < 1e-3)


@pytest.mark.parametrize("ideal", [True, False])
def test_dc_mean(vvp, folder, ideal):
    nominal = parameter_file(folder, "nominal")
    bits = model.run(vvp, nominal, folder, 1536, dc_v=0.5, ideal=ideal, name=f"dc_{ideal}")
    mean = bits[512:].mean()
    print(f"{'ideal' if ideal else 'nominal'} loop at +0.5 V: mean {mean:.5f}")
    assert abs(mean / 0.5 - 1) < 0.003


def test_half_step_is_half_a_level(vvp, folder):
    # The ideal loop's q for one level at the sampling instant is (n + 1) scale vref
    nominal = parameter_file(folder, "nominal")
    half = model.half_step(vvp, nominal, folder)
    scale = (coefficients.T / (coefficients.R_IN * coefficients.C1)
             * coefficients.T / (coefficients.R2_PLAN * coefficients.C2))
    print(f"half a level at q: {half * 1e3:.3f} mV, plan {0.5 * scale * 1e3:.3f} mV")
    assert abs(half / (0.5 * scale) - 1) < 0.05


@pytest.mark.parametrize("ideal", [True, False])
def test_three_level_dc_mean(vvp, folder, ideal):
    nominal = parameter_file(folder, "nominal")
    half = model.half_step(vvp, nominal, folder)
    levels = model.run(vvp, nominal, folder, 1536, dc_v=0.3, ideal=ideal, levels=3, threshold_v=half,
                       name=f"three_dc_{ideal}")
    mean = levels[512:].mean()
    counts = {level: int(np.count_nonzero(levels[512:] == level)) for level in (-1, 0, 1)}
    print(f"{'ideal' if ideal else 'nominal'} loop, three levels at +0.3 V: mean {mean:.5f}, counts {counts}")
    assert set(np.unique(levels)) <= {-1.0, 0.0, 1.0}
    assert counts[0] > 256 and counts[1] > 64
    assert abs(mean / 0.3 - 1) < 0.005


def test_three_levels_beat_two(vvp, folder):
    # One tone record of the ideal loop each way, as in scripts/ntf_bound.py about 8 dB apart
    nominal = parameter_file(folder, "nominal")
    half = model.half_step(vvp, nominal, folder)
    readings = {}
    for levels in (2, 3):
        record = model.run(vvp, nominal, folder, 512 + sndr.RECORD, amplitude_v=0.5, frequency_hz=sndr.TONE_HZ,
                           ideal=True, levels=levels, threshold_v=half if levels == 3 else None,
                           name=f"tone_{levels}")
        readings[levels] = sndr.sndr_db(record[512:], count=levels)
    print(f"ideal loop: {readings[2]:.2f} dB with one bit, {readings[3]:.2f} dB with three levels")
    assert readings[3] > readings[2] + 5


def test_three_levels_need_a_threshold(vvp, folder):
    nominal = parameter_file(folder, "nominal")
    for options in ({"levels": 3}, {"levels": 3, "threshold_v": 0.0}, {"levels": 4, "threshold_v": 0.05},
                    {"threshold_v": 0.05}, {"lower_offset_v": 0.01}):
        with pytest.raises(model.ModelError) as error:
            model.run(vvp, nominal, folder, 10, dc_v=0.0, name="refused", **options)
        print(f"{options}: {error.value}")


def test_source_resistance_divides_input(vvp, folder):
    # The bench's 1 kohm a side and the input resistor form a divider, so the triangular mean
    # of the mod bench's window falls by R_source / (R_in + R_source) at +0.5 FS.
    source = 1e3
    means = {}
    for ohms in (0.0, source):
        values = parameter_file(folder, f"source_{ohms:.0f}", r_source_ohm=ohms)
        bits = model.run(vvp, values, folder, measure.BITS, dc_v=0.5, name=f"source_{ohms:.0f}")
        means[ohms] = measure.triangular_mean(bits[measure.DISCARD:])
    expected = means[0.0] * source / (coefficients.R_IN + source)
    moved = means[0.0] - means[source]
    print(f"mean without source {means[0.0]:.5f}, with {means[source]:.5f}: moved {100 * moved:.4f} % FS, "
          f"divider {100 * expected:.4f} % FS")
    assert abs(moved - expected) < 0.0005


def test_reference_resistance_divides_span(vvp, folder):
    # 100 ohm a side in series with every tap's load lowers the span, so the mean rises.
    loads = 4 * model.nominal_parameters()["g_fir_sink_s"] + sum(
        model.nominal_parameters()[f"g_comp_sink{k}_s"] for k in range(4))
    means = {}
    for ohms in (0.0, 100.0):
        values = parameter_file(folder, f"reference_{ohms:.0f}", r_ref_ohm=ohms)
        bits = model.run(vvp, values, folder, measure.BITS, dc_v=0.5, name=f"reference_{ohms:.0f}")
        means[ohms] = measure.triangular_mean(bits[measure.DISCARD:])
    expected = means[0.0] * 100.0 * loads
    moved = means[100.0] - means[0.0]
    print(f"mean without reference resistance {means[0.0]:.5f}, with {means[100.0]:.5f}: "
          f"moved {100 * moved:.4f} % FS, expected {100 * expected:.4f} % FS")
    assert abs(moved - expected) < 0.0005


def test_noise_sets_in_band_floor(vvp, folder):
    # 1e-9 V2/Hz lies some 50 dB over the quantisation floor, so the bits carry it at STF = 1.
    noisy = parameter_file(folder, "noisy", noise_v2_hz=1e-9)
    bits = model.run(vvp, noisy, folder, 512 + 4096, dc_v=0.0, seed=7, name="noisy")
    ratio = in_band_density(bits[512:], model.nominal_parameters()["period_s"]) / 1e-9
    print(f"in-band density / noise_v2_hz = {ratio:.3f}")
    assert 0.7 < ratio < 1.45


def test_seed_repeats_record(vvp, folder):
    nominal = parameter_file(folder, "nominal")
    first = model.run(vvp, nominal, folder, 600, dc_v=0.1, seed=3, name="seed_first")
    again = model.run(vvp, nominal, folder, 600, dc_v=0.1, seed=3, name="seed_again")
    other = model.run(vvp, nominal, folder, 600, dc_v=0.1, seed=4, name="seed_other")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_missing_parameter_fails(vvp, folder):
    values = model.nominal_parameters()
    del values["c2_f"]
    path = folder / "missing.txt"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    with pytest.raises(model.ModelError, match="c2_f"):
        model.run(vvp, path, folder, 10, dc_v=0.0, name="missing")
    with pytest.raises(model.ModelError, match="c2_f"):
        model.read_parameters(path)
    with pytest.raises(model.ModelError, match="c2_f"):
        model.write_parameters(folder / "unwritten.txt", values)


def test_unknown_or_infinite_parameter_fails(vvp, folder):
    path = parameter_file(folder, "unknown")
    path.write_text(path.read_text() + "c3_f = 1e-12\n")
    with pytest.raises(model.ModelError, match="c3_f"):
        model.run(vvp, path, folder, 10, dc_v=0.0, name="unknown")
    path = parameter_file(folder, "infinite")
    path.write_text(path.read_text().replace("a1 = ", "a1 = inf # "))
    with pytest.raises(model.ModelError, match="a1"):
        model.run(vvp, path, folder, 10, dc_v=0.0, name="infinite")


def test_garbled_bit_file_fails(folder):
    path = folder / "garbled.bits"
    path.write_text("1\n0\n1\nx\n0\n")
    with pytest.raises(model.ModelError, match="not a bit"):
        model.read_bits(path, 5)
    path.write_text("1\n0\n1\n")
    with pytest.raises(model.ModelError, match="3 lines"):
        model.read_bits(path, 5)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_bits(folder / "absent.bits", 5)
    path.write_text("1\n0\n\n1\n0\n")
    with pytest.raises(model.ModelError, match="not a bit"):
        model.read_bits(path, 5)
    path.write_text("1\n0\n1\n1\n0\n")
    assert list(model.read_bits(path, 5)) == [1, -1, 1, 1, -1]
