Design notes
============

almond-drive was brought up block by block on the schematic at typical, then
checked at the corners of the sign-off configuration. Each failure we met on the
way is kept here with its cause and its fix. Figures are from the schematic, in
plain ngspice decks or in the benches named, at the corner given, unless a
section names the extracted core.

First quiescent point of the output stage
-----------------------------------------

The first cut put 204 uA in the output NMOS and 262 uA in the output PMOS at
typical, against 150 uA planned. The two loops share the 73 uA of the branch
through the floating pair, which split it as 42 uA in the NMOS and 31 uA in the
PMOS, and the diodes had been sized for the output currents alone. We then narrowed the NMOS loop diode ND1, which moved the
current the wrong way, since a narrower diode needs a larger gate-source voltage
for its 10 uA. The fix was the opposite: ND1 went from 4 um to 5.5 um and the
PMOS loop diode PD1 was scaled with the output PMOS. In the final cut the output
stage carries 126 uA in the NMOS and 186 uA in the PMOS at rest (oppoint bench,
tt), the difference being the 58 uA that the load and the feedback resistor draw
at mid-supply.

Saturation margins of the folded branches
-----------------------------------------

At typical the mirror sat 0.129 V above ground with a saturation voltage of
0.099 V, and the top sources had 0.118 V across them. Both cascode gates came
from triode devices in the bias generator (NA for ncasc, PA for pcasc) that were
too wide. Narrowing NA to 2 um raised the mirror to 0.19 V, and the pcasc
branch was resized with PA for about 0.15 V across the top sources.

Open-loop gain when fast and hot
--------------------------------

At ff, 1.62 V, 85 C the output PMOS needs only 0.29 V of source-gate voltage, so
gp sat 0.29 V below vdd. The top source and the PMOS cascode, each with a
saturation voltage near 0.11 V, could not both stay in saturation. The cascode
went into triode, its gm times ro fell from about 400 to 15, and the loaded
open-loop gain fell to 63 dB against 91 dB at typical. This is the case that
the plan review foresaw under R4. We took four steps, each run as the openloop
bench at ff_hot.

1. Wider top sources (700 um) and PMOS cascodes (600 um) for a lower saturation
   voltage, with pcasc moved so that the two share the room. 71 dB.
2. The output PMOS narrowed from W/L = 600 to 400, which gives gp another
   35 mV. 77 dB.
3. The output PMOS at W/L = 300 with L = 0.7 um, which gives gp more room again
   and raises its gm times ro from 25 to 38, and PA in the bias generator
   narrowed to 10 um for 0.18 V across the top sources. 86 dB.
4. We also tried the mirror at L = 2.5 um. It added 0.2 dB but pulled the mirror
   pole toward the GBW and cost 6 degrees of phase margin at ff_cold (53 degrees),
   so it was not kept.

The longer output PMOS raised the second-stage gain but cost phase margin at
ff_cold (57.4 degrees against 55). The nulling resistors went from 530 Ohm to
1 kOhm, about twice 1/gm of each output device, so that their zero adds phase
near the unity-gain frequency. The follower margin at ff_cold was then 61.9
degrees. At ss_hot the output PMOS sits 20 mV inside saturation at the top of
the THD swing, with a second-stage gain of 8.0 there, as the plan intended.

Gain at the ends of the swing
-----------------------------

The specification's 80 dB goes with a swing to 0.2 V from either rail, so the
swing bench reads the loaded open-loop gain with out held at 0.2 V and at
vdd - 0.2 V. With the output PMOS at 210/0.7 it read 79.2 dB at ff_hot with out
at 1.42 V, and 80.7 dB with out at 0.2 V. Every other corner held 86 dB or more.
At the top the output PMOS carries 225 uA (112 uA for the load and the feedback
resistor, 108 uA that the class-AB control keeps in the NMOS) with 0.20 V
across it and a saturation voltage of 0.21 V. Its output conductance rose to
430 uS against 49 uS at mid-supply, and the gain from gp to out fell from 24 dB
to 12 dB. We made two attempts, in plain decks built from the swing bench's
ff_hot run.

1. A wider output PMOS at L = 0.7 um, with PD1 scaled alongside so that the
   quiescent current stays put. At W/L = 360 and 420 the top end read 79.4 and
   79.3 dB, while the bottom end fell to 79.1 and 77.3 dB. The smaller
   source-gate voltage lifts gp toward vdd and squeezes the top source and its
   cascode when out sits low, which is the case of R4 in the plan review. Not
   kept.
2. The output PMOS at the same W/L = 300 but L = 1 um (300/1), and PD1 at
   25/1 so that the loop keeps its ratio of 12. gp keeps its room and the
   longer channel holds the output conductance down near the triode edge. The
   swing bench reads 80.7 dB at the top and 83.2 dB at the bottom at ff_hot,
   and the mid-supply gain there rose from 86.2 to 88.6 dB. The larger gate
   costs phase margin, 58.6 degrees at ff_hot (60.2 before) and 60.0 at
   ff_cold (61.9). Kept.

After the second attempt the openloop, follower, step, thd, power, oppoint,
tail and swing benches were rerun at the five corners with ``signoff sim`` on
the schematic, and every row holds. The margin on gain_swing at ff_hot is only
0.7 dB.

Phase margin with the passives low at the slow corner
-----------------------------------------------------

The crossing of ss at 1.62 V and -40 C with res and cap low read 53.1 degrees
of follower phase margin against 55. The low MIM corner lowers Cc by 11%, so
the unity-gain frequency rises to 20.8 MHz, while the slow and cold output
devices carry only 86 uA and put the second pole low. The low resistor corner
shrinks the nulling resistor as well. The longer output PMOS of the section
above had cost 2 degrees there (55.2 degrees before). We lengthened both
nulling resistors, each run as the follower bench at that crossing:

.. list-table::
   :header-rows: 1

   * - Nulling resistor
     - Phase margin, ss with res and cap low, -40 C
     - Least over the five CI corners
     - Slowest 0.1% settling (ss_hot)
   * - 1.0 kOhm (l = 3.1 um)
     - 53.1 deg
     - 58.6 deg (ff_hot)
     - 108 ns
   * - 1.2 kOhm (l = 3.9 um)
     - 54.7 deg
     - 59.9 deg (ff_hot)
     - not run
   * - 1.4 kOhm (l = 4.7 um)
     - 56.2 deg
     - 61.2 deg (ff_hot)
     - not run
   * - 1.6 kOhm (l = 5.5 um)
     - 57.7 deg
     - 62.4 deg (ff_hot)
     - 125 ns
   * - 1.8 kOhm (l = 6.3 um)
     - 59.1 deg
     - 63.6 deg (ff_hot)
     - 129 ns

We kept 1.6 kOhm, which leaves 2.7 degrees at that crossing. The zero moves
below the unity-gain frequency and starts to form a doublet, which is why the
settling time grows, but 125 ns is far inside the 1 us row. With it every row
of signoff/almond.toml holds at the five corners (``signoff run``, schematic).

PMOS class-AB loop when the PMOS is slow and cold
-------------------------------------------------

The kit's skewed corner sf slows the pfet_01v8_lvt by 0.149 V of threshold,
more than ss does (0.09 V). At sf, 1.62 V, -40 C the oppoint bench read a
saturation margin of -8.1 mV, an output NMOS current of 75.4 uA and tl - gp of
56.8 mV, all three outside their rows. The PMOS loop's sink XMPS had 65 mV
across it, since the two diodes took 0.80 V and 0.76 V of the 1.62 V supply. The
gate of the floating PMOS sits one source-gate voltage below gp, so only a lower
source-gate voltage of FP raises it while the output PMOS keeps its own. FP, its
replica RP and the diode PD2 were made four times wider together (FP 144/0.5,
RP 288/0.5, PD2 40/0.5), so the loop keeps its ratio and the output current
stays put. Twice as wide gave 22 mV of margin, four times 56.5 mV. Run as the
oppoint bench at that crossing, the sink now keeps 0.13 V, the output NMOS
carries 78.8 uA and tl - gp is 41.9 mV.

