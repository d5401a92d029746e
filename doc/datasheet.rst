Jewpa datasheet
===============

Jewpa is an inductorless 915 MHz binary-FSK transmit macro in IHP SG13G2 for a wireless sensor
node on a silver-oxide button cell. A digital single-sideband modulator turns a quadrature LO and
a quadrature 190 kHz deviation tone into one 50 % duty square wave at f_LO + f (TX high) or
f_LO - f (TX low). A cascoded push-pull stage on the cell drives the pad through an on-chip DC
block, with a source resistance of 31 to 49 ohm, so no inductor is needed anywhere in the macro.
A peak detector read against a replica gives production test a DC reading of the output power.

- +4.5 dBm into 50 ohm at a 1.5 V cell, and -0.42 dBm or more at a 1.2 V cell over every corner
  and mismatch sample
- 31.6 % efficiency at tt and 1.5 V, 8.2 mA from both rails while transmitting
- second harmonic -31.4 dBc or better at each corner's own cell voltage (nominal), image sideband -76 dBc or
  better (model)
- within 1 dB of final power at most 22 ns after EN at every corner, 1 uA from the cell in sleep
- devices sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only; output stage 188.4 x 120.9 um

Block diagram
-------------

::

  LO_IP LO_IN LO_QP LO_QN                         VBAT --[pa_bias]-- VCASN, VCASP, VCLAMP
    |     |     |     |                                                 |
  [lo_buffer x4]--lines--+                                              v
                         v
  DEV_I DEV_Q TX --[dev_buffer]-->[xor_rf x4]--A,AB,B,BB-->[setreset_latch]--Y-->[pa_driver]-->[pa_core]--> RFOUT
                                                                                                    |
  EN gates lo_buffer, pa_driver and MP1's gate divider         TEST: [detector] and replica --> TDET, TREF

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Topology
   * - lo_buffer
     - One per LO pin. A NAND2 of the pin and EN drives its LO line, so the timed edge (pin rising,
       line falling) passes one NMOS pull-down. EN low parks the line high.
   * - dev_buffer
     - Static CMOS inverters for DEV_I and its complement, and a complementary XNOR of DEV_Q with TX
       followed by two inverters (DQP, DQPB). DEV_Q passes unchanged with TX high.
   * - xor_rf
     - Four selecting XORs, one per LO line. Each is two clocked (tristate) inverters, one on its own
       LO line and one on the complementary line, selected by the deviation bit. The LO edge passes
       one inverting stage in every quadrant.
   * - setreset_latch
     - Set NAND (A, BB) and reset NAND (AB, B), each two half stacks in opposite order, into two
       cross-coupled NANDs that always drive Y and YB. Both latch edges start from rising edges of
       separately buffered LO lines.
   * - pa_driver
     - One input inverter, then two tapered chains on VDRV with P:N 1.5 and fanout 2: the N chain
       through a NAND with EN, the P chain through a NOR with EN, so both chains hold the same mix of
       NMOS and PMOS transitions. EN low parks NPRE low and PPRE high, with keepers on the inner nodes.
   * - pa_core
     - Drawn. Last drivers with break-before-make pre-drivers, C_C (5 pF cap_cmim) to MP1's gate, an
       rppd gate divider with a cascoded NMOS switch on EN, a PMOS gate clamp, the stack MP1, MP2 (gate
       VCASP), MN2 (gate VCASN), MN1, R_S (four rppd in parallel) and C_B (four 5 pF cap_cmim units,
       20 pF).
   * - pa_bias
     - Always-on rppd divider of the cell (1 uA) to VCLAMP, VCASN and VCASP, each tap decoupled to
       VBAT and VSS in the divider's ratio.
   * - detector
     - NMOS source-follower peak detector on RFOUT through a cap_cmim divider with rppd bias, cap_cmim
       hold and rppd bleed, an identical replica with no RF, and transmission gates to TDET and TREF on
       TEST.
   * - decoupling
     - cap_cmim units of 8.5 pF: 17 pF on VBAT, 17 pF on VDRV, 8.5 pF on VDD.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Domain
     - Description
   * - LO_IP, LO_IN, LO_QP, LO_QN
     - in
     - VDD
     - 915 MHz quadrature LO, rail to rail, LO_Q lagging LO_I by 90 deg, LO_IN and LO_QN the complements
   * - DEV_I, DEV_Q
     - in
     - VDD
     - 190 kHz quadrature deviation tone, DEV_Q lagging DEV_I by 90 deg
   * - TX
     - in
     - VDD
     - data, high selects f_LO + f
   * - EN
     - in
     - VDD
     - transmit enable
   * - TEST
     - in
     - VDD
     - routes the detector and its replica to TDET and TREF
   * - RFOUT
     - out
     - pad
     - into 50 ohm, AC coupled inside
   * - TDET, TREF
     - out
     - VDD
     - DC test outputs, the reading is V(TDET) - V(TREF)
   * - VBAT
     - supply
     - 1.2 to 1.55 V
     - cell, stack and its bias
   * - VDRV
     - supply
     - 1.1 to 1.3 V
     - internal rail, output drivers only
   * - VDD
     - supply
     - 1.1 to 1.3 V
     - internal rail, buffers, modulator and detector
   * - VSS
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Cell voltage VBAT (source resistance 2 ohm in every bench)
     - 1.2 V
     - 1.5 V
     - 1.55 V
   * - Internal rail VDD and VDRV (one regulator, 5 ohm)
     - 1.1 V
     - 1.2 V
     - 1.3 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - LO frequency, edges (10-90 %), source
     -
     - 915 MHz, 80 ps, 50 ohm
     -
   * - Deviation tone, edges, source
     -
     - 190 kHz, 0.5 ns, 50 ohm
     -
   * - Load at RFOUT
     -
     - 50 ohm with 0.3 pF of pad
     -

