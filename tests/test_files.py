import os
import pathlib

import pytest

from kumo import files
from kumo.files import OutputError, Outputs, folder


def test_a_batch_writes_every_file_and_replaces_old_ones(tmp_path):
    (tmp_path / "old.txt").write_text("old\n")
    with Outputs() as outputs:
        place = outputs.folder(tmp_path / "new" / "deeper", "--out")
        outputs.add(tmp_path / "old.txt", "new\n")
        outputs.add(place / "a.txt", writer=lambda path: open(path, "w").write("a\n"))
        assert not (place / "a.txt").exists()
        written = outputs.commit()
    assert written == [tmp_path / "old.txt", place / "a.txt"]
    assert (tmp_path / "old.txt").read_text() == "new\n" and (place / "a.txt").read_text() == "a\n"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["a.txt", "deeper", "new", "old.txt"]


def test_a_failed_run_removes_the_folders_it_made_and_no_other(tmp_path):
    (tmp_path / "kept").mkdir()
    with pytest.raises(SystemExit):
        with Outputs() as outputs:
            outputs.folder(tmp_path / "kept", "--a")
            outputs.folder(tmp_path / "made" / "below", "--b")
            outputs.add(tmp_path / "made" / "below" / "x.txt", "x\n")
            raise SystemExit("stop")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept"]


def test_a_writer_that_fails_leaves_every_file_as_it_was(tmp_path):
    (tmp_path / "first.txt").write_text("old\n")

    def broken(path):
        raise RuntimeError("no room")

    with pytest.raises(OutputError, match="second.txt: cannot write it \\(no room\\)"):
        with Outputs() as outputs:
            outputs.add(tmp_path / "first.txt", "new\n")
            outputs.add(tmp_path / "second.txt", writer=broken)
            outputs.commit()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.txt"]
    assert (tmp_path / "first.txt").read_text() == "old\n"


def test_a_rename_that_fails_puts_back_the_files_already_replaced(tmp_path, monkeypatch):
    for name in ("first.txt", "second.txt"):
        (tmp_path / name).write_text("old\n")
    real, failed = os.replace, []

    def failing(source, target):
        # the first move of a new file onto second.txt fails; putting the old one back works
        if pathlib.Path(target).name == "second.txt" and not failed:
            failed.append(target)
            raise PermissionError(13, "Permission denied", str(target))
        return real(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    with Outputs() as outputs:
        outputs.add(tmp_path / "first.txt", "new\n")
        outputs.add(tmp_path / "second.txt", "new\n")
        with pytest.raises(OutputError, match="second.txt: cannot write it \\(Permission denied\\)"):
            outputs.commit()
    assert [(tmp_path / name).read_text() for name in ("first.txt", "second.txt")] == ["old\n", "old\n"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.txt", "second.txt"]


def test_a_target_in_the_way_is_refused_before_anything_is_written(tmp_path):
    (tmp_path / "taken.txt").mkdir()
    with Outputs() as outputs:
        with pytest.raises(OutputError, match="taken.txt is in the way"):
            outputs.target(tmp_path / "taken.txt")
        with pytest.raises(OutputError, match="taken.txt is in the way"):
            outputs.add(tmp_path / "taken.txt", "x\n")
        outputs.add(tmp_path / "free.txt", "x\n")
        with pytest.raises(OutputError, match="written twice"):
            outputs.add(tmp_path / "free.txt", "y\n")


@pytest.mark.parametrize("value, words", [("", "an empty path names no folder"), (None, "an empty path"),
                                          ("/proc/kumo-out", "/proc/kumo-out: cannot write there")])
def test_a_folder_that_cannot_be_made_is_named(value, words):
    with pytest.raises(OutputError, match=words):
        folder(value, "--out")


def test_a_folder_below_a_file_is_refused_and_leaves_nothing(tmp_path):
    (tmp_path / "file").write_text("")
    made = []
    with pytest.raises(OutputError, match="file/below: cannot write there"):
        folder(tmp_path / "file" / "below", "--out", made)
    assert made == [] and sorted(path.name for path in tmp_path.iterdir()) == ["file"]


# MODES follow the umask, as files that open() makes do
@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o002, 0o664), (0o077, 0o600), (0o000, 0o666)])
def test_written_files_take_the_umask(tmp_path, mask, mode):
    before = os.umask(mask)
    try:
        assert files.umask() == mask
        with Outputs() as outputs:
            outputs.add(tmp_path / "text.txt", "text\n")
            outputs.add(tmp_path / "written.txt", writer=lambda path: pathlib.Path(path).write_text("w\n"))
            outputs.commit()
        files.write_whole(tmp_path / "whole.txt", "whole\n")
        open(tmp_path / "plain.txt", "w").close()
    finally:
        os.umask(before)
    modes = {path.name: path.stat().st_mode & 0o777 for path in tmp_path.iterdir()}
    assert modes == dict.fromkeys(["text.txt", "written.txt", "whole.txt", "plain.txt"], mode)


def test_a_replaced_file_takes_the_umask_not_its_old_mode(tmp_path):
    (tmp_path / "old.txt").write_text("old\n")
    (tmp_path / "old.txt").chmod(0o600)
    before = os.umask(0o022)
    try:
        files.write_whole(tmp_path / "old.txt", "new\n")
    finally:
        os.umask(before)
    assert (tmp_path / "old.txt").stat().st_mode & 0o777 == 0o644
