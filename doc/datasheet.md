# Tuned lowpass datasheet

## Description

The IP is a self-tuning anti-alias filter for the ADC input of a microcontroller on IHP SG13G2. It is a fourth-order Butterworth gm-C lowpass with a 1 MHz cutoff on sg13_lv devices. A master quadrature oscillator, built from the same integrator cell as the filter, is phase-locked to the 4 MHz clock divided by four, and its tuning voltage VTUNE sets the bias of every gm cell. At start-up the logic block `cap_search` picks the 4-bit capacitor bank code, so that the loop only has to take up the rest. A window comparator on VTUNE starts the search again when the die's temperature has moved VTUNE out of its range.

The filter is two biquads, Q 0.541 first and Q 1.307 second, from three integrators and two damping cells each. Every integrator is one degenerated NMOS-pair gm cell with cascoded loads, a floating cap_cmim capacitor and the 4-bit bank.

## Ports

Ports of `lpf_top` (`circuits/lpf_top.sp`):

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | in | Signal, 200 mVpp differential full scale, common mode at VCM |
| OUTP, OUTN | out | Filtered signal, for a load of up to 0.5 pF a side |
| VCM | out | Common-mode reference for the driver ahead of the filter, about 0.65 V |
| IREF | in | 10 uA reference current, flowing in |
| REF | in | 1 MHz reference from `cap_search`, CLK divided by four |
| EN | in | High starts the search and the loop, low resets both |
| HOLD | in | High stops the charge pump and holds VTUNE |
| VTUNE | analog | Loop filter node, for observation and for holding in test |
| OSC | out | Squared master output, to `cap_search` |
| CODE0 to CODE3, DONE | in | Bank code and search done, from `cap_search` |
| OUTSIDE | out | High while VTUNE is outside its window, to `cap_search` |

Ports of `cap_search` (`rtl/cap_search.sv`):

| Port | Direction | Description |
|---|---|---|
| clk | in | The 4 MHz clock, both edges counted |
| rst_n | in | Asynchronous reset, low active |
| en | in | EN |
| osc | in | OSC from `lpf_top` |
| outside | in | OUTSIDE from `lpf_top` |
| code[3:0] | out | Bank code to CODE0 to CODE3 |
| done | out | Search finished, to DONE |
| fault | out | The master stopped during a search |
| reference | out | CLK divided by four while DONE is high, low otherwise, to REF |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 V to 1.32 V |
| Temperature | -40 C to 125 C |
| Reference current IREF | 10 uA |
| Clock CLK | 4 MHz, 50 % duty cycle |
| Input | 200 mVpp differential at most, common mode at VCM |
| Output load | 0.5 pF a side at most |

## Normal operation

Apply VDD, IREF and CLK with EN low. While EN is low the bank holds the idle code 6, the pump is off and VTUNE and the loop filter's capacitor are preset to VMID. Release `rst_n` once the supply is up, then raise EN. In the benches EN rises 5 us after the start of a 1 us supply ramp.

At EN the core kicks the master into oscillation, and `cap_search` sets code 0 and waits for three master edges. It then tries bit 3 down to bit 0. For each bit it skips the period in which the code changed and counts both CLK edges over eight master periods, 64 counts when the master runs at 1 MHz. It keeps the bit when the count is 65 or less, since the master is then fast enough to take more capacitance. DONE rises after the fourth decision, about 40 us after EN. The preset then releases VTUNE, `cap_search` starts dividing CLK by four one clock cycle after DONE, and the loop locks the master to that reference.

| Event | Time from EN |
|---|---|
| DONE | 37.3 us at ff_cold to 53.5 us at ss_hot (extracted core), 36.0 us to 50.5 us (schematic) |
| VTUNE within 1 % of its final value | 46.5 us at ff_cold to 66.5 us at tt, none at ss_hot (extracted core), 44.0 us at ff_cold to 87.8 us at ss_hot (schematic) |

