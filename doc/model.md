# Model of the filter

The package `model/` is a small-signal model of the slave and the master in numpy and scipy. Bench `model` fits its parameters from block decks at each corner and holds its cutoff to the transistors' trimmed slave within 2 % (row `model_agreement`). The long records below run the model alone, since they are too long for CI on transistors.

## Design of the model

Every quantity is floating-equivalent and differential. A cell's Gm is its differential output current over its differential input, a floating capacitor counts whole and a grounded one counts half a side.

The slave has four nodes, each the output of one integrator. Node 1 is the first integrator's output and node 1 of the low-Q section, node 2 that section's node 2, node 3 the middle integrator's output and node 1 of the high-Q section, node 4 the output. With Y the admittance of each node and Gm(s) = Gm / (1 + s / wp), the node equations are these.

| Node | Equation |
|---|---|
| 1 | (Y1 + d1 Gm) V1 + Gm V2 = Gm Vin |
| 2 | Y2 V2 = Gm V1 |
| 3 | (Y3 + d2 Gm) V3 + Gm V4 = Gm V2 |
| 4 | Y4 V4 = Gm V3 |

With ideal cells this is a fourth-order Butterworth at Gm / (2 pi C) when d1 is 1.848 (Q 0.5412) and d2 is 0.765 (Q 1.3066). The circuit draws the damping cells at scales 1.771 and 0.773, and the model takes their simulated Gm ratio.

Each cell's Gm depends on the common mode at its inputs. At the hot corners it falls by up to 3.7 % from VCM to 40 mV above, and the slave's nodes sit up to 43 mV above VCM at ff_hot. The model fits Gm against the input common mode as a parabola through 0, 20 and 40 mV and takes each cell at the common mode of the node it reads, the damping cells at their own node's. The note `doc/notes/model-agreement-ff-hot.md` gives the reason.

Each Y holds the integrator's own admittance, the outputs and inputs of the other cells on the node, and the 20 fF of wire a side on each section's node 1. The output node loses the 0.5 pF that `cload` takes from its floor and gains the 0.5 pF load of the small-signal deck. The integrator's admittance is G + sC plus the bank. Each bank bit of u units is, a side, u unit capacitors in series with its switch, on at R_on / u, or off at u (G_off + s C_off). An off switch whose bottom plate settles on VSS conducts its leakage over kT/q, so in series with its capacitor it is a loss above G_off / (2 pi C_unit). At ff_hot this made the slave slow while the master, whose amplitude loop cancels the loss, still tuned to 1 MHz.

The master is two integrators at Gm / (2 pi C). Its nodes lose 120 fF a side of floor and carry the other integrator's inputs and the limiter and comparator load. The amplitude loop cancels each node's loss, so the master runs at Gm_A / (2 pi C), where Gm_A is the describing-function Gm of the unit cell's large-signal curve at the master's amplitude. Calibration scales every Gm until the master runs at 1 MHz.

The output noise adds each cell's output noise current, white plus flicker as fitted from the cell's `.noise`, through the slave's transfer from its node to the output, and the source resistors' thermal noise through the filter. With white cell noise of 4kT gamma Gm and Gm proportional to C at a fixed cutoff, the integrated noise goes as kT/C.

## Bench model

The bench runs these decks at each corner, in one thread, from the corner's header and netlist.

| Step | Deck | What it gives |
|---|---|---|
| 1 | `benches/model_master.sp` at VTUNE = VDD/2 and code 8 | The untuned master's frequency, amplitude and nodes' common mode |
| 2 | `benches/model_blocks.sp` at the same point | The model at the untuned point, and from it the searched code |
| 3 | `benches/tuned_held.sp`, through `lpf.whole.trim` | The VTUNE that puts the transistors' master at 1 MHz within 0.2 % |
| 4 | `benches/tuned_small.sp` | The transistors' slave cutoff, DC gain and noise |
| 5 | `benches/model_blocks.sp` at the trimmed VTUNE and the searched code | The model's parameters |

