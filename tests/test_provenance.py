"""The commit and the changed inputs that records name."""

import subprocess

from keesar.provenance import checkout


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def test_changed_inputs_of_a_tree(tmp_path):
    git(tmp_path, "init", "-q")
    for name in ("kept.sp", "edited.sp"):
        (tmp_path / name).write_text("* deck\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=keesar", "-c", "user.email=keesar@localhost", "commit", "-qm", "decks")
    (tmp_path / "edited.sp").write_text("* deck, changed\n")
    (tmp_path / "new.sp").write_text("* new deck\n")

    state = checkout(folder=tmp_path)
    assert len(state.commit) >= 7
    assert state.changed == ["edited.sp", "new.sp"]
    assert checkout(["kept.sp"], tmp_path).changed == []
    assert checkout(["edited.sp", "kept.sp"], tmp_path).changed == ["edited.sp"]
    assert checkout(folder=tmp_path, untracked=False).changed == ["edited.sp"]


def test_a_folder_outside_git(tmp_path):
    folder = tmp_path / "loose"
    folder.mkdir()
    assert checkout(folder=folder) is None
