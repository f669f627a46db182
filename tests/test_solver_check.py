import subprocess

import pytest

from timber_twostep import solver_check

LOG = """conversion at   1645.3 ns: D1  1 D2  47 code   40
conversion at   1845.3 ns: D1 11 D2  46 code  360
cal_conversions = 6.87596
dc_error_lsb = 0
coarse_misses = 0
gain_word = 298
word_error = 0
"""


def test_outcome_reads_conversions_and_figures(tmp_path):
    (tmp_path / "post.log").write_text(LOG)
    (conversions, figures), error = solver_check.outcome(tmp_path)
    assert conversions == [("1", "47", "40"), ("11", "46", "360")]
    assert figures == {"dc_error_lsb": "0", "coarse_misses": "0", "gain_word": "298"}
    assert error == ""


def test_outcome_tells_apart_one_changed_code(tmp_path):
    (tmp_path / "post.log").write_text(LOG)
    first, _ = solver_check.outcome(tmp_path)
    (tmp_path / "post.log").write_text(LOG.replace("D2  46 code  360", "D2  47 code  361"))
    second, _ = solver_check.outcome(tmp_path)
    assert first != second


def test_outcome_fails_on_missing_or_short_logs(tmp_path):
    assert solver_check.outcome(tmp_path)[0] is None
    (tmp_path / "post.log").write_text("gain_word = 298\n")
    assert solver_check.outcome(tmp_path)[0] is None


def test_reference_tree_drops_the_loose_options(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for folder in ("build/gds", "build/cosim"):
        (root / folder).mkdir(parents=True)
    (root / solver_check.DECK).write_text("* harness\n.options reltol=1e-3 chgtol=1e-13\n.param x=1\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(["git", "add", "."], cwd=root, check=True)
    solver_check.reference_tree(root, tmp_path / "tree")
    assert (tmp_path / "tree" / solver_check.DECK).read_text() == "* harness\n.param x=1\n"
    (root / solver_check.DECK).write_text("* harness\n.param x=1\n")
    with pytest.raises(SystemExit):
        solver_check.reference_tree(root, tmp_path / "tree")
