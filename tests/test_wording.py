"""Project files say what a file is, never that a person made it (issue 31).

Every tracked text file is read (`git ls-files`; without git, every file under the top folder
but build products) and searched for the phrases in PERSON_PHRASES.  The phrases are spelled
here in two parts so that this file does not match itself.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Phrases that say a person made or did something: written, made, drawn (and the like) with
# the word for the limb, and an adverb of doing a thing that way.
_HAND = "hand"
PERSON_PHRASES = [
    _HAND + r"[- ]?written", "written by " + _HAND, "by " + _HAND,
    _HAND + r"[- ]?(made|drawn|edited|tuned|picked|coded|crafted|typed|labell?ed|checked)",
    "manual" + "ly",
]
PATTERN = re.compile("|".join(f"(?:{p})" for p in PERSON_PHRASES), re.IGNORECASE)
_SKIP_DIRS = {".git", ".venv", "build", "__pycache__", ".pytest_cache"}


def tracked_files(root: Path = ROOT) -> list[Path]:
    try:
        out = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True,
                             check=True).stdout.decode()
        return [root / p for p in out.split("\0") if p]
    except (OSError, subprocess.CalledProcessError):
        return [p for p in root.rglob("*")
                if p.is_file() and not _SKIP_DIRS.intersection(p.relative_to(root).parts)]


def person_phrases(paths: list[Path], root: Path = ROOT) -> list[str]:
    """'path:line: text' for every line of a text file that holds a phrase of PERSON_PHRASES."""
    hits = []
    for p in paths:
        try:
            text = p.read_bytes().decode("utf-8")
        except (OSError, UnicodeDecodeError):
            continue                    # a binary file holds no prose
        for n, line in enumerate(text.splitlines(), 1):
            if PATTERN.search(line):
                hits.append(f"{p.relative_to(root)}:{n}: {line.strip()[:120]}")
    return hits


def test_the_scan_reads_the_tree():
    files = tracked_files()
    names = {p.relative_to(ROOT).as_posix() for p in files}
    assert "README.md" in names and "dicelo/signoff/lvs.py" in names, "the tree was not listed"


@pytest.mark.parametrize("line", [
    "against the " + _HAND + "-written schematic", "Hand" + "written input",
    "a Liberty fragment written by " + _HAND, "laid out by " + _HAND, "labelled " + "manual" + "ly",
    "HAND" + "-MADE test case", "a " + _HAND + " drawn layout",
])
def test_each_phrase_is_found(tmp_path, line):
    f = tmp_path / "a.txt"
    f.write_text(f"first line\n{line}\n")
    assert person_phrases([f], tmp_path) == [f"a.txt:2: {line}"]


@pytest.mark.parametrize("line", [
    "the LVS schematic written for the cell", "a made-up Liberty fragment",
    "handles the hold state", "the handshake of the pipeline", "handed to the router",
])
def test_other_words_pass(tmp_path, line):
    f = tmp_path / "a.txt"
    f.write_text(line + "\n")
    assert person_phrases([f], tmp_path) == []


def test_no_file_says_a_person_made_it():
    hits = person_phrases(tracked_files())
    assert not hits, "files say that a person made or did something:\n" + "\n".join(hits)
