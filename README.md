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
figures are schematic (no block is drawn yet), at the typical corner unless noted; the loop-gain
figures are model. "CI run" is the fresh-clone run of `.ci/run` on commit 3966381 (8 cores, empty
HOME), whose `signoff run` made every bench at tt, ss_hot and ff_cold; other runs name their
command. It took 24.8 minutes and 131.0 CPU minutes (`doc/ci_budget.rst`). The loop runs named `loop_*` came from `signoff sim signoff/semra.toml loop --corner CORNER
--out build/signoff/RUN` with the TDC cell before its revision (design note 4.11).
The full list of rows not yet met is `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run | Kind |
|---|---|---|---|---|
| DCO range, lowest / highest (tt) | 0.21 / 1.07 GHz | 0.4 / 0.8 GHz | `dco` bench | schematic, 3 fF per phase for the next stages |
| DCO range, ss_hot / ff_cold | 0.17-0.97 / 0.28-1.18 GHz | 0.4 / 0.8 GHz | `dco` bench | schematic |
| Least band overlap (tt, ss_hot, ff_cold) | 65, 54, 74% | 30% | `dco` bench | schematic |
| KDCO near 0.77 GHz | 111 kHz per code | | `dco` bench | schematic |
| Ring start from the common-mode state | 4.5 ns (9.7 ns at ss_hot) | 100 ns | `dco` bench | schematic |
| Ring start from dco_en, bands 0 and 63 (tt, ss_hot, ff_cold) | 6.4, 10.2, 3.9 ns | 20 ns | `dco` bench | schematic |
| Least fine span over the bands (tt, ss_hot, ff_cold) | 14.3, 10.9, 16.0% of f | 14% (design aim) | `dco` bench | schematic |
| Largest fine LSB, slope at code 0 or 1023 (tt, ss_hot, ff_cold) | 0.018, 0.016, 0.020% of f | 0.015% (design aim) | `dco` bench | schematic |
| Peak FM near 0.8 GHz, 20 mV at 6.25 MHz on the logic supply of en's buffer (tt, ss_hot, ff_cold) | 0.007, 0.009, 0.004% | 0.02% | `dco` bench | schematic |
| DCO phase noise L(1 MHz) near 0.8 GHz (tt, ss_hot, ff_cold) | -98.3, -101.4, -96.8 dBc/Hz | -92 dBc/Hz (noise budget) | `model/dco_noise.py`, not in CI | schematic, estimate from .noise and the ISF |
| L(1 MHz) at tt by group: ring, main source, DAC, bias chain | -105.2, -104.7, -112.6, -101.0 dBc/Hz | | `model/dco_noise.py`, not in CI | schematic, estimate from .noise and the ISF |
| DCO noise in the model fit at its 0.8 GHz band and code: L(1 MHz), white / flicker FM (tt, ss_hot, ff_cold) | -97.7, -100.4, -96.2 dBc/Hz; 67, 66, 56 Hz^2/Hz / 3.1e8, 1.6e8, 4.1e8 Hz^2 | | `model` bench (`model/dco_noise.py` in the fit), CI run | schematic, estimate from .noise and the ISF; the tool's ring runs 10% fast on its load stand-in |
| Divider, wrong moduli 5 to 20 at 1.1 times the top DCO frequency, ckv from a d2s_buffer (1.085, 0.996, 1.18 GHz at tt, ss_hot, ff_cold) | 0 at every corner | 0 | `mmd` bench | schematic |
| Divider, wrong periods across 7/8 and 15/16 | 0 at every corner | 0 | `mmd` bench | schematic |
| TDC transfer errors near 0.81 GHz, real divider (tt, ss_hot, ff_cold) | 0, 0, 0 | 0 | `tdc` bench, CI run | schematic |
| TDC DNL / INL of the phase steps, 36 time steps a period (tt, ss_hot, ff_cold) | 0.07 / 0.06, 0.04 / 0.05, 0.18 / 0.17 LSB, with up to about 0.2 LSB from the time step at ff_cold | | `tdc` bench, CI run | schematic |
| TDC outputs after REF at the TDC, at the logic's buffers: latest (ss_hot), earliest (ff_cold) | 1.65 ns, 0.18 ns | | `tdc` bench, CI run | schematic |
| TDC phase thresholds, largest nonlinearity at 72 time steps a period (tt, ss_hot, ff_cold) | 0.026, 0.044, 0.035 step | | `phase_thresholds` in `benches/tdc.py`, not in CI | schematic |
| Bias reference current, settling | 10.0 uA, 0.64 us | 1 us | `bias` deck | schematic |
| d2s_buffer duty at 0.8 GHz | 50.0% | 50 +- 2% | `d2s` deck | schematic |
| clk_switch rise-fall skew, DCO path | 4 ps | 20 ps | `clk_switch` deck | schematic |
| Power of the analog blocks in lock at 0.8 GHz (tt, ss_hot, ff_cold) | 3.15, 3.07, 3.29 mW | 22 mW (tt) | `loop` bench, step run, CI run | schematic |
| Two-period phase step at 0.8 GHz, code change less the -16 it must give, samples after the step (tt, ss_hot, ff_cold) | 0, 0, 0 LSB; 12 at each | 1 LSB; 12 | `loop` bench, step run from a saved state, CI run | schematic |
| Same step, DCO frequency change at the output buffer over the change the proportional gain asks for (tt, ss_hot, ff_cold) | 0.96, 0.99, 0.99 | 0.75 to 1.33 | `loop` bench, step run, CI run | schematic |
| Same step with the fine bus reversed in the analog top (tt) | -7.41 | 0.75 to 1.33, must fail | `make loop-fault-fine`, not in CI (run loop_fault_fine_tt) | schematic, fine_dac before its gate filters |
| Model against transistors after the step, largest error difference over the step (tt, ss_hot, ff_cold) | 6.25, 6.25, 6.25% | 20% | `loop` bench, step run and the model from the same start, CI run | model and schematic |
| Settling run at N + F = 15.37: rms phase error over the 64 cycles that set the lock flag (tt, ss_hot, ff_cold) | 0.50, 0.52, 0.49 LSB | 1 LSB | `loop` bench, settling run, CI run | behavioural DCO and divider, the rest schematic |
| Settling run: frequency error over the same cycles, lock flag (tt, ss_hot, ff_cold) | 133, 137, 111 ppm, 1 at each | 200 ppm, 1 | `loop` bench, settling run, frequency at the output buffer ahead of the clock switch, CI run | behavioural DCO and divider, the rest schematic |
| Settling run: first phase error, lock flag after loop close (tt, ss_hot, ff_cold) | 14.5, 14.5, 13.5 LSB; 1.94, 1.92, 1.94 us | | `loop` bench, settling run, CI run | behavioural DCO and divider, the rest schematic |
| Whole settling run on transistors at tt: first error, lock flag after loop close, rms error, frequency error | 16.5 LSB, 1.88 us, 0.655 LSB, 244.8 ppm (frequency missed, the tail of the pull-in, design note 6.30) | 1 LSB, 200 ppm | `make loop-settle`, not in CI (run loop_settle_tt of commit 7e01261, 34.7 CPU min) | schematic |
| Behavioural settling run with the transistor run's waits (tt): first error, lock flag after loop close, rms error, frequency error | 15.5 LSB, 1.92 us, 0.541 LSB, 173.9 ppm; within 1 LSB of the transistor run at every sample | | `make loop-settle`, the same run | behavioural DCO and divider, the rest schematic |
| Closed-loop bandwidth, peaking (KDCO x0.9 to x1.1) | 0.91 to 1.09 MHz, 1.8 to 2.1 dB | 0.65 to 1.35 MHz, 2.5 dB | `tests/test_loop_gain.py` | model |
| Bandwidth, peaking at 0.4 to 0.8 GHz, KDCO x0.9 to x1.1 (tt, ss_hot, ff_cold) | 0.98 to 1.01, 1.01 to 1.04, 1.02 to 1.03 MHz; 1.80 to 1.96 dB | 0.65 to 1.35 MHz, 2.5 dB | `model` bench, CI run | model, fitted to schematic block runs |
| Cold start, reset to lock, 0.4 to 0.8 GHz (tt, ss_hot, ff_cold) | 11.9 to 12.0, 11.9 to 12.0, 11.9 to 12.4 us | 25 us | `model` bench, CI run | model |
| 5% word step: settling, shortest period over the new one (tt, ss_hot, ff_cold) | 1.24 to 1.58 us, 0.952 | 5 us, 0.9 | `model` bench, CI run | model |
| Fractional spur at F = 1/64 (tt, ss_hot, ff_cold) | -38.1, -38.4, -39.0 dBc | -35 dBc | `model` bench, CI run | model |
| Integer jitter at 0.8 GHz, fractional at 15.9 x REF (tt, ss_hot, ff_cold) | 7.43, 7.26, 7.31 ps; 10.2, 8.7, 10.8 ps; budget 7.1 ps at tt (TDC 6.0, DAC 2.6, DCO of which the bias chain 2.4) | 15 ps (tt), 50 ps (stretch) | `model` bench, `model/noise_budget.py`, CI run | model, estimate from simulated sensitivities and device noise (`model/dco_noise.py` in the fit) |
| Acquisition gear bandwidth, peaking (KDCO x0.5 to x2) | 1.2 to 6.3 MHz, 1.6 to 3.3 dB | | `tests/test_loop_gain.py` | model |
| MASH 1-1-1 against the Python reference | bit-exact over 8 cases | | `tests/test_mash_rtl.py` | logic |
| MASH sum over any 2^16 outputs after its 2-edge fill | exactly F, odd and even codes | F | `tests/test_mash.py` | model |
| Fractional cold start at N = 8 and 15, F = 0.01 to 0.99, both divider latencies: raw code, lock after reset | 16 to 47, 11.9 to 12.5 us | 12 to 51, 25 us | `tb/tb_fractional.sv` | logic around the model package (latency 1) and the logic bench's model (latency 0) |
| TDC spacing correction residual, planted 0.05 / 0.5-step errors in fractional lock at N = 8 and 15 | F = 0.37: 0.026 to 0.030 / 0.027 step; F = 1/64: 0.006 to 0.009 / 0.045 to 0.060 step (six listed misses) | 0.015 step | `tb/tb_fractional.sv` (Verilator), CI run | logic around the model package and the typical fit |
| Logic timing at ss_100C_1v60, 5% derate, unplaced: half cycle, TDC input, REF, FDIV, reset recovery slack | +0.53, +1.39, +3.73, +1.85, +6.72 ns | 0 | `make timing` (not in CI) | Yosys netlist, buffered by repair_design |
| Logic cells, area before the flow | 21,238 cells, 155,842 um2 | | `make timing` (not in CI) | Yosys netlist |
| Logic bench and datapath testbenches, with a 1 ms Hold under Verilator | 254 cases passed, failures = 0, 6 listed misses | 0 | `tb/run.sh`, CI run | logic |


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
| `benches/` | ngspice decks and command benches (`loop.py`, `model.py`, `dco.py`, `tdc.py`, `mmd.py`) |
| `model/` | Behavioural DCO and divider for the settling run, the real-number model package and its corner fit, the Python MASH, loop-gain model, noise budget and DCO noise measurement |
| `tb/` | Logic testbenches (`tb/run.sh`) |
| `flow/` | Synthesis and static timing script of the logic, and its SDC |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | Design review record, design notes and CI time budget |
