"""Scratch copies of the checkout with one planted fault applied (issue 41).

A planted fault is a patch under ``faults/`` (first lines: ``Deliberate test bug: ...`` and
``Caught by: ...``); the product carries no switch for it. :func:`planted` copies the checkout's
files (tracked and untracked, not ignored) into ``build/faults/<name>/tree``, makes the copy a git
repository of its own and applies the patch there with ``git apply --check`` then ``git apply``;
a patch that no longer applies is an error naming it. Commands run in the copy with :func:`env`:
its own ``arquel`` package first on ``PYTHONPATH`` (the venv's editable install points at the
checkout), the checkout's venvs linked in, and the checkout's result store (``mk/cached.sh``) so
a layout with the same bytes is checked once whichever copy asks.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "faults"
WORK = ROOT / "build" / "faults"
HEADER = ("Deliberate test bug:", "Caught by:")


class FaultError(RuntimeError):
    """A planted fault could not be built (the message names the patch and the step)."""


def header(patch: Path) -> dict[str, str]:
    """The patch's first two lines: ``bug`` (what it breaks) and ``caught_by`` (the check and the
    failure expected). Raises FaultError when either is missing or out of place."""
    lines = Path(patch).read_text().splitlines()
    for k, (want, line) in enumerate(zip(HEADER, lines[:2] + ["", ""])):
        if not line.startswith(want) or not line[len(want):].strip():
            raise FaultError(f"{patch}: line {k + 1} must start with {want!r} and say it (got {line!r})")
    return {"bug": lines[0][len(HEADER[0]):].strip(), "caught_by": lines[1][len(HEADER[1]):].strip()}


def _files(root: Path) -> list[str]:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=root,
                         capture_output=True, check=True).stdout.decode()
    return [f for f in out.split("\0") if f and (root / f).is_file()]


def copy_tree(dest: Path, root: Path = ROOT) -> Path:
    """A fresh copy of *root*'s files in *dest* (removed first), a git repository of its own with
    one commit (so ``git apply`` resolves paths against it, never against the checkout), and the
    checkout's ``.venv`` and ``build/kpex-venv`` linked in."""
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    for f in _files(root):
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, dest / f)
    g = ["git", "-c", "user.name=arquel", "-c", "user.email=arquel@localhost"]
    for cmd in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "scratch copy"]):
        subprocess.run(g + cmd, cwd=dest, check=True, capture_output=True)
    for link in (".venv", "build/kpex-venv"):
        if (root / link).exists():
            (dest / link).parent.mkdir(parents=True, exist_ok=True)
            (dest / link).symlink_to(root / link)
    return dest


def apply_patch(tree: Path, patch: Path) -> None:
    """``git apply --check`` then ``git apply`` of *patch* in *tree*; FaultError naming the patch
    and git's words when it does not apply (a fault that no longer applies fails the run)."""
    header(patch)
    for args in (["--check"], []):
        r = subprocess.run(["git", "apply", *args, str(Path(patch).resolve())], cwd=tree,
                           capture_output=True, text=True)
        if r.returncode:
            raise FaultError(f"{Path(patch).name}: does not apply to this checkout "
                             f"(git apply {' '.join(args)}): {r.stderr.strip()}")


def planted(name: str, patches: list[Path] | tuple = (), work: Path = WORK) -> Path:
    """``<work>/<name>/tree``: a scratch copy with *patches* applied in order (none: the clean
    copy the same checks must pass on)."""
    tree = copy_tree(Path(work) / name / "tree")
    for p in patches:
        apply_patch(tree, FAULTS / p if not Path(p).is_absolute() else Path(p))
    return tree


def env(tree: Path) -> dict[str, str]:
    """Environment of a command run in *tree*: its own package first on PYTHONPATH, the
    checkout's result store for DRC/LVS/extraction runs."""
    return dict(os.environ, PYTHONPATH=str(tree), ARQUEL_CACHE=os.environ.get("ARQUEL_CACHE", str(ROOT / "build" / "cache")))


def run(tree: Path, cmd: list[str], log: Path | None = None) -> subprocess.CompletedProcess:
    """*cmd* in *tree* with :func:`env`; its output also written to *log* when given."""
    r = subprocess.run(cmd, cwd=tree, env=env(tree), capture_output=True, text=True)
    if log is not None:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        Path(log).write_text(f"$ {' '.join(cmd)}\n(exit {r.returncode})\n{r.stdout}\n{r.stderr}")
    return r
