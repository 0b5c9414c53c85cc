=====================
GALUX Design Failures
=====================

Each design failure met while building GALUX is noted here with its cause and
its fix, block by block. The figures are from the schematic netlists, in hand
runs of the block's own bench while it was designed, unless a note names a CI
run.

1. Rectifier core
=================

1.1 Low mode at -15 dBm
-----------------------

With G2 held near VSS at -15 dBm, M2 conducted backwards from VDD as soon as
the rail passed about 0.3 V. The couplings were set so that the core is
already in its high mode at -15 dBm, where G2 settles near 0.8 V.

1.2 Small couplings for the oxide budget
----------------------------------------

Coupling ratios cut to about 0.3 on the NMOS gates and 0.25 on the PMOS gates
collapsed the rail to about 0.5 V. The trough of G2 follows the RF peak less
a diode drop through D7, so a small swing never lifts G2 toward VDD. The
couplings were restored, and the oxide row stays open.

1.3 Gear integration in the pce bench
-------------------------------------

At 60 points a cycle the gear method damped the matching network and read the
known R parallel C power 1.6 % low. The pce bench uses the trapezoidal method,
which reads it 0.6 % low.

1.4 Empty values in the settling loop
-------------------------------------

An element of a vector substituted with ``$&vec[i]`` gives nothing in ngspice,
so alterparam received empty values and every pass repeated the first. The
loop was rewritten on scalars.

1.5 Extrapolated starts that oscillate
--------------------------------------

An Aitken extrapolation of each bias node bounced between two states at
-15 dBm, because the gate nodes and VDD are coupled, and it converged falsely
at -25 dBm. The pce bench settles for 15000 RF cycles instead and prints the
gate means of its two windows.

1.6 Floating nested-rectifier gates
-----------------------------------

G5 and G6 have no DC path between about -0.5 V and 0.3 V, so they keep their
start values and the PCE at -15 dBm moves by 3.8 % of itself between starts
0.2 V apart. A wider low-threshold D5 made no difference. A 5.7 MOhm bleed
from each of G5 and G6 to VSS was tried next. It held G5 at VSS, but with the
retuned network the PCE run at -15 dBm and tt then showed a slow ring between
G2 and VDD, and VDD still drifted 0.6 % over the window after 30000 RF cycles,
so its figure was refused. The bleed was taken out again. The nodes got
their bleeds later, with the other gate nodes (1.7).

1.7 Bias defined by poly bleeds
-------------------------------

Every gate node now has a res_xhigh_po bleed, so its DC level is defined at
any power and it settles within about 2000 RF cycles. G1 and G3 were first
bled to the opposite pin, which held them near VDD/2 at -15 dBm and cost
about 10 points of PCE there (58 against 69 % at tt, hand runs with ideal
resistors). At -25 dBm that bleed also let the pins' mean fall below VSS and
gave 22 % against 39 %. G1 and G3 are bled to VDD instead, and an nfet_01v8
D1 lowers them from about -18 dBm, where the pfet_01v8 D1 with its well on
VDD had too high a threshold to act. With 4 MOhm bleeds the old 0.42/2 um D7
never lifted G2 at -10 dBm (0.84 V on a 1.2 V rail, 35 %), so D7 is 20 um
wide. RG2 was cut from 4 to 3 MOhm, which raised the rail at ss and -20 dBm
from 0.51 to 0.56 V (hand runs). ``make offsets`` now gives 70.94 % from all
three starts.

1.8 Slow poly resistor model
----------------------------

The six res_xhigh_po bleeds made the pce bench about 3.5 times slower, with
the same number of time points and iterations, because the kit's resistor
body is a voltage-dependent expression evaluated at every iteration (61 s
against 17 s of load time for 5000 cycles at -20 dBm). The settling time was
cut from 15000 to 6000 RF cycles, which the bleeds allow, so a pce run takes
about 130 s.

1.9 Drift case that no longer trips
-----------------------------------

