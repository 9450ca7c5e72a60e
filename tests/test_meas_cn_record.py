import pytest

from meas.cn_record import find_lines, main, read_figures, sample_runs, table_lines, temperature_lines
from meas.tone import MeasurementError


def cal_log(best, improvement, spare, isolation=65.0):
    lines = [f"best_code = {best}", f"improvement_db = {improvement:.4f}", f"spare_codes = {spare}",
             f"isolation_db = {isolation:.4f}"]
    lines += [f"improvement_code{code:02d}_db = {improvement - 2.0 * abs(code - best):.4f}" for code in range(32)]
    return "\n".join(lines) + "\n"


def find_figures(found, best, zero=None):
    return {
        "found_code": found, "zero_code": found if zero is None else zero, "iso_best_code": best,
        "found_off_codes": abs(found - best), "isolation_loss_db": 3.0, "line_error_codes": 0.1,
        "stray_codes": 0.4, "step_uv": 7.0, "trim_null_code": 32, "lo_calibrated_dbm": -140.3,
        "lo_held_dbm": -142.8, "lo_bare_dbm": -104.6, "isolation_best_db": 65.2903,
    }


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cn_cal: some words\n" + cal_log(14, 47.5, 14))
    figures = read_figures(log, ("best_code", "improvement_db"))
    assert figures["best_code"] == 14
    assert figures["improvement_code12_db"] == pytest.approx(43.5)


def test_a_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "command.log", ("best_code",))
    log = tmp_path / "command.log"
    log.write_text("improvement_db = 40.0\n")
    with pytest.raises(MeasurementError):
        read_figures(log, ("best_code",))
    log.write_text("best_code = nan\n")
    with pytest.raises(MeasurementError):
        read_figures(log, ("best_code",))
    log.write_text("best_code = 1x\n")
    with pytest.raises(MeasurementError):
        read_figures(log, ("best_code",))


def test_the_held_code_against_each_corner(tmp_path):
    runs = []
    for corner, best in (("tt", 16), ("tt_cold", 18), ("tt_hot", 13)):
        (tmp_path / corner).write_text(cal_log(best, 45.0, min(best, 31 - best)))
        runs.append((corner, read_figures(tmp_path / corner, ())))
    lines = table_lines(runs, 16)
    assert lines[1] == "tt 16 45.00 15"
    assert lines[4] == "code 16, the tt best code at 27 C, at each corner: improvement, and the loss against the corner's own best"
    assert "tt_cold code 16: 41.00 dB, 4.00 dB under code 18" in lines
    assert "tt_hot code 16: 39.00 dB, 6.00 dB under code 13" in lines


@pytest.mark.parametrize("found, best, missed", [(15, 16, False), (17, 16, False), (16, 16, False),
                                                (14, 16, True), (18, 16, True), (0, 31, True)])
def test_found_codes_within_one_either_side(found, best, missed):
    lines, misses = find_lines([("tt", 1, find_figures(found, best))])
    assert bool(misses) == missed
    assert lines[-1].endswith("within one code") != missed


def test_a_disagreeing_offset_fails():
    figures = find_figures(15, 16)
    figures["found_off_codes"] = 0
    with pytest.raises(MeasurementError):
        find_lines([("tt", 1, figures)])


def test_sample_folders_and_the_exit_status(tmp_path, capsys):
    for sample, found in ((1, 15), (2, 19)):
        folder = tmp_path / "spec" / "cn_find" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        text = "\n".join(f"{name} = {value}" for name, value in find_figures(found, 16).items())
        (folder / "command.log").write_text(text + "\n")
    runs = sample_runs(tmp_path, "cn_find")
    assert [(corner, sample) for corner, sample, _ in runs] == [("ss_cold", 1), ("ss_cold", 2)]
    assert main(["cn_record", "find", str(tmp_path)]) == 1
    assert "ss_cold sample 2: found 19 (zero at 19.00), iso optimum 16: 3 codes off" in capsys.readouterr().out
    (tmp_path / "spec" / "cn_find" / "ss_cold_sample_2" / "command.log").write_text("found_code = 19\n")
    assert main(["cn_record", "find", str(tmp_path)]) == 1
    assert main(["cn_record", "find", str(tmp_path / "absent")]) == 1


