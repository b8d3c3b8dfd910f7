"""Kit DRC runner"""
import pytest

from conftest import crash_report, kit_drc

SIGNAL = """Running IHP-SG13G2 sg13g2_maximal checks on design rows.gds, topcell: rows
ERROR: Signal number: 11
Address: 0x10
Program Version: KLayout 0.30.8 (2026-01-01 r0)

Backtrace:
/usr/lib/klayout/libklayout_lay.so.0 +0x2c9d27 lay::enable_signal_handler_gui(bool) [??:?]
/usr/lib/klayout/libklayout_tl.so.0 +0xc0cf1 tl::Worker::run() [??:?]
/lib/x86_64-linux-gnu/libc.so.6 +0x928d1 start_thread [pthread_create.c:448]
/lib/x86_64-linux-gnu/libc.so.6 +0x1107b8 __GI___clone3 [clone3.S:80]
Traceback (most recent call last):
"""


def test_a_crash_report_keeps_the_signal_and_the_first_frames():
    report = crash_report(SIGNAL)
    assert report.startswith("ERROR: Signal number: 11\n")
    assert "tl::Worker::run()" in report
    assert "Running IHP-SG13G2" not in report
    assert "__GI___clone3" not in report


def test_a_run_without_a_signal_has_no_crash_report():
    assert crash_report("Rule M1.e: 0 error(s)\nTraceback (most recent call last):\n") == ""
    assert crash_report("") == ""


def test_a_missing_gds_fails_the_run(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="0 full reports"):
        kit_drc(tmp_path / "nothere.gds", "rows", tmp_path / "drc", {"M1.e"})


def test_a_garbled_gds_fails_the_run(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a GDS stream\n")
    with pytest.raises(pytest.fail.Exception, match="0 full reports"):
        kit_drc(gds, "rows", tmp_path / "drc", {"M1.e"})
