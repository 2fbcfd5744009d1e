import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_summary", ROOT / "scripts/cpu_summary.py")
cpu_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_summary)


def write_log(root, configuration, bench, run, text, name="command.log"):
    folder = root / configuration / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_last_cpu_line_of_each_run(tmp_path):
    write_log(tmp_path, "abitone", "loop", "tt", "cpu_s = 12\nfigure = 3\ncpu_s = 700\n")
    write_log(tmp_path, "abitone", "loop", "slow", "cpu_s = 900.5\n")
    found = cpu_summary.bench_cpu(tmp_path)
    assert found[("abitone", "loop", "tt")] == 700
    assert found[("abitone", "loop", "slow")] == 900.5


def test_run_without_cpu_line_is_listed(tmp_path):
    write_log(tmp_path, "abitone", "logic", "tt", "failures = 0\n")
    assert cpu_summary.bench_cpu(tmp_path) == {("abitone", "logic", "tt"): None}


def test_empty_tree_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_summary.py", str(tmp_path)])
    assert cpu_summary.main() == 1


def test_deck_bench_cpu_from_its_ngspice_log(tmp_path):
    # the shell's figure may follow ngspice's progress line
    write_log(tmp_path, "abitone", "charge_pump", "tt", "Reference value : 2.6e-07\ncpu_s = 41.5\n", "run.log")
    write_log(tmp_path, "abitone", "charge_pump", "tt_vdd_1.14", "Reference value : 2.6e-07cpu_s = 40\n", "run.log")
    write_log(tmp_path, "abitone", "dac", "tt", "iu = 1e-05\n", "run.log")
    found = cpu_summary.bench_cpu(tmp_path)
    assert found[("abitone", "charge_pump", "tt")] == 41.5
    assert found[("abitone", "charge_pump", "tt_vdd_1.14")] is None
    assert found[("abitone", "dac", "tt")] is None


def test_command_log_wins_over_run_log(tmp_path):
    write_log(tmp_path, "abitone", "loop", "tt", "cpu_s = 700\n")
    write_log(tmp_path, "abitone", "loop", "tt", "cpu_s = 3\n", "run.log")
    assert cpu_summary.bench_cpu(tmp_path) == {("abitone", "loop", "tt"): 700}
