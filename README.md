# Cascade tuned lowpass

This IP is a self-tuning anti-alias filter for the ADC input of a microcontroller on IHP SG13G2. It is a fourth-order Butterworth gm-C lowpass with a 1 MHz cutoff, built from sg13_lv devices, for supplies from 1.08 V to 1.32 V and temperatures from -40 C to 125 C.

Every integrator, in the master and in the slave, is the same cell: a degenerated NMOS-pair gm cell with cascoded loads, a floating cap_cmim capacitor and a 4-bit capacitor bank. A master quadrature oscillator made of two such integrators oscillates at Gm/C. A comparator squares its output, and a charge-pump phase-frequency detector locks it to the 4 MHz clock divided by four. The tuning voltage VTUNE sets the bias of every gm cell, so the slave follows the master. At start-up the SystemVerilog block `cap_search` picks the bank code by counting clock edges over eight master periods, and the analog loop then takes up the rest.

```
 CLK 4 MHz -> divider /4 -> PFD -> charge pump -> loop filter -> VTUNE -> tune_bias -> IBIAS to every gm cell
                             ^                                            
                             | OSC                                      
                        comparator <- master: integrator -> integrator -+ (one crossing)
                                              ^   limiter, kick         |
                                              +-------------------------+
 INP/INN -> integrator -> damped loop Q 0.541 -> integrator -> damped loop Q 1.307 -> OUTP/OUTN
 cap_search (SystemVerilog): CLK, EN, OSC -> CODE[3:0] to every bank, DONE to the charge pump
```

## Results

Every figure below comes from the schematic, from the clean-clone CI run (`.ci/run`, which runs `signoff run signoff/lpf.toml`) of this design. The whole circuit ran in bench `tuned` with `cap_search` acting through d_cosim, and the held figures come from its second pair of decks, with the searched code and the locked VTUNE held. The worst corner is the one nearest its limit among the corners that gave a figure.

| Row | Limit | Figure at tt | Worst corner | Bench |
|---|---|---|---|---|
| Cutoff after calibration | 940 to 1060 kHz | 1002.0 kHz | 949.8 kHz at ff_hot, none at ss_cold and ff_cold | `tuned` |
| Lock from EN, VTUNE within 1 % | at most 100 us | 55.8 us | 86.3 us at ss_hot | `tuned` |
| DC gain | 0 +- 0.5 dB | -0.051 dB | -0.108 dB at ss_hot | `tuned` |
| THD, 200 mVpp at 100 kHz | at most -40 dB | -51.9 dB | -45.8 dB at ff_hot | `tuned` |
| Output noise, 10 Hz to 1 MHz | at most 250 uVrms | 170.0 uVrms, estimated from .noise | 233.2 uVrms at ss_hot | `tuned` |
| Supply current, IREF included | at most 1.0 mA | 0.584 mA | tt only | `tuned` |
| Cutoff with mismatch, 16 samples | 940 to 1060 kHz | 981.3 kHz to 1.039 MHz over 12 samples | 4 samples give no figure | `matching` |
| DC gain with mismatch, 16 samples | 0 +- 0.5 dB | -0.130 to +0.118 dB over 12 samples | 4 samples give no figure | `matching` |
| Cutoff before calibration (reported) | none | 1.019 MHz at code 6 | 649 kHz at ss_hot, 1.501 MHz at ff_cold | `untuned` |
| Gm change over the VTUNE range | at least -15 % and +15 % | -34.9 % and +22.1 % | +17.5 % at ss_hot | `tuning` |
| CMFB phase margin, worst node | at least 45 degrees | 61.5 degrees at code 0 | 58.9 degrees at ff_cold | `gm_cell` |
| Master start-up | at most 10 us | 1.8 us | 2.6 us at ss_hot | `master` |

The searched codes are 7 at tt, 4 at ff_hot and 0 at ss_hot. ngspice stops the lock transient at ss_cold and ff_cold with a time step too small, so those corners give no held figures. In the mismatch run 4 of the 16 samples give no figure, because their operating point fails even from a node set of their own transient op solution, or leaves no solution to take one from. The project's own budget rows (Gm/Go, headroom, Kvco and the master's amplitude, drift, common mode and error, also over 16 samples in bench `master_matching`) are printed by the same run, and the crossings of the ranges are in `doc/crossings.md`. Every open item stands in `signoff/pending` with its figure and reason.

