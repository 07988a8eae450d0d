"""The planted faults (tests/faults/*.patch): each says first that it is a deliberate test
bug, and each hunk applies to the present files exactly at its stated line, with no fuzz or
offset, so that a patch cannot drift away from the cell it plants its slip in."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


def hunks(text):
    """(target path, [(old start line, [old lines])]) of a unified diff of one file."""
    lines = text.splitlines()
    target = next(line[6:] for line in lines if line.startswith("--- a/"))
    found, current = [], None
    for line in lines[lines.index(f"--- a/{target}") + 2:]:
        match = HUNK.match(line)
        if match:
            current = (int(match[1]), [])
            found.append(current)
        elif current is not None and line[:1] in (" ", "-"):
            current[1].append(line[1:])
        elif current is not None and line == "":
            current[1].append("")
    return target, found


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_each_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_each_hunk_applies_at_its_line_without_fuzz(patch):
    target, found = hunks(patch.read_text())
    lines = (ROOT / target).read_text().splitlines()
    assert found, f"{patch.name}: no hunk"
    for start, old in found:
        assert lines[start - 1:start - 1 + len(old)] == old, f"{patch.name}: the hunk at line {start} does not match {target}"
