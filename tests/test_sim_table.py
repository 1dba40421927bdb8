import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sim_table  # noqa: E402

TX = ("tx {where}: tail_min_v=0.5, bit_errors=0, fc_ghz=8.1..8.3, width_ns=0.9..0.95, "
      "vpp_mv={vpp}, energy_dbfj=-2.31..-1.868, extinction_db=32.79, line_psd_dbm_mhz=-47.48, "
      "band_low_ghz_estimate=6.4605, band_high_ghz_estimate=1.0025e+01")
STARTUP = "startup {where}: resonance=8.1787e+09, margin={margin}"


def log(*lines):
    return list(lines) + ["Not a sign-off. Schematic of scupl_core; runs in build/x/spec"]


def report(lines, columns, failed=()):
    return sim_table.report(lines, list(failed), [("signoff sim", 12.0)], ["tx", "startup"],
                            columns, "Test")


def cells(text, figure):
    row = next(line for line in text if line.startswith(f"| {figure} "))
    return [cell.strip() for cell in row.strip("|").split("|")][1:]


def test_table_of_two_corners():
    lines = log(TX.format(where="ff_hot", vpp="41.345..42.816"),
                TX.format(where="ss_cold temp=85.0", vpp="39.9..40.2"),
                STARTUP.format(where="ff_hot", margin="2.5995"),
                STARTUP.format(where="ss_cold temp=85.0", margin="2.0155"))
    text, passed = report(lines, ["ff_hot", "ss_cold temp=85"])
    assert passed
    assert cells(text, "tx.vpp_mv") == ["41.345 to 42.816", "39.9 to 40.2"]
    assert cells(text, "tx.energy_dbfj") == ["-2.31 to -1.868", "-2.31 to -1.868"]
    assert cells(text, "tx.band_high_ghz_estimate") == ["10.025", "10.025"]
    assert cells(text, "startup.margin") == ["2.5995", "2.0155"]
    assert "Run time 12 s: signoff sim" in text


def test_columns_keep_their_own_values():
    lines = log(TX.format(where="tt", vpp="50"), TX.format(where="ff_hot", vpp="40"),
                STARTUP.format(where="tt", margin="3"), STARTUP.format(where="ff_hot", margin="2"))
    text, _ = report(lines, ["ff_hot", "tt"])
    assert cells(text, "tx.vpp_mv") == ["40", "50"]
    assert cells(text, "startup.margin") == ["2", "3"]


def test_missing_run_fails():
    lines = log(TX.format(where="tt", vpp="50"), STARTUP.format(where="tt", margin="3"))
    text, passed = report(lines, ["tt", "ff_hot"])
    assert not passed
    assert "Figure missing: tx.vpp_mv at ff_hot" in text
    assert "Figure missing: startup.margin at ff_hot" in text


def test_missing_figure_fails():
    lines = log(TX.format(where="tt", vpp="50").replace(", extinction_db=32.79", ""),
                STARTUP.format(where="tt", margin="3"))
    text, passed = report(lines, ["tt"])
    assert not passed
    assert text.count("Figure missing: tx.extinction_db at tt") == 1


def test_failed_run_fails():
    lines = log("tx tt: the measure x found nothing; see build/x/run.log",
                STARTUP.format(where="tt", margin="3"))
    text, passed = report(lines, ["tt"])
    assert not passed
    assert any(line.startswith("Run failed: tx tt: the measure") for line in text)


def test_garbled_value_fails():
    lines = log(TX.format(where="tt", vpp="4x.1"), STARTUP.format(where="tt", margin="3"))
    _, passed = report(lines, ["tt"])
    assert not passed


def test_missed_row_fails():
    row = "row amplitude, missed on the schematic: 35.077 mV (at least 40) at ff_hot"
    lines = log(TX.format(where="tt", vpp="50"), STARTUP.format(where="tt", margin="3"), row)
    text, passed = report(lines, ["tt"])
    assert not passed
    assert row in text


def test_failed_command_fails():
    lines = log(TX.format(where="tt", vpp="50"), STARTUP.format(where="tt", margin="3"))
    text, passed = report(lines, ["tt"], failed=["signoff sim x (exit 1)"])
    assert not passed
    assert "Command failed: signoff sim x (exit 1)" in text


def test_run_of_two_labels_at_once_fails():
    lines = log(TX.format(where="tt", vpp="50"), TX.format(where="tt", vpp="51"))
    text, passed = report(lines, ["tt"])
    assert not passed
    assert "two runs of tx at tt" in text[-1]


def test_unread_label_fails():
    with pytest.raises(sim_table.TableError):
        sim_table.parse_where("ss_cold temp=hot")


def test_run_reports_exit_status(tmp_path):
    lines, failed, times = sim_table.run(
        [[sys.executable, "-c", "print('tx tt: vpp_mv=1')"],
         [sys.executable, "-c", "import sys; sys.exit(3)"],
         [str(tmp_path / "no_such_program")]], tmp_path / "run.log")
    assert lines == ["tx tt: vpp_mv=1"]
    assert failed[0].endswith("(exit 3)")
    assert "cannot start" in failed[1]
    assert len(times) == 2
    assert "exit 3 after" in (tmp_path / "run.log").read_text()
