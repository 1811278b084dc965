"""The commit that the generators name, read from a scratch repository."""

import subprocess

import pytest

from layout.plot_layout import LayoutError, checkout


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    # The machine's HOME may hold no git identity, so we give one and an empty HOME.
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.delenv("XDG_CONFIG_HOME", raising=False)
    monkeypatch.setenv("GIT_CONFIG_NOSYSTEM", "1")
    for role in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{role}_NAME", "frost-drive tests")
        monkeypatch.setenv(f"GIT_{role}_EMAIL", "tests@frost-drive.invalid")

    work = tmp_path / "work"
    (work / "cells").mkdir(parents=True)
    (work / "doc" / "plots").mkdir(parents=True)
    (work / "cells" / "frost_drive.sp").write_text(".subckt frost_drive vdd vss\n.ends frost_drive\n")
    (work / "doc" / "datasheet.md").write_text("# frost-drive\n")
    (work / "doc" / "plots" / "step.png").write_bytes(b"step")
    monkeypatch.chdir(work)
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "Cell, datasheet and one plot")
    return work


def head():
    return git("rev-parse", "--short", "HEAD")


def test_clean_tree(repository):
    assert checkout(["doc/datasheet.md"]) == head()


@pytest.mark.parametrize("change", ["edit", "stage", "delete"])
def test_changed_cell_refused(repository, change):
    cell = repository / "cells" / "frost_drive.sp"
    if change == "delete":
        cell.unlink()
    else:
        cell.write_text(".subckt frost_drive vdd vss pd\n.ends frost_drive\n")
    if change == "stage":
        git("add", "cells/frost_drive.sp")
    with pytest.raises(LayoutError, match="cells/frost_drive.sp"):
        checkout(["doc/datasheet.md"])


def test_changed_output_only(repository):
    (repository / "doc" / "datasheet.md").write_text("# frost-drive, rebuilt\n")
    assert checkout([repository / "doc" / "datasheet.md"]) == head()


def test_output_folder(repository):
    (repository / "doc" / "plots" / "step.png").write_bytes(b"step, rebuilt")
    assert checkout(["doc/plots", "doc/layout.png"]) == head()


def test_refusal_names_only_inputs(repository):
    (repository / "doc" / "datasheet.md").write_text("# frost-drive, rebuilt\n")
    (repository / "doc" / "plots" / "step.png").write_bytes(b"step, rebuilt")
    with pytest.raises(LayoutError, match=r"differ from commit \w+: doc/plots/step.png;"):
        checkout(["doc/datasheet.md"])


def test_untracked_file_ignored(repository):
    (repository / "cells" / "scratch.sp").write_text("* not tracked\n")
    assert checkout(["doc/datasheet.md"]) == head()


def test_called_from_a_subfolder(repository, monkeypatch):
    monkeypatch.chdir(repository / "doc")
    (repository / "doc" / "datasheet.md").write_text("# frost-drive, rebuilt\n")
    assert checkout(["datasheet.md"]) == head()
    (repository / "cells" / "frost_drive.sp").write_text("* edited\n")
    with pytest.raises(LayoutError, match="cells/frost_drive.sp"):
        checkout(["datasheet.md"])
