Design review
=============

The plan was reviewed twice before and during the first cut, by reading the specification and the
plan and working concrete cases by hand. The table below keeps every finding in our own terms, with
its failing case, how bad it was, what we changed and the test or run that covers it. Rows, benches
and runs are named as in ``signoff/jewpa.toml`` and ``bench/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - TX high gave f_LO - f at tt: the deviation line was DEV_Q xor TX, which inverts DEV_Q when
       TX is high, so every step came out -90 deg against the wanted +90 deg.
     - Blocks function
     - ``dev_buffer`` makes DQ' = DEV_Q xnor TX; LO_Q lags LO_I and DEV_Q lags DEV_I in every bench.
     - Rows ``function_typical`` and ``function``; the unit tests of the step measurement with known
       +90 and -90 deg steps and a swapped sideband; the planted fault ``sideband_slip``.
   * - Sleep with the rail at 0: a bias switch cascode with its gate on the rail had the whole cell
       across it, and the parked P drive rising with the rail kicked MP1's gate to about 2.5 V.
     - Blocks device_voltage
     - Every cascode gate (stack and divider switch) comes from the always-on divider of
       ``pa_bias``; a PMOS clamp limits MP1's gate (see the second review for its bias).
     - Row ``device_voltage``: the enable bench starts in sleep, raises the rail in 10 ns and steps
       at 10 ps or less.
   * - MP2 carried the whole cell at EN rise while its gate relaxed from VBAT.
     - Blocks device_voltage
     - VCASP is valid whenever the cell is present, so nothing relaxes at EN.
     - Row ``device_voltage`` at every corner; the bench prints the device and instant.
   * - A drain-node keeper lost to leakage of a wide MN1 in idle at ff_hot.
     - Blocks device_voltage
     - No keeper. With both cascode gates valid, every stack device stays under the limit for any
       drain voltage from 0 to VBAT.
     - Enable bench runs ``rise_low`` and ``rise_high``: sleep and idle with the drain held at 0 and
       at VBAT.
   * - Duty at sf_hot and fs_cold: latch edges from the rising and falling edges of one LO line moved
       by the input threshold shift, about 12 ps.
     - Blocks harmonic2
     - Set and reset both start from rising pin edges of separately buffered lines (four XORs).
     - Rows ``harmonic2`` and ``harmonic2_mismatch``.
   * - The efficiency budget left out the switched charge of MP1's gate, the drain, X_P, X_N and the
       pad.
     - May block efficiency
     - MP1 sized for its on-resistance and the coupling ratio taken from its gate capacitance; the
       transmit bench prints the VBAT, VDRV and VDD currents beside supply_ma.
     - Row ``efficiency``.
   * - A bench starting from a DC operating point begins with C_C far from its running voltage, so
       the first quadrant's power read low.
     - Wrong measurement
     - Every bench starts in sleep or idle and raises EN; windows start after settling.
     - The transmit bench with its quadrant order rotated (``rot``), quadrant powers within 0.1 dB.
   * - CI time: the planned per-run CPU was three to five times too low.
     - Risks the CI limit
     - Windows cut to what each figure needs; the CPU of every bench is measured and tabled in the
       design notes.
     - The CPU table in the design notes; the reltol check of H2 and the phase steps.
   * - Function intervals of 54.9 LO periods add -36 deg to every step.
     - Wrong measurement
     - Intervals of whole LO periods, written in periods, phases referred to absolute time.
     - Unit tests of the timing file, which refuse a window or interval that is not whole periods.
   * - A gate driven from a 1.3 V rail sees 1.30 V at ff_hot and fs_cold.
     - Margin
     - VCASN at or under 1.21 V; the driver gates are outside the VBAT-referred list.
     - Row ``device_voltage``.
   * - C_B of 10 pF is larger than the largest MIM device.
     - Layout
     - Two 5 pF units in parallel.
     - ``circuit/pa_core.spice``.
   * - The detector's pass gates had a dead band near mid-rail at ss_cold.
     - Blocks testmode
     - Pass gates sized to pass 0.3 to 0.9 V at ss_cold (NMOS 10 um, PMOS 20 um).
     - Rows ``testmode`` and ``testmode_mismatch``.
   * - The N and P paths park through different gates, so their alignment moves at the skewed
       corners.
     - Blocks harmonic2
     - Both chains now hold one NAND and two inverters, with EN on a NAND in each.
     - Row ``harmonic2`` at sf_hot and fs_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The enable run was shorter than the 300 ns limit and took its own end as final power, so a
       slow recovery of the cascode gates would read as a fast enable.
     - Wrong measurement
     - The main enable run transmits 328 ns after EN. The final power comes from a separate run
       whose cascode and clamp gates are held at their divider values, and a run whose last window
       is still more than 1 dB from it is an error, not a figure.
     - Row ``enable``; unit tests of the settled reference and of an unsettled run.
   * - MP1's gate reaches about 1.9 V at rail rise with the drain node low, which puts over 1.32 V
       from gate to drain.
     - Blocks device_voltage (1.41 V at tt with the first clamp, schematic, enable bench run
       ``rise_low`` in the scratch run ``en_tt`` of the design notes)
     - Clamp gate at 0.83 VBAT, about 0.25 V under the cell, and the clamp 100 um wide, so it takes
       the 0.6 mA that C_C couples in.
     - Enable bench runs ``rise_low`` and ``rise_high`` with the drain held at 0 and at VBAT.
   * - Connecting the cell: the cascode gates of a 1 uA divider with capacitors to VSS would take
       microseconds to rise while MP1's gate is held low by C_C.
     - Blocks device_voltage
     - Each divider tap has capacitance to VBAT and to VSS in the divider ratio, so the taps follow
       the cell at once.
     - Enable bench run ``connect``: the cell rises from 0 in 1 us with the rail off.
   * - Stress was never measured with TEST high, where the detector's follower gate rides the pad.
     - Blocks device_voltage
     - The pad reaches the follower gate through a 0.6 capacitive divider, matched in the replica,
       and the follower is in the stress list.
     - The main enable run raises TEST for its last 40 LO periods; the testmode bench raises TEST
       after the stage has settled and prints the follower stress.

