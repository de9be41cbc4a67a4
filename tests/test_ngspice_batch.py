# ngspice batch runner
import time

import pytest

import ngspice_batch


class RunError(RuntimeError):
    pass


def write_deck(folder, body):
    deck = folder / "deck.sp"
    deck.write_text("* runner test\n" + body + "\n.end\n")
    return deck


def test_cpu_seconds_are_the_runs_own(tmp_path):
    print("running an RC ramp long enough to take measurable CPU")
    deck = write_deck(tmp_path, "r1 a 0 1k\nc1 a 0 1p\nv1 a 0 sin(0 1 1meg)\n"
                                ".control\ntran 0.2n 400u\nwrdata out.txt v(a)\n.endc")
    started = time.monotonic()
    cpu = ngspice_batch.run(str(deck), tmp_path, tmp_path / "deck.log", tmp_path / "out.txt", RunError)
    wall = time.monotonic() - started
    assert 0 < cpu <= wall * 1.05 + 0.05
    assert (tmp_path / "out.txt").exists()


def test_a_reported_error_fails(tmp_path):
    deck = write_deck(tmp_path, "r1 a 0 1k\nx1 a 0 missing_block\nv1 a 0 1\n.control\nop\n.endc")
    with pytest.raises(RunError):
        ngspice_batch.run(str(deck), tmp_path, tmp_path / "deck.log", tmp_path / "out.txt", RunError)


def test_a_stale_table_is_removed(tmp_path):
    (tmp_path / "out.txt").write_text("time v(a)\n0 1\n")
    deck = write_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc")
    ngspice_batch.run(str(deck), tmp_path, tmp_path / "deck.log", tmp_path / "out.txt", RunError)
    assert not (tmp_path / "out.txt").exists()
