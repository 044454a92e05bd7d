# =============================================================================
# test_mismatch.py  Statistics of a mismatch run
# =============================================================================

import pytest

from melquad.mismatch import main, read_figures, summarise

POST = """freq_mhz = {freq}
amplitude_i_mv = {amp}
amplitude_q_mv = {amp}
phase_error_deg = {phase}
imbalance_pct = {imb}
thd_i_pct = {thd}
thd_q_pct = 0.2
settle_us = 5
"""
RUN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
node_i_avg          =  6.020261e-01 from=  6.000000e-05 to=  7.000000e-05
node_i_offset_mv = {off}
node_q_offset_mv = -2.5
"""


def write_sample(bench, index, phase, imb, thd=0.3, off=1.0, started=True):
    folder = bench / f"tt_sample_{index}"
    folder.mkdir(parents=True)
    folder.joinpath("run.log").write_text(RUN.format(off=off))
    if started:
        folder.joinpath("post.log").write_text(
            POST.format(freq=4.0, amp=145, phase=phase, imb=imb, thd=thd))
    return folder


def test_read_figures_takes_name_value_lines_only(tmp_path):
    folder = write_sample(tmp_path / "osc_4m", 1, 0.5, 1.0, off=-3.25)
    figures = read_figures(folder)
    assert figures["node_i_offset_mv"] == -3.25
    assert figures["phase_error_deg"] == 0.5
    assert "node_i_avg" not in figures


def test_three_sigma_of_phase_and_imbalance(tmp_path):
    bench = tmp_path / "osc_4m"
    for index, (phase, imb) in enumerate([(0.1, -1.0), (0.3, 0.0), (0.5, 1.0)], 1):
        write_sample(bench, index, phase, imb)
    summary = summarise(bench)
    assert summary["samples"] == 3 and summary["failed"] == []
    phase_line = summary["lines"][0]
    # mean 0.3, sample sigma 0.2, so 3 sigma reaches 0.9
    assert "mean 0.300, sigma 0.200" in phase_line
    assert "mean + 3 sigma 0.900" in phase_line


def test_thd_over_one_percent_is_counted(tmp_path):
    bench = tmp_path / "osc_1m"
    write_sample(bench, 1, 0.1, 0.0, thd=0.5)
    write_sample(bench, 2, 0.1, 0.0, thd=1.5)
    summary = summarise(bench)
    assert summary["lines"][-1].endswith(": 1")


def test_sample_without_figures_fails_the_run(tmp_path, capsys):
    bench = tmp_path / "osc_4m"
    write_sample(bench, 1, 0.1, 0.0)
    write_sample(bench, 2, 0.1, 0.0, started=False)
    assert main([str(tmp_path), "osc_4m"]) == 1
    assert "no figures: tt_sample_2" in capsys.readouterr().out


def test_missing_bench_folder_fails(tmp_path):
    assert main([str(tmp_path), "osc_4m"]) == 1


def test_bench_folder_without_samples_fails(tmp_path):
    (tmp_path / "osc_4m" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        summarise(tmp_path / "osc_4m")
