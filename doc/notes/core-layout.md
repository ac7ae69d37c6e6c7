# Drawn core

## Design

`layout/core.tcl` draws `core` as `circuits/core.sp` connects it, in Magic, from the kit's device generators and with straight wires only. Every size comes from the circuit files. The script reads each instance's w, l and ng from `circuits/`, and the floating, floor and load capacitances from `integrator.sp` and `core.sp`, so a size change there needs no edit of the script. A new device goes into the row list of its block.

| Cell | Contents | Size (um) |
|---|---|---|
| cap_array | floating pair, master floor and 4-bit bank as cap_cmim cells on a common centroid, a ring of 30 dummy units, one NMOS switch a bit and a side | 310.93 x 330.22 |
| gm_cell | gm cell and CMFB amplifier in five rows, the input pair interleaved, rsil degeneration in 8 interleaved segments | 297.34 x 290.72 |
| integrator | cap_array above gm_cell | 313.63 x 632.94 |
| limiter | seven rows, 4 rsil in straight segments of at most 100 um, 5 cap_cmim (XCH as four units of 29 um) | 620.60 x 544.23 |
| comparator | comparator and the dummy comparator input of node 2 (XDP, XDN, XDT) | 102.46 x 130.72 |
| slave_floor | the slave's 120 fF a side of extra floor and a metal1 comb a side as wiring load | 161.40 x 178.94 |
| core | three integrators, the channel of tracks, the blocks below it | 1006.89 x 1210.37 |

Every block is ringed by a substrate tie on VSS, 2 um outside its devices and bus lines.

![core](../core_layout.png)

The three integrators are one subcell, placed side by side in one orientation: master node 1 (XM1), master node 2 (XM2) and the slave (XS). A channel of 18 Metal5 tracks under them holds one track a net. Each integrator port drops on Metal4 to its net's track, and the blocks below the channel rise to the same tracks from their bus lines. The crossing of the master is in the drops of XM2, whose INP lands on X1N and INN on X1P. B0 to B3 run across the three integrators on Metal5 at the height of the bank switches' gate lines. Every port of `core` is labelled on its Metal5 track or bank line in the top cell, at the left edge.

The drawn integrator carries the master's floor, 0.69 pF a cell, two cells a side (1.38 pF). The slave's extra 120 fF a side is the cell `slave_floor`, drawn beside the integrators in the core and wired to S1P, S1N and VSS. So the three integrators stay one cell, and the flattened slave has the schematic's 1.5 pF a side.

Each block is rows of devices with a body tie along each row's bottom. A device's drain and gate leave on Metal4 stubs to Metal5 tracks in the channel above its row, and its source to one in the channel below. Each track runs left to its net's Metal4 bus line. Input pairs, tails and load rows end in dummies, one finger of their neighbour with every terminal on the row's rail. The limiter's and the comparator's pairs have dummies as well.

## Matching

The devices that set the master against the slave are drawn for matching. You find each measure in the block's row list or in the procedure named below.

| Part | Arrangement | Where |
|---|---|---|
| Gm cell input pair XM1, XM2 | two halves each, A B B A between two dummies of a half's size | `gm_rows`, a fourth word on a row entry |
| Comparator pair, its dummy copy XDP, XDN, limiter pairs XMD and XMN | the same A B B A in halves | `comparator_rows`, `limiter_rows` |
| Degeneration rsil XR1 | 8 segments, the half from S1 on the even places and the half from S2 on the odd places | `resistor` with `interleaved` |
| Capacitor array | both sides and bits 1 to 3, the floating pair and the floor on one centroid, bit 0 one row off | `rows` in step 1 |
| Dummy capacitors | a ring of 30 bank units around the array, both plates on VSS | step 1 |
| Substrate ties | a ptap ring around every block, joined to its VSS line | `guard` |

The array holds four entries a row, each a P and an N cell. P comes first in the left half and N first in the right half, so the P and N columns share the centroid. The odd places of the interleaved resistor carry their ends 1 um out on Metal1 and join on Metal3, so their jumpers pass the even places' Metal2 jumpers. signoff's LVS merges the halves of each pair and the series segments again, and drops the dummy capacitors with both plates on VSS.

The floating cells (0.95 pF) and the floor cells (0.69 pF) keep the bank unit's width with a shorter length, since 1.9 pF and 1.38 pF are no whole number of 1.03 pF units. Bit 0 has one unit a side and cannot sit on the centroid.

## Master and slave wiring

The master's nodes also run to the limiter and the comparator, so they carry about 190 fF a side more wiring than the slave's. The schematic's 120 fF less floor on the master (cload in `circuits/core.sp`) cancels the device loads of those blocks and not this wiring. The cell `slave_floor` therefore carries a Metal1 comb a side over the substrate, wired to S1P and S1N. The comb is wiring and no device, so the schematic needs no change, and it stays the same at every corner as the master's wiring does. Its fingers are 10 um wide, under the 30 um width above which the kit asks for slits (Slt.c.M1).