Every CI row still holds at the five corners (``signoff run``, schematic). The
largest cost is gain_swing at ff_hot, which fell from 80.7 to 80.1 dB, so that
row now holds by only 0.1 dB. The follower margin at ff_hot rose from 62.4 to
63.1 degrees.

Gain at the top of the swing when the PMOS is fast and hot
----------------------------------------------------------

The kit's skewed corner fs speeds the pfet_01v8_lvt by 0.155 V of threshold,
more than ff does (0.09 V). At fs, 1.62 V, 85 C the swing bench reads 78.5 dB
with out at 1.42 V and 81.2 dB with out at 0.2 V, against 80 dB. As at ff_hot,
the output PMOS carries 226 uA at the top with 0.20 V across it and a
saturation voltage of 0.22 V, so its output conductance is 400 uS. We tried
the following in plain decks built from the swing bench at that crossing,
after the fixes above, and kept none of them. These decks run without
signoff's ngspice settings and read up to 0.1 dB below its runs of the same
netlist (80.0 against 80.1 dB at ff_hot).

.. list-table::
   :header-rows: 1

   * - Change
     - Top, fs_hot
     - Top, ff_hot
   * - as built
     - 78.5 dB
     - 80.0 dB
   * - output PMOS 360/1.2 or 420/1.4, PD1 alongside
     - 78.8 and 78.9 dB
     - 80.2 and 80.3 dB
   * - output NMOS 90/0.5 or 120/1, ND1 alongside
     - 78.2 and 77.8 dB
     - 79.1 and 78.9 dB
   * - ND1 at 4 um, 40% more quiescent current in the output pair
     - 79.6 dB
     - 81.3 dB
   * - ND1 at 4 um and PD1 at 30/1
     - 79.8 dB
     - 81.8 dB

More quiescent current helps, but the best case still misses by 0.2 dB, raises
the typical output current toward the top of the iq_out row and the power, and
moves the diode that the planted fault narrows. A wider output PMOS lifts gp
toward vdd and costs the bottom of the swing instead (the R4 case). So this is
not an output sizing fix. The crossing stayed listed as missed in
signoff/pending until the first stage was reworked, in the section on the
extracted core below, which raised it to 80.1 dB.

Gain at the top of the swing on the extracted core
--------------------------------------------------

Once the cell had its layout key, ``signoff run signoff/almond.toml`` read
gain_swing at 79.76 dB at ff_hot on the extracted netlist, with out at 1.42 V,
against 80 dB and 80.11 dB on the schematic. Printing the operating point at
that end of the swing bench showed where the first stage loses its output
resistance. The NMOS side gives about 2.7 MOhm, the cascode's gm/gds of 91 over
the mirror and the input device in parallel. The PMOS side gives about 12 MOhm,
the cascode's gm/gds of 222 over a top source with only 0.18 V across it and a
saturation voltage of 0.10 V, whose output conductance is 18 uS. We tried the
following on the schematic with wire loads, each as ``signoff sim`` of the
swing and follower benches at ff_hot, and the swing bench at fs, 1.62 V, 85 C
of sweeps/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Change
     - Top, ff_hot
     - Top, fs_hot
     - Follower margin, ff_hot
   * - as built
     - 80.1 dB
     - 78.5 dB
     - 63.3 deg
   * - NMOS cascodes 150/3
     - 81.5 dB
     -
     - 56.0 deg
   * - NMOS mirror 300/3
     - 80.9 dB
     -
     - 53.2 deg
   * - PMOS cascodes 900/3 or 1200/4
     - 80.6 and 80.9 dB
     -
     - 63.1 and 63.0 deg
   * - PMOS cascodes and top sources both at L = 3.5 um, bias generator unchanged
     - 82.2 dB
     - 81.1 dB
     - 63.5 deg
   * - the same with the bias replicas also at L = 3.5 um
     - 81.0 dB
     - 79.6 dB
     - 62.6 deg
   * - and PA at 8 um instead of 10 um
     - 81.7 dB
     - 80.3 dB
     - 62.6 deg

The longer NMOS devices cost the margin through the folding and mirror poles,
so they were not kept. The PMOS side carries no signal, so its length costs no
margin. With the bias replicas at the new length the top sources had 0.175 V
across them and their output conductance rose, so PA was narrowed to give them
0.15 V to 0.20 V over the corners (0.18 V at tt). At 7 um the bottom of the
swing at fs_hot fell to 80.5 dB, and at 9 um the top there read 80.0 dB. We kept
the last row. The tail row then read 6.6% at ff_cold, with 63.8 uA in the tail.
The pbias diode sits at the top sources' 0.18 V while the tail has several
times that across it, and the longer devices show it more. The tail went from
6 to 5.82 times the diode (792 um), and the row reads 3.8% there.

After the change ``make corners`` reads gain_swing at 81.2 dB at ff_hot on the
extracted core and 81.6 dB on the schematic, and 80.1 dB at fs_hot on the
schematic. Every other row holds at every corner and crossing. Three costs came
with it. The core grew from 52,900 um2 to 92,900 um2. make size's offset
prediction at tt is 1.61 mV, since the tail now carries 58 uA by its W ratio.
The start-up time at ss_cold rose from 1.13 us to 2.70 us on the schematic
(2.86 us extracted), still far inside the 10 us row. pbias now carries twice
the gate area it had (11,500 um2 against 5,900 um2) for the 10 uA reference to
charge. We have not traced the start-up further.

Nulling resistor body
---------------------

res_high_po has a third terminal for the substrate under the poly, so the Miller
block cannot be a three-port cell as planned. almond_miller has vss as a fourth
port, tied to the resistor bodies.

THD floor stand-in
------------------

The first ideal amplifier in benches/thd_floor.spice had a 1 mS
transconductance into 10 nF, which is a 16 kHz unity-gain bandwidth rather than
the 16 MHz intended. The 10 kHz output came out at 0.38 V peak instead of
0.6 V, lagging by about 15 us. The floor read -116 dBc, and the bins between
the harmonics held -112 dBc of leakage from the slow start-up. With 10 pF the
stand-in has 16 MHz, the output is 0.6 V peak and the floor reads -175 dBc.

THD floor
---------

``make thd-floor`` runs the thd bench unchanged on an ideal linear amplifier
(100 dB, one pole, 16 MHz) at tt and 1.62 V, with the same 1 us maximum step and
the same measurement. It reads -174.8 dBc, far below the -95 dBc that the bench
needs before its figures are trusted. On the transistors the thd bench reads
-101.3 dBc at tt and -95.9 dBc at ff_hot, so the floor is at least 70 dB below
every reading.

Noise
-----

The noise bench reads 49.1 nV/rtHz at tt and 54.0 nV/rtHz at ff_hot, against
the 25 nV/rtHz stretch row. The figure includes the 4 nV/rtHz of the 1 kOhm
source. The two mirror devices give 88% of the noise power, about 19 nV/rtHz of
channel noise and 26 nV/rtHz of flicker noise each, referred to the input. They
run at a gm/ID near 17 to stay saturated at 0.2 V, so their gm is 4.4 times gm1.
The plan's estimate of 21 nV/rtHz counted a mirror gm of 3.3 times gm1 and no
flicker noise. The row stays printed as missed.

First stage redesign for offset and noise
-----------------------------------------

