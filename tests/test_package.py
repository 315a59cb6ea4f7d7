import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "views"))

import package  # noqa: E402
from package import PackageError  # noqa: E402


def write_report(root, name, verdict="PASS", release=True, text=None):
    path = root / "build" / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text is not None else json.dumps({"verdict": verdict, "release": release}))


# VERDICTS

def test_verdicts_of_release_runs(tmp_path):
    for name in ("mirror", "tsense"):
        write_report(tmp_path, name)
    assert package.verdicts(tmp_path, ("mirror", "tsense")) == {"mirror": "PASS", "tsense": "PASS"}


@pytest.mark.parametrize("verdict, release", [("PASS", False), ("OPEN", True), ("FAIL", True), ("PASS", None)])
def test_a_run_that_is_no_release_pass_is_refused(tmp_path, verdict, release):
    write_report(tmp_path, "mirror")
    write_report(tmp_path, "tsense", verdict, release)
    with pytest.raises(PackageError, match="tsense is"):
        package.verdicts(tmp_path, ("mirror", "tsense"))


@pytest.mark.parametrize("text", ["", "{", '{"verdict": "PASS"}', "[]"])
def test_a_missing_or_garbled_report_is_refused(tmp_path, text):
    with pytest.raises(PackageError, match="no verdict"):
        package.verdicts(tmp_path, ("tsense",))
    write_report(tmp_path, "tsense", text=text)
    with pytest.raises(PackageError, match="no verdict"):
        package.verdicts(tmp_path, ("tsense",))


# FILES

def test_checksums_by_hand_in_path_order(tmp_path):
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "z.txt").write_bytes(b"abc")
    (tmp_path / "a.txt").write_bytes(b"")
    sums = package.checksums(tmp_path)
    assert list(sums) == ["a.txt", "b/z.txt"]
    assert sums["b/z.txt"] == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    assert sums["a.txt"] == hashlib.sha256(b"").hexdigest()


def test_manifest_names_the_commit_and_each_verdict():
    text = package.manifest("1.0", "abc1234", {"tsense": "PASS"}, {"tsense/tsense.v": "00ff"})
    assert text.splitlines() == ["Pastrel 1.0", "commit abc1234", "", "signoff/tsense.toml: SIGNOFF PASS", "",
                                 "00ff  tsense/tsense.v"]


def fake_project(root):
    for source in package.FILES.values():
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text(source)
    for source in package.FOLDERS.values():
        (root / source).mkdir(exist_ok=True)
        (root / source / "one.txt").write_text(source)
    (root / "sheet").mkdir()
    (root / "sheet" / "datasheet.md").write_text("# tsense datasheet\n")


def test_gather_copies_every_view_the_library_and_the_datasheet(tmp_path):
    fake_project(tmp_path)
    package.gather(tmp_path, tmp_path / "out", tmp_path / "sheet")
    sums = package.checksums(tmp_path / "out")
    assert set(package.FILES) <= set(sums)
    assert {"pastrel/one.txt", "pastrel/examples/one.txt", "datasheet/datasheet.md"} <= set(sums)


@pytest.mark.parametrize("missing", ["views/tsense.v", "build/osdi/tsense.osdi", "sheet/datasheet.md", "cells"])
def test_gather_refuses_a_missing_part(tmp_path, missing):
    fake_project(tmp_path)
    path = tmp_path / missing
    if path.is_dir():
        for child in path.iterdir():
            child.unlink()
        path.rmdir()
    else:
        path.unlink()
    with pytest.raises(PackageError, match="no "):
        package.gather(tmp_path, tmp_path / "out", tmp_path / "sheet")


# COMMIT

def test_a_changed_tree_makes_no_release(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                       cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "file.txt").write_text("one\n")
    git("add", "file.txt")
    git("commit", "-qm", "one")
    assert len(package.clean_commit(tmp_path)) >= 7
    (tmp_path / "file.txt").write_text("two\n")
    with pytest.raises(PackageError, match="differs from its commit in 1 files, first file.txt"):
        package.clean_commit(tmp_path)


def test_outside_a_repository_fails(tmp_path):
    with pytest.raises(PackageError, match="git status"):
        package.clean_commit(tmp_path)