The comb is sized so that the slave nodes carry the geometric mean of the two master nodes' wiring, since the master's frequency follows the geometric mean of its two nodes' capacitance. The script's estimate is 189 fF for the 188 fF that the extraction adds, because the fingers shade each other's fringe. A size change of the master's wiring needs a new value of `balance` in step 6.

## Building and checking

```
make layout          # Magic in batch, then build/layout/core.sp for LVS
make layout-check    # KLayout DRC of the integrator and the core, extraction and netgen of the core
make layout-picture  # doc/core_layout.png
signoff run signoff/core.toml -j 2
```

`layout/schematic.sh` joins the core's circuit files into `build/layout/core.sp` without their cparasitic wire loads. signoff's LVS refuses a schematic with ideal elements, and a drawn core has its real wiring in place of the estimates. The extracted netlist has the schematic's port order and net names, for example `xl_hold`.

## Results

DRC of the core in the kit's KLayout deck (`layout/drc.sh build/layout/core.gds core`):

| Run | Markers | Causes | Fix |
|---|---|---|---|
| 1 | 131 (LU.b 2, M1.d 6, M2.d 45, M3.b 3, M4.d 12, TM1.b 3, TV1.d 60) | pair devices too far from the row's tie beside the 39 um resistor, Metal1 of 0.3 um devices, small Metal2 at resistor ends and source carries, drain straps run to the last column, small Metal4 of the bank line vias, split capacitor units 1.6 um apart, TopVia1 enclosure | devices aligned to the row's bottom, wider Metal1, Metal2 and Metal4 pads, drain straps over drain columns only, split units 2.6 um further apart, 3 um pads around TopVia1 |
| 2 | 37 (M2.d 34, M3.b 3) | Metal2 of narrow drain columns, drain straps of single fingers | Metal2 pad on drain columns under 0.75 um, strap over drain columns only |
| 3 | 2 (M2.d) | drain columns of 0.7 um fingers | threshold raised to 0.75 um |
| 4 | 0 | | |
| 5 | 0 | | |
| 6 | 2 (Slt.c.M1) | the slave's wiring load drawn as one Metal1 plate 68 um wide | a comb of 10 um fingers |
| 7 | 0 | | |

Run 5 has the matching measures of the section above, each checked on its own with 0 markers in the core and in `cap_array`, `gm_cell` and `integrator` alone.

LVS by signoff (`signoff extract signoff/core.toml core` and check lvs): the core matches core.sp, with sizes within 1 % after parallel and series merging and the dummies dropped. The two shorts found on the way are in `core-gate-stub-short.md` and `core-tap-climb-short.md`.

Capacitance-only extraction (`signoff extract signoff/core.toml core`) gives 16.5 pF of wiring in all. Per net, to substrate and to other nets:

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| X1P, X1N | 727.0, 733.2 | IBIAS | 451.9 |
| X2P, X2N | 664.3, 673.6 | VCM | 325.0 |
| S1P, S1N | 693.5, 703.8 | VPC, VNC | 312.6, 367.7 |
| INP, INN | 199.1, 199.0 | NREF | 292.0 |
| OSC | 292.1 | CMC1 | 275.4 |
| EN | 251.7 | B0, B3 | 67.0, 78.5 |

Between the two nodes of a pair there are 189.8 fF on X1, 148.8 fF on X2 and 138.6 fF on S1. Without the comb the slave's nodes carried 508.3 and 516.5 fF, so the comb adds 188 fF a side. The geometric mean of the master nodes is 698.9 fF on the average side against 698.7 fF on the slave. The schematic's 30 fF a side is far below every node's figure.

Bench `core_match` on the extracted core, code 6 and VTUNE held at VDD/2, each corner run alone with `signoff sim signoff/core.toml core_match --corner NAME --out RUN`:

| Corner | Master (kHz) | Slave unity gain (kHz) | Error | Run |
|---|---|---|---|---|
| tt | 961.27 | 954.43 | +0.72 % | build/layout-runs/final-tt |
| ss_cold | 1022.61 | 1015.39 | +0.71 % | build/layout-runs/start-ss_cold |
| ff_hot | 825.44 | 836.26 | -1.29 % | build/layout-runs/final-ff_hot |
| ss_hot | 623.64 | 616.83 | +1.10 % | build/layout-runs/final-ss_hot |
| ff_cold | 1393.38 | 1392.16 | +0.09 % | build/layout-runs/start-ff_cold |

The locked row master_slave_match (at most 2 %) holds at all five corners, and every corner now gives a figure. Each deck starts its operating point from the schematic's solution (`core-match-operating-point.md`). The errors before the comb are in `core-match-extracted-error.md`. `signoff run signoff/core.toml --only drc,lvs,pex,faults` passes all four checks on this layout (build/signoff/core), and the planted fault `tests/faults/core_master_crossing_straight.patch` still fails lvs.

## Not drawn yet

- Wider supply wires. VDD and VSS are 0.6 um tracks like every other net.
- The limiter's resistors and capacitors in matched order. Its rsil are straight chains and its cap_cmim a plain row.
- Bit 0 of the bank on the array's centroid. It has one unit a side.
- Dummy rows around the gm cell's and the limiter's resistors.
