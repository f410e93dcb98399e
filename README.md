# SEMRA

SEMRA is a fractional-N all-digital PLL IP for SKY130 that clocks one core cluster of a many-core
accelerator. It makes 0.4 to 0.8 GHz from a 50 MHz reference in steps of 50 MHz/2^16 (762.9 Hz), on
1.8 V from -40 to 125 °C. A four-stage ring DCO with a 6-bit MIM band bank and a 10-bit fine current
DAC is divided by an extended 2/3-cell divider driven by a third-order MASH. A counter-assisted
phase-sampling TDC measures the time from each divider edge to the reference in eighths of a DCO
period, and a REF-clocked replica of the MASH cancels the divider's phase wander before the PI filter,
so fractional mode keeps the loop of integer mode. For 48 reference cycles after each loop close
the PI filter runs at twice its proportional and four times its integral gain, which halves the
pull-in.

## 1 Block diagram

```
 REF_IN ─ clkbuf ─┬──────────────────────────────────────────────┬──────────────────┐
                  │                                              │                  │
                  v             ph[7:0]                          v                  │
            ┌──────────┐  ┌──────────────────┐        ┌──────────────────────────┐  │
            │   tdc    │<─│ dco_core          │ band   │ semra_digital            │  │
            │ samplers │  │ ring + band bank  │<───────│  REF: decode, replica    │  │
            │ counter  │  └──^──────────┬─────┘        │  MASH, PI filter, lock,  │  │
            └──┬────^──┘     │ vring    │ ph[2],ph[6]  │  sequencer, registers    │  │
               │    │   ┌────┴─────┐ ┌──v─────────┐    │  FDIV: MASH 1-1-1, M     │  │
               │    │   │ fine_dac │ │ d2s_buffer │    └──^─────────^─────────┬───┘  │
               │    │   └────^─────┘ └──┬─────────┘       │ word    │ fdiv    │ m    │
               │    │        │ pbias    │ ckv             │         │         v      │
               │    │   ┌────┴─────┐ ┌──v───┐             │         │    (to mmd)    │
               │    │   │   bias   │ │ mmd  │─── fdiv ────┼─────────┘                │
               │    └───┴──────────┘ └──────┘             │                          │
               └──────────────────────────────────────────┘                          │
 ph[0], ph[4] ─ d2s_buffer ─ clk_v ─ clk_switch ─ CLK_OUT <───────────────────────────┘
```

Every logic output reaches the analog blocks through a kit buffer, and every block output that the
logic reads drives a kit buffer input (`cells/semra_analog.spice`).

## 2 Results

The table below gives the figures measured so far, each with the run that made it. All circuit
figures are schematic (no block is drawn yet) and the loop-gain figures are model. Five figures in
one cell are for tt, ss_hot, ss_cold, ff_cold and ff_hot, and three for tt, ss_cold and ff_hot.
"Run S2" is `signoff run signoff/semra.toml` started on commit 1f3cfcf, which made every bench at
the five corners; its model benches started after commit 808064a, which changed only the model
bench's exit status. It ended with every failing row on the pending list. "Run S1" is the same
command on commit 5bf5b14, before the TDC fix of design note 4.21 and the TDC input stage of note
1.28. Other runs name their command. The full list of rows not yet met is `signoff/pending`, which CI
prints.

