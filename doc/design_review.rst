Design review
=============

The plan was reviewed before any circuit existed, against the specification and with concrete cases worked at the worst corner. Each row below is a fault that was shown, the fix that the design carries, and the bench or run that shows the fix. A run marked *not yet covered* has no bench in the project yet and stands on the pending list, ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The held measurement re-solves the operating point before ``.ac`` and ``.noise``. The logic then restarts from reset, the code falls back to idle and the preset pulls VTUNE to VMID, so the slave would be measured untuned.
     - Blocks the cutoff, noise and THD rows
     - The held deck drives the code from DC sources at the searched value, holds EN, DONE and HOLD high, and drives VTUNE through 1 Mohm from its locked value. A short transient shows the master at 1 MHz before the small-signal runs.
     - ``tuned`` prints ``master_error_pct`` beside the cutoff
   * - 2
     - A search that starts from the idle code and only sets bits can end at code 7 with the master far too fast at the fast, cold corner.
     - Blocks the cutoff
     - The code is cleared on EN and bit 3 is tried first. Code 6 is used only while EN is low.
     - Bench ``logic`` (``tests/logic``) with the master's model at known ratios, the ratios that end at codes 0, 6 and 15 included
   * - 3
     - A one-sided threshold leaves up to a full step plus one count of error, always fast, and the lock takes 123 to 126 us at the slow, hot corner.
     - Blocks the lock time
     - Both clock edges are counted (64 counts nominal) and the bit is kept at a count of 65 or less, which centres the residual.
     - ``tuned`` lock time; bench ``logic`` holds the residual within half a step plus one count and counts both edges
   * - 4
     - The balanced master starts only from round-off in ngspice, 22 to 78 us late, and a missing oscillation read as a slow master ends at code 0.
     - Blocks the lock time and cutoff
     - The core gives a start-up kick at power-up and at EN. A missing oscillation restarts the search and raises ``fault``.
     - ``master`` start-up from a plain operating point; bench ``logic`` with the master stopped and never started, which must restart the search and raise ``fault``
   * - 5
     - The untuned spread left out the resistor's temperature coefficient, so Gm/C runs wider than the bank first planned.
     - Erodes the cutoff margin
     - The bank spans 0.60 to 1.55 of nominal and the idle code is 6.
     - ``untuned`` at every corner; ``tuned`` prints the searched code
   * - 6
     - Finite cell gain lowers the DC gain and Q, while the master's limiter cancels the same loss, so calibration never sees it.
     - Blocks the DC gain and cutoff
     - Cascoded loads for a Gm/Go of at least 200.
     - ``gm_cell`` prints ``gm_go``; bench ``model`` carries each cell's Go and holds the model's cutoff to the trimmed slave
   * - 7
     - Several common-mode loops share a node and its load moves with the code, so the loops fight and their crossover spans a wide range.
     - Blocks stability
     - One CMFB loop per node, the other cells follow its control line, and every node carries a floor of grounded capacitance.
     - ``gm_cell`` phase margin at codes 0 and 15
   * - 8
     - A master amplitude of 240 to 410 mVpp compresses Gm by 2 to 6 %, and the loop locks the compressed value.
     - Erodes the cutoff margin
     - The amplitude is held at 100 to 170 mVpp.
     - ``master`` amplitude; ``core_match`` in ``signoff/core.toml`` on the drawn core
   * - 9
     - At 1.08 V with a low Kvco the tuning range is only 12 %.
     - Blocks the Gm range rows
     - The V to I converter sets a fractional bias change per volt, for a Kvco of 0.69 to 1.1 MHz/V.
     - ``tuning`` prints ``gm_low_pct``, ``gm_high_pct`` and ``kvco_mhz_per_v``
   * - 10
     - The loop's phase margin falls to 43 degrees at the ends of the Kvco spread with the first loop filter.
     - Erodes stability
     - R = 160 kohm, C1 = 60 pF, C2 = 2 pF.
     - ``tuned`` lock transient, and the model's phase margin in ``model/loop.py`` with Kvco from ``tuning`` and the pump current from ``pfd_cp`` at each corner (``make loop-margin``, written into ``doc/model.md``)
   * - 11
     - Flicker noise of small pairs and loads gives about 319 uVrms.
     - Blocks the noise row
     - Larger gate areas, and the noise row integrates from 10 Hz.
     - ``tuned`` noise
   * - 12
     - With gm R/2 of 0.3 the THD is only 4 dB inside its limit at the fast, cold corner.
     - Erodes the THD margin
     - gm R/2 of 0.6.
     - ``tuned`` THD

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The search finishes cold and the die then warms, or the reverse. Gm then moves by about 35 %, beyond the 20 % that VTUNE can take up, and nothing restarts the search.
     - Loses lock after a temperature change
     - A window comparator on VTUNE, ``circuits/vtune_window.sp``, raises OUTSIDE near either end of the range, and ``cap_search`` restarts the search after OUTSIDE has stayed high for 128 clock cycles.
     - Benches ``vtune_window`` (thresholds) and ``window_cosim`` (restart on transistors), and the window case of bench ``logic``. The runs at 125 C from the code found at -40 C and the reverse, ``make temperature-step``, have not been run again with the restart, *not yet covered*
   * - 14
     - The preset releases at EN while C1 is still charging through R, so the search runs with VTUNE far from VMID and the loop locks at the end of its range.
     - Leaves no tuning range after lock
     - The preset holds VTUNE and C1 at VMID until DONE rises.
     - ``tuned`` prints VTUNE and C1 at the rise of DONE

