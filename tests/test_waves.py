#------------------------------------------------------------------------------
# test_waves.py  known answers for the waveform readers
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waves  # noqa: E402

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " d1 $end
$var wire 1 # d0 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
$end
#1000000
1!
#1500000
1"
0#
#2000000
0!
#3000000
1!
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_vcd_bus_and_edges(tmp_path):
    wires = waves.read_vcd(write(tmp_path, "a.vcd", VCD))
    assert waves.rising_times(wires["clk"]) == pytest.approx([1e-9, 3e-9])
    assert waves.bus_at(wires, ["d1", "d0"], 1.2e-9) == 1
    assert waves.bus_at(wires, ["d1", "d0"], 2.5e-9) == 2
    # bit order matters: LSB first reads the other value
    assert waves.bus_at(wires, ["d0", "d1"], 2.5e-9) == 1


def test_vcd_garbled_and_missing(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_vcd(write(tmp_path, "b.vcd", VCD.replace("#1500000", "#15x0000")))
    with pytest.raises(waves.WaveError):
        waves.read_vcd(write(tmp_path, "c.vcd", VCD.replace("$timescale 1 fs $end\n", "")))
    with pytest.raises(waves.WaveError):
        waves.read_vcd(tmp_path / "absent.vcd")
    wires = waves.read_vcd(write(tmp_path, "d.vcd", VCD.replace('0"\n', "x\"\n")))
    with pytest.raises(waves.WaveError):
        waves.bus_at(wires, ["d1", "d0"], 1.2e-9)


def test_crossings_and_frequency():
    frequency = 768.5e6
    step = 1 / frequency / 40
    times = [index * step for index in range(4000)]
    values = [0.9 + 0.9 * math.sin(2 * math.pi * frequency * time + 0.3) for time in times]
    edges = waves.crossings(times, values, 0.9)
    assert waves.fitted_frequency(edges) == pytest.approx(frequency, rel=1e-6)
    falling = waves.crossings(times, values, 0.9, rising=False)
    assert falling[0] > edges[0] - 1 / frequency and falling[0] != pytest.approx(edges[0])
    # a factor of two in the period must show
    assert waves.fitted_frequency(edges[::2]) == pytest.approx(frequency / 2, rel=1e-6)


def test_frequency_rejects_bad_edges():
    with pytest.raises(waves.WaveError):
        waves.fitted_frequency([1e-9, 2e-9])
    with pytest.raises(waves.WaveError):
        waves.fitted_frequency([3e-9, 2e-9, 1e-9])


def test_table(tmp_path):
    rows = waves.read_table(write(tmp_path, "t.txt", " 0 1\n 1e-9 2\n"))
    assert rows == [[0.0, 1.0], [1e-9, 2.0]]
    with pytest.raises(waves.WaveError):
        waves.read_table(write(tmp_path, "u.txt", " 0 1\n 1e-9 abc\n"))
    with pytest.raises(waves.WaveError):
        waves.read_table(write(tmp_path, "v.txt", ""))


def test_edges_between():
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    assert waves.edges_between(edges, 2e-9, 4e-9) == [2e-9, 3e-9]
    assert waves.edges_between(edges, 5e-9, 6e-9) == []
    with pytest.raises(waves.WaveError):
        waves.edges_between(edges, 3e-9, 3e-9)


def test_raw_last_rejects_text_and_complex(tmp_path):
    write(tmp_path, "ascii.raw", "Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n 0 time time\nValues:\n0 0\n")
    with pytest.raises(waves.WaveError):
        waves.read_raw_last(tmp_path / "ascii.raw")
    header = "Title: x\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n"
    (tmp_path / "complex.raw").write_bytes(header.encode() + bytes(16))
    with pytest.raises(waves.WaveError):
        waves.read_raw_last(tmp_path / "complex.raw")
