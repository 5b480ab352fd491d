"""Run a measurement script's test deck in ngspice: the part that every deck test shares."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_case(folder, deck, fields, edit=None, edit_must_change=False):
    """Fill the @name@ fields of the deck, run ngspice on it in folder; return stdout and log.

    edit, when given, changes the filled text (a garbled input); with
    edit_must_change an edit that leaves the text as it was fails the test.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the measurement can't be tested"
    text = deck.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    assert "@" not in text
    if edit:
        edited = edit(text)
        if edit_must_change:
            assert edited != text, "the edit left the deck unchanged"
        text = edited
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs ROOT = {ROOT}\n")
    print(f"ngspice on {folder / 'deck.sp'}")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return result.stdout, log
