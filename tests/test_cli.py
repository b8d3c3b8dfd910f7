"""File-system errors of the command line."""
import errno
import os

import pytest

from conftest import ROOT, files_under
from gesteer import build, fit, lef
from gesteer.__main__ import EXIT_FILE_ERROR, main

LIBRARY = str(ROOT / "library.toml")


def snapshot(folder) -> dict:
    """{relative path: content, or None for a folder} of everything under folder."""
    found = {}
    for path in sorted(folder.rglob("*")):
        key = str(path.relative_to(folder))
        found[key] = None if path.is_dir() else path.read_bytes()
    return found


def light_cell(params, root):
    """Writes small stand-ins for the views where build_cell writes them."""
    files = {}
    for kind, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v")):
        folder = root / "build" / kind
        folder.mkdir(parents=True, exist_ok=True)
        files[kind] = folder / f"{params.name}.{suffix}"
        files[kind].write_text(f"{params.name} {kind}\n")
    (root / "build" / "lef" / "gesteer_site.lef").write_text("site\n")
    return files


@pytest.fixture
def light(monkeypatch):
    monkeypatch.setattr(build, "build_cell", light_cell)


def run(argv, capsys):
    capsys.readouterr()
    code = main(argv)
    said = capsys.readouterr()
    print(argv[:2], code, said.err.strip())
    return code, said.out, said.err


def refused_write(argv, capsys, where, reason):
    code, _, err = run(argv, capsys)
    assert code == EXIT_FILE_ERROR == 3
    assert err == f"gesteer: cannot write {where}: {reason}\n"


# --out that cannot be a folder

def test_existing_file_as_out(tmp_path, capsys, light):
    taken = tmp_path / "out.txt"
    taken.write_text("mine\n")
    before = snapshot(tmp_path)
    refused_write(["cell", "buf", "--out", str(taken)], capsys, taken, "Not a directory")
    assert snapshot(tmp_path) == before


def test_out_under_an_existing_file(tmp_path, capsys, light):
    taken = tmp_path / "out.txt"
    taken.write_text("mine\n")
    before = snapshot(tmp_path)
    refused_write(["library", LIBRARY, "--out", str(taken / "sub")], capsys, taken,
                  "Not a directory")
    assert snapshot(tmp_path) == before


def test_folder_name_at_and_past_name_max(tmp_path, capsys, light):
    longest = os.pathconf(tmp_path, "PC_NAME_MAX")

    # NAME_MAX characters
    out = tmp_path / "new" / ("a" * longest)
    code, said, _ = run(["cell", "buf", "--out", str(out)], capsys)
    assert code == 0 and said.startswith("gs_buf_1: gds ")
    assert (out / "build" / "gds" / "gs_buf_1.gds").is_file()

    # one more, under a folder that does not exist yet
    out = tmp_path / "other" / ("a" * (longest + 1)) / "deeper"
    before = snapshot(tmp_path)
    code, said, err = run(["cell", "buf", "--out", str(out)], capsys)
    assert code == 3 and said == ""
    assert err.startswith(f"gesteer: cannot write {tmp_path / 'other'}/aaa")
    assert err.endswith(": File name too long\n") and err.count("\n") == 1
    assert snapshot(tmp_path) == before


def test_existing_file_as_out_as_a_command(gesteer_cli, tmp_path):
    (tmp_path / "out.txt").write_text("mine\n")
    r = gesteer_cli(["cell", "fill", "--sites", "2", "--out", "out.txt"], tmp_path)
    assert r.returncode == 3, r.stderr
    assert r.stderr == "gesteer: cannot write out.txt: Not a directory\n" and r.stdout == ""
    assert files_under(tmp_path) == ["out.txt"]


# views that cannot be written

def test_view_that_cannot_be_written_in_a_library(tmp_path, capsys, monkeypatch):
    # the real views, with the LEF writer failing on the third cell
    calls = []
    real = lef.write

    def full(*args):
        calls.append(args[1])
        if len(calls) == 3:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return real(*args)
    monkeypatch.setattr(lef, "write", full)
    out = tmp_path / "out"
    refused_write(["library", LIBRARY, "--out", str(out)], capsys, out / "build",
                  "No space left on device")
    assert calls == ["gs_bias", "gs_buf_1", "gs_mux2_1"]
    assert files_under(tmp_path) == []


