# almond-drive

almond-drive is the op-amp behind the ADC input and DAC output pins of a SKY130
microcontroller. A PMOS-input folded cascode (pfet_01v8_lvt pair) drives a
common-source push-pull output through a Monticelli floating class-AB control,
and two Miller capacitors with nulling resistors set the dominant pole. It gives
more than 80 dB of loaded open-loop gain and 8 MHz of unity-gain bandwidth, and
swings to within 0.2 V of either rail into 5 pF in parallel with 20 kOhm. The
input common mode is always 0.6 V.

```
  ibias                   pbias pcasc ncasc nbias
    │   ┌─────────────┐   │
    └───┤ almond_bias ├───┴──────────┬─────────────────────┐
        └─────────────┘              │                     │
                              ┌──────┴──────┐  tl, ml  ┌───┴────────────┐
  inp ────────────────────────┤ almond_fold ├──────────┤ almond_classab │
  inn ────────────────────────┤             │          │ floating pair  │
                              └──┬───────┬──┘          └──┬──────────┬──┘
                                 │ gp    │ gn             │ gp       │ gn
                                 └───────┼────────────────┘          │
                                         └───────────────────────────┤
                              ┌──────────────────┐  gp, gn           │
                              │  almond_output   ├───────────────────┘
                              │ MPO and MNO, lvt ├──────────────┬────────── out
                              └──────────────────┘              │
                              ┌──────────────────┐  gp, gn      │
                              │  almond_miller   ├──────────────┘
                              │ Rz + Cc per side │
                              └──────────────────┘
```

## Blocks

| Cell | Function | Ports |
|---|---|---|
| almond_bias | wide-swing cascode bias from the 10 uA reference | vdd vss ibias pbias pcasc ncasc nbias |
| almond_fold | input pair, tail, top sources, cascodes and NMOS mirror | vdd vss inp inn pbias pcasc ncasc gp gn tl ml |
| almond_classab | floating class-AB pair, its replica and both translinear loops | vdd vss gp gn tl ml pbias nbias |
| almond_output | common-source output pair | vdd vss gp gn out |
| almond_miller | two 1.8 pF MIM capacitors with 1.6 kOhm nulling resistors | gp gn out vss |
| almond_drive | top cell, the one the layout is compared with; almond_drive_wires.spice adds estimated wire loads for schematic runs | vdd vss ibias inp inn out |

Each cell is a hand-written SPICE subcircuit in cells/, with the reason for each
size beside the device.

## Results at typical

Figures from `signoff run signoff/almond.toml` on the schematic, as `make
corners` runs it (no layout is drawn yet), at tt, 1.8 V, 27 C, except THD at
1.62 V. The worst corner is the worst of the five corners of the same run.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| loaded open-loop gain | at least 80 dB | 95.0 dB | 88.2 dB | ff_hot |
| loaded gain, out 0.2 V from either rail | at least 80 dB | 89.2 dB | 80.1 dB | ff_hot |
| unity-gain bandwidth | at least 8 MHz | 16.5 MHz | 13.6 MHz | ss_hot |
| phase margin, follower | at least 55 deg | 69.4 deg | 63.1 deg | ff_hot |
| THD, 10 kHz, 1.2 Vpp, 1.62 V | at most -70 dBc | -100.7 dBc | -95.6 dBc | ff_hot |
| slew rate, rising | at least 10 V/us | 16.9 V/us | 14.8 V/us | ss_hot |
| slew rate, falling | at least 10 V/us | 15.2 V/us | 13.1 V/us | ss_hot |
| offset sigma, 30 samples | at most 2 mV | 1.39 mV | | tt only |
| quiescent power | at most 1.1 mW | 0.83 mW | | tt only |
| 0.1% settling, 0.5 V step | at most 1000 ns | 101 ns | 124 ns | ss_hot |
| start-up | at most 10 us | 0.86 us | 1.13 us | ss_cold |
| input noise at 100 kHz (stretch) | at most 25 nV/rtHz | 49.1 nV/rtHz | 54.0 nV/rtHz | ff_hot, missed |
| THD at typical (stretch) | at most -80 dBc | -100.7 dBc | | tt only |
| model against transistors, settling | at most 15% | not built | | |

The 200-sample mismatch run of make mc gives an offset sigma of 1.52 mV at tt.
At the crossings outside CI every row holds except the loaded gain with out
0.2 V from the rail at fs, 1.62 V, 85 C (78.5 dB), which signoff/pending lists.
doc/corners.rst and doc/mc.rst hold every figure of those runs.

