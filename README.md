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

Every figure below is from the schematic (no block is drawn yet) at the
typical corner (tt, 1.2 V, 27 C), and names the run that made it. None is
from extracted layout or from the phase-domain model, which is not built yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Phase error at the PFD when the loop starts | 149.97 ps | at least 100 ps | `make lock` (lock testbench, whole loop on transistors), schematic |
| Largest PFD phase error, last ten reference cycles | 8.67 ps | at most 20 ps | same run, 62 reference cycles (0.41 us), 1865 CPU s |
| Same, Verilog-A oscillator and divider, transistors elsewhere | 8.40 ps | at most 20 ps | lock testbench on `spice/pll_settle.spice`, schematic |
| Same, behavioural loop | 4.55 ps | at most 20 ps | lock testbench on `spice/pll_behav.spice`, model |
| Oscillator band, 16 codes, Vtune 0.30 to 0.70 VDD | 4.714 to 5.259 GHz | 4.90 and 5.10 GHz inside | `benches/qvco.sp`, schematic |
| Largest bank step, least code overlap | 35.9 MHz, 60.4 % | 40 MHz, 25 % | `benches/qvco.sp`, schematic |
| Kvco at 0.30, 0.50, 0.70 VDD | 109, 229, 133 MHz/V | | `benches/qvco_kvco.sp`, schematic |
| I-to-Q phase at codes 0, 7, 15 | +90.37, +90.22, +90.02 deg | | `benches/qvco_quad.sp`, schematic, k = 0, no mismatch |
| Divide-by-32 at 5.9 GHz and 5.0 GHz | 32, 32 | | `benches/div_toggle.sp`, schematic |
| ref_clk edges in 10 us with the reference stopped | 0 | | `benches/refbuf_quiet.sp`, schematic |
| Supply current, sum of the block testbenches | 20.6 mA (24.7 mW) | 35 mW | sum of the tt block testbenches in `doc/datasheet.rst`, schematic, not a loop run |

The rows of the specification that are not met yet, with their reasons, are
in `signoff/pending`. They include every corner other than tt, the I/Q phase
error under mismatch, the reference spur, jitter, the phase-domain model and
the control logic.

The lock transient is in `doc/plots/lock.png` and the tuning curves in
`doc/plots/tuning.png`. Block figures, the CPU time of each testbench and the
change table against the oscillator paper are in `doc/datasheet.rst`. The
review findings and where each is covered are in `doc/design_review.rst`, and
the failures met on the way are in `doc/failures/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/netlists/` |
| `spice/` | levels above the leaves: the analog top, coils, wire loads, the behavioural and settling tops, the serializer load |
| `va/` | Verilog-A oscillator and divider, compiled by OpenVAF into `build/va/` |
| `benches/` | ngspice testbenches and the lock testbench script |
| `bohquadsampler/` | measurement code and the lock run (Python) |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds test inputs written for them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, control logic, design review, bring-up record and failure notes |

## Tools

The project needs ngspice, xschem, OpenVAF, Python 3 with the packages of
`requirements.txt`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine. `signoff run` ends with one verdict line,
and only SIGNOFF PASS on that line is signed off. SIGNOFF OPEN means that
every failing item is on `signoff/pending`, which lists what is not built or
not met yet.

## Commands

Each of these does its own set-up on a fresh machine (Python packages,
netlists and compiled Verilog-A):

| Command | What it does |
|---|---|
| `make lock` | the whole loop on transistors at tt, with `doc/plots/lock.png` |
| `make check` | the pytest tests, then `signoff run` on every configuration in `signoff/`, then the pending list |

`make run DECK=benches/NAME.sp` runs one testbench by hand at tt in
`build/runs/NAME/`.
