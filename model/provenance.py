import subprocess
from pathlib import Path


def others_changed(status_lines, top, output):
    """True when git's short status names a tracked file other than the output."""
    return any(line.strip() and Path(top, line[3:]).resolve() != Path(output).resolve() for line in status_lines)


def source_commit(output):
    """The commit the sources are at, marked dirty when a tracked file other than the output differs."""
    folder = Path(__file__).resolve().parent

    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    top = git("rev-parse", "--show-toplevel").strip()
    changed = git("status", "--porcelain", "--untracked-files=no").split("\n")
    return head + ("-dirty" if others_changed(changed, top, output) else "")
