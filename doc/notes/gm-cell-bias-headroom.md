# Gm cell bias and headroom

## Problem

The cascode gates were fixed offsets. VNC was an rsil drop 0.17 V above VCM and VPC came from a long diode. At ff_hot the NMOS cascode XM13 had 78 mV of Vds against a Vdsat of 167 mV, and Gm/Go was 71 at ff_hot and 81 at ss_hot. The V to I's input device XM8 ran out of Vds at the top of the VTUNE range, so gm_range_high was 13.4 % at ss_hot (bench `gm_cell` and `tuning`, schematic, runs `build/bias/base_gm_ff_hot` and `build/bias/base_tun_ss_hot`).

The Vdsat figures below are the kit's PSP `vdss`. With them the five devices of the stack need their Vdsat sum plus 250 mV. At ss_hot and at ff_hot with 1.08 V that is about 100 mV more than the supply. The pair and the NMOS cascode also share only the pair's Vgs, because the input and output common modes are both VCM. So no placement of VNC and VPC gives every device Vdsat + 50 mV at the hot corners with these devices.

## Fix

You find these changes in the circuits.

| Block | Change | Reason |
|---|---|---|
| tune_bias | VNC from a pair-finger follower on VCM over two tail fingers, then 20 kohm of rsil and a diode-connected cascode finger at four times the cascode's density, fed by a 2 uA tail-finger current | the pair's Vds follows its own Vgs and Vdsat |
| tune_bias | VPC from a tail-finger sink, a diode-connected load-cascode finger at four times the cascode's density and 45 kohm of rsil to VDD | the loads keep their Vdsat at every corner |
| tune_bias | the old 36 kohm drop now feeds VCM through an internal node | it holds VCM where the other blocks were set |
| tune_bias | XM8 drains to VDD; the VMID side XM9 is folded through a PMOS mirror and subtracted from a fixed 14 uA | XM8 keeps 280 mV or more above Vdsat at VDD - 0.25 V |
| tune_bias | XM8 and XM9 widened to 40/2 um | XM6 keeps its Vds at the bottom of the range, so gm_range_low holds at ss_hot |
| gm_cell | input pair 4.2/2 um, degeneration 4.9 kohm | Vgs less Vdsat leaves the cascode more Vds, Gm at tt stays 50.5 uS |
| gm_cell | loads three times wider, both cascodes twice wider | lower Vdsat |
| gm_cmfb | control diode three times wider | keeps the mirror ratio to the wider loads |

## Results

Bench `gm_cell` and `tuning`, schematic, runs `build/bias/gm_<corner>` and `build/bias/tun_<corner>`. No run logged source stepping.

| Corner | gm_go | headroom_mv | CMFB gain dB | CMFB PM deg, codes 0 and 15 | gm_low_pct | gm_high_pct | Kvco MHz/V |
|---|---|---|---|---|---|---|---|
| tt | 390 | 40 (load) | 12.0 | 61.7, 74.9 | -34.9 | 22.1 | 0.97 |
| ss_cold | 499 | 35 (load) | 10.4 | 68.4, 80.9 | -25.9 | 20.1 | 1.24 |
| ff_hot | 202 | -5 (NMOS cascode) | 12.2 | 68.1, 74.1 | -41.0 | 24.5 | 0.70 |
| ss_hot | 203 | -15 (NMOS cascode) | 5.4 | 96.2, 103.2 | -20.8 | 17.3 | 0.48 |
| ff_cold | 533 | 23 (tail) | 12.6 | 59.3, 67.7 | -38.5 | 23.1 | 1.83 |
| ff_hot, 1.08 V | 139 | -39 (NMOS cascode) | 8.9 | 83.3, 83.8 | -30.8 | 20.9 | 0.71 |

Gm at VMID is 50.5 uS at tt. One unit cell with its CMFB draws 43.5 uA at tt, against 42.4 uA before. The untuned cutoff (bench `untuned`, runs `build/bias/unt_<corner>`) runs from 649 kHz at ss_hot to 1.507 MHz at ff_cold, inside the bank's 0.60 to 1.55.

## Still open

- Gm/Go is under 200 at the ff_hot 1.08 V crossing (139), and only just over it at ff_hot and ss_hot. The stack needs devices with a lower Vdsat or a folded cascode.
- The CMFB loop gain is 5 to 13 dB against about 30 dB. The amplifier is the weak part (see below). The weak loop leaves the outputs off VCM, by up to 73 mV at ff_cold (58 mV before these changes) and 43 mV at ff_hot, which costs headroom.
- Kvco runs from 0.48 to 1.83 MHz/V because the slope follows rsil and the tails still come from IREF. Tails from a voltage across an rsil replica are not built.

## CMFB gain attempt

The loop splits into the CMFB amplifier, -12 dB from the sensed common mode to CMC, and the cells, +24 dB from CMC to the node (bench `gm_cell`, tt, schematic, a diagnostic run not kept). A fixed PMOS source carrying 3 of the 4 uA on CMC, with the diode a quarter as wide, raised the loop gain to 22 dB at tt. The phase margin then fell to 26 degrees at code 15 and 41 at code 0, because the CMC pole, set by the six control-load gates, came down to the node's pole. It was taken out. A higher gain needs a smaller gate load on CMC (shorter control loads, checked for flicker noise) or a CMFB amplifier with its own gain stage.
