Design notes
============

almond-drive was brought up block by block on the schematic at typical, then
checked at the corners of the sign-off configuration. Each failure we met on the
way is kept here with its cause and its fix. Figures are from the schematic, in
plain ngspice decks or in the benches named, at the corner given.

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
near the unity-gain frequency. The follower margin at ff_cold is now 61.9
degrees. At ss_hot the output PMOS sits 20 mV inside saturation at the top of
the THD swing, with a second-stage gain of 8.0 there, as the plan intended.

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

Start-up
--------

The power bench ramps the supply in 1 us. The output settles within 1% by
0.84 us after the supply reaches 90% at tt and by 1.12 us at ss_cold. On the way
the supply current peaks at 0.96 mA and the output dips close to 0 V for
about 160 ns (1.49 us to 1.65 us at tt), while ncasc is still coming up; it
reaches 0.5 V at 1.55 us. No row is
missed, but a pin that must stay quiet at power-up would see the dip.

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