With the bleeds, the far start of ``make offsets`` (VDD at 0.3 V, 200 cycles
of settling) settled inside the measuring windows and printed a PCE within
0.01 points of the nominal, so the drift check was not exercised. Even a 0 V
start with no settling drifted only 0.4 %. The far case now starts at 0 V with
no settling and 200-cycle windows, and drifts 41 %.

1.10 Oxide at -10 dBm
---------------------

Three attempts were made to hold every oxide of the core within 2.0 V at
-10 dBm, hand runs at tt with the network retuned to each core and kit
resistors. None met it, because the rail itself reaches 1.91 to 1.97 V at
-10 dBm across 100 kOhm and RFP then peaks at 2.1 to 2.2 V.

=====================================  ==========  ==========  ==========  ===========
Attempt                                -15 dBm     -10 dBm     -10 dBm     -10 dBm
                                       PCE (%)     VDD (V)     PCE (%)     oxide (V)
=====================================  ==========  ==========  ==========  ===========
1, kept core, RG2 at 4 MOhm            72.7        1.91        70.4        2.69
2, C1 to C4 cut to 4 x 4 um            64.2        1.97        76.9        2.53
3, as 2, weaker D1 and 4 um D3         59.3        1.92        72.1        2.38
=====================================  ==========  ==========  ==========  ===========

The kept core gives the best PCE up to -12 dBm. RG2 and RG4 were later cut to
3 MOhm for the low-power mode (section 1.7), which leaves the oxide where it
was. The row stays open with its best figure, 2.38 V, and the project row
``oxide_m10`` carries the three attempts.

1.11 Shorter pce runs
---------------------

The pce bench settled 6000 RF cycles from starts that did not depend on the
corner and read two 866-cycle windows, about 210 to 235 s a run. It now
starts from cubic fits in pin_dbm of its own steady states, settles 2000
cycles and reads one window, 72 to 89 s a run, with every figure within
0.52 mV and 0.1 points of the old deck at -25, -20, -15, -12 and -10 dBm. The
first version clamped pin_dbm inside min and max where signoff looks for the
parameter, and signoff refused the deck as never using it; the clamp now
acts on a copy. At ss and -25 dBm, where the start lies 3.7 times above the
rail, the shorter run is refused on 3 % drift; no row reads that point, and
the sweep's rerun at 12000 cycles settles it.

1.12 Low-power mode of the PMOS gates
-------------------------------------

In the core as first drawn, RG2 held G2 on the opposite pin's mean at low
power, M5 barely conducted with its gate bled to VSS and divided to a tenth
of the pin swing, and C2 passed about 0.6 of the swing into the load of a
20 um D7. The core then trailed a plain FX bridge of the same four bridge
devices by 6 to 15 points at ss and ff between 0.7 and 5 uW delivered. The
attempts below were hand runs of the pce bench on the schematic (signoff
sim --schematic, 5000 settling cycles), compared with the plain bridge
behind its own network at equal delivered power, interpolated in dB.

========================================  ==================================================
Attempt                                   Result
========================================  ==================================================
1, RG2 to VSS                             G2 141 mV under the mean at -20 dBm, ff, but M2
                                          conducted backwards on the pin's trough, 24.9 %
                                          against 58.6 % at 3.1 uW
2, M5 at 1 / 1 um, G5 bled to VDD,        G2 77 mV under at -20 dBm, tt, and still 164 mV
C7 removed, D7 at 4 um                    at -17.5 dBm, where D7 had not taken over, 15.6
                                          points behind at tt and 26.8 at ff
3, RG2 at 1.5 MOhm to RFN with 6 or       G2 23 to 38 mV under at -20 dBm, tt, 32 to 55 mV
12 MOhm to VSS                            at -17.5 dBm, up to 4.8 points behind there and
                                          10 points down at -10 dBm
4, C1 8 x 8 um, C2 9 x 9 um, D7 4 um,     G2 0.5 to 5.5 mV under at ss up to -17.5 dBm,
G5 bled to VDD through 8 MOhm             but 3 to 8 points lost at -10 dBm at every corner
(commit d98a42a)                          against the old core at equal delivered power
========================================  ==================================================