Review of the first circuit
---------------------------

Held on the first whole circuit, which locked at tt only. Each row gives the failing case that the review showed, what the design now carries, and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - Operating points failed silently in at least 7 of 16 mismatch samples, and ngspice went on from a transient op. The held deck then started with VTUNE 0.18 V from its hold, and two small-signal decks measured a wrong bias.
     - Blocks both mismatch rows
     - Each command bench reads its deck's log and fails on a failed operating point. A deck whose operating point failed is solved again alone, and its transient op solution becomes a node set for one more run, which must converge without stepping failures. The held and small-signal decks hold VTUNE through 10 kohm and fail when VTUNE at the operating point is more than 1 mV from its hold. The small-signal deck holds EN low, so the master rests in its preset. The reference divider sits in ``cap_search`` and is held at zero while DONE is low, so no divider latch in the detector needs a DC state. Every deck runs with a 1 Tohm shunt on each node. The off bottom plates keep VSS through their switch's leakage only, since a resistive path of less than about 100 Mohm would load the node more than the cell's output conductance. With the drawn core, each held, small-signal, master and core match deck starts from a node set of the schematic core's operating point at the same corner (``spice.schematic_start``).
     - ``matching`` and ``master_matching`` at tt, 16 samples, and ``tuned`` and ``master`` at every corner. Samples that still fail stay listed in ``signoff/pending``.
   * - 16
     - The NMOS cascodes left saturation at the hot corners, so Gm/Go was 71 at ff_hot and 81 at ss_hot against 200. The CMFB loop gain was 6 to 12 dB.
     - Blocks the DC gain and Q at hot
     - VNC and VPC come from replica stacks in ``tune_bias``. The loads are wider, the pair narrower and the pair cascodes 1 um long. Headroom at ss_hot is still 3.7 mV, because the pair and its cascode share the pair's Vgs, and needs a folded cascode. The CMFB gain is not raised yet.
     - ``gm_cell`` prints ``gm_go`` (row ``gm_gain``) and ``headroom_mv`` (row ``gm_headroom``) at every corner, and at the ff, 1.08 V, 125 C crossing by hand
   * - 17
     - The master's amplitude died out at ss_cold, ff_hot and ss_hot, because a fixed ratio of a negative pair to a damping pair cannot cover the spread of the cells' loss.
     - Blocks every whole-circuit row at three corners
     - An amplitude loop in ``limiter.sp``: threshold detectors on both quadrature nodes, a proportional and integral hold preset at EN, and a cross-coupled pair whose current is returned to both nodes. The preset sets the integral node and its current stops one gate after release, and a 200 kohm zero damps the envelope. It starts within 2.6 us and holds 112 to 154 mVpp at every corner, but dies at the slow-device, fast-passive crossing.
     - ``master`` at every corner, with rows ``master_amplitude``, ``master_drift``, ``master_common_mode`` and ``master_error``
   * - 18
     - gm_range_high was 13.4 % and Kvco 0.47 MHz/V at ss_hot, because the V to I's input device ran out of Vds at the top of the VTUNE range.
     - Blocks gm_range_high
     - The input device drains to VDD and the VMID side is folded through a PMOS mirror.
     - ``tuning`` at every corner, with ``vtoi_headroom`` at VDD - 0.25 V and the ``kvco`` window
   * - 19
     - THD was -39.5 dB at ff_cold, because the tails follow IREF while the degeneration follows rsil.
     - Blocks THD at ff_cold
     - Not built yet. Tails from a voltage across an rsil replica are planned.
     - ``tuned`` THD at every corner
   * - 20
     - CI took 51 minutes, most of it the lock deck at 30 to 35 CPU minutes a corner.
     - Blocks the CI time limit
     - One code buffer a bit drives all banks, the search logic is clocked from a digital source, and the deck stops at 105 us with one attempt in CI. A truncation tolerance of 3 was tried here and withdrawn (row 26).
     - CI wall time, printed by the run

