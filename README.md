# almond-drive

almond-drive is the op-amp behind the ADC input and DAC output pins of a SKY130
microcontroller. A PMOS-input folded cascode (pfet_01v8_lvt pair) drives a
common-source push-pull output through a Monticelli floating class-AB control,
and two Miller capacitors with nulling resistors set the dominant pole. It gives
more than 80 dB of loaded open-loop gain and 8 MHz of unity-gain bandwidth, and
swings to within 0.2 V of either rail into 5 pF in parallel with 20 kOhm. The
input common mode is 0.6 V in the standalone amplifier, while the follower and
PGA modes of almond_pga carry the signal on inp from 0.1 to 0.62 V. A power-down
pin, pd, turns every branch off and leaves out high-impedance, and the core
holds itself off while no reference flows into ibias.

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
                              ┌──────────────────┐
  pd ─────────────────────────┤    almond_pd     ├── clamps on ibias, the bias
                              │ hold and clamps  │   lines, gp, gn, vbpab, vbnab
                              └──────────────────┘   and FP's drain switch
```

almond_pga holds the core and almond_gain, joined at the core's inverting input,
ninn. The mode code on m2, m1 and m0 chooses what ninn sees. In gain G, out =
vbot + G (inp - vbot).

```
  inp, ibias, pd ───────────────┐
                         ┌──────┴───────┐
                 ninn    │ almond_drive ├───────────────┬────── out
              ┌──────────┤ inn          │               │
              │          └──────────────┘               │
              │  ┌──────────────────────────────────────┴──┐
              └──┤ almond_gain                             │
  inn ───────────┤ 16 R_u ladder from out down to its foot │
  m2 m1 m0 ──────┤ a current switch from the foot to vbot, │
  pd ────────────┤ one tap switch a mode, the decoder, and │
  vbot ──────────┤ XCF from out to ninn                    │
                 └─────────────────────────────────────────┘
