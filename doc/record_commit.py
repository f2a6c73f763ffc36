import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the generated records themselves do not change a run
RECORDS = ("doc/monte_carlo.md", "doc/trim_mismatch.md", "doc/crossing_yield.md")
UNCOMMITTED = ", with uncommitted changes"
COMMIT = re.compile(rf"[0-9a-f]{{7,40}}({re.escape(UNCOMMITTED)})?")


class CommitError(RuntimeError):
    pass


def describe(root=ROOT, records=RECORDS):
    """The short hash of HEAD, marked when a tracked file other than a record differs from it."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise CommitError(f"git cannot be run: {error}") from None
        if result.returncode != 0:
            raise CommitError(f"git {arguments[0]} failed in {root}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude){record}" for record in records))
    return checked(commit + (UNCOMMITTED if changes.strip() else ""))


def checked(text):
    """The commit text a generator was given, or a CommitError saying what is wrong with it."""
    if text is None or not text.strip():
        raise CommitError("no commit given; pass --commit with the commit the runs were made on "
                          "(make passes the output of doc/record_commit.py)")
    if not COMMIT.fullmatch(text):
        raise CommitError(f"--commit {text!r} is not a short hash, optionally followed by '{UNCOMMITTED}'")
    return text


if __name__ == "__main__":
    try:
        print(describe())
    except CommitError as error:
        sys.exit(f"error: {error}")
