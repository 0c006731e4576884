"""The channel benches' handling of the co-simulated logic."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402


def test_program_is_copied_under_a_bare_name(tmp_path):
    dotted = tmp_path / "tmp.Ab12" / "build"
    dotted.mkdir(parents=True)
    program = dotted / "sequencer_cosim"
    program.write_bytes(b"#! /usr/bin/vvp\n")
    run = tmp_path / "run.dir"
    run.mkdir()
    name = channel.cosim_program(run, program)
    assert name == "sequencer_cosim"
    assert (run / name).read_bytes() == b"#! /usr/bin/vvp\n"


def test_missing_or_dotted_program_fails(tmp_path):
    with pytest.raises(SystemExit):
        channel.cosim_program(tmp_path, tmp_path / "sequencer_cosim")
    dotted = tmp_path / "sequencer.vvp"
    dotted.write_bytes(b"x")
    with pytest.raises(SystemExit):
        channel.cosim_program(tmp_path, dotted)


def test_logic_without_ports_fails_the_run():
    channel.check_cosim("Doing analysis at TEMP = 27\n", "p050")
    with pytest.raises(SystemExit):
        channel.check_cosim("Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n", "p050")