Drawn core in the whole circuit
-------------------------------

Held when the drawn core first ran in the whole-circuit benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - On Magic's extraction of the core, with 679 devices and 286 rsil segments, the held deck ran about five times slower than on the schematic and its operating point failed in every sample tried.
     - Blocks the CI time limit and every whole-circuit row
     - ``layout/reduce.py`` joins the fingers, the resistor segments and the capacitances of the extraction, and removes the resistor body nets exactly. Both configurations simulate the reduced netlist, which signoff matches against the schematic.
     - ``core_match`` gave the same error on the reduced and the full extraction within 0.03 %, and the unit tests in ``tests/test_reduce.py``
   * - 22
     - With the master drawn and most of the slave not, the slave was 8 % fast at ss_hot, 1082.5 kHz, because the master carried about 700 fF a side of wiring against a 30 fF estimate on the undrawn integrators.
     - Blocks the cutoff row
     - Each undrawn integrator carries the drawn slave integrator's extracted wiring as 1.22 pF a side to VSS, set from the extracted unity-gain frequency.
     - ``tuned`` cutoff at every corner
   * - 23
     - The first drawn core had no matched pairs, no interleaved degeneration, no common-centroid capacitor array and no guard rings, and the master's nodes carried about 200 fF a side more wiring than the slave's.
     - Blocks master_slave_match at the extracted corners
     - Input pairs in ABBA halves between dummies, degeneration segments interleaved, the array on a common centroid with a ring of dummy units, a substrate ring around each block, and a Metal1 comb on the slave's nodes sized to the master's wiring.
     - ``core_match`` at every corner on the extracted core, row ``master_slave_match``


Review of the corners and the drawn core
----------------------------------------

