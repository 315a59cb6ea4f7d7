import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ("pnp_array", "res_array", "cap_array", "mirror", "tsense")

# release path: project path
FILES = {
    "tsense/tsense.gds": "build/gds/tsense.gds",
    "tsense/tsense.lef": "views/tsense.lef",
    "tsense/tsense.sym": "schematic/tsense.sym",
    "tsense/tsense.spice": "build/spice/tsense.spice",
    "tsense/tsense.v": "views/tsense.v",
    "tsense/tsense.lib": "views/tsense.lib",
    "tsense/model/tsense.va": "views/tsense.va",
    "tsense/model/tsense_fit.vams": "views/tsense_fit.vams",
    "tsense/model/tsense.osdi": "build/osdi/tsense.osdi",
}
FOLDERS = {"pastrel": "pastrel", "pastrel/examples": "cells"}


class PackageError(Exception):
    pass


def verdicts(root, configurations=CONFIGURATIONS):
    """Each configuration's verdict from its release run's report, refused unless SIGNOFF PASS at a release."""
    found = {}
    for name in configurations:
        path = Path(root) / "build" / "signoff" / name / "report.json"
        try:
            report = json.loads(path.read_text())
            verdict, release = report["verdict"], report["release"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PackageError(f"{path}: no verdict ({error})") from None
        if verdict != "PASS" or release is not True:
            raise PackageError(f"{path}: {name} is {verdict!r} with release {release!r}, not a release's PASS")
        found[name] = verdict
    return found


def clean_commit(root):
    """The commit of a tree whose tracked files all equal it; a changed tree makes no release."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise PackageError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
        return done.stdout

    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    if changed:
        raise PackageError(f"the tree differs from its commit in {len(changed)} files, first {changed[0][3:]}")
    return git("rev-parse", "--short", "HEAD").strip()


def checksums(folder):
    """SHA-256 of every file under the folder, by path relative to it, in path order."""
    sums = {}
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file():
            sums[path.relative_to(folder).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return sums


def gather(root, out, datasheet):
    """Copies the hand-over files, the library and the datasheet folder into out."""
    root, out = Path(root), Path(out)
    for target, source in FILES.items():
        if not (root / source).is_file():
            raise PackageError(f"no {source}")
        (out / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / source, out / target)
    for target, source in FOLDERS.items():
        if not (root / source).is_dir():
            raise PackageError(f"no folder {source}")
        shutil.copytree(root / source, out / target, ignore=shutil.ignore_patterns("__pycache__"))
    datasheet = Path(datasheet)
    if not (datasheet / "datasheet.md").is_file():
        raise PackageError(f"no datasheet.md in {datasheet}")
    shutil.copytree(datasheet, out / "datasheet")


def manifest(version, commit, found, sums):
    lines = [f"Pastrel {version}", f"commit {commit}", ""]
    lines += [f"signoff/{name}.toml: SIGNOFF {verdict}" for name, verdict in found.items()]
    lines += [""] + [f"{digest}  {path}" for path, digest in sums.items()]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="gathers the release package and its manifest")
    parser.add_argument("--version", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--datasheet", required=True, help="folder that holds the release's datasheet.md and plots")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        commit = clean_commit(ROOT)
        found = verdicts(ROOT)
        if out.exists():
            raise PackageError(f"{out} exists; a release is gathered into a new folder")
        gather(ROOT, out, options.datasheet)
        sums = checksums(out)
    except PackageError as error:
        print(f"package: {error}", file=sys.stderr)
        return 1
    (out / "MANIFEST").write_text(manifest(options.version, commit, found, sums))
    print(f"package: wrote {out} at commit {commit}, {len(sums)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
