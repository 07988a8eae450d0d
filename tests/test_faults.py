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
    """{target path: [(old start line, [old lines])]} of a unified diff of one or more files."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("--- a/"):
            target, current = line[6:], None
            found[target] = []
            continue
        if line.startswith("+++ b/"):
            continue
        match = HUNK.match(line)
        if match:
            current = (int(match[1]), [])
            found[target].append(current)
        elif current is not None and line[:1] in (" ", "-"):
            current[1].append(line[1:])
        elif current is not None and line == "":
            current[1].append("")
    return found


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_each_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_each_hunk_applies_at_its_line_without_fuzz(patch):
    found = hunks(patch.read_text())
    assert found, f"{patch.name}: no file"
    for target, file_hunks in found.items():
        lines = (ROOT / target).read_text().splitlines()
        assert file_hunks, f"{patch.name}: no hunk for {target}"
        for start, old in file_hunks:
            assert lines[start - 1:start - 1 + len(old)] == old, \
                f"{patch.name}: the hunk at line {start} does not match {target}"


def test_a_patch_of_two_files_is_read_as_two_targets():
    text = "--- a/x\n+++ b/x\n@@ -2,2 +2,2 @@\n a\n-b\n+c\n--- a/y\n+++ b/y\n@@ -5 +5 @@\n-d\n+e\n"
    assert hunks(text) == {"x": [(2, ["a", "b"])], "y": [(5, ["d"])]}
