#------------------------------------------------------------------------------
# test_loop_bench.py  loop bench registers, deck parts and figures
#------------------------------------------------------------------------------
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import waves  # noqa: E402

STOPPED = """4 : condition met: stop  when v(lock_a) > 0.9
doAnalyses: Too many iterations without convergence

run simulation interrupted
5 : condition met: stop  when time > 2.87066e-06
doAnalyses: pause requested

simulation interrupted
"""

PRESET = 581
KP = 4299
KDCO = 119.1e3
VDD = 1.8
REF0 = 6e-9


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


#==============================================================================
# Registers
#==============================================================================
def test_set_up_writes_wait_for_reset_release():
    writes = loop.set_up_writes(15 << 16, 100, 7, 3, 0x1002, "fractional")
    assert [address for _, address, _ in writes] == [1, 2, 3, 4, 0]
    # rst_n rises before edge 0 and the synchroniser releases on edge 1
    assert min(edge for edge, _, _ in writes) == 2
    assert writes[3][2] == 0x1002
    assert writes[-1][2] == 1 | (1 << 1)


def test_register_file_reads_back_all_but_ctrl(tmp_path):
    writes = loop.set_up_writes(15 << 16 | 24248, 100, 7, 3, 0x1002, "integer")
    reads = loop.read_backs(writes)
    assert [(edge, address) for edge, address, _ in reads] == [(7, 1), (8, 2), (9, 3), (10, 4)]
    assert reads[1][2] == (7 << 16) | 100
    loop.register_file(tmp_path / "registers.txt", writes, [(edge, address) for edge, address, _ in reads],
                       7, loop.REF_DELAY, 40e-9)
    rows = (tmp_path / "registers.txt").read_text().splitlines()
    assert len(rows) == 1 + 2 + 2 * (5 + 4)
    # a write is set up half a cycle ahead of its edge
    assert float(rows[3].split()[0]) == pytest.approx(loop.REF_DELAY + 1.5 * loop.T_REF)


def test_read_back_passes_and_fails(tmp_path):
    writes = loop.set_up_writes(0x000F5EB8, 4654, 582, 0x2F1C3, 0x1002, "fractional")
    reads = loop.read_backs(writes)
    good = tmp_path / "good.vcd"
    rdata_vcd(good, [(loop.REF_DELAY + edge * loop.T_REF, value) for edge, _, value in reads])
    loop.check_read_back(waves.read_vcd(good), reads, loop.REF_DELAY)

    # FREQ still at its reset word, as when a write is lost
    bad = tmp_path / "bad.vcd"
    rdata_vcd(bad, [(loop.REF_DELAY + edge * loop.T_REF, 0x00100000 if address == 1 else value)
                    for edge, address, value in reads])
    with pytest.raises(loop.BenchError, match="register 1"):
        loop.check_read_back(waves.read_vcd(bad), reads, loop.REF_DELAY)


#==============================================================================
# Short REF cycles
#==============================================================================
def test_short_cycle_drops_whole_periods():
    assert loop.short_cycle(800e6) == pytest.approx(5e-9)
    cycle = loop.short_cycle(768.5e6)
    assert cycle >= loop.SHORTEST
    assert (loop.T_REF - cycle) * 768.5e6 == pytest.approx(11, abs=1e-9)
    # a cycle of 4.5 ns or more must leave out at least one period
    with pytest.raises(loop.BenchError):
        loop.short_cycle(50e6)


def test_edge_time_with_unequal_short_cycles():
    start = loop.REF_DELAY
    assert loop.edge_time(5, start) == pytest.approx(start + 5 * loop.T_REF)
    short = (3e-9, 7e-9)
    assert loop.edge_time(1, start, short) == pytest.approx(start + 3e-9)
    assert loop.edge_time(1.5, start, short) == pytest.approx(start + 6.5e-9)
    assert loop.edge_time(2, start, short) == pytest.approx(start + 10e-9)
    assert loop.edge_time(3.25, start, short) == pytest.approx(start + 10e-9 + 1.25 * loop.T_REF)
    # the same lengths in the other order move the middle edge only
    assert loop.edge_time(1, start, short[::-1]) == pytest.approx(start + 7e-9)
    assert loop.edge_time(2, start, short[::-1]) == pytest.approx(start + 10e-9)