Attempt 4 was traced one change at a time on the old core, at -10 dBm
behind the same network. C1 at 8 x 8 um alone cost 14 points at tt and ss,
and what in M1's drive costs them was not traced further. G5 bled from G1
through 8 MOhm with a 10 um D5 alone gained 3.5 to 4.8 points. D1 lowers G1
at high power and G5 follows it, which is meant to keep M5 from drawing
against D7 there. The kept core has C1 at 6 x 6 um, C2 at 9 x 9 um, D7 at
8 / 0.5 um, G5 bled from G1 and D5 at 10 um. The plain-bridge record (the
bench records, section 19) gives its standing at every corner.

The model's dynamic range at ff, the aim of at least 10 dB, was fitted on
the extraction of three versions of the nested rectifier's bias (make model,
each behind its own retuned network).

=====================================================  ========  ========  ========
Attempt                                                tt (dB)   ss (dB)   ff (dB)
=====================================================  ========  ========  ========
1, attempt 4 above                                     not run   12.87     6.31
2, as 1, D5 at 10 um                                   not run   12.80     6.51
3, the kept core                                       14.87     12.96     7.57
=====================================================  ========  ========  ========

At ff PCE stays under 0.8 of its peak below about 12 uW delivered, where the
core's low-power shelf lies near 52 %, while the peak rose with the
high-power mode to 70.6 %. The row stays listed with its best figure, 7.57 dB.

1.13 A start offset that signoff did not see
--------------------------------------------

With G5's start written as ``{min(vdd_est, 0.25) + start_shift}``, signoff
refused ``--at start_shift=0.2`` as a parameter that the deck never uses,
although it does. The other starts read ``{vdd_est + start_shift}`` and the
old G5 start read ``{start_shift}``. signoff took the same start written
``{start_shift + min(vdd_est, 0.25)}``, which is what the deck now holds.

1.14 Two-stage core at -16 dBm and ff
-------------------------------------

The first two-stage schematic reused the single core's stage twice, with 15
by 15 um feed capacitors, behind its own network tuned on that schematic
(168 nH, 308 fF, 0.66 of the available power at the pins). At -16 dBm it
gave 1.073, 1.038 and 0.994 V at tt, ss and ff. The attempts below were pce_2s
runs on schematic variants (signoff sim --schematic) at -16 dBm, all behind
that network.

- Gate couplings of the upper stage from its own pins RFPU and RFNU: the
  feed capacitors then carry the 0.17 pF of C1U, C2U and C5U, the share fell
  to 0.82 to 0.84, and the rail to 1.021, 0.970 and 0.945 V. The couplings
  now take RFP and RFN themselves.
- Wider or narrower bridges (14/12 and 7/6 um), a longer M5, a 2x weaker
  RG2, an 11 um C2 or a 5 um D5 moved the ff rail by at most 0.006 V.
- PMOS at 0.5 um raised ff to 1.034 V but dropped ss to 0.894 V; at 0.4 um
  and 9 um wide it gave 1.073, 1.002 and 1.019 V.
- D1 at 0.5 um (from 2 um) keeps each NMOS gate nearer its stage's top,
  D7 at 6 um lifts G2 later, and 20 by 20 um feed capacitors raise the share
  to 0.96: 1.086, 1.027 and 1.029 V, the design that was drawn.

On the extraction, behind the network retuned on it (171 nH, 248 fF), the
rail reads 1.069, 1.004 and 1.004 V, so ss and ff clear the 1.0 V row by 4 mV.

1.15 Well junctions at RF onset
-------------------------------

From 0 V at RF onset the lower stage charges VM faster than the upper stage
carries the charge on into the 47 pF store, so VM runs up to 55 mV above VDD
within the first 10 ns and stays above it for about 0.1 us, forward-biasing
the upper stage's p-well to deep n-well junction (wake_2s, extracted core:
-54, -56 and -49 mV at tt, ss and ff). After that VDD leads. The attempts were
made on the wake_2s deck cut to 0.4 us at tt, ss and ff on the schematic.

- A 10 by 10 um MIM from VM to VSS, or 10 by 10 and 20 by 20 um from VM to
  VDD: -32, -33 and -25 mV at tt. The charge is not a capacitive kick but
  the two stages' current difference, so the capacitors only slow it.
