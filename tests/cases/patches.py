"""Apply a planted-fault patch (a unified diff under tests/faults/) to a copy of a text (the
tests' own tool: the patches are the planted bugs, this module is none).

Strict: every hunk's context and removed lines must match the text exactly at the hunk's
line (no fuzz, no offset); a patch that no longer applies raises PatchError, so the test
that uses it fails instead of running on an unplanted copy. Text before the first `---`
line is the patch's own description (its first line says it is a deliberate test bug).

Every planted file applied in a test run is listed (record): the file $ICICLE_FAULT_LOG
names, which tests/conftest.py sets; tests/test_run_end.py fails on a file of the fixed list
(tests/test_faults.py) that no test applied.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

FAULT_LOG = "ICICLE_FAULT_LOG"

MARK = "DELIBERATE TEST BUG"
_HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


class PatchError(ValueError):
    """The patch is malformed, lacks its marking, or does not apply to the text."""


def hunks(patch: str) -> list[tuple[int, list[str], list[str]]]:
    """[(first old line, 1-based; old lines; new lines)] of a one-file unified diff."""
    lines = patch.splitlines()
    if not lines or MARK not in lines[0]:
        raise PatchError(f"the patch's first line does not say '{MARK}'")
    try:
        i = next(n for n, ln in enumerate(lines) if ln.startswith("--- "))
    except StopIteration:
        raise PatchError("no '---' line: not a unified diff") from None
    if i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
        raise PatchError("no '+++' line after '---'")
    out = []
    n = i + 2
    while n < len(lines):
        m = _HUNK.match(lines[n])
        if not m:
            raise PatchError(f"line {n + 1}: expected a hunk header, got {lines[n]!r}")
        old_len = int(m.group(2) or 1)
        new_len = int(m.group(4) or 1)
        old, new = [], []
        n += 1
        while n < len(lines) and not lines[n].startswith("@@"):
            ln = lines[n]
            tag, body = ln[:1], ln[1:]
            if tag == " ":
                old.append(body)
                new.append(body)
            elif tag == "-":
                old.append(body)
            elif tag == "+":
                new.append(body)
            elif ln.startswith("\\"):
                pass
            else:
                raise PatchError(f"line {n + 1}: not a diff line: {ln!r}")
            n += 1
        if (len(old), len(new)) != (old_len, new_len):
            raise PatchError(f"hunk at old line {m.group(1)}: {len(old)}/{len(new)} lines, "
                             f"header says {old_len}/{new_len}")
        out.append((int(m.group(1)), old, new))
    if not out:
        raise PatchError("the patch has no hunk")
    return out


def header_value(patch: str | Path, key: str) -> str:
    """The value of a 'Key: value' line in a patch's description (before its '---' line)."""
    text = patch.read_text() if isinstance(patch, Path) else patch
    head = text.split("\n--- ", 1)[0]
    m = re.search(rf"^{re.escape(key)}:\s*(\S+)\s*$", head, re.M)
    if not m:
        raise PatchError(f"no '{key}:' line in the patch's description")
    return m.group(1)


def record(path: Path) -> None:
    """List a planted file as applied in this run (module doc)."""
    log = os.environ.get(FAULT_LOG)
    if log:
        with open(log, "a") as f:
            f.write(f"{Path(path).resolve()}\n")


def apply(patch: str | Path, text: str) -> str:
    """`text` with the patch applied (see module doc); the text's final newline kept. A patch
    given as a file is listed as applied (record) once every hunk applied."""
    path = patch if isinstance(patch, Path) else None
    if path is not None:
        patch = path.read_text()
    src = text.splitlines()
    res: list[str] = []
    pos = 0
    for start, old, new in hunks(patch):
        k = start - 1
        if k < pos or src[k:k + len(old)] != old:
            got = src[k:k + len(old)]
            raise PatchError(f"hunk at line {start} does not apply: expected {old!r}, "
                             f"found {got!r}")
        res += src[pos:k] + new
        pos = k + len(old)
    res += src[pos:]
    if path is not None:
        record(path)
    return "\n".join(res) + ("\n" if text.endswith("\n") else "")