def write_samples(base, bench, corner, logs):
    for sample, text in enumerate(logs, start=1):
        folder = base / "spec" / bench / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def find_log(found, best, isolation):
    figures = find_figures(found, best)
    figures["isolation_best_db"] = isolation
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def test_the_found_code_at_other_temperatures(tmp_path, capsys):
    write_samples(tmp_path / "find", "cn_find", "tt", [find_log(15, 16, 65.2903), find_log(17, 16, 64.7436)])
    cal = tmp_path / "cal"
    write_samples(cal, "cn_cal", "tt", [cal_log(16, 36.86, 15, 65.2903), cal_log(16, 36.29, 15, 64.7436)])
    write_samples(cal, "cn_cal", "tt_hot", [cal_log(13, 34.0, 13), cal_log(19, 33.0, 12)])
    write_samples(cal, "cn_cal", "tt_cold", [cal_log(16, 39.5, 15), cal_log(16, 39.0, 15)])
    assert main(["cn_record", "temperature", "tt", str(tmp_path / "find"), str(cal)]) == 0
    lines = capsys.readouterr().out.splitlines()
    # the reference corner first, then each part's code 15 or 17 at the other corners
    assert lines[1:] == [
        "tt 1 15 16 36.86 34.86 2.00", "tt 2 17 16 36.29 34.29 2.00",
        "tt_cold 1 15 16 39.50 37.50 2.00", "tt_cold 2 17 16 39.00 37.00 2.00",
        "tt_hot 1 15 13 34.00 30.00 4.00", "tt_hot 2 17 19 33.00 29.00 4.00",
    ]


@pytest.mark.parametrize("best, isolation", [(16, 65.3003), (17, 65.2903)])
def test_another_part_at_the_reference_corner_fails(best, isolation):
    found = [("tt", 1, {**find_figures(15, 16), "isolation_best_db": 65.2903})]
    cal = [("tt", 1, {"best_code": best, "improvement_db": 36.0, "isolation_db": isolation,
                      "improvement_code15_db": 34.0}),
           ("tt_cold", 1, {"best_code": 16, "improvement_db": 39.0, "isolation_db": 68.0,
                           "improvement_code15_db": 37.0})]
    with pytest.raises(MeasurementError):
        temperature_lines(found, cal, "tt")
    cal[0] = ("tt", 1, {**cal[0][2], "best_code": 16, "isolation_db": 65.2903})
    assert temperature_lines(found, cal, "tt")[-1] == "tt_cold 1 15 16 39.00 37.00 2.00"


def test_a_missing_sample_or_code_at_another_temperature_fails():
    found = [("tt", 1, {**find_figures(15, 16), "isolation_best_db": 65.0}),
             ("tt", 2, {**find_figures(15, 16), "isolation_best_db": 65.0})]
    own = {"best_code": 16, "improvement_db": 36.0, "isolation_db": 65.0, "improvement_code15_db": 34.0}
    cal = [("tt", 1, own), ("tt", 2, own), ("tt_hot", 1, own)]
    with pytest.raises(MeasurementError):
        temperature_lines(found, cal, "tt")
    cal.append(("tt_hot", 2, {key: value for key, value in own.items() if key != "improvement_code15_db"}))
    with pytest.raises(MeasurementError):
        temperature_lines(found, cal, "tt")
    with pytest.raises(MeasurementError):
        temperature_lines(found, cal, "ss_cold")


def test_a_missing_folder_fails_the_temperature_record(tmp_path):
    assert main(["cn_record", "temperature", "tt", str(tmp_path / "find"), str(tmp_path / "cal")]) == 1


def test_the_table_with_its_samples(tmp_path, capsys):
    entries = []
    for corner, best, improvement, samples in (("tt", 16, 36.82, (16, 15, 16)), ("ss_cold_low", 18, 32.57, (18, 19, 17))):
        base = tmp_path / corner / "spec" / "cn_cal"
        (base / corner).mkdir(parents=True)
        (base / corner / "command.log").write_text(cal_log(best, improvement, min(best, 31 - best)))
        write_samples(tmp_path / f"{corner}-samples", "cn_cal", corner,
                      [cal_log(code, improvement - code / 10, min(code, 31 - code)) for code in samples])
        entries.append(f"{corner}={base / corner},{tmp_path / f'{corner}-samples' / 'spec' / 'cn_cal'}")
    assert main(["cn_record", "table", "16"] + entries) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:3] == ["tt 16 36.82 15", "ss_cold_low 18 32.57 13"]
    assert "ss_cold_low code 16: 28.57 dB, 4.00 dB under code 18" in lines
    samples = lines[lines.index("mismatch samples (fixed seeds):") + 2:]
    assert samples == ["tt 1 16 35.22 15", "tt 2 15 35.32 15", "tt 3 16 35.22 15",
                       "ss_cold_low 1 18 30.77 13", "ss_cold_low 2 19 30.67 12", "ss_cold_low 3 17 30.87 14"]

    # a corner without its samples, or without its nominal run, fails
    assert main(["cn_record", "table", "16", entries[0].split(",")[0]]) == 1
    assert main(["cn_record", "table", "16", f"tt={tmp_path / 'absent'},{tmp_path / 'tt-samples' / 'spec' / 'cn_cal'}"]) == 1
    for folder in (tmp_path / "tt-samples" / "spec" / "cn_cal").glob("tt_sample_*"):
        (folder / "command.log").unlink()
        folder.rmdir()
    assert main(["cn_record", "table", "16"] + entries) == 1
