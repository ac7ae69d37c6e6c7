# Natural frequency and Q of each slave section

## Design

The small-signal deck of bench `tuned` writes the complex response of each section of the slave. Section 1 runs from the filter input to node S2, through the input integrator and the loop of Q 0.541. Section 2 runs from S2 to the output, through the middle integrator and the loop of Q 1.307. `second_order` in lpf/measure.py fits real a0, a1 and a2 so that the response times (a0 + a1 s + a2 s^2) is nearest one from 100 kHz to 2 MHz, which weighs each frequency by its relative error. It fails when the fitted response misses the data by more than 5 % anywhere in that band, or when the fit is no stable lowpass.

The bench prints these figures after the cutoff.

| Figure | Meaning |
|---|---|
| `gain_100k_db` | gain at 100 kHz less the DC gain |
| `section1_f0_hz`, `section1_q` | natural frequency and Q of section 1 |
| `section2_f0_hz`, `section2_q` | natural frequency and Q of section 2 |

## Results

The figures come from the `sections.txt` and `gain.txt` that the small-signal decks of runs build/lock/CORNER wrote, with the reduced extraction of the drawn core, put through the functions above. Those runs had started before the bench printed the fit.

| Corner | Cutoff | 100 kHz less DC | Section 1 f0, Q | Section 2 f0, Q | Largest miss of the fit |
|---|---|---|---|---|---|
| tt | 980.0 kHz | -0.002 dB | 974.0 kHz, 0.541 | 976.0 kHz, 1.323 | 1.3 % |
| ss_cold | 977.2 kHz | -0.010 dB | 977.6 kHz, 0.526 | 978.6 kHz, 1.344 | 1.1 % |
| ff_hot | 918.9 kHz | -0.548 dB | 988.6 kHz, 0.548 | 980.1 kHz, 1.220 | 2.0 % |
| ss_hot | 963.1 kHz | -0.013 dB | 954.3 kHz, 0.545 | 958.4 kHz, 1.322 | 1.9 % |
| ff_cold | 991.6 kHz | -0.002 dB | 990.4 kHz, 0.540 | 991.3 kHz, 1.315 | 1.0 % |

Over 200 kHz to 3 MHz the fit missed by up to 3.3 %, from the cells' poles above the band, so the band stops at 2 MHz.

## The cutoff at ff_hot

At ff_hot both sections sit near 985 kHz, but the gain at 100 kHz is 0.55 dB below the DC gain. The cutoff is read 3 dB below the DC gain, so it falls at 918.9 kHz. The leak of the bank's off switches at 125 C therefore lifts the gain below 100 kHz rather than moving the sections. Section 2's Q of 1.220 against 1.307 is the other part of the miss.