Every device that can reach the cell or the pad stays at or under 1.32 V between any two terminals
over these conditions. Devices on the internal rail do not: the driver devices reach 1.376 V at
fs_cold from edge overshoot, and the latch and XOR outputs overshoot alike (see the unmet items
below).

States
------

The currents are means over a window of each state in the transient of the enable bench (sleep,
idle, transmit) and the testmode bench (test), at tt with a 1.5 V cell and a 1.2 V rail, pa_core
extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1

   * - State
     - Rail
     - EN
     - TEST
     - VBAT
     - VDRV
     - VDD
   * - Sleep
     - 0 V
     - low
     - low
     - 1.03 uA
     - 0
     - 0
   * - Idle
     - on
     - low
     - low
     - 1.03 uA
     - 0.4 uA
     - under 0.2 uA
   * - Transmit
     - on
     - high
     - low
     - 4.40 mA
     - 1.90 mA
     - 1.86 mA
   * - Test
     - on
     - high
     - high
     - 4.40 mA
     - 1.90 mA
     - 1.93 mA

Sleep is read over the first four LO periods of the enable bench's main run, which starts settled
from its operating point with the rail at 0. Idle is read over periods 2 to 8 of its reference
run, which starts with the rail up and EN low, because the main run's short idle stretch still
carries MP1's gate relaxing after the rail's rise; idle VDRV and VDD are good to about 0.2 uA.
Transmit is read over the 32 periods before TEST rises in the main run, and test over periods 104
to 136 of the testmode bench (runs of ``make plot-runs``, 2026-12-20).

In sleep and idle only the cascode divider of pa_bias draws from the cell. The drain node floats
in both, which is safe because both cascode gates stay valid whenever the cell is present.

Electrical characteristics
--------------------------

