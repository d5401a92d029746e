# Jewpa

Jewpa is an inductorless 915 MHz binary-FSK transmit macro in IHP SG13G2 for a wireless sensor node
on a 1.55 V silver-oxide cell. A digital single-sideband modulator turns a quadrature LO and a
quadrature 190 kHz deviation tone into one 50 % duty square wave at f_LO + f (TX high) or
f_LO - f (TX low). A cascoded push-pull stage on the cell drives the pad through a DC block with a
source resistance of 29 to 59 ohm over the corners and both edges (static, extracted, see the
layout section), so the pad swings about half the cell into 50 ohm with no inductor. For
production test, a peak detector read against a replica gives a DC reading of the output power.

```
LO_IP LO_IN LO_QP LO_QN                          VBAT --[pa_bias]-- VCASN, VCASP, VCLAMP
  |     |     |     |                                                   |
[lo_buffer x4]--lines--+                                                v
                       v
DEV_I DEV_Q TX --[dev_buffer]--DI,DIB,DQP,DQPB-->[xor_rf x4]--A,AB,B,BB-->[setreset_latch]--Y-->[pa_driver]--NPRE,PPRE-->[pa_core]--> RFOUT
                                                                                                                       |
EN gates lo_buffer and pa_driver; MP1's gate is clamped               TEST: [detector] and replica on RFOUT --> TDET, TREF
```

The datasheet, with each block's topology, the states and their currents, the characteristics
over corners and mismatch and the main plots, is `doc/datasheet.rst`.

The circuit is hand-written SPICE in `circuit/`, one block a file, on sg13_lv_nmos, sg13_lv_pmos,
rppd and cap_cmim only. Device sizes come from the project's own tables in `tables/`. The design
choices and every failure met on the way are in `doc/design_notes.rst`, and the review of the plan
in `doc/design_review.rst`.

## Results

The whole-macro figures come from `.ci/run` on a clean clone of 2026-12-21 (commit f055358,
`signoff run signoff/jewpa.toml`, kind models, trapezoidal rule at reltol 3e-4). In every
whole-macro bench the output stage, pa_core, is simulated extracted from its layout with
capacitance, and every other block is its schematic netlist with estimated wire loads. The corners
are those of `signoff/jewpa.limits.toml`, and the mismatch rows use the kit's mismatch models with
fixed seeds. The run ends SIGNOFF OPEN: every row is met but device_voltage_rail, which stands in
`signoff/pending`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| power | at least -4 dBm, 1.2 V cell | -0.32 dBm | ss_cold | met |
| power_mismatch | at least -4 dBm, 1.2 V cell | -0.39 dBm | ss_cold, 4 samples | met |
| harmonic2 | at most -25 dBc | -30.0 dBc | ss_cold (tt -37.8) | met |
| harmonic2_mismatch | at most -25 dBc | -26.1 dBc | ss_cold, 12 samples at each of 5 corners | met |
| harmonic2_cell_range | at most -25 dBc | -29.6 dBc | ss_cold, 1.55 V cell | met |
| harmonic2_mismatch_low_cell | at most -25 dBc | -26.3 dBc | sf_hot, 1.2 V cell, 12 samples | met |
| efficiency | at least 25 % | 32.0 % | tt, 1.5 V cell | met |
| efficiency_stretch | at least 32 % (stretch) | 32.0 % | tt, 1.5 V cell | met |
| supply | at most 10 mA | 8.56 mA | tt, 1.5 V cell | met |
| enable | at most 300 ns | 2.19 ns | every corner | met |
| enable_mismatch | at most 300 ns | 2.19 ns | ss_cold, 4 samples | met |
| device_voltage | at most 1.32 V | 1.292 V | ff_hot, MN1 gate to source | met |
| device_voltage_rail | at most 1.32 V | 1.436 V | fs_cold, pa_driver XMN0 | missed, pending |
| testmode | at most 2 dB | 0.65 dB | ss_cold | met |
| testmode_mismatch | at most 2 dB | 0.82 dB | ss_cold and ff_hot, 8 samples each | met |
| function_typical | at most 30 deg | 0.10 deg | tt | met |
| function | at most 30 deg | 0.56 deg | ss_cold | met |
| model_agreement | at most 0.5 dB | 0.09 dB | sf_hot | met |
| image | at most -20 dBc (stretch) | -85.8 dBc | ss_cold, model | met |

