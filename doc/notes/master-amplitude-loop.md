# Master amplitude loop

## Design

The limiter now holds the master's amplitude with a loop instead of a fixed ratio. It reads both quadrature nodes, compares each side against a threshold set by an IBIAS current on an rsil resistor, and controls the tail of the negative conductance through a proportional and integral hold.

| Part | Devices | What it does |
|---|---|---|
| Damping | XMD1, XMD2, XRD, XTD1, XTD2 and their return XPP, XPN | a linear load of about 7 uS on node 1, so the controlled pair works against a known conductance and the loop gain does not follow the cells' Go |
| Negative conductance | XMN1, XMN2, tail XTN from XMCD | weak-inversion cross-coupled pair on the control current |
| Control current | XMC and the returns XMRP, XMRN on the hold gate, each behind a limiter XMCL, XMCLP, XMCLN | the returns are half of XMC each, so the pair's current leaves the node's common mode alone; short limiters from the PMOS line bound the current at about 6 uA, which keeps the operating point without oscillation solvable |
| Detector | XD1A to XLF1 on node 1, XD2A to XLF2 on node 2 | degenerated pairs with 1 uA tails and 56 kohm; a drain falls once its side's current passes its 1.225 uA load, that is when the node's differential voltage passes about 0.225 uA times (56 kohm plus 2/gm) |
| Pump and leak | XPU with XS1A to XS2B, XLK | 0.5 uA into the hold while any side is past the threshold, about 0.1 uA out of it always |
| Hold | XRZ 200 kohm, XCH 5 pF, XCF 1 pF, all referred to VDD | integral action on XCH, proportional step on XRZ; referred to VDD so the control current starts at zero with the supply |
| Preset | XMP, XSP, XSPI, XMPI, XARMBP, XARMBN | while the kick is not yet armed (power-up or EN), 5 uA from NREF sets the integral node HOLDC to the gate of 2.5 uA in XMC; the current stops one gate after the switch opens |

Four detector sides see four peaks a period. The pump's duty settles at the leak-to-pump ratio, about a fifth, so each side passes the threshold only near its peak and the amplitude sits a few percent above the threshold.

The threshold follows I R only in part, because the detector pairs' 2/gm (about 190 kohm at tt) is larger than the 56 kohm resistor. A pure I R reference would have moved the amplitude with rsil, from about 0.68 of its tt value at ff_cold to 1.49 at ss_hot, which is wider than the 100 to 170 mVpp window.

## Bench

Bench `master` prints, at every corner, the figures below. It first solves an operating point at the DC supply, the one that `.ac` uses, and prints `vcm_op_v`, `ibias_op_v` and `ibias_op_ua`; a failed operating point shows there as 0 V. A node set on the hold first stood inside the control block, where ngspice ignores it and reports an error that voids the run. Placed before the control block it made ngspice stop the ff_cold transient at 3.8 us with a time step too small, so the deck has none.

| Figure | Meaning |
|---|---|
| amplitude_mvpp | node 1 differential, peak to peak, 20 to 30 us |
| amplitude_drift_pct | change between 20 to 25 us and 25 to 30 us |
| envelope_5us_mvpp, envelope_10us_mvpp, envelope_15us_mvpp | amplitude in the 5 us windows from 5, 10 and 15 us, which shows ringing of the envelope |
| startup_us | first time at 90 % of the final amplitude; 1000 when the drift is below -2 % |
| cm_offset_mv | the larger offset of node 1's and node 2's common mode from VCM, 25 to 30 us |
| error_pct | master frequency against the slave integrator's unity-gain frequency |
| limiter_ua | limiter supply current through its PMOS sources, 25 to 30 us |
| hold_v, hold_preset_v | hold voltage at the end and at 1.5 us |

## Results

Bench `master` on the schematic, runs `build/amplitude/final6_<corner>`. Every operating point converged without source stepping, and v(vcm) reads 0.652 to 0.689 V (0.566 V at ff_cold).

| Corner | Amplitude (mVpp) | Drift in 5 us (%) | Start (us) | Common mode (mV) | Error against Gm/C (%) | Limiter current (uA) |
|---|---|---|---|---|---|---|
| tt | 145.0 | -0.12 | 5.2 | 4.9 | -0.31 | 9.3 |
| ss_cold | 123.5 | -5.7 | not held | 13.9 | -0.25 | 6.3 |
| ff_hot | 172.7 | -0.45 | 2.1 | 4.7 | -0.23 | 12.7 |
| ss_hot | 170.6 | -2.03 | not held | 42.3 | +0.36 | 8.2 |
| ff_cold | 138.3 | 0.00 | 1.9 | 53.4 | -5.95 | 11.5 |

