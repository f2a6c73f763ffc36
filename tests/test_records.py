import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import record_commit  # noqa: E402
import trim_mismatch_table  # noqa: E402
from record_commit import CommitError  # noqa: E402

RUNS = ROOT / "tests/cases/trim_mismatch"
BAD_COMMITS = [None, "", "  ", "HEAD", "0123ab", "0123ABC", "0123abc dirty", "0123abc, with changes"]


# COMMIT TEXT

@pytest.mark.parametrize("text", ["0123abc", "0123abc, with uncommitted changes", "0123abcd" * 5])
def test_a_short_hash_is_taken(text):
    assert record_commit.checked(text) == text


def test_no_commit_says_so():
    with pytest.raises(CommitError, match="no commit given"):
        record_commit.checked(None)


@pytest.mark.parametrize("text", BAD_COMMITS[3:])
def test_a_garbled_commit_fails(text):
    with pytest.raises(CommitError, match="is not a short hash"):
        record_commit.checked(text)


# COMMIT OF A WORKING TREE

def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost", *arguments],
                          cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "tree"
    (folder / "doc").mkdir(parents=True)
    (folder / "cell.sch").write_text("v {}\n")
    (folder / "doc/monte_carlo.md").write_text("# Monte Carlo\n")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_a_clean_tree_names_its_commit(tree):
    assert record_commit.describe(tree) == git(tree, "rev-parse", "--short", "HEAD")


def test_a_record_or_an_untracked_file_leaves_the_tree_clean(tree):
    (tree / "doc/monte_carlo.md").write_text("# Monte Carlo, rerun\n")
    (tree / "notes.txt").write_text("scratch\n")
    assert record_commit.describe(tree) == git(tree, "rev-parse", "--short", "HEAD")


def test_an_edited_tracked_file_is_marked(tree):
    (tree / "cell.sch").write_text("v {} edited\n")
    commit = git(tree, "rev-parse", "--short", "HEAD")
    assert record_commit.describe(tree) == f"{commit}, with uncommitted changes"


def test_a_tree_outside_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    with pytest.raises(CommitError, match="git rev-parse failed"):
        record_commit.describe(tmp_path)


def test_the_script_stops_outside_git(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    (tmp_path / "doc").mkdir()
    shutil.copy(ROOT / "doc/record_commit.py", tmp_path / "doc")
    result = subprocess.run([sys.executable, str(tmp_path / "doc/record_commit.py")], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "error: git rev-parse failed" in result.stderr


@pytest.mark.parametrize("target, generator", [("mc", "doc/monte_carlo_table.py"),
                                               ("trim-mismatch", "doc/trim_mismatch_table.py"),
                                               ("crossing-yield", "doc/trim_mismatch_table.py")])
def test_each_record_target_takes_the_commit_before_its_run(target, generator):
    text = (ROOT / "Makefile").read_text()
    assert "COMMIT := commit=$$($(PYTHON) doc/record_commit.py) || exit 1\n" in text
    recipe = text[text.index(f"\n{target}:") + 1:]
    recipe = recipe[:recipe.index("\n\n")].splitlines()
    assert recipe[1] == "\t$(COMMIT); \\"
    assert "$(RECORDS)" in recipe[2]
    call = " ".join(recipe[recipe.index(next(line for line in recipe if generator in line)):])
    assert '--commit "$$commit"' in call


# TRIM SEARCH RECORD

def test_the_trim_record_names_its_commit_and_every_sample():
    text = trim_mismatch_table.render([RUNS], "0123abc")
    assert text.startswith("# Trim search over mismatch\n")
    assert f"Run folders: `{RUNS}`, every run made on commit 0123abc.\n" in text
    assert ("| ss_cold | 1 | -6.9% | 21 | 124.1 / 126.2 / 125.4 | 993.1 / 1009.5 / 1003.3 | within 7% |\n"
            in text)
    assert ("| ss_cold | 2 | +14.3% |  |  |  | stopped: trim search ended at code 0 with the full scale "
            "still 2.1% high |\n" in text)
    assert text.endswith("- ss_cold: 1 of 2 samples within 7% after the trim.\n")


def test_the_crossing_record_is_titled_for_its_target():
    text = trim_mismatch_table.render([RUNS], "0123abc, with uncommitted changes", target="crossing-yield")
    assert text.startswith("# Trim search over mismatch at the crossings\n")
    assert "every run made on commit 0123abc, with uncommitted changes.\n" in text


def run_table(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc/trim_mismatch_table.py"), *arguments],
                          capture_output=True, text=True)


def test_the_trim_script_writes_the_record():
    result = run_table("--target=crossing-yield", "--commit", "0123abc", str(RUNS))
    assert result.returncode == 0, result.stderr
    assert result.stdout == trim_mismatch_table.render([RUNS], "0123abc", target="crossing-yield")


@pytest.mark.parametrize("commit", BAD_COMMITS)
def test_the_trim_script_stops_without_a_good_commit(commit):
    result = run_table(*([] if commit is None else ["--commit", commit]), str(RUNS))
    assert result.returncode != 0 and result.stdout == ""
    assert "error: " in result.stderr and "commit" in result.stderr


def test_the_trim_script_stops_on_an_empty_folder(tmp_path):
    result = run_table("--commit", "0123abc", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert f"error: no trim_mismatch runs under {tmp_path}" in result.stderr