| Figure | Value | Limit | Run | Kind |
|---|---|---|---|---|
| DCO range, lowest / highest | 0.250 / 1.172, 0.184 / 0.994, 0.169 / 1.014, 0.353 / 1.397, 0.382 / 1.349 GHz | 0.4 / 0.8 GHz | `dco` bench, run S2 | schematic, real next stages, 15 fF wire and 0.27 fF a bank unit of bottom-plate estimate |
| Top band at fine 921, lowest band at fine 102 | 1.146 / 0.259, 0.974 / 0.190, 0.991 / 0.175, 1.366 / 0.366, 1.323 / 0.393 GHz | 0.8 / 0.4 GHz | `dco` bench, run S2 | schematic |
| Least band overlap | 86, 82, 85, 89, 88% | 30% | `dco` bench, run S2 | schematic |
| Tuning ratio, top band step | 4.69, 5.41, 6.02, 3.96, 3.54; 3.4, 4.3, 4.6, 2.6, 2.2% | 3.6, 5% (design aims) | `dco` bench, run S2 | schematic |
| Least fine span, largest fine LSB | 25.8, 23.1, 28.2, 27.5, 22.0% of f; 0.035, 0.033, 0.041, 0.038, 0.030% of f | 14%, 0.015% (design aims) | `dco` bench, run S2 | schematic |
| KDCO near 0.77 GHz | 203, 178, 222, 211, 176 kHz a code | | `dco` bench, run S2 | schematic |
| Drift at the 0.8 GHz band, fine 512, over 20 C into the range | +90, +7, +147, +87, +133 ppm/C | +-400 ppm/C | `dco` bench, run S2 | schematic |
| Band settling, largest change over 50 ns windows from 0.2 to 2 us after a band change | 14.6, 38.9, 31.3, 2.4, 11.3 ppm (bands 8, 3, 2, 18, 19) | 100 ppm | `band_settle` bench, run S2, with the `dco` bench's ring loads | schematic |
| Ring start from the common-mode state, from dco_en | 3.4 / 3.7, 5.9 / 4.9, 4.8 / 8.3, 2.1 / 2.7, 3.6 / 2.3 ns | 100 / 20 ns | `dco` bench, run S2 (design note 1.28) | schematic |
| Peak FM near 0.8 GHz, 20 mV at 6.25 MHz on the logic supply of en's buffer | 0.003, 0.005, 0.003, 0.003, 0.001% | 0.02% | `dco` bench, run S2 | schematic |
| DCO power near 0.8 GHz | 7.2, 6.1, 6.1, 8.7, 9.1 mW | | `dco` bench, run S2 | schematic |
| Divider at 1.1 times the top frequency (1.30, 1.10, 1.13, 1.55, 1.49 GHz): wrong moduli 5 to 20, wrong periods across 7/8 and 15/16 | 0 and 0 at every corner, retiming margin 43.6 to 44.5% | 0 | `mmd` bench, run S2 | schematic |
| TDC transfer errors and flag mismatches near 0.81 GHz, real divider, eight closing references in lock | 0 at every corner | 0 | `tdc` bench, run S2 | schematic |
| TDC DNL / INL | 0.07 / 0.05, 0.13 / 0.07, 0.12 / 0.08, 0.07 / 0.04, 0.11 / 0.06 LSB | | `tdc` bench, runs tdc_v1_CORNER (`signoff sim`) | schematic |
| TDC outputs after REF at the logic's buffers, latest / earliest | 1.30 / 0.24, 1.62 / 0.33, 1.66 / 0.33, 1.22 / 0.18, 1.19 / 0.21 ns | | `tdc` bench, runs tdc_v1_CORNER | schematic |
| Bias unit current, settling (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 10.0, 9.0, 9.4, 11.4, 11.6 uA; at most 842 ns | 1 us | `bias` deck, runs biasrv_CORNER and biasrv2_CORNER, not in CI | schematic |
| d2s_buffer duty at 0.8 GHz, ten mismatch samples | 49.7, 50.4, 49.3, 49.4, 49.9%; 47.9 to 51.9% over all corners | 50 +- 2% (design aim) | `d2s` deck, runs d2s_final_CORNER, not in CI | schematic |
| Power of the analog blocks in lock at 0.8 GHz | 8.88, 7.70, 11.03 mW | 22 mW (tt) | `loop` bench, step run, run S2 | schematic |
| Two-period phase step at 0.8 GHz, code change less the -16 it must give | 0, 0, 0 LSB | 1 LSB | `loop` bench, step run, run S2 | schematic |
| Same step, DCO frequency change over the change the proportional gain asks for | 1.015, 1.033, 1.032 | 0.75 to 1.33 | `loop` bench, step run, run S2 | schematic |
| Model against transistors after the step, largest error difference | 0.0, 6.25, 6.25% (106.25% at ss_cold in run S1, before the TDC fix) | 20% | `loop` bench, step run and the model, run S2 | model and schematic |
| Settling run at N + F = 15.37: rms phase error and frequency error over the 64 cycles after the lock flag | 0.305 / 12.6, 0.305 / 14.9, 0.305 / 20.6 ppm | 1 LSB, 200 ppm | `loop` bench, settling run, run S2 | behavioural DCO and divider, the rest schematic |
| Settling run: first phase error, lock flag after loop close | 14.5, 14.5, 13.5 LSB; 1.92 us at each (no flag at ss_cold in run S1, design notes 4.21 and 6.36) | | `loop` bench, settling run, run S2 | behavioural DCO and divider, the rest schematic |
| Bandwidth, peaking at 0.4 to 0.8 GHz, KDCO x0.9 to x1.1 | 0.98 to 1.08 MHz; 1.78 to 1.97 dB over the five corners | 0.65 to 1.35 MHz, 2.5 dB | `model` bench, run S2 | model, fitted to schematic block runs |
| Cold start, reset to lock, 0.4 to 0.8 GHz | 11.9 to 12.5 us over the five corners | 25 us | `model` bench, run S2 | model |
| 5% word step: settling (frequency over 16 REF cycles), shortest period over the new one | 0.88 to 1.56 us, 0.952 | 5 us, 0.9 | `model` bench, run S2 | model |
| Fractional spur at F = 1/64 | -38.6, -38.0, -37.2, -40.0, -38.3 dBc | -35 dBc | `model` bench, run S2 | model |
| Integer jitter at 0.8 GHz; fractional at 15.9 x REF | 5.9, 7.6, 8.8, 6.3, 6.9 ps; 7.3, 7.5, 7.7, 7.4, 7.5 ps | 15 ps (tt), 50 ps (stretch) | `model` bench, run S2 (8.0 ps at tt in run S1, design note 7.58) | model, estimate from simulated sensitivities and device noise |
| Noise budget at tt: TDC, DAC, rss; DCO L(1 MHz) at 0.8 GHz | 9.8, 6.2, 11.8 ps; -106.4, -105.9, -107.0, -106.9, -107.2 dBc/Hz | -92 dBc/Hz (budget) | `model` bench (`model/noise_budget.py`, `model/dco_noise.py` in the fit), run S2 (design note 7.58) | model, estimate from .noise and the ISF |
| Temperature ramps to 125 C and to -40 C over 200 us after one calibration at 0.8 GHz: losses of lock, band searches | 0, 0 at every corner (fitted drift +65, -29, +170, +93, +124 ppm/C) | 0 (aim) | `model` bench, run S2 | model, linear drift law |
| Closed-loop bandwidth, peaking at 110 kHz a code nominal (KDCO x0.9 to x1.1) | 0.91 to 1.09 MHz, 1.8 to 2.1 dB | 0.65 to 1.35 MHz, 2.5 dB | `tests/test_loop_gain.py` | model |
| Acquisition gear bandwidth, peaking (KDCO x0.5 to x2) | 1.2 to 6.3 MHz, 1.6 to 3.3 dB | | `tests/test_loop_gain.py` | model |
| MASH 1-1-1 against the Python reference | bit-exact over 8 cases | | `tests/test_mash_rtl.py` | logic |
| MASH sum over any 2^16 outputs after its 2-edge fill | exactly F, odd and even codes | F | `tests/test_mash.py` | model |
| Fractional cold start at N = 8 and 15, F = 0.01 to 0.99, both divider latencies: raw code, lock after reset | 16 to 47, 11.9 to 12.5 us | 12 to 51, 25 us | `tb/tb_fractional.sv` | logic around the model package (latency 1) and the logic bench's model (latency 0) |
| TDC spacing correction residual, planted 0.05 / 0.5-step errors in fractional lock at N = 8 and 15 | F = 0.37: 0.026 to 0.030 / 0.027 step; F = 1/64: 0.006 to 0.009 / 0.045 to 0.060 step (six listed misses) | 0.015 step | `tb/tb_fractional.sv` (Verilator), run S1 | logic around the model package and the typical fit |
| Logic timing at ss_100C_1v60, 5% derate, unplaced: half cycle, TDC input, REF, FDIV, reset recovery slack | +0.59, +1.44, +3.73, +1.85, +5.60 ns | 0 | `make timing` on commit f44c4dc (not in CI) | Yosys netlist, buffered by repair_design |
| Logic cells, area before the flow | 21,979 cells, 157,245 um2 | | `make timing` on commit f44c4dc (not in CI) | Yosys netlist |
| Logic bench and datapath testbenches, with a 1 ms Hold under Verilator | 254 cases passed, failures = 0, 6 listed misses | 0 | `tb/run.sh`, run S1 | logic |

## 3 Using the repository

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, Python 3 with pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every figure against the specification's limits. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Builds the logic and runs the `loop` bench at the typical corner as CI does: the DCO fit, the step run on transistors from a saved state, the settling run with the behavioural DCO and divider, and the model's step run for the agreement |
| `make loop-settle` | The whole settling run on transistors at the typical corner beside a behavioural one from the same start, outside CI (35 and 12 CPU minutes in run loop_settle_tt of commit 7e01261). It makes no step run, so `signoff sim` reports the step rows as not measured and the target ends with an error |
| `make loop-fault-fine` | The step run in a copy whose analog top reverses the fine bus (`tests/faults/fine_bus_reversed.patch`), outside CI; `step_correction` must fail |
| `python3 model/dco_noise.py --band B --code C` | DCO phase noise by device group from `.noise` and the ISF, inside a signoff command bench (or with `--header` and `--netlist`) |
| `make model` | Builds the real-number model around the logic (`semra_model_top`) with Verilator, once; the `model` bench reads its fit at run time |
| `make corners-wide` | Fits and runs the model at the slow-cold and fast-hot crossings, outside CI (design notes, section 7) |
| `make timing` | Synthesises the logic with Yosys, buffers its high-fanout nets with OpenROAD's repair_design on a trial placement, and times it unplaced with OpenSTA on ss_100C_1v60 with a 5% derate (`flow/timing.sh`, `flow/semra.sdc`); not part of CI |
| `make test` | What CI runs: builds everything, runs the Python tests, then `signoff run` on each configuration in `signoff/` (whose `logic` bench runs `tb/run.sh`), and prints `signoff/pending` |

`.ci/run` installs what the tests import and calls `make test`.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `dco.spice`, `mmd.spice` and `semra_analog.spice` are parents |
| `rtl/` | Synthesisable SystemVerilog of the logic, and the d_cosim wrapper `semra_cosim` |
| `benches/` | ngspice decks and command benches (`loop.py`, `model.py`, `dco.py`, `band_settle.py`, `tdc.py`, `mmd.py`) |
| `model/` | Behavioural DCO and divider for the settling run, the real-number model package and its corner fit, the Python MASH, loop-gain model, noise budget and DCO noise measurement |
| `tb/` | Logic testbenches (`tb/run.sh`) |
| `flow/` | Synthesis and static timing script of the logic, and its SDC |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | Design review record, design notes and CI time budget |