The first cut read an offset sigma of 1.56 mV over 200 samples on the extracted
core against 2 mV, and 49.4 nV/rtHz of noise at tt on the schematic. The NMOS
mirror XMBO and XMBM gave the largest share of both. Degeneration cuts its
offset and noise by 1 + gm R and lowers the mirror pole by as much, so the
follower's phase margin chose gm R first. Each attempt below was run on the
schematic with wire loads at the five corners (sweeps/schematic.toml and
signoff/almond_schematic.toml) and at the eight crossings (sweeps/crossings.toml),
with ``signoff sim`` bench by bench. Noise is at 100 kHz, source included.

.. list-table::
   :header-rows: 1

   * - Design
     - Noise, tt
     - Noise, ff_hot
     - Least follower margin
     - Outcome
   * - first cut
     - 49.4 nV/rtHz
     - 54.4 nV/rtHz
     - 58.9 deg (ss, res and cap low, -40 C)
     - offset 1.46 mV over 200 samples
   * - 1, about 500 Ohm a side, gm R near 0.8
     - 29.7 nV/rtHz
     - 35.7 nV/rtHz
     - 55.5 deg (same crossing)
     - offset 1.22 mV over 200 samples, kept
   * - 2, mirror area doubled at the same W/L
     - 26.9 nV/rtHz
     - 32.4 nV/rtHz
     - 52.0 deg (same crossing)
     - pm missed at ss with res and cap low, hot and cold
   * - 3, about 750 Ohm a side, gm R near 1.2
     - 26.4 nV/rtHz
     - 32.0 nV/rtHz
     - 58.8 deg (same crossing)
     - sat_margin 48.2 mV and tl_gp 50.3 mV at ss_cold, tl_gp 53.8 mV at sf_cold

Attempts 2 and 3 were run with the larger pair and the longer nulling resistors
of the next two sections. Degeneration also shifts the bias of the replica.
The mirror's gate ml rises with the drop across the resistors, and the replica
PMOS XMRP, whose drain is ml, runs out of room. In attempt 3 it set the least
saturation margin, and tl rose above gp with it. Between attempts 1 and 3, at
about 625 Ohm a side, tl_gp still read 51.8 mV at sf, 1.62 V, -40 C. At 500 Ohm it
reads 49.9 mV there, so attempt 1 is the most degeneration that the class-AB
control allows as it stands. XRNA in the bias generator drops the same voltage at
a tenth of the current, so ncasc rises with the mirror's sources and the NMOS
cascodes keep their room.

A doubled mirror halves its flicker noise but doubles the capacitance on ml, and
the margin fell by 8 degrees. We kept attempt 1. At tt its noise is the mirror's
two devices at 15.6 nV/rtHz each (flicker and channel noise about equal), the top
sources at 9.5 each, the pair at 6.5 each, the eight degeneration resistors at
3.8 each and the 1 kOhm source at 4.1, referred to the input. The kit's
res_high_po makes noise in .noise. It is a subcircuit of a body and a head
resistor, and the per-device listing of ``noise ... 1`` gives a thermal term
for each and a flicker term of zero. Noise stays in signoff/pending.

Offset's second lever
---------------------

With the mirror degenerated, the pair's own threshold mismatch was the largest
share of the offset. Of the two levers in the plan we took the larger pair,
175/1.75 um against 108/1.08 um, 306 um2 each. W/L stays at 100, so gm1, the GBW
and the slew rates keep their values. Less top-source current against the tail
would have cut the top sources' share, but the falling slew already reads
11.7 V/us on the extracted core against 10 V/us. The 200-sample offset on the
schematic fell from 1.22 mV to 1.06 mV. The pair's extra gate capacitance puts
an input pole in the loop, which the settle rows read at every corner in
``make corners``.

Phase margin with the degenerated mirror
----------------------------------------

With the degeneration and the larger pair, the follower read 53.0 degrees at ss,
1.62 V, -40 C with res and cap low, against the 55 degree row and the 58 degrees
that the plan asks of this redesign. The mirror pole fell by 1 + gm R and the
pair added its gate capacitance, while the nulling resistors still had their
1.6 kOhm. We lengthened XRP and XRN again, each run as the follower bench at the
crossings and the step bench at the five corners:

.. list-table::
   :header-rows: 1

   * - Nulling resistor length
     - Least follower margin, crossings
     - Slowest 0.1% settling
   * - 5.5 um
     - 53.0 deg
     - not run
   * - 7 um
     - 55.5 deg
     - not run
   * - 8.5 um
     - 57.9 deg
     - not run
   * - 10 um
     - 60.2 deg
     - 119 ns (ss_hot)
   * - 12 um
     - 62.8 deg
     - 133 ns (ss_hot)

We kept 10 um, about 2.6 kOhm. At the five corners the least margin is then
65.3 degrees at ff_hot. The slowest 0.1% settling is 119 ns at ss_hot against
the 1 us row, slew stays at 13.8 V/us or more, the ncasc kick at 9.4 mV or less,
and THD is unchanged at -95.1 dBc at ff_hot.

Budgets in make size
--------------------

make size takes the first stage's budgets from the follower at 0.6 V at rest, on
the schematic with its wire loads, as the offset and noise benches hold it. The
pair, the top sources and the mirror are then simulated each on its own at the
voltages it has there, and the kit gives its channel and flicker noise at
100 kHz. make size also runs the noise bench on the same schematic and sets each
device against the bench's own listing. At tt the budgets and the runs read:

.. list-table::
   :header-rows: 1

   * - Figure
     - make size
     - Run
     - Run's source
   * - offset sigma
     - 1.09 mV
     - 1.06 mV
     - 200 samples, ``signoff sim sweeps/schematic.toml offset --corner tt --samples 200``, schematic
   * - noise of each mirror device
     - 15.5 nV/rtHz
     - 15.6 nV/rtHz
     - the noise bench's listing, schematic
   * - noise, all devices
     - 29.6 nV/rtHz
     - 29.7 nV/rtHz
     - noise bench, schematic
   * - follower phase margin
     - 69.1 deg
     - 73.6 deg
     - follower bench, ``signoff sim sweeps/schematic.toml follower``, schematic
   * - supply current
     - 449 uA from the branch ratios
     - 459 uA (0.826 mW)
     - power bench, schematic

Dividing the mirror's share by 1 + gm R with the mirror's gm alone, 0.90 at tt,
would put its noise 16% above the bench's. Each mirror device's source sits on
its degeneration while its body is on vss, so gmb and gds degenerate it as
well. With gm + gmb + gds, gm R is 1.12 at tt and the mirror agrees with the
bench within 1% at every corner. The offset budget divides by the same factor.

The phase budget counts the second pole, the nulling resistors' pole and zero,
the mirror doublet and the folding node at fc = gm1/(2 pi Cc). It reads below
the follower bench at every corner, so it errs on the safe side:

.. list-table::
   :header-rows: 1

   * - Corner
     - make size
     - follower bench, schematic
   * - tt
     - 69.1 deg
     - 73.6 deg
   * - ss_hot
     - 72.2 deg
     - 77.2 deg
   * - ff_cold
     - 64.7 deg
     - 68.4 deg
   * - ss_cold
     - 73.2 deg
     - 76.0 deg
   * - ff_hot
     - 57.8 deg
     - 65.3 deg

The budget treats the two nulling resistors as one in parallel, with gp and gn
moving together, although most of C1 sits on gp. We have not split the 7.5
degrees that it gives away at ff_hot among its terms.

The redesign on the extracted core
----------------------------------

