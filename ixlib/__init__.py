"""ixlib: SG13G2 Schmitt-trigger and TMR cell library."""

import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_output(path, text):
    """Write a generated view, making its folder, and say where it went."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


class GitError(RuntimeError):
    pass


def git(*words, root=ROOT):
    """stdout of a git command in the project; a git that cannot answer raises, so no run goes unstamped."""
    try:
        process = subprocess.run(["git", *words], cwd=root, text=True, capture_output=True)
    except OSError as error:
        raise GitError(f"git {' '.join(words)}: {error}") from None
    if process.returncode != 0:
        raise GitError(f"git {' '.join(words)}: {process.stderr.strip() or 'failed'}")
    return process.stdout


def run_stamp(command, watched, digits=7):
    """The command, the commit (marked when the watched paths have changes) and the UTC date of a run."""
    commit = git("rev-parse", f"--short={digits}", "HEAD").strip()
    if git("status", "--porcelain", "--", *watched).strip():
        commit += " with uncommitted changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"command": command, "commit": commit, "date": date}
