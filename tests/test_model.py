import json

import numpy as np
import pytest

from hosbiq import blocks, model, raw
from hosbiq.spice import NetlistError

GM1, GM2, C1, C2, R1 = 0.7e-3, 0.8e-3, 5e-12, 1.7e-12, 1334.0


def ideal(**changes):
    values = dict(ota1=model.Transconductor(GM1), ota1_forward=model.Transconductor(GM1),
                  ota2=model.Transconductor(GM2), follower1=model.Follower(), follower2=model.Follower(),
                  c1=C1, c2=C2, r1=R1)
    values.update(changes)
    return model.Filter(**values)


def known_f0_q():
    w0 = np.sqrt(GM1 * GM2 / (C1 * C2))
    return w0 / (2 * np.pi), R1 * np.sqrt(GM1 * GM2 * C2 / C1)


def test_ideal_biquad_f0_and_q():
    f0, q = ideal().f0_q()
    expected_f0, expected_q = known_f0_q()
    assert f0 == pytest.approx(expected_f0, rel=1e-3)
    assert q == pytest.approx(expected_q, rel=1e-3)
    assert ideal().ideal_f0_q() == pytest.approx(known_f0_q(), rel=1e-9)


def test_ideal_biquad_group_delay_at_dc():
    f0, q = known_f0_q()
    delay = ideal().group_delay(np.array([1e3, 1.1e3, 1.2e3]))[1]
    assert delay == pytest.approx(1 / (2 * np.pi * f0 * q), rel=1e-3)


def test_wiring_at_z2_lowers_f0_and_raises_nothing_else():
    f0, _ = ideal().f0_q()
    loaded, _ = ideal(wiring={"z2": C2 * 0.21}).f0_q()
    assert loaded / f0 == pytest.approx(1 / np.sqrt(1.21), rel=2e-3)


def test_excess_phase_raises_q():
    _, q = ideal().f0_q()
    _, lagging = ideal(ota2=model.Transconductor(GM2, delay=1e-9)).f0_q()
    assert lagging > q * 1.05


def test_r1_noise_density_at_f0_is_that_of_r1():
    # with ideal blocks the current noise of R1 sees R1 alone at f0
    f0, _ = known_f0_q()
    filter_model = ideal(temp_c=27.0)
    part = filter_model.noise_parts(np.array([f0]))["r1"][0]
    assert part == pytest.approx(np.sqrt(4 * model.BOLTZMANN * 300.15 * R1), rel=1e-6)


def test_white_input_noise_integrates_to_the_noise_bandwidth():
    f0, q = known_f0_q()
    density = 20e-9
    ota = model.Transconductor(GM1, noise_hz=(1.0, 1e12), noise=(density, density))
    filter_model = ideal(ota1_forward=ota, temp_c=-273.15)
    total = filter_model.output_noise(start=1.0, stop=1e12, points_per_decade=200)
    assert total == pytest.approx(density * np.sqrt(np.pi * q * f0 / 2), rel=1e-2)


def test_second_harmonic_of_ota2_follows_its_coefficient():
    g2 = 1e-4
    tone, amplitude = 2e6, 0.1
    filter_model = ideal(ota2=model.Transconductor(GM2, g2=g2))
    frequency, output = filter_model.spectrum([(tone, amplitude)], 256, tone * 256 / 8)
    paths = filter_model.paths(np.array([tone]))
    w1 = amplitude * paths["a1"] * GM1 / paths["y1"] * (1 - filter_model.response(np.array([tone])))
    expected = abs(filter_model.transfers(np.array([2 * tone]))["z2"][0] * g2 * w1[0] ** 2 / 2)
    assert abs(output[16]) == pytest.approx(expected, rel=1e-6)
    doubled = ideal(ota2=model.Transconductor(GM2, g2=2 * g2)).spectrum([(tone, amplitude)], 256, tone * 256 / 8)[1]
    assert abs(doubled[16]) == pytest.approx(2 * expected, rel=1e-6)