Review of the first cut
-----------------------

The landed first cut was read block by block and its transmit runs at tt and ss_cold were timed
from the latch output.

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_cold: the P chain reached MP1's gate 42 ps later than the N chain reached MN1's, the drain
       was high 47.3 % of the period and H2 was -24.2 dBc (fs_cold -25.9). MN1 turned off after
       MP1 turned on.
     - Blocks harmonic2
     - Chains of equal structure from one input inverter, a pre-driver for each last device with
       the turn-on timed by its width, and the whole path retuned on the extracted stage (design
       notes, sections on the output stage and the corners).
     - Row ``harmonic2`` at every corner: -31.4 dBc at worst (sf_hot) in the signoff run on a
       clean clone of 2026-12-20, with pa_core extracted.
   * - Mismatch took about 12 dB of H2 at tt, and no other corner was sampled.
     - Blocks harmonic2_mismatch
     - The timed devices of the four small-device blocks got more area, the XOR's timed PMOS
       0.26 um of length against the kit's fixed length sigma.
     - Row ``harmonic2_mismatch``, 12 samples at every corner: -27.2 dBc at worst (tt sample 3)
       in the same run.
   * - fs_cold: MN1's gate reached 1.329 V from the Miller kick of its last driver.
     - Blocks device_voltage
     - MN1's gate is pulled down through a cascode, and its pull-up pre-driver is weak, so the
       last PMOS is still on while the pull-down starts.
     - Row ``device_voltage`` at every corner: 1.303 V at worst (ff_hot, the divider switch) in
       the same run, with MN1's gate no longer the worst device.
   * - The source resistance is 34 to 36 ohm, not near 50 ohm.
     - Departure from the described technique, no row
     - Kept, for efficiency and power margin at ss_cold. The README and the design notes give the
       up and down resistance at every corner and the return loss.
     - Stage bench ``stage``, which prints both resistances at every corner, in ``signoff run
       signoff/pa_core.toml`` on the same clean clone.

Review of the modulator and driver rework
-----------------------------------------