Keep HOLD low in normal operation. While the pump acts, each comparison of the master with the reference puts a small ripple on VTUNE that reaches the output through every gm cell's bias. With INP and INN at VCM, the output shows the ripple below over the lock deck's last 10 us (95 us to 105 us after the start), with the loop locked.

| Corner | Differential | Common mode |
|---|---|---|
| tt | 21.0 uVpp | 2.18 mVpp |
| ss_cold | 23.1 uVpp | 1.65 mVpp |
| ff_hot | 18.3 uVpp | 2.82 mVpp |
| ff_cold | 18.2 uVpp | 1.59 mVpp |

These come from bench `tuned` in the clean-clone CI run of commit 90c51ae (`.ci/run`), extracted core. At ss_hot the loop had not locked by 95 us, so its 160 uVpp is no ripple figure. The differential ripple is 80 dB below the 200 mVpp full scale.

You can raise HOLD during a conversion that must see no pump activity. The pump is then off and VTUNE keeps its value on the loop filter's capacitors. No droop of VTUNE with HOLD high has been simulated, so bring HOLD low again between conversions.

## Special cases

| Case | What the IP does |
|---|---|
| EN falls during the search | Within three clock cycles the search stops, the code returns to 6 and DONE stays low. The next rise of EN starts a new search. |
| The master stops during a search | After 63 clock cycles (15.75 us) without a master edge, `cap_search` raises `fault` and starts the search again from code 0. |
| VTUNE leaves its window after DONE | When OUTSIDE stays high for 128 clock cycles (32 us), DONE falls, the preset returns VTUNE to VMID and the search runs again. A shorter excursion, such as the loop's own overshoot, restarts nothing. |

The window comparator's thresholds come from bench `vtune_window` at the five corners on the schematic, run by `signoff sim signoff/lpf.toml vtune_window` at commit 5a41251.

| Corner | Low threshold | High threshold | Supply current, VTUNE mid-range |
|---|---|---|---|
| tt | 0.249 V | 0.929 V, 0.271 V below VDD | 3.33 uA |
| ss_cold | 0.270 V | 0.773 V, 0.307 V below VDD | 3.37 uA |
| ff_hot | 0.226 V | 1.084 V, 0.236 V below VDD | 3.27 uA |
| ss_hot | 0.221 V | 0.793 V, 0.287 V below VDD | 2.90 uA |
| ff_cold | 0.241 V | 1.064 V, 0.257 V below VDD | 3.58 uA |

The tuning loop's phase margin, from the model with each corner's Kvco and pump current, is 53.8 to 57.2 degrees, and at least 50.5 degrees with the loop filter's passives 10 % off (`doc/model.md`).

## Results

The extracted-core columns (ext.) come from the clean-clone CI run of commit 90c51ae (`.ci/run`). They run the drawn core's reduced extraction (the master, the first slave integrator, the limiter and the comparator) with the rest of the filter on the schematic. The schematic columns (sch.) come from `signoff sim signoff/lpf.toml tuned --schematic` at the five corners on a clean clone of commit 90c51ae. The benches run the whole circuit at transistor level with `cap_search` in Icarus through d_cosim. The held figures come from decks with the searched code and the locked VTUNE held. The noise is estimated from `.noise` with the tuning held, since ngspice's devices are silent in transient.

