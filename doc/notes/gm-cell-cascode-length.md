# Gm cell headroom at hot and the NMOS cascode length

## Problem

After the replica stacks, the smallest Vds less Vdsat of the unit cell was 39.5 mV at tt, 34.6 at ss_cold, -5.1 at ff_hot, -15.2 at ss_hot and 23.0 at ff_cold, and -39 mV with Gm/Go 139 at the ff, 1.08 V, 125 C crossing (bench `gm_cell`, schematic, runs `build/gmcell/base_<corner>` and `build/gmcell/base_ffhot108`).

The input and output common modes of every cell in the filter are both VCM. The pair and its NMOS cascode therefore share the pair's Vgs, whatever VCM, VNC and the tails do. Both devices keep 50 mV only if Vgs - Vdsat of the pair exceeds the cascode's Vdsat by 100 mV. The table gives that room for single pair devices at 16 uA with the source at 0.235 V, from the kit's PSP `vdss` (bench `gm_cell` with look-up devices added for the run, schematic, runs `build/gmcell/look_<corner>`).

| Pair device | Vgs - Vdsat at tt | at ss_hot | at ff_hot |
|---|---|---|---|
| 4.2/2 um, the present pair | 247 mV | 217 mV | 136 mV |
| 2.1/1 um | 280 mV | 257 mV | 164 mV |
| 1.05/0.5 um | 321 mV | 306 mV | 197 mV |
| 1.05/0.25 um | 355 mV | 337 mV | 219 mV |
| 16.8/2 um | 159 mV | 107 mV | 32 mV |

The cascode's Vdsat is 153 mV at ff_hot even in weak inversion, so the pair needs 253 mV of room there. No pair of a usable size gives it, and the short ones would multiply the pair's flicker noise. At ss_hot the whole stack is short as well. Its five Vdsat add up to 0.94 V against 1.08 V, where 250 mV of margin is needed. The headroom row cannot be met at the hot corners with this telescopic stack. A folded cascode frees the pair's drain, but it adds two current sources per side, about 16 uA a cell and their flicker noise, and it is a new topology for the layout.

## Attempts

Each attempt below was run on the schematic at the corners named, and taken out again unless marked kept.

| Attempt | Result | Runs |
|---|---|---|
| VNC about 20 mV lower (replica resistor 20 to 12 kohm) | headroom 11 mV at ff_hot and 0.4 mV at ss_hot, but Gm/Go fell to 190 at ff_hot | `build/gmcell/vnc1_gm_cell_<corner>` |
| VCM about 50 mV higher (VCM resistor 48 to 58 kohm) | tail headroom up by 40 mV, but the cascode fell to -10.9 mV and Gm/Go to 175 at ff_hot | `build/gmcell/vcm1_gm_cell_<corner>` |
| Tails 4/4 um fingers from a local bias | outputs closer to VCM, which exposed the cascode, headroom -69 mV and Gm/Go 89 at ff_hot | `build/gmcell/nb4_gm_cell_<corner>` |
| Cascode 1 um long, VNC replica 2/1 um at four times its density over 10 kohm (kept) | headroom and Gm/Go up at both hot corners, see below | `build/gmcell/final_gm_<corner>` |

## Fix

The NMOS cascodes XM13 and XM14 are now 64/1 um in 16 fingers instead of 32/0.5 um in 8. The longer device keeps more gain at the edge of saturation. The VNC replica XM21 in `tune_bias` is 2/1 um, still four times the cascode's density, and its resistor XR8 is 10 kohm. This splits the pair's Vgs evenly between the pair and the cascode at ff_hot.

## Results

Bench `gm_cell`, schematic, runs `build/gmcell/final_gm_<corner>` and `build/gmcell/final_gm_ffhot108`. No run logged source stepping or a transient operating point.

| Corner | headroom_mv | Smallest device | gm_go | gm_us |
|---|---|---|---|---|
| tt | 39.5 | load | 462 | 50.4 |
| ss_cold | 33.0 | NMOS cascode | 602 | 58.8 |
| ff_hot | 17.2 | NMOS cascode | 232 | 39.9 |
| ss_hot | 3.7 | NMOS cascode | 247 | 35.4 |
| ff_cold | 22.5 | tail | 644 | 67.0 |
| ff, 1.08 V, 125 C | -19.7 | NMOS cascode | 164 | |

Gm/Go was 390, 499, 202, 203 and 533 before, in the same order. At the other crossings (`crossings/crossings.toml`, runs `build/gmcell/final_x_gm_cell_<crossing>`) the headroom is 31.7 mV with Gm/Go 695 at ss, 1.32 V, -40 C (20.8 mV and 560 before), -18.5 mV with Gm/Go 258 at ss, 1.08 V, 125 C with fast passives (-17.9 mV and 214 before), and 56.8 mV with Gm/Go 621 at ff, 1.32 V, -40 C with slow passives (57.4 mV and 520 before). Gm and the supply current did not change. The V to I and the tuning range did not change (bench `tuning`, runs `build/gmcell/final_tun_<corner>`).

The whole circuit at tt (bench `tuned`, schematic, run `build/gmcell/tuned_tt`) locked in 55.8 us at code 7 with VTUNE at 0.650 V. The cutoff is 1.0024 MHz, THD -51.9 dB, noise 170.0 uVrms and the supply current 0.585 mA. Both held decks started with VTUNE on its hold.

## Still open

- The headroom row stays unmet at every corner. At ss_hot the tail (5.5 mV) and the cascode set it, at ff_cold the tail at VCM 0.566 V, at tt and ss_cold the load and the cascode. Only a folded cascode or a lower Vdsat device meets it at the hot corners.
- Gm/Go is under 200 at the crossing.
- You should read the bench's Gm/Go with its common mode in view. The unit cell XA takes its inputs at VCM while its outputs sit 43 mV above VCM at ff_hot and 73 mV at ff_cold. The extra Vds goes to the cascode. In the filter the inputs of a cell sit on another node, so the cascode does not get it. With the tails taken from a local bias, which brought the outputs to within 26 mV below VCM, Gm/Go at ff_hot read 89.