Two reviews, each by a reader who had only the specification and the change, looked for failing
cases in the rebuilt driver chains and then in the balanced latch with the NAND LO buffer. Both
worked from simulations of their own at the corners, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - fs_cold: PDRV rose to 1.369 V, 69 mV over the rail, when MP1 turned on.
     - Device stress on the internal rail
     - XMP_PDRV turns off over about 45 ps, so its channel takes the gate charge.
     - Enable bench, internal-rail stress figure.
   * - After disable, the inner nodes of the gating NAND and NOR floated up to 1.54 V.
     - Device stress on the internal rail
     - Two 2 um keepers hold them in idle.
     - Enable bench, internal-rail stress figure.
   * - The node between each timing rppd and its pre-driver device reached 1.379 V and -0.112 V.
     - Device stress on the internal rail
     - Both resistors removed; the turn-on is timed by device width.
     - Enable bench, internal-rail stress figure.
   * - Parking devices of 0.5 um were too weak against leakage and coupling; MN1 stayed on 330 to
       490 ps after EN fell.
     - Margin
     - 2 um.
     - Enable bench.
   * - ss_cold: Y rises in 42 ps and falls in 32 ps, because the set NAND was slowed to match
       the delays. Driven by an ideal Y with equal edges the macro gave -35.5 dBc against -27.2
       dBc with the latch (schematic). Four mismatch samples spread from -29.0 to -25.7 dBc.
     - Blocks harmonic2_mismatch at ss_cold
     - The driver widths were retuned on the whole macro with the real latch, extracted, at
       every corner, so the slope difference is part of what the tuning cancels (design notes,
       corner section).
     - Rows ``harmonic2`` and ``harmonic2_mismatch``.
   * - fs_cold and ff_hot: Y and YB overshoot to 1.37 V and undershoot by 70 to 90 mV, and the XOR
       outputs reach 1.36 to 1.39 V, so the modulator's devices see more than 1.32 V.
     - Specification, no row
     - Not fixed. The internal-rail stress figure of the enable bench covers the driver's input
       devices, whose gate is Y; the modulator's own devices are listed in ``signoff/pending``.
     - Enable bench, internal-rail stress figure.
   * - A DEV or TX edge that lands near an LO edge cuts a set pulse short: a 68 ps runt on Y at
       ss_cold, Y and YB near mid-rail for about 120 ps at fs_cold, and one extra pad pulse.
     - Margin, one disturbed LO cycle per deviation edge
     - Not fixed. The benches put the deviation edges at one LO phase.
     - Listed in ``signoff/pending``.
   * - sf_hot: the latch's set hold margin is 44 ps (140 ps at tt), 41 to 47 ps over four samples.
     - Margin
     - None needed; recorded.
     - None.

The latch review found sound: the latch starts with Y low after rail rise at every corner, set
and reset can be active together only with all four LO pins high, Y settles within 1.4 ns of EN,
and EN falling mid-cycle leaves no more overlap charge in the stack than a normal edge.

Review of the specification as built
------------------------------------

The landed macro was read again by a reader who had the specification, the plan and the project,
and its transmit stage was run long at five corners. Each finding is kept here with what covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1. H2 was read on a stage still settling: at fs_cold MP1's mean gate rose 0.1 V over
       about 100 LO periods after EN while H2 went from -39.1 to -31.5 dBc, and each window began
       4 periods after its deviation step.
     - Wrong measurement under harmonic2 and the model's H2
     - MP1's gate is restored to the cell by its clamp, biased from a replica, in place of the
       divider's target (design notes, Settled stage). Two slower modes remain (C_B after a
       step at ss_cold, MP1's gate after EN at sf_hot with a 1.2 V cell), so the windows sit where
       the stage has settled: quadrant 0 at 32 to 36 periods after EN, the others 16 to 20 after
       their step.
     - ``make settled`` (2026-12-21): all 44 quadrants of the transmit bench within 0.03 dB of
       power and 0.4 dB of H2 of quadrants 114 periods long, at every corner and both ends of the
       cell range.
   * - RC2. H2 missed under mismatch at the far end of the cell range: sf_hot with a 1.2 V cell,
       sample 20 of 30 at -24.88 dBc.
     - Blocks harmonic2 over the specification's range
     - MN1 and MN2 wider, the drivers' shared input PMOS twice as long, and the turn-on
       pre-drivers retuned over both ends of the cell range, last on the settled bench (design
       notes, H2 over the cell range).
     - Rows ``harmonic2_cell_range`` and ``harmonic2_mismatch_low_cell``; ``make sweep-mismatch``
       at both ends of the cell range.
   * - RC3. Devices on the internal rails exceeded 1.32 V (1.374 V at fs_cold on the drivers, more
       in the modulator), and no row held them.
     - Specification's device limit
     - The enable bench takes the rail stress over every MOS of the netlist that its device lines
       leave out. MIM capacitors hold the series nodes of the latch, the XORs and the LO buffers.
       The overshoot of ordinary outputs at the 1.3 V rail corners is not fixed; the attempts are
       recorded (design notes, Corners).
     - Row ``device_voltage_rail``, in ``signoff/pending`` with its figure.
   * - RC4. Deviation and data edges near an LO edge glitch the latch.
     - Blocks function at phases no bench visits
     - Not in this change; the retimer comes next.
     - ``signoff/pending`` (deviation_edge_glitch).
   * - RC5. No rail rise time was stated, and a rise much faster than 10 ns overstresses MP1.
     - Specification's device limit at power-up
     - The datasheet states a least rise time of 10 ns.
     - Enable bench runs ``rise_low``, ``rise_high`` and main (10 ns rises).
   * - RC6. CI took 69.5 minutes (489 CPU-minutes) on a clean clone.
     - Risks the CI limit
     - Every bench integrated by the trapezoidal rule (a quarter less CPU, and H2 closer to a ten
       times tighter run), the enable bench's main run cut from 160 to 128 periods. The transmit
       bench had to grow from 76 to 100 periods to read a settled stage (RC1), so the whole run
       still takes 413 CPU minutes.
     - The CPU of each bench and the time of ``.ci/run`` in the design notes (Simulation); open
       in ``signoff/pending`` (ci_cpu).