def test_ref_source_rises_on_every_edge():
    short = (5e-9, 6e-9)
    lines = loop.ref_source(4e-9, short)
    assert lines[0].split()[:3] == ["vref", "ref_src", "ref_short"]
    # the pulse takes over at edge 2
    assert float(lines[0].split("(")[1].split()[2]) == pytest.approx(15e-9)
    values = [word for line in lines[1:] for word in line.replace("+", " ").replace("pwl(", " ").rstrip(")").split()]
    points = list(zip(values[3::2], values[4::2]))
    rises = [float(points[index - 1][0]) for index, (time, level) in enumerate(points) if level == "{vdd}"
             and points[index - 1][1] == "0"]
    assert rises == pytest.approx([4e-9, 9e-9])
    assert loop.ref_source(4e-9)[0].split()[:3] == ["vref", "ref_src", "0"]


def test_register_file_times_follow_short_cycles(tmp_path):
    writes = loop.set_up_writes(15 << 16, 100, 7, 3, 0x0202, "fractional")
    reads = loop.read_backs(writes)
    short = (5e-9,) * 9
    loop.register_file(tmp_path / "registers.txt", writes, [(edge, address) for edge, address, _ in reads],
                       7, loop.REF_DELAY, 1e-9, short)
    times = [float(row.split()[0]) for row in (tmp_path / "registers.txt").read_text().splitlines()[1:]]
    assert times == sorted(times) and len(set(times)) == len(times)
    # FREQ on edge 2 is set up half a short cycle ahead of it
    assert times[2] == pytest.approx(loop.REF_DELAY + 1.5 * 5e-9)


def test_settle_short_cycles_end_at_the_release():
    writes = loop.set_up_writes(15 << 16, 100, 7, 3, 0x0202, "fractional")
    short = loop.settle_short_cycles(writes, 768.5e6)
    # CTRL on edge 6, dco_en on edge 9, the divider released after edge 15
    assert len(short) == 15
    assert short[:9] == (loop.SHORTEST,) * 9
    assert short[9:] == (loop.short_cycle(768.5e6),) * 6


def test_check_release_refuses_a_divider_running_in_short_cycles():
    short = (5e-9,) * 8
    trace = [{"released": j >= 9} for j in range(20)]
    loop.check_release(trace, short)
    with pytest.raises(loop.BenchError, match="short"):
        loop.check_release([{"released": j >= 8} for j in range(20)], short)


def test_model_frequency_reads_the_table(tmp_path):
    law = (710e6, 123e3, -6.5)
    rows = "".join(f"4,{fine},{law[0] + fine * (law[1] + law[2] * fine)!r}\n" for fine in (256, 512, 768))
    (tmp_path / "dco_points.csv").write_text("band,fine,frequency_hz\n" + rows)
    env = {"dir": tmp_path}
    assert loop.model_frequency(env, 4, 484) == pytest.approx(law[0] + 484 * (law[1] + 484 * law[2]), rel=1e-12)
    with pytest.raises(loop.BenchError):
        loop.model_frequency(env, 5, 484)
    (tmp_path / "dco_points.csv").write_text("band,fine\n4,256\n")
    with pytest.raises(loop.BenchError):
        loop.model_frequency(env, 4, 484)


def test_run_failed_counts_stops():
    assert not loop.run_failed(STOPPED, 0, 2)
    assert loop.run_failed(STOPPED, 0, 1)
    assert loop.run_failed(STOPPED, 0, 0)
    assert loop.run_failed("doAnalyses: Too many iterations without convergence\n", 0, 2)
    assert loop.run_failed("\nError: measure t0 failed\n", 0, 0)
    assert loop.run_failed("all fine\n", 1, 0)
    assert not loop.run_failed("all fine\n", 0, 0)
    assert loop.run_failed("Warning: source stepping failed\n", 0, 0)
    assert loop.run_failed("This VVP simulation has already run and can not be reused\n", 0, 2)
    assert loop.run_failed("Warning: mismatched XSPICE/co-simulator input counts: 11/0.\n", 0, 2)


