"""Sequencer bench runner against known simulation outputs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402


def test_known_output():
    text = (CASES / "sequencer_tb_output.txt").read_text()
    assert sequencer_bench.count(text, "failures") == 3


def test_figure_name_must_match_whole():
    assert sequencer_bench.count("reset_unknowns = 12\nfailures = 0\n", "reset_unknowns") == 12
    assert sequencer_bench.count("reset_unknowns = 12\nfailures = 0\n", "failures") == 0


def test_missing_line_fails():
    text = (CASES / "sequencer_tb_truncated.txt").read_text()
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.count(text, "failures")


def test_garbled_count_fails():
    text = (CASES / "sequencer_tb_garbled.txt").read_text()
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.count(text, "failures")


def test_repeated_line_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.count("failures = 0\nfailures = 2\n", "failures")


def test_compile_error_fails(tmp_path, capsys):
    status = sequencer_bench.main(["--rtl", str(CASES / "sequencer_broken.sv"), "--work", str(tmp_path)])
    assert status != 0
    assert "failures" not in capsys.readouterr().out
