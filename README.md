# SEMRA

SEMRA is a fractional-N all-digital PLL IP for SKY130 that clocks one core cluster of a many-core
accelerator. It makes 0.4 to 0.8 GHz from a 50 MHz reference in steps of 50 MHz/2^16 (762.9 Hz), on
1.8 V from -40 to 125 °C. A four-stage ring DCO with a 6-bit MIM band bank and a 10-bit fine current
DAC is divided by an extended 2/3-cell divider driven by a third-order MASH. A counter-assisted
phase-sampling TDC measures the time from each divider edge to the reference in eighths of a DCO
period, and a REF-clocked replica of the MASH cancels the divider's phase wander before the PI filter,
so fractional mode keeps the loop of integer mode.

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

RESULTS_TABLE

## 3 Using the repository

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, Python 3 with pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every figure against the specification's limits. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Builds the logic for d_cosim and runs the transistor loop at the typical corner, printing its lock figures |
| `make test` | What CI runs: builds everything, runs the Python and logic tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the tests import and calls `make test`.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `dco.spice`, `mmd.spice` and `semra_analog.spice` are parents |
| `rtl/` | Synthesisable SystemVerilog of the logic, and the d_cosim wrapper `semra_cosim` |
| `benches/` | ngspice decks and command benches (`loop.py`, `dco.py`, `tdc.py`, `mmd.py`) |
| `model/` | Behavioural DCO and divider for the settling run, the Python MASH and loop-gain model |
| `tb/` | Logic testbenches (`tb/run.sh`) |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | Design review record, design notes and CI time budget |
