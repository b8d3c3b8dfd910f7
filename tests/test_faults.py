"""Planted fault patches."""
import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG = ROOT / "signoff" / "gesteer.toml"
MARK = "deliberate test bug"


def listed_faults():
    with open(CONFIG, "rb") as f:
        return [entry for entry in tomllib.load(f).get("fault", []) if "patch" in entry]


def header(text):
    """The lines before the diff itself."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("diff ", "--- ", "Index: ")):
            break
        lines.append(line)
    return lines


def dry_run(patch):
    # Apply the way signoff's faults check does (patch -p1 from the project root), changing nothing.
    return subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_faults_are_listed():
    names = [entry["name"] for entry in listed_faults()]
    print(f"faults with a patch in {CONFIG.relative_to(ROOT)}: {', '.join(names)}")
    assert names


@pytest.mark.parametrize("fault", listed_faults(), ids=lambda entry: entry["name"])
def test_patch(fault):
    patch = ROOT / fault["patch"]
    print(f"{fault['name']}: {fault['patch']}")
    assert patch.is_file(), f"{fault['patch']} is missing"

    # check the opening lines
    text = patch.read_text()
    lines = header(text)
    print(f"  header of {len(lines)} lines: {lines[0] if lines else ''!r}")
    assert lines and lines[0].lower().startswith(MARK), \
        f"{fault['patch']} must open with a line that begins '{MARK.capitalize()}'"
    assert len([line for line in lines if line.strip()]) >= 2, \
        f"{fault['patch']} must say what it breaks below its first line"
    assert len(lines) < 10, "signoff reads only the first 10 lines for the mark"

    # apply without writing
    done = dry_run(patch)
    print(f"  patch --dry-run: exit {done.returncode}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def test_garbled_patch_fails(tmp_path):
    """A patch whose context no longer matches the tree must not apply."""
    source = ROOT / "tests" / "faults" / "buf_outputs_crossed.patch"
    garbled = tmp_path / "garbled.patch"
    text = source.read_text()
    assert '     d.via1(x_yn, y_yn)\n' in text
    garbled.write_text(text.replace('     d.via1(x_yn, y_yn)\n', '     d.via1(x_yp, y_yn)\n'))
    done = dry_run(garbled)
    print(f"garbled copy of {source.name}: patch --dry-run exit {done.returncode}")
    assert done.returncode != 0


def test_header_check_refuses_unmarked(tmp_path):
    """The opening-line check must refuse a patch that does not say it is a test bug."""
    source = ROOT / "tests" / "faults" / "buf_load_length.patch"
    text = source.read_text()
    unmarked = text[text.index("diff "):]
    print(f"{source.name} without its header: {len(header(unmarked))} header lines")
    assert not header(unmarked)
