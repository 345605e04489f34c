Design review
=============

The plan of almond-drive was reviewed before any circuit was drawn. The
reviewers worked concrete cases through it by hand and reported the faults they
could show. The plan was fixed, and each case below is covered by a bench of
signoff/almond.toml or signoff/almond_schematic.toml, or by a part of the work
that is still to come. Unless a case says otherwise, figures are from ``make
corners`` at the commit that doc/corners.rst names, at the corner named. Rows of
signoff/almond.toml are on the extracted core, with the schematic figure of
sweeps/schematic.toml beside it where the two differ, and the device-level rows
of signoff/almond_schematic.toml are on the schematic with estimated wire loads.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - R1
     - The offset budget used load gm ratios that the headroom rules out, so
       sigma came to 1.9 to 2.1 mV and one seed in three of 30 samples would
       read over 2 mV.
     - blocks offset
     - Pair at 140/1.4, top sources grown (now 3430 um2), mirror at 400 um2,
       Cc of 3.6 pF. Design target 1.6 mV.
     - offset row, 30 samples at tt: 1.36 mV extracted (1.62 mV schematic).
       make mc, 200 samples at tt on the extracted core: 1.35 mV. The same 200
       seeds on the schematic (``signoff sim signoff/almond.toml offset
       --corner tt --samples 200 --schematic``) read 1.46 mV. Those figures
       are from the first cut. With the degenerated mirror and the larger pair
       (design notes), 200 samples on the schematic with wire loads
       (``signoff sim sweeps/schematic.toml offset --corner tt --samples
       200``) read 1.06 mV. make size takes each device's gm at the follower's
       operating point, divides the mirror's share by 1 + gm R and adds the
       degeneration resistors' mismatch. It gives gm ratios of 2.73 (top
       sources) and 4.47 (mirror) at tt and predicts 1.09 mV, 3% above that
       run. The extracted 200-sample run waits for the redrawn layout.
   * - R2
     - At ss_cold, with n-wells on vdd, the PMOS class-AB loop needed 1.75 V of
       1.62 V, the sink fell into triode and the output current fell
       threefold.
     - blocks pm at ss_cold
     - Each PMOS of the loop in its own n-well on its source, in weak
       inversion, with one weak-inversion sink.
     - oppoint bench at every corner. Rows sat_margin (at least 50 mV) and
       iq_out (76 to 176 uA). ss_cold: 75.3 mV and 84.1 uA. make size gives
       the sink 216 mV of room there. pm at ss_cold: 71.4 deg extracted. make
       corners runs the crossings outside CI. At sf, 1.62 V, -40 C the loop
       first missed (-8.1 mV), and a wider floating PMOS now gives 56.6 mV and
       77.9 uA there (design notes).
   * - R3
     - At ss_cold a cascoded tail was crushed, so the tail lost 15% on the
       falling edge and the slews differed.
     - costs slew_fall and ugb margin
     - One pfet_01v8 tail with no cascode, the pair's n-well on its common
       source.
     - step at ss_cold, extracted: 19.4 and 12.4 V/us. tail bench, inn from
       0.35 V to 0.85 V, row tail (at most 5% from 60 uA): 2.5% at ss_cold,
       3.8% at ff_cold (worst).
   * - R4
     - At ff, 85 C, 1.62 V gp sits 0.33 V below vdd, the PMOS cascode falls
       into triode and the gain falls to 60 to 65 dB.
     - blocks gain at a named corner
     - 0.15 V each for the top source and its cascode, and ff_hot as a fifth
       CI corner.
     - Every row runs at ff_hot in CI. The first cut still read 63 dB there;
       see the design notes. Now gain 88.8 dB at ff_hot extracted (89.1 dB
       schematic), and 81.2 dB with out 0.2 V from the rail (row gain_swing,
       81.6 dB schematic). make size, from the cells' sizes and the kit's
       tables, gives the top source and its cascode 102 + 99 mV of saturation
       voltage in the 420 mV under gp at ff_hot, and 78 + 76 mV in 775 mV at
       ss_cold. The mirror and its cascode take 110 + 125 mV of 518 mV under
       gn at ff_hot. At ss_cold the tail takes 78 mV of 274 mV, and the PMOS
       loop sink has 216 mV against the 0.15 V the plan leaves it.
   * - R5
     - The lvt output PMOS at short L has a low Early voltage and 1 um NMOS
       cascodes give too little Rout1, which puts the worst corner on 80 dB.
     - blocks gain margin
     - Output PMOS at L of 0.5 um or more (now 1 um), NMOS cascodes and
       mirror at 2 um.
     - gain at every corner: 88.8 dB or more, extracted. pm at every corner:
       65.0 deg or more (ff_hot), 67.4 deg at ff_cold, extracted. make gmid
       prints gm/gds at
       gm/ID = 10 /V and half the supply across the device. Over the five
       corners pfet_01v8_lvt reads 13 to 15 at 0.35 um, 23 to 25 at 0.5 um, 70
       to 75 at 1 um and 154 to 163 at 2 um, and nfet_01v8 164 to 180 at
       2 um.
   * - R6
     - At the top of the THD swing the output PMOS carries about 210 uA and
       enters triode at ss_hot.
     - costs thd margin at ss_hot and ss_cold
     - Output PMOS sized for the edge of saturation at that peak with a
       second-stage gain above 5, C1 under 1.5 pF. The gate capacitances at
       rest are 0.52 pF (PMOS) and 0.14 pF (NMOS), so C1 is near 0.9 pF with
       the junctions and wires, an estimate from the tt operating point.
     - The thd_peaks bench of signoff/almond_schematic.toml prints the output
       device's margin near its rail and the second-stage gain at both peaks,
       rows peak_sat (at least 0 mV) and peak_a2 (at least 5), at 1.62 V. ss_hot:
       25.2 mV inside saturation and a gain of 9.1, ss_cold 82.1 mV and 15.3,
       ff_hot (worst) 11.6 mV and 8.5. The thd row on the extracted core reads
       -95.6 dBc at ss_hot, -105.0 dBc at ss_cold and -93.8 dBc at ff_hot
       (worst), against -96.5, -105.7 and -94.9 dBc on the schematic.
   * - R7
     - A model without input capacitance settles 30 to 36% away from the
       transistors in the step bench.
     - blocks model_settle
     - Input capacitances fitted at each corner, second pole fitted to the
       open-loop phase at unity gain.
     - The model bench fits cin at inp and inn and between them at each corner,
       and sets the capacitance at inn from the transistors' closed-loop phase
       at the 3 dB frequency (design notes). Row model_settle: 1.4% at tt,
       1.9% at ss_hot, 10.2% at ff_cold, 3.5% at ss_cold and 12.6% at ff_hot.
       The fast corners met it only once the ncasc tail was gone (Q1).
   * - R8
     - A bias diode ten times too wide lowers power, so the power row cannot
       catch it, and one Miller capacitor ten times too large still settles
       inside 1 us.
     - blocks the planted-fault part
     - Diode ten times too narrow, both Miller capacitors ten times too large.
     - tests/faults/narrow_bias_diode.patch narrows the diode in cells/, so
       the layout, which takes its sizes from there, is rebuilt with it. It
       fails the power row on the extracted core, 2.43 mW at tt.
       tests/faults/big_miller_caps.patch draws every Miller unit at ten times
       its area. It fails ugb on the extracted transistors (3.16 MHz at ss_hot,
       5.03 MHz at most over the corners) and model_ugb on the refitted model
       (3.91 MHz at tt).
   * - R9
     - The replica's NMOS is off, so both branches do not see the same
       voltages, and a 500 Ohm res_high_po at minimum width is mostly head.
     - cosmetic
     - Sentence corrected in the plan, nulling resistors 1.41 um wide.
     - oppoint bench, row tl_gp (within 50 mV): 8.6 mV at tt, 34.1 mV at
       ss_cold. The nulling resistors are 1.41 um wide and 1.6 kOhm.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - S1
     - A model that chains the poles, the clipping and the output stage's
       polynomial with no Miller feedback around the polynomial makes the gain
       error at 10 kHz scale with A2 rather than A2/(1 + A2). Its THD reads 20
       to 25 dB too poor, and no agreement row sees it.
     - wrong datasheet THD curves
     - The model must hold the gate node, with the polynomial as the output
       stage and Cc fed back from out to that node, and must match the
       transistors' THD at 10 kHz, 1.2 Vpp before a sweep is recorded.
     - model/almond_drive.va holds the gate node, with the output stage's
       polynomials driving out and the Miller capacitance from out to that
       node, so the loop works on the stage as in the transistors. Row
       model_thd holds the model's THD in the thd bench within 6 dB of the
       transistors' at 1.62 V. The model reads -94.0, -90.0, -100.1, -100.5 and
       -87.9 dBc at tt, ss_hot, ff_cold, ss_cold and ff_hot against -99.3,
       -95.6, -103.8, -105.0 and -93.8 dBc, 3.7 to 5.9 dB apart. The second
       harmonic needs the Miller capacitance's rise near the rails (design
       notes). make thd-sweep records the map on that model.

