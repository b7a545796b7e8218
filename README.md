# bohquadsampler

bohquadsampler is a quadrature clock PLL for the transmitter of a 10 Gb/s
half-rate serial link. It delivers differential I and Q clocks at 5.000 GHz
from a 156.25 MHz reference, on IHP SG13G2 with sg13_lv devices at 1.2 V
(1.14 to 1.26 V, -40 to 125 C). The oscillator is a bottom-series quadrature
LC VCO (BS-QVCO) after P. Andreani and X. Wang, "On the phase-noise and
phase-error performances of multiphase LC CMOS VCOs" (IEEE Journal of
Solid-State Circuits, 2004), and the rest is an integer-N charge-pump loop
with N = 32.

```
ref_in ─► refbuf ─► ref_clk ─┬──────► pfd ─► cp ─► lpf ─┬─► vtune ─► qvco_core ─┬─► iqbuf ─► i_p/i_n
 ref_en (chip pin) ┘         │         ▲                 │  bank[3:0] ─►          ├─► iqbuf ─► q_p/q_n
                             │         │ div_clk         └─► vtcomp ─► comp_hi/lo │
                             │         └── div16_tspc ◄── div2_cml ◄── I tank ◄──┤
                             │                            div2_cml (working copy) ◄── Q tank
                             └─► pll_ctrl (ref/2): sequencer, bank search, lock, drift, registers
                                 bias: nbias lines, pump reference (V/R), vmid, vvar
```

Frequency rises with Vtune and UP raises Vtune. Bank code 0 is the least
capacitance and the highest frequency. I leads Q by 90 degrees.

## Results

The table gives the figures of the CI run of commit 04b9fee, `signoff run
signoff/bohquadsampler.toml` and `signoff run signoff/qvco_core.toml` at each
corner that the specification names. The QVCO core is drawn: rows marked
extracted layout simulate the core from its extraction and every other block
from its schematic, rows marked model come from the phase-domain model with
parameters measured on the same netlists, the logic's rows come from its RTL
testbench, and the flow rows from pll_ctrl placed and routed by the stock
OpenROAD flow. Stretch rows are printed and gate nothing. The rows that are
not met are listed with their reasons and attempts in `signoff/pending`, and
the four planted faults in `doc/datasheet.rst`.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| range_low (GHz) | <= 4.90 | 4.816 | 4.846 | 4.772 | extracted layout |
| range_high (GHz) | >= 5.10 | 5.254 | 5.319 | 5.156 | extracted layout |
| code_overlap (%) | >= 25 | 64.7 | 59.6 | 69.2 | extracted layout |
| bank_step (MHz) | <= 40 | 27.9 | 30.5 | 23.7 | extracted layout |
| iq_phase_error (deg) | <= 2.0 | 1.86 | 1.69 | 1.96 | extracted layout |
| ref_spur (dBc) | <= -40 | -93.30 | -94.75 | -90.10 | extracted layout |
| ref_spur_mismatch (dBc) | <= -40 | -77.13 |  |  | extracted layout |
| ref_spur_stretch (dBc) | <= -45 | -93.30 | -94.75 | -90.10 | extracted layout |
| bandwidth_low (MHz) | >= 3 | 3.95 | 3.99 | 3.49 | model |
| bandwidth_high (MHz) | <= 6 | 4.97 | 5.36 | 5.80 | model |
| phase_margin (deg) | >= 50 | 56.0 | 55.0 | 55.2 | model |
| ramp_lock | 0 | 0 | 0 | 0 | model |
| drift_settling (ps) | <= 5 | 0.19 | 1.00 | 0.02 | model |
| jitter (ps) | <= 1.5 | 0.159 | 0.223 | 0.114 | model |
| jitter_stretch (ps) | <= 1.0 | 0.159 | 0.223 | 0.114 | model |
| settle_start (ps) | >= 100 | 150.00 | 150.00 | 149.99 | extracted layout |
| settle_lock (ps) | <= 20 | 11.13 | 12.24 | 6.29 | extracted layout |
| settle_agreement (%) | <= 20 | 12.5 | 22.0 | 0.9 | extracted layout |
| cycles_count | 0 | 0 | 0 | 0 | extracted layout |
| cycles_correction (%) | >= 10 | 63.9 | 63.5 | 70.7 | extracted layout |
| power (mW) | <= 35 | 27.14 |  |  | extracted layout |
| lock_start (ps) | >= 100 | 109.44 |  |  | extracted layout |
| lock_typical (ps) | <= 20 | 18.25 |  |  | extracted layout |
| lock_agreement (%) | <= 20 | 0.6 |  |  | extracted layout |
| logic_failures | 0 | 0 |  |  | RTL |
| logic_cases | >= 6 | 96 |  |  | RTL |
| logic_reset | 0 | 0 |  |  | RTL |
| flow_routing | 0 | 0 |  |  | routed block |
| flow_setup (ns) | >= 0 | 2.302 |  |  | routed block |
| flow_hold (ns) | >= 0 | 0.099 |  |  | routed block |
| core_iq_error (deg) | <= 2.0 | 0.25 | 0.27 | 0.43 | extracted layout |