``make corners`` and ``make mc`` on the drawn redesign, with the boost of the
section on the start-up boost, read an offset sigma of 1.02 mV over the
offset row's 30 samples at tt and 0.99 mV over 200, where the first cut read
1.36 mV and 1.56 mV. make size predicts 1.09 mV, 10% above the 200 samples.
The follower keeps 64.5 degrees at ff_hot, the least of the five corners, and
60.2 degrees over the crossings on the schematic. Noise reads 30.0 nV/rtHz at
tt, 32.0 at ss_hot, 26.6 at ff_cold, 23.6 at ss_cold and 36.1 at ff_hot. The
bench names the mirror's two devices as the largest contributors at tt, at
15.8 nV/rtHz each. At ff_hot gain_swing reads 83.0 dB and, on the schematic,
sat_margin 95.1 mV. Power reads 0.826 mW at tt.

Start-up
--------

The power bench ramps the supply in 1 us. The output settles within 1% by
0.84 us after the supply reaches 90% at tt and by 1.12 us at ss_cold. On the way
the supply current peaks at 0.96 mA and the output dips close to 0 V for
about 160 ns (1.49 us to 1.65 us at tt), while ncasc is still coming up; it
reaches 0.5 V at 1.55 us. No row is
missed, but a pin that must stay quiet at power-up would see the dip.

Those figures predate the longer top sources of the section on the extracted
core. Since then the startup row reads 2.16 us at tt and 2.70 us at ss_cold on
the schematic (``make corners``).

With the ncasc capacitor XMCN (the section on the settling tail below) we reran
the power bench on the extracted core at tt and ss_cold with the bias lines
saved, in plain ngspice on the decks that ``signoff sim`` wrote. ncasc stays
near 0 V until pbias has come down, then XMP4 charges XMCN. While it does, out
sits below 0.1 V from 2.88 us to 3.43 us at tt and from 3.45 us to 4.03 us at
ss_cold, about 0.55 us each, where the older figure above was 160 ns. ncasc
reaches 0.5 V at 3.15 us at tt. The startup row still holds (3.21 us at
ss_cold against 10 us), but a pin that must stay quiet at power-up sees the
dip for longer now. We have not run this deck without XMCN.

Output current in make size
---------------------------

make size finds the output stage's currents by solving the two translinear
loops of the class-AB control on the gm/ID tables of make gmid. The first
version read every device at half the supply across it. At tt it gave 89 uA in
the output NMOS and 149 uA in the PMOS, against 126 uA and 186 uA in the
oppoint bench on the schematic. The four loop diodes sit at a drain voltage
equal to their gate voltage, near 0.55 V, and at L of 0.5 to 0.7 um their
threshold rises 10 to 16 mV from drain-induced barrier lowering. So each loop
voltage came out about 20 to 26 mV low. The gmid tables now hold a second set
of rows with the drain on the gate, and make size reads the diodes there. It
now gives 117 uA and 177 uA at tt, within 7% of the bench, and the currents at
the swing ends come from the same solve.

Layout
------

Each failure below was met while closing the drawn core with
``signoff extract signoff/almond_core.toml`` (LVS) and
``signoff run signoff/almond_core.toml --only drc``.

- The kit's MIM generator draws a 2 x 2 array as two columns that are not
  joined inside the cell. Each column has its own top-plate strip and its own
  bottom-plate strip on metal 4. We tapped one strip of each kind, and LVS found
  two capacitors and three stray nets. Every strip is now tapped.
- The lower ends of XRP and XRN sit at the same height. Wired as straps to the
  channel like every other terminal, the two straps overlapped and shorted cp to
  cn. They now run on their own metal-4 wires under the row, one level each.
- Metal 1 on all four sides of each guard ring gave 284 contact spacing errors at
  the ring corners. Only the top side carries metal 1 now.
- Via centres off the 5 nm grid rounded to 0.205 um vias (via2.1a). Every shape
  and every placement is now snapped to the grid.
- Stacked PMOS rows with their own n-wells left 0.3 um notches (nwell.2a). One
  n-well now covers the whole stack.
- A via patch on the ring sat 0.06 um from a dummy's tie to the ring (m1.2), and
  0.5 um metal-3 via patches on risers 0.78 um apart broke m3.2. The ring's top
  side is now one metal-1 bar, and the via patches on metal 3 are as wide as the
  riser.

On the extracted core (``signoff run signoff/almond_core.toml``) the follower
keeps 60.8 degrees of phase margin at ff_hot. The schematic with estimated wire
loads and the Miller capacitors as units gives 60.3 degrees there
(``signoff sim signoff/almond.toml follower --corner ff_hot``). The extracted
capacitance on gp, out and the bias nets is far above the estimates, because
Magic counts as wiring the coupling inside each multi-finger device as well,
between its drain stripes and its own gate fingers. On gp, 104 fF of the 185 fF
couples to pcasc (53 fF, inside the cascode XMCO), vdd and vss. On out, 170 fF of
the 277 fF is the fringe between the plates of the Miller arrays, which adds to
Cc.

The first cut that met DRC and LVS took 56,400 um2, with gp rising from the
left end of the cascode stack. Rising gp and tl at the stack's right end, lining
up the class-AB pair, the output devices and the Miller network at one right
edge, moving the small NMOS beside the Miller network and stacking each bias
PMOS source under its cascode brought the core to 48,500 um2 and gp from 199 fF
to 185 fF, with the margin at ff_hot unchanged.

Layout under three Pythons
--------------------------

layout/almond_drive.py added widths with sum(), and from Python 3.12 on sum()
of floats is compensated, so one position rounded to the other 10 nm step and
Python 3.11 and 3.13 drew different wiring. Both passed DRC and LVS, but Magic
then listed the devices in another order and each mismatch seed fell on other
devices. The script now holds every coordinate in integer nanometres and snaps
with integer arithmetic, and make layout writes a digest of the drawn geometry
that signoff's rebuilt check compares with the committed one. Built from one
checkout of 2a1b672, the old script's digests differ between 3.11.7 and 3.13.5.
The new script gives one digest under 3.11.7, 3.12.1 and 3.13.5, each with two
hash seeds.

Layout of the degenerated mirror
--------------------------------

The mirror's degeneration gives XMBO and XMBM their own sources, bo and bm, so
the two can no longer share one diffusion with alternate units. The mirror is
now four quarters, XMBO XMBM XMBM XMBO, each in its own diffusion with a dummy
finger at either end. The first cut tied each dummy's gate to the ring, as
before, and its outer stripe to the quarter's source. LVS found 24 nfet_01v8
against 22, since netgen drops a dummy only when all its terminals are on one
net, and a dummy with its gate on vss and both sides on bo is a device. The
dummies' gates now sit on their outer stripes, and LVS matches.

Drawn in the bottom row beside the small NMOS, the 63 um resistor array widened
the core to 377 um and 106,500 um2. The reference sink and its three copies,
which are as tall as the mirror, moved into the mirror's row, and the core came
to 348.7 um x 285.7 um, 99,600 um2, against 348.7 um x 265.8 um before the
redesign. The 19.9 um of added height is the resistor array, 4.5 um taller than
the Miller arrays, two more tracks above the bottom row, six above the mirror's,
and 5 um of taller pair. On the extracted core
(``signoff run signoff/almond_core.toml``) DRC and LVS pass, the missing-via
fault is caught by LVS, and the follower keeps 64.6 degrees at ff_hot. The
offset over 30 samples at tt reads 1.01 mV
(``signoff sim signoff/almond.toml offset --corner tt --samples 30``, extracted).

Behavioural model
-----------------

model/almond_drive.va is fitted at each corner by the model bench
(almond/model_bench.py) to the extracted transistors in the standard network.
Each attempt below was run as ``signoff sim signoff/almond.toml model`` at the
five corners at 1.62 V, and the last also at each corner's own supply. The
figures are the model's 0.1% settling time against the transistors' in the
same 0.5 V step, and the model's THD at 10 kHz, 1.2 Vpp against theirs.