Third review
------------

The first case below was found in the step bench's waveforms on the extracted
core, and the second in the model bench's. The power-down and noise cases came
from a reading of the plan for that work. The power-down cases are covered by
the power-down mode, and the noise case is covered when its work is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - Q1
     - The folding nodes kick ncasc by 38 to 42 mV while the output slews, and
       the 10 uA diode takes about 100 ns to bring it back. The falling edge
       at ff_hot settled in 109 ns against the model's 82 ns, and
       model_settle missed by 25%.
     - blocks model_settle
     - XMCN, a 600 um2 nfet_01v8 MOS capacitor (4.5 pF) from ncasc to vss,
       sized for a kick under 10 mV. No capacitor on pcasc.
     - Step bench, row ncasc_kick (at most 10 mV): 8.5 to 9.4 mV over the
       five corners, the largest at ss_hot. settle_ns at ff_hot fell from
       109.4 ns to 81.6 ns. model_settle holds at every corner, 12.6% at
       ff_hot the largest. Start-up at ss_cold rose from 2.86 us to 3.21 us.
   * - Q2
     - The model's edges matched the transistors' 10% to 90% times, but by
       the specification's slew measurement it read 12.5 V/us rising at tt
       against the transistors' 16.7 V/us.
     - wrong model slews in the datasheet
     - A knee alone lowers the steepest slope at a given edge time (design
       notes). The model holds a knee fitted to the falling edge and the
       charge of the input pair's tail node, fitted to the rising edge.
     - Model bench, row model_slew (at most 10%): 0.58% to 0.97% over the
       five corners.
   * - T1
     - In power-down the floating pair's gates are left to their diodes, so
       both output devices turn on.
     - blocks the power-down rows
     - almond_pd clamps vbpab to vdd and vbnab to vss, and almond_classab
       brings them out. A switch in FP's drain also opens FP's leakage path
       in power-down, since FP alone leaked 1.87 uA at ff_hot (design notes).
     - pd bench, read in transients 1 us and 10 us after pd rises and 10 us
       after a supply ramp with pd high. pd_current reads 0.21 uA at tt and
       0.47 uA at ff_hot on the extracted core, against 1 uA. The planted fault
       no_pair_clamps leaves the two clamps out, and the row then reads 13.7
       to 154 uA over the corners on the extracted core (make corners).
   * - T2
     - A no-reference hold that closes the ibias clamp never lets go.
     - blocks noref_wake
     - pd alone drives the ibias clamp. The hold senses the reference with a
       copy of MN1 at one fifth of its width against a pull-up and drives
       every other clamp. It lets go at 1.1 to 3.2 uA of reference.
     - Wake bench, second run. noref_wake reads 3.78 us at tt and 4.38 us at
       ss_cold on the extracted core, against 5 us, and noref_current at most
       0.32 uA (ff_hot) against 600 uA.
   * - T3
     - A seventh port on almond_drive breaks every deck that builds its own
       network or stand-in.
     - blocks several rows
     - pd is tied to vss in benches/standard.spice and in the follower,
       offset, noise and tail decks, the THD floor's stand-in takes a seventh
       port, and the model bench writes pd into its transistor decks and the
       model's wrapper. The estimated wire loads carry the new nets.
     - Every row of CI runs, and make thd-floor reads below -95 dBc.
   * - T4
     - Wake-up counted from charge leaves about 1 us of the 5 us row at
       ss_cold.
     - costs wake_up margin
     - No pcasc capacitor, and XMCN at the least size that meets 10 mV. The
       redesigned first stage then needed the start-up boost of V3 below.
     - Wake bench. Before the boost, wake_up read 3.77 us at tt and 4.38 us
       at ss_cold on the extracted core, against 5 us. With it, 3.05 us and
       3.36 us. At the eight crossings of sweeps/crossings.toml on the
       schematic the slowest is fs, 1.62 V, -40 C, at 2.28 us.
   * - T5
     - The noise bench's own breakdown leaves about 32.5 nV/rtHz with every
       flicker term removed, and the (2/3)gm estimate puts the mirror 2.7
       times low in power.
     - costs the noise stretch row
     - The mirror degenerated with res_high_po, about 500 Ohm a side (design
       notes). make size prints each device's noise at 100 kHz from the kit's
       noise of the device on its own at its operating point, and sets it
       against the noise bench's own listing, which it runs on the same
       schematic. The noise stretch row stays listed in signoff/pending.
     - make size at tt, schematic with wire loads: each mirror device 15.5
       nV/rtHz (9.0 channel and 12.7 flicker) against the bench's 15.6, within
       1% at all five corners against the 20% asked. The noise bench names its
       two largest contributors, the two mirror devices at 15.6 nV/rtHz, of
       29.7 nV/rtHz in all.

