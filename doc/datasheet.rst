Jewpa datasheet
===============

Jewpa is an inductorless 915 MHz binary-FSK transmit macro in IHP SG13G2 for a wireless sensor
node on a silver-oxide button cell. A digital single-sideband modulator turns a quadrature LO and
a quadrature 190 kHz deviation tone into one 50 % duty square wave at f_LO + f (TX high) or
f_LO - f (TX low). A cascoded push-pull stage on the cell drives the pad through an on-chip DC
block, with a static source resistance of 29 to 59 ohm, so no inductor is needed anywhere in the
macro.
A peak detector read against a replica gives production test a DC reading of the output power.

- +4.7 dBm into 50 ohm at a 1.5 V cell, and -0.45 dBm (ss_cold) or more at a 1.2 V cell over every corner
  and mismatch sample
- 32.0 % efficiency at tt and 1.5 V, 8.6 mA from both rails while transmitting
- second harmonic -29.6 dBc or better at every corner and both ends of the cell range (nominal),
  image sideband -86 dBc or better (model)
- within 1 dB of final power 2.2 ns after EN at every corner, 1.1 to 2.0 uA from the cell in sleep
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
  EN gates lo_buffer and pa_driver; MP1's gate is clamped       TEST: [detector] and replica --> TDET, TREF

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
       rppd bias of MP1's gate to the cell (15 kohm), a PMOS clamp from the gate to the cell with its
       gate at VCLAMP, which restores the top of the coupled swing to just over the cell, the stack
       MP1, MP2 (gate VCASP), MN2 (gate VCASN), MN1, R_S (rppd) and C_B (four 5 pF cap_cmim units,
       20 pF).
   * - pa_bias
     - Always-on rppd divider of the cell (1 uA) to VCASN and VCASP, each tap decoupled to VBAT and
       VSS in the divider's ratio, and VCLAMP, one gate voltage of a diode-connected PMOS replica (1/33
       of the clamp) under the cell, fed by a stack of four long NMOS on VCASN (0.26 to 0.87 uA).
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
   * - Internal rail rise time, 0 V to full (enable bench runs rise_low, rise_high and main)
     - 10 ns
     -
     -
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
over these conditions (1.292 V at most, run C). A rail that rises much faster than 10 ns fails this
limit. C_C couples the rise into MP1's gate while the P drive is parked high, faster than the clamp
can return the gate, which lifts the gate far enough over the cell to put more than 1.32 V from
MP1's gate to its drain. Devices on the internal rail do not stay under the limit: pa_driver's
input inverter (XMN0) reaches 1.436 V at fs_cold and 1.409 V at ff_hot from edge overshoot at the
1.3 V rail, and the first device of its N chain (XMN1) 1.332 V at tt as EN falls; the latch and XOR
outputs overshoot alike (see the unmet items below).

States
------

The currents are means over a window of each state in the transient of the enable bench (sleep,
idle, transmit) and the testmode bench (test), at tt with a 1.5 V cell and a 1.2 V rail, pa_core
extracted and the other blocks schematic (run C).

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
     - 1.60 uA
     - 0
     - 0
   * - Idle
     - on
     - low
     - low
     - 1.58 uA
     - 0.12 uA
     - 3.06 uA
   * - Transmit
     - on
     - high
     - low
     - 4.44 mA
     - 2.06 mA
     - 2.06 mA
   * - Test
     - on
     - high
     - high
     - 4.45 mA
     - 2.06 mA
     - 2.13 mA

Over the five corners the sleep current from the cell is 1.07 (ss_cold) to 1.96 uA (ff_hot), and
the idle current on VDD 2.5 to 3.8 uA (run C).
Sleep is read over the first four LO periods of the enable bench's main run, which starts settled
from its operating point with the rail at 0. Idle is read over periods 2 to 8 of its reference
run, which starts with the rail up and EN low, because the main run's short idle stretch still
carries MP1's gate relaxing after the rail's rise. The LO buffers' inner nodes still charge over
those first periods of the LO, so the idle VDD and VDRV figures bound the steady idle current from
above. Transmit is read 32 to 64 periods after EN in the main run, and test over periods 104 to
112 of the testmode bench.

In sleep and idle only pa_bias draws from the cell: the cascode divider and the clamp's replica
branch. The drain node floats in both, which is safe because both cascode gates stay valid whenever
the cell is present.