def test_third_order_intermodulation_of_two_tones():
    g3 = -5e-4
    filter_model = ideal(ota2=model.Transconductor(GM2, g3=g3))
    points, rate = 4096, 4096 * 1e5
    frequency, output = filter_model.spectrum([(3.9e6, 0.05), (4.1e6, 0.05)], points, rate)
    low, high = 39, 41
    paths = filter_model.paths(frequency[[low, high]])
    w1 = 0.05 * paths["a1"] * GM1 / paths["y1"] * (1 - filter_model.response(frequency[[low, high]]))
    product = 3 / 4 * g3 * w1[0] ** 2 * np.conj(w1[1])
    expected = abs(filter_model.transfers(frequency[[37]])["z2"][0] * product)
    assert abs(output[37]) == pytest.approx(expected, rel=1e-3)


def ota1_inputs(filter_model, tone, amplitude):
    """OTA1's vd and vc at the tone, from in and out."""
    out = amplitude * filter_model.response(np.array([tone]))[0]
    return amplitude - out, (amplitude + out) / 2


def test_cross_term_of_ota1_follows_the_hand_formula():
    gx = 1.2e-4 + 4e-5j
    tone, amplitude = 4e6, 0.1
    filter_model = ideal(ota1=model.Transconductor(GM1, gx=gx))
    output = filter_model.spectrum([(tone, amplitude)], 256, tone * 256 / 8)[1]
    vd, vc = ota1_inputs(filter_model, tone, amplitude)
    expected = filter_model.transfers(np.array([2 * tone]))["z1"][0] * gx * vd * vc / 2
    assert output[16] == pytest.approx(expected, rel=1e-6)
    # the hand formula with vd and vc swapped in sign or scale must not pass
    assert output[16] != pytest.approx(-expected, rel=1e-2)
    assert output[16] != pytest.approx(2 * expected, rel=1e-2)
    assert abs(vc) > 5 * abs(vd)


def test_common_mode_term_of_ota1_follows_the_hand_formula():
    gc2 = -2e-6 + 1.6e-6j
    tone, amplitude = 4e6, 0.1
    filter_model = ideal(ota1=model.Transconductor(GM1, gc2=gc2))
    output = filter_model.spectrum([(tone, amplitude)], 256, tone * 256 / 8)[1]
    _, vc = ota1_inputs(filter_model, tone, amplitude)
    expected = filter_model.transfers(np.array([2 * tone]))["z1"][0] * gc2 * vc ** 2 / 2
    assert output[16] == pytest.approx(expected, rel=1e-6)


def test_terms_of_ota2_lump_as_its_bench_drives_it():
    # OTA2's - input is on the common mode, so vc = vd / 2 and only g2 + gx/2 + gc2/4 counts
    tone, amplitude = 4e6, 0.1
    lumped = ideal(ota2=model.Transconductor(GM2, g2=7e-5))
    split = ideal(ota2=model.Transconductor(GM2, g2=1e-5, gx=1e-4, gc2=4e-5))
    expected = lumped.spectrum([(tone, amplitude)], 256, tone * 256 / 8)[1]
    assert split.spectrum([(tone, amplitude)], 256, tone * 256 / 8)[1] == pytest.approx(expected, rel=1e-9)


def tone_plot(g2, gx, gc2, g3):
    """A tone run of OTA1 and its two copies, made from known terms."""
    time = np.linspace(0, 12 / blocks.TONE_HZ, 60001)
    tone = blocks.TONE_V * np.sin(2 * np.pi * blocks.TONE_HZ * time)
    columns = [time]
    for plus, minus in ((tone, 0 * tone), (0 * tone, tone), (tone, tone)):
        vd, vc = plus - minus, (plus + minus) / 2
        columns += [0.9 + tone, g2 * vd ** 2 + gx * vd * vc + gc2 * vc ** 2 + g3 * vd ** 3]
    names = ["time", "v(p1)", "i(vz1)", "v(n3)", "i(vz3)", "v(c4)", "i(vz4)"]
    return raw.Plot("Transient Analysis", "real", names, np.column_stack(columns))


