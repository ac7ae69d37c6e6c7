# Drawn core

## Design

`layout/core.tcl` draws `core` as `circuits/core.sp` connects it, in Magic, from the kit's device generators and with straight wires only. Every size comes from the circuit files. The script reads each instance's w, l and ng from `circuits/`, and the floating, floor and load capacitances from `integrator.sp` and `core.sp`, so a size change there needs no edit of the script. A new device goes into the row list of its block.

| Cell | Contents | Size (um) |
|---|---|---|
| cap_array | floating pair, master floor and 4-bit bank as unit cap_cmim cells, one NMOS switch a bit and a side | 276.56 x 249.85 |
| gm_cell | gm cell and CMFB amplifier in five rows, rsil degeneration in 18 segments | 293.34 x 284.22 |
| integrator | cap_array above gm_cell | 293.34 x 550.07 |
| limiter | seven rows, 4 rsil in straight segments of at most 100 um, 5 cap_cmim (XCH as four units of 29 um) | 475.00 x 540.23 |
| comparator | comparator and the dummy comparator input of node 2 (XDP, XDN, XDT) | 98.46 x 128.72 |
| slave_floor | the slave's 120 fF a side of extra floor | 37.68 x 79.54 |
| core | three integrators, the channel of tracks, the blocks below it | 946.02 x 1127.50 |

![core](../core_layout.png)

The three integrators are one subcell, placed side by side in one orientation: master node 1 (XM1), master node 2 (XM2) and the slave (XS). A channel of 18 Metal5 tracks under them holds one track a net. Each integrator port drops on Metal4 to its net's track, and the blocks below the channel rise to the same tracks from their bus lines. The crossing of the master is in the drops of XM2, whose INP lands on X1N and INN on X1P. B0 to B3 run across the three integrators on Metal5 at the height of the bank switches' gate lines. Every port of `core` is labelled on its Metal5 track or bank line in the top cell, at the left edge.

The drawn integrator carries the master's floor, 0.69 pF a cell, two cells a side (1.38 pF). The slave's extra 120 fF a side is the cell `slave_floor`, drawn beside the integrators in the core and wired to S1P, S1N and VSS. So the three integrators stay one cell, and the flattened slave has the schematic's 1.5 pF a side.

Each block is rows of devices with a body tie along each row's bottom. A device's drain and gate leave on Metal4 stubs to Metal5 tracks in the channel above its row, and its source to one in the channel below. Each track runs left to its net's Metal4 bus line. Input pairs, tails and load rows end in dummies, one finger of their neighbour with every terminal on the row's rail. The limiter's and the comparator's pairs have dummies as well.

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

LVS by signoff (`signoff extract signoff/core.toml core` and check lvs): the core matches core.sp, with sizes within 1 % after parallel and series merging and the dummies dropped. The two shorts found on the way are in `core-gate-stub-short.md` and `core-tap-climb-short.md`.

Capacitance-only extraction gives 14.4 pF of wiring in all. Per net, to substrate and to other nets:

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| X1P, X1N | 675.5, 676.4 | IBIAS | 441.6 |
| X2P, X2N | 617.9, 623.2 | VCM | 310.6 |
| S1P, S1N | 477.5, 479.7 | VPC, VNC | 303.1, 283.1 |
| INP, INN | 181.5, 182.5 | NREF | 282.4 |
| OSC | 280.6 | CMC1 | 267.2 |
| EN | 242.5 | B0, B3 | 65.0, 74.8 |

Between the two nodes of a pair there are 181.9 fF on X1, 142.7 fF on X2 and 129.0 fF on S1. The master's nodes carry about 200 fF a side more wiring than the slave's, from the limiter, the comparator and their tracks. The schematic's 30 fF a side is far below every node's figure.

Bench `core_match` on the extracted core, from one run of `signoff run signoff/core.toml -j 2` (run build/lay/signoff), code 6 and VTUNE held at VDD/2:

| Corner | Master (kHz) | Slave unity gain (kHz) | Error | op_ok |
|---|---|---|---|---|
| tt | 976.19 | none | none | none |
| ss_cold | 1035.66 | 1041.81 | -0.59 % | 1 |
| ff_hot | 849.27 | 861.99 | -1.48 % | 1 |
| ss_hot | 631.00 | 630.80 | +0.03 % | 1 |
| ff_cold | 1422.95 | none | none | none |

The locked row master_slave_match (at most 2 %) holds at the three corners that gave a figure. At tt and ff_cold the operating point of `.ac` failed and fell back to a transient op, so the unity-gain measure found nothing and signoff voided both runs (`core-match-operating-point.md`). An earlier version of the bench, on the layout before the last DRC fixes, gave -0.42 % at tt. drc, lvs, pex, lock and faults pass in the same run, and the planted fault `tests/faults/core_master_crossing_straight.patch` fails lvs.

## Not drawn yet

- A common-centroid capacitor array with dummy caps, and the degeneration resistors interleaved between integrators.
- Interdigitated input pairs. Each pair is two fingers side by side between two dummies.
- Guard rings. The body ties are strips along each row.
- Wider supply wires. VDD and VSS are 0.6 um tracks like every other net.