- An upper bridge 1.2 to 1.6 times wider than the lower one: -18 to -0.3 mV
  at tt and down to -13 mV at ff. With the lower bridge narrowed as well
  (8/7.5 um under 12/11 um, and 7.5/7 um under 13/12 um) the p-well junction
  held to -0.1 mV, but VM then starts below VSS and forward-biases the lower
  stage's n-wells on VM by 38 to 85 mV, so the forward bias only moves to
  another junction.
- The lower stage's PMOS in n-wells on VDD, so VM may fall below VSS with no
  junction to it: the body effect dropped sensitivity_2s at ss to 0.935 and
  0.955 V.

The row stays open with its figure; the forward bias lasts about 0.1 us at
RF onset and none is seen once VDD has risen.

1.16 A planted fault that no longer applied
-------------------------------------------

Moving the drawing procedures into layout/core_draw.tcl, so that both cores
share them, left the nested-well fault's patch editing a procedure that was
no longer in layout/rectifier_core.tcl, so the patch no longer applied to a
copy of the tree and the fault could not be judged. The same edit moved
into the shared procedure would also have put the two-stage core's upper
D7U and D8U n-wells on RFPU and RFNU, inside the deep n-well on VDD, a short
that its LVS would refuse. The patch now redefines the transistor procedure
in the single core's script alone, so that its pfet_01v8 diodes take their
outer columns' net as body, and the two-stage core is drawn as before. A
patched copy built, and the single core's extraction matched the patched
schematic with D7 and D8 on RFP and RFN.

2. Shunt clamp
==============

2.1 Knee against idle current
-----------------------------

Short pfet_01v8 diodes each shift about 70 mV from tt to ss and 0 C, so a
stack could not hold 1.90 V at 0.25 mA at ss together with 0.8 uA at 1.5 V.
One long diode into 7.4 MOhm drives a 70 um shunt instead.

2.2 Gate load lost in the stability bench
-----------------------------------------

Opening the loop at the shunt gate took the gate capacitance off the tap,
which read a better margin than the closed loop has. A replica shunt now loads
the tap while the loop is open.

2.3 Low resistors at ss
-----------------------

With ss transistors and low resistors the rail reached 1.929 V at 0.25 mA,
above the 1.90 V target of the knee and inside the 1.95 V limit. With the
clamp of 2.5 it reads 1.938 V at 0 C (clampac at the ss_hot crossing with the
temperature set to 0 C). It is recorded with the crossings.

2.4 Start-up overshoot at 0 dBm
-------------------------------

In the first CI run (commit 44fd88f), from a 0 V start at 0 dBm, the rail
overshot its clamped level by 133 mV at ss and reached 1.984 V, over the
1.95 V limit, although the static knee was 1.88 V. A single diode at 60 nA charges the shunt's gate too slowly for the
rail's rise of about 3.5 V/us. A wider diode lowered the overshoot but raised
the knee by up to 130 mV through its threshold. Three narrow diodes in
parallel on a third of the resistance keep the knee and cut the overshoot to
30 mV, for 0.1 uA more idle current.

2.5 Leaky short shunt at ff and 70 C
------------------------------------

The 0.15 um shunt's threshold roll-off at ff and 70 C gave 14.1 uA at
1.5 V, as much as the 100 kOhm load. At the same knee at ss and 0 C a 0.25 um
shunt leaks a third as much. L was raised to 0.25 um and the resistor
retrimmed, which gives 4.5 uA. The 2 uA aim is not reached, because the knee
of one diode level into one shunt spreads about 140 mV between ss, 0 C and
ff, 70 C at 0.25 mA (about 60 mV in the diode, 70 mV in the shunt). Pushing
the ss knee to 1.90 V gives 4.2 uA.

2.6 Long sense diodes clamp early
---------------------------------

Three diodes of two 0.42/20 um devices in series into 7 MOhm gave 3.8 uA at
ff, but their gate area coupled the rail's rise into the tap, and the rail
at 0 dBm and ss crept from 1.80 V at 1.5 us to 1.87 V at 4 us. The diodes were
kept at 0.42/12 um.

