import pytest

from ishex import curves

EXTRACTED_CELLS = "* The cells of bench rfi\n* ishex_core, extracted by Magic\n.subckt ishex_core a b\n.ends\n* ishex_bias\n"
SCHEMATIC_CELLS = "* The cells of bench ac\n* ishex_core\n.subckt ishex_core a b\n.ends\n"


def make_run(out, bench, run_log="", post_log=None, corner="tt", cells=EXTRACTED_CELLS,
             first_line="* run at tt, 1.8 V, 27 C", files=None):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    (folder / "run.sp").write_text(first_line + "\n.param vdd=1.8\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    return folder


def rfi_logs(carrier_hz, shift):
    run_log = f"carrier_hz = {carrier_hz}\nwindow_start = 3.505E-05\ngain_signed = -96.2\n"
    post_log = f"pair_mv = {shift + 0.02}\nswitch_mv = -0.02\nrps_mv = 0.001\nshift_mv = {shift}\n"
    return run_log, post_log


def test_source_names_netlist_and_conditions(tmp_path):
    make_run(tmp_path / "ext", "ac")
    make_run(tmp_path / "sch", "ac", cells=SCHEMATIC_CELLS, first_line="* run at ss_cold, 1.62 V, 0 C")
    extracted = curves.source(tmp_path / "ext", "ac", "tt")
    schematic = curves.source(tmp_path / "sch", "ac", "tt")
    assert extracted.netlist == "extracted ishex_core"
    assert extracted.conditions == "tt, 1.8 V, 27 C"
    assert schematic.netlist == "schematic"
    assert schematic.conditions == "ss_cold, 1.62 V, 0 C"


def test_source_fails_without_run_or_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.source(tmp_path, "ac", "tt")
    make_run(tmp_path, "ac", cells=None)
    with pytest.raises(FileNotFoundError):
        curves.source(tmp_path, "ac", "tt")
    make_run(tmp_path, "noise", first_line="ishex noise: a deck that is not signoff's copy")
    with pytest.raises(ValueError):
        curves.source(tmp_path, "noise", "tt")


def test_gain_and_noise_columns(tmp_path):
    folder = make_run(tmp_path, "ac", files={
        "ac_gain.txt": " frequency gdb\n 1.0e+00 3.0e+01\n 1.0e+03 3.967e+01\n",
        "noise_density.txt": " frequency inoise_spectrum\n 5.0e-01 1.6e-06\n 5.0e+03 4.4e-08\n"})
    frequency, gain_db = curves.gain(folder)
    assert list(frequency) == [1.0, 1e3]
    assert gain_db[1] == pytest.approx(39.67)
    frequency, density = curves.noise_density(folder)
    assert density[0] == pytest.approx(1.6e-6)

    (folder / "ac_gain.txt").write_text(" frequency gain\n 1.0 30.0\n 2.0 31.0\n")
    with pytest.raises(ValueError):
        curves.gain(folder)
    (folder / "ac_gain.txt").write_text(" frequency gdb\n 1.0 thirty\n")
    with pytest.raises(ValueError):
        curves.gain(folder)


def test_thd_levels_sorted_by_number(tmp_path):
    folder = make_run(tmp_path, "thd", post_log=(
        "thd_at_28mvpp_pct = 11.6\nthd_at_100mvpp_pct = 30\nthd_at_10mvpp_pct = 0.052\n"
        "thd_pct = 0.052\nrange_mvpp = 15.1\n"))
    levels, percents = curves.thd(folder)
    assert list(levels) == [10, 28, 100]
    assert list(percents) == [0.052, 11.6, 30]


def test_thd_needs_two_levels(tmp_path):
    folder = make_run(tmp_path, "thd", post_log="thd_at_10mvpp_pct = 0.05\nthd_pct = 0.05\n")
    with pytest.raises(ValueError):
        curves.thd(folder)


def test_test_mode_state_codes(tmp_path):
    rows = [(0, 0.0, 0.0, 0.0), (1, 0.01, 0.0, 1.8), (2, 0.1, 1.8, 0.0), (3, -0.1, 1.8, 1.8)]
    text = " time vd v(state1) v(state0) v(stepv)\n" + "".join(
        f" {t:e} {vd:e} {high:e} {low:e} 0\n" for t, vd, high, low in rows)
    folder = make_run(tmp_path, "channel", files={"channel.txt": text})
    time, vd, state = curves.test_mode(folder)
    assert list(state) == [0, 1, 2, 3]
    assert vd[2] == pytest.approx(0.1)

    (folder / "channel.txt").write_text(" time vd v(state1) v(state0)\n 0 0 0 0\n 1 0 0 0\n")
    with pytest.raises(ValueError):
        curves.test_mode(folder)


def test_rfi_points_sorted_first_folder_wins(tmp_path):
    band, ci = tmp_path / "band", tmp_path / "ci"
    make_run(band, "rfi_band_300", *rfi_logs("3E+08", 0.9))
    make_run(band, "rfi_band_10", *rfi_logs("1E+07", 0.2))
    make_run(band, "rfi", *rfi_logs("1E+08", 0.766))
    make_run(band, "rfi_electrode_high", *rfi_logs("1E+08", 5.0))
    make_run(ci, "rfi", *rfi_logs("1E+08", 0.5))
    make_run(ci, "rfi", *rfi_logs("1E+08", 0.636), corner="ss_cold")

    points = curves.rfi_points([band, ci], "tt")
    assert [frequency for frequency, _, _ in points] == [1e7, 1e8, 3e8]
    assert [figures["shift_mv"] for _, _, figures in points] == [0.2, 0.766, 0.9]
    assert points[1][1].bench == "rfi" and points[1][1].out == band

    points = curves.rfi_points([ci, band], "tt")
    assert points[1][2]["shift_mv"] == 0.5


def test_rfi_points_fail_on_missing_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.rfi_points([tmp_path], "tt")
    make_run(tmp_path / "old", "rfi", "gain_signed = -96\n", "shift_mv = 0.7\npair_mv = 0.7\nswitch_mv = 0\nrps_mv = 0\n")
    with pytest.raises(ValueError):
        curves.rfi_points([tmp_path / "old"], "tt")
    run_log, _ = rfi_logs("1E+08", 0.7)
    make_run(tmp_path / "nopost", "rfi", run_log, "shift_mv = 0.7\n")
    with pytest.raises(ValueError):
        curves.rfi_points([tmp_path / "nopost"], "tt")


def test_oriented_parts_add_to_the_shift():
    pair, switch, rps = curves.oriented([-0.608, 0.783, 0.02], [0.017, -0.018, -0.05], [-0.001, 0.001, -0.07])
    assert list(pair) == pytest.approx([0.608, 0.783, -0.02])
    assert list(switch) == pytest.approx([-0.017, -0.018, 0.05])
    assert list(rps) == pytest.approx([0.001, 0.001, 0.07])
    pair, switch, rps = curves.oriented(-0.5)
    assert float(pair) == 0.5 and float(switch) == 0 and float(rps) == 0


def test_model_band_known_answer(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("# model band\nfrequency_hz shift_mv pair_mv\n1e9 1.5 1.4\n1e7 0.1 0.1\n1e8 0.7 0.72\n")
    band = curves.model_band(path)
    assert list(band["frequency_hz"]) == [1e7, 1e8, 1e9]
    assert list(band["shift_mv"]) == [0.1, 0.7, 1.5]
    assert list(band["pair_mv"]) == [0.1, 0.72, 1.4]
    assert "switch_mv" not in band

    path.write_text("frequency_hz,shift_mv\n1e7,0.1\n1e8,0.7\n")
    assert list(curves.model_band(path)["shift_mv"]) == [0.1, 0.7]


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz shift_mv\n",
    "frequency_hz pair_mv\n1e7 0.1\n",
    "frequency_hz shift_mv\n1e7 0.1\n1e8\n",
    "frequency_hz shift_mv\n1e7 0.1 0.3\n",
    "frequency_hz shift_mv\n1e7 nan?\n",
    "frequency_hz shift_mv shift_mv\n1e7 0.1 0.2\n",
])
def test_model_band_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "band.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        curves.model_band(path)


def test_model_band_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.model_band(tmp_path / "band.txt")
