import os

from scripts.cpu_table import main, runs_of, table


def make_run(root, parts, seconds, deck="run.sp", log="run.log"):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    deck, log = folder / deck, folder / log
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_known_times(tmp_path):
    make_run(tmp_path, ["spec", "modulator", "tt"], 600)
    make_run(tmp_path, ["spec", "modulator", "ff_cold"], 900)
    make_run(tmp_path, ["spec", "offset", "tt_sample_1"], 12)
    make_run(tmp_path, ["faults", "ota1_long_cascode", "run", "spec", "loop1", "tt"], 30)
    found = runs_of(tmp_path)
    assert sorted(found["spec"]["modulator"]) == [(600, "tt"), (900, "ff_cold")]
    assert found["faults"]["loop1"] == [(30, "ota1_long_cascode tt")]
    text = table(found)
    assert "| modulator | 2 | 600 to 900 | ff_cold | 25.0 |" in text
    assert "| loop1 (fault reruns) | 1 | 30 to 30 | ota1_long_cascode tt | 0.5 |" in text
    assert text.endswith("| total | | | | 25.7 |")


def test_run_without_log_is_left_out_and_empty_folder_fails(tmp_path):
    folder = tmp_path / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    assert main(["cpu_table", str(tmp_path)]) == 1


def test_command_bench_and_post_time(tmp_path):
    make_run(tmp_path, ["spec", "model", "tt"], 90, deck="header.spice", log="command.log")
    make_run(tmp_path, ["spec", "trim", "ss_cold_sample_1"], 20)
    post = tmp_path / "spec" / "trim" / "ss_cold_sample_1" / "post.log"
    post.write_text("post\n")
    os.utime(post, (1025, 1025))
    found = runs_of(tmp_path)
    assert found["spec"]["model"] == [(90, "tt")]
    assert found["spec"]["trim"] == [(25, "ss_cold_sample_1")]


def test_printed_cpu_seconds_replace_the_span(tmp_path):
    make_run(tmp_path, ["spec", "modulator", "tt"], 600, deck="header.spice", log="command.log")
    log = tmp_path / "spec" / "modulator" / "tt" / "command.log"
    log.write_text("transient_seconds = 590\ncpu_seconds = 700.5\n")
    os.utime(log, (1600, 1600))
    make_run(tmp_path, ["spec", "model", "tt"], 90, deck="header.spice", log="command.log")
    found = runs_of(tmp_path)
    assert found["spec"]["modulator"] == [(700.5, "tt")]
    assert found["spec"]["model"] == [(90, "tt")]