Review of the gate restore
--------------------------

One reader, with only the specification and the change (the divider replaced by a clamp biased from
a 0.3 um replica, no rppd left on the gate), ran the corners and looked for failing cases.

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The enable bench still saved the removed nets DIVC and DIVS and listed the removed devices,
       so ngspice stopped and four rows went unmeasured.
     - Blocks enable, device_voltage and device_voltage_rail
     - Device lines for the replica and its sink; the removed nets are gone.
     - The enable bench at every corner.
   * - ss_cold: the clamp fed 250 to 460 uA into the gate while MP1 was on, MP1's largest gate
       drive fell from 1.107 to 0.905 V at a 1.55 V cell, H2 read -23.4 dBc there and 3 of 12
       samples missed -25 dBc at 1.2 V.
     - Blocks harmonic2_cell_range and harmonic2_mismatch
     - Replica widened from 0.3 to 3 um, about a tenth of the forward current; XRUP back.
     - Rows ``harmonic2_cell_range`` and ``harmonic2_mismatch``.
   * - tt: efficiency fell from 31.6 to 30.4 % and power from 4.52 to 4.30 dBm, half of the forward
       current being drawn from VDRV through C_C.
     - Degrades a figure
     - As above.
     - Row ``efficiency``.
   * - sf_hot: while the cell was connected, VCLAMP followed the cell through its capacitor, the
       clamp stayed off and MP1's gate lagged the cell by 1.307 V; a 300 ns ramp gave 1.358 V. The
       stress peak also came after the bench's 1.1 us window.
     - Risks device_voltage
     - VCLAMP decoupled to VSS; XRUP back; the connection run lasts 4 us.
     - Row ``device_voltage``, run ``connect`` of the enable bench.
   * - The specification gives MP1's gate an rppd bias to the cell, and none was left.
     - Departs from the specification's text
     - XRUP (15 kohm rppd to the cell) kept.
     - The schematic and LVS of pa_core.
   * - Sleep current rose by 43 to 56 %, and the new comment gave wrong divider figures.
     - Degrades a figure, no row
     - Comment corrected; the datasheet gives the sleep current at every corner.
     - Enable bench, state currents.
   * - The 0.3 um replica has about 11 mV of threshold sigma against the clamp, so the clamp's
       forward current spread 216 to 522 uA over 100 samples at tt.
     - Risk
     - 3 um replica (about 3.5 mV). It must be drawn beside the clamp when pa_bias is drawn.
     - ``harmonic2_mismatch`` samples.

The reader found sound: settling of 2.19 ns at every corner, the gate's top within about 8 LO
periods of EN, recovery within 4 to 8 periods after each deviation step, VCLAMP ripple of 31 to
44 mV, the rail's rise lifting the gate at most 0.23 V over the cell (ss_cold), and the sink's top
device at 1.04 V at most.
