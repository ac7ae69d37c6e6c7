# Body tie terminal on the first device's source

## Cause

Each row ties its body on a ptap or ntap strip along its bottom edge and climbs to a Metal3 terminal 1.2 um right of the row's start. The first device of a row started at the same x. In the limiter's first and third rows the first device has a short channel, so its source column stood at that x too. The VSS stub of the tie and the source stub of XTD1 (SD1) and of XSPI (SPI) overlapped on Metal4 and joined both nets to VSS.

## Fix

The devices of a row now start 2.5 um right of the row's start, clear of the tie's climb. A KLayout check of every Metal4 stub that touches two Metal5 tracks found no other case in the limiter, the comparator, the gm cell or the capacitor array.

## Figures

From the drawn core against core.sp in netgen: VSS carried 72 NMOS sources or drains and an rsil end against 68 in the schematic, and nets SPI and SD1 of the limiter had no match. After the fix the device and net counts matched, 224 devices and 120 nets.
