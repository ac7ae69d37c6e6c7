# VTUNE window comparator with no headroom at the top

## Problem

In the first cut of `circuits/vtune_window.sp` the high comparator never tripped. Swept from 0 to 1.2 V at tt (bench `vtune_window`, schematic, run `build/logic/vw`), its output node stayed at 0.13 V with VTUNE at the supply, and the low threshold read 0.368 V.

## Cause

The high comparator is an NMOS pair with VTUNE on one side and VH, 0.25 V below VDD, on the other. Its load, a PMOS diode of W/L 0.5/8, sat on the VTUNE side. At 0.7 uA that diode needs about 0.75 V, so its drain was near 0.45 V. The tail node follows the higher input less a Vgs, near 0.5 V, so the VTUNE device had no drain voltage left and the VH device took the tail. The low threshold was high because each unit sink carried 0.74 uA instead of 0.5 uA.

## Fix

The load moved to the VH side, whose gate stays at VH whatever VTUNE does, and the diode is W/L 4/1 for a Vsg near 0.5 V. Its mirror output is now high while VTUNE is below VH, and the output gate became a NAND of the two comparators. The unit sinks are 0.5/16 um for about 0.4 uA, and each threshold carries two units through 606 um of rppd, about 311 kohm. The gate devices are 0.5/2 um, which keeps their current to a few microamperes while VTUNE sits at a threshold. Bench `vtune_window` then gave these figures on the schematic (runs `build/logic/vtune_window_<corner>`).

| Corner | Low threshold (V) | High threshold below VDD (V) | Current, VTUNE at VDD/2 (uA) | Largest current over the sweep (uA) |
|---|---|---|---|---|
| tt | 0.249 | 0.271 | 3.33 | 5.31 |
| ss_cold | 0.270 | 0.307 | 3.37 | 4.54 |
| ss_hot | 0.221 | 0.287 | 2.90 | 4.05 |
| ff_cold | 0.241 | 0.257 | 3.58 | 7.95 |
| ff_hot | 0.226 | 0.236 | 3.27 | 6.84 |