def test_ota1_terms_are_separated_from_its_three_drives():
    known = dict(g2=5e-6, gx=1.2e-4, gc2=-9e-7, g3=-9e-4)
    found = blocks.ota1_terms(tone_plot(**known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name


def test_a_tone_run_without_the_copies_fails():
    plot = tone_plot(5e-6, 1.2e-4, -9e-7, -9e-4)
    plot.variables = plot.variables[:3]
    plot.data = plot.data[:, :3]
    with pytest.raises(raw.RawError):
        blocks.ota1_terms(plot)


def test_a_tone_off_the_grid_is_refused():
    with pytest.raises(ValueError):
        ideal().spectrum([(1e9, 0.1)], 256, 1e8)


def test_table_interpolates_and_holds_its_ends():
    table = model.Table([1e3, 1e5], [1 + 1j, 3 + 3j])
    assert table(np.array([1e4]))[0] == pytest.approx(2 + 2j)
    assert table(np.array([0.0, 1e9])) == pytest.approx(np.array([1 + 1j, 3 + 3j]))


def test_saved_model_loads_the_same(tmp_path):
    filter_model = ideal(ota2=model.Transconductor(GM2, g2=1e-4 - 2e-5j, measured=model.Table([1e3, 1e9], [GM2, GM2])),
                         wiring={"z1": 1e-13}, passives={"r1": model.Table([1e3, 1e9], [1 / R1, 1 / R1])})
    blocks.save(filter_model, tmp_path / "model.json")
    again = blocks.load(tmp_path / "model.json")
    grid = model.ac_grid()
    assert again.response(grid) == pytest.approx(filter_model.response(grid))
    assert again.ota2.g2 == filter_model.ota2.g2


def test_saved_model_keeps_the_cross_terms_and_an_older_one_loads_without_them(tmp_path):
    filter_model = ideal(ota1=model.Transconductor(GM1, g2=5e-6, gx=1.2e-4 + 4e-5j, gc2=-9e-7 + 1.6e-6j))
    blocks.save(filter_model, tmp_path / "model.json")
    again = blocks.load(tmp_path / "model.json")
    assert (again.ota1.gx, again.ota1.gc2) == (filter_model.ota1.gx, filter_model.ota1.gc2)

    data = json.loads((tmp_path / "model.json").read_text())
    for name in ("gx", "gc2"):
        del data["ota1"][name]
    (tmp_path / "older.json").write_text(json.dumps(data))
    older = blocks.load(tmp_path / "older.json")
    assert (older.ota1.gx, older.ota1.gc2) == (0.0, 0.0)
    assert older.thd_db(4e6, 0.1) < again.thd_db(4e6, 0.1)


TOP = """.subckt hosbiq vdd vss vcm in out
X1 z1 vss sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X2 z2 vss sky130_fd_pr__cap_mim_m3_1 l=20.45 w=20.45
X3 z2 mid vss sky130_fd_pr__res_high_po_2p85 l=4.6
X4 vcm mid vss sky130_fd_pr__res_high_po_2p85 l=4.6
X5 tailp rs vss sky130_fd_pr__res_high_po_2p85 l=4.6
C1 z1 vss 1e-13
C2 z1 w1 2e-15
C3 w1 z1 1e-15
C4 z2 xota2_fold 3e-15
C5 out vss 5e-14
.ends hosbiq
.subckt other a b
C9 z1 vss 1e-12
.ends other
"""


def test_wiring_reads_the_top_cell_only_and_keeps_bootstrapped_parts_apart():
    found = blocks.wiring(TOP)
    assert found["z1"] == pytest.approx(1e-13)
    assert found["z1_w1"] == pytest.approx(3e-15)
    assert found["w1"] == 0
    assert found["z2"] == pytest.approx(3e-15)
    assert found["out"] == pytest.approx(5e-14)


def test_wiring_refuses_a_value_it_cannot_read():
    with pytest.raises(NetlistError):
        blocks.wiring(TOP.replace("5e-14", "50f"))


def test_passive_fixture_finds_c1_c2_and_the_r1_chain():
    text = blocks.passive_fixture(TOP, 0.9)
    assert "X1_p c1 0 sky130_fd_pr__cap_mim_m3_1" in text
    assert "X3_p r1 r1_mid 0" in text and "X4_p vcm r1_mid 0" in text
    assert "X5_p" not in text


def test_passive_fixture_fails_without_r1():
    with pytest.raises(NetlistError):
        blocks.passive_fixture(TOP.replace("X4 vcm mid", "X4 other mid"), 0.9)


def test_block_runs_that_are_missing_fail(tmp_path):
    with pytest.raises(raw.RawError):
        blocks.read_runs(tmp_path)