Block figures, the CPU time of each bench and the change table against the
oscillator paper are in `doc/datasheet.rst`; the tuning curves, the lock
transient and the phase noise by source are in `doc/plots/`. The review
findings and the test or run that covers each are in `doc/design_review.rst`,
and the failures met on the way are in `doc/failures/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/netlists/` |
| `spice/` | levels above the leaves: the analog top, coils, wire loads, the behavioural and settling tops, the serializer load |
| `va/` | Verilog-A oscillator and divider, compiled by OpenVAF into `build/va/` |
| `benches/` | ngspice testbenches and the lock testbench script |
| `bohquadsampler/` | measurement code, the shared ngspice and tank runners, and the closed-loop runs (Python) |
| `model/` | the phase-domain model and the noise estimate (Python with NumPy and SciPy) |
| `rtl/` | the control logic pll_ctrl (SystemVerilog) |
| `flow/` | the configuration and constraints of pll_ctrl for the stock OpenROAD flow on ihp-sg13g2 |
| `tests/` | pytest tests of the measurement code and the model, the logic's testbench in `tests/logic/`, test inputs written for them in `tests/cases/`, and the planted faults in `tests/cases/faults/` |
| `signoff/` | the sign-off configurations (the whole PLL, and the drawn core alone), the locked limits and the pending list |
| `layout/` | the drawn QVCO core: the Magic script, the kit's resistor and MIM PCells it reads, its extraction, the finger merge that gives the simulated netlist and the isolated wells' junctions added to it, built into `build/layout/` and `build/extracted/` |
| `doc/` | datasheet, control logic, design review, bring-up record and failure notes |

## Tools

The project needs ngspice, xschem, OpenVAF, Icarus Verilog, Verilator, Yosys,
Magic, KLayout (with the PDK's PCell library), Netgen, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages of
`requirements.txt`, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line,
and only SIGNOFF PASS on that line is signed off. SIGNOFF OPEN means that
every failing item is on `signoff/pending`, which lists what is not met,
with its best figure and the attempts made on it.

## Commands

Each of these does the set-up it needs on a fresh machine (Python packages,
netlists, compiled Verilog-A, and the core's layout and extraction). The
commands that run a bench run it through `signoff sim` on the netlists of the
sign-off configuration, so the QVCO core is simulated from its extraction and
every other block from its schematic.

| Command | What it does |
|---|---|
| `make lock` | the lock bench (the whole loop on transistors) at tt, run in `build/signoff-dev/lock-tt/`, then `doc/plots/lock.png` drawn from that run's `lock.raw` by `benches/plot_lock.py` |
| `make qvco CORNER=slow` | the range bench (`benches/qvco.sp`) at one corner, run in `build/signoff-dev/qvco-CORNER/` |
| `make bench BENCH=NAME CORNER=slow` | one bench of the sign-off configuration at one corner without mismatch samples, run in `build/signoff-dev/NAME-CORNER/` |
| `make layout` | the core's layout (`build/layout/qvco_core.gds`) and its merged extraction (`build/extracted/qvco_core.spice`) |
| `make flow` | pll_ctrl through the stock OpenROAD flow, timed at the slow and fast corners |
| `make hold-start` | the start points of the hold search at each corner (`benches/hold_start.csv`) from the extracted core, after a change to the tank |
| `make pump-balance` | the pump's static offset, dc current and charge slope at each corner's lock point (`benches/pump_balance.csv`), after a change to the pump, the PFD, the dividers or the tank; the pump bench fails while the table is not its own |
| `make check` | the pytest tests, then `signoff run` on every configuration in `signoff/` side by side, then the pending list; `.ci/run` checks the tools and runs it from a clean build. Benches and planted faults share identical ngspice runs through the run cache in `build/run-cache/` (`bohquadsampler/runcache.py`), emptied before sign-off starts: a deck whose text, included files and reached cells equal an earlier run's gets that run's files back, and leaves `NAME.cached` in its folder |

`make run DECK=benches/NAME.sp` runs one block testbench by hand at tt in
`build/runs/NAME/`, on the schematics.