Fourth review
-------------

The fourth review read the plan for the first stage's redesign after CI failed
on a fresh machine. The redesign covers V1 to V5, U1 and U4, and the PGA mode
U2, U3 and U5. Figures are from ``make corners`` and ``make mc`` at the commits
that doc/corners.rst and doc/mc.rst name, on the extracted core, and for the PGA
rows on almond_pga with both its leaves extracted, unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and figure
   * - V1
     - The offset row read 2.046 mV over its 30 samples at tt when the
       layout was built under Python 3.13, and 1.35 mV under 3.11. 200
       samples read 1.56 and 1.57 mV, so a set of draws fails about once in
       sixty.
     - blocks CI on a fresh machine
     - The mirror degenerated with res_high_po, about 500 Ohm a side, and the
       input pair at 306 um2 (design notes). The design's sigma holds the
       row, not the draws.
     - Offset row, 30 samples at tt: 1.02 mV. make mc, 200 samples at tt:
       0.99 mV against the 1.3 mV asked. make size predicts 1.09 mV, 10%
       above the run.
   * - V2
     - layout/almond_drive.py added widths with sum(), which Python 3.12 made
       a compensated sum, so 3.11 and 3.13 drew different cores.
     - the drawn core depends on the interpreter
     - Every coordinate in integer nanometres, exact pins in requirements.txt,
       and a digest of the drawn geometry in layout/almond_drive.digest.
     - signoff's rebuilt check in signoff/almond_core.toml compares the built
       digest with the committed one in CI. The layout built under Python
       3.11.7, 3.12.1 and 3.13.5 gave one digest, and the script at 2a1b672
       gives two.
   * - V3
     - pbias carries about 97 pF and only XMN2's 10 uA pulls it down, so a
       wider first stage puts wake_up near its 5 us row.
     - blocks wake_up after the redesign
     - A start-up boost in almond_pd. Two 20 uA copies of the reference pull
       pbias and pcasc down until a 1/50 copy of the pbias branch carries more
       than a 1/200 copy of the reference (design notes).
     - Wake bench. wake_up at ss_cold: 4.28 us on the schematic without the
       boost, 2.33 us with it, and 3.36 us on the extracted core. At the eight
       crossings at most 2.28 us. An operating point of each corner and
       crossing with pd low shows the boost's switches off and 44 to 77 nA in
       its sense leg. pd_current reads at most 0.47 uA (ff_hot).
   * - V4
     - During wake-up out falls to vss before it rises to mid-supply, and no
       row reads it.
     - a DAC-output user is not told
     - The wake bench saves gn and gp, and the datasheet's power-down section
       gives out's excursion at every corner and its worst corner, from the
       wake records of make corners.
     - doc/datasheet.md, power-down section, from the wake runs of make
       corners.
   * - V5
     - In power-down the reference keeps flowing into ibias and is sunk to
       vss, and the datasheet did not say so.
     - an integrator loses 10 uA unknowingly
     - The datasheet says so, and that the hold brings the core back when a
       reference turned off returns.
     - doc/datasheet.md, power-down section. noref_wake reads 3.36 us at
       ss_cold against 5 us.
   * - U1
     - Degeneration lowers the mirror pole by 1 + gm R, so the gm R that noise
       wants costs the phase margin.
     - blocks pm
     - gm R chosen against the margin first, near 0.8 (attempt 1 of the
       design notes), and the nulling resistors lengthened to 2.6 kOhm. The
       larger pair is the second offset lever. make size prints the mirror
       pole and the margin budget.
     - Follower: least margin 64.5 degrees at ff_hot over the five corners,
       and 60.2 degrees at ss, 1.62 V, -40 C with res and cap low over the
       eight crossings (schematic). make size: mirror pole 30.4 MHz at tt,
       1.75 times the crossing frequency, and a margin budget that reads a
       few degrees below the bench at every corner.
   * - U2
     - A 5.73 x 17 um res_high_po element spreads by 0.25% with its head's
       mismatch, so the plan's unit gives 0.12% gain sigma at gain 16
       against the 0.1% row.
     - blocks pga_gain_sigma
     - Units of four 10 x 30 um elements, 1,200 um2 each, for 0.067% with
       the heads counted (cells/almond_gain.spice). XCF, 1.37 pF from out to
       ninn, for the phase that the ladder's 2.2 pF of poly costs at gain 2
       (design notes, PGA phase margin at gain 2).
     - pga_gain_sigma, 30 samples at tt: 0.064%. make mc, 200 samples of
       pga_sigma at tt: 0.066%, mean -0.037%. pga_pm at gain 2: 74.8
       degrees at ff_cold (make corners), 84.3 and 83.0 degrees at the
       crossings of high resistance with ff, cold and hot (schematic).
   * - U3
     - With vbot at vss, inp sits at out/G, below the input pair's range at
       gains 8 and 16, and no bench reads the input's common-mode range.
     - a named mode misbehaves
     - The datasheet states inp from 0.1 V to 0.62 V and vbot's least value
       for each gain. The gain benches rest inp at 0.5 V.
     - pga_input_range (signoff/almond_schematic.toml, schematic), inp swept
       in follower mode at the five corners. Over 0.1 to 0.62 V the least
       Vds - Vdsat of the pair and the tail is 78.0 mV, the pair at 0.1 V at
       ff_hot, and 172 mV for the tail at 0.62 V at ss_cold. vbot's least
       value at gain 16 is 0.093 V, and the pga bench there reads a gain-16
       error of -0.041% at ff_hot.
   * - U4
     - Each uA more of tail brings 1.2 uA more in each top source, so supply
       current rises 3.4 times as fast as the tail.
     - fails power and pga_power if followed
     - The redesign kept the first stage's current. make size prints the
       current sum and the room left on the power row.
     - make size at tt: 3.47 uA of supply for each uA of tail, 449 uA in all
       and 469 uA with 20 uA for the PGA ladder (0.844 mW). power row:
       0.826 mW at tt against 1.1 mW.
   * - U5
     - A bottom switch of 0.5 Ohm needs some 3,900 um of nfet and would
       break pd_leak at ff_hot, and a switch in every unit does not divide
       out.
     - blocks pd_leak or the PGA rows
     - The plan's transmission gate at the top cannot be built from the
       specification's nfet_01v8 and pfet_01v8, which are near threshold at
       mid-supply at ss_cold (design notes, PGA current switch). The switch
       is one 7,200 um nfet_01v8 at L = 0.18 from the ladder's foot to vbot,
       0.39 Ohm at 0.48 V at ss_hot, and at L = 0.18 it leaks 11 pA/um at
       ff_hot.
     - pga_pd_leak on almond_pga with out at 0.2 V and vdd - 0.2 V and vbot
       at vss: 0.281 uA at ff_hot. pga_gain_error: 0.032% at ss_cold and
       0.081% at ff_hot, the largest. gain_ratio on the extracted block:
       0.033% at ff_hot, the largest.