```

| m2 m1 m0 | Mode | ninn joined to |
|---|---|---|
| 000 | standalone (misses the slew row, see XCF in the datasheet) | the inn pin |
| 001 | follower | out |
| 010, 011, 100, 101 | gain 2, 4, 8, 16 about vbot | the tap 8, 4, 2 or 1 units above the ladder's foot |
| 110, 111 | standalone, as 000 (misses the slew row, see XCF in the datasheet) | the inn pin |

## Blocks

| Cell | Function | Ports |
|---|---|---|
| almond_bias | wide-swing cascode bias from the 10 uA reference, with a MOS capacitor that holds ncasc still while the output slews | vdd vss ibias pbias pcasc ncasc nbias |
| almond_fold | input pair, tail, top sources, cascodes and NMOS mirror, the mirror degenerated with res_high_po | vdd vss inp inn pbias pcasc ncasc gp gn tl ml |
| almond_classab | floating class-AB pair, its replica and both translinear loops, with the floating pair's gates and FP's drain brought out for the power-down switches | vdd vss gp gn tl ml pbias nbias vbpab vbnab fpd |
| almond_output | common-source output pair | vdd vss gp gn out |
| almond_miller | two 1.8 pF MIM capacitors with 2.6 kOhm nulling resistors | gp gn out vss |
| almond_pd | the pd logic, the no-reference hold, the clamps, the switch in FP's drain and a start-up boost on pbias and pcasc | vdd vss pd ibias pbias pcasc ncasc nbias gp gn vbpab vbnab fpd |
| almond_drive | top cell, the one the layout is compared with; almond_drive_wires.spice adds estimated wire loads for schematic runs | vdd vss ibias inp inn out pd |
| almond_gain | the PGA's ladder of 16 res_high_po units, each two strings of two 10 x 30 um elements, the current switch, the tap switches, XCF and the mode decoder | vdd vss pd m2 m1 m0 out vbot inn ninn |
| almond_pga | top of the PGA mode, almond_drive and almond_gain joined at ninn | vdd vss ibias inp inn out pd m2 m1 m0 vbot |

Each cell is a hand-written SPICE subcircuit in cells/, with the reason for each
size beside the device.

## Results

Figures from `make corners` at the commit that doc/corners.rst names. The
extracted column is `signoff run signoff/almond.toml`, which simulates the
netlist that Magic extracts from the drawn core. The schematic column is the
same rows run by sweeps/schematic.toml on the schematic with estimated wire
loads. Typical is tt, 1.8 V, 27 C, and THD is at 1.62 V. The worst corner is
the worst of the five corners, the same corner on both netlists.

| Row | Limit | Typical, schematic | Typical, extracted | Worst, schematic | Worst, extracted | Worst at |
|---|---|---|---|---|---|---|
| loaded open-loop gain | at least 80 dB | 99.9 dB | 99.9 dB | 91.1 dB | 91.0 dB | ff_hot |
| loaded gain, out 0.2 V from either rail | at least 80 dB | 94.5 dB | 94.4 dB | 83.1 dB | 83.0 dB | ff_hot |
| unity-gain bandwidth | at least 8 MHz | 17.0 MHz | 15.9 MHz | 14.1 MHz | 13.2 MHz | ss_hot |
| phase margin, follower | at least 55 deg | 73.6 deg | 72.3 deg | 65.3 deg | 64.5 deg | ff_hot |
| THD, 10 kHz, 1.2 Vpp, 1.62 V | at most -70 dBc | -100.7 dBc | -99.8 dBc | -95.1 dBc | -94.2 dBc | ff_hot |
| slew rate, rising | at least 10 V/us | 20.0 V/us | 19.1 V/us | 17.4 V/us | 16.5 V/us | ss_hot |
| slew rate, falling | at least 10 V/us | 15.9 V/us | 14.7 V/us | 13.8 V/us | 12.8 V/us | ss_hot |
| offset sigma, 30 samples | at most 2 mV | 0.87 mV | 1.02 mV | | | tt only |
| quiescent power | at most 1.1 mW | 0.83 mW | 0.83 mW | | | tt only |
| 0.1% settling, 0.5 V step | at most 1000 ns | 87 ns | 97 ns | 119 ns | 120 ns | ss_hot |
| start-up | at most 10 us | 1.13 us | 1.07 us | 1.45 us | 1.39 us | ss_cold |
| input noise at 100 kHz (stretch) | at most 25 nV/rtHz | 29.7 nV/rtHz | 30.0 nV/rtHz | 35.7 nV/rtHz | 36.1 nV/rtHz | ff_hot, missed |
| THD at typical (stretch) | at most -80 dBc | -100.7 dBc | -99.8 dBc | | | tt only |
| ncasc kick in the 0.5 V step (ours) | at most 10 mV | 8.9 mV | 8.6 mV | 9.4 mV | 9.1 mV | ff_hot |
| model against extracted, 0.1% settling time | at most 15% | | 1.9% | | 8.2% | ss_cold |
| model against extracted, slew (ours) | at most 10% | | 2.5% | | 5.7% | ss_cold |
| model against extracted, THD at 1.62 V (ours) | at most 6 dB | | 3.09 dB | | 5.05 dB | ss_cold |
| model's unity-gain bandwidth (ours) | at least 8 MHz | | 16.0 MHz | | | tt only |
| supply current with pd high (ours) | at most 1 uA | 0.19 uA | 0.21 uA | 0.44 uA | 0.47 uA | ff_hot |
| current into out with pd high (ours) | at most 1 uA | 0.0012 uA | 0.0012 uA | 0.31 uA | 0.31 uA | ff_hot |
| wake-up from pd falling (ours) | at most 5 us | 2.06 us | 3.05 us | 2.33 us | 3.36 us | ss_cold |
| supply current with pd low and no reference (ours) | at most 600 uA | 0.0014 uA | 0.0016 uA | 0.31 uA | 0.32 uA | ff_hot |
| wake-up from the reference arriving (ours) | at most 5 us | 2.05 us | 3.06 us | 2.32 us | 3.36 us | ss_cold |
| model against extracted, wake-up (ours) | at most 20% | | 0.04% | | | tt only |
| PGA gain error, gains 2 to 16 (ours) | at most 0.2% | | 0.036% | | 0.081% | ff_hot |
| PGA gain sigma at gain 16, 30 samples (ours) | at most 0.1% | | 0.064% | | | tt only |
| PGA phase margin, follower and gains 2 to 16 (ours) | at least 55 deg | | 70.5 deg | | 63.0 deg | ff_hot |
| PGA bandwidth at gain 16 (ours) | at least 0.5 MHz | | 0.85 MHz | | 0.67 MHz | ss_hot |
| PGA 0.1% settling, 0.5 V step at gain 16 (ours) | at most 2 us | | 1.30 us | | 1.65 us | ss_hot |
| PGA mode change to out within 0.5 mV (ours) | at most 3 us | | 1.30 us | | 1.59 us | ss_hot |
| PGA power at gain 2 (ours) | at most 1.1 mW | | 0.867 mW | | | tt only |
| almond_pga's supply current with pd high (ours) | at most 1 uA | | 0.49 uA | | 0.67 uA | ff_hot |
| current into almond_pga's out with pd high (ours) | at most 1 uA | | 0.0078 uA | | 0.28 uA | ff_hot |
| model against extracted, PGA bandwidth at gain 16 (ours) | within 10% | | 0.10% | | | tt only |

The slew rate rows read the steepest rate of each edge over any 10% of the step
between its 10% and 90% points. The start-up row reads from vdd at 90% of a 1 us
ramp to out within 1% of its final value.

The PGA rows run almond_pga with both leaves extracted, in signoff/almond.toml
only, so their schematic columns stay empty.

The model rows compare model/almond_drive.va, fitted at each corner by the
model bench, with the extracted transistors in the same decks, and come from
`signoff run signoff/almond.toml`. doc/design_notes.rst records how the model
came to meet them.
doc/datasheet.md, made by `make datasheet` from the template
doc/datasheet.md.j2, collects every figure with its netlist and run.

The 200-sample mismatch run of make mc gives an offset sigma of 0.99 mV at tt
on the extracted core, where the first cut read 1.56 mV, and make size predicts
1.09 mV from its budget by device, 10% above the run. The mirror's
degeneration and the larger input pair brought it down (doc/design_notes.rst).
The noise stretch row stays open at 30.0 nV/rtHz at tt and 36.1 at ff_hot on
the extracted core, mostly from the mirror's two devices at 15.8 nV/rtHz each,
with three recorded attempts in the design notes (signoff/pending). The
device-level rows of signoff/almond_schematic.toml (saturation margins, output
quiescent current, replica drain, tail current and the output devices at the
THD peaks) hold at every corner on the schematic. At the eight crossings
outside CI every row holds. The least follower margin there is 60.2 degrees at
ss, 1.62 V, -40 C with res and cap low, and the closest other rows are the
replica drain (tl_gp 49.9 mV against 50 mV at sf, 1.62 V, -40 C) and the loaded
gain with out 0.2 V from the rail, 81.8 dB at fs, 1.62 V, 85 C, all on the
schematic. The slowest wake-up there is 2.28 us at fs, 1.62 V, -40 C.
doc/corners.rst and doc/mc.rst hold every figure of those runs.

## Layout

layout/almond_drive.py draws the whole core, bias generator included, into
build/gds/almond_drive.gds. It reads each device's size from cells/, has the
kit's Magic generators draw each distinct device once (layout/devices.tcl), and
places and wires them by coordinate. Each row of devices has a channel of
metal-4 tracks above it, one a net, that the terminals reach on metal 3, and
nets that span rows join on metal-5 trunks. Nets that stay within one row share
a track where they do not overlap. The script stops if a device of cells/ is
left unplaced. Every coordinate is an integer number of nanometres on the 5 nm
grid, so that every Python draws the same core, and the script writes a digest
of the drawn geometry that signoff's rebuilt check compares with the committed
layout/almond_drive.digest.

| Group | Drawing |
|---|---|
| input pair | four rows of 6.25 um fingers in a common-centroid pattern, a dummy at each row end, one n-well on the tail |
| top sources | interdigitated two-finger units in shared diffusion, a dummy at each end |
| mirror | four quarters in a line, XMBO XMBM XMBM XMBO, each five two-finger units in its own diffusion, since the degeneration parts the two sources, with a dummy at each end on its quarter's source |
| mirror degeneration | XRBO1 to XRBO4 and XRBM1 to XRBM4 side by side under the mirror in the order O M M O O M M O, a dummy at each end |
| ncasc bias resistor | XRNA between two dummies, beside XMNA |
| Miller capacitors | two arrays of four 15 x 15 um units side by side |
| nulling resistors | XRP and XRN side by side between two dummies |
| class-AB PMOS | each in its own n-well on its source |
| ncasc capacitor | one four-finger nfet_01v8 in the row of the bias generator's NMOS |
| reference sink and its copies | in the mirror's row, between the mirror and the NMOS cascodes |
| power-down block | its 21 devices in a line in the bottom row, between the class-AB sinks and the Miller network |
| start-up boost | the copy of the pbias branch as a column at the right end of the bias PMOS row, its NMOS beside the reference sinks |
| every device | its own guard ring, n-tap on the well's net or p-tap on vss |

![layout](doc/plots/layout.png)

layout/almond_gain.py draws almond_gain into build/gds/almond_gain.gds the same
way, with the core's placing and wiring helpers, and writes its digest for
layout/almond_gain.digest.

| Group | Drawing |
|---|---|
| ladder | one array of 66 res_high_po elements in a row, every one alike, a dummy on vss at each end. Each unit is drawn C A B D, so that a tap joins four neighbouring heads |
| XCF | at the ladder's top end |
| tap switches | in the row above the ladder, each beside its tap |
| current switch | in the row above the ladder at its foot, the tap switch of t1 after it |
| decoder | its static CMOS in the third row |

![almond_gain layout](doc/plots/layout_gain.png)

Figures from `signoff run signoff/almond_gain.toml` in make corners, on the
extracted block.

| Check | Result |
|---|---|
| DRC | no errors |
| LVS | matched |
| area | 88,761 um2 (723.2 um x 122.7 um) |
| gain_ratio, division at gain 16 against 1/16, at most 0.05% | 0.019% at tt, 0.033% at ff_hot (worst) |
| planted gain-16 tap one unit off (signoff/almond.toml) | caught by pga_gain_error |

Figures from `make pex`, which runs `signoff run signoff/almond_core.toml` on the
extracted layout.

| Check | Result |
|---|---|
| DRC, KLayout and Magic decks | no errors |
| LVS | matched |
| core area | 102,335 um2 (348.7 um x 293.5 um) |
| phase margin, follower | 72.3 deg at tt, 64.5 deg at ff_hot (worst), at least 55 |
| planted missing via on XRP | caught by LVS |

The extracted wiring capacitance is far above the estimates in
cells/almond_drive_wires.spice, 327 fF against 15 fF on gp and 1.6 pF against
30 fF on pbias, because Magic also counts the coupling inside each
multi-finger device. make pex prints the whole table. The schematic
configurations keep the estimates.

## Setting up and running

The project needs ngspice, OpenVAF, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and
`signoff`, the sign-off command installed on the design machines. signoff judges
every row of the specification at every corner. Only a last line of
`SIGNOFF PASS` is signed off. While items stay in signoff/pending, the last line
reads `SIGNOFF OPEN`.

```
make typ      # every bench of the core's two configurations at tt
make check    # tests, the THD floor, then signoff run on every configuration
```

Both commands create a Python venv in .venv from requirements.txt first.
`bash .ci/run` installs any missing system package, checks the tools and runs
`make check`.

| Target | What it does |
|---|---|
| make typ | every bench of signoff/almond.toml and signoff/almond_schematic.toml at the typical corner, the model bench included, into build/typ. The faults, DRC, LVS and the other corners are left to make check |
| make test | the measurement and sizing tests (pytest) |
| make thd-floor | the THD bench on an ideal linear amplifier, which must read below -95 dBc |
| make check | make test, make thd-floor, make layout, the model compiled with OpenVAF, then signoff run on every configuration in signoff/, then prints signoff/pending |
| make gmid | gm/ID, gm/gds and fT tables of the four MOS types at every corner, in build/gmid |
| make size | the cells' sizes against the plan's budgets at every corner, from the gmid tables (CL=5p GBW=12e6), and the offset, noise, phase-margin and supply budgets from the follower's operating point, with the noise set against the noise bench's own listing |
| make corners | make layout, then signoff run of signoff/almond.toml (extracted), sweeps/schematic.toml and signoff/almond_schematic.toml at the five corners, then the crossings outside CI (sweeps/crossings.toml) and signoff/almond_gain.toml, written to doc/corners.rst. It fails while a run fails, after writing the report |
| make mc | make layout, then 200 mismatch samples of the offset bench at tt, 30 of follower (extracted) and oppoint (schematic) at ss_cold and ff_hot, and 200 of pga_sigma at tt (extracted), written to doc/mc.rst with an offset histogram |
| make thd-sweep | make layout, then the thd row at the five corners and the model bench at tt and the thd row's worst corner at 1.62 V, then the fitted model's THD from 0.1 to 1.4 Vpp and 1 kHz to 1 MHz, written to doc/thd_sweep.csv and doc/plots/thd_sweep.png. It fails while a run or a point fails, after writing the record |
| make datasheet | doc/datasheet.md and its plots, the template doc/datasheet.md.j2 filled from the last signoff run of each configuration in signoff/, the wake bench's records at every corner of make corners, the THD map of make thd-sweep, make mc's histogram and the layout picture. A missing run, figure or placeholder fails it, and it then writes nothing |
| make model | build/model/almond_drive.osdi from model/almond_drive.va with OpenVAF, then the model bench at tt |
| make layout | build/gds/almond_drive.gds and build/gds/almond_gain.gds with their digests, from the two scripts, the Tcl file and cells/*.spice. It stops while PDK_ROOT does not hold sky130A |
| make layout-digest | make layout, then copies the digests to layout/, to be committed with a change to a drawing |
| make layout-png | doc/plots/layout.png and doc/plots/layout_gain.png from those GDS files, with the KLayout module of the Python that PYTHON_EXE names. It stops while PYTHON_EXE is unset |
| make pex | make layout, signoff extract and run on signoff/almond_core.toml, then the area, the wiring capacitance of each net against its estimate, and the phase margin at each corner |

## Configurations

| File | Netlist | What it judges |
|---|---|---|
| signoff/almond.toml | extracted core, and the model fitted to it | every row of the specification at its corners, gain_swing, ncasc_kick, the five power-down rows, model_ugb, model_slew, model_thd and model_wake, the narrow bias diode fault, the Miller fault on the transistors and on the model, the missing pair clamps fault, the PGA rows on almond_pga with both leaves extracted, model_pga_bw, and the gain-16 tap drawn one unit off |
| signoff/almond_schematic.toml | schematic with wire loads | rows of our own that read devices by name, which the extracted netlist renumbers |
| signoff/almond_core.toml | extracted core | DRC in both decks, LVS, the follower's phase margin, and the missing via fault |
| signoff/almond_gain.toml | extracted almond_gain | DRC, LVS, the rebuilt digest and gain_ratio, the division ratio at gain 16 on the block alone |
| sweeps/schematic.toml | schematic with wire loads | the rows of signoff/almond.toml, for the schematic column of make corners |
| sweeps/crossings.toml | schematic with wire loads | the shortest bench of each block at eight crossings outside CI |

CI runs the four files in signoff/. make corners runs the two in sweeps/.

## Benches

The benches are plain ngspice decks in benches/. Most use benches/standard.spice,
the inverting gain of -1 from two 20 kOhm res_high_po resistors, driven through
1 kOhm and loaded with 5 pF in parallel with 20 kOhm, with pd tied to vss. The pd
and wake benches use the same network (benches/network.spice) and draw the
reference from its own supply. THD, slew and settling are
measured by almond/measure.py from wrdata files, as the benches' post scripts.

| Bench | Figures |
|---|---|
| openloop | gain_db, ugb_mhz |
| follower | pm_deg by Tian's two-injection method |
| step | slew_rise_v_us, slew_fall_v_us, settle_ns, and ncasc_kick_mv and pcasc_kick_mv, the largest excursion of each cascode bias line from its level before either edge |
| thd | thd_dbc |
| thd_peaks | the output device's saturation margin near its rail and the second-stage gain at both peaks of the thd sine |
| offset | offset_mv, one mismatch sample a run |
| power | power_mw, startup_us |
| noise | noise_nv |
| oppoint | sat_margin_mv, iq_n_ua, iq_p_ua, tl_gp_mv |
| swing | gain_swing_db, the loaded gain with out 0.2 V from either rail, and both ends |
| model | almond/model_bench.py, a command bench. It fits the model to the cell and prints settle_error_pct, slew_error_pct, thd_error_db, the model's ugb_mhz and gain_db, both slews of the model and of the transistors, and the fitted parameters |
| tail | tail_error_pct |
| pd | pd_current_ua, the supply current with pd high 10 us after a supply ramp and 1 us and 10 us after pd rises, reference on and off, the largest; pd_leak_ua, the current into out forced to 0.2 V and to vdd - 0.2 V |
| wake | wake_up_us from pd falling, noref_current_ua with pd low and no reference, noref_wake_us from the reference arriving, each wake to out within 0.5 mV of its final value |

The PGA benches run almond_pga (cells/almond_pga.spice) with inp driven through
1 kOhm, out loaded as in the standard network and inp resting at 0.5 V, vbot
set so that out rests at mid-supply.

| Bench | Figures |
|---|---|
| pga | each gain's error from two DC points, gain16_vbot_least_error_pct with vbot at its least value, pga_power_mw at gain 2 |
| pga_loop | the loop's phase margin broken at ninn by Tian's method in follower mode and at each gain, pga_bw_mhz at gain 16 |
| pga_pd | pd_current_ua and pd_leak_ua on almond_pga at gain 16 with vbot at vss |
| pga_step | settle_ns of a 0.5 V output step at gain 16 to within 0.1% |
| pga_mode | pga_mode_us, from a code change (standalone to gain 16, gain 2 to gain 16) to out within 0.5 mV of its final value |
| pga_sigma | gain16_error_pct, one mismatch sample a run |
| pga_input_range | a .dc of inp in follower mode, Vds - Vdsat of the input pair and its tail over the stated range, and vbot's least value for each gain (schematic) |
| gain_ratio | ratio_error_pct, the division ratio of almond_gain alone at gain 16 against 1/16, r_ladder_ohm and r_unit_ohm, the ladder from out to its foot, and xcf_pf, XCF with its wiring from the charge that a step of out pushes into inn at code 000 |
| model | also almond_pga at gain 16 on the transistors and on model/almond_pga_model.spice, model_pga_bw_error_pct |

doc/design_notes.rst keeps the failures met during the design and
doc/design_review.rst the review of the plan with the run that covers each case.