2.7 Overshoot with the longer shunt gate
----------------------------------------

With three diodes and the 70/0.25 um shunt, the 0 dBm start-up peak at ss
reached 1.934 V in a shortened run. Six diodes on a smaller resistor give
1.891 V in the full bench, 27 mV over the settled rail, for 0.07 uA more at
tt.

2.8 Clipped settling windows
----------------------------

On a run that ends early, an averaging measure over a window past its end
returns 0 without an error, so a short clamp run would read a settled rail.
The clamp lines now refuse a run that ends before 6 us.

3. Power-good detector
======================

3.1 PG high at a low rail
-------------------------

PG came up high at 0.36 to 0.45 V of VDD, because the first inverter's long
pull-up left its output undefined. The inverter chain was resized for a low
rail.

3.2 Glitch on a fast rising rail
--------------------------------

On the 0.3 V/us ramp PG pulsed high between 0.9 and 1.2 V. The comparator woke
near 1.0 V, gate coupling dragged the reference up and the slow mirror node
let the comparator output run ahead. The tail got its own bias, the pair was
made equal with a 1:8 mirror, and the first inverter's pull-down is starved.
A capacitor from the reference to VDD was tried first and delayed the rise to
1.55 to 1.76 V, so it was removed.

3.3 Sample that never asserted PG
---------------------------------

One ff sample kept PG low, because the first inverter's 0.15 um pfet leaked
more than the starved pull-down could sink. Its length is now 0.2 um.

3.4 Thresholds outside the window at 3 sigma
--------------------------------------------

The fast-ramp delay and about 100 mV of hysteresis put the ss rising
threshold at 1.4546 V and the ff falling threshold at 0.994 V at 3 sigma. The
divider was recentred and the hysteresis cut to about 75 mV, which left
10 mV and 13 mV of margin.

Most of the spread came from the 1:8 mirror, whose single small diode set the
current ratio, and from the 0.5 um tail. The pair is now one DIV unit against
eight REF units on a 1:1 mirror of 1.68/2 um devices, which keeps the
weak-inversion offset of n*Vt*ln(8), and the bias and tail devices are 2 um
long. The diode is 12 um long, where its drop drifts about 1.05 mV/K instead
of 1.35 mV/K. The threshold sigma, about 20 mV by the old cell's sizing, is
now 13 to 14 mV, and 3 sigma of
30 samples gives a rising threshold of at most 1.371 V (ss) and a falling one
of at least 1.102 V (ff), 79 and 102 mV inside the window (signoff sim of the
pgood bench at tt, ss and ff on the tree of commit 24bbab6).

3.5 Glitch on the whole macro's rising rail
-------------------------------------------

In the whole macro at -10 dBm and tt the rail rises at about 1 V/us, faster
than the pgood bench's ramp, and PGOOD pulsed to 0.43 V for about 30 ns with
VDD at 1.06 V. It stayed below half the rail and the sequencer was not
released, but it is a glitch on an asynchronous reset.

Two causes were found on 1 and 4 V/us rises from 0 V. Below about 0.5 V of
VDD the next stage's gate coupled PG toward VDD before the output nfet could
hold it, so PG has 18 fF of MIM to VSS. Above it, OUT1 ran high while REF and
the mirror settled, and the starved pull-down came on with them. The starving
device's gate now follows the mirror through about 0.25 us of filter, so the
pull-down comes on only after the mirror has settled. The pgood bench prints
the highest PG before each copy's threshold on both rises as pg_early_frac,
0.044 to 0.062 of VDD over 30 samples at tt, ss and ff (same runs), and the
wake rows wake_pg_early and wake_rst_early hold the whole macro.

3.6 Check switch that kicked the divider
----------------------------------------

The first check input joined the divider's middle to DIV through a switch
and a resistor. The node behind the switch was stored near 0.6 V, and on
closing it kicked DIV to 0.19 V, so PG fell with the rail 20 to 40 mV above
the check level and every check would have failed. The check now opens a
switch in the hysteresis short at the bottom of the divider, where HYS
charges up from VSS and DIV never overshoots its new level.

