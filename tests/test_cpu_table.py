import pytest

from inis_dual import cpu_table


def write_run(root, bench, point, text, log="run.log"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_deck_takes_last_analysis_time():
    text = "Total analysis time (seconds) = 12.5\nNote: done\nTotal analysis time (seconds) = 40.25\n"
    assert cpu_table.run_seconds(text) == pytest.approx(40.25)


def test_command_sums_its_runs():
    text = ("mean_code = 0.25\ncpu: transistor 415.0 s\ncpu: wide/ota1 20.5 s\n"
            "cpu: wide/timing 4.5 s\nTotal analysis time (seconds) = 3\n")
    assert cpu_table.run_seconds(text) == pytest.approx(440.0)


@pytest.mark.parametrize("text", [
    "",
    "supply_mw = 2.0\n",
    "Total analysis time (seconds) = soon\n",
    "Total analysis time (seconds) = -4\n",
    "Total analysis time (seconds) 12\n",
    "cpu: transistor 415.0 s\ncpu: wide/ota1 s\n",
    "cpu: transistor nan s\n",
])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(cpu_table.LogError):
        cpu_table.run_seconds(text)


def test_table_sum_and_longest_in_both_orders(tmp_path):
    write_run(tmp_path, "power", "tt_narrow_0", "Total analysis time (seconds) = 300\n")
    write_run(tmp_path, "power", "tt_narrow_1", "Total analysis time (seconds) = 700\n")
    write_run(tmp_path, "startup", "tt", "Total analysis time (seconds) = 900\n")
    write_run(tmp_path, "startup", "slow_hot", "Total analysis time (seconds) = 100\n")
    table = cpu_table.collect([str(tmp_path)])
    rows = {row[0]: row for row in cpu_table.summary(table)}
    assert rows["power"] == ("power", 2, pytest.approx(1000), pytest.approx(700), "tt_narrow_1")
    assert rows["startup"] == ("startup", 2, pytest.approx(1000), pytest.approx(900), "tt")
    text = cpu_table.format_table(table)
    assert "| all | 4 | 2000 | 900 | |" in text


def test_command_log_is_read(tmp_path):
    folder = write_run(tmp_path, "agreement", "tt_dc_input_0.25_narrow_0", "cpu: transistor 400 s\ncpu: wide/ota1 10 s\n",
                       log="command.log")
    (folder / "transistor").mkdir()
    (folder / "transistor" / "run.log").write_text("Total analysis time (seconds) = 390\n")
    table = cpu_table.collect([str(tmp_path)])
    assert table == {"agreement": [("tt_dc_input_0.25_narrow_0", 410.0)]}


def test_fault_runs_keep_their_path(tmp_path):
    write_run(tmp_path, "ota1_loop", "tt", "Total analysis time (seconds) = 2\n")
    write_run(tmp_path / "faults" / "bias", "ota1_loop", "tt", "Total analysis time (seconds) = 3\n")
    table = cpu_table.collect([str(tmp_path)])
    assert sorted(table["ota1_loop"]) == [("faults/bias/tt", 3.0), ("tt", 2.0)]


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path, "sine", "tt", "Total analysis time (seconds) = 2\n")
    (folder / "run.log").unlink()
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect([str(tmp_path)])


def test_untimed_bench_is_left_out_and_others_still_fail(tmp_path):
    write_run(tmp_path, "logic", "tt", "failures = 0\n")
    write_run(tmp_path, "sine", "tt", "sndr_db = 52\n")
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect([str(tmp_path)], untimed={"logic"})
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect([str(tmp_path)])


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect([str(tmp_path)])
    with pytest.raises(cpu_table.LogError):
        cpu_table.collect([str(tmp_path / "absent")])


def test_main_exit_codes(tmp_path, capsys):
    write_run(tmp_path, "cost", "tt", "Total analysis time (seconds) = 60.8\n")
    assert cpu_table.main([str(tmp_path)]) == 0
    assert "| cost | 1 | 61 | 61 | tt |" in capsys.readouterr().out
    assert cpu_table.main([str(tmp_path / "absent")]) == 1
