"""`make help` lists every target of the Makefile's .PHONY list, one line each, and nothing
else. Planted on a copy of the Makefile: a target's note removed (missing from the list), a
.PHONY target without a rule line, a noted target not in .PHONY (each must be named)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"


def phony(makefile: Path) -> set[str]:
    """The .PHONY targets as make expands them (variables included)."""
    out = subprocess.run(["make", "-pRrq", "-f", str(makefile), "-C", str(makefile.parent),
                          ".make-help-none"], capture_output=True, text=True).stdout
    lines = [ln for ln in out.splitlines() if ln.startswith(".PHONY:")]
    assert len(lines) == 1, lines
    return set(lines[0].split(":", 1)[1].split())


def listed(makefile: Path) -> list[str]:
    """The targets `make help` prints, in order (first word of each line)."""
    res = subprocess.run(["make", "-s", "-f", str(makefile), "-C", str(makefile.parent),
                          "help"], capture_output=True, text=True, check=True)
    lines = [ln for ln in res.stdout.splitlines() if ln.strip()]
    for ln in lines:
        assert re.match(r"^  \S+\s+\S", ln), f"not 'target  description': {ln!r}"
    return [ln.split()[0] for ln in lines]


def help_mismatches(makefile: Path) -> list[str]:
    ph, ls = phony(makefile), listed(makefile)
    out = [f"'{t}' listed twice" for t in sorted({t for t in ls if ls.count(t) > 1})]
    out += [f"'{t}' in .PHONY, missing from make help" for t in sorted(ph - set(ls))]
    out += [f"'{t}' in make help, not in .PHONY" for t in sorted(set(ls) - ph)]
    return out


def test_help_lists_every_phony_target():
    assert help_mismatches(MAKEFILE) == []
    assert {"all", "test", "gds", "top", "blocks", "help"} <= set(listed(MAKEFILE))


def _copy(tmp_path, text) -> Path:
    p = tmp_path / "Makefile"
    p.write_text(text)
    return p


def test_planted_missing_note_is_caught(tmp_path):
    text = MAKEFILE.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("gds:"))
    bad = _copy(tmp_path, text.replace(line, "gds:"))
    assert help_mismatches(bad) == ["'gds' in .PHONY, missing from make help"]


def test_planted_phony_target_without_rule_is_caught(tmp_path):
    text = MAKEFILE.read_text().replace("TOPPHONY := blocks", "TOPPHONY := signoff blocks", 1)
    assert help_mismatches(_copy(tmp_path, text)) == \
        ["'signoff' in .PHONY, missing from make help"]


def test_planted_note_outside_phony_is_caught(tmp_path):
    text = MAKEFILE.read_text() + "\nextra:  ## a target not in .PHONY\n\t@true\n"
    assert help_mismatches(_copy(tmp_path, text)) == ["'extra' in make help, not in .PHONY"]