3.7 A delay measure that voided the fault run
---------------------------------------------

The first check-delay measure failed on the detector with its hysteresis
device cut, and signoff then refused every figure of that run, the
hysteresis among them, which is no catch. PG is now read for the delay
through a copy that is forced high at the start of the window and low at
its end, so the measure always finds an edge, and a PG already low at CHK or
never falling leaves out check_delay_ns alone.

3.8 An operating point that overflowed in one sample
----------------------------------------------------

With the divider of section 5.9, mismatch sample 4 of the pgood bench at tt
stopped in its operating-point search with "out of range for ^" in the
power term of one poly resistor's model, and signoff reported the
power-good rows as not measured. Every source of that bench starts at 0 V,
so the transient now starts from that state with ``uic`` and no operating
point. The nominal runs gave the same figures with and without it
(``signoff sim`` on the working tree that became commit 89934b0), and the
sample runs through.

4. Load switch
==============

4.1 Off leakage at ff and 70 C
------------------------------

A 40 um pass device at L = 0.15 um leaked 0.61 uA at ff, 70 C and 1.8 V,
over the 0.5 uA budget, because the short channel leaks most when off. L was
raised to 0.18 um, which gives 1.6 nA for a 36 % loss in drive.

4.2 Pull-down without a model
-----------------------------

A single nfet_01v8 of L = 20 um stopped ngspice with a fatal BSIM4 parameter
error, because the kit bins end below that length. Four 0.42/8 um devices in
series replace it.

4.3 Turn-on slower than the load test
-------------------------------------

The first Miller capacitor of 0.65 pF took 1.1 us to bring VMCU to 1.2 V,
longer than the four-cycle load test. It was cut to 0.29 pF, which gives
0.7 us at tt with 10 pF on VMCU.

4.4 Dip read from the wrong level
---------------------------------

The dip of the storage rail was first read from its 1.5 V start. The rail
climbs on its feed current before the switch conducts, so that reading hid
part of the sag. The switch bench now reads the dip from the rail's peak.

5. Sequencer
============

5.1 Cell count over budget
--------------------------

The first synthesis gave 32 cells against the budget of 30. A tie cell on the
reset synchroniser, a saturating counter and a redundant term in the clock
enable were removed, which gave 27 cells and 10 flip-flops. The later load
check added a flip-flop for the cycle before the release edge, which gives
30 cells and 11 flip-flops; a five-bit count that would have reached the same
timing gave 37 to 38 cells.

5.2 Flip-flops corrupted by the idle bench's step
-------------------------------------------------

At ff and 70 C with a 0.5 ns maximum step, the reset synchroniser's first
stage set on each rising edge of the gated clock and cleared on each falling
edge, and the idle bench never released reset. A 0.1 ns step (392 s) or
reltol=1e-4 (126 s) released it, and so did trtol=1 at 0.5 ns (111 s), which
the bench now uses. Halving the step moved no figure by more than 0.1 % at
tt, ss or ff.

5.3 RST_N above the low level before power-good
-----------------------------------------------

Below about 0.7 V of VDD the sequencer's flip-flops do not yet hold their
reset, and RST_N sat at about 0.6 of the rail from 0.3 to 0.7 V of VDD on a
1 V/us rise at tt. Gating RST_N with PG in the sequencer (an and2 cell)
changed nothing, because PG was at 0.36 of the rail there and the kit cells
are undefined at that supply. A small block of low-threshold devices
(reset_hold) clamps RST_N while PG is low and holds it below 0.001 of the
rail on the same rise.

5.4 Reset chatter near sensitivity
----------------------------------

The weak-RF runs of the whole macro found that at -14 dBm, tt and ss, reset
was released and asserted again five times in 40 us. When the switch closes,
VMCU takes its share of the storage charge and the 100 kOhm load then draws
more than the rectifier gives, so the rail sags toward a level near
power-good's falling threshold with a time constant of about 1.5 us. The
four-cycle load test ended 1 us after closing, while the rail was still
above that threshold, and reset was released; power-good dropped some 5 us
later and the sequence started again. Power-good low resets the sequencer,
so no hold-off can remember the brown-out. The release now tests the loaded
rail against a check level between the two thresholds: near the end of the
load test the sequencer raises CHECK, which narrows the detector's
hysteresis, and a rail still under the check level drops PG, which resets
the sequencer with RST_N low, and one cycle without the check comes before
the release edge (sections 3.6, 5.8 and 5.9).

