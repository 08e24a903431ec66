"""Trim bench against each code's own operating point."""

import math

import numpy
import pytest

from saaflow import trimcheck

# Law of about 0.84% a code, near the driver's
LAW = 1e-3 / (1 + 0.0084 * (numpy.arange(32) - 16))
BOUNDS = {"trim_step": (None, 1), "trim_span": (25, None)}


def figures(power):
    step = 100 * numpy.max(numpy.abs(power[1:] / power[:-1] - 1))
    span = 100 * (power.max() - power.min()) / power[16]
    return step, span


def write_point(folder, table, power, extra=""):
    folder.mkdir(parents=True)
    lines = ["trim_code trim_power", *(f"{code:.10e} {value:.10e}" for code, value in enumerate(power))]
    (folder / table).write_text("\n".join(lines) + "\n")
    step, span = figures(power)
    (folder / "run.log").write_text(f"end_shift           =  1.0e-03\np16_mw = {1e3 * power[16]:.10e}\n"
                                    f"span_pct = {span:.10e}\nstep_max_pct = {step:.10e}\n{extra}")


def write_run(run, name, bench_power, reference_power):
    write_point(run / "spec" / "trim" / name, "trim.dat", bench_power, "settle_pct = 1.0e-06\n")
    write_point(run / "spec" / "trim_points" / name, "trim_points.dat", reference_power)


def test_point_names_are_signoff_sample_folders():
    assert trimcheck.point_names("tt", 0) == ["tt"]
    assert trimcheck.point_names("tt", 3) == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


def test_matching_law_agrees(tmp_path):
    write_run(tmp_path, "tt", LAW * (1 + 1e-7), LAW)
    bench, reference, code, difference, agree = trimcheck.compare(tmp_path / "spec/trim/tt", tmp_path / "spec/trim_points/tt", BOUNDS)
    assert agree
    assert abs(difference - 1e-7) < 1e-9
    assert bench["settle_pct"] == 1e-6
    assert reference["step_max_pct"] == pytest.approx(figures(LAW)[0])


def test_false_step_disagrees_and_names_its_code(tmp_path):
    false = LAW.copy()
    false[12] *= 1.0058
    write_run(tmp_path, "tt", false, LAW)
    _, _, code, difference, agree = trimcheck.compare(tmp_path / "spec/trim/tt", tmp_path / "spec/trim_points/tt", BOUNDS)
    assert not agree
    assert code == 12
    assert difference == pytest.approx(0.0058)


def test_main_checks_every_sample(tmp_path, capsys):
    for seed in (1, 2):
        write_run(tmp_path, f"tt_sample_{seed}", LAW, LAW)
    assert trimcheck.main([str(tmp_path), "--samples", "2"]) == 0
    assert "2 of 2 points agree" in capsys.readouterr().out


def test_main_fails_on_one_false_sample(tmp_path, capsys):
    false = LAW.copy()
    false[3] *= 0.995
    write_run(tmp_path, "tt_sample_1", LAW, LAW)
    write_run(tmp_path, "tt_sample_2", false, LAW)
    assert trimcheck.main([str(tmp_path), "--samples", "2"]) == 1
    assert "at code 3 of tt_sample_2" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", LAW, LAW)
    with pytest.raises(trimcheck.TrimCheckError, match="tt_sample_2"):
        trimcheck.main([str(tmp_path), "--samples", "2"])


@pytest.mark.parametrize("text", ["", "trim_code power\n0 1\n", "trim_code trim_power\n0 1e-3\n1 1e-3\n",
                                  "trim_code trim_power\n" + "".join(f"{code} {'nan' if code == 5 else 1e-3}\n" for code in range(32)),
                                  "trim_code trim_power\n" + "".join(f"{code} {-1e-3}\n" for code in range(32))])
def test_garbled_law_fails(tmp_path, text):
    path = tmp_path / "trim.dat"
    path.write_text(text)
    with pytest.raises(trimcheck.TrimCheckError):
        trimcheck.read_law(path)


def test_figure_missing_or_not_a_number_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("span_pct = 26.7\nstep_max_pct = nan\n")
    with pytest.raises(trimcheck.TrimCheckError, match="step_max_pct"):
        trimcheck.read_figures(path, ["span_pct", "step_max_pct"])
    with pytest.raises(trimcheck.TrimCheckError, match="settle_pct"):
        trimcheck.read_figures(path, ["settle_pct"])


def test_last_of_a_repeated_figure_counts(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("span_pct = 20\nspan_pct = 26.7\n")
    assert math.isclose(trimcheck.read_figures(path, ["span_pct"])["span_pct"], 26.7)
