import json
import sys

import pytest

import design_state


def tree(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


class TestHash:
    def test_known_tree(self, tmp_path):
        first = tree(tmp_path / "one", {"netlists/a.sp": "x\n", "rtl/b.sv": "y\n"})
        second = tree(tmp_path / "two", {"rtl/b.sv": "y\n", "netlists/a.sp": "x\n"})
        assert design_state.content_hash(first) == design_state.content_hash(second)
        assert design_state.content_hash(first)[1] == 2

    @pytest.mark.parametrize("change", [
        {"netlists/a.sp": "x \n"}, {"netlists/c.sp": ""}, {"rtl/sub/b.sv": "y\n"},
    ])
    def test_any_change_moves_the_hash(self, tmp_path, change):
        base = {"netlists/a.sp": "x\n", "rtl/b.sv": "y\n"}
        before = design_state.content_hash(tree(tmp_path / "base", base))[0]
        changed = dict(base)
        if "rtl/sub/b.sv" in change:
            del changed["rtl/b.sv"]
        changed.update(change)
        assert design_state.content_hash(tree(tmp_path / "changed", changed))[0] != before

    def test_files_outside_the_trees_do_not_count(self, tmp_path):
        root = tree(tmp_path, {"netlists/a.sp": "x\n", "rtl/b.sv": "y\n"})
        before = design_state.content_hash(root)
        tree(root, {"doc/notes.md": "z\n"})
        assert design_state.content_hash(root) == before

    def test_no_design_files_fail(self, tmp_path):
        with pytest.raises(design_state.StampError):
            design_state.content_hash(tmp_path)


class TestRun:
    def root(self, tmp_path):
        root = tree(tmp_path / "project", {"netlists/a.sp": "x\n", "rtl/b.sv": "y\n"})
        (root / "run").mkdir(exist_ok=True)
        return root

    def test_unchanged_design_is_stamped(self, tmp_path):
        root = self.root(tmp_path)
        status = design_state.run(root / "run", [sys.executable, "-c", "print('ok')"], root=root)
        stamp = design_state.read(root / "run")
        assert status == 0
        assert stamp["design_state"] == design_state.content_hash(root)[0]
        assert stamp["exit"] == 0

    def test_failed_command_keeps_its_exit_code(self, tmp_path):
        root = self.root(tmp_path)
        status = design_state.run(root / "run", [sys.executable, "-c", "raise SystemExit(1)"], root=root)
        assert status == 1
        assert design_state.read(root / "run")["exit"] == 1

    def test_design_changed_during_the_run_gets_no_stamp(self, tmp_path):
        root = self.root(tmp_path)
        (root / "run" / design_state.STAMP).write_text("{}")
        edit = f"open({str(root / 'netlists' / 'a.sp')!r}, 'a').write('more\\n')"
        status = design_state.run(root / "run", [sys.executable, "-c", edit], root=root)
        assert status != 0
        assert not (root / "run" / design_state.STAMP).exists()

    def test_failed_command_and_changed_design_keep_the_command_code(self, tmp_path):
        root = self.root(tmp_path)
        edit = f"open({str(root / 'rtl' / 'b.sv')!r}, 'a').write('more\\n'); raise SystemExit(5)"
        assert design_state.run(root / "run", [sys.executable, "-c", edit], root=root) == 5

    def test_log_copies_stdout(self, tmp_path):
        root = self.root(tmp_path)
        design_state.run(root / "run", [sys.executable, "-c", "print('figure = 1')"], log=root / "run" / "out.txt",
                         root=root)
        assert (root / "run" / "out.txt").read_text() == "figure = 1\n"

    def test_command_line_with_log(self, tmp_path, monkeypatch):
        root = self.root(tmp_path)
        monkeypatch.setattr(design_state, "ROOT", root)
        (root / "run").mkdir(exist_ok=True)
        code = design_state.main(["run", str(root / "run"), "--log", str(root / "run" / "out.txt"), "--",
                                  sys.executable, "-c", "print('figure = 2')"])
        assert code == 0
        assert (root / "run" / "out.txt").read_text() == "figure = 2\n"
        assert design_state.read(root / "run")["exit"] == 0

    def test_command_line_without_command_fails(self, tmp_path):
        with pytest.raises(SystemExit):
            design_state.main(["run", str(tmp_path), "--"])


class TestRead:
    def test_missing_stamp_fails(self, tmp_path):
        with pytest.raises(design_state.StampError, match="no design-state stamp"):
            design_state.read(tmp_path)

    @pytest.mark.parametrize("text", ["not json", "[]", '{"design_state": "abc"}', "{}"])
    def test_garbled_stamp_fails(self, tmp_path, text):
        (tmp_path / design_state.STAMP).write_text(text)
        with pytest.raises(design_state.StampError):
            design_state.read(tmp_path)

    def test_good_stamp(self, tmp_path):
        (tmp_path / design_state.STAMP).write_text(json.dumps({"design_state": "f" * 64, "git_commit": None}))
        assert design_state.short(design_state.read(tmp_path)).startswith("ffffffffffff (commit no git")