| Row | Limit | tt sch. | tt ext. | ss_cold sch. | ss_cold ext. | ff_hot sch. | ff_hot ext. | ss_hot sch. | ss_hot ext. | ff_cold sch. | ff_cold ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Searched code | | 6 | 5 | 7 | 6 | 4 | 3 | 0 | 0 | 14 | 13 |
| Cutoff after calibration | 940 to 1060 kHz | 1000.6 kHz | 979.9 kHz | 995.8 kHz | 977.2 kHz | 948.8 kHz | 918.9 kHz, missed | 997.1 kHz | none | 1003.5 kHz | 991.5 kHz |
| Lock from EN, VTUNE within 1 % | at most 100 us | 60.8 us | 66.5 us | 60.3 us | 63.3 us | 60.0 us | 60.3 us | 87.8 us | none | 44.0 us | 46.5 us |
| DC gain | 0 +- 0.5 dB | -0.052 dB | -0.103 dB | -0.035 dB | -0.126 dB | +0.060 dB | +0.071 dB | -0.108 dB | none | -0.044 dB | -0.121 dB |
| Gain at 100 kHz against DC | | -0.001 dB | -0.002 dB | -0.007 dB | -0.009 dB | -0.496 dB | -0.547 dB | -0.012 dB | none | -0.001 dB | -0.002 dB |
| THD, 200 mVpp at 100 kHz | at most -40 dB | -50.0 dB | -49.8 dB | -49.1 dB | -48.9 dB | -45.7 dB | -45.2 dB | -52.3 dB | none | -45.0 dB | -45.0 dB |
| Output noise, 10 Hz to 1 MHz | at most 250 uVrms | 170.3 uVrms | 170.0 uVrms | 143.1 uVrms | 142.8 uVrms | 209.4 uVrms | 208.4 uVrms | 233.2 uVrms | none | 130.0 uVrms | 129.8 uVrms |
| Supply current, IREF included | at most 1.0 mA | 0.566 mA | 0.559 mA | 0.533 mA | 0.527 mA | 0.618 mA | 0.606 mA | 0.483 mA | | 0.643 mA | 0.640 mA |
| PSR at 100 kHz | | see below | 69.1 dB | see below | 71.3 dB | see below | 67.4 dB | see below | none | see below | 71.3 dB |
| Held master against 1 MHz | | -0.027 % | -0.047 % | -0.023 % | -0.038 % | -0.075 % | -0.050 % | -0.079 % | none | -0.023 % | -0.027 % |

The schematic is exactly symmetric, so its PSR reads 191 to 206 dB and its differential ripple under 0.001 uVpp. Neither is a figure of the circuit, and only the extracted core gives them.

The extracted core searches one code below the schematic at every corner but ss_hot, because its wiring adds capacitance to the master's nodes.

The specification bounds the supply current at tt only. The lock transient ran 105 us at every corner with no time step too small.

At ff_hot the cutoff misses its limit because the bank's off switches conduct their leakage at zero Vds, which lowers the Q of both sections in the slave and not in the master (doc/notes/model-agreement-ff-hot.md). At ss_hot on the extracted core VTUNE ran from 0.540 V at DONE to 1.06 V, as when the master's common mode runs away after DONE and the master stops, so the loop never locked and the held decks did not run (doc/notes/lock-ss-hot-master-dies.md). Both wait for the folded-cascode gm cell, its CMFB and the bank's off switches at a negative Vgs. In the schematic run above the loop at ss_hot locked 87.8 us after EN. In an earlier run on the schematic core, started from DONE at code 0 with the reference in another phase, the master stopped as VTUNE ran up. At ss_hot, bench `model` in the same run holds the master at 1 MHz by VTUNE instead of locking it, and its trimmed slave gives a cutoff of 961.9 kHz, a DC gain of -0.122 dB and 231.1 uVrms of noise.

The master alone (bench `master`, extracted core) starts within 1.73 to 2.65 us and runs at 167.3 to 177.2 mVpp, above the 170 mVpp limit at tt, ss_hot and ff_cold. Its nodes sit 2.8 to 65.9 mV from VCM against a limit of 10 mV, and its frequency at VMID is -0.79 to +1.13 % from its Gm/C.

The common-mode loops of slave nodes S1 and S3, each opened at its CMFB sense gates in place (bench `gm_cell`, schematic), keep at least 50.2 degrees of phase margin over the VTUNE window at codes 0 and 15, with and without the output load. The least is node S3 at code 0 at ff_cold.

The search logic passed all 7 cases of its bench with 0 failures and no unknown output after reset. Through the kit's stock OpenROAD flow it has 0 route violations, a setup slack of 74.744 ns and a hold slack of 0.101 ns, the worst of the flow's slow and fast corners with a 5 % derate.

## Mismatch

Bench `matching` draws 16 samples of the kit's mismatch at tt with a fixed seed, trims the master to 1 MHz by VTUNE and measures the slave, with the drawn core's extraction. Bench `master_matching` runs the master alone over 16 samples. Both come from the clean-clone CI run of commit 90c51ae (`.ci/run`).