5.5 Unknown logic in co-simulation
----------------------------------

The first co-simulated sequencer read its inputs through an ADC bridge with
an undefined band between 0.6 and 1.2 V. Every clock edge crossed the band,
the kit's flip-flop models took an unknown clock as an unknown edge, and SW_ON
and RST_N went to the bridge's undefined level 0.1 us after PG rose. The
receivers' bridge now has a single threshold at 0.5 V, which lies inside
both receiver levels over the whole rail range.

5.6 PG high from the preset operating point
-------------------------------------------

The first short weak-RF deck preset the rail to 1.25 V, between the two
thresholds. The operating point found the detector's other stable state, PG
high, so the co-simulated logic never saw PG fall or rise, its flip-flops kept
their unknown start, and the switch never closed. The preset is now 1.05 V,
under the falling threshold at every corner, where PG low is the only state.

5.7 Timestep collapse in co-simulation
--------------------------------------

Runs of the weak-RF deck stopped with a timestep of 5e-23 s a few
nanoseconds after a clock edge or a CHECK edge, at 8 to 12 us, at every
corner, with the output bridges driving the kit buffers directly. Giving the
kit flip-flops 100 ps in the gate netlist and a 50 ps or 0.5 ns edge on the
bridges did not help, and the trapezoidal method ran through but moved the
rail by 11 mV against gear. A 1 kOhm resistor between each output bridge and
its buffer, as the clock source already had, let gear run through at tt.

5.8 A one-cycle check that the comparator could not follow
-----------------------------------------------------------

With the check in the load test's last cycle alone, the weak-RF deck at
-14 dBm and tt still chattered. The rail stood 12 to 18 mV under the check
level, and the starved comparator took 266 ns to drop PG in the first switch
cycle, 16 ns after reset had already been released, and did not drop it
within the cycle in the second, after which the rail sagged through the
falling threshold. The detector's own bench reads 245 ns at 20 mV under the
check level at ss, 292 ns at 3 sigma. A two-cycle check that ended on the
release edge still raced: where the rail sagged through the check level
inside the window, PG fell 8 ns after RST_N had risen. The check now lasts
two cycles and is followed by one cycle without it, so a late fall resets the
sequencer before the release edge and a comparator that has not committed
returns to the normal falling threshold, then 46 mV lower (section 5.9 moved
both).

5.9 A check that ended before the rail settled
----------------------------------------------

The two-cycle check ended on the eighth edge after the switch closed. At ss
and -14 dBm the short weak-RF deck released reset: the loaded rail passed the
check level by about 1 mV while it was still decaying, and PG fell at 7.5 us,
once the rail had reached the falling threshold 46 mV lower. After the store
has shared its charge with VMCU the rail decays toward what the rectifier can
carry with a time constant of some 2.5 us, so a check that ends 2 us after
closing reads the rail early. The check now covers the last four cycles of the
count, from the sixth to the tenth edge after the switch closed,
release_pending adds the cycle without it, and RST_N rises on the eleventh
edge after closing, the nineteenth after PG rose. The falling threshold was
lowered by shortening XRBOT and lengthening XRHYS and XRCHK, with the rising
threshold and the check level kept, so it sits about 90 mV under the check
level and leaves room for the rail's decay after the check. The short weak-RF
deck at -14 dBm then released nothing at tt, ss and ff (PG fell during the
check each time), and at -13 dBm it released once at 5.5 us and held VMCU at
1.33, 1.33 and 1.24 V (signoff sim on the working tree that became commit
89934b0). The detector's bench on that tree reads a falling threshold of 1.052
V at ss and a check margin of 103 mV at ff, both at 3 sigma.

5.10 Drop-out deck that cut the RF before the release
-----------------------------------------------------

