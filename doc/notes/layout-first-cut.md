# Drawn core: first cut

This note keeps the record of the first cut. The whole drawn core, its checks and its bench stand in `core-layout.md`.

## Design

`layout/core.tcl` draws the core in Magic from the kit's device generators, with straight wires and no router. It builds four cells in order and writes each as GDS and .mag to `build/layout/`.

| Cell | Contents | Size (um) |
|---|---|---|
| cap_array | floating pair, floor and 4-bit bank as unit cap_cmim cells, one NMOS switch a bit and a side | 276.56 x 249.85 |
| gm_cell | gm cell rows, rsil degeneration, CMFB amplifier | 188.56 x 181.475 |
| integrator | cap_array above gm_cell, OUTP, OUTN and VSS joined | 279.26 x 447.325 |
| core | three integrators side by side in one orientation | 877.78 x 447.325 |

Build and check it from the worktree's root:

```
make layout          # Magic in batch, prints each step
make layout-check    # KLayout DRC of each cell, extraction and netgen LVS of the integrator
```

`layout/drc.sh GDS CELL` runs the kit's `run_drc.py` on one thread (`--mp=1 --no_density --run_mode=deep`) and prints the markers per rule. `layout/extract.tcl` extracts from the .mag, and `layout/lvs.sh` compares the integrator with `circuits/integrator.sp` and its subcircuits.

## Capacitor array

Every cell is 26.17 um wide, so the array is a regular grid of 8 columns and 5 rows, P and N columns alternating. Each row holds four units.

| Part | Cells a side | Cell (w x l, um) | Bottom plate |
|---|---|---|---|
| bank bit 0, 1, 2, 3 | 1, 2, 4, 8 | 26.17 x 26.17 | XPn, XNn, to the bit's switch |
| floating pair | 2 | 26.17 x 24.20 (0.95 pF) | the other output |
| floor | 2 | 26.17 x 19.11 (0.75 pF) | VSS |

The top plates are joined on TopMetal1 by one strap a column, OUTP to a bus above the array and OUTN to one below. Each bottom plate drops on Metal5 to its own Metal4 track in the channel under its row, and the tracks run left to eleven Metal3 bus lines. The floating pair and the floor are split in two cells because the schematic's single cells (35.6 um and 31.6 um a side) exceed the generator's 30 um limit.

The switches are one sg13_lv_nmos a bit and a side, w 3 um a finger and one finger a unit (nf 1, 2, 4, 8), below the array. B0 to B3 reach their gates directly on Metal3. There are no gate drivers in the bank. A ptap strip beside the switches ties the substrate to VSS.

## Gm cell

Five rows from the bottom: tails and the local bias device with the CMFB tails, the input pair with a dummy at each end and the CMFB sense pairs, the NMOS cascodes, the PMOS cascodes, and the PMOS loads with the CMFB diode. Each row has its body tie (ptap, or ntap in one NWell) along its lower edge. The rsil is 24 straight segments of 38 um, w 1 um, `bar 0`, right of the rows, joined in series by Metal2 jumpers.

Each device is strapped on Metal3 by `mos`: drains across the middle of the contact columns, sources carried down on Metal2 and strapped below the device, the gate through a Metal1 riser above the pads. A Metal4 stub takes each terminal to its net's Metal5 track in the channel above or below its row, and every track ends on its net's Metal4 bus line at the left. Up stubs use the lower tracks of a channel and down stubs the upper ones, so that stubs from two rows cannot meet.

## Results

DRC, each with `layout/drc.sh build/layout/CELL.gds CELL` after `make layout`:

| Step | First run | Causes | Now |
|---|---|---|---|
| 1 cap_array | 16 (LU.b 4, M2.d 2, TM1.b 6, TV1.d 4) | no substrate tie, a small gate pad, the OUTP bus 0.8 um from the top row, a TopVia1 at the bus edge | 0 |
| 1 cap_array | 4 (M3.d) | one-column source straps | 0 |
| 2 gm_cell | 151 (M2.b 118, M3.b 8, M3.c1 25) | gate bar across the columns, straps of w 1 um devices | 0 |
| 2 gm_cell | 42 (M2.b) | the generator's own gate via pads at l 0.5 um and above | 0 |
| 2 gm_cell | 2 (M4.b, V4.b) | two stubs of different rows at one x | 0 |
| 3 integrator, core | 0 | | 0 |

LVS of the integrator (netgen, `layout/lvs.sh`): the circuits match uniquely, 42 devices and 32 nets on each side, every port paired, with property errors. For the comparison `lvs.sh` drops the extracted dummies (every pin on VSS), as signoff's LVS does.

| Property error | Cause |
|---|---|
| bank switches, w 6, 12, 24 um against 3 um | netgen does not evaluate `m={units}` in cap_bank_switch, so it compares one finger with the merged bit |
| floating pair and floor, no area in the schematic | netgen does not evaluate the `{sqrt(...)}` sizes in integrator.sp; the drawn areas equal the schematic's (2 x 0.95 pF and 2 x 0.75 pF a side) |

Both are in how netgen reads the schematic, not in the layout. signoff's own LVS is still to be run once the core is listed with its layout.

Capacitance-only extraction of the integrator (Magic, flat, `layout/extract.tcl`): 300 fF of wiring on OUTP and 306 fF on OUTN, 74 fF of it between them, against the schematic's 30 fF a side. Most of it is the TopMetal1 combs and the long bus lines of this first cut.

## Not drawn yet

- The limiter, the comparator and the dummy comparator pair.
- Any wire between the three integrators, and the core's ports.
- The master's 120 fF smaller floor. The drawn integrator has the slave's floor, because the three integrators are one cell.
- A common-centroid array, dummy caps around it, and the resistors interleaved between integrators.
- Interdigitated input pairs. M1 and M2 are single fingers side by side between two dummies.
- PMOS dummies and guard rings.

## Hazards

- Magic extracted its own snake rsil (24 segments, `snake 1`) as one device with both ends on one node and l 1834 um. Straight segments joined by wires extract correctly, and netgen merges them in series.
- A GDS that Magic writes and reads back loses the rsil: its extraction then has no resistor. Extract from the .mag.
- The generator's gate via (`viagate`) breaks M2.b for l of 0.5 um and above. `mos` turns it off and draws its own via above the pads.
- `magic::gencell` places an instance in the current cell. The script generates in a scratch cell, deletes the instance and places the cell with `getcell`.