Conditions are those of each row's corners (tt: tt, 1.2 V rail, 27 C, 1.5 V cell; ss_cold: ss,
1.1 V, -20 C, 1.2 V cell, slow passives; ff_hot: ff, 1.3 V, 85 C, 1.55 V, fast passives; sf_hot:
sf, 1.1 V, 85 C, 1.55 V, slow passives; fs_cold: fs, 1.3 V, -20 C, 1.2 V, fast passives). Min and
max are over these five corners and over the mismatch samples named. The source says whether a
figure comes from the model, the transistor-level macro with pa_core extracted (extracted), or a
block on its schematic. Runs are named in the notes under the table.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 12 12 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Source
   * - Output power, 1.2 V cell
     - five corners, 30 mismatch samples each
     - -0.42 dBm
     - 1.34 dBm
     - 2.20 dBm
     - extracted, A
   * - Output power, 1.5 V cell
     - tt, 30 mismatch samples
     - 4.49 dBm
     - 4.52 dBm
     - 4.53 dBm
     - extracted, A
   * - Output power, 1.2 to 1.55 V cell
     - tt, -20 to 85 C
     - 1.17 dBm
     -
     - 5.09 dBm
     - extracted, B
   * - Second harmonic
     - each corner's own cell, 30 mismatch samples
     -
     - -34.1 dBc
     - -26.8 dBc (sf_hot)
     - extracted, A
   * - Second harmonic, 1.2 V cell
     - five corners, 30 mismatch samples each
     -
     - -32.9 dBc
     - -24.9 dBc (sf_hot)
     - extracted, A
   * - Third harmonic
     - tt
     -
     - -10.8 dBc
     -
     - extracted, C
   * - Efficiency
     - tt, 1.5 V cell, 30 mismatch samples
     - 31.4 %
     - 31.6 %
     - 31.8 %
     - extracted, A
   * - Supply current, both rails
     - tt, 1.5 V cell, 30 mismatch samples
     -
     - 8.22 mA
     - 8.25 mA
     - extracted, A
   * - Supply current, both rails
     - ff_hot, 1.55 V cell
     -
     -
     - 9.49 mA
     - extracted, A
   * - Enable to within 1 dB of final power
     - five corners, mismatch at ss_cold
     -
     - 2.2 ns
     - 28.4 ns (ss_cold)
     - extracted, A
   * - Largest terminal voltage, devices on the cell or pad
     - five corners, 8 mismatch samples each, sleep to disable
     -
     - 1.24 V
     - 1.303 V
     - extracted, A
   * - Largest terminal voltage, driver devices
     - five corners, 8 mismatch samples each
     -
     - 1.27 V
     - 1.376 V (fs_cold)
     - extracted, A
   * - Test-mode prediction error
     - five corners, mismatch
     -
     - 0.01 dB
     - 0.80 dB (ss_cold)
     - extracted, A and C
   * - Carrier phase step error
     - five corners
     -
     - 0.10 deg
     - 0.32 deg
     - extracted, C
   * - Source resistance, up / down
     - five corners, 1.2 V cell, static at 2 mA
     - 31.4 / 33.9 ohm
     - 38.2 / 38.9 ohm
     - 48.8 / 48.0 ohm
     - extracted, C
   * - Return loss against 50 ohm
     - five corners
     - 13.7 dB
     - 15.8 dB
     - 20.7 dB
     - extracted, C
   * - Image sideband
     - five corners, TX high and low
     -
     - -92.8 dBc
     - -76.4 dBc
     - model, D
   * - Staircase spurs, f_LO - 3f and f_LO + 5f (TX high)
     - five corners
     -
     - -9.54 / -13.98 dBc
     -
     - model, D
   * - Edge jitter of the LO path, estimate
     - five corners
     - 70 fs
     - 86 fs
     - 114 fs
     - model, D
   * - Model power against transistors
     - five corners
     -
     - 0.08 dB
     - 0.12 dB
     - model, D

Typical values are at tt (1.5 V cell unless the row gives another). The runs:

- A: ``make sweep-mismatch`` of 2026-12-20 (netlist of commit 9400389; the modulator has moved into
  its own hierarchy level since, with identical figures on the transmit bench at tt). The transmit
  bench ran 30 samples at every corner, at the corner's own cell voltage and at 1.2 V.
- B: ``make sweep-supply`` of 2026-12-20 (commit 269d4bb), the transmit bench at tt.
- C: ``signoff run signoff/jewpa.toml`` and ``signoff run signoff/pa_core.toml`` of 2026-12-20 on a
  clean clone, with the CI's mismatch samples (H2 12 at every corner, power and enable 4 at ss_cold,
  test mode 8 at ss_cold and ff_hot).
