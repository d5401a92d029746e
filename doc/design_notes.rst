Design notes
============

These notes keep what we changed against the plan, why, and each failure met on the way with its
cause and fix. Every figure names the run that made it; all of them come from the schematic
netlists at tt unless the note says otherwise. Runs named ``scratch`` were made outside signoff
with the same decks and the kit's models at reltol 1e-3 unless the note says otherwise, and are
not part of CI. Since 2026-12-21 every bench integrates by the trapezoidal rule at reltol 3e-4
(Simulation, integration method); runs before that used Gear's method.

Modulator
---------

**The XOR is a selecting inverter.** The first cut used a static ten-transistor XOR with a local
inverter on the LO line. With the deviation bit low the LO edge went through two stages, with it
high through one, so two of the four quadrants lagged by an inverter delay. The function bench at
tt gave steps of 78.6, 87.2, -107.0 and -87.2 deg (step error 17.0 deg, scratch run ``fn_tt``).
The XOR is now two tristate inverters, one on its own LO line and one on the complementary line,
selected by the deviation bit and its complement. The LO edge passes one inverting stage in every
quadrant, and each latch edge still starts from a rising pin edge. The same bench then gave
+90.01 and -89.97 deg with a step error of 0.09 deg (scratch run ``fn_tt2``).

**Latch edges and parity.** Set and reset both start from rising pin edges, so the path that ends in
a falling output edge needs one inversion more than the one that ends in a rising edge. A latch of
equal depth in both paths, as the plan asked for, cannot exist with static CMOS. The reset path has
one small inverter more, and the output devices are sized so that the pad duty is 50 % at tt.
The duty is sensitive to this sizing: a pull-down of 2, 2.5 and 3 um gave 51.4, 50.2 and 49.5 %
at the drain node (scratch runs ``diag_tt``, ``diag_v3``, ``diag_v1``). Tracking over the skewed
corners is for the corner work.

**Stack position in the latch NANDs.** In a plain NAND3 the set edge comes from A in two quadrants
and from BB in the other two, at different places in the NMOS stack. Each NAND is now two half
stacks in opposite order.

**Parked lines.** With EN low the four LO lines were first parked low, and then A, A', B and B' all
followed the deviation bits, so set and reset were both true whenever DI and DQ' were both high.
EN held both latch NANDs off as well. The LO buffer is now one NAND of the pin and EN, so EN low
parks every line high, which holds every XOR output low and leaves the latch where it was. The
latch has no EN input any more.

**Balanced latch.** The landed latch ended in NANDs with an EN-gated keeper, and its output duty was
50.7 % at tt and 51.1 % at ss_cold (transmit bench of the landed macro). At tt that excess
happened to cancel the skew of the driver chains, and at ss_cold it did not. The output is
now two cross-coupled NANDs, so Y and YB are always driven. The reset edge passes YB, one gate
more than the set edge, so the set NAND is the weaker one and its output devices are longer and
wider, until its fall lasts as long as the reset NAND's fall and the YB stage together. The
devices that time the two edges are 0.26 um long, and the set and reset delays then agree within
2 ps at every corner on the modulator block bench (``bench/blocks/modulator_block.sp``).

**Mismatch of the small devices.** The kit's mismatch model gives every instance a fixed sigma of
about 2 nm on its length, whatever its area. On a 0.13 um PMOS this moves the drive by about 1.5 %,
which dominated the spread of the XOR's timed PMOS. At 0.26 um the same 2 nm moves the drive half
as much. With mismatch in one block at a time (every other MOS with mm_ok=0), the worst of 12
samples at tt had been -31.2 dBc for lo_buffer, -32.5 for pa_driver, -32.7 for the latch, -34.0
for xor_rf and -35.5 for pa_core, so each of the four small-device blocks got longer or wider
timed devices, not one of them alone. On the rework's scratch runs (schematic, with the driver
chains of the first cut), the nominal H2 was -32.9, -34.0, -36.4, -31.5 and -29.7 dBc at tt,
ss_cold, ff_hot, sf_hot and fs_cold, and all 60 mismatch samples of ``harmonic2_mismatch`` stayed
at or under -27.6 dBc. The larger devices cost 0.3 mA of VDD (1.88 mA at tt).

Output stage
------------

**Driver chains.** The first cut had an inverter, a NOR and an inverter in the P chain, against an
inverter, a NAND and an inverter in the N chain. Alone, driven by an ideal 50 % square, the stage
gave H2 of -30.7, -22.8, -24.4 and -26.4 dBc at tt, ss_cold, fs_cold and sf_hot (scratch block
runs ``st_*``). The P chain is now a NAND and two inverters, so both chains carry the same mix of
NMOS and PMOS transitions. With the last drivers skewed so that each switch turns off before the
other turns on, and the stack widened, the block gave -33.8, -32.5, -28.9 and -35.0 dBc (scratch
block runs ``e4_*``).

**Driver chains, third cut.** On the landed macro at ss_cold the P chain reached MP1's gate 254 ps
after Y rose and the N chain reached MN1's gate 212 ps after Y fell, and MN1 turned off 10 ps after
MP1 turned on, so there was no break-before-make. The two chains then differed in structure (a
NOR in one, a NAND in the other, with different stage counts to the last drivers), and at tt the
latch's excess duty happened to cancel the difference. The chains were rebuilt so that they
track by structure:

- Y reaches both chains through one shared inverter, so both see the same threshold.
- The N chain is a NAND with EN and an inverter, the P chain a NOR with EN-bar and an inverter,
  both at fanout 2 and P:N 1.5 up to the pre-drivers.
- Each last device has a pre-driver of its own. The turn-off pre-drivers are strong and switch
  at once. The turn-on pre-drivers are narrow (XMN_NGATE_PU and XMP_PDRV_PD), and their width
  sets the dead time.
- MN1's gate is pulled down through a cascode (XMC_NGATE, gate on VDRV), so the pull-down's own
  gate charge does not kick NGATE.

Counted from Y to the drain, each edge then passes three NMOS and three PMOS transitions, so the
skewed corners move both edges alike.

**Turn-on timing without resistors.** The first rebuild timed each turn-on pre-driver with an rppd
in series. The node between the device and the resistor has almost no capacitance, and the input
edge drove it to 1.379 V (NGATE_PU_R) and -0.112 V (PDRV_PD_R) at fs_cold before the device
conducted. With the resistor in the source, the turn-off edge dumped the channel charge into the
resistor node instead. Both resistors are gone, and the turn-on devices are sized by width. The dead
time then follows the corner's NMOS to PMOS ratio, which the resistors had avoided, so the widths
were tuned on the whole-macro transmit bench over the five corners (see the corner section).

**PDRV over the rail.** At fs_cold PDRV rose to 1.369 V on every turn-on of MP1. XMP_PDRV_PU (22 um)
switched XMP_PDRV off in about 20 ps while XMN_PDRV's gate was already rising, so the gate charge
of both last devices reached PDRV after the only device that held it had let go. XMP_PDRV_PU is now
5 um, and XMP_PDRV turns off over about 45 ps while its channel takes that charge. An rppd in the
source of XMP_PDRV_PU was tried first, and PPRE's rising edge kicked its node to 1.43 V. PDRV now
peaks at 1.300 V at fs_cold and ff_hot (schematic enable runs ``en_fs_cold`` and ``en_ff_hot`` of
the driver rework).

**Idle nodes of the gating gates.** With EN low, the inner nodes of the NAND (NS) and the NOR (PS)
floated whenever YB held the series device off, and 1.54 V was seen on them after disable. Two
2 um keepers, XMP7 and XMN7, now hold them at the level that the parked outputs already set, so
no current flows. The parking devices XMP2, XMN4 and XMNE grew from 0.5 to 2 um, because they
hold the gates of large devices against coupling.

**Source resistance.** We swept stack width and R_S against efficiency. Efficiency rose all the way
to the widest stack tried, because the stage's current falls less than its power rises while the
driver current grows slowly. We stopped at MP1 210 um, MP2 200 um, MN2 57 um, MN1 54 um and R_S of
8 ohm. Static up and down resistances are then 33.6 and 36.4 ohm at tt (devices 25.3 and 28.1 ohm
at a load current of VBAT/170, scratch run ``rs_tt``), within 10 % of each other but under the
plan's 45 ohm. The pad power is +4.4 dBm at tt and 1.5 V and the efficiency 34.8 % (scratch run
``tx_tt3``), against +2.8 dBm and 29.3 % for the first cut with about 45 ohm (scratch run
``tx_tt2``). A narrower stack leaves ss_cold close to the power limit: the first cut gave -3.2 dBm
there at a 1.2 V cell, against the specification's -4 dBm.

**Source resistance kept under 50 ohm.** The specification describes a source resistance near 50
ohm, with the pad swinging about VDD/2 peak to peak, about 2.3 mW at 1.5 V for 3.75 mA from the
cell. We kept the lower resistance. Extracted, at a 1.2 V cell, the static up and down resistances
are 38.2 and 38.9 ohm at tt, 48.8 and 46.4 at ss_cold, 31.4 and 38.1 at ff_hot, 37.4 and 48.0 at
sf_hot and 39.9 and 33.9 at fs_cold (stage bench, signoff run on a clean clone of 2026-12-20).
Taking the mean of the two in series with C_B (20 pF, -8.7 ohm at 915 MHz), the return loss
against 50 ohm is 15.8, 20.7, 13.7, 18.3 and 14.9 dB. At tt and a 1.5 V cell the whole macro
gives +4.52 dBm (2.8 mW) for 4.46 mA from the cell, with 31.6 % efficiency (transmit bench, same
signoff run). The cost is 0.7 mA of cell current over the described 3.75 mA. The gain is power
margin at ss_cold, where the stage gives -0.33 dBm against the specification's -4 dBm, and
efficiency, which rose with stack width over the whole sweep.

**What limits the efficiency.** In the signoff run of 2026-12-21 (clean clone, pa_core extracted
with capacitance) the macro gives +4.66 dBm (2.92 mW) at tt and a 1.5 V cell for 4.45 mA from the
cell (6.67 mW) and 2.06 mA from VDRV (2.47 mW), 32.0 %. With pa_core extracted with its wiring
resistance too, the same bench gives +4.56 dBm and 31.9 % (scratch run ``rc_tt2``, a configuration
that differs only in ``parasitics = "rc"``), so the stretch row's 32 % holds only on the
capacitance extraction. Three shares set the figure. A square wave puts 8/pi^2 (81 %) of its
power in the fundamental. The source resistance and the 50 ohm load divide that power, 50/(50 +
33) or 60 % with the 33 ohm that the stage shows at tt and 1.5 V (``new_rc15`` below), which
together allow 49 % of the cell's power; the pad gets 44 %, the rest going in the crossover of
the stack and the pad's capacitance. The drivers take the other 27 % of the power drawn. A wider stack
lowers the source resistance and raises the divider's share, but its gate charge raises the
drivers' share in proportion, and it moves the stage further from the source resistance near 50
ohm that the specification describes and closer to the 10 mA supply limit (8.56 mA at tt, and up
to 9.99 mA at ff_hot with a 1.55 V cell in the mismatch sweep of 2026-12-21). That,
and not power margin, is why the stack is not wider.

**Rail-rise kick.** With the drain node held at 0 through sleep and rail rise, the first clamp (8 um,
gate at 0.83 VBAT) let MP1's gate reach 2.07 V while X_P sat at 0.66 V, so MP1 saw 1.41 V from gate
to drain (enable bench at tt, run ``rise_low``, scratch run ``en_tt``). The clamp must take the
0.6 mA that C_C couples in during a 10 ns rail ramp. A 100 um clamp with its gate 0.25 V under the
cell holds MP1 at 1.21 V at tt and 1.20 and 1.22 V at ff_hot and sf_hot (scratch block runs
``d25w100``). In transmission at ff_hot it lowers the pad swing by 0.4 %, because it stays in weak
inversion while the gate is under the cell (scratch block runs ``op_ff_hot_*``). A wider clamp with a lower gate bias (200 um, 0.35 V) pulled
the mean gate up by 57 mV at ff_hot and cost 1.7 % of the output swing.

**Enable settling.** The P drive parks high in idle, so C_C holds the voltage that puts the top of
MP1's coupled swing at the cell when EN rises. With the gate divider of the first cuts, the enable
bench at tt settled in 2.2 ns (scratch run ``en_tt3``), but the divider then pulled the mean gate
toward its own target for about 100 LO periods (next section).

Settled stage
-------------

**A stage still moving under the windows.** The transmit bench read H2 12 to 88 LO periods after
EN, and each quadrant's window began 4 periods after its deviation step. Run long, the stage moved
for about 100 periods after EN: MP1's mean gate went from where C_C left it (VBAT less half the
coupled swing) toward the target of its rppd divider (0.625 VBAT, 15 and 25 kohm, about 50 ns),
and the two differed by up to 0.15 V over the corners. At fs_cold with a 1.2 V cell the mean rose
from 0.66 to 0.75 V and H2 went from -37.4 to -30.4 dBc over 240 periods (scratch run ``long1``
of the old netlist, schematic stage, windows of 8 periods). The driver widths had therefore been
tuned against a transient, and the settled H2 differed from the row by up to 1.4 dB.

We replaced the divider's target by a DC restore of the top of the swing, which is where C_C
already puts it at EN:

- XMSW, XMCAS and XRLOW, the lower leg of the divider with its switch on EN, are gone, and with them
  pa_core's EN port. XRUP (15 kohm rppd) stays as the gate's bias to the cell, and pulls the gate
  up with the cell while the rail is off.
