"""Tests for scripts/run_commit.sh in a git repository made for each test."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "run_commit.sh"


def git(repository, *arguments):
    done = subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *arguments],
                          cwd=repository, capture_output=True, text=True, check=True)
    return done.stdout.strip()


def name(folder, top):
    """The script's output from folder, with git kept from looking above top's parent."""
    environment = os.environ | {"GIT_CEILING_DIRECTORIES": str(Path(top).parent)}
    return subprocess.run(["sh", str(SCRIPT)], cwd=folder, capture_output=True, text=True, env=environment)


@pytest.fixture
def repository(tmp_path):
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    for path, text in {"cells/csa.sp": "* csa\n", "benches/gain.sp": "* gain\n", "Makefile": "all:\n",
                       "doc/crossings.rst": "Corner crossings\n", "README.md": "# OLECS\n"}.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    (tmp_path / ".gitignore").write_text("/build/\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_sources_give_the_commit(repository):
    result = name(repository, repository)
    assert result.returncode == 0
    assert result.stdout == git(repository, "rev-parse", "--short", "HEAD") + "\n"


def test_a_changed_source_gives_dirty(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "cells" / "csa.sp").write_text("* csa with another input pair\n")
    assert name(repository, repository).stdout == f"{commit}-dirty\n"


def test_a_staged_or_new_source_gives_dirty(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "benches" / "psrr.sp").write_text("* psrr\n")
    assert name(repository, repository).stdout == f"{commit}-dirty\n"
    git(repository, "add", "benches/psrr.sp")
    assert name(repository, repository).stdout == f"{commit}-dirty\n"


def test_documents_and_build_files_do_not_dirty_a_run(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "doc" / "crossings.rst").write_text("Corner crossings, regenerated\n")
    (repository / "doc" / "scurve.md").write_text("# S-curve\n")
    (repository / "README.md").write_text("# OLECS with results\n")
    (repository / "build").mkdir()
    (repository / "build" / "commit.txt").write_text("abc1234\n")
    assert name(repository, repository).stdout == f"{commit}\n"


def test_a_commit_of_documents_alone_keeps_the_sources_commit(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD")
    (repository / "doc" / "crossings.rst").write_text("Corner crossings, regenerated\n")
    git(repository, "commit", "-q", "-am", "documents")
    assert git(repository, "rev-parse", "--short", "HEAD") != commit
    assert name(repository, repository).stdout == f"{commit}\n"
    (repository / "Makefile").write_text("all: typ\n")
    git(repository, "commit", "-q", "-am", "sources")
    assert name(repository, repository).stdout == git(repository, "rev-parse", "--short", "HEAD") + "\n"


def test_a_subfolder_gives_the_same_name(repository):
    (repository / "cells" / "csa.sp").write_text("* csa with another input pair\n")
    assert name(repository / "doc", repository).stdout == name(repository, repository).stdout


def test_outside_a_repository_fails(tmp_path):
    result = name(tmp_path, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_repository_without_sources_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "notes.md").write_text("# Notes\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "documents only")
    result = name(tmp_path, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