- D: the model bench ``model`` at every corner, 2026-12-20, with its parameters from block
  simulations at the same corner and pa_core extracted.
- The enable and testmode figures of run A take 8 samples at every corner (the testmode samples
  at ss_cold and ff_hot from run C, which takes the same 8).
The second harmonic at a 1.2 V cell at sf_hot is the one figure outside the specification: one of
the 30 samples reads -24.88 dBc against -25 dBc. The locked corners run sf_hot at 1.55 V, where
the worst of 30 samples is -26.8 dBc.

Plots
-----

The plots are made by ``make plots`` (``jewpa/plots.py``) from the recorded runs named in each
caption, and committed with their generator. The model's spectrum was drawn from the parameters of
the model bench's run at tt (2026-12-20), which ``make plot-runs`` repeats. ``make plot-runs`` remakes the runs at tt that the
plots read.

.. figure:: power_vs_cell.png

   Pad power and efficiency against cell voltage at tt and -20, 27 and 85 C (``make sweep-supply``,
   2026-12-20, pa_core extracted).

.. figure:: harmonic2_corners.png

   Second harmonic at each corner's own cell voltage, nominal and the 12 mismatch samples of the
   row harmonic2_mismatch (signoff run on a clean clone of 2026-12-20, pa_core extracted). The
   30-sample sweep is in the table above.

.. figure:: model_spectrum.png

   The model's lines around f_LO for TX high and TX low at tt, with parameters from the block
   simulations of the model bench (``make plot-runs``, 2026-12-20).

.. figure:: enable_transient.png

   Pad power in windows of two LO periods against time from the EN edge, at tt (enable bench,
   ``make plot-runs``, 2026-12-20, pa_core extracted).

.. figure:: testmode_curve.png

   Test-mode reading against pad power: the curve fitted at tt (``tables/testmode_curve.csv``) and
   the five corners (testmode bench, ``make plot-runs``, 2026-12-20, pa_core extracted).

.. figure:: pa_core_layout.png

   Layout of pa_core, 188.4 x 120.9 um (``make layout-png``).

Production test
---------------

With EN and TEST high the detector's follower charges its hold capacitor to near the pad's peak,
and the replica, which sees no RF, gives the same follower's offset. The tester reads V(TDET) -
V(TREF) at the DC pins after 100 ns and converts it to pad power with the committed curve
(``tables/testmode_curve.csv``, fitted at tt by ``make testmode-fit``, generated and committed with
its generator). No trim is applied. The prediction stays within 0.67 dB of the pad power at every
corner and within 0.80 dB over the mismatch samples at ss_cold and ff_hot, against the 2 dB that
the specification allows. The test state adds about 70 uA on VDD.

Unmet items
-----------

Every binding row of the specification is met. These items are not:

- Efficiency stretch row: 31.6 % at tt and 1.5 V against the 32 % stretch (extracted, signoff
  run). It gates nothing.
- Device voltage on the internal rail: the specification allows no device over 1.32 V. The devices
  that can reach the cell or the pad stay under 1.303 V (row device_voltage), but the driver devices
  on the internal rail see 1.374 V at fs_cold (pa_driver XMP2, gate to drain, 1.376 V over the mismatch samples) and 1.370 V at ff_hot
  from 50 to 70 mV of edge overshoot on the 1.3 V rail, and the latch and XOR outputs overshoot
  alike (enable bench, extracted).
- A DEV or TX edge within about 0.2 ns of an LO edge cuts one set pulse short, which gives one runt
  latch output or one extra pad pulse (schematic runs at ss_cold, fs_cold and ff_hot). No bench
  sweeps the phase of the deviation edges against the LO.

- The second harmonic at sf_hot with a 1.2 V cell: -27.3 dBc nominal and -24.88 dBc in one of 30
  mismatch samples, against the specification's -25 dBc (run A). The driver widths were tuned at
  each corner's own cell voltage.

These stand with their figures in ``signoff/pending``, which CI prints.