- The clamp XMCL (100 um) now has its gate at VCLAMP, one replica gate voltage under the cell, from
  a 3 um diode-connected PMOS in pa_bias fed by a stack of four long NMOS on VCASN (0.26 to 0.87 uA
  over the corners). The clamp then conducts back into the cell as soon as the gate rises above
  it, at every corner alike, and the top of the swing settles 0.06 to 0.12 V above the cell within
  about 8 LO periods of EN.

Attempts on the way, each run as the transmit bench with quadrants of 40 to 60 periods and MP1's
gate saved:

- The clamp alone with its old gate bias (0.83 VBAT) and no divider. Its forward current spans
  3 nA (ss_cold) to 52 uA (ff_hot), so at sf_hot the top still climbed 65 mV over 100 periods
  (scratch run ``long1``, schematic).
- A 1 um replica. The top settled 77 to 89 mV over the cell, but only after 10 periods at fs_cold
  and 26 at sf_hot with a 1.2 V cell (scratch run ``long2``, schematic).
- A 0.3 um replica, for a forward current of 120 to 370 uA. The top settled within 4 to 18 periods,
  but the forward current flows in through the clamp while MP1 is on and out again at the top, so
  it lowered MP1's largest gate drive by about 0.2 V at ss_cold and drew half of itself from VDRV
  through C_C. H2 at ss_cold fell to -27.5 dBc at a 1.2 V cell and -24.0 dBc at 1.55 V, and the
  efficiency at tt to 30.6 % (scratch runs ``r1``, pa_core extracted). The review of the change
  found the same (Design review, review of the gate restore).
- A clamp 0.5 um long, against the drain-induced rise of its forward current, lowered the top's
  offset only to 65 mV and made the restore slower (scratch run ``long4``).
- VCLAMP decoupled to the cell. Then VCLAMP followed the cell while it was connected, the clamp
  stayed off and MP1's gate lagged the cell by 1.307 V at sf_hot (enable bench, run ``connect``,
  scratch run ``en1``). VCLAMP is now decoupled to VSS, so it stays low while the cell rises and
  the replica charges it as far as its own gate voltage allows (1.243 V of stress at sf_hot after
  the change, scratch run ``en3``).

The kept restore (3 um replica, XRUP) gives settling of 2.19 ns at every corner in the enable bench
and holds its figures to the end of the run (scratch run ``en3``). The replica branch adds 0.04 to
0.9 uA to the sleep current, which is now 1.07 to 1.91 uA over the corners (enable bench); the
divider's 40 uA in transmission are gone.