## Drawn core

![Drawn core](doc/core_layout.png)

`layout/core.tcl` draws the core from the kit's device generators: the master's two integrators and the first slave integrator as one subcell side by side, the limiter, the comparator with the dummy comparator pair, and the slave's extra 120 fF floor a side as its own cell. Every figure below comes from `signoff run signoff/core.toml` in the clean-clone CI run of this design, on the extracted core.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 markers |
| LVS, netgen | match |
| Extraction | capacitance only, wiring per net in `doc/notes/core-layout.md` |
| Area | 1.067 mm2 |
| Planted layout fault (master crossing drawn straight) | fails LVS |

Bench `core_match` holds the master's frequency against the slave integrator's unity-gain frequency at code 6 and VTUNE at half the supply, limit 2 %. It gave -0.57 % at tt and +0.10 % at ss_hot in the same CI run. At ss_cold, ff_cold and ff_hot a deck's operating point failed, so those corners give no figure yet.

The drawn core is not yet listed in `signoff/lpf.toml`, so the whole-circuit benches above still run its schematic.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model, Icarus Verilog, Magic, netgen and KLayout for the layout, and the `signoff` command. `make` builds a Python environment in `.venv` from `requirements.txt` before any target that needs one.

| Command | What it does |
|---|---|
| `make sim` | Builds the search logic and runs the whole circuit at the typical corner (bench `tuned`), printing its figures |
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | Draws the core in Magic into `build/layout` and gathers its schematic for LVS |
| `make layout-reduced` | Extracts the drawn core with Magic through `signoff extract` and joins its fingers, resistor segments and capacitances into `build/layout/core_reduced.sp`, the netlist that every bench simulates |
| `make layout-check` | Runs the kit's KLayout DRC on the integrator and the core, extracts the core and compares it in netgen |
| `make layout-picture` | Draws `doc/core_layout.png` from the core's GDS |
| `make crossings` | Runs each block's bench at the crossings of the ranges and writes `doc/crossings.md` |
| `make temperature-step` | Searches the code at -40 C and trims the master at 125 C with it, and the reverse, and writes their section of `doc/crossings.md` (`LOCK=0` takes the code from the search deck alone) |
| `make lock-retry CORNER=name` | Runs bench `tuned` at one corner with up to three lock attempts |

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the typical, slow and fast corners of process, supply and temperature and holds each figure to the specification's limits in `signoff/lpf.limits.toml`, and to the project's own budget rows in `signoff/lpf.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, with its reason. `signoff/core.toml` holds the drawn core to its DRC, LVS and capacitance extraction, and to the row master_slave_match in `signoff/core.limits.toml`.

While you work on one block, run one bench at one corner, for example `signoff sim signoff/lpf.toml gm_cell --corner tt`.

## Ports of lpf_top

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | in | signal, 200 mVpp differential full scale, common mode at VCM |
| OUTP, OUTN | out | filtered signal, up to 0.5 pF per side |
| VCM | out | common-mode reference for the driver ahead of the filter |
| IREF | in | 10 uA reference current, flowing in |
| CLK | in | 4 MHz clock |
| EN | in | high starts the search and the loop, low resets both |
| HOLD | in | high freezes VTUNE with the charge pump off |
| VTUNE | analog | loop filter node, for observation and for holding in test |
| OSC | out | squared master output, to `cap_search` |
| CODE0 to CODE3, DONE | in | from `cap_search` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, `lpf_top.sp` at the top |
| `layout/` | The Magic script that draws the core, its DRC, extraction and LVS scripts, and the script of its picture |
| `crossings/` | The configuration of the crossings and the script that runs them |
| `rtl/` | `cap_search.sv` |
| `benches/` | ngspice decks, and the command benches `tuned.py`, `matching.py`, `master.py` and `core_match.py` that run several decks or samples |
| `lpf/` | Python measurement code used by the command benches |
| `signoff/` | The configuration, the specification's locked limits, and the pending list |
| `tests/` | Unit tests of the measurement code, and planted faults under `tests/faults/` |
| `doc/` | The design review table and notes on design failures |
