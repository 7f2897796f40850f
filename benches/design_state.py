#!/usr/bin/env python3
"""Design-state stamp of a run: a content hash of netlists/ and rtl/, taken before and after the run."""

import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TREES = ("netlists", "rtl")
STAMP = "design_state.json"


class StampError(Exception):
    pass


def content_hash(root=ROOT, trees=TREES):
    """sha256 over every file's relative path and bytes, in sorted order; returns (hash, file count)."""
    files = sorted(path for tree in trees if (Path(root) / tree).is_dir()
                   for path in (Path(root) / tree).rglob("*") if path.is_file())
    if not files:
        raise StampError(f"no files under {', '.join(trees)} in {root}")
    digest = hashlib.sha256()
    for path in files:
        name = path.relative_to(root).as_posix().encode()
        data = path.read_bytes()
        digest.update(len(name).to_bytes(8, "big") + name + len(data).to_bytes(8, "big") + data)
    return digest.hexdigest(), len(files)


def git(root, *arguments):
    if shutil.which("git") is None:
        return None
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else None


def take(root=ROOT):
    """The stamp as a dict. Git is recorded for the reader only: the hash alone decides."""
    state, count = content_hash(root)
    commit = git(root, "rev-parse", "HEAD")
    status = git(root, "status", "--porcelain")
    design_status = git(root, "status", "--porcelain", "--", *TREES)
    return {
        "design_state": state,
        "files": count,
        "trees": list(TREES),
        "git_commit": commit.strip() if commit else None,
        "git_clean": None if status is None else status.strip() == "",
        "design_clean": None if design_status is None else design_status.strip() == "",
    }


def read(folder):
    """The stamp of a run folder; a missing or garbled stamp raises StampError."""
    path = Path(folder) / STAMP
    try:
        stamp = json.loads(path.read_text())
    except FileNotFoundError:
        raise StampError(f"{path}: no design-state stamp, so the run's design is unknown") from None
    except (OSError, ValueError) as error:
        raise StampError(f"{path}: unreadable stamp ({error})") from None
    if not isinstance(stamp, dict) or not isinstance(stamp.get("design_state"), str) or len(stamp["design_state"]) != 64:
        raise StampError(f"{path}: the stamp holds no design_state hash")
    return stamp


def short(stamp):
    commit = (stamp.get("git_commit") or "no git")[:7]
    clean = {True: "clean", False: "uncommitted changes", None: "git state unknown"}[stamp.get("git_clean")]
    return f"{stamp['design_state'][:12]} (commit {commit}, {clean})"


def run(folder, command, log=None, root=ROOT):
    """Run command, then stamp folder if netlists/ and rtl/ did not change meanwhile; returns an exit code.

    The folder's old stamp is removed first, so that a failed or mixed run never leaves one beside its report.
    The command's own exit code is returned whenever it failed, so a stamp never hides a failed run.
    """
    folder = Path(folder)
    (folder / STAMP).unlink(missing_ok=True)
    before = take(root)
    if log is None:
        status = subprocess.run(command, cwd=root).returncode
    else:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, text=True)
            for line in process.stdout:
                sys.stdout.write(line)
                handle.write(line)
            status = process.wait()
    after = take(root)
    if after["design_state"] != before["design_state"]:
        print(f"design_state: netlists/ or rtl/ changed during the run ({before['design_state'][:12]} before, "
              f"{after['design_state'][:12]} after), so {folder} gets no stamp", file=sys.stderr)
        return status or 3
    if not folder.is_dir():
        print(f"design_state: the run left no folder {folder}", file=sys.stderr)
        return status or 3
    before["command"] = " ".join(command)
    before["run"] = folder.as_posix()
    before["exit"] = status
    (folder / STAMP).write_text(json.dumps(before, indent=1) + "\n")
    print(f"design_state: {folder} stamped {short(before)}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("show", help="print the stamp of the work tree")
    wrap = commands.add_parser("run", help="run a command and stamp its run folder")
    wrap.add_argument("folder", help="the run folder that the stamp goes into")
    wrap.add_argument("--log", help="copy the command's stdout to this file as well")
    # the command follows "--"; argparse's REMAINDER would also swallow options given before it
    arguments = sys.argv[1:] if argv is None else list(argv)
    split = arguments.index("--") if "--" in arguments else len(arguments)
    args = parser.parse_args(arguments[:split])
    if args.action == "show":
        print(json.dumps(take(), indent=1))
        return 0
    command = arguments[split + 1:]
    if not command:
        parser.error("run needs a command after --")
    return run(args.folder, command, args.log, root=ROOT)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StampError as error:
        print(f"design_state: {error}", file=sys.stderr)
        sys.exit(2)
