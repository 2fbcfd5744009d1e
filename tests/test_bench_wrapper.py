import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from simrun.bench import run_bench, simulator_cpu  # noqa: E402
from simrun.spice import SimError  # noqa: E402


def test_failures_exit_one_with_the_bench_name(capsys):
    for error in (SimError("no operating point"), MeasureError("no crossing"), OSError("no file"), KeyError("beta")):
        def main(error=error):
            raise error
        with pytest.raises(SystemExit) as stop:
            run_bench(main, "model bench")
        assert stop.value.code == 1
        assert capsys.readouterr().err.startswith("model bench failed after ")


def test_a_passing_main_returns_and_other_errors_pass_through():
    ran = []
    run_bench(lambda: ran.append(1), "model bench")
    assert ran == [1]

    def broken():
        raise ZeroDivisionError
    with pytest.raises(ZeroDivisionError):
        run_bench(broken, "model bench")


def test_simulator_cpu_is_a_count_of_seconds():
    assert simulator_cpu() >= 0