The drop-out deck switched the RF off at 7 us. With the longer load test of
section 5.9 reset is released at 7.25 us at ss (``make dropout`` on the tree
of commit d676c2c), so the ss run stopped on its own check that RST_N had
risen before the RF went. The RF now goes at 8.5 us, after the 8 us that the
wake row allows, and the run ends 5 us later.

6. Real-number model
====================

6.1 Staircase phases that had not settled
-----------------------------------------

The first fit staircase held each new amplitude for 400 RF cycles and each
load step for 200, at 40 steps a cycle. At tt the phases below 0.7 V of
amplitude drifted 0.9 to 2.9 % over their 80-cycle windows, because G1 and G3
follow the rail through their 8 MOhm bleeds while the gate-lowering diodes are
off, about 350 cycles a time constant. With 1500 and 1000 cycles below 0.7 V
the load step at 0.75 V still drifted 0.87 % at ss, where the diodes start
later. Phases below 1.0 V of amplitude now settle 1500 and 1000 cycles, the
others 450 and 200, and a run in which any phase still drifts more than 0.5 %
is run again with every settling tripled. The step was raised to 30 a cycle to
pay for it: at 0.95 V and above the rail moved by under 0.03 % against the
40-step run, and the typical model's dynamic range by 0.02 dB.

6.2 Knots of a current-limited source
-------------------------------------

On the core with D7 and D8 made low-threshold, the amplitudes up to 0.6 V
drove the same 0.17 uA into 100 kOhm and into 50 kOhm, and the fit divided
noise by noise: kappa came out negative and the fit stopped. A knot whose
heavier load draws under 5 % more current now borrows kappa from the knot
above and takes its series resistance as a lower bound, and the bench says so.

6.3 Exit status of a failed model
---------------------------------

The model ended on a bad parameter file with ``$finish(1)``, which leaves
vvp's exit status at 0, so the logic bench caught it only through its printed
message. It now stops with ``$fatal``. Icarus also mis-compares a string
``case`` against literals of other lengths, so the parameter names are matched
by an ``if`` chain.

6.4 Knots interpolated through an ill-conditioned pair
------------------------------------------------------

On the core with C2 and C4 left uncoupled, the pin power at 2.2 V of
amplitude moved by 0.1 % between the two loads, so that knot came out with
kappa 0.0026, 15 mA of leakage and a threshold of -94.7 V, which cancel at
the knot itself. Interpolated separately toward the next knot they did not,
the rail went to zero and the sweep stopped at -5.25 dBm. The model now
interpolates the open-circuit rail and the load-free pin power, which the
runs measure well, and takes the threshold and leakage back from them.

6.5 Light phases at ss
----------------------

Settling the 0.75 V phase of the fit's staircase for 300 cycles, enough at
tt, drifted 2.7 % at ss, where the gate-lowering diodes are still off at that
amplitude, and the whole drive run would have been repeated at three times
the settling. The settling is now set per amplitude and stays long up to
0.75 V, and the staircase runs 27 steps a cycle: 20 and 24 moved the peak PCE
by 0.57 and 0.44 points. The -15 dBm check point settles 1000 cycles and
reads 300, within 0.02 % of the pce bench; 600 cycles read 0.2 % low.

6.6 A clamp sweep that ended too low
------------------------------------

The block run swept the clamp to 2.1 V. A clamp whose knee had moved up
would have left fewer than five points between 20 and 250 uA, and the fit
would have refused it, a crash in place of a figure. The sweep now runs to
3.0 V.

6.7 Pin amplitude that circled
------------------------------

With the parameters of the reworked core, the model's damped iteration for
the pin amplitude (0.7 of the old value and 0.3 of the network's answer)
took 19 steps on average in the logic bench, a fifth of its calls did not
settle within 40 steps, and 2713 of its 97626 calls ran into the 400-step
limit. The bench took 73 s against 15 s with the parameters before the
rework, and in CI the early-release fault's bench about 700 s. The amplitude is now found by
secant steps from the last value, with a bisection of the bracketed root
where they fail, and the same bench takes 7 s with the same printed figures.