At tt with a 1.5 V cell the pad power is +4.66 dBm and H2 -37.8 dBc, and the currents are 4.45
mA from the cell, 2.06 mA on VDRV and 2.06 mA on VDD (same run). H2 of the worst quadrant, nominal
at both ends of the cell range (same run), and the worst of 12 mismatch samples at each corner's
own cell:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Nominal, 1.2 V cell | -37.2 dBc | -30.0 dBc | -31.1 dBc | -30.2 dBc | -30.6 dBc |
| Nominal, 1.55 V cell | -37.8 dBc | -29.6 dBc | -32.8 dBc | -34.0 dBc | -37.4 dBc |
| Worst of 12 samples, own cell | -30.7 dBc | -26.1 dBc | -28.9 dBc | -28.1 dBc | -29.0 dBc |

The transmit bench reads each deviation quadrant where the stage has settled, 36 LO periods after
EN for the first and 20 after its step for the others; `make settled` compares every quadrant
with quadrants of 114 periods at every corner and both ends of the cell range. The longer mismatch
sweep (transmit part of `make sweep-mismatch`, 30 samples at every corner at both ends of the cell
range, 2026-12-21) is summarised in the datasheet and listed sample by sample in the design notes.
It found one sample over -25 dBc: sample 23 at ss_cold, -24.70 dBc with a 1.2 V cell and -24.19 dBc
with a 1.55 V cell (nominal -30.0 and -29.6 dBc). No locked row takes it, and it stands in
`signoff/pending`.

The specification allows no device more than 1.32 V. The row device_voltage covers the devices
that can reach the cell or the pad, which the enable bench names. The row device_voltage_rail
covers every other MOS of the macro, which the bench lists from its own simulated netlist, so that
a device added later is counted with no edit of the bench. It reads 1.436 V at fs_cold and 1.409 V
at ff_hot (pa_driver XMN0, YB kicked over the 1.3 V rail after EN rises), 1.332 V at tt (pa_driver
XMN1 as EN falls), 1.259 V at ss_cold and 1.216 V at sf_hot. In the design notes' runs of the
netlist before the latest driver changes, over 80 devices of the LO buffers, XOR gates, latch and
drivers exceeded 1.31 V at each of fs_cold and ff_hot. The design notes give the cause and the
changes tried. This stands open in `signoff/pending`.

`.ci/run` took 413 CPU minutes of user time and 67 minutes of wall time in that run (with a sweep at
lower priority beside it for half of it), over the 320 CPU minutes aimed for; the transmit bench
holds 227 of them. On a clean clone of commit dd12948 (same netlist, 2026-12-21) with no other run
beside it, it took 260 CPU minutes and 38 minutes of wall time. The design notes give the CPU of
each bench, and `signoff/pending` the item.

The model (`jewpa/model.py`) builds the pad's spectrum over a whole 190 kHz deviation period from
each quadrant's phasors, with parameters that its bench (`model`, decks in `bench/model/`) takes
from block simulations of the modulator, the stage and the pad at the same corner. Against the
transistor-level transmit deck that the same bench runs (pa_core extracted), its power agrees
within 0.05 to 0.09 dB and its H2 within 1.1 dB at the five corners (bench `model` in the signoff
run above). It puts the image at -86 dBc or lower, the staircase spurs at -9.5 and -14 dBc, and
the edge jitter of the LO path at 68 to 105 fs, an estimate from .noise because ngspice has no
periodic noise analysis. The design notes give the method and the second planted fault, a slow LO
line, which harmonic2 catches and which moves the model's image.

The rows still unmet, and the parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout

![pa_core layout](doc/pa_core_layout.png)

The output stage, `pa_core`, is drawn by `layout/pa_core.py` from the kit's cells (188.4 x 120.9
um). C_C sits at the top left and the four units of C_B in a square on the right. The stack, R_S,
the gate bias resistor and the clamp lie under C_C, and the drivers reach out to its left. The stack is
two diffusion rows mirrored about the drain, MN1 with MN2 below and MP1 with MP2 above, so that
the stack current crosses XN and XP in the diffusion. R_S stands beside it in four parallel
pieces. The last drivers and their pre-drivers are drawn from a table at the top of the script,
between a VSS rail and a VDRV rail of their own. The design notes describe the floorplan and what
the drawn wiring costs.