The block deck simulates the unit cell and the cells at both damping scales open and into a noiseless 100 ohm load, for Gm, output and input admittance and output noise, the unit cell with its inputs 20 and 40 mV above VCM, a replica of each slave node for its common mode, the unit cell's large-signal curve, the integrator's admittance at the searched code and at codes 0 and 15, one bank switch on and off, the unit and floor capacitors, and the degeneration resistor.

The searched code follows `rtl/cap_search.sv`. It sets bit 3 first and keeps a bit when both CLK edges over eight master periods count 65 or less. The model scales the untuned master's frequency at code 8 to every code by the master's capacitance, and keeps a bit while the mean count, 64 MHz over the frequency, is 65.5 or less, the point at which the clock's phase makes either count as likely.

The bench compares the model with the transistors at the master frequency that the trim reached, so `model.cutoff_error_pct` holds no trim error. `model.model_cutoff_hz` is the model's cutoff with the master at exactly 1 MHz. Every figure named `model_` comes from the model, and `slave_` and `master_` figures come from the transistors. The damping scales of the design stand in `benches/model.py`, so the model keeps the design's Q when a scale in the circuit is wrong.

## Results of bench model

Each figure below comes from `signoff sim signoff/lpf.toml model --corner CORNER --out build/model/CORNER` on this design, with the drawn core's reduced extraction and the rest schematic. The model's figures are marked as such, and the trimmed slave's come from the transistors.

| Corner | Code | VTUNE | Model cutoff at the trim | Transistors' cutoff | model.cutoff_error_pct |
|---|---|---|---|---|---|
| tt | 5 | 0.577 V | 983.1 kHz | 983.6 kHz | -0.05 % |
| ss_hot | 0 | 0.574 V | 966.0 kHz | 966.1 kHz | -0.01 % |
| ff_hot | 3 | 0.654 V | 912.1 kHz | 923.4 kHz | -1.23 % |
| ss_cold | 6 | 0.520 V | 977.8 kHz | 979.5 kHz | -0.17 % |
| ff_cold | 13 | 0.670 V | 991.9 kHz | 994.7 kHz | -0.29 % |

| Corner | Model DC gain | Transistors' DC gain | Model noise | Transistors' noise | Model off switch, bit 3 |
|---|---|---|---|---|---|
| tt | -0.044 dB | -0.103 dB | 170.3 uVrms | 170.0 uVrms | 0.007 uS |
| ss_hot | -0.114 dB | -0.122 dB | 232.0 uVrms | 231.1 uVrms | 0.050 uS |
| ff_hot | +0.264 dB | +0.070 dB | 213.2 uVrms | 208.5 uVrms | 1.401 uS |
| ss_cold | -0.037 dB | -0.126 dB | 143.3 uVrms | 142.8 uVrms | 0.000 uS |
| ff_cold | -0.003 dB | -0.121 dB | 129.7 uVrms | 129.8 uVrms | 0.001 uS |

The model's DC gain and noise above are at a master of exactly 1 MHz, and the transistors' at the trimmed master, within 0.04 % of it. The model's DC gain runs 0.01 to 0.19 dB above the transistors', most at ff_hot, where its input cell reads VCM and its feedback cell node 2, 43 mV above it. At ff_cold the slave's nodes sit up to 74 mV above VCM, beyond the 40 mV of the fitted parabola, where the unit cell's Gm moves by less than 0.2 %.

The planted fault `tests/faults/slave_high_q_damping_typed_low.patch` types the high-Q section's damping scale as 1.771. On a copy of the tree with it applied, bench `model` at tt gave 486.0 kHz on the transistors against the model's 983.1 kHz, +102.3 %, and row `model_agreement` failed.

## Long records

<!-- records start -->
Every figure in this section comes from the model, fitted by bench `model` at tt in run `build/model/tt/spec/model/tt`, and was written by `model/records.py`, which `make model-records` runs. The searched code is 5 and the trimmed VTUNE 0.5766 V.

### Cutoff with mismatch