Held on the design with the drawn core in every bench, after a clean-clone run of the whole CI and runs of single sg13_lv devices at the five corners. Rows 24, 25, 27 and 30 to 35 wait for the folded-cascode gm cell, which replaces the telescopic cell, and the core drawn again with it. The other rows are mended in the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The telescopic stack does not fit at hot. The cell's input and output common modes are both VCM, so the pair and its NMOS cascode share the pair's Vgs, and the smallest margin is 3.7 mV at ss_hot and -19.7 mV at ff, 1.08 V, 125 C. No cascode can be dropped, because a single sg13_lv_nmos gives a gm/gds of only 24 to 50.
     - Blocks every row at the hot corners
     - Waits for the folded-cascode gm cell.
     - ``gm_cell`` headroom and Gm/Go at every corner and crossing
   * - 25
     - The CMFB loop gain is 5.4 to 12.7 dB, because the tails work at the edge of saturation and the error amplifier has a diode load. The nodes sit 20 to 70 mV off VCM. At 125 C the master stops tuning above about 0.86 V of VTUNE, and at ss, 1.08 V, 125 C with fast passives it dies.
     - Blocks the master at the hot crossings and after a temperature step
     - Waits for the folded-cascode gm cell, with at least 30 dB of CMFB gain on the folding sources, long tails, an error amplifier with gain and Miller compensation.
     - ``gm_cell`` loop gain and phase margin, ``master`` common mode at every corner and over 16 samples, and the master held at 125 C up to the top of the VTUNE range
   * - 26
     - The lock deck stopped with a time step too small at tt (98.50 us), ss_cold (56.50 us) and ff_cold (57.25 us), each within 1 ns of a CLK edge, and at ss_hot it lost its master after DONE. The stops came after the deck's truncation tolerance had been raised from 1 to 3 to save CPU time. function_tt, met at the first landing, went back on the pending list.
     - Blocks function_tt and every held row at four corners
     - The lock deck runs at a truncation tolerance of 1 and may take up to 45 CPU minutes a corner. Bench ``tuned`` prints the time that the lock deck reached and its CPU time.
     - ``tuned`` runs its lock deck to its end at every corner, and function_tt is met in CI. In the clean-clone CI run of commit 90ff34a the lock reached 105 us at all five corners in 1858 to 2897 s of analysis. At ss_hot the master's common mode ran away after DONE and the master stopped (row 25, doc/notes/lock-ss-hot-master-dies.md). The detector's inner DONE and OSC nodes, which ngspice had joined to its ports, were renamed first (doc/notes/pfd-inputs-driven-back.md), and ``tests/test_netlists.py`` fails any circuit that spells a node in two cases.
   * - 27
     - At ff_hot the slave's cutoff is 919.5 kHz while the held master runs within 0.39 % of 1 MHz. An off bank switch leaks at hot, so its bottom plate settles on VSS, where its conductance is its leakage over kT/q (3.2 uS for bit 3 at ff, 125 C). In series with the off capacitor that is a loss above about 64 kHz, which lowers both sections' Q. The master's amplitude loop cancels the same loss, so the tuning never sees it.
     - Blocks the cutoff at ff_hot
     - The model carries the off switches' conductance. The circuit fix waits for the folded-cascode gm cell and the bank drawn again with off switches at a negative Vgs.
     - ``tuned`` prints the 100 kHz gain against DC and each section's f0 and Q at every corner, and ``model`` holds model_agreement at ff_hot
   * - 28
     - Row ``kvco`` divided dGm/dVTUNE by a fixed 8 pF, so it read the untuned spread (0.49 to 1.83 MHz/V) and not the loop's gain at the searched code.
     - Erodes the loop margin at ff_cold
     - The row is measured at the code that the search picks and the VTUNE at which the master locks with it. The V to I that meets the window waits for the folded-cascode gm cell.
     - ``tuning`` prints ``kvco_mhz_per_v`` at every corner
   * - 29
     - Operating points still failed over mismatch, in 6 of 16 samples of ``master_matching`` even from a node set, and in the held deck of ``matching`` sample 14.
     - Blocks every mismatch row
     - The master deck starts from a power-up transient with the supply ramped from zero, as the master starts on silicon. Each small-signal deck of ``matching`` starts from a node set taken at the end of its held transient.
     - ``master_matching`` and ``matching`` give a figure for 16 of 16 samples. In the clean-clone CI run of commit 90ff34a ``master_matching`` gave 16 of 16 and ``matching`` 15 of 16, since the held deck of sample 15 failed its operating point. That sample stays on the pending list.
   * - 30
     - The drawn core covers 1.219 mm2, most of it empty, and its wiring puts about 1.22 pF on each integrator node, which the slave copies with a metal comb. The script that draws it routes every net on a bus line and channel tracks.
     - Erodes the master-slave match and the area
     - Waits for the folded-cascode gm cell. The core is then drawn again by a short script specific to it, with devices placed by hand and straight wires.
     - Core area and extracted wiring capacitance a node, in the README
   * - 31
     - A CMFB on the NMOS sinks cannot work at ff, 1.08 V, 125 C, since no sense amplifier reaches the sinks' low gate voltage.
     - Blocks the common-mode rows at 125 C
     - Waits for the folded-cascode gm cell, whose CMFB controls a part of the PMOS folding sources.
     - ``gm_cell`` at ff, 1.08 V, 125 C
   * - 32
     - Weak-inversion folding sources and sinks would carry about 9 Gm of noise conductance, about 235 uVrms before flicker.
     - Blocks the noise row
     - Waits for the folded-cascode gm cell, with sources and sinks in strong inversion (about 0.2 V of saturation voltage).
     - ``tuned`` noise at every corner
   * - 33
     - Even at the searched code the present V to I spreads Kvco 1.99 times against a window of 1.59 times, because its rsil slope sits on an IREF floor.
     - Blocks the Kvco row
     - Waits for the folded-cascode gm cell, with tails on IREF times a fraction set by voltages alone.
     - ``tuning`` Kvco at every corner
   * - 34
     - A CMFB error amplifier with gain puts a second pole near 120 kHz below the node pole, and the loop would cross near 2.5 MHz with about 6 degrees of margin.
     - Blocks CMFB stability
     - Waits for the folded-cascode gm cell, with Miller capacitors of about 2 pF from CMC to each output, counted in C and equal in master and slave.
     - ``gm_cell`` phase margin at codes 0 and 15 at every corner
   * - 35
     - Less pair current with more degeneration raises HD3 as the cube of the signal current over the pair current, to about -42 dB at 10 uA.
     - Erodes THD
     - Waits for the folded-cascode gm cell, with at least 14 uA in each pair.
     - ``tuned`` THD at every corner, and THD at codes 0, 6 and 15 at ff_cold
   * - 36
     - Bench ``gm_cell`` held a stand-in node. Slave node S3, broken in place, kept 40.4 degrees at ff_cold, code 0.
     - Blocks CMFB stability
     - The CMFB amplifier runs at twice its current and widths, which raises the control line's pole.
     - ``gm_cell`` row ``slave_cmfb_stability``