The envelope in the 5 us windows from 5, 10 and 15 us:

| Corner | Envelope (mVpp) |
|---|---|
| tt | 159, 149, 146 |
| ss_cold | 61, 148, 115 |
| ff_hot | 189, 174, 176 |
| ss_hot | 90, 197, 178 |
| ff_cold | 140, 139, 138 |

At tt, ff_hot and ff_cold the envelope settles from above without ringing. At ss_cold and ss_hot the start from the kick is slow, the hold winds up while the amplitude is below the threshold, and the envelope overshoots and is still settling at 30 us, so the bench counts the master as not started there.

## Open points

- The envelope at ss_cold and ss_hot. The preset (1.2 uA) lies below the operating current at every corner (the hold settles 20 to 50 mV below its preset), most at the slow corners. A preset from a replica of the damping and node loss, or a pump that only acts once the kick is over, is the next thing to try.
- The amplitude at ff_hot (172.7 mVpp) and ss_hot (170.6 mVpp) is just above the window. A threshold about 5 % lower would centre it, at the cost of ss_cold.
- The error at ff_cold does not come from the amplitude. It was -6.2 % at 100 mVpp with the old limiter, -5.95 % at 138 mVpp with the loop and -9.8 % at 249 mVpp with a fixed ratio of 1.7, so about -5.5 % stays at zero amplitude. Node 2, which carries no limiter current, sits 36 mV above VCM at ff_cold and 42 mV below it at ss_hot, so the master cells' inputs are not at the slave's input level. That common-mode offset, and the gm cell's sensitivity to it, are the likely cause; it was not checked.
- Node 1 sits 6 to 17 mV above node 2 at every corner, which is the limiter's own share of the common-mode offset. The rest of the offset is in the cells and their CMFB.
- The limiter draws 9.3 uA at tt and up to 12.7 uA at ff_hot, above the architecture's 5 uA. The four detector tails are 4 uA of it.
- The rsil resistors of the loop (three of 56 kohm and one of 100 kohm) and the 5 pF hold make the limiter large. A layout has not been estimated.

## With the replica cascode bias

The figures above were taken with the gm cell as it was before its cascode gates came from replica stacks. With the new bias, in the first whole `signoff run signoff/lpf.toml` (bench `master`, schematic), the master starts at four corners.

| Corner | Amplitude (mVpp) | Drift in 5 us (%) | Start (us) | Common mode (mV) | Error against Gm/C (%) |
|---|---|---|---|---|---|
| tt | 145.1 | -0.10 | 5.1 | 22.2 | -0.13 |
| ss_cold | 120.1 | -1.20 | 9.7 | 5.7 | -0.16 |
| ff_hot | 165.7 | -0.62 | 1.8 | 28.8 | -1.41 |
| ss_hot | 167.7 | -3.96 | not held | 6.7 | -0.01 |
| ff_cold | 137.9 | 0.00 | 1.9 | 63.1 | -0.29 |

The ff_cold error fell from -5.95 % to -0.29 %, which supports the common-mode cause named above. ss_hot still overshoots, and the common mode is now off by more than 10 mV at tt, ff_hot and ff_cold, where node 2 follows the cells' weak CMFB loop.

## With the preset on the integral node and a 200 kohm zero

The preset now sets the integral node at 2.5 uA and the zero resistor is 200 kohm, as the notes on the preset's release and on the envelope loop's damping describe. The detector loads are 1.225 uA, which moves the amplitude down by about 7 % to centre it in the window. Bench `master` on the schematic, runs `build/master/final_<corner>`. Every operating point converged.

| Corner | Amplitude (mVpp) | Drift in 5 us (%) | Start (us) | Common mode (mV) | Error against Gm/C (%) | Envelope 5, 10, 15 us (mVpp) |
|---|---|---|---|---|---|---|
| tt | 136.7 | -0.00 | 1.8 | 22.2 | -0.08 | 137.8, 136.8, 136.7 |
| ss_cold | 111.9 | -0.00 | 2.3 | 5.7 | -0.13 | 112.7, 112.0, 111.9 |
| ff_hot | 154.3 | -0.02 | 1.7 | 28.9 | -1.34 | 155.2, 154.6, 154.4 |
| ss_hot | 149.3 | -0.02 | 2.6 | 6.7 | +0.03 | 168.4, 150.5, 149.9 |
| ff_cold | 131.1 | -0.00 | 1.6 | 63.1 | -0.22 | 131.7, 131.1, 131.1 |

Start, amplitude and drift hold at every corner. The common mode and the error at ff_hot are open, as the notes on the master's common mode and on its error at ff_hot describe.