The model draws 1000 samples with seed 20260. Each draw gives every slave cell its own Gm error, every integrator its own capacitance error, and the master's two integrators theirs, then calibrates the master to 1 MHz. The sigmas come from the kit's mismatch parameters sg13g2_lv_nmos_delvto_mm (3.9 mV um), sg13g2_lv_nmos_factuo_mm (0.5 % um), cap_carea_mm of cap_cmim (1 % um) and smm_rsh (1.2 % um), smm_w and smm_l (0.01 um) of rsil, each scaled by the square root of the device's area in square microns as the kit does for the MOS and MIM parameters. The rsil terms are read the same way, which the kit's file does not state.

| Sigma | Value |
|---|---|
| unit Gm | 0.356 % |
| low-Q damping Gm | 0.267 % |
| high-Q damping Gm | 0.405 % |
| slave integrator C | 0.008 % |
| output integrator C | 0.008 % |
| master integrator C | 0.008 % |

| Figure | Value |
|---|---|
| Cutoff, mean | 982.8 kHz |
| Cutoff, standard deviation | 5.16 kHz |
| Cutoff, smallest to largest | 967.3 to 1003.1 kHz |
| Draws within 940 to 1060 kHz | 100.0 % |
| DC gain, smallest to largest | -0.243 to +0.190 dB |

### THD against input amplitude

The model runs the slave in time at 100 kHz with each cell's current taken from the unit cell's simulated large-signal curve, and takes THD over the last four of ten cycles.

| Input, mVpp differential | THD, dB | Inside the simulated curve |
|---|---|---|
| 50 | -75.6 | yes |
| 100 | -63.4 | yes |
| 200 | -50.9 | yes |
| 300 | -43.3 | yes |
| 400 | -37.4 | yes |

### Output noise density

The model adds each cell's output noise current, fitted as white and flicker parts from the cell's `.noise`, through the slave's transfer to the output, and the source resistors' thermal noise.

| Frequency | Density |
|---|---|
| 10 Hz | 9369.6 nV/sqrt(Hz) |
| 100 Hz | 2965.2 nV/sqrt(Hz) |
| 1 kHz | 945.1 nV/sqrt(Hz) |
| 10 kHz | 321.8 nV/sqrt(Hz) |
| 100 kHz | 157.3 nV/sqrt(Hz) |
| 300 kHz | 141.1 nV/sqrt(Hz) |
| 1 MHz | 132.4 nV/sqrt(Hz) |

Integrated from 10 Hz to 1 MHz, the model gives 170.3 uVrms.

<!-- records end -->

## Tuning loop margin

<!-- margin start -->
Every figure in this section comes from the model in `model/loop.py`, with Kvco from bench `tuning` and the pump current, the mean of UP and DN, from bench `pfd_cp`, both on the schematic, from the clean-clone CI run of commit 90ff34a (Kvco) and runs of `signoff sim signoff/lpf.toml pfd_cp` at each corner on the same circuits (pump current). `model/margin.py` wrote it, and `make loop-margin` runs it. The filter is 160 kohm in series with 60 pF, with 2 pF across both, and the detector counts as a delay of half a reference period. The worst margin is the lowest over the eight combinations of the three passives at 10 % from nominal.

| Corner | Kvco | Pump current | Crossover | Margin | Worst margin | Crossover span |
|---|---|---|---|---|---|---|
| tt | 1.035 MHz/V | 2.466 uA | 64.4 kHz | 56.8 deg | 53.8 deg | 58.5 to 70.4 kHz |
| ss_cold | 1.070 MHz/V | 2.038 uA | 55.7 kHz | 57.2 deg | 53.4 deg | 50.7 to 60.9 kHz |
| ff_hot | 0.898 MHz/V | 2.789 uA | 63.3 kHz | 56.9 deg | 53.8 deg | 57.5 to 69.2 kHz |
| ss_hot | 0.786 MHz/V | 2.319 uA | 47.4 kHz | 56.9 deg | 52.3 deg | 43.2 to 51.7 kHz |
| ff_cold | 1.303 MHz/V | 2.719 uA | 87.6 kHz | 53.8 deg | 50.5 deg | 79.4 to 95.9 kHz |
<!-- margin end -->