Its own configuration, `signoff/pa_core.toml`, checks DRC, LVS and one row on the stage extracted
with wiring resistance and capacitance, fed by its own driver chains and bias (bench `stage`), and
plants one layout fault (a missing via array at R_S), which LVS must catch. From the signoff run
on a clean clone of 2026-12-21, at a 1.2 V cell, extracted:

| Corner | stage_power | Up / down resistance | Return loss |
|---|---|---|---|
| tt | 1.82 dBm | 41.2 / 32.7 ohm | 14.9 dB |
| ss_cold | -0.04 dBm (worst) | 58.9 / 36.8 ohm | 20.8 dB |
| ff_hot | 2.61 dBm | 32.0 / 32.5 ohm | 12.4 dB |
| sf_hot | 1.44 dBm | 39.9 / 39.3 ohm | 16.4 dB |
| fs_cold | 1.74 dBm | 43.0 / 28.9 ohm | 14.4 dB |

The limit of stage_power is at least -4 dBm. The resistances are taken with a 2 mA test current at
the R_S end while the driver input is held high, then low. The return loss is that of the mean of
the two in series with C_B (20 pF, -8.7 ohm at 915 MHz) against 50 ohm, so it describes the match
that the module sees only as far as a switching source has one.

## Use

| Port | Dir | Description |
|---|---|---|
| LO_IP, LO_IN, LO_QP, LO_QN | in | 915 MHz quadrature LO, rail to rail on VDD, LO_Q lagging LO_I by 90 deg |
| DEV_I, DEV_Q | in | 190 kHz quadrature deviation tone, DEV_Q lagging DEV_I by 90 deg |
| TX | in | data: high selects f_LO + f |
| EN | in | transmit enable |
| TEST | in | routes the detector and its replica to TDET and TREF |
| RFOUT | out | into 50 ohm, AC coupled inside |
| TDET, TREF | out | the reading is V(TDET) - V(TREF) |
| VBAT | supply | cell, 1.2 to 1.55 V, stack and its bias |
| VDRV | supply | internal rail, 1.1 to 1.3 V, rising from 0 in 10 ns or more, output drivers only |
| VDD | supply | internal rail, 1.1 to 1.3 V, rising from 0 in 10 ns or more, buffers, modulator and detector |
| VSS | ground | |

The macro has no synthesised logic. The modulator's gates sit in the RF path and are timed to a
few picoseconds, so they are transistor circuits, and the logic checks of a digital block (a reset
test in Icarus, the OpenROAD flow, a logic fault) do not apply.

## Set-up

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 and `signoff`, the sign-off command installed on the machine. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list.

The main job runs the transmit bench at tt and prints the output power, the second harmonic, the
efficiency and the currents:

    make transmit

The tests are the unit tests of the measurement code, `signoff run` on every configuration in
`signoff/`, and a print of `signoff/pending`:

    make test

`.ci/run` installs what these use and then runs `make test`. Other targets are `make tables` (the
device tables), `make settled` (the transmit bench at every corner and both ends of the cell
range against the same runs with quadrants of 114 LO periods), `make sweep-mismatch` (every mismatch
row at every corner, transmit with 30 samples at both ends of the cell range,
enable and testmode with 8, many CPU hours), `make sweep-supply` (transmit at tt over the cell's range
at -20, 27 and 85 C), both with tables under `build/sweep/`, `make testmode-fit` (the test-mode curve,
`tables/testmode_curve.csv`), `make crossed` (every block bench and the transmit bench at corners
that cross process, temperature, rails and passives), `make plot-runs` and `make plots` (the
datasheet's runs at tt and its plots), `make layout` (`build/gds/pa_core.gds`) and `make layout-png`
(`doc/pa_core_layout.png`). The layout is built in a venv made from `$PYTHON_EXE`, the Python that
holds KLayout's module, with gdstk from PyPI.