1. One polynomial of the output current against the gate node along the
   closed loop's static line, and each side's current limit set so that the
   step's fastest slope matches. A polynomial of degree 7 over the whole line
   rose again near the rails, where the gate node runs off as an output device
   enters triode, and the loop latched at a rail. The fitted range now narrows
   until the polynomial falls everywhere. Settling then lay within 5.4% at tt,
   3.0% at ss_hot and 0.0% at ss_cold, but 24.6% out at ff_cold, and at ff_hot
   no current limit gave the transistors' slope. The model's THD read 2 to 7 dB
   below the transistors'. Its second harmonic was 20 dB too low.
2. The output stage split into a polynomial of the gate node with out held at
   rest, from a second sweep, and a polynomial of out for the rest of the
   static line. A step along the line charges the load from a gate voltage that
   the line reaches only near a rail, so one polynomial gave the wrong current
   there. The open-loop gain at 100 kHz with out at 25 levels shows the Miller
   capacitance rising toward each rail, by 2% at 1.32 V and 40% at 1.49 V at tt
   and 1.62 V, as an output device nears triode. That rise, fitted as the
   exponential of a quadratic on each side of rest, gives the second harmonic,
   and THD then lay within 3.0 to 5.1 dB at every corner. A free quadratic
   first bent back toward rest and put a kink there, 30 dB of THD too much at
   tt. The fit now keeps each side rising away from rest. Settling moved to
   8.5% at tt, 21.3% at ss_hot and 28.5% at ss_cold.
3. A pole-zero doublet near the unity-gain frequency in the first stage's
   current, fitted with the rest of the open-loop response up to twice the
   unity-gain frequency. It cut the fit's residual about 300 times, and a
   20 mV step then showed the transistors' slow tail in part. Settling read
   16.1% at tt, 8.1% at ss_hot, 15.4% at ss_cold and 21.3% at ff_hot.
4. Each side's current limit set from the edge's 10% to 90% time rather than
   its fastest slope, which sees only part of the slewing. Settling read 8.6%,
   3.6%, 12.0% at ff_cold, 5.3% and 29.0% at ff_hot.
5. The capacitance at inn set so that the model's closed loop has the
   transistors' phase at its 3 dB frequency. The admittance deck opens the
   loop, so it multiplies any capacitance from inn to out by the open-loop
   gain. Settling at each corner's own supply then reads 2.8% at tt, 1.1% at
   ss_hot, 22.6% at ff_cold, 3.1% at ss_cold and 25.3% at ff_hot
   (``signoff run signoff/almond.toml``), and THD lies within 3.3 to 5.6 dB.

At the fast corners the transistors' falling edge keeps a tail of about 1 mV
for some 40 ns after the slew, and a 50 mV step at ff_hot settles in 72 ns with
0.13% of overshoot where the model overshoots by 0.47% and takes 84 ns. Neither
the doublet nor the input capacitance fitted to the closed loop reproduces
that damping, so model_settle stayed in signoff/pending with these figures
until the ncasc line was quieted (the section on the settling tail below).

Settling tail from the ncasc line
---------------------------------

On the drawn core the falling edge at ff_hot settled in 109 ns, where the
fitted model read about 82 ns, so model_settle missed by 25%. With ncasc and
pcasc saved in the step bench the node that moved first was ncasc. While the
output slews, the folding nodes swing by 70 to 94 mV, and the gate capacitance
of the two 100/2 um NMOS cascodes kicks ncasc by 38 to 42 mV. ncasc was held
only by the 13.9/2 um diode at 10 uA, which takes about 100 ns to bring it
back, and the folding nodes and the output follow it. pcasc moves by 0.5 to
1.1 mV.

The fix is XMCN in almond_bias, an nfet_01v8 MOS capacitor with its gate on
ncasc and its source, drain and body on vss. It sits 0.2 to 0.3 V past
threshold at every corner and gives about 7.5 fF/um2 there. Each size below was
drawn and run as ``signoff sim signoff/almond.toml step`` at the five corners
on the extracted core.

.. list-table::
   :header-rows: 1

   * - XMCN
     - Largest ncasc kick
     - settle_ns, ff_hot
     - settle_ns, ff_cold
   * - none
     - 41.6 mV (ss_hot)
     - 109.4 ns
     - 86.2 ns
   * - 92/6 um, 552 um2, 4.1 pF
     - 10.04 mV (ss_hot)
     - 81.5 ns
     - 70.9 ns
   * - 100/6 um, 600 um2, 4.5 pF
     - 9.43 mV (ss_hot)
     - 81.6 ns
     - 71.0 ns

The kick falls as 1/(1.3 pF + C), so the plan's 3.6 pF was short. We kept
100/6 um, the smallest size with room under the 10 mV row. XMP4 charges it at
power-up, and the power bench's start-up at ss_cold rose from 2.86 us to
3.21 us. The follower's phase margin at ff_hot
rose from 63.4 to 65.0 degrees with it. pcasc carries about 55 pF of cascode
gates already and gets no capacitor.

Model slews
-----------

With XMCN drawn, the model bench (``signoff sim signoff/almond.toml model`` at
the five corners, model against the extracted core) read the tanh model's
settling within 0.7% to 7.0%, so model_settle was met. By the specification's
slew measurement, though, the model's rising edge read 12.6 V/us at tt against
the transistors' 17.9 V/us, 29% low, although the two edges took the same 10%
to 90% time. The plan asked for a limit with a fitted knee. Each attempt below
was run as the model bench at the corners named.

1. The knee swept at tt with the edge times held. At n = 1.2, 2, 2.5, 4 and 40
   the rising edge's steepest slope read 13.8, 12.75, 12.3, 11.5 and
   10.6 V/us. A sharper knee at the same edge time lowers the steepest slope,
   so the knee alone works against the plan's aim.
2. A knee per side, n from 1 to 32. The rising side ran to n = 1, with i_rise
   at 140 uA at ss_cold, and still missed by 20% to 31%. At n = 1 ngspice
   stalled after the falling edge at ff_hot. The lower bound is now 2, where
   the knee stays smooth at vd = 0.
3. A knee per side from n = 2. The falling edge fits, the rising one misses by
   22.8% to 39.2% over the corners.

We then saved the input pair's tail node in the step bench at tt. On the rising
edge inn falls 0.27 V, and the tail node follows it down by 0.20 V within
12 ns, then comes back 0.13 V over the next 10 ns. The charge it gives up adds
to the tail current, and recharging it takes current away, so the transistors'
rising slope peaks at 16.7 V/us at 14 ns and falls to about 8 V/us until 35 ns.
No limit that depends on vd alone gives a peak followed by a dip. On the
falling edge the tail node moves only 0.06 V and there is no peak.

4. The tail node's capacitance in the model, c_tail, swept at tt with
   n = 2.5. At 0, 0.5, 1, 2 and 3 pF the rising edge read 12.3, 13.4, 14.8,
   18.0 and 20.8 V/us.
5. One knee fitted to the falling edge's slope and c_tail to the rising one's,
   each with the edge times held. Kept. The tail node sits a fixed drop above
   the lower input, smoothed over 50 mV, and the current of c_tail adds to the
   limit while it falls. Both slews now lie within 1% at every corner.
