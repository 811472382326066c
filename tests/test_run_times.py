import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_times  # noqa: E402


def make_run(spec, bench, run, start, end, command="run.log.cmd"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    first = folder / command
    first.write_text("ngspice -b run.sp\n")
    os.utime(first, (start, start))
    last = folder / "run.log"
    last.write_text("done\n")
    os.utime(last, (end, end))
    return folder


def test_runs_of_a_bench_add_up(tmp_path):
    make_run(tmp_path, "tc", "tt", 1000, 1010)
    make_run(tmp_path, "tc", "ss_cold", 1000, 1030)
    make_run(tmp_path, "sens", "tt", 2000, 2005)
    times = run_times.bench_times(str(tmp_path))
    assert times["tc"] == (pytest.approx(40.0), 2)
    assert times["sens"] == (pytest.approx(5.0), 1)


def test_a_post_step_is_left_out(tmp_path):
    folder = make_run(tmp_path, "offset", "tt", 1000, 1050)
    post = folder / "post.log.cmd"
    post.write_text("python3 post\n")
    os.utime(post, (1050, 1050))
    (folder / "post.log").write_text("done\n")
    os.utime(folder / "post.log", (1200, 1200))
    assert run_times.bench_times(str(tmp_path))["offset"][0] == pytest.approx(50.0)


def test_a_command_bench_counts_its_command(tmp_path):
    folder = make_run(tmp_path, "model", "tt", 1000, 1100, command="command.log.cmd")
    os.rename(folder / "run.log", folder / "command.log")
    assert run_times.bench_times(str(tmp_path))["model"][0] == pytest.approx(100.0)


def test_a_run_without_its_log_fails(tmp_path):
    folder = make_run(tmp_path, "sens", "tt", 0, 5)
    os.remove(folder / "run.log")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(str(tmp_path))


def test_table_puts_the_longest_first_whichever_the_order(tmp_path):
    make_run(tmp_path, "alpha", "tt", 0, 3)
    make_run(tmp_path, "beta", "tt", 0, 70)
    lines = run_times.table(run_times.bench_times(str(tmp_path))).splitlines()
    assert lines[2].startswith("| beta |")
    assert lines[3].startswith("| alpha |")
    assert lines[-1] == "| all | 2 | 73 |"

    other = tmp_path / "other"
    make_run(other, "alpha", "tt", 0, 70)
    make_run(other, "beta", "tt", 0, 3)
    lines = run_times.table(run_times.bench_times(str(other))).splitlines()
    assert lines[2].startswith("| alpha |")


def test_a_run_without_its_command_line_fails(tmp_path):
    (tmp_path / "sens" / "tt").mkdir(parents=True)
    (tmp_path / "sens" / "tt" / "run.log").write_text("x")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(str(tmp_path))


def test_a_missing_or_empty_spec_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(str(tmp_path / "absent"))
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(str(tmp_path))
    assert run_times.main([str(tmp_path / "absent")]) == 1


def test_shell_times_add_the_shell_and_its_children():
    text = "0m1.500s 0m0.500s\n12m3.000s 1m2.000s\n"
    assert run_times.shell_cpu(text) == pytest.approx(2.0 + 723.0 + 62.0)


def test_garbled_shell_times_fail():
    for text in ["", "0m1.5s 0m0.5s\n", "0m1.5s 0m0.5s\n12m3.0s 1:02\n", "1.5 0.5\n3 4\n"]:
        with pytest.raises(run_times.RunTimeError):
            run_times.shell_cpu(text)