def test_warm_straps_bit_order():
    lines = loop.warm_straps(band=3, fine=581, offset=2, start=True)
    high = {int(line.split()[0][len("awarm"):]) for line in lines if line.endswith("strap_high")}
    value = 1 | (3 << 1) | (581 << 7) | (2 << 17)
    assert high == {bit for bit in range(21) if (value >> bit) & 1}
    # a negative offset is two's complement in four bits
    lines = loop.warm_straps(offset=-2)
    high = {int(line.split()[0][len("awarm"):]) for line in lines if line.endswith("strap_high")}
    assert high == {18, 19, 20}


#==============================================================================
# Deck parts
#==============================================================================
def test_ring_top_names_match_the_analog_top():
    lines = loop.ring_top()
    names = [line.split()[0] for line in lines if not line.startswith(("+", "."))]
    assert sorted(names) == sorted(("xdco",) + loop.RING_BLOCKS)
    # the TDC keeps its reference and divider nets, held by the deck
    assert any(line.startswith("xtdc") and " ref fdiv" in line for line in lines)


def test_behavioural_top_drops_model_buffers(tmp_path):
    text = loop.behavioural_top(tmp_path).read_text()
    for name in loop.MODEL_FED:
        assert f"xb_{name} " not in text
        assert f"{name}_a" not in text
    for block in loop.MODEL_FREE_BLOCKS:
        assert f"\n{block} " not in text
    for kept in ("xtdc", "xrefbuf", "xq_phq0", "xd2s_out", "xd2s_ckv", "xswitch", "xb_byp_sel"):
        assert f"\n{kept} " in text