Electrical characteristics
--------------------------

Conditions are those of each row's corners (tt: tt, 1.2 V rail, 27 C, 1.5 V cell; ss_cold: ss,
1.1 V, -20 C, 1.2 V cell, slow passives; ff_hot: ff, 1.3 V, 85 C, 1.55 V, fast passives; sf_hot:
sf, 1.1 V, 85 C, 1.55 V, slow passives; fs_cold: fs, 1.3 V, -20 C, 1.2 V, fast passives). Min and
max are over these five corners and over the mismatch samples named. Every figure comes from the
transistor-level macro with pa_core extracted with its wiring capacitance (extracted), from the
model, or from the stage's own bench. Runs are named in the notes under the table.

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
     - -0.45 dBm (ss_cold)
     - 1.80 dBm
     - 2.62 dBm (ff_hot)
     - extracted, A
   * - Output power, 1.5 V cell
     - tt
     -
     - 4.66 dBm
     -
     - extracted, C
   * - Output power, 1.55 V cell
     - five corners, 30 mismatch samples each
     - 3.62 dBm (ss_cold)
     - 5.02 dBm
     - 5.49 dBm (ff_hot)
     - extracted, A
   * - Second harmonic, nominal
     - five corners, both ends of the cell range
     -
     - -37.8 dBc
     - -29.6 dBc (ss_cold, 1.55 V)
     - extracted, C
   * - Second harmonic, 1.2 V cell
     - five corners, 30 mismatch samples each
     -
     -
     - -24.70 dBc (ss_cold, sample 23)
     - extracted, A
   * - Second harmonic, 1.55 V cell
     - five corners, 30 mismatch samples each
     -
     -
     - -24.19 dBc (ss_cold, sample 23)
     - extracted, A
   * - Third harmonic
     - tt
     -
     - -10.8 dBc
     -
     - extracted, C
   * - Efficiency
     - tt, 1.5 V cell
     -
     - 32.0 %
     -
     - extracted, C
   * - Efficiency, wiring resistance extracted too
     - tt, 1.5 V cell
     -
     - 31.9 %
     -
     - extracted RC, R
   * - Supply current, both rails
     - tt, 1.5 V cell
     -
     - 8.56 mA
     -
     - extracted, C
   * - Supply current, both rails
     - ff_hot, 1.55 V cell, 30 mismatch samples
     - 9.85 mA
     -
     - 9.99 mA
     - extracted, A
   * - Enable to within 1 dB of final power
     - five corners, 4 mismatch samples at ss_cold
     -
     - 2.19 ns
     - 2.19 ns
     - extracted, C
   * - Largest terminal voltage, devices on the cell or pad
     - five corners, sleep to disable
     -
     - 1.194 V
     - 1.292 V (ff_hot)
     - extracted, C
   * - Largest terminal voltage, every other device
     - five corners, sleep to disable
     -
     - 1.332 V
     - 1.436 V (fs_cold)
     - extracted, C
   * - Test-mode prediction error
     - five corners, 8 mismatch samples at ss_cold and ff_hot
     -
     - 0.03 dB
     - 0.82 dB (ss_cold)
     - extracted, C
   * - Carrier phase step error
     - five corners
     -
     - 0.10 deg
     - 0.56 deg (ss_cold)
     - extracted, C
   * - Source resistance, up / down
     - five corners, 1.2 V cell, static at 2 mA
     - 32.0 / 28.9 ohm
     - 41.2 / 32.7 ohm
     - 58.9 / 39.3 ohm
     - stage bench, C
   * - Return loss against 50 ohm
     - five corners
     - 12.4 dB
     - 14.9 dB
     - 20.8 dB
     - stage bench, C
   * - Image sideband
     - five corners, TX high and low
     -
     - -125 dBc
     - -85.8 dBc (ss_cold)
     - model, C
   * - Staircase spurs, f_LO - 3f and f_LO + 5f (TX high)
     - five corners
     -
     - -9.54 / -13.98 dBc
     -
     - model, C
   * - Edge jitter of the LO path, estimate
     - five corners
     - 68 fs
     - 81 fs
     - 105 fs
     - model, C
   * - Model power against transistors
     - five corners
     -
     - 0.09 dB
     - 0.09 dB (sf_hot)
     - model, C

Typical values are at tt (1.5 V cell unless the row gives another). The runs, all on the netlist
of commit f055358:

- A: the transmit part of ``make sweep-mismatch``, 2026-12-21: 30 samples at every corner, with
  the cell at 1.2 V and at 1.55 V. The enable and testmode parts of the target were not run on
  this netlist.
- C: ``.ci/run`` on a clean clone, 2026-12-21: ``signoff run signoff/jewpa.toml`` with the CI's
  mismatch samples (H2 12 at every corner and 12 at sf_hot with a 1.2 V cell, power and enable 4
  at ss_cold, test mode 8 at ss_cold and ff_hot), and ``signoff run signoff/pa_core.toml``, whose
  stage bench gives the source resistance. The model figures are those of its bench ``model``
  in the same run.
- R: the transmit bench at tt with pa_core extracted with wiring resistance and capacitance, run
  from a scratch configuration that differs from ``signoff/jewpa.toml`` only in that (2026-12-21).
- S: ``make settled``, 2026-12-21, on the netlist before XMP_PDRV_PD went from 14 to 16 um: every
  quadrant of the transmit bench within 0.03 dB of power and 0.4 dB of H2 of quadrants 114 LO
  periods long.

The return loss is that of the mean of the up and down resistance in series with C_B (20 pF,
-8.7 ohm at 915 MHz) against 50 ohm, so it describes the match that the module sees only as far
as a switching source has one.

Plots
-----

The plots are made by ``jewpa/plots.py`` (``make plots``) from the runs named in each caption, and
committed with their generator.

.. figure:: power_vs_cell.png

   Pad power and efficiency against cell voltage at tt and -20, 27 and 85 C (``make sweep-supply``,
   2026-12-20, on an earlier netlist with the gate divider and the old transmit windows; not run
   again on this netlist).

.. figure:: harmonic2_corners.png

   Second harmonic at each corner's own cell voltage, nominal and the 12 mismatch samples of the
   row harmonic2_mismatch (run C). The 30-sample sweep at both ends of the cell range is in the
   table above.

.. figure:: model_spectrum.png

   The model's lines around f_LO for TX high and TX low at tt, with parameters from the block
   simulations of the model bench (run C).

.. figure:: enable_transient.png

   Pad power in windows of two LO periods against time from the EN edge, at tt (enable bench,
   run C).

.. figure:: testmode_curve.png

   Test-mode reading against pad power: the curve fitted at tt (``tables/testmode_curve.csv``) and
   the five corners (testmode bench, run C).

.. figure:: pa_core_layout.png

   Layout of pa_core, 188.4 x 120.9 um (``make layout-png``).

Production test
---------------

With EN and TEST high the detector's follower charges its hold capacitor to near the pad's peak,
and the replica, which sees no RF, gives the same follower's offset. The tester reads V(TDET) -
V(TREF) at the DC pins after 100 ns and converts it to pad power with the committed curve
(``tables/testmode_curve.csv``, fitted at tt by ``make testmode-fit``, generated and committed with
its generator). No trim is applied. The prediction stays within 0.65 dB of the pad power at every
corner and within 0.82 dB over the mismatch samples at ss_cold and ff_hot, against the 2 dB that
the specification allows (run C). The test state adds about 70 uA on VDD.

Unmet items
-----------

These items of the specification are not met, and stand with their figures in
``signoff/pending``, which CI prints:

- Device voltage on the internal rails: the specification allows no device over 1.32 V. The
  devices that can reach the cell or the pad stay at or under 1.292 V (row device_voltage), but
  over every other device the row device_voltage_rail reads 1.436 V at fs_cold, 1.409 V at ff_hot
  and 1.332 V at tt (pa_driver's input inverter and its N chain, run C), from edge overshoot on
  the internal rail; the latch and XOR outputs overshoot alike.
- A DEV or TX edge within about 0.2 ns of an LO edge cuts one set pulse short, which gives one runt
  latch output or one extra pad pulse (schematic runs at ss_cold, fs_cold and ff_hot). No bench
  sweeps the phase of the deviation edges against the LO.
- The second harmonic under mismatch: in the 30-sample sweep (run A), sample 23 at ss_cold reads
  -24.70 dBc with a 1.2 V cell and -24.19 dBc with a 1.55 V cell, against the specification's
  -25 dBc. The other 298 samples of the sweep and CI's 12 samples at each corner stay under it.

