# Cascade tuned lowpass

This IP is a self-tuning anti-alias filter for the ADC input of a microcontroller on IHP SG13G2. It is a fourth-order Butterworth gm-C lowpass with a 1 MHz cutoff, built from sg13_lv devices, for supplies from 1.08 V to 1.32 V and temperatures from -40 C to 125 C.

Every integrator, in the master and in the slave, is the same cell: a degenerated NMOS-pair gm cell with cascoded loads, a floating cap_cmim capacitor and a 4-bit capacitor bank. A master quadrature oscillator made of two such integrators oscillates at Gm/C. A comparator squares its output, and a charge-pump phase-frequency detector locks it to the 4 MHz clock divided by four in the logic. The tuning voltage VTUNE sets the bias of every gm cell, so the slave follows the master. At start-up the SystemVerilog block `cap_search` picks the bank code by counting clock edges over eight master periods, and the analog loop then takes up the rest.

```
 CLK 4 MHz -> cap_search /4 -> REF -> PFD -> charge pump -> loop filter -> VTUNE -> tune_bias -> IBIAS to every gm cell
                                      ^
                                      | OSC
                                 comparator <- master: integrator -> integrator -+ (one crossing)
                                                       ^   limiter, kick         |
                                                       +-------------------------+
 INP/INN -> integrator -> damped loop Q 0.541 -> integrator -> damped loop Q 1.307 -> OUTP/OUTN
 cap_search (SystemVerilog): CLK, EN, OSC -> CODE[3:0] to every bank, DONE and REF to the charge pump
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the start-up sequence, the results by corner and over mismatch, the model's figures and the plots. Every figure below comes from the clean-clone CI run of commit 90c51ae (`.ci/run`, which runs `signoff run signoff/lpf.toml`). In benches `tuned`, `matching`, `master` and `model` the master, the first slave integrator, the limiter and the comparator are the drawn core's reduced extraction, and the rest of the filter is schematic. The whole circuit ran in bench `tuned` with `cap_search` acting through d_cosim, and the held figures come from decks with the searched code and the locked VTUNE held.

| Row | Limit | Figure | Corners without a figure | Bench |
|---|---|---|---|---|
| Cutoff after calibration | 940 to 1060 kHz | 977.2 to 991.5 kHz, and 918.9 kHz at ff_hot | ss_hot | `tuned` |
| Lock from EN, VTUNE within 1 % | at most 100 us | 46.5 to 66.5 us | ss_hot | `tuned` |
| DC gain | 0 +- 0.5 dB | -0.126 to +0.071 dB | ss_hot | `tuned` |
| THD, 200 mVpp at 100 kHz | at most -40 dB | -49.8 to -45.0 dB | ss_hot | `tuned` |
| Output noise, 10 Hz to 1 MHz | at most 250 uVrms | 129.8 to 208.4 uVrms, estimated from .noise | ss_hot | `tuned` |
| Supply current, IREF included | at most 1.0 mA | 0.559 mA at tt | | `tuned` |
| Cutoff with mismatch, 16 samples | 940 to 1060 kHz | 973.5 to 992.3 kHz over 10 samples | samples 3, 5, 6, 7, 12 and 15 | `matching` |
| DC gain with mismatch, 16 samples | 0 +- 0.5 dB | -0.199 to -0.027 dB over 10 samples | samples 3, 5, 6, 7, 12 and 15 | `matching` |
| Model against the transistors' cutoff | at most 2 % | -1.159 to +0.010 % | | `model` |
| Cutoff before calibration (reported) | none | 945.8 kHz at tt, code 6 | | `untuned` |
| Gm change over the VTUNE range | at least -15 % and +15 % | -20.9 % and +17.5 % at the worst corners | | `tuning` |
| CMFB phase margin, worst node | at least 45 degrees | 50.2 degrees at ff_cold, slave node S3 at code 0 | | `gm_cell` |
| Master start-up | at most 10 us | 2.65 us at ss_hot | | `master` |
| Search logic bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | | `logic` |
| Search logic flow | 0 violations, slack at least 0 | 0, setup 74.744 ns, hold 0.101 ns | | `flow` |

The lock transient ran to its end at all five corners. At ff_hot the cutoff misses its limit because the bank's off switches leak at 125 C. At ss_hot the master's common mode ran away after DONE and the master stopped, so the loop did not lock and the held decks did not run (doc/notes/lock-ss-hot-master-dies.md). In samples 3, 5, 6, 7 and 12 of bench `matching` the first held deck's operating point failed, and in sample 15 the master hardly moved with VTUNE, so its trim left the tuning range. The project's own budget rows (Gm/Go, headroom, Kvco and the master's amplitude, drift, common mode and error, also over 16 samples in bench `master_matching`) are printed by the same run, and the crossings of the ranges are in `doc/crossings.md`. Every open item stands in `signoff/pending` with its figure and reason, and each waits for the folded-cascode gm cell.

## Drawn core

![Drawn core](doc/core_layout.png)

`layout/core.tcl` draws the core from the kit's device generators: the master's two integrators and the first slave integrator as one subcell side by side, the limiter, the comparator with the dummy comparator pair, and the slave's extra 120 fF floor a side as its own cell. Input pairs sit in ABBA halves between dummies, the degeneration segments of the two sides alternate, each integrator's capacitors form a common-centroid array ringed by dummy units, and a substrate ring surrounds each block. A Metal1 comb on the slave's nodes gives them the master's wiring. Every figure below comes from `signoff run signoff/core.toml` in the clean-clone CI run of this design.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 markers |
| LVS, netgen | match |
| Extraction | capacitance only, reduced by `layout/reduce.py` |
| Area | 1.255 mm2 |
| Planted layout fault (master crossing drawn straight) | fails LVS |

Bench `core_match` holds the master's frequency against the slave integrator's unity-gain frequency at code 6 and VTUNE at half the supply, limit 2 %, on the extracted core.

| Corner | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Error | +0.74 % | +0.75 % | -1.25 % | +1.12 % | +0.14 % |

Every bench simulates Magic's extraction with its fingers, resistor segments and capacitances joined, 184 devices and 7 rsil against 723 and 286, which keeps 13.39 pF of the 16.68 pF of wiring (the rest is the series path through the resistor bodies). The whole-circuit benches in the results above run the drawn core in this form. The undrawn slave integrators carry the drawn one's wiring as 1.22 pF a side. The notes `doc/notes/extracted-core-reduction.md` and `doc/notes/slave-wire-load-from-extraction.md` give the reasons.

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
| `make model-records CORNER=name` | Fits the model at one corner and writes its long records (cutoff over 1000 mismatch draws, THD against amplitude, output noise density) into `doc/model.md` |
| `make loop-margin RUN=folder PUMP_RUN=folder SOURCE=text` | Writes the tuning loop's phase margin at each corner into `doc/model.md`, with Kvco from bench `tuning` in RUN and the pump current from bench `pfd_cp` in PUMP_RUN (`signoff run` leaves `pfd_cp` out, as no row uses it) |
| `make plots RUN=folder SOURCE=text` | Draws the datasheet's plots from the spec folder of a finished run of `signoff/lpf.toml` |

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
| OUTSIDE | out | high while VTUNE is outside its window, to `cap_search` |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, `lpf_top.sp` at the top |
| `layout/` | The Magic script that draws the core, its DRC, extraction and LVS scripts, and the script of its picture |
| `crossings/` | The configuration of the crossings and the script that runs them |
| `rtl/` | `cap_search.sv` |
| `flow/` | The script that takes `cap_search` through the kit's stock OpenROAD flow |
| `model/` | The Python model of the filter and the master, and its long records |
| `benches/` | ngspice decks, and the command benches `tuned.py`, `matching.py`, `master.py`, `model.py`, `gm_cell.py` and `core_match.py` that run several decks or samples |
| `lpf/` | Python measurement code used by the command benches |
| `signoff/` | The configuration, the specification's locked limits, and the pending list |
| `tests/` | Unit tests of the measurement code and the model, the logic bench under `tests/logic/`, test inputs under `tests/cases/`, and planted faults under `tests/faults/` |
| `doc/` | The datasheet, the model's description, the design review table, the crossings, the plots and their script, and notes on design failures |