## Layout

layout/almond_drive.py draws the whole core, bias generator included, into
build/gds/almond_drive.gds. It reads each device's size from cells/, has the
kit's Magic generators draw each distinct device once (layout/devices.tcl), and
places and wires them by coordinate. Each row of devices has a channel of
metal-4 tracks above it, one a net, that the terminals reach on metal 3, and
nets that span rows join on metal-5 trunks.

| Group | Drawing |
|---|---|
| input pair | four rows of 5 um fingers in a common-centroid pattern, a dummy at each row end, one n-well on the tail |
| top sources, mirror | interdigitated two-finger units in shared diffusion, a dummy at each end |
| Miller capacitors | two arrays of four 15 x 15 um units side by side |
| nulling resistors | XRP and XRN side by side between two dummies |
| class-AB PMOS | each in its own n-well on its source |
| every device | its own guard ring, n-tap on the well's net or p-tap on vss |

![layout](doc/plots/layout.png)

Figures from `signoff run signoff/almond_core.toml` on the extracted layout.

| Check | Result |
|---|---|
| DRC, KLayout and Magic decks | no errors |
| LVS | matched |
| core area | 48,493 um2 (202.6 um x 239.4 um) |
| phase margin, follower | 65.9 deg at tt, 60.8 deg at ff_hot (worst), at least 55 |
| planted missing via on XRP | caught by LVS |

## Setting up and running

The project needs ngspice, OpenVAF, Magic, the SKY130 kit under `$PDK_ROOT` and
`signoff`, the sign-off command installed on the design machines. signoff judges
every row of the specification at every corner. Only a last line of
`SIGNOFF PASS` is signed off. While items stay in signoff/pending, the last line
reads `SIGNOFF OPEN`.

```
make typ      # every bench at tt through signoff sim
make check    # tests, the THD floor, then signoff run on every configuration
```

Both commands create a Python venv in .venv from requirements.txt first.
`bash .ci/run` installs any missing system package, checks the tools and runs
`make check`.

| Target | What it does |
|---|---|
| make typ | every bench at the typical corner, one at a time |
| make test | the measurement and sizing tests (pytest) |
| make thd-floor | the THD bench on an ideal linear amplifier, which must read below -95 dBc |
| make check | make test, make thd-floor, make layout, then signoff run, then prints signoff/pending |
| make gmid | gm/ID, gm/gds and fT tables of the four MOS types at every corner, in build/gmid |
| make size | the cells' sizes against the plan's budgets at every corner, from the gmid tables (CL=5p GBW=12e6) |
| make corners | signoff run of every bench at the five corners, then the crossings outside CI (sweeps/crossings.toml), written to doc/corners.rst. It fails while a run fails, after writing the report |
| make mc | 200 mismatch samples of the offset bench at tt and 30 of follower and oppoint at ss_cold and ff_hot, written to doc/mc.rst with an offset histogram |
| make layout | build/gds/almond_drive.gds from the script, the Tcl file and cells/*.spice |
| make layout-png | doc/plots/layout.png from that GDS, with KLayout |
| make pex | make layout, signoff extract and run on signoff/almond_core.toml, then the area, the wiring capacitance of each net against its estimate, and the phase margin at each corner |

## Benches

The benches are plain ngspice decks in benches/. Most use benches/standard.spice,
the inverting gain of -1 from two 20 kOhm res_high_po resistors, driven through
1 kOhm and loaded with 5 pF in parallel with 20 kOhm. THD, slew and settling are
measured by almond/measure.py from wrdata files, as the benches' post scripts.

| Bench | Figures |
|---|---|
| openloop | gain_db, ugb_mhz |
| follower | pm_deg by Tian's two-injection method |
| step | slew_rise_v_us, slew_fall_v_us, settle_ns |
| thd | thd_dbc, and the output devices' saturation margins and second-stage gain at both peaks |
| offset | offset_mv, one mismatch sample a run |
| power | power_mw, startup_us |
| noise | noise_nv |
| oppoint | sat_margin_mv, iq_n_ua, iq_p_ua, tl_gp_mv |
| swing | gain_swing_db, the loaded gain with out 0.2 V from either rail, and both ends |
| tail | tail_error_pct |

doc/design_notes.rst keeps the failures met during the design and
doc/design_review.rst the review of the plan with the run that covers each case.
