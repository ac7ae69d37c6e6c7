# Gate and drain stubs shorted in short devices

## Cause

`layout/core.tcl` took each row device's gate to its channel on a Metal4 stub 0.45 um left of the gate via, and its drain on a stub 0.15 um right of the leftmost contact column. In the gm cell every device is 2 um or longer, so the two stubs stood well apart. In the limiter the devices of 1 um and less put both stubs at the same x. Magic's extraction of the first drawn core warned that ports X1N and X1P were shorted, because XMN1 (drain X1P, gate X1N) and XD1A (drain D1A, gate X1P) joined their drain and gate tracks.

## Fix

`mos` now takes the gate right of its pad in rows, through a Metal2 bar and a Metal3 pad of its own, and the gate terminal sits there. The drain stub stays on the leftmost column, so the two are at least a pad width apart in every device.

## Figures

From the schematic of the drawn core and Magic's extraction of it, before the fix: 118 nets in the layout against 120 in core.sp. After it, signoff's LVS of `core` matched.