def test_view_that_cannot_be_written_keeps_earlier_views(tmp_path, capsys, monkeypatch, light):
    earlier = tmp_path / "build" / "gds" / "gs_bias.gds"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier run\n")
    before = snapshot(tmp_path)

    def denied(params, root):
        if params.name == "gs_fill_1":
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES),
                                  str(root / "build" / "cdl" / "gs_fill_1.cdl"))
        return light_cell(params, root)
    monkeypatch.setattr(build, "build_cell", denied)
    refused_write(["library", LIBRARY, "--out", str(tmp_path)], capsys,
                  tmp_path / "build" / "cdl" / "gs_fill_1.cdl", "Permission denied")
    assert snapshot(tmp_path) == before


def test_view_that_cannot_be_moved_into_place(tmp_path, capsys, light):
    # A folder stands where gs_mux2_1.gds goes. The files moved before it go back, and the
    # views of the earlier run stay as they were.
    gds = tmp_path / "build" / "gds"
    (gds / "gs_mux2_1.gds").mkdir(parents=True)
    (gds / "gs_mux2_1.gds" / "notes.txt").write_text("mine\n")
    (gds / "gs_bias.gds").write_text("earlier run\n")
    (tmp_path / "build" / "cdl").mkdir()
    (tmp_path / "build" / "cdl" / "gs_old.cdl").write_text("earlier cell\n")
    before = snapshot(tmp_path)
    refused_write(["library", LIBRARY, "--out", str(tmp_path)], capsys,
                  gds / "gs_mux2_1.gds", "Is a directory")
    assert snapshot(tmp_path) == before


def test_library_merges_with_earlier_views(tmp_path, capsys, light):
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    (gds / "gs_bias.gds").write_text("earlier run\n")
    (gds / "gs_old.gds").write_text("earlier cell\n")
    code, said, err = run(["library", LIBRARY, "--out", str(tmp_path)], capsys)
    assert code == 0 and err == ""
    assert said.splitlines()[0] == (f"gs_bias: gds {gds}/gs_bias.gds, cdl {tmp_path}/build/cdl/"
                                    f"gs_bias.cdl, lef {tmp_path}/build/lef/gs_bias.lef, "
                                    f"verilog {tmp_path}/build/verilog/gs_bias.v")
    assert (gds / "gs_bias.gds").read_text() == "gs_bias gds\n"
    assert (gds / "gs_old.gds").read_text() == "earlier cell\n"
    assert len(files_under(gds)) == 10
    assert sorted(p.name for p in tmp_path.iterdir()) == ["build"]


def test_cell_that_does_not_build_leaves_nothing(tmp_path, capsys, monkeypatch):
    def refuse(params, root):
        if params.name == "gs_dlat_1":
            raise ValueError("gs_dlat_1: QD does not fit")
        return light_cell(params, root)
    monkeypatch.setattr(build, "build_cell", refuse)
    out = tmp_path / "out"
    code, said, err = run(["library", LIBRARY, "--out", str(out)], capsys)
    assert code == 1 and said == ""
    assert err == "gesteer: gs_dlat_1 not built: gs_dlat_1: QD does not fit\n"
    assert files_under(tmp_path) == []


def test_interrupt_leaves_nothing(tmp_path, monkeypatch):
    from gesteer.params import CellParams

    def interrupted(params, root):
        light_cell(params, root)
        raise KeyboardInterrupt
    monkeypatch.setattr(build, "build_cell", interrupted)
    with pytest.raises(KeyboardInterrupt):
        build.build_cells([CellParams("buf")], tmp_path / "out")
    assert files_under(tmp_path) == []


def test_file_that_the_check_cannot_read(tmp_path, capsys, monkeypatch):
    def unreadable(p):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), "lib/gesteer_tt.lib")
    monkeypatch.setattr(fit, "_problem", unreadable)
    code, said, err = run(["cell", "buf", "--out", str(tmp_path)], capsys)
    assert code == 3 and said == ""
    assert err == "gesteer: cannot read lib/gesteer_tt.lib: Permission denied\n"
    assert files_under(tmp_path) == []