6. At ff_hot the model then settled 12.6% apart from the transistors. Its
   falling edge overshoots by 1.2e-3 of the step against 0.15e-3 for the
   transistors and crosses the 0.1% band. A 20 mV smoothing scale gave 88 ns
   against 81.5 ns there, and the tail term on the rising side alone 83.4 ns,
   but the latter puts a slope jump at vd = 0. Neither was carried to the
   other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising slew, model / transistors
     - Falling slew, model / transistors
     - slew_error_pct
     - settle_error_pct
     - n
     - c_tail
   * - tt
     - 17.86 / 17.87 V/us
     - 13.66 / 13.75 V/us
     - 0.59
     - 1.42
     - 2.47
     - 1.85 pF
   * - ss_hot
     - 15.36 / 15.21 V/us
     - 11.83 / 11.74 V/us
     - 0.97
     - 1.86
     - 2.33
     - 2.16 pF
   * - ff_cold
     - 21.59 / 21.73 V/us
     - 16.55 / 16.43 V/us
     - 0.75
     - 10.15
     - 2.09
     - 1.86 pF
   * - ss_cold
     - 19.08 / 19.26 V/us
     - 12.46 / 12.46 V/us
     - 0.91
     - 3.46
     - 2.00
     - 2.36 pF
   * - ff_hot
     - 17.25 / 17.35 V/us
     - 14.56 / 14.58 V/us
     - 0.58
     - 12.55
     - 2.29
     - 1.99 pF

model_settle and model_slew now hold at every corner. The model's THD is the
same to 0.01 dB with either limit. model_thd at ff_hot reads 5.91 dB against
6 dB, up from 5.6 dB before XMCN with the old model as well, so the change came
from the transistors.

Power-down
----------

almond_pd holds the power-down switches of the plan, a NOR and an inverter that
make run and halt from pd and the no-reference hold, and a switch in series with
the drain of the floating PMOS FP. pd alone drives the reference clamp. run and
halt drive every other clamp, so the core also holds itself off while no
reference flows. The hold is a copy of MN1 at one fifth of its width against
four 8 um pull-ups in series. Swept as a DC run of the reference on the
schematic with pd low, the hold lets go at 1.9 uA at tt and between 1.1 uA
(ss_hot) and 3.2 uA (ff_cold) over the corners.

The clamps on gp and gn were first drawn at L = 0.15 um. Their leakage at
ff_hot lowered the loaded open-loop gain there from 89.12 dB to 88.82 dB
(openloop bench on the schematic, before and after). At L = 0.5 um it reads
89.12 dB again.

The pd bench first read a supply current that swung by about 20 uA from one
time step to the next once every node was clamped, while every node voltage
stood still. This is trapezoidal ringing in the branch current of the supply,
so the pd deck integrates by Gear.

The pd_current row missed at ff_hot. With every clamp in place, the supply
current 1 us after pd rises read 2.13 uA on the schematic at ff_hot and under
0.3 uA at the other corners. Two lvt devices leak with no gate drive and the
whole supply across them. FP, with gp clamped to vdd and gn to vss, leaks
1.87 uA (an ngspice .op of the device alone at ff, 1.62 V, 85 C), and the output
PMOS leaks 0.33 uA into the load. We made four attempts, each run as the pd
bench at the five corners on the schematic.

1. The clamps alone, as planned. 2.13 uA at ff_hot.
2. FP, its replica RP and the diode PD2 at L = 1 um with twice the width, so
   the loop keeps its ratio. 0.81 uA at ff_hot, but PD2's larger source-gate
   voltage leaves the class-AB sink XMPS 12.6 mV of saturation margin at
   sf, 1.62 V, -40 C, against 56.6 mV before and the 50 mV row (oppoint bench
   at that crossing). Not kept.
3. FP and RP at L = 1 um and 4.7 times the width, for FP's source-gate voltage
   of before at sf_cold, with PD2 as it was. The margin holds at 56.6 mV, but
   the current reads 1.29 uA at ff_hot. At a fixed source-gate voltage the
   leakage falls only by the longer channel's smaller drain-induced barrier
   lowering. Not kept.
4. An nfet_01v8 switch of 20/0.15 um, XMSF, between FP's drain and gn, gated
   by run. It drops 7 mV at FP's 72 uA, where FP is saturated, and opens FP's
   path in power-down. 0.44 uA at ff_hot. Kept.

With XMSF, the loaded gain, THD and gain_swing read as before to 0.01 dB at
every corner on the schematic, and the follower's phase margin fell by
0.3 degrees, from 64.96 to 64.68 degrees at ff_hot and from 59.27 to 58.95
degrees at ss, 1.62 V, -40 C with the passives low.

Entering power-down, the top sources' drain nodes (to and tm) are left between
two devices that are off. pcasc rises faster than they can follow, and its
gate charge lifts them about 0.5 V above vdd at ff_hot (pd bench on the
schematic, nodes saved). The charge flows back into vdd over tens of us through
the top sources' drain junctions, so it lowers the supply current that the pd
bench reads rather than raising it.

Wake-up
-------

When pd falls, the reference charges ibias in about 40 ns, the hold lets go,
and XMN2 pulls pbias down from vdd at 10 uA. In the wake bench on the extracted
core at ss_cold (``signoff sim signoff/almond.toml wake``), pbias takes until
about 6.1 us to come within 10 mV of its level (the edge is at 2 us), and ncasc
starts to rise only once pbias is down, at about 5 us, since XMP4 charges XMCN.
out then settles at 6.38 us, 4.38 us after the edge, against the 5 us row.
While the output stage comes up, out first falls from the network's level
(0.12 V) to near 0 V, since gn rises before gp falls, and then settles at
mid-supply. At tt it overshoots to 1.18 V on the way (the datasheet's wake-up
plot, from ``make corners``). A start-up current on pbias is the lever if the row
gets tighter. The next section builds it.

The wake bench now saves gn and gp beside out, and the datasheet reads out's
excursion from its records at every corner of ``make corners``. After the first
stage's redesign (input pair at 306 um2, nulling resistors at 2.6 kOhm), the
bench on the schematic with wire loads at the five corners (``signoff run
sweeps/schematic.toml``, at 39963af) holds out within 50 mV of vss for 0.81 to
0.90 us at every corner, longest at ss_hot. gn passes half-way to its level
1.0 us before gp does at ss_hot (0.9 to 2.4 us at the other corners). Once gp
comes down, out overshoots to 1.48 V at ss_hot, 1.73 V at tt and 1.95 V at
ff_cold, where the supply is 1.98 V, before it settles. No row reads the
overshoot, and we have not traced it.