**Two slow modes are left.** With the gate restored, the stage still took tens of LO periods to
reach its running H2 after EN and after each deviation step. The transmit bench run long at every
corner and both ends of the cell range (``make settled``, 2026-12-21, trapezoidal rule, pa_core
extracted, MP1's gate and the cascode gates saved; quadrants of 114 periods) shows two modes:

- After a deviation step, C_B finds its new running charge. The step lengthens or shortens one
  pulse by a quarter period, which moves C_B's charge, and the pad's mean then decays with a time
  constant of about 4.3 LO periods at ss_cold (from 20 mV 4 periods after the step to 1.5 mV after
  16). With resistive switches it would be C_B times about 95 ohm, 1.9 ns, but the stack is in
  saturation for much of each edge at ss_cold, and its incremental resistance is far higher. H2
  follows the pad's mean closely: at ss_cold a 1.5 mV offset still moves it by 0.2 dB.
- After EN, MP1's gate climbs from where C_C leaves it (the top of the swing at the cell) to its
  running level (the top 0.06 to 0.12 V above the cell). Only the clamp's forward current (about 33
  times the replica's, 9 to 29 uA) and XRUP lift it, so at sf_hot with a 1.2 V cell its mean rose
  from 0.722 to 0.802 V over about 30 periods, and H2 from -22.9 to -31.4 dBc.

The error of a 4-period window against the last 8 periods of a 114-period quadrant, worst over the
eleven conditions of the long run (scratch script ``windows2`` on the run folders of ``make
settled``):

.. list-table::
   :header-rows: 1

   * - Window ends
     - Power
     - H2
     - Worst case
   * - 16 periods after a step
     - 0.062 dB
     - 0.87 dB
     - ss_cold, quadrant 3
   * - 20 periods after a step
     - 0.024 dB
     - 0.33 dB
     - ss_cold, quadrant 3
   * - 24 periods after EN (quadrant 0 of the old schedule)
     - 0.088 dB
     - 1.71 dB
     - sf_hot, 1.2 V, quadrant 0
   * - 32 periods after EN
     - 0.046 dB
     - 1.07 dB
     - sf_hot, 1.2 V, quadrant 0
   * - 36 periods after EN
     - 0.013 dB
     - 0.40 dB
     - sf_hot, 1.2 V, quadrant 0

The old schedule (quadrant 0 read 20 to 24 periods after EN, the others 12 to 16 after their step)
read H2 1.71 dB high at sf_hot with a 1.2 V cell and 1.02 dB low at ss_cold, so it missed the 1 dB
bound. The transmit bench now runs quadrants of 20 periods, with EN at period 4 and the first step
at period 40, and reads each quadrant over its last 4 periods: quadrant 0 32 to 36 periods after
EN, the others 16 to 20 after their step. The run is 100 periods long in place of 76. The model
bench's modulator and stage decks keep the same schedule. Against the long run, ``make settled``
then gives every one of the 44 quadrants within 0.03 dB of power and 0.4 dB of H2 (2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - H2, bench (worst quadrant)
     - H2, long run
     - Power, bench
     - Power, long run
   * - tt, 1.2 V
     - -39.8 dBc
     - -39.9 dBc
     - 1.79 dBm
     - 1.79 dBm
   * - tt, 1.5 V
     - -40.5 dBc
     - -40.6 dBc
     - 4.66 dBm
     - 4.66 dBm
   * - tt, 1.55 V
     - -40.7 dBc
     - -40.8 dBc
     - 5.01 dBm
     - 5.02 dBm
   * - ss_cold, 1.2 V
     - -28.5 dBc
     - -28.6 dBc
     - -0.34 dBm
     - -0.33 dBm
   * - ss_cold, 1.55 V
     - -28.2 dBc
     - -28.2 dBc
     - 3.71 dBm
     - 3.71 dBm
   * - ff_hot, 1.2 V
     - -31.9 dBc
     - -32.0 dBc
     - 2.61 dBm
     - 2.61 dBm
   * - ff_hot, 1.55 V
     - -33.8 dBc
     - -33.8 dBc
     - 5.48 dBm
     - 5.48 dBm
   * - sf_hot, 1.2 V
     - -31.0 dBc
     - -31.4 dBc
     - 1.41 dBm
     - 1.41 dBm
   * - sf_hot, 1.55 V
     - -35.6 dBc
     - -35.9 dBc
     - 4.56 dBm
     - 4.56 dBm
   * - fs_cold, 1.2 V
     - -30.2 dBc
     - -30.2 dBc
     - 1.70 dBm
     - 1.71 dBm
   * - fs_cold, 1.55 V
     - -36.7 dBc
     - -36.8 dBc
     - 5.29 dBm
     - 5.29 dBm

The table of every quadrant is printed by ``make settled``. The longer bench is the price of the
two slow modes: a stage that reached its running point within a few periods would let the bench
read 8 periods per quadrant. Faster C_B recovery needs a stack that stays out of saturation on
its edges at ss_cold, and a faster start of MP1's gate a stronger lift than the clamp's forward
current; both change the stage's tuning and are not done here (see the CPU time under
Simulation).

H2 over the cell range
----------------------

**The far end of the cell range.** Each locked corner holds one end of the cell's range, and the
worse end changes with process: sf is worst at 1.2 V, where its up and down resistances differ
most (37.4 and 48.0 ohm on the stage bench), and ss at 1.55 V. The 30-sample sweep of 2026-12-20
gave -24.88 dBc at sf_hot with a 1.2 V cell (sample 20, nominal -27.3 dBc), and the driver widths
had been tuned at each corner's own cell only. The rows harmonic2_cell_range and
harmonic2_mismatch_low_cell now take both ends, and the tuning below took every corner at both
ends at once (transmit bench, pa_core extracted).

**Which block sets the spread.** Sample 20 at sf_hot with a 1.2 V cell was run with the mismatch of
one block at a time, every other MOS with mm_ok=0. No single block reproduced it. The drivers
(pa_driver) gave about a third of the shift, most of it from the length draw of their shared input
PMOS XMP0, then pa_core's pre-drivers, and the modulator's share changed from quadrant to quadrant.
This attribution is approximate: with mm_ok=0 on some devices the kit draws the remaining devices'
mismatch in a different order, so a block's draw with the others switched off is not its draw in
sample 20. XMP0 went from 8 um at 0.13 um (two fingers) to 16 um at 0.26 um (four fingers), which
drives alike with half the length draw; MN1 and MN2 went to 64 and 69 um for the slow NMOS corners,
and the turn-on pre-drivers were retuned (XMN_NGATE_PU 4.5 um, XMP_PDRV_PD 14 um), on the old
transmit windows. The run folders of the intermediate widths of that tuning were not kept, so
only the kept widths' figures are given here.

**Retuned on the settled bench.** On the settled bench and with the trapezoidal rule, the kept
widths gave a worst quadrant of -28.5 and -28.2 dBc at ss_cold (1.2 and 1.55 V cell), where the
old windows had read -28.8 and -28.7, and 12 mismatch samples at ss_cold (1.2 V) reached -25.16
dBc (sample 2), 0.16 dB inside the limit (scratch run ``mm2``); at sf_hot with a 1.2 V cell the
12 samples of harmonic2_mismatch_low_cell reached -26.93 dBc (sample 4). The slow P corners want
MP1 to turn on earlier, and sf and ff want it later. XMP_PDRV_PD sets MP1's turn-on, so it was
widened (worst quadrant in dBc, both ends of the cell range, scratch runs ``V16`` to ``V20``, each
a worktree of the settled commit with the one width changed and pa_core drawn again):

.. list-table::
   :header-rows: 1

   * - XMP_PDRV_PD
     - tt 1.2 / 1.55 V
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Worst
   * - 14 um
     - -39.8 / -40.7
     - -28.5 / -28.2
     - -31.9 / -33.8
     - -31.0 / -35.6
     - -30.2 / -36.7
     - -28.2
   * - 16 um (kept)
     - -37.2 / -37.7
     - -30.0 / -29.6
     - -31.1 / -32.8
     - -30.2 / -34.0
     - -30.6 / -37.4
     - -29.6
   * - 18 um
     - -35.6 / -36.1
     - -31.2 / -30.7
     - -30.6 / -32.1
     - -29.6 / -32.9
     - -30.9 / -37.4
     - -29.6
   * - 20 um
     - stopped / -34.8
     - -32.1 / -31.5
     - stopped
     - -29.1 / -32.4
     - -31.0 / -37.1
     - -29.1 or worse

The 20 um runs at tt with a 1.2 V cell and at ff_hot were stopped before they ended, to free the
machine for CI; the trend at sf_hot was already clear.
18 um and 16 um have the same worst nominal, but the spread under mismatch is larger at sf_hot
with a 1.2 V cell (4.1 dB from nominal to the worst of 12 samples) than at ss_cold (3.4 dB), and
16 um leaves the larger margin at both. The -31 dBc aimed for is not reached at ss_cold, sf_hot
and fs_cold with a 1.2 V cell, nor at ss_cold with 1.55 V. The power moved by 0.02 dB or less.
The settled comparison of ``make settled`` was run on the 14 um netlist; the change moves MP1's
turn-on by picoseconds, not the two slow modes above, and it was not repeated.

Corners
-------

The first whole signoff run (2026-12-19, reltol 1e-3, schematic netlists) met every row that it
measured except two, which each missed at one corner:

- H2 was -24.1 dBc at ss_cold. The drain duty is 50.2 % at tt, 46.9 % at ss_cold, 48.2 % at
  fs_cold, 51.9 % at sf_hot and 50.8 % at ff_hot (scratch runs ``diag_*``), while the latch output
  stays within 50.2 to 51.5 %. Driven by an ideal square, the output stage alone gives -40.7 dBc at
  ss_cold (scratch block run ``base_ss_cold``), so the corner shift comes from how the latch output
  edge meets the two driver chains. A first attempt gave both chains one shared first NAND, so
  that the latch edge crosses one threshold only, and a NAND with a tied input in the P chain for
  symmetry. Untuned, it gave drain duties of 48.3 to 52.7 % (scratch runs ``vs_*``), no better, and
  was not kept.
- The stress was 1.326 V at fs_cold, on MN1's gate. The last N driver couples the rising edge of
  its input into its output before it pulls down, so MN1's gate rises 26 to 30 mV above the 1.3 V
  rail. A second attempt added 48 and 72 um of NMOS gate capacitance on MN1's gate. It lowered the
  peak by 10 and 13 mV only and moved the P and N timing enough to cost 10 dB of H2 at tt (scratch
  block runs ``cap48_*`` and ``cap72_*``), so it was not kept either.

The run of ``.ci/run`` at reltol 3e-4 gave -24.2 dBc and 1.329 V for the same two rows. Both stood
in ``signoff/pending`` with these figures until the rework described in the modulator and output
stage sections and below.

**Closing H2 on the extracted stage.** With the rebuilt chains and the balanced latch, the
schematic gave -33.5, -38.9, -42.3, -33.2 and -33.0 dBc at tt, ss_cold, ff_hot, sf_hot and
fs_cold, and the worst of 12 mismatch samples -32.0 dBc at ss_cold and -30.3 dBc at sf_hot (runs
``tx_*`` and ``mc_*`` of the driver rework). The same netlist with the drawn stage extracted
(capacitance only, as in the whole-macro benches) gave -29.2, -31.6, -34.6, -27.7 and -35.0 dBc
(scratch runs ``e2_*``). The wiring adds 27 fF to NGATE, 72 fF to PDRV and 9 to 22 fF to each
pre-driver output, and the turn-on edges moved by several picoseconds, differently at each
corner. The driver widths were therefore tuned on the whole macro with pa_core extracted, at all
five corners at once (scratch runs ``e3_*`` to ``e5_*``, H2 in dBc at the corner's own cell):

.. list-table::
   :header-rows: 1

   * - XMN_NGATE_PU
     - XMP_NGATE_PD
     - Other
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - 3.4 um
     - 11 um
     -
     - -29.2
     - -31.6
     - -34.6
     - -27.7
     - -35.0
   * - 3.4 um
     - 11 um
     - XMP_PDRV_PD 8.5 um
     - -31.8
     - -33.6
     - -36.9
     - -29.5
     - -32.5
   * - 4.0 um
     - 14 um
     -
     - -30.2
     - -33.0
     - -35.6
     - -28.7
     - -34.7
   * - 4.5 um
     - 11 um
     -
     - -34.7
     - -31.9
     - -38.8
     - -31.4
     - -31.4
   * - 4.5 um
     - 14 um
     -
     - -32.2
     - -35.3
     - -37.4
     - -30.2
     - -33.4
   * - 4.5 um
     - 14 um
     - XMP_NGATE 20 um
     - -28.8
     - -32.3
     - -33.9
     - -28.4
     - -35.8
   * - 5.0 um
     - 14 um
     -
     - -34.1
     - -34.0
     - -38.5
     - -31.4
     - -32.3

The last row was kept. A wider XMN_NGATE_PU turns MN1 on earlier, and more so at sf_hot, where the
NMOS is slow, than at fs_cold. sf_hot and fs_cold then pull in opposite directions, and the two
meet near -32 dBc. A wider XMP_NGATE_PD turns MN1 off earlier. With it, MN1's gate crosses mid-rail at
most 6 ps after MP1's gate crosses its mid-swing (sf_hot, and 2 ps or less elsewhere), against 2 to
7 ps before, which helped ss_cold most.

The threshold-crossing duty of the drain is a poor guide here. In the kept run at sf_hot the drain
is high 49.7 to 50.1 % of the period in the four quadrants while H2 reads -31.4 dBc. The up and
down resistances differ by 30 % there (37 and 48 ohm on the stage bench), so the even harmonic
comes from the unequal edges as much as from the duty, and only H2 at the pad can be tuned.

**Result.** The signoff run on a clean clone of 2026-12-20 gives nominal H2 of -34.1, -34.0,
-38.5, -31.4 and -32.3 dBc at tt, ss_cold, ff_hot, sf_hot and fs_cold, and all 60 mismatch samples
at or under -27.2 dBc (tt sample 3 and sf_hot sample 3 are the worst). The worst device stress of
the row device_voltage is 1.303 V, on the gate of the divider switch at ff_hot, where EN sits at
the 1.3 V rail. The driver devices on the internal rail are printed apart in the enable bench and
reach 1.374 V at fs_cold and 1.370 V at ff_hot. Their edges overshoot the 1.3 V rail by 50 to 70
mV, and so do the latch outputs, whose overshoot reaches the first inverter of the drivers.
Meeting 1.32 V there needs slower edges through the modulator and the drivers, with H2 tuned again
at every corner, which is not done. It stands in ``signoff/pending``.

**Stack nodes on the internal rail.** The enable bench prints the internal-rail stress of the
drivers only, so we probed every MOS of lo_buffer, dev_buffer, xor_rf, setreset_latch and pa_driver,
and the last drivers and pre-drivers of pa_core, for the largest \|Vgs\|, \|Vgd\|, \|Vgb\| and
\|Vds\|. The probe ran the transmit bench and the enable bench's main run, with its transmission
cut to 80 periods after EN, at the five corners with pa_core extracted (scratch runs
``base_probe`` before the change and ``fix_probe`` after it). It found the worst devices inside the
modulator, at tt as well:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 1.434 V, latch XMN1 drain to source
     - 1.287 V, XOR XMP4 drain to source
   * - ss_cold
     - 1.311 V, latch XMN1 drain to source
     - 1.216 V, driver XMP3 drain to source
   * - ff_hot
     - 1.452 V, latch XMN1 drain to source
     - 1.393 V, XOR XMP4 drain to source
   * - sf_hot
     - 1.270 V, latch XMN1 drain to source
     - 1.183 V, LO buffer XMP2 gate to drain
   * - fs_cold
     - 1.521 V, XOR XMP4 drain to source
     - 1.422 V, latch XMN1 drain to source

The cause is the node between two series devices. When the lower device turns off last, with the
upper one already off, its gate and channel charge leave the node floating under VSS, and the
output, back at the rail, then stands across the upper device. In the latch NANDs the node fell to
-0.25 V at tt and -0.16 V at ff_hot, and YM and XM behave alike. In the XOR half that is not
selected, PU and PD float, and the line edges and the select edge at a quadrant change kicked PU2
to 1.47 V at ff_hot and 1.51 V at fs_cold while the output was low. In the LO buffer, EN falling
together with a pin edge left MID at -0.26 V at tt (modulator block bench with EN falling after
the measured span, scratch run ``blk_e4b``). We gave each such node a MIM capacitor to VSS:

- 74 fF on PU1, PD1, PU2 and PD2 of every XOR, and on MID of every LO buffer. These nodes sit at a
  rail while their stage carries a timed edge, so the capacitors load no timed edge. XMP2 of the
  LO buffer grew from 1 to 4 um as well, which lowered the overshoot of the parked lines in idle
  from 85 to 50 mV at fs_cold.
- 38 fF on SN1, SN2, RN1, RN2, YM and XM of the latch. Some of these nodes are charged between
  the edges and must be discharged by the next one, so all six are equal and the set and reset
  delays move together. 74 fF on YM alone made the reset edge 2.5 ps slower than the set edge at
  tt (scratch runs ``blk_e3`` and ``blk_e4``).

The capacitors cost 0.17 mA of VDD at tt (2.02 mA against 1.86 mA), because the floating nodes
still swing between the edges. Keepers on the NAND nodes, gated by the complementary XOR output,
lifted three of the four nodes from about -0.11 to -0.05 V at fs_cold but moved the set edge 2.8 ps
from the reset edge at ff_hot (scratch run ``blk_e7``), so we did not keep them.

At tt, ss_cold and sf_hot every probed device now stays at or under 1.31 V. At ff_hot and fs_cold
the 1.3 V rail leaves 10 mV for any excursion (about 30 mV in transmission, where the 5 ohm rail
resistance drops VDD to about 1.28 V), and the ordinary Miller overshoot of nearly every output is
30 to 90 mV there. About 90 devices of the modulator block bench stay between 1.31 and 1.44 V at
each of the two corners (scratch run ``blk_e6``). The largest are:

- YM and the NAND nodes, whose 38 fF about halve the kick (YM at -0.15 V at fs_cold),
- PU2 of the XOR when its select turns off at a quadrant change,
- the lines, kicked under VSS when a select edge reaches the XOR,
- the latch outputs Y and YB (Y falls to -79 mV at ff_hot), and N1 and P1 of the drivers,
- NGATE_PU in pa_core, which is drawn and was not changed (XMN_NGATE_PU reaches 1.374 V at
  fs_cold, 1.368 V before).

The same netlist passes at ff_hot with a 1.2 V rail (1.299 V) and reaches 1.316 V at fs_cold
(scratch run ``blk_e6_vdd``). Meeting 1.31 V at a 1.3 V rail needs the overshoot of every stage cut
to a third or less, which the sizes of single devices do not give, or a lower top to the rail's
range. It stays open in ``signoff/pending``.

The latch timing on the modulator block bench at the five locked corners, before and after
(scratch runs ``base_modulator_block`` and ``fix_modulator_block``), with the worst quadrant's set
delay less its reset delay and its duty less 50 %:

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew before
     - Skew after
     - Duty before
     - Duty after
   * - tt
     - 0.27 ps
     - -0.37 ps
     - -0.024 %
     - 0.034 %
   * - ss_cold
     - 1.97 ps
     - 0.89 ps
     - -0.180 %
     - -0.082 %
   * - ff_hot
     - 2.02 ps
     - 1.80 ps
     - -0.185 %
     - -0.165 %
   * - sf_hot
     - -0.30 ps
     - 0.08 ps
     - 0.028 %
     - -0.007 %
   * - fs_cold
     - 1.19 ps
     - 0.11 ps
     - -0.109 %
     - -0.010 %

H2 and power at the pad, whole macro with pa_core extracted (scratch runs ``base_transmit`` and
``fix_transmit``, each corner at its own cell and at 1.2 V):

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - H2 before
     - H2 after
     - Power before
     - Power after
   * - tt, 1.5 V
     - -34.07 dBc
     - -32.68 dBc
     - 4.515 dBm
     - 4.517 dBm
   * - ss_cold, 1.2 V
     - -34.01 dBc
     - -35.46 dBc
     - -0.332 dBm
     - -0.342 dBm
   * - ff_hot, 1.55 V
     - -38.52 dBc
     - -38.27 dBc
     - 5.202 dBm
     - 5.200 dBm
   * - sf_hot, 1.55 V
     - -31.39 dBc
     - -31.70 dBc
     - 4.204 dBm
     - 4.203 dBm
   * - fs_cold, 1.2 V
     - -32.34 dBc
     - -33.57 dBc
     - 1.405 dBm
     - 1.403 dBm
   * - tt, 1.2 V
     - -32.88 dBc
     - -32.12 dBc
     - 1.340 dBm
     - 1.336 dBm
   * - ff_hot, 1.2 V
     - -32.32 dBc
     - -31.96 dBc
     - 2.180 dBm
     - 2.178 dBm
   * - sf_hot, 1.2 V
     - -27.29 dBc
     - -27.47 dBc
     - 0.576 dBm
     - 0.577 dBm

At tt and a 1.5 V cell, VDRV draws 1.905 and 1.904 mA before and after, and VDD 1.859 and 2.024 mA.
After the change the function bench's worst step error is 0.51 deg (ss_cold) and the model agrees
with the transistors within 0.12 dB of power at every corner (scratch run ``fix_function_model``).
The enable bench itself, which lists the drivers only, reads 1.374 V at fs_cold (pa_driver XMP2,
gate to drain) and 1.364 V at ff_hot (pa_driver XMP0, gate to source) for the internal rail,
1.302 V for the row device_voltage and 24.0 ns of settling at ss_cold (scratch run
``fix_enable``). pa_driver and pa_core were not changed.

**Overshoot at the 1.3 V rail corners.** The enable bench now takes the rail stress over every
MOS that its device lines leave out. On the netlist above, with pa_core extracted, it reads
(``signoff sim`` at the two corners, scratch run ``edge_enable``):

.. list-table::
   :header-rows: 1

   * - Corner
     - rail_stress_volts
     - Device, pair, instant
     - Devices over 1.31 V
     - Worst in pa_core
   * - fs_cold
     - 1.419 V
     - latch XMN12, drain to source, 166.31 ns
     - 84
     - XMN_NGATE_PU, 1.374 V, drain to source, 35.15 ns
   * - ff_hot
     - 1.378 V
     - latch XMN6, drain to source, 36.02 ns
     - 82
     - XMN_NGATE_PU, 1.356 V, drain to source, 35.14 ns

EN rises at 34.97 ns and falls at 166.12 ns, so both worst instants follow an EN edge. Steady
transmission is barely lower, with 1.418 V on XMN12 at fs_cold and 1.370 V on XMN6 at ff_hot.
The count leaves out pa_core, and stress_volts stays at 1.293 V at both corners.

To try changes quickly we used a shortened copy of the bench's main run (scratch runs
``probe_*``). It keeps pa_core extracted, raises EN at period 24, steps DEV_Q and DEV_I at periods
36, 40 and 44 so that every XOR select switches, and drops EN at period 50. One corner takes a
little over a CPU minute. On the unchanged netlist (``probe_base``) the worst device is latch XMN1
at fs_cold (1.426 V, drain to source, after the DEV_Q step at 48.09 ns) and XOR XMP4 at ff_hot
(1.392 V, drain to source, same step), with 90 devices over 1.31 V at each corner. The other
three corners still pass on the current netlist. Run on the same deck with each corner's models,
rail and cell, the worst modulator or driver device reads 1.289 V at tt (latch XMN8), 1.221 V at
ss_cold (latch XMN9) and 1.184 V at sf_hot (LO buffer XMP2).

The nodes that set these figures fall into two groups. The series nodes of the latch and the XOR
float when the device under them turns off last, as described above. Every other node is an
ordinary gate output, kicked outside the rail by the Miller charge of its own input edge at the
start of a transition, while the device that holds it is the one that this edge turns off. The
extremes in ``probe_base`` at fs_cold and ff_hot, with the load from mos_switch.csv and
passives.csv:

.. list-table::
   :header-rows: 1

   * - Node
     - Extreme
     - Kicking edge, rate
     - Coupling device
     - Node load
     - Holding device
   * - YM
     - -0.148 / -0.101 V
     - YB falling, 28 / 22 V/ns
     - XMN13, 120 fF of gate
     - 38 fF MIM, 48 fF junction
     - none, XMN12 is off while SB is low
   * - SN1, SN2, RN1, RN2
     - -0.146 / -0.091 V
     - XOR output ending the pulse, 23 to 27 V/ns
     - lower half-stack device, 14 or 21 fF
     - 38 fF MIM, 11 or 16 fF junction
     - none, the upper device is off
   * - XM
     - -0.089 / -0.080 V
     - Y falling, 42 / 32 V/ns
     - XMN14, 11 fF
     - 38 fF MIM, 9 fF junction
     - none
   * - PU1, PU2
     - 1.403 / 1.400 V
     - select rising at a deviation step, 7.4 / 6.9 V/ns
     - select PMOS, 24 fF off
     - 74 fF MIM, 22 fF junction
     - the select PMOS until it is off
   * - LO lines
     - -0.100 / -0.078 V at a step, 1.349 / 1.343 V parked
     - select edge, LO pin at 13 V/ns
     - XMP1 and XMN1 of the buffer, XOR input devices
     - 0.16 pF
     - XMP2 (510 ohm) when parked
   * - Y
     - -0.074 / -0.079 V
     - SB falling, 17 / 12 V/ns
     - XMP8 and XMN12
     - 0.14 pF
     - XMN12 over XMN13
   * - Y
     - 1.341 / 1.319 V
     - YB rising, 28 / 22 V/ns
     - XMP9 and XMN13
     - 0.14 pF
     - XMP9
   * - YB
     - -0.095 / -0.077 V
     - RB falling, 24 / 22 V/ns
     - XMP7 and XMN11
     - 0.18 pF
     - XMN11 over XMN14
   * - YB
     - 1.373 / 1.371 V
     - RB rising, 24 / 22 V/ns
     - XMP7 and XMN11
     - 0.18 pF
     - XMP7, with XMP10 (320 ohm)
   * - pa_driver N1
     - -0.075 / -0.053 V
     - driver YB falling, 43 / 37 V/ns
     - XMP1 and XMN1
     - 25 fF of gates
     - XMN1 over XMN2
   * - pa_driver N1
     - 1.346 / 1.325 V
     - driver YB rising, 43 / 37 V/ns
     - XMP1 and XMN1
     - 25 fF of gates
     - XMP1

The XOR outputs (1.347 / 1.345 V), P1 (1.363 / 1.343 V), NPRE and PPRE (1.347 / 1.330 V) behave
like N1. The budget is 10 mV under and over the rails while VDD sits at 1.30 V (idle, and the
first periods after EN) and about 30 mV in steady transmission, where VDD sags to 1.25 to 1.28 V.

How far sizing can take a gate output was checked on the inverter chain of the device tables
(``tables/inverter_delay.sp``, Wn 1 um and Wp 2 um, ideal 1.3 V supply, scratch runs
``fanout``). The output of the measured stage dips under VSS at the start of its rise by:

.. list-table::
   :header-rows: 1

   * - Fanout
     - 1
     - 2
     - 4
     - 8
     - 16
   * - ff_hot, 85 C
     - 75 mV
     - 37 mV
     - 19 mV
     - 9 mV
     - 4 mV
   * - fs_cold, -20 C
     - 96 mV
     - 50 mV
     - 28 mV
     - 14 mV
     - 7 mV
   * - Rise time, 10 to 90 %, ff_hot / fs_cold
     - 31 / 35 ps
     - 48 / 53 ps
     - 80 / 88 ps
     - 142 / 153 ps
     - 264 / 283 ps

The dip depends on the ratio of a stage's own gate-drain charge to its load and on the input's
edge rate, and the input is itself the output of a similar stage. Keeping every output within 10
mV therefore takes a fanout of 8 at ff_hot and more than 8 at fs_cold in every stage, with edges
of 140 to 280 ps. The set and reset pulses of the latch last a quarter period (273 ps), so edges
that slow would cut them to runts. The driver chains are built at fanout 2, and N1 dips by 53 to
75 mV, close to the chain's figures.

We tried five changes on the probe (scratch runs named in each item) and kept none of them:

- **Latch output stacks in the other order** (``probe_swap``). With YB's device next to Y and SB's
  device under it, and likewise Y's device next to YB, YM no longer floats at the set edge, and
  its low point at ff_hot rose from -0.101 to -0.037 V. The upper device is then on while its
  drain node moves, so its channel charge bootstraps its gate. Y's rising edge drove YB to 1.771 V
  at fs_cold and 1.668 V at ff_hot, XM fell to -0.205 V at fs_cold, and YM there fell to -0.191 V.
  This is the coupling that the original order avoids.
- **Slower select edges** (``probe_select``, ``block_select``). The four output inverters of
  dev_buffer went from 0.13 to 0.5 um, which cut the select edges from 7.4 to 4.0 V/ns (DQPB) and
  from 4.9 to 1.7 V/ns (DIB) at fs_cold. The lines then stayed at -0.035 and -0.039 V at the
  deviation steps (-0.100 and -0.078 V before), and PU at ff_hot reached 1.356 V (1.400 V before),
  but PU at fs_cold rose to 1.425 V (1.403 V before), for a reason we did not trace. The worst
  devices were 1.420 V at fs_cold (latch XMN6) and 1.380 V at ff_hot (latch XMN8), with 91 and 90
  devices over 1.31 V. The latch timing did not move (skew 1.81 and 0.12 ps at ff_hot and
  fs_cold). Slower selects would also widen the window of the pending deviation-edge glitch.
- **Latch node capacitors doubled** (``probe_caps``, ``block_caps``). 74 fF in place of 38 fF on
  all six latch nodes moved YM from -0.148 to -0.118 V, the NAND nodes from -0.146 to -0.104 V
  and XM from -0.089 to -0.060 V at fs_cold (-0.101 to -0.082, -0.091 to -0.066 and -0.080 to
  -0.055 V at ff_hot). Twice the MIM gives 20 to 30 % less kick, partly because the junctions
  already carry part of the load. The worst devices became XOR XMP4 at 1.404 V (fs_cold) and
  1.391 V (ff_hot), with 89 and 88 devices over 1.31 V.
  The modulator block bench gave a skew of -3.17, -2.72, -0.68, -3.80 and -1.97 ps at tt,
  ss_cold, ff_hot, sf_hot and fs_cold (-0.37, 0.89, 1.80, 0.08 and 0.11 ps in ``block_base``),
  outside the 2 ps that the latch must hold, and VDD rose from 2.034 to 2.147 mA at tt.
- **Stronger line parking** (``probe_park``). XMP2 of the LO buffer at 16 um in place of 4 um
  lowered the parked lines' overshoot in idle from 49 to 16 mV at fs_cold and from 43 to 14 mV at
  ff_hot, close to the ratio of the widths. Its drain adds to the line, and the XOR outputs then
  rose to 1.391 V at fs_cold (1.347 V before). The worst devices stayed at 1.422 V (fs_cold) and
  1.391 V (ff_hot).
- **The last three together, with YM left at 38 fF** (``probe_combined``, ``block_combined``).
  The worst devices were 1.415 V at fs_cold (latch XMN12, YM at -0.149 V) and 1.369 V at ff_hot
  (latch XMP9, gate to drain, in the first periods after EN), with 91 and 88 devices over 1.31 V.
  The skew stayed within 2 ps (-0.83, -0.14, 1.51, -0.83 and -0.18 ps at tt, ss_cold, ff_hot,
  sf_hot and fs_cold, duty error at most 0.14 %), and VDD rose to 2.150 mA at tt.

None of these levers reaches the ordinary output overshoot, which puts most of the 80-odd
devices over 1.31 V at each corner. The combined change lowers the worst device by 11 mV at fs_cold and
24 mV at ff_hot, for more area, current and slower selects, and still leaves it 105 and 59 mV
over 1.31 V, so we did not keep it. The stack nodes would need five to ten times their load,
which the latch's timing cannot carry. Meeting 1.31 V at a 1.3 V rail needs either a rail whose
top is lower or a modulator whose logic style keeps its edges away from the rails, and both are
changes to the plan rather than to sizes. With a 1.2 V rail the probe reads 1.304 V at fs_cold
(latch XMN12) and 1.294 V at ff_hot (XOR XMP4) on the unchanged netlist, and 1.306 and 1.308 V
with the combined change (scratch runs ``probe12_base`` and ``probe12_combined``). The netlist
is unchanged, and this stays open in ``signoff/pending``.

On the netlist as it stands (signoff run of 2026-12-21 on a clean clone, with the drivers' input
PMOS XMP0 at 16 um and 0.26 um, see H2 over the cell range), the row reads 1.436 V at fs_cold and
1.409 V at ff_hot, both on pa_driver XMN0, drain to source, about 1.1 ns after EN rises: YB, the
output of XMP0 and XMN0, is kicked over the 1.3 V rail as Y rises, before XMN0 pulls it down, and
XMP0's gate-drain overlap is now twice what it was. At tt the worst is 1.332 V on pa_driver XMN1, gate to source, as EN falls:
XMN2's gate (EN) couples its falling edge into NS, the node between XMN1 and XMN2, while YB is
high. ss_cold and sf_hot read 1.259 and 1.216 V. XMP0 was made larger for the H2 spread, and that
trade was taken knowingly: the row was already out of reach at fs_cold and ff_hot (1.419 and
1.378 V before), and the spread was the row that the design could still meet.

The H2 table above was run before the merge with the clamp rework in pa_bias and the moved
transmit windows. On the netlist as it stands, whole macro with pa_core extracted (scratch runs
``edge_transmit``):

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - H2
     - Power
   * - tt, 1.5 V
     - -39.77 dBc
     - 4.337 dBm
   * - ss_cold, 1.2 V
     - -28.32 dBc
     - -0.714 dBm
   * - ff_hot, 1.55 V
     - -38.99 dBc
     - 5.184 dBm
   * - sf_hot, 1.55 V
     - -32.56 dBc
     - 4.155 dBm
   * - fs_cold, 1.2 V
     - -34.35 dBc
     - 1.413 dBm
   * - tt, 1.2 V
     - -37.75 dBc
     - 1.341 dBm
   * - ff_hot, 1.2 V
     - -32.77 dBc
     - 2.183 dBm
   * - sf_hot, 1.2 V
     - -29.10 dBc
     - 0.662 dBm

Detector
--------

The detector is an NMOS follower peak detector on RFOUT, read against an identical replica that sees
no RF. The pad reaches the follower gate through a cap_cmim divider of 0.6, on a DC bias of 0.6 VDD
from one rppd divider shared with the replica through 10 kohm each. Those resistors carry no DC, so
their mismatch gives no offset. A capacitor across the upper leg compensates the divider, so the
bias is right as soon as TEST rises. The block puts 0.10 to 0.12 pF on RFOUT and draws only
leakage with TEST low.

- With a PMOS switch on the follower drain, the drain reached VDD within a nanosecond of TEST rising
  while the gate bias was still near VSS, and gate to drain reached 1.46 V at tt. The drain is now
  fed by an NMOS pull-up, so it stops a threshold under VDD.
- Released together with the pull-ups, the drain pull-downs kicked the drain 14 mV under VSS at
  ff_hot. They are now released by a third inverter after the pull-ups are on.
- On its block bench (``bench/blocks/detector_block.sp``, run outside CI at the five corners on the
  schematic), one curve of pad amplitude against
  reading fitted at tt predicts the amplitude within 0.97 dB at every corner for 0.31 to 0.62 V
  peak. The error follows temperature more than process: the follower conducts for a short part of
  each cycle, and the loss below the peak grows with absolute temperature, so the hot corners read
  low. A replica follower a quarter as wide cancels most of this (worst 0.48 dB), at the cost of a
  replica that is no longer identical. We kept the identical replica for now.

Output stage layout
-------------------

pa_core is drawn by ``layout/pa_core.py`` as one flat cell of 188.4 x 120.9 um. The kit's cells
give every device, and the script places and wires them. The five MIM units of 57.7 um stand on a
grid at a 62 um pitch: C_C at the top left, over the stack, and the four C_B units in a square of
two by two on the right. The C_B units share one Metal5 bottom plate (RSO) and one TopMetal1 top
plate (RFOUT). RFOUT is labelled at the centre of the square, and RSO enters the plate from R_S at
the lower left unit. The stack, the clamp and the divider fill the space under C_C, and the
drivers reach out to the left of it.

- The stack is two diffusion rows mirrored about the drain, MN1 and MN2 below and MP1 and MP2
  above, built from single-finger kit cells. Every XN (XP) strip lies between an MN1 (MP1) finger
  and an MN2 (MP2) finger, so the stack current crosses it in the diffusion, not in metal. These
  strips keep their contacts only in a 0.3 um window at the far end of the row, where a Metal1
  bar joins them for LVS and the labels. The cascode gate bars face the drain, and the switch gate
  bars lie beyond the windows.
- The N row is cut into islands of one MN1 and one MN2 finger, so that every finger has a VSS or
  DRAIN strip with contacts of its own. Two strips of one net that face each other across a gap
  share 1.4 um of Metal1 and Metal2 with via columns along their length. MN1 has 54 um against
  MN2's 57 um, so five of its fingers are 9.5 um like MN2's and the sixth (6.5 um) stands alone at
  the end, its XN strip bridged to that of MN2's sixth finger. The P row is one island of 41
  fingers, whose ten DRAIN strips share the current well enough with 0.5 um of Metal1 and Metal2.
- VSS fingers run down in Metal2 to a sheet on the VSS rail under the N row, and VBAT fingers up
  to a rail over the well tie above the P row. DRAIN fingers join a Metal2 sheet between the rows
  and, through via columns along each finger, a Metal3 plate over the N row and a Metal4 plate
  over both rows, which run on into the strap of R_S.
- R_S stands right of the stack as four 10 um rppd pieces in parallel, which LVS adds up. The
  DRAIN heads are strapped up to the plate and the RSO heads through every metal to the Metal5
  plate of C_B, both with wide Metal1 and via columns over every piece. RSO is labelled where the
  strap meets the plate of C_B.
- The clamp shares the P row's well, above the VBAT rail. XRLOW stands left of the stack with
  XMCAS and XMSW at its DIVC end, and XRUP lies above the clamp. A Metal3 spine and a Metal4 bus
  join PGATE from MP1's gate strap, the clamp, both resistors and the top plate of C_C.
- The last drivers and their pre-drivers come from the ``DRIVERS`` table at the top of the
  script, one row for each device with its size, terminals and column. The columns run from left
  to right: the PDRV pre-drivers, XMP_PDRV over XMN_PDRV, XMP_NGATE over XMN_NGATE and XMC_NGATE,
  and the NGATE pre-drivers. The PMOS stand in one VDRV well above a channel of Metal4 tracks, one
  track for each net, and the NMOS stand below it. Stubs come up to the tracks in
  Metal3 and down in Metal5, so the two rows never meet. The sources join the VSS rail below and
  a VDRV rail over the well tie above. A device added to the table gets its place, and a new net
  its track, with no other change.
- NGATE takes the lowest track, 2 um wide, and runs on under the stack to a Metal3 riser at MN1's
  gate bar. PDRV rises in Metal5 from XMP_PDRV's drain, 5.6 um wide, straight to the bottom plate
  of C_C. NGATE_CAS is joined in Metal2 between XMN_NGATE and XMC_NGATE and has no track. VDRV
  reaches XMC_NGATE's gate through the top track, which is tied to its rail at the left end. NPRE
  and PPRE are pins at the left edge.

``signoff run signoff/pa_core.toml`` passes DRC, LVS, pex, stage_power at every corner and the
fault check. The first drawing of the rebuilt drivers, which still had the two timing rppd and
the driver widths tuned on the schematic (run kept as ``signoff_l3``), extracted to 122 devices,
1170 resistors and 579 fF of wiring. The bench ``stage`` at a 1.2 V cell gave, as schematic /
extracted with resistance (scratch runs ``stage_sch_*`` and ``signoff_l3``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad power
     - H2
     - Up resistance
     - Down resistance
   * - tt
     - 1.60 / 1.44 dBm
     - -39.7 / -34.4 dBc
     - 37.7 / 38.0 ohm
     - 38.1 / 38.9 ohm
   * - ss_cold
     - 0.04 / -0.20 dBm
     - -44.8 / -28.4 dBc
     - 48.1 / 48.4 ohm
     - 45.3 / 46.5 ohm
   * - ff_hot
     - 2.34 / 2.21 dBm
     - -34.6 / -35.4 dBc
     - 30.8 / 31.3 ohm
     - 37.3 / 38.1 ohm
   * - sf_hot
     - 0.93 / 0.78 dBm
     - -34.2 / -28.7 dBc
     - 36.7 / 37.2 ohm
     - 47.0 / 48.0 ohm
   * - fs_cold
     - 1.71 / 1.53 dBm
     - -37.2 / -31.2 dBc
     - 39.4 / 39.7 ohm
     - 33.2 / 33.9 ohm

With capacitance only the resistances are 37.4 and 38.1 ohm at tt and 47.7 and 45.5 ohm at
ss_cold (scratch runs ``stage_c_tt`` and ``stage_c_ss_cold``). The wiring resistance thus adds 0.6
ohm up and 0.75 ohm down at tt and 0.7 and 0.9 ohm at ss_cold, against 0.6 and 0.7 ohm at both
corners on the three-unit layout below. The stack's own wiring is unchanged, and its VBAT, DRAIN
and VSS paths solve to the same values on both extractions. H2 is lost to capacitance, not
resistance: with capacitance only it reads -35.0 dBc at tt and -28.5 dBc at ss_cold. The driver
nets now carry wiring of their own (NGATE 27 fF, NGATE_CAS 12 fF, NGATE_PD 13 fF, NGATE_PU 9 fF,
PDRV 72 fF and PDRV_PU 22 fF), and NGATE had 21 fF on the three-unit layout. The driver chains
must be tuned on the extracted netlist.

With the timing rppd gone and the driver widths tuned on the extracted stage (design notes,
corner section), the signoff run on a clean clone of 2026-12-20 (``signoff run
signoff/pa_core.toml``, extracted with resistance) gives at a 1.2 V cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad power
     - H2 of the stage
     - Up resistance
     - Down resistance
   * - tt
     - 1.43 dBm
     - -33.7 dBc
     - 38.2 ohm
     - 38.9 ohm
   * - ss_cold
     - -0.20 dBm
     - -34.7 dBc
     - 48.8 ohm
     - 46.4 ohm
   * - ff_hot
     - 2.19 dBm
     - -33.1 dBc
     - 31.4 ohm
     - 38.1 ohm
   * - sf_hot
     - 0.71 dBm
     - -29.1 dBc
     - 37.4 ohm
     - 48.0 ohm
   * - fs_cold
     - 1.56 dBm
     - -39.4 dBc
     - 39.9 ohm
     - 33.9 ohm

The stage bench drives pa_driver from a source with 80 ps edges through 500 ohm, not from the
latch, so its H2 differs from the whole macro's, which the corner section gives.

Solved with every terminal at each end of a path joined (scratch analyses ``paths_l3`` of
``signoff_l3`` and ``paths_three`` of a fresh extraction of the three-unit layout), the driver and
output paths are:

.. list-table::
   :header-rows: 1

   * - Path
     - Three units
     - Now
   * - NGATE, last drivers to MN1's gate
     - 19.9 ohm
     - 17.9 ohm
   * - PDRV, last drivers to C_C
     - 4.3 ohm
     - 1.1 ohm
   * - RSO, R_S to C_B
     - 0.20 ohm
     - 0.21 ohm
   * - RFOUT, C_B to pin
     - 0.005 ohm
     - 0.003 ohm

Most of NGATE's figure is the poly contacts of MN1's gate bar (15.5 ohm in the extraction) and the
drivers' diffusion contacts. Two of the C_B units meet RSO 0.05 ohm further from R_S than the other
two, and all four meet the RFOUT pin within 0.005 ohm.

**Wiring rework.** The first drawn layout had three MIM units (two for C_B) and the earlier
driver chains. The schematic lost its four estimated wire loads and was otherwise unchanged,
since every kit cell draws the schematic's widths exactly. ``signoff run signoff/pa_core.toml``
extracts wiring resistance as well as capacitance (``parasitics = "rc"``) and passed DRC, LVS and
stage_power at every corner, with 411 fF and 849 resistors of wiring. That extraction held 88
devices: the 79 MOS fingers, three rppd and three MIM units, and three more rppd pieces of R_S. The
bench ``stage`` drives the drawn stage from its own ``pa_driver`` and ``pa_bias``. At a 1.2 V cell
it gave, schematic without wire loads (scratch run ``stage_sch``) and extracted before and after
the rework, with capacitance only and with resistance too (scratch runs ``old_c``, ``old_rc``,
``new_c`` and ``new_rc``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Before, C
     - Before, RC
     - After, C
     - After, RC
   * - Pad power, tt
     - 1.43 dBm
     - 1.37 dBm
     - 1.00 dBm
     - 1.33 dBm
     - 1.25 dBm
   * - Up / down resistance, tt
     - 37.6 / 37.4 ohm
     - 37.5 / 37.4 ohm
     - 40.0 / 42.2 ohm
     - 37.6 / 37.4 ohm
     - 38.2 / 38.1 ohm
   * - Pad power, ss_cold
     - -0.09 dBm
     - -0.19 dBm
     - -0.54 dBm
     - -0.25 dBm
     - -0.34 dBm
   * - Up / down resistance, ss_cold
     - 47.4 / 41.8 ohm
     - 47.2 / 41.8 ohm
     - 49.7 / 46.9 ohm
     - 47.2 / 41.8 ohm
     - 47.9 / 42.5 ohm
   * - H2 of the stage alone, tt / ss_cold
     - -32.4 / -42.7 dBc
     - -26.7 / -28.7 dBc
     - -29.6 / -36.0 dBc
     - -27.7 / -31.1 dBc
     - -27.5 / -30.8 dBc

The wiring resistance thus added 2.4 ohm up and 4.8 ohm down at tt (5.1 ohm down at ss_cold)
before the rework, and 0.6 and 0.7 ohm after it (0.7 and 0.7 ohm at ss_cold). The signoff run
gave 1.25, -0.34, 1.97, 0.54 and 1.39 dBm at tt, ss_cold, ff_hot, sf_hot and fs_cold, extracted
with resistance. At tt and a 1.5 V cell the resistances were 32.0 and 31.7 ohm (scratch run
``new_rc15``), lower than the 33.6 and 36.4 ohm above because of the smaller current.

To see where the resistance lies, we solved the extracted wiring of each net alone, with equal
current in every finger (scratch analyses ``paths_old`` and ``paths_new`` of the extractions in
``old_rc`` and ``new_rc``):

.. list-table::
   :header-rows: 1

   * - Path
     - Before
     - After
   * - VBAT pin to MP1
     - 0.27 ohm
     - 0.23 ohm
   * - XP, MP1 to MP2
     - 0.36 ohm
     - 0.01 ohm
   * - DRAIN, MP2 to R_S
     - 1.00 ohm
     - 0.34 ohm
   * - DRAIN, R_S to MN2
     - 1.49 ohm
     - 0.40 ohm
   * - XN, MN2 to MN1
     - 1.38 ohm
     - 0.04 ohm
   * - VSS, MN1 to pin
     - 0.94 ohm
     - 0.26 ohm
   * - RSO, R_S to C_B
     - 0.96 ohm
     - 0.23 ohm
   * - VDRV pin to XMP_PDRV
     - 5.16 ohm
     - 0.69 ohm
   * - VDRV pin to XMP_NGATE
     - 9.26 ohm
     - 3.81 ohm
   * - VSS pin to the driver NMOS
     - 8.18 ohm
     - 0.86 ohm

Most of what remains is the kit's own contacts, which Magic charges 17 ohm for each diffusion
contact and 15 ohm for each poly contact. A 9.5 um strip costs 0.65 ohm in its contacts alone,
and each head of R_S 0.13 ohm in its contact bar, whichever way it is strapped. Vias cost 9 ohm
each, so the strips and fingers carry as many as fit. The 3.8 ohm to the old XMP_NGATE lay mostly
in its own 5 um fingers and was 2 % of the 205 ohm that set the slow edge of MN1's gate.

The wider metal costs capacitance. DRAIN had 101 fF of wiring against 58 fF before, while XP
fell from 66 to 16 fF and XN from 20 to 8 fF (scratch runs ``old_c`` and ``new_c``). With
capacitance only the stage lost 0.04 dB at tt and 0.05 dB at ss_cold, and with resistance it
gained 0.24 and 0.20 dB. The whole-macro benches simulated pa_core with capacitance only, and
there the transmit bench at tt and a 1.5 V cell gave 4.32 dBm, 34.3 % and H2 -34.1 dBc, against
4.35 dBm, 34.7 % and -32.0 dBc with the layout before (scratch runs ``tx_new`` and ``tx_old``).
One stage run at tt took 16 s of CPU with capacitance only and 29 s with resistance, against 16
and 24 s before (the four scratch runs above, each run alone).

With the old estimated wire loads back in the schematic, the power was 1.39 and -0.16 dBm and H2
-29.0 and -31.7 dBc (scratch runs ``cw_tt`` and ``cw_ss_cold``). At ss_cold 20 fF on NGATE alone
took the stage from -42.7 to -29.4 dBc (scratch runs ``sens``) with the earlier driver chains. The resistances are read with a
2 mA test current six LO periods after Y stops, counting the pad current through C_B that still
flows then.

- The first tap strips overlapped the tap rows, and the overlapping contact arrays merged into bars
  (CntB.a, CntB.b2, M1.c1). The strips now stop 0.3 um short of the rows and join them in Metal1.
- The first VSS pin sat at the left end of the driver channel, so MN1's source returned through
  the 0.6 um Metal1 tap row and single vias, about 32 ohm. Capacitance-only extraction could not
  show it, but the rc scratch extraction gave a down resistance of 78.6 ohm and -2.37 dBm at tt
  (run ``st_rc``). VSS is now a rail of Metal2 to Metal4 along the bottom, pinned below the stack,
  and MN1's source strap reaches it in Metal2.
- The first static resistances were read four periods after Y stopped, with the test current
  alone, while C_B was still recharging through the load. The down resistance came out 40.3 ohm
  against 37.4 ohm now (scratch runs ``st_tt`` and ``st_tt4``). The pad current is now metered and
  added to the test current.
- A first rework shared every strip in both rows and laid a Metal3 and Metal4 plate over both.
  It still added 0.8 ohm up and 1.3 ohm down at tt (scratch runs ``c1_tt`` and ``rc1_tt``). Each
  40 um head of R_S cost 0.2 ohm in spreading from the one point at which Magic joins it, and each
  shared VSS or DRAIN strip of the N row about 1.2 ohm. Cutting R_S into four pieces and taking
  the RSO heads through every metal left 1.0 ohm down (``c2_tt`` and ``rc2_tt``), and cutting the
  N row into islands 0.7 ohm (``c3_tt`` and ``rc3_tt``).
- The plate over the P row coupled 83 fF from DRAIN to VBAT and cost 0.03 dB with capacitance only
  (scratch runs ``c3_tt`` and ``c4_tt``). The P row's fingers are now 0.5 um wide, and only its
  DRAIN fingers reach the Metal4 plate, through Metal3 of their own, which leaves 38 fF.
- Magic merges cuts closer than 0.23 um into one contact with one node at its centre. With every
  cut apart, the resistance extraction held 3127 resistors, and a stage run at tt took 60 s of CPU
  against 35 s now with 855 (scratch runs ``lay2_rc`` and ``new_rc``, run side by side). Cuts stay
  0.23 um apart where the current spreads along a strip, and are joined (0.22 um) in columns where
  the spreading hardly matters: the heads of R_S, which Magic joins at one point anyway, the
  plates and the P row's DRAIN fingers.
- Metal1 wider than 0.3 um must keep 0.22 um from its neighbours (M1.e), and Metal2 to Metal4
  wider than 0.39 um 0.24 um (M2.e and up). The kit's deck flagged the wide Metal1 fingers only
  next to a narrow strip, but every wide finger is now spaced by the rule.
- The first R_S pieces stood 0.6 um apart, each with its own pSD, EXTBlock and SalBlock, which
  failed pSD.b, EXTB.b, EXTB.c and Sal.b. These layers now run on across the gaps.

Long sweeps
-----------

These sweeps run outside CI, with the transistor-level macro and pa_core extracted.

**Mismatch sweep of 2026-12-21.** The transmit part of ``make sweep-mismatch`` on the netlist of
commit f055358 (settled windows, trapezoidal rule): 30 samples at every corner with the cell at
1.2 V and at 1.55 V, with the seeds of CI's samples (its samples 1 to 12 are CI's samples 1 to 12).
The enable and testmode parts of the target were not run on this netlist. Worst quadrant of each
run:

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - Nominal H2
     - Worst of the samples
     - Samples over -25 dBc
     - Power
     - Efficiency
     - Supply
   * - tt, 1.2 V
     - -37.2 dBc
     - -30.66 dBc (sample 4)
     - none
     - 1.76 to 1.82 dBm
     - 23.7 to 24.3 %
     - 7.24 to 7.35 mA
   * - tt, 1.55 V
     - -37.7 dBc
     - -30.66 dBc (sample 4)
     - none
     - 4.99 to 5.03 dBm
     - 32.6 to 33.1 %
     - 8.69 to 8.81 mA
   * - ss_cold, 1.2 V
     - -30.0 dBc
     - -24.70 dBc (sample 23)
     - 23
     - -0.45 to -0.25 dBm
     - 19.0 to 19.8 %
     - 5.80 to 5.86 mA
   * - ss_cold, 1.55 V
     - -29.6 dBc
     - -24.19 dBc (sample 23)
     - 23
     - 3.62 to 3.75 dBm
     - 29.9 to 30.6 %
     - 7.18 to 7.24 mA
   * - ff_hot, 1.2 V
     - -31.1 dBc
     - -27.73 dBc (sample 20)
     - none
     - 2.58 to 2.62 dBm
     - 24.0 to 24.6 %
     - 8.39 to 8.54 mA
   * - ff_hot, 1.55 V
     - -32.8 dBc
     - -28.77 dBc (sample 20)
     - none
     - 5.45 to 5.49 dBm
     - 31.7 to 32.2 %
     - 9.85 to 9.99 mA
   * - sf_hot, 1.2 V
     - -30.2 dBc
     - -26.33 dBc (sample 4)
     - none
     - 1.36 to 1.43 dBm
     - 24.3 to 24.7 %
     - 6.67 to 6.77 mA
   * - sf_hot, 1.55 V
     - -34.0 dBc
     - -28.13 dBc (sample 14)
     - none
     - 4.52 to 4.58 dBm
     - 32.4 to 32.9 %
     - 7.98 to 8.08 mA
   * - fs_cold, 1.2 V
     - -30.6 dBc
     - -28.40 dBc (sample 23)
     - none
     - 1.66 to 1.74 dBm
     - 21.4 to 22.1 %
     - 7.67 to 7.78 mA
   * - fs_cold, 1.55 V
     - -37.4 dBc
     - -32.81 dBc (sample 23)
     - none
     - 5.26 to 5.30 dBm
     - 32.0 to 32.5 %
     - 9.32 to 9.44 mA

Over -25 dBc: ss_cold with a 1.2 V cell, sample 23, -24.70 dBc; ss_cold with a 1.55 V cell, sample 23, -24.19 dBc. Sample 23 at ss_cold misses at both ends of the cell range, in quadrants 0 and 2 (-24.19 and
-24.56 dBc at 1.55 V, against -26.23 and -25.96 in quadrants 1 and 3), so its spread comes from the
I-line half of the modulator more than from the stage. No locked row takes sample 23, and the
case stands in ``signoff/pending``.

Every run, H2 of the worst quadrant in dBc:

.. csv-table::
   :header: Sample, tt 1.2 V, tt 1.55 V, ss_cold 1.2 V, ss_cold 1.55 V, ff_hot 1.2 V, ff_hot 1.55 V, sf_hot 1.2 V, sf_hot 1.55 V, fs_cold 1.2 V, fs_cold 1.55 V

   nominal, -37.16, -37.75, -30.00, -29.57, -31.10, -32.79, -30.23, -34.01, -30.63, -37.40
   1, -35.63, -35.64, -28.65, -28.20, -30.29, -31.69, -29.88, -33.01, -30.48, -37.45
   2, -41.96, -41.23, -26.09, -25.39, -34.63, -37.52, -34.95, -42.09, -29.00, -34.16
   3, -35.45, -35.48, -29.33, -28.72, -30.35, -31.84, -29.25, -32.08, -30.87, -38.04
   4, -30.66, -30.66, -33.45, -33.19, -27.78, -28.92, -26.33, -28.14, -31.08, -35.53
   5, -33.60, -34.26, -29.31, -28.91, -29.73, -31.27, -28.38, -31.25, -30.33, -36.89
   6, -33.34, -33.44, -30.86, -30.63, -28.77, -29.96, -28.46, -30.92, -30.91, -37.03
   7, -34.32, -34.35, -31.50, -30.69, -29.37, -30.82, -28.13, -30.66, -30.80, -37.88
   8, -38.78, -39.40, -28.06, -27.48, -31.44, -33.13, -31.06, -34.88, -29.90, -36.10
   9, -40.08, -41.11, -26.32, -25.82, -32.12, -34.21, -31.69, -36.60, -29.65, -35.43
   10, -32.75, -33.10, -30.29, -29.45, -28.57, -29.81, -27.76, -29.96, -30.52, -36.58
   11, -37.41, -38.32, -28.43, -28.03, -30.85, -32.50, -31.23, -35.33, -30.25, -36.71
   12, -37.18, -38.31, -26.27, -25.90, -30.38, -32.14, -31.02, -35.59, -29.89, -35.76
   13, -34.07, -34.66, -28.07, -27.65, -29.49, -30.92, -28.82, -31.53, -30.07, -36.27
   14, -31.30, -31.03, -32.48, -31.84, -28.05, -28.93, -26.59, -28.13, -31.10, -35.45
   15, -34.89, -35.50, -28.96, -28.31, -29.47, -31.04, -28.93, -31.87, -30.81, -37.50
   16, -37.00, -37.79, -26.95, -26.35, -30.29, -32.02, -29.99, -33.74, -30.13, -36.23
   17, -35.00, -35.64, -28.69, -27.88, -30.45, -31.93, -29.58, -32.57, -30.23, -36.95
   18, -35.74, -36.64, -29.09, -28.72, -30.47, -32.13, -30.17, -33.60, -30.30, -36.81
   19, -32.70, -32.84, -30.28, -29.55, -28.87, -30.20, -27.77, -30.26, -30.49, -36.70
   20, -31.20, -31.52, -30.21, -29.96, -27.73, -28.77, -26.66, -28.63, -30.87, -36.07
   21, -41.17, -41.80, -26.07, -25.67, -32.59, -35.12, -33.19, -39.87, -29.34, -34.28
   22, -31.32, -31.62, -33.84, -33.21, -28.03, -29.07, -26.78, -28.47, -30.77, -36.08
   23, -38.88, -38.19, -24.70, -24.19, -33.86, -36.58, -34.20, -40.09, -28.40, -32.81
   24, -34.52, -35.04, -28.06, -27.61, -29.79, -31.31, -28.81, -31.95, -29.75, -35.72
   25, -32.87, -33.66, -29.86, -28.75, -29.13, -30.72, -28.36, -30.87, -30.56, -36.81
   26, -31.36, -31.59, -29.46, -29.42, -28.23, -29.31, -27.50, -29.40, -30.69, -36.07
   27, -32.74, -33.25, -26.75, -26.54, -28.63, -29.94, -28.38, -30.79, -29.99, -36.32
   28, -36.05, -36.57, -29.64, -29.16, -29.99, -31.27, -29.86, -33.03, -30.24, -37.12
   29, -37.57, -37.77, -27.04, -26.47, -30.28, -31.80, -30.48, -33.93, -29.85, -36.10
   30, -34.39, -35.34, -30.61, -29.81, -29.98, -31.77, -28.88, -31.67, -30.81, -37.41

The sweeps below ran on the netlist of commit 9400389, before the gate restore and the settled
windows; the modulator has moved into its own hierarchy level since, with identical figures on the
transmit bench at tt.

**Supply.** ``make sweep-supply`` (2026-12-20, commit 269d4bb): the transmit bench at tt with the
cell at 1.2 to 1.55 V and at -20, 27 and 85 C, 15 runs, all of which ran.

.. list-table::
   :header-rows: 1

   * - Cell
     - Power -20 / 27 / 85 C
     - H2 -20 / 27 / 85 C
     - Efficiency -20 / 27 / 85 C
     - Supply -20 / 27 / 85 C
   * - 1.2 V
     - 1.41 / 1.34 / 1.17 dBm
     - -34.7 / -32.9 / -30.6 dBc
     - 23.5 / 23.0 / 22.2 %
     - 6.84 / 6.86 / 6.88 mA
   * - 1.3 V
     - 2.78 / 2.63 / 2.39 dBm
     - -36.3 / -33.9 / -31.5 dBc
     - 27.4 / 26.6 / 25.4 %
     - 7.36 / 7.35 / 7.33 mA
   * - 1.4 V
     - 3.84 / 3.66 / 3.38 dBm
     - -37.0 / -34.2 / -32.1 dBc
     - 30.4 / 29.4 / 28.0 %
     - 7.83 / 7.80 / 7.74 mA
   * - 1.5 V
     - 4.71 / 4.52 / 4.21 dBm
     - -35.8 / -34.1 / -33.2 dBc
     - 32.7 / 31.6 / 30.1 %
     - 8.27 / 8.22 / 8.13 mA
   * - 1.55 V
     - 5.09 / 4.89 / 4.58 dBm
     - -34.7 / -33.3 / -33.5 dBc
     - 33.7 / 32.6 / 31.0 %
     - 8.49 / 8.43 / 8.32 mA

signoff judges the efficiency rows at every cell voltage of the sweep and reports them missed at
1.2 V (22.2 to 23.5 %), though the specification sets efficiency at 1.5 V only, so the target
ignores the verdict.

**Mismatch.** ``make sweep-mismatch`` (started 2026-12-20): the transmit bench with 30 samples at
every corner, at the corner's own cell voltage (the H2 rows) and at 1.2 V (the power rows). signoff
runs ss_cold and fs_cold twice, since their own cell is 1.2 V, with identical figures. Worst sample
in brackets:

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - H2 nominal
     - H2 worst
     - Power nominal
     - Power lowest
     - Efficiency
     - Supply
   * - tt, 1.5 V
     - -34.1 dBc
     - -27.1 dBc (20)
     - 4.52 dBm
     - 4.49 dBm
     - 31.4 to 31.8 %
     - 8.17 to 8.25 mA
   * - tt, 1.2 V
     - -32.9 dBc
     - -28.3 dBc (3)
     - 1.34 dBm
     - 1.30 dBm
     - 22.8 to 23.2 %
     - 6.80 to 6.89 mA
   * - ss_cold, 1.2 V
     - -34.0 dBc
     - -28.5 dBc (7)
     - -0.33 dBm
     - -0.42 dBm (20)
     - 20.0 to 20.3 %
     - 5.60 to 5.66 mA
   * - ff_hot, 1.55 V
     - -38.5 dBc
     - -30.9 dBc (3)
     - 5.20 dBm
     - 5.18 dBm
     - 30.9 to 31.3 %
     - 9.38 to 9.49 mA
   * - ff_hot, 1.2 V
     - -32.3 dBc
     - -28.1 dBc (3)
     - 2.18 dBm
     - 2.14 dBm
     - 23.0 to 23.5 %
     - 7.89 to 8.00 mA
   * - sf_hot, 1.55 V
     - -31.4 dBc
     - -26.8 dBc (20)
     - 4.20 dBm
     - 4.15 dBm (20)
     - 31.1 to 31.5 %
     - 7.64 to 7.71 mA
   * - sf_hot, 1.2 V
     - -27.3 dBc
     - -24.88 dBc (20), missed
     - 0.58 dBm
     - 0.46 dBm (20)
     - 21.9 to 22.4 %
     - 6.23 to 6.33 mA
   * - fs_cold, 1.2 V
     - -32.3 dBc
     - -28.7 dBc (7)
     - 1.40 dBm
     - 1.37 dBm
     - 21.2 to 21.7 %
     - 7.21 to 7.29 mA

Five of the sf_hot runs at 1.55 V (samples 13 to 17) first stopped at signoff's 30 minute
time-out, because their priority had been lowered on a machine loaded with a CI run beside the
sweep. They ran again alone (a configuration with only that row and 17 samples, same date), where
samples 1 to 12 reproduced the sweep's figures exactly, and the sf_hot line above includes them.

Every figure holds its limit but one. At sf_hot with a 1.2 V cell, sample 20 gives -24.88 dBc of
H2 against -25 dBc, and samples 3 and 10 give -25.23 and -25.34 dBc. CI's row harmonic2_mismatch
takes 12 samples at each corner's own cell and the power rows take H2 at 1.2 V only at the nominal,
so no locked row sees this case. Sample 20 is also the worst H2 at tt (1.5 V) and at sf_hot (1.55
V). At sf the stage's up and down resistances differ most (37.4 and 48.0 ohm at 1.2 V), and the
driver widths were tuned at each corner's own cell only. The case stands in ``signoff/pending``.

**Enable and test mode.** The enable bench ran 8 samples at every corner, in a second clone of
the same commit beside the transmit sweep. The testmode bench ran 8 samples at tt, sf_hot and
fs_cold only. The make target runs all five corners, but CI's row testmode_mismatch already takes
the same 8 samples at ss_cold and ff_hot, so we took those from the signoff run of 2026-12-20 to
save time. Five enable runs (ss_cold samples 1 to 4 and tt sample 8) stopped at the 30 minute
time-out after their priority had been lowered. ss_cold samples 1 to 4 are the samples of CI's row
enable_mismatch, which gave 19.7 to 24.0 ns in that signoff run, and tt sample 8 ran again alone
(2.19 ns, 1.242 V and 1.267 V, while samples 1 to 7 reproduced the sweep's figures). Worst sample in brackets:

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable settling
     - Device voltage, cell or pad
     - Device voltage, internal rail
     - Test-mode error
   * - tt
     - 2.19 ns
     - 1.245 V
     - 1.269 V
     - 0.09 dB (1)
   * - ss_cold
     - 28.4 ns (7)
     - 1.113 V
     - 1.230 V
     - 0.80 dB (3)
   * - ff_hot
     - 2.19 ns
     - 1.303 V
     - 1.371 V
     - 0.58 dB (1)
   * - sf_hot
     - 2.19 ns
     - 1.240 V
     - 1.168 V
     - 0.54 dB (1)
   * - fs_cold
     - 2.19 ns
     - 1.303 V
     - 1.376 V (3)
     - 0.37 dB (3)

Every row holds: enable at most 300 ns, device voltage at most 1.32 V, test-mode error at most 2 dB.
The internal-rail devices reach 1.376 V at fs_cold, 2 mV over the nominal, which stays open in
``signoff/pending``.

Crossed corners
---------------

The locked corners keep process, temperature and both rails together. We ran every block bench
once more at the crossings that the specification's ranges allow (``make crossed``, configuration
``bench/crossed/crossed.toml``, 2026-12-20, outside CI), with the whole-macro transmit bench beside
them. pa_core is extracted and the other blocks are schematic. The crossings are slow and hot
(ss_hot: ss, 1.1 V rail, 85 C, 1.2 V cell, slow passives), fast and cold (ff_cold: ff, 1.3 V, -20 C,
1.55 V, fast passives), fast and hot at low supply (ff_hot_low: ff, 1.1 V, 85 C, 1.2 V, fast
passives), slow and cold with a fresh cell (ss_cold_high: 1.55 V), slow transistors with fast
passives (ss_cold_bcs) and the reverse (ff_hot_wcs), and the skewed processes at the other
temperature (sf_cold and fs_hot).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Macro power
     - Macro H2
     - Stage H2
     - Up / down
     - Latch duty
     - Detector stress
   * - tt (reference)
     - 4.52 dBm
     - -34.1 dBc
     - -33.8 dBc
     - 31.4 / 31.2 ohm
     - -0.02 %
     - 1.210 V
   * - ss_hot
     - -0.46 dBm
     - -30.8 dBc
     - -31.7 dBc
     - 48.9 / 51.0 ohm
     - +0.04 %
     - 1.112 V
   * - ff_cold
     - 5.64 dBm
     - -41.2 dBc
     - -34.3 dBc
     - 24.4 / 27.3 ohm
     - -0.28 %
     - 1.308 V
   * - ff_hot_low
     - 1.78 dBm
     - -32.1 dBc
     - -33.0 dBc
     - 33.6 / 39.9 ohm
     - -0.18 %
     - 1.107 V
   * - ss_cold_high
     - 4.11 dBm
     - -28.8 dBc
     - -30.3 dBc
     - 35.6 / 32.7 ohm
     - -0.18 %
     - 1.120 V
   * - ss_cold_bcs
     - -0.39 dBm
     - -33.6 dBc
     - -36.7 dBc
     - 48.9 / 42.3 ohm
     - -0.17 %
     - 1.121 V
   * - ff_hot_wcs
     - 5.12 dBm
     - -39.2 dBc
     - -38.3 dBc
     - 28.4 / 33.2 ohm
     - -0.19 %
     - 1.307 V
   * - sf_cold
     - 0.81 dBm
     - -28.3 dBc
     - -28.2 dBc
     - 34.7 / 42.1 ohm
     - -0.27 %
     - 1.113 V
   * - fs_hot
     - 4.72 dBm
     - -37.6 dBc
     - -36.8 dBc
     - 33.1 / 31.6 ohm
     - -0.05 %
     - 1.309 V

The macro's power and H2 are at the crossing's own cell voltage. The stage columns come from the
stage bench (Y from a source through 500 ohm, static resistances at 2 mA), the latch duty from the
modulator block bench, and the detector's largest terminal voltage from its block bench.

Nothing failed. The drive block bench gave -28.1 dBc at sf_cold, and every row that the crossings
share with the specification held: macro power -0.46 dBm or more against -4 dBm, H2 -28.3 dBc or
better against -25 dBc, the latch duty within its 0.37 % budget, the detector settled within 52 ns
and stayed under 1.32 V. Two crossings are worse than any locked corner:

- ss_hot gives the lowest power, -0.46 dBm against -0.33 dBm at ss_cold, with static resistances of
  48.9 and 51.0 ohm against 48.8 and 46.4 ohm at ss_cold.
- sf_cold gives the worst H2. The stage alone reads the same as the macro there, so the stage's
  unequal up and down resistance (34.7 and 42.1 ohm) sets it, not the modulator. Twelve mismatch
  samples at sf_cold gave -28.8 to -26.4 dBc, still inside -25 dBc (the crossed configuration's row
  ``harmonic2_mismatch``, same date).

Model
-----

The model (``jewpa/model.py``) describes the pad over one whole deviation period. In each
quadrant the drain is a trapezoid at f_LO between 0 and the cell voltage, with that quadrant's
edge times and 10-90 % edges, behind the up or down resistance of the stage. C_B and the load (50
ohm with the pad capacitance) follow. Each quadrant's periodic steady state is solved exactly over
one LO period, and its phasor at each carrier harmonic is referred to absolute time. The line at
h f_LO + m f is then the sum over the four quadrants of each phasor times the Fourier coefficient
of that quadrant's quarter of the deviation period. We never take a DFT of the whole period:
915 MHz over 190 kHz is 4815.79, so such a DFT leaks the wanted line into the image bin at about
-19 dB and reads an ideal modulator as failing the image row.

The bench ``model`` (``jewpa/model_bench.py``, decks in ``bench/model/``) fits the parameters at the
corner it is given and runs the transistor-level transmit deck beside the model:

- ``modulator.sp``: the modulator level with the driver chains as Y's load, DEV stepped through the
  four quadrant states with TX high. Each quadrant's Y crossings and 10-90 % edges are averaged over
  its settled periods.
- ``stage.sp``: pa_driver, pa_core (extracted), pa_bias and the idle detector on the transmit
  bench's schedule. Y is forced to the modulator deck's own Y wave (a PWL voltage source with no
  series resistance), and the modulator's mean supply current is drawn from the shared rail by a DC
  current source. It gives the drain's edges, the mean cell voltage, the up and down resistances
  while switching, and the pad's crossings and H2 in each quadrant.

  The Y source breaks the rule that every bench input has a real source impedance, on purpose. The
  recorded wave already holds the latch's output impedance and the drivers' kick back onto Y, so a
  series resistor would count them twice. The DC current source leaves out the modulator's ripple
  on the rail. Both are bench stand-ins for the modulator in a block deck, and neither is part of
  the macro.
- ``pad.sp``: an AC run of pa_core's capacitors on RFOUT as the netlist lists them, with the idle
  detector, the wire load and the bench pad, which gives C_B and the pad capacitance at the corner.
- ``noise.sp``: .noise of the LO buffer, the XOR and the latch on the set path, each biased at its
  switching point. Each stage's output noise from f_LO/2 to 100 GHz over its slew at the crossing,
  summed in quadrature, is printed as ``jitter_estimate_fs``. ngspice has no periodic noise
  analysis and its devices are silent in transient, so this is an estimate. Below f_LO/2 a stage
  held at its switching point shows its full DC gain, which an edge never sees.

**What the decks must see.** The first cut drove the stage deck's Y from a linear-ramp source
and read static resistances with Y held and a test current. Power agreed (0.05 to 0.42 dB at the
five corners), but the model's H2 was -43.7 dBc at tt against -34.1 dBc from the transistors, and
-32.9 against -34.0 at ss_cold (model runs of the first cut). Timing Y and the drain in scratch
copies of both decks at tt showed why. In the whole macro the drain's fall lags its rise by 6.0 ps
more than Y's edges do, and the stage deck gave 0.9 ps. A DC load on the shared 5 ohm rail alone
brought that to 1.8 ps, and the modulator deck's own Y wave with that load to 5.4 ps, with H2 at
the R_S end going from -41.6 to -35.5 dBc. The latch's real edge shape and the drivers' kick back
onto Y matter, and the rail that the modulator and the drivers share carries about 9 mV of the
modulator's current. The modulator deck's Y matches the macro's Y within 0.3 ps at every level,
and VBAT's ripple is the same in both decks.

The transmit bench's quadrants also never settle. After each deviation edge the drain's duty
swings and decays over about ten LO periods, and each window starts four periods after the edge,
so the quadrants differ (at ss_cold -36.6, -35.2, -34.0 and -35.7 dBc). The decks therefore run on
the transmit bench's schedule. With the drain's crossings alone the trapezoid source still missed
the stage deck's own H2 by up to 3 dB, because the stage's edges are not ramps. Three attempts
were recorded (runs at tt and ss_cold of the model bench's development, H2 error is the model's
H2 less the transmit deck's):

.. list-table::
   :header-rows: 1

   * - Attempt
     - H2 error tt
     - H2 error ss_cold
     - Power error tt / ss_cold
   * - First cut, ramp source for Y, static resistances
     - -9.7 dB
     - +1.1 dB
     - 0.10 / 0.42 dB
   * - 1: stage driven by the modulator deck's Y, the modulator's current on the rail
     - -1.8 dB
     - +0.2 dB
     - 0.08 / 0.44 dB
   * - 2: the current as ten sine sources, the model's source centred on the stage deck's pad crossings
     - -0.8 dB
     - -1.3 dB
     - 0.08 / 0.45 dB
   * - 3: both decks on the transmit schedule, each quadrant's skew from the stage deck's pad H2
     - -0.7 dB
     - +0.5 dB
     - 0.08 / 0.67 dB

The third attempt broke two figures, which we then mended. Each quadrant had its own timing
centre, which put -64 dBc of image into the model, so one centre is now shared by all quadrants and
only the skew differs. The static resistances drifted by a fifth while MP1's coupled gate relaxed
with Y held, so the up and down resistances are now read over the middle half of each drain level
while the stage switches (34.4 and 37.1 ohm at tt at about 8.4 mA). Note that the model's H2 then
follows the stage deck's by construction. Its agreement shows that the split into a modulator
deck and a stage deck keeps what sets H2 in the macro, not that a trapezoid predicts H2 on its own.
The drain entries of the parameter file are the model's source crossings, so ``duty_drain_pct`` is
the source's duty.

**Results.** The bench at every corner, pa_core extracted and the other blocks schematic (model
bench runs ``final_*`` of 2026-12-20, made from the code that CI runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model power
     - Transistors
     - Power error
     - Model H2
     - Transistor H2
     - Image
     - Jitter estimate
     - CPU
   * - tt
     - 4.59 dBm
     - 4.52 dBm
     - 0.08 dB
     - -34.7 dBc
     - -34.1 dBc
     - -92.8 dBc
     - 86 fs
     - 4.3 min
   * - ss_cold
     - -0.22 dBm
     - -0.33 dBm
     - 0.12 dB
     - -33.5 dBc
     - -34.0 dBc
     - -93.4 dBc
     - 72 fs
     - 3.9 min
   * - ff_hot
     - 5.28 dBm
     - 5.20 dBm
     - 0.08 dB
     - -38.5 dBc
     - -38.5 dBc
     - -104.8 dBc
     - 98 fs
     - 4.6 min
   * - sf_hot
     - 4.31 dBm
     - 4.20 dBm
     - 0.10 dB
     - -31.6 dBc
     - -31.4 dBc
     - -91.9 dBc
     - 114 fs
     - 3.8 min
   * - fs_cold
     - 1.49 dBm
     - 1.40 dBm
     - 0.09 dB
     - -31.8 dBc
     - -32.3 dBc
     - -76.4 dBc
     - 70 fs
     - 5.6 min

The spurs of the staircase read -9.54 dBc at f_LO - 3f and -13.98 dBc at f_LO + 5f (TX high) at
every corner, the quadrature error stays under 0.03 deg, and the image is set by the small
differences of amplitude between the bench's short quadrants. The image row (stretch, -20 dBc)
is met with over 56 dB to spare. The model's power is the lowest quadrant's, as the transmit
bench's is, at each corner's own cell voltage. The CPU times were taken with a load average near
11 on eight cores, and fs_cold is over the 5 minutes planned.

**Second circuit fault.** ``tests/faults/lo_line_load.patch`` types the wire load of the LO_QP line
as 100 fF where 10 fF was estimated. On the modulator block bench at tt it makes that line 32 ps
late, and the two quadrants whose latch edges it starts reach 52.4 % and 47.6 % duty. signoff's
fault check caught it with harmonic2 at every corner (-22.7 to -17.0 dBc). The model bench with
the patch applied gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, no fault
     - tt, fault
     - ss_cold, no fault
     - ss_cold, fault
   * - Latch duty, worst quadrant
     - 49.98 %
     - 52.40 %
     - 49.84 %
     - 46.37 %
   * - Quadrature error
     - 0.01 deg
     - 6.29 deg
     - 0.01 deg
     - 8.95 deg
   * - Image
     - -92.8 dBc
     - -25.3 dBc
     - -93.4 dBc
     - -22.3 dBc
   * - Model H2
     - -34.7 dBc
     - -20.4 dBc
     - -33.5 dBc
     - -17.3 dBc
   * - Transistor H2
     - -34.1 dBc
     - -20.7 dBc
     - -34.0 dBc
     - -17.0 dBc
   * - Power error
     - 0.08 dB
     - 0.09 dB
     - 0.12 dB
     - 0.12 dB

The runs with the fault are model bench runs at tt and ss_cold on a copy with the patch applied
(2026-12-20). The slow line moves the image by about 70 dB, to within 2.3 dB of the stretch limit at
ss_cold, but the image row is a stretch row, which signoff's fault check does not measure, so the
slip is sized to fail harmonic2.


Simulation
----------

**Tolerance.** H2 and the phase steps were run once more at tt with reltol ten times tighter than
the configuration's. At the first configuration, reltol 1e-3, H2 moved from -37.97 to -39.28 dBc
(1.31 dB) at 1e-4, more than the 1 dB allowed (scratch runs ``cpu_transmit`` and
``tight_transmit``); the steps moved by less than 0.01 deg. The configuration therefore runs at
reltol 3e-4. At 3e-4 and 3e-5 H2 reads -39.06 and -39.32 dBc (0.26 dB apart) and the worst step
error 0.045 and 0.046 deg, with the mean steps within 0.01 deg (scratch runs ``h2_b``, ``h2_d``,
``c3_function`` and ``c4_function``).

**Integration method.** With every bench at reltol 3e-4 and Gear's second-order method, the CPU of
a whole signoff run was well over the 320 CPU minutes that CI may take. The transmit bench was run
once more at three conditions with the method and the tolerance changed, against Gear at reltol
3e-5 (scratch runs under ``time/``, pa_core extracted, one run at a time beside other
simulations; H2 is the worst quadrant):

.. list-table::
   :header-rows: 1

   * - Method, reltol
     - tt, 1.5 V: H2, power, CPU
     - sf_hot, 1.2 V: H2, power, CPU
     - ss_cold, 1.2 V: H2, power, CPU
   * - Gear, 3e-5 (reference)
     - -40.38 dBc, 4.662 dBm, 327 s
     - -29.87 dBc, 1.410 dBm, 292 s
     - -28.04 dBc, -0.415 dBm, 322 s
   * - Gear, 3e-4
     - -39.66 dBc, 4.662 dBm, 174 s
     - -29.57 dBc, 1.412 dBm, 150 s
     - -28.76 dBc, -0.341 dBm, 144 s
   * - Gear, 5e-4
     - -40.55 dBc, 4.662 dBm, 139 s
     -
     -
   * - Gear, 1e-3
     - -39.92 dBc, 4.659 dBm, 111 s
     -
     -
   * - trapezoidal, 3e-4
     - -40.34 dBc, 4.659 dBm, 129 s
     - -29.73 dBc, 1.408 dBm, 109 s
     - -28.28 dBc, -0.356 dBm, 118 s
   * - trapezoidal, 5e-4
     - -39.61 dBc, 4.659 dBm, 101 s
     -
     -
   * - trapezoidal, 1e-3
     - -38.42 dBc, 4.657 dBm, 83 s
     - -28.79 dBc, 1.401 dBm, 71 s
     -

Gear at 3e-4 read H2 0.3 to 0.7 dB better than the reference, the trapezoidal rule at the same
reltol 0.04 to 0.24 dB, in three quarters of the CPU. Its error is no longer one-sided in our
favour, and looser tolerances scatter by up to 2 dB. Every bench now integrates by the trapezoidal
rule at reltol 3e-4. Its known fault is ringing after a sharp edge, which would show in the stress
figures first: the enable bench at fs_cold gave stress_volts 1.2867 V against 1.2866 V with Gear,
rail_stress_volts 1.436 V against 1.440 V, the same settling time and device, in 404 s of CPU
(scratch runs ``time/trap_enable_fs`` and ``sim/en4``). The testmode error at tt moved from 0.023
to 0.021 dB and the worst phase step error from 0.104 to 0.102 deg, in 173 s against 247 s and 151
s against 220 s (scratch runs ``time/trap_testmode``, ``time/testmode``, ``time/trap_function`` and
``time/function``).

**Quadrant order.** The transmit bench at tt with its quadrant order rotated by two (``rot=2``) gave
quadrant powers from 4.357 to 4.367 dBm, 0.010 dB apart, against 0.012 dB in the plain order, and
each quadrant state within 0.01 dB of itself across the two runs (scratch runs ``rot_transmit`` and
``cpu_transmit``, reltol 1e-3).

**CPU time.** Measured for one run of each bench at tt, alone, at reltol 3e-4 (scratch runs
``h2_b``, ``c3_function``, ``c3_enable`` and ``c3_testmode``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Planned CPU
     - Measured CPU
   * - transmit
     - 101 ns
     - 3 min
     - 1.7 min
   * - function
     - 114 ns
     - 4 min
     - 2.1 min
   * - enable
     - 1.1 us quiet, 60 ns of rail rise, 79 ns reference, 415 ns main run
     - 5 min
     - 7.5 min
   * - testmode
     - 149 ns
     - 4 min
     - 2.8 min

The enable bench was 1.5 times its plan, because its main run transmitted for 328 ns after EN to
show that nothing settles slowly. Its settling window now ends 278 periods (302 ns) after EN, just
past the limit, TEST rises 24 periods before that end, inside the window, and the reference run
is 48 periods long with its window from 32 to 48. At tt on the schematic this took the run from
8.9 to 7.0 minutes of CPU on a loaded machine, while the final power moved by 0.0035 dB and the
stress by 0.2 mV (scratch runs ``base_en`` and ``en2``).

With pa_core extracted (one device for each finger, and its wiring capacitance), one transmit run
at tt and a 1.5 V cell takes 2.6 minutes of CPU and one enable run at tt 8.6 minutes (scratch runs
``meas/tx_tt_ext`` and ``meas/en_tt_ext``, timed with the shell's ``time``, extraction included,
three other simulations on the machine). The enable run is thus 1.7 times its plan of 5 minutes,
over the 1.3 times we aimed for: the extraction and the 31 driver devices now in its stress lists
cost more than the shorter main run saved. It stands in ``signoff/pending``.

The same two transmit runs on the schematic show what the drawn wiring costs: at tt and 1.5 V the
pad power is 4.58 dBm on the schematic against 4.52 dBm extracted, and the efficiency 32.1 %
against 31.6 %. At ss_cold and 1.2 V the power is -0.18 dBm against -0.33 dBm (scratch runs
``meas/tx_tt_sch`` and ``meas/tx_ss_sch`` against the signoff run).

With harmonic2_mismatch sampled at every corner and pa_core extracted, a whole signoff run holds
74 transmit, 9 enable, 21 testmode and 5 function runs and one planted fault. On a clean clone
with eight cores, the spec check of ``signoff run signoff/jewpa.toml`` took 37 minutes and the
whole ``make signoff``, with the stage configuration running beside it, 39.5 minutes. The whole
``.ci/run`` on a clean clone then took 41.9 minutes of wall time, and 44.1 minutes on the next
commit, with the same figures (all 2026-12-20).

The model bench then added five runs of 3.8 to 5.6 CPU minutes each, and the second fault a clean
and a planted set of five transmit runs each. ``.ci/run`` on a clean clone of commit 118a4f8
passed with both configurations at SIGNOFF PASS and the same figures as the model bench runs
above. It took 103 minutes of wall time, but the long sweeps were running beside it with a load
average near 20 on eight cores, so that time says little about an idle machine. From the CPU
added, we expect about 50 minutes there.

**CPU of the whole run, 2026-12-21.** ``.ci/run`` on a clean clone of commit f055358 took 413
minutes of user time and 67 minutes of wall time, and ended with SIGNOFF OPEN (jewpa, only
device_voltage_rail failing, which stands in ``signoff/pending``) and SIGNOFF PASS (pa_core). A
mismatch sweep ran beside it at lower priority for its last 33 minutes, so the wall time is longer
than on an idle machine. The CPU of every ngspice process, read from ``/proc`` every half second
during the run and summed by bench (scratch script ``cpumon``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU
     - Per run
   * - transmit
     - 91
     - 227 min
     - 2.5 min
   * - testmode
     - 21
     - 67 min
     - 3.2 min
   * - enable
     - 9
     - 42 min
     - 4.7 min
   * - model (five decks a corner)
     - 5 corners
     - 36 min
     - 7.3 min
   * - function
     - 5
     - 16 min
     - 3.1 min
   * - planted faults (5 transmit, 1 function)
     - 6
     - 16 min
     - 2.6 min
   * - pa_core's stage
     - 5
     - 4 min
     - 0.8 min

That is 408 minutes of ngspice against the 320 allowed. The trapezoidal rule took a quarter off
every bench, and the enable bench's main run lost 32 of its 160 periods, but the transmit bench grew from 76 to 100 periods to read a settled stage (Settled
stage above), and it holds more than half of the total. The runs the rows ask for are fixed by the
limits (91 transmit runs, five of which repeat a corner's own cell under a row that names it). What
is left is the stage's settling: with C_B and MP1's gate settled within a few periods, 8 periods a
quadrant would do and the transmit bench would take about half its time. This stands in
``signoff/pending``.

``.ci/run`` on a clean clone of commit dd12948 (the same netlist, documents changed only), with no
other run of the project beside it, took 260 minutes of user time and 38 minutes of wall time on
2026-12-21, with the same results and the same runs. The 413 minutes above were measured with the
sweep sharing the machine's eight CPUs, which lengthens each process's CPU time, and the split of
the difference was not measured. The budget is met on a quiet machine and was missed with the sweep
beside it, so the item stays open until the transmit bench is shorter.

**Stress over every device.** The enable bench takes the rail stress over every MOS below Xdut that
no device line describes, 164 of the 231 devices with pa_core extracted. ``jewpa/netlist.py``
lists them from the deck as run, with its cells and pa_core's extracted netlist, so a device added
later is counted with no edit of the bench. A device line describes every finger that has its gate
and bulk and its drain and source in either order. The deck runs the lister through ``shell``
before its first transient and sources the list of 97 nets that it writes. Note that ``reset``
drops every ``save`` made in the control block while the ``.save`` line stays, so each stressed
run saves the list again after its reset. The post lists the devices again from the same deck and
refuses the run if the two lists differ, if a net is missing from a run's data, or if a device
line describes no device.

The stressed runs thus save 97 nets in place of 35, and every run is written as an ngspice binary
raw file in place of wrdata text. Binary is the cheaper form. The main run at tt (101 vectors of
53,340 points) was loaded into ngspice and written three times in each form, and read three times
by the post's reader:

.. list-table::
   :header-rows: 1

   * - Form
     - Main run on disk
     - CPU to write
     - CPU to read
   * - wrdata text, 10 digits
     - 98.0 MB
     - 2.8 to 3.9 s
     - 2.0 to 2.4 s
   * - binary raw
     - 43.5 MB
     - 0.5 to 0.6 s
     - 0.2 to 0.4 s

The five runs take 49.5 MB at tt (about 50 MB at every corner), against 42.9 MB of text before
with the shorter list.

The CPU of each run was read from ``/proc`` before and after each transient, with the old and new
decks at tt running side by side on a loaded machine (scratch runs ``cpu/before`` and
``cpu/after``):

.. list-table::
   :header-rows: 1

   * - Run
     - Old deck
     - New deck
   * - connect
     - 8.6 s
     - 8.2 s
   * - rise_low
     - 22.6 s
     - 23.2 s
   * - rise_high
     - 22.8 s
     - 23.4 s
   * - reference
     - 114.1 s
     - 116.1 s
   * - main
     - 678.9 s
     - 696.3 s
   * - writing the five runs
     - 1.7 s
     - 0.7 s

The new main run took 2.6 % more, and the reference run, which saves no more than before, 1.8 %
more, so the longer list costs little beside the load. The post takes 0.9 to 1.2 s in place of
2.1 s, the netlist included.

- ngspice's ``rusage`` prints wall time as the analysis time, which differs from CPU on a busy
  machine. The enable bench's CPU figures above were read from ``/proc`` instead.
- ngspice never steps further than the tstep of ``tran``. With 2 ps the transmit run stepped at 1.9
  ps everywhere and took 227 s of CPU; with 20 ps the truncation error sets the step and the run
  takes 50 s (scratch runs ``tx_tt`` and ``tx_tt3``).
- ngspice's ``echo`` writes six significant digits, which puts a window bound up to 0.5 ps off at
  100 ns. Windows and intervals are therefore written in whole LO periods.
- A ``.csparam`` vector named like a saved node is hidden by that node after the analysis
  (``vbat`` read back the cell's waveform). The decks name such vectors ``cell_volts`` and
  ``rail_volts``.
- The kit's rppd model prints OSDI warnings about vmax on resistors whose ends sit more than a
  volt from the substrate. The model card sets no vmax, so these come from the r3_cmc default;
  they do not stop a run.