| Row | Limit | Samples with a figure | Spread |
|---|---|---|---|
| Cutoff | 940 to 1060 kHz | 10 of 16 | 973.5 to 992.3 kHz |
| DC gain | 0 +- 0.5 dB | 10 of 16 | -0.199 to -0.027 dB |
| PSR at 100 kHz | | 10 of 16 | 56.3 to 68.7 dB |
| Master start-up | at most 10 us | 16 of 16 | 1.82 to 2.33 us |
| Master amplitude | 100 to 170 mVpp | 16 of 16 | 119.4 to 190.3 mVpp |
| Master common mode | at most 20 mV | 16 of 16 | 15.6 to 89.5 mV |
| Master frequency against Gm/C | -1 to +1 % | 16 of 16 | -0.64 to +1.66 % |

In samples 3, 5, 6, 7 and 12 the operating point of the first held deck failed with source stepping, and in sample 15 the master moved only from 933.5 to 940.0 kHz between 0.600 and 0.677 V of VTUNE, so its trim left the tuning range. These six give no slave figure (doc/notes/slave-node-cmfb-margin.md). The model's spread over 1000 draws is below.

## Figures from the model

The model in `model/` is fitted by bench `model` from block simulations at each corner. Every figure in this section comes from the model and not from the transistors, except where marked. `doc/model.md` gives its equations and the long records.

Bench `model` fits the model at each corner and compares its cutoff with the transistors' trimmed slave in the same run (row model_agreement, at most 2 %). It trims the transistors' master alone to 1 MHz, so at ff_hot its slave sits at 910.6 kHz where bench `tuned`, with the whole loop, gives 918.9 kHz.

| Corner | Model cutoff, trimmed | Transistors' cutoff, trimmed | Error | Model DC gain | Model noise |
|---|---|---|---|---|---|
| tt | 978.5 kHz | 979.9 kHz | -0.041 % | -0.044 dB | 170.5 uVrms |
| ss_cold | 975.1 kHz | 976.6 kHz | -0.157 % | -0.038 dB | 143.4 uVrms |
| ff_hot | 899.7 kHz | 910.6 kHz | -1.159 % | +0.268 dB | 213.4 uVrms |
| ss_hot | 962.0 kHz | 961.9 kHz | +0.010 % | -0.113 dB | 232.3 uVrms |
| ff_cold | 987.6 kHz | 990.3 kHz | -0.263 % | -0.004 dB | 129.7 uVrms |

The model's long records at tt, from `make model-records`, give a cutoff of 967.3 to 1003.1 kHz over 1000 mismatch draws (sigma 5.16 kHz), THD of -50.9 dB at 200 mVpp and 100 kHz, and 170.3 uVrms of output noise. `doc/model.md` gives each record and its run, and the tuning loop's phase margin at each corner. The THD plot below comes from the model fitted in the CI run, which gives -50.8 dB at 200 mVpp.

## Plots

Each plot names the run that made its data.

![Frequency response after calibration](response.png)

![Lock from EN](lock.png)

![Output noise density](noise.png)

![THD against input amplitude, from the model](thd_model.png)

![Drawn core](core_layout.png)

## Open items

Every limit of the specification that is not met stands in `signoff/pending` with its figure and reason, and CI prints that list.

The rows still open in this revision are these.

| Row | Reason |
|---|---|
| cutoff, lock time, DC gain, THD, noise | no figure at ss_hot on the extracted core, and the cutoff missed at ff_hot |
| Kvco | 1.303 MHz/V at ff_cold against 1.1 |
| Gm cell headroom | 4.7 mV at ss_hot against 50 |
| Master amplitude, common mode and error | at some corners and samples, as above |
| Cutoff and DC gain with mismatch | samples 3, 5, 6, 7, 12 and 15 give no figure |

Each waits for the folded-cascode gm cell, its CMFB, its V to I or the bank's off switches at a negative Vgs.
