import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from provenance import others_changed, source_commit  # noqa: E402

TOP = Path("/project")


def test_output_alone_is_clean():
    assert not others_changed([" M doc/report.rst", ""], TOP, TOP / "doc" / "report.rst")


def test_another_file_is_dirty_in_either_order():
    output = TOP / "doc" / "report.rst"
    assert others_changed([" M doc/report.rst", " M model/sizing.py"], TOP, output)
    assert others_changed([" M model/sizing.py", " M doc/report.rst"], TOP, output)


def test_nothing_changed_is_clean():
    assert not others_changed([""], TOP, TOP / "doc" / "report.rst")


def test_commit_names_this_checkout():
    commit = source_commit(Path(__file__))
    assert commit.split("-")[0] != "unknown" and len(commit.split("-")[0]) >= 7