With the start-up boost of the next section, the wake records of ``make
corners`` on the extracted core hold out within 50 mV of vss for 0.39 to
0.48 us, longest at ss_hot, and out then reaches 1.53 V at ss_hot and 1.96 V at
ff_cold before it settles (the datasheet's power-down section). In the wake
deck at tt on the schematic with the boost, with the internal nodes saved, ml
and tl rise to about 1.7 V while ncasc is still below 0.4 V, since the NMOS
cascodes are off and the top sources pull the folding branches up, and out
stays at vss until ncasc passes about 0.6 V.

Start-up boost
--------------

The redesigned first stage took wake_up at ss_cold from 4.08 us to 4.28 us on
the schematic, and the extracted core read 0.3 us more than the schematic
before it. The plan asks 4.5 us or less there. With pbias, pcasc, ncasc and the
output gates saved in the wake deck at ss_cold, pbias fell at about 0.4 V/us and
reached 0.5 V at 5.0 us, pcasc reached 0.6 V at 4.0 us, and ncasc rose only
after both.

1. A sink of 30 uA on pbias alone, released by a copy of the pbias branch. pbias
   reached 0.5 V at 3.0 us, but with pcasc still at 1.26 V no bias branch could
   conduct, and XMN2 took pbias on down to 0.26 V. The supply then surged to
   1.1 mA, and wake_up read 4.46 us, worse than without the boost.
2. Two 20 uA copies of the reference, one on pbias and one on pcasc, switched
   by an inverter from bx. bx is a 1/50 copy of the cascoded pbias branch
   against a 1/200 copy of the reference, so it rises only once both lines are
   down. Kept. pbias reaches 0.5 V at 3.0 us and out settles 2.33 us after the
   edge at ss_cold.

Run as the wake bench on the schematic at the five corners and the eight
crossings, wake_up reads 1.94 us to 2.33 us (ss_cold) and noref_wake the same.
An operating point of each of those decks with pd low shows bx within 25 mV of
vdd, the switches off with 17 pA or less through them, and 44 to 77 nA in the
bx leg, the boost's only current at rest. In power-down and in the
no-reference hold ibias carries nothing and run pulls bx to vdd, so the copies
are off. pd_current reads 0.44 uA at ff_hot and the power bench's startup
1.45 us at ss_cold, both on the schematic.

With the boost drawn, ``make corners`` reads wake_up on the extracted core at
3.05 us at tt and 3.36 us at ss_cold, about 1 us above the schematic, and
noref_wake the same. The extracted core carries 1.6 pF of wiring on pbias and
1.2 pF on pcasc against the estimates' 30 fF (make pex). The layout puts the
branch copy XMBP and XMBPC at the end of the bias PMOS row and the NMOS of the
boost beside the reference sinks, and the core grew from 99,615 um2 to
102,335 um2. Drawn in the power-down block's line it took 120,508 um2.

Power-up with pd high and low
-----------------------------

We ran the power bench on the extracted core at tt and ss_cold, once as it
stands (pd low) and once with pd tied to vdd, in plain ngspice on the decks
that ``signoff sim`` wrote, with out saved.

.. list-table::
   :header-rows: 1

   * - Corner
     - pd
     - During the ramp
     - After the ramp
   * - tt
     - low
     - out rises to 0.80 V
     - out below 0.1 V from 2.90 to 3.45 us, up to 1.13 V at 3.49 us, then
       0.90 V (startup 2.64 us)
   * - tt
     - high
     - out up to 0.38 V at 0.65 us
     - out at the network's level, 0.094 V
   * - ss_cold
     - low
     - out rises to 0.68 V
     - out below 0.1 V from 3.46 to 4.04 us, then 0.81 V (startup 3.20 us)
   * - ss_cold
     - high
     - out up to 0.28 V at 0.94 us
     - out at the network's level, 0.117 V

With pd high, the output stage conducts for a moment during the ramp before
the inverters have enough supply to close the clamps. With pd low, the dip of
about 0.55 us while XMCN charges is the one of the start-up section. The older
figure of 160 ns there predates the longer top sources and XMCN.

Model wake-up
-------------

The model's seventh port pd turns the model off above mid-supply, through a
tanh of V(pd) less V(vdd)/2 over 25 mV, and a state V(s) brings it back after
pd falls. The waveforms in the text come from the wake bench's first run at tt
on the schematic, on the transistors and on the model with the parameters
fitted there, before the switch in FP's drain was added.

The transistors show what the model has to follow. For about 2 us after pd
falls, out stays at its rest level of 93 mV while pbias falls from vdd. Then the
supply current rises from 20 uA to 430 uA in about 1.2 us. Out first dips to
0 V, because gn comes up before gp leaves vdd, and it settles 3.48 us after the
edge. We tried a first-order state that scales the branches' current directly.
It reaches the same 3.48 us with a time constant of 9 us. But out then reaches
0.9 V 1.3 us after the edge, and the supply current is still 23% short 12 us
after it. So the state gates
the branches through a smooth step at half its range (s_on = 0.5, 20 mV wide).
This step stands for pbias falling a threshold below vdd before any branch
conducts. The share k scales the first stage's current, the output stage's
current and its clipping, and the quiescent current. In power-down, vdd carries
only the transistors' leakage i_off, read in the microsecond before the edge.
With pd low, k is exactly 1 in double precision. At tt, ss_hot, ff_cold and
ss_cold every earlier model figure reads as before to the sixth digit. At
ff_hot the earlier model's step fit had stopped on a timestep failure, as the
next section describes.

The bench fits tau_wake by secant steps on log time. The first guess is the
transistors' time over 0.74, and each fit took one or two runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, transistors / model
     - tau_wake
     - model_wake_error_pct
     - i_off
   * - tt
     - 3.503 / 3.505 us
     - 4.73 us
     - 0.04
     - 1.4 nA
   * - ss_hot
     - 3.315 / 3.316 us
     - 4.43 us
     - 0.04
     - 7.0 nA
   * - ff_cold
     - 3.790 / 3.760 us
     - 5.12 us
     - 0.80
     - 0.36 nA
   * - ss_cold
     - 4.078 / 4.043 us
     - 5.51 us
     - 0.84
     - 0.04 nA
   * - ff_hot
     - 3.224 / 3.242 us
     - 4.36 us
     - 0.57
     - 0.31 uA

The table is from the schematic run of ``make corners`` (sweeps/schematic.toml),
with the switch in FP's drain and the model's rise term of the next section.
On the extracted core at tt the model wakes in 3.79 us against the transistors'
3.77 us (model_wake 0.42%, signoff/almond.toml in the same run).

At tt the fitted model keeps out at rest until about 3 us after the edge, and
its supply reaches 418 uA at 3.5 us, against the transistors' 432 uA. The
model draws nothing during the restart itself, where the transistors' bias
generator draws about 20 uA, and it has no dip.

Step fit at ff_hot
------------------

On the schematic at ff_hot, the step fit of the model before pd (the
parameters i_rise = 86.52 uA, i_fall = 73.45 uA, n = 2 and c_tail = 1.76 pF) stops
with "timestep too small" at the input edge. The same deck runs with the
model that has pd. We drew 40 random sets near those parameters (i_rise 70 to
110 uA, i_fall 60 to 80 uA, n 2 to 3, c_tail 0 to 4 pF). The model without pd
fails one of them, and the model with pd fails one other and stalls on a
third, with steps of 1e-16 s from the start. Both models run all 40 under
Gear integration. In the stalled run, the implicit node that OpenVAF makes
for ddt(V(g, out)) in the Miller capacitance's rise term alternates in sign
from step to step, the ringing of trapezoidal integration. Without that term,
the stalled set and the failing set both run. So the fault is the earlier
one, and the extra node only moves where it falls. Either cure moves the
model's figures: Gear integration in the model decks, or the rise written as
the charge of a capacitance that depends on out.

With the power-down block drawn, ``make corners`` then stopped on the same
failure on the extracted core, at tt and at ss_cold, 1.62 V, and on the
schematic at tt, where the record of the model's step held two equal times.
Gear integration in the model's decks let every corner run but tt at 1.62 V,
which failed 3 ps into its step run with the same node. So the rise term now
takes its slope from an internal node r that follows V(g, out) through a time
constant of 0.1 ns, a first-order lag that no integration method needs to
differentiate. 0.1 ns is 20 times faster than the model's fastest pole. Run as
the model bench on the extracted core at the five corners and at 1.62 V
(``signoff sim signoff/almond.toml model``), every run completes. model_settle
reads 1.21% at tt and 3.36% at ff_hot, where it read 12.55% before the power-down
work. So most of the model's overshoot at ff_hot, noted in the section on the
model's slews, was this ringing. model_thd reads 5.97 dB at ff_hot against
6 dB, and model_slew 0.85% at ss_hot.

Model THD and the slope fit after the redesign
----------------------------------------------

With the redesigned first stage and the boost, ``make corners`` read model_thd
at 6.14 dB at ss_cold and 6.12 dB at ff_hot against 6 dB on the extracted core.
The model's THD was 5.8 to 6.1 dB above the transistors' at four corners, as
before the redesign (5.35 dB at tt), while the transistors' THD fell by about
0.5 dB. We ran the fitting deck of the Miller rise (the open-loop gain at
100 kHz with out at 25 levels) on the fitted model itself at tt, once with the
rise and once without. Without it the model's gain already falls 8.4% at
1.41 V against the transistors' 9.0%, since the output stage's polynomial
loses gain as an output device nears triode. With the rise it fell 18.4%. The
fit had taken the transistors' whole fall for the Miller capacitance, so the
model counted the output stage's share twice.

The rise is now fitted to what the model without it leaves of the
transistors' fall, from one more run of the same deck on the model. Run as the
model bench at the five corners on the extracted core
(``signoff sim signoff/almond.toml model``), model_thd reads 2.2 to 5.1 dB,
the most at ss_cold, where the transistors' gain also tilts by about 1% per
volt through mid-supply, which the rise, growing away from rest on each side,
does not follow.

The planted fault big_miller_caps_model then failed to fit at tt. With ten
times the Miller capacitance the knee moves the rising edge's steepest slope
more than c_tail does (about 1.3 against 0.19 per pF, read from the fit's own
steps), and the two one-dimensional secants chased each other for 8 rounds.
The knee and c_tail are now one joint secant step (Broyden's update, starting
from the two slopes the separate fits used), at most 1 pF and 0.25 in log n a
step, for up to 12 rounds. The fault's fit then ends in 6 rounds with the
model's unity-gain frequency at 4.35 MHz against the transistors' 4.25 MHz. At
the five corners every model row holds, with model_settle at most 8.2% and
model_slew at most 5.7% (ss_cold).

Pending rows of the schematic run
---------------------------------

``make corners`` exited 1 after writing its report, because the schematic run
(sweeps/schematic.toml) missed model_settle at ff_hot by 16.9% and its pending
row was keyed schematic_model_settle, a key that signoff does not read. That
run took the name almond, so a row keyed almond would have excused the
extracted run as well. The configuration now runs as almond's variant
almond-schematic, whose pending rows hold on that run alone. After the first
stage's redesign the run (``signoff run sweeps/schematic.toml``, at 39963af)
reads model_settle at 1.2% to 4.2% over the five corners, and signoff failed it
only on the pending row under which nothing failed any more. The row is gone.

PGA current switch
------------------

The plan put one CMOS transmission gate between out and the ladder's top, so
that its R_on enters the gain as R_on/(16 R_u), 0.05% at 8 Ohm. At the top the
gate sits at out's level, mid-supply in the gain benches. At ss_cold and
1.62 V both its devices there are near threshold. A plain ngspice deck of one
lvt device each read about 430 Ohm per 100 um of width for the nfet and the
pfet alike, so 8 Ohm would take several thousand um of each and leak in
power-down at ff_hot.

The first fix moved the gate between t8 and s8, the lowest place above every
tap, where it rests at (out + vbot)/2, 0.4 to 0.75 V over the gain benches,
with a 700 um nfet_01v8_lvt at L = 0.25 and a 200 um pfet_01v8_lvt. It held
gain_ratio at 0.047% at ss_hot on the extracted block, but the specification
keeps lvt devices to the output stage, the class-AB pair and their bias
diodes, so the switch broke the specification. With nfet_01v8 and pfet_01v8 no
size works there. The same deck read 500 Ohm per 100 um for the nfet at
0.745 V, the gain-16 bench's upper point at ss_cold, and 9 kOhm for the pfet,
so 8 Ohm takes about 6,000 um, whose 9 pF would sit on the gain-2 tap.

The switch is now one nfet_01v8 from the ladder's foot to vbot, 7,200 um at
L = 0.18. There it adds to unit 1, so gain G falls by (G - 1) R_on/(16 R_u),
almost R_on/R_u at gain 16, and the error asks for 0.5 Ohm. But it rests at
vbot, at most 0.48 V in the gain benches, where the deck read 28 Ohm per
100 um at ss_hot and 20 at ss_cold, so 7,200 um gives 0.39 Ohm. At L = 0.18 an
nfet_01v8 leaks 11 pA/um at ff_hot with 1.42 V across it, against 49 at 0.15,
so the switch adds about 0.08 uA to pd_leak. Its capacitance hangs on vbot,
which the source that drives vbot holds, so the loop no longer sees it. On the
extracted block gain_ratio reads 0.033% at ff_hot, the largest over the five
corners (``signoff run signoff/almond_gain.toml``).

The move cost some speed at gain 16. With the switch at t8, pga_bw read
0.70 MHz and pga_settle 1,554 ns at ss_hot, with almond_gain as its schematic.
make corners now reads 0.67 MHz and 1,650 ns there. The switch's 2.9 pF at t8
had delayed the upper part of the ladder, which lifted the closed loop near its
corner. The model wrapper at ss_hot reads 0.669 MHz as built and 0.717 MHz with
2.9 pF put back at t8 in a scratch copy.

At gain 16 the pga bench, with the foot, vbot, t1, ninn and inp saved, splits
the error at ff_hot, the worst corner, into -0.048% from the loop, ninn against
inp, and -0.033% from the switch, whose drop reads 0.32 Ohm. At tt the two
read -0.017% and -0.019%.

pga_pd_current rose from 0.50 uA (almond_gain as its schematic then) to 0.67 uA
at ff_hot, read 1 us after pd rises. With the gain block's supply brought out
through its own source in a scratch copy of the pga_pd bench, almond_gain draws
about 1 nA there, so the rest is the core's. Since the open switch now leaves
the whole ladder on out, the gain-16 tap holds ninn near out as out falls, 0.17
V at 1 us, where the switch at t8 had tied t1 to vbot through the lower half.
With ninn held at vss by 100 Ohm in the same copy, the figure returns to 0.47 uA
at ff_hot and 0.30 uA at ss_cold, the core's own pd bench's 0.47 and 0.31. 10 us
after pd the two read alike.

PGA phase margin at gain 2
--------------------------

The first cut of almond_gain had no capacitor from out to ninn. The pga_loop
bench, on almond_pga with almond_gain as its schematic under the extracted core,
read the margin at gain 2 at 49 to 52 degrees against 55, while the follower
and the higher gains held. The ladder's 16 units carry about 2.2 pF of poly,
and the tap at t8 sees it through 4 R_u, which delays ninn by about 4 ns at
gain 2, near a pole at 36 MHz and close enough to the loop's crossover to cost
the margin. At higher gains the tap lies nearer vbot and the loop crosses lower.

XCF, a MIM capacitor from out to ninn, makes the ladder a compensated divider
at gain 2. In the same bench, squares of 11, 16 and 22 um read 53 to 55, 57 to
59 and 62 to 67 degrees at gain 2. We took 26 um (1.37 pF), a little more than
the lower half's 1.1 pF of poly, for room at the crossings of high resistance
with ff. Those runs still had the current switch at t8 (previous section), whose
2.9 pF sat on the gain-2 tap. With the switch at the foot, make corners reads
gain 2 at 77.7 degrees at tt and 73.6 degrees at ff_hot, the least of the five
corners, with both leaves extracted, and the crossings read at least 75.1
degrees at gain 2 on the schematic.

PGA decoder leakage
-------------------

The first decoder used L = 0.15 um throughout. With every code line static
and half its pfets off, those pfets leak about 20 nA per um of width at
ff_hot, and the pga_pd bench read almond_pga's supply current with pd high at
0.86 uA against 1 uA, where the core alone reads 0.47 uA. Every decoder device
is now L = 0.5 um, and the break-before-make delay uses two L = 4 um
inverters. make corners reads almond_pga's supply current with pd high at
0.67 uA at ff_hot, the largest of the five corners, with both leaves
extracted.