def raw_file(path, names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_last_point_and_state_lines(tmp_path):
    names = ["time", "v(xa.ph0)", "xa.xdco.vring", "v(vdda)"] + [f"v(xa.n{i})" for i in range(120)]
    rows = [[0.0, 0.1, 1.2, 1.8] + [0.0] * 120, [1e-9, 0.7, 1.3, 1.8] + [float(i) for i in range(120)]]
    raw_file(tmp_path / "state.raw", names, rows)
    last = waves.read_raw_last(tmp_path / "state.raw")
    assert last["xa.ph0"] == 0.7 and last["time"] == 1e-9 and last["xa.xdco.vring"] == 1.3
    lines = loop.state_lines(tmp_path)
    assert ".ic v(xa.ph0)=0.7" in lines and not any("vdda" in line for line in lines)

    raw_file(tmp_path / "short.raw", names, rows)
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(waves.WaveError):
        waves.read_raw_last(tmp_path / "short.raw")
    with pytest.raises(waves.WaveError):
        waves.read_raw_last(tmp_path / "absent.raw")


def test_quadratic_and_solve_fine():
    law = (700e6, 130e3, -11.0)
    points = [(fine, law[0] + fine * (law[1] + law[2] * fine)) for fine in (256, 581, 768)]
    coefficients = loop.quadratic(points)
    assert coefficients == pytest.approx(law, rel=1e-9)
    fine, slope = loop.solve_fine(coefficients, 800e6)
    assert law[0] + fine * (law[1] + law[2] * fine) == pytest.approx(800e6, rel=1e-12)
    assert slope == pytest.approx(law[1] + 2 * law[2] * fine)
    with pytest.raises(loop.BenchError):
        loop.solve_fine((900e6, -130e3, 0.0), 800e6)


#==============================================================================
# DEBUG words and samples
#==============================================================================
def test_samples_align_code_error_and_fine():
    words = [{"error": 0.0, "fine": PRESET, "code": 0, "lock": False, "lol": False, "mmd_rst": True,
              "valid": True} for _ in range(6)]
    words[2]["code"] = 39                 # sample of edge 1
    words[3]["error"] = -16.5             # sample of edge 1, registered at edge 2
    words[3]["fine"] = 647
    trace = loop.samples(words, [REF0 + k * loop.T_REF for k in range(6)])
    assert len(trace) == 4
    assert trace[1]["code"] == 39 and trace[1]["error"] == -16.5 and trace[1]["fine"] == 647
    assert trace[0]["code"] == 0 and trace[0]["fine"] == PRESET
    # a register read on the bus spoils the samples that take that word
    words[3]["valid"] = False
    trace = loop.samples(words, [REF0 + k * loop.T_REF for k in range(6)])
    assert [sample["valid"] for sample in trace] == [True, False, False, True]


#==============================================================================
# Step figures
#==============================================================================
def step_case(used=15, total=30, pre_code=39, first_code=15, first_error=-16.5, share=0.9,
              fine_step=66, current=-1.65e-3):
    trace = []
    for j in range(total):
        released = j >= 3
        if j < used:
            code, error, fine = pre_code, 0.0, PRESET
        else:
            code, error, fine = (first_code, first_error, PRESET + fine_step) if j == used else (20, -10.0, 640)
        trace.append({"time": REF0 + j * loop.T_REF, "code": code, "error": error, "fine": fine,
                      "lock": False, "lol": False, "released": released, "valid": True})
    asked = -KP / 1024 * first_error * KDCO
    f_before = 800.0e6
    f_after = f_before + share * asked
    update = trace[used + 1]["time"] + loop.UPDATE_DELAY
    edges, time = [], 0.3e-9
    while time < REF0 + total * loop.T_REF:
        edges.append(time)
        time += 1 / (f_before if time < update else f_after)
    supply = [(index * 25e-12, current) for index in range(int((REF0 + total * loop.T_REF) / 25e-12))]
    return trace, edges, supply


def test_step_figures_known_answer():
    trace, edges, supply = step_case()
    result = loop.step_figures(trace, edges, supply, PRESET, KP, KDCO, VDD)
    assert result["step_code_error_lsb"] == 0
    assert result["step_code_change"] == -24
    assert result["step_landing_lsb"] == pytest.approx(-0.5)
    assert result["step_correction_ratio"] == pytest.approx(0.9, abs=0.01)
    assert result["samples_after_step"] == 14
    assert result["power_mw"] == pytest.approx(1.65 * 1.8, rel=1e-6)
    assert result["trajectory"][0] == (0, -16.5, 15, PRESET + 66)


def test_step_figures_skip_register_cycles():
    trace, edges, supply = step_case()
    # a read-back word early in the run carries another register's fine field
    trace[4] = dict(trace[4], fine=97, valid=False)
    result = loop.step_figures(trace, edges, supply, PRESET, KP, KDCO, VDD)
    assert result["step_code_change"] == -24 and result["samples_after_step"] == 14


def test_step_figures_catch_half_step_and_wrong_sign():
    # one period where two were asked
    trace, edges, supply = step_case(first_code=23)
    assert loop.step_figures(trace, edges, supply, PRESET, KP, KDCO, VDD)["step_code_error_lsb"] == 8
    # a DCO that slows where it must speed up
    trace, edges, supply = step_case(share=-0.9)
    ratio = loop.step_figures(trace, edges, supply, PRESET, KP, KDCO, VDD)["step_correction_ratio"]
    assert ratio == pytest.approx(-0.9, abs=0.01)
    # twice the asked change reads 2, not 1
    trace, edges, supply = step_case(share=2.0)
    ratio = loop.step_figures(trace, edges, supply, PRESET, KP, KDCO, VDD)["step_correction_ratio"]
    assert ratio == pytest.approx(2.0, abs=0.02)


def test_step_figures_fail_on_missing_input():
    trace, edges, supply = step_case()
    # the loop never moved: no used sample
    still = [dict(sample, fine=PRESET) for sample in trace]
    with pytest.raises(loop.BenchError, match="no used sample"):
        loop.step_figures(still, edges, supply, PRESET, KP, KDCO, VDD)
    # no output edges around the update
    with pytest.raises(waves.WaveError):
        loop.step_figures(trace, [], supply, PRESET, KP, KDCO, VDD)
    # no supply record
    with pytest.raises(loop.BenchError, match="supply"):
        loop.step_figures(trace, edges, [], PRESET, KP, KDCO, VDD)
    # the divider not yet running ahead of the first used sample
    early = step_case(used=3)[0]
    with pytest.raises(loop.BenchError, match="divider"):
        loop.step_figures(early, edges, supply, PRESET, KP, KDCO, VDD)
    with pytest.raises(loop.BenchError):
        loop.step_figures(trace[:2], edges, supply, PRESET, KP, KDCO, VDD)


#==============================================================================
# Settling figures
#==============================================================================
def settle_case(errors, lock_at, frequency):
    trace = []
    for j, error in enumerate(errors):
        trace.append({"time": loop.REF_DELAY + j * loop.T_REF, "code": 31, "error": error,
                      "fine": 325 if j < 12 else 330, "lock": j >= lock_at, "lol": False,
                      "released": j >= 10, "valid": True})
    end = loop.REF_DELAY + len(errors) * loop.T_REF
    edges = [index / frequency for index in range(int(end * frequency))]
    return trace, edges


def test_settle_figures_known_answer():
    target = 768.5e6
    errors = [0.0] * 11 + [16.0, 12.0, 8.0] + [3.0] * 10 + [0.5, -0.5] * 40
    trace, edges = settle_case(errors, lock_at=22, frequency=target * (1 + 50e-6))
    result = loop.settle_figures(trace, edges, target)
    assert result["phase_error_lsb"] == pytest.approx(0.5)
    assert result["freq_error_ppm"] == pytest.approx(50, abs=0.5)
    assert result["lock_flag"] == 1
    assert result["initial_phase_error_lsb"] == 16.0
    # the loop closes after sample 11 and the flag shows from sample 22
    assert result["lock_time_us"] == pytest.approx(11 * loop.T_REF * 1e6)


def test_settle_window_starts_two_samples_after_the_flag():
    target = 768.5e6
    errors = [0.0] * 11 + [16.0, 12.0, 8.0] + [3.0] * 10 + [0.5, -0.5] * 40
    for index, inside in ((23, False), (24, True), (24 + loop.HOLD_CYCLES - 1, True), (24 + loop.HOLD_CYCLES, False)):
        changed = list(errors)
        changed[index] = 8.0
        trace, edges = settle_case(changed, lock_at=22, frequency=target)
        result = loop.settle_figures(trace, edges, target)
        assert (result["phase_error_lsb"] > 0.6) == inside


def test_settle_figures_without_the_flag_give_no_window():
    errors = [0.0] * 11 + [16.0, 12.0, 8.0] + [3.0] * 90
    trace, edges = settle_case(errors, lock_at=500, frequency=768.5e6)
    result = loop.settle_figures(trace, edges, 768.5e6)
    assert result["lock_flag"] == 0
    assert result["initial_phase_error_lsb"] == 16.0
    assert not {"phase_error_lsb", "freq_error_ppm", "lock_time_us"} & set(result)


def test_settle_figures_fail_without_loop_close():
    trace, edges = settle_case([0.0] * 100, lock_at=40, frequency=768.5e6)
    unreleased = [dict(sample, released=False) for sample in trace]
    with pytest.raises(loop.BenchError, match="released"):
        loop.settle_figures(unreleased, edges, 768.5e6)
    with pytest.raises(loop.BenchError, match="samples"):
        loop.settle_figures(trace[:90], edges, 768.5e6)


def test_band_for_interpolates_one_over_f():
    # 1/f linear in the band: f(b) = 1 / (1 ns + b * 0.06 ns)
    found = [(band, 1 / (1e-9 + band * 0.06e-9)) for band in (0, 4, 8, 16)]
    # 0.8 GHz sits at band 4.17, so band 4 is the highest still above it
    assert loop.band_for(found, 0.8e9) == 4
    assert loop.band_for(found, 1.2e9) == 0
    # beyond the last band the line is extended
    assert loop.band_for(found, 1 / (1e-9 + 20.5 * 0.06e-9)) == 20
    # order of the measured bands does not matter
    assert loop.band_for(list(reversed(found)), 0.8e9) == 4


def test_agreement_known_answer():
    transistor = [(k, -16.5 + k, 15 + k, 650) for k in range(14)]
    # the model lags by one step at sample 5 only: 1/16 of the step
    model = [(k, -16.5 + k - (1.0 if k == 5 else 0.0), 15 + k, 650) for k in range(14)]
    assert loop.agreement_figures(transistor, model) == pytest.approx(100 / 16)
    # the order of the two runs does not matter
    assert loop.agreement_figures(model, transistor) == pytest.approx(100 / 16)
    with pytest.raises(loop.BenchError):
        loop.agreement_figures(transistor[:5], model)


def debug_word(error, fine, code):
    fraction, width = loop.debug_format()
    return (code << (width + 10)) | (fine << width) | (round(error * (1 << fraction)) & ((1 << width) - 1))


def test_debug_format_follows_the_package(tmp_path):
    fraction, width = loop.debug_format()
    assert loop.decode_debug(debug_word(-16.5, 653, 15), fraction, width) == (-16.5, 653, 15)
    assert loop.decode_debug(debug_word(7.25, 1023, 63), fraction, width) == (7.25, 1023, 63)
    # a package in 1/16 step with a 16-bit field reads a sixteenth as one
    package = tmp_path / "pkg.sv"
    package.write_text("localparam int ERROR_FRACTION = 4;\nlocalparam int DEBUG_ERROR_WIDTH = 16;\n")
    assert loop.decode_debug(0x0010, *loop.debug_format(package)) == (1.0, 0, 0)
    package.write_text("localparam int ERROR_FRACTION = 4;\n")
    with pytest.raises(loop.BenchError, match="DEBUG_ERROR_WIDTH"):
        loop.debug_format(package)
    with pytest.raises(loop.BenchError):
        loop.debug_format(tmp_path / "absent.sv")


def test_model_trace_reader(tmp_path):
    word = debug_word(-16.5, 653, 15)
    lines = ["# edge time_ps rdata mmd_rst lock lol tdc_tau"]
    lines += [f"{k} {6000 + k * 20000:.1f} {word} 0 0 0 15.25" for k in range(12)]
    (tmp_path / "trace.txt").write_text("\n".join(lines) + "\n")
    words, times, taus = loop.model_trace(tmp_path / "trace.txt")
    assert words[0]["code"] == 15 and words[0]["fine"] == 653 and words[0]["error"] == -16.5
    assert times[1] == pytest.approx(26e-9) and taus[0] == 15.25
    assert not words[loop.GAIN_WRITE_EDGE]["valid"]
    (tmp_path / "bad.txt").write_text("\n".join(lines[:5] + ["7 x 1 0 0 0 1.0"]) + "\n")
    with pytest.raises(loop.BenchError):
        loop.model_trace(tmp_path / "bad.txt")


def test_model_fit_file_reads_back_at_the_step_frequency(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import fit_file
    samples = [(256, 773.36e6), (512, 797.10e6), (768, 820.19e6)]
    env = {"corner": "tt"}
    path = tmp_path / "model_fit.txt"
    loop.write_model_fit(path, env, 1, samples, 532, 801.2567e6)
    fit = fit_file.read_fit(path)
    assert fit_file.frequency(fit, 1, 532) == pytest.approx(801.2567e6, rel=1e-7)
    assert fit_file.frequency(fit, 1, 768) > fit_file.frequency(fit, 1, 512)
    assert fit["values"]["tdc_counter_phase"] == 0.0


#==============================================================================
# Band search of the fits
#==============================================================================
def ring_law(band, fine):
    """A ring whose period grows linearly with the band, 24% span over the fine codes."""
    return (1 + 0.24 * (fine - 512) / 1024) / (1e-9 + band * 0.02e-9)


def fake_fits(monkeypatch, law=ring_law):
    fitted = []

    def band_fit(env, band, folder, cpu_total, points):
        fitted.append(band)
        return [(fine, law(band, fine)) for fine in (256, 512, 768)], folder / f"state_b{band}"
    monkeypatch.setattr(loop, "band_fit", band_fit)
    return fitted


def test_place_in_band_known_answer():
    samples = [(fine, ring_law(10, fine)) for fine in (256, 512, 768)]
    fine, gain, side = loop.place_in_band(samples, ring_law(10, 700))
    assert side == 0 and fine == pytest.approx(700, abs=1e-6)
    assert gain == pytest.approx(0.24 / 1024 / (1e-9 + 10 * 0.02e-9))
    assert loop.place_in_band(samples, ring_law(10, 980))[2] == -1
    assert loop.place_in_band(samples, ring_law(10, 40))[2] == 1


def test_fit_band_for_corrects_a_wrong_band_run(tmp_path, monkeypatch):
    fitted = fake_fits(monkeypatch)
    target = 768.5e6
    # band runs 15% low or high name bands 5 and 24, where 768.5 MHz lies beyond the fine codes
    for factor in (0.85, 1.15):
        fitted.clear()
        found = [(band, factor * ring_law(band, 512)) for band in (0, 4, 8, 16)]
        band, fine, gain = loop.fit_band_for({}, target, tmp_path, [0.0], [], found, {})
        assert loop.FINE_LOW <= fine <= loop.FINE_HIGH
        assert ring_law(band, fine) == pytest.approx(target)
        assert band == 15 and len(fitted) == 2


def test_fit_band_for_reports_no_band(tmp_path, monkeypatch):
    fitted = fake_fits(monkeypatch, lambda band, fine: 0.9 * ring_law(band, fine) * 0.65)
    found = [(band, 0.9 * ring_law(band, 512) * 0.65) for band in (0, 4, 8, 16)]
    with pytest.raises(loop.NoBand):
        loop.fit_band_for({}, 768.5e6, tmp_path, [0.0], [], found, {})
    assert fitted == [0]


def printed(capsys):
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def stand_in(monkeypatch, tmp_path, law=ring_law):
    """The bench with its band run and fits replaced by a ring law."""
    monkeypatch.setattr(loop, "COSIM", tmp_path / "cosim.so")
    monkeypatch.setattr(loop, "MMD_MODEL", tmp_path / "mmd.vvp")
    (tmp_path / "cosim.so").write_text("")
    (tmp_path / "mmd.vvp").write_text("")
    monkeypatch.setattr(loop, "environment", lambda: {"corner": "ss_cold", "dir": tmp_path, "header": "",
                                                      "netlist": "", "vdd": 1.71})
    found = [(band, law(band, 512)) for band in (0, 4, 8, 16)]
    monkeypatch.setattr(loop, "band_run", lambda env, folder, cpu: found)
    monkeypatch.delenv("LOOP_SETTLE", raising=False)
    monkeypatch.delenv("LOOP_RUNS", raising=False)

    def band_fit(env, band, folder, cpu_total, points):
        samples = [(fine, law(band, fine)) for fine in (256, 512, 768)]
        points += [(band, fine, hz) for fine, hz in samples]
        return samples, folder
    monkeypatch.setattr(loop, "band_fit", band_fit)


STEP_RESULT = dict(step_code_error_lsb=0, step_correction_ratio=1.03, samples_after_step=12, power_mw=4.31,
                   step_code_change=-16, step_landing_lsb=0.5, step_first_error_lsb=-16.5,
                   step_fine_change=-40, step_f_before_mhz=800.1, step_f_after_mhz=799.2, kp=4299, ki=135,
                   step_cpu_min=2.5)


def stand_in_runs(monkeypatch, settle):
    """Runs after the fits replaced: the step run, its agreement and the given settling run."""
    monkeypatch.setattr(loop, "write_fit_table", lambda env, band, samples: None)
    monkeypatch.setattr(loop.waves, "read_raw_last", lambda path: {"xa.xdco.vring": 1.3})
    monkeypatch.setattr(loop, "step_state", lambda env, band, fine, gain, state, folder, cpu, points: dict(
        band=band, fine=round(fine), kdco=gain, frequency=0.8e9, state=folder / "state"))
    monkeypatch.setattr(loop, "step_run", lambda env, fit: dict(STEP_RESULT))
    monkeypatch.setattr(loop, "model_agreement", lambda env, fit, step: (106.25, 1.2e-12))
    monkeypatch.setattr(loop, "settle_run", settle)


def test_rows_match_the_sign_off_rows(row_figures):
    assert set(loop.ROWS) == row_figures["loop"]


def test_report_prints_a_partial_result(capsys):
    values = {"band_800": 17, "kdco_khz_800": 95.8, "lock_flag": 0, "power_mw": 4.31}
    problems = [(("half_time_diff_pct",), "not built yet"),
                (loop.WINDOW, "the lock flag never rose in the settling run"),
                (loop.STEP[:2] + loop.STEP[3:], "the step run: only 3 samples to compare after the step")]
    assert loop.report(values, problems) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "band_800 = 17", "kdco_khz_800 = 95.8", "lock_flag = 0", "power_mw = 4.31",
        "phase_error_lsb = failed: the lock flag never rose in the settling run",
        "freq_error_ppm = failed: the lock flag never rose in the settling run",
        "step_code_error_lsb = failed: the step run: only 3 samples to compare after the step",
        "step_correction_ratio = failed: the step run: only 3 samples to compare after the step",
        "agreement_pct = failed: the step run: only 3 samples to compare after the step",
        "half_time_diff_pct = failed: not built yet"]
    assert "loop bench could not measure phase_error_lsb, freq_error_ppm, lock_time_us" in captured.err
    failure = loop.figure_lines.because("the settling run", loop.RunError("ngspice failed on settle"))
    assert loop.report(values, [(loop.SETTLE, failure)]) == 1


def test_bench_without_a_band_prints_what_it_measured(tmp_path, monkeypatch, capsys):
    slow = lambda band, fine: 0.6 * ring_law(band, fine)
    stand_in(monkeypatch, tmp_path, slow)
    assert loop.bench() == 0
    out = printed(capsys)
    assert "band_768" not in out and "band_800" not in out
    assert out["lock_flag"].startswith("failed: the settling run: 768.5 MHz lies beyond band 0")
    assert out["power_mw"].startswith("failed: the step run and power: 800.0 MHz lies beyond band 0")
    assert float(out["f_fit_max_mhz"]) == pytest.approx(slow(0, 768) / 1e6, abs=1e-3)
    assert "loop_cpu_min" in out


def test_a_settling_run_without_lock_keeps_the_step_figures(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, tmp_path)
    stand_in_runs(monkeypatch, lambda env, fit, kind, swing, product_waits=False: dict(
        lock_flag=0, initial_phase_error_lsb=30.5, settle_cpu_min=4.7, trajectory=[]))
    assert loop.bench() == 0
    out = printed(capsys)
    assert out["lock_flag"] == "0" and out["initial_phase_error_lsb"] == "30.5"
    assert out["phase_error_lsb"] == out["freq_error_ppm"] == "failed: the lock flag never rose in the settling run"
    assert "lock_time_us" not in out and "f_fit_max_mhz" not in out
    assert out["step_correction_ratio"] == "1.03" and out["power_mw"] == "4.31"
    assert out["agreement_pct"] == "106.25"
    assert out["half_time_diff_pct"].startswith("failed: not built yet")
    assert out["loop_cpu_min"] == str(round(2.5 + 4.7, 2))


def test_a_failed_settling_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    def broken(env, fit, kind, swing, product_waits=False):
        raise loop.RunError("ngspice failed on settle")
    stand_in(monkeypatch, tmp_path)
    stand_in_runs(monkeypatch, broken)
    assert loop.bench() == 1
    out = printed(capsys)
    assert out["lock_flag"] == "failed: the settling run: ngspice failed on settle"
    assert out["step_code_error_lsb"] == "0" and out["agreement_pct"] == "106.25"


def test_runs_left_out_are_named(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, tmp_path)
    stand_in_runs(monkeypatch, None)
    monkeypatch.setenv("LOOP_RUNS", "step")
    assert loop.bench() == 0
    out = printed(capsys)
    assert out["phase_error_lsb"] == "failed: LOOP_RUNS leaves out the settle run"
    assert out["power_mw"] == "4.31"


def test_a_bench_without_its_build_exits_non_zero(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, tmp_path)
    monkeypatch.setattr(loop, "COSIM", tmp_path / "missing.so")
    assert loop.bench() == 1
    out = printed(capsys)
    assert set(out) == set(loop.ROWS)
    assert all(value.startswith("failed: ") and "make cosim" in value for value in out.values())
