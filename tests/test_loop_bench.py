#------------------------------------------------------------------------------
# test_loop_bench.py  loop bench register file and run checks
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

STOPPED = """4 : condition met: stop  when v(lock_a) > 0.9
doAnalyses: Too many iterations without convergence

run simulation interrupted
5 : condition met: stop  when time > 2.87066e-06
doAnalyses: pause requested

simulation interrupted
"""


def rdata_vcd(path, samples):
    """A VCD of d_clk_ref and the 32 rdata bits; samples: [(time_s, word)]."""
    names = ["d_clk_ref"] + [f"d_rdata{i}" for i in reversed(range(32))]
    codes = [chr(33 + index) for index in range(len(names))]
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip(codes, names)]
    lines += ["$enddefinitions $end", "#0"] + [f"0{code}" for code in codes]
    for when, word in samples:
        lines.append(f"#{round((when - 1e-9) * 1e15)}")
        lines += [f"{(word >> (31 - index)) & 1}{codes[index + 1]}" for index in range(32)]
        lines.append(f"#{round(when * 1e15)}")
        lines.append(f"1{codes[0]}")
        lines.append(f"#{round((when + 5e-9) * 1e15)}")
        lines.append(f"0{codes[0]}")
    path.write_text("\n".join(lines) + "\n")


def test_set_up_writes_wait_for_reset_release():
    writes = loop.set_up_writes(15 << 16, 100, 7, 3, "fractional")
    assert [address for _, address, _ in writes] == [1, 2, 3, 4, 0]
    # the synchroniser releases on the edge of cycle 3, so nothing lands there
    assert min(cycle for cycle, _, _ in writes) == 4
    assert writes[-1][2] == 1 | (1 << 1)


def test_register_file_reads_back_all_but_ctrl(tmp_path):
    writes = loop.set_up_writes(15 << 16 | 24248, 100, 7, 3, "integer")
    reads = loop.register_file(tmp_path / "registers.txt", writes + [(90, 0, 0x11)], 7)
    assert [(cycle, address) for cycle, address, _ in reads] == [(9, 1), (10, 2), (11, 3), (12, 4)]
    assert reads[1][2] == (7 << 16) | 100
    rows = (tmp_path / "registers.txt").read_text().splitlines()
    assert len(rows) == 1 + 2 + 2 * (6 + 4)


def test_read_back_passes_and_fails(tmp_path):
    writes = loop.set_up_writes(0x000F5EB8, 4654, 582, 0x2F1C3, "fractional")
    reads = loop.register_file(tmp_path / "registers.txt", writes, 7)
    good = tmp_path / "good.vcd"
    rdata_vcd(good, [(loop.REF_DELAY + cycle * loop.T_REF, value) for cycle, _, value in reads])
    loop.check_read_back(good, reads)

    # FREQ still at its reset word, as when a write is lost
    bad = tmp_path / "bad.vcd"
    rdata_vcd(bad, [(loop.REF_DELAY + cycle * loop.T_REF, 0x00100000 if address == 1 else value)
                    for cycle, address, value in reads])
    with pytest.raises(loop.BenchError, match="register 1"):
        loop.check_read_back(bad, reads)


def test_run_failed_counts_stops():
    assert not loop.run_failed(STOPPED, 0, 2)
    assert loop.run_failed(STOPPED, 0, 1)
    assert loop.run_failed(STOPPED, 0, 0)
    assert loop.run_failed("doAnalyses: Too many iterations without convergence\n", 0, 2)
    assert loop.run_failed("\nError: measure t0 failed\n", 0, 0)
    assert loop.run_failed("all fine\n", 1, 0)
    assert not loop.run_failed("all fine\n", 0, 0)
    assert loop.run_failed("Warning: source stepping failed\n", 0, 0)
