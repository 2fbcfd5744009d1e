import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_summary", ROOT / "scripts/cpu_summary.py")
cpu_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_summary)


def write_log(root, configuration, bench, run, text):
    folder = root / configuration / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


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
