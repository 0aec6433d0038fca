# =============================================================================
# test_benchruns.py              figures past signoff sim's list, from the log
# =============================================================================

import pytest

import benchruns

LOG = "alpha = 1.000000e+00\nbeta = 2.000000e+00\ngamma = 3.000000e+00\n"


def run_folder(root, log_name):
    folder = root / "tt"
    folder.mkdir()
    (folder / log_name).write_text(LOG)
    return root


@pytest.mark.parametrize("log_name", ["run.log", "command.log"])
def test_elided_figures_from_the_log(tmp_path, log_name):
    root = run_folder(tmp_path, log_name)
    figures = benchruns.complete({"alpha": 1.0}, 2, root, "tt")
    assert figures == {"alpha": 1.0, "beta": 2.0, "gamma": 3.0}


def test_no_log_is_unreadable(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(benchruns.Unreadable):
        benchruns.complete({"alpha": 1.0}, 2, tmp_path, "tt")


def test_listed_figure_differs_from_the_log(tmp_path):
    root = run_folder(tmp_path, "command.log")
    with pytest.raises(benchruns.Unreadable):
        benchruns.complete({"alpha": 1.5}, 2, root, "tt")
