=====================
GALUX Design Review
=====================

1. Scope
========

The findings below come from a reading of the block plan against the
specification before any circuit was designed, and three more cases from a
second reading. Each is stated as a concrete failing case at its worst
corner. The table gives the case, its severity, the fix that the design
carries and the run that covers it. A finding whose run is not built yet says
so.

2. Findings of the plan review
==============================

The findings of the plan review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Each Q = 40 series inductor dissipates omega*C*Vd^2/(2Q). A 1.5 pF
       input at the -12 dBm point loses more than the 63 uW available.
     - blocks
     - Differential input capacitance of the core held under 0.4 pF,
       counting MIM bottom plates and wiring. The core's own budget is
       restated at its pins.
     - pce bench prints pin_uw, match_loss_uw and cin_ff at every corner.
       The R parallel C case of ``make test`` checks the delivered power
       against the formula.
   * - DR-2
     - A two-diode clamp reaches 0.25 mA only at about 1.98 V at ss and
       0 C, and set lower it draws too much at 1.5 V typical.
     - blocks
     - Knee set at ss and 0 C. The clamp's share of the idle budget is
       0.8 uA. The rail tops out near 1.6 V at ff and 70 C.
     - clamp row at every corner, idle row at tt. The crossings with low
       and high passives are in the crossing record.
       The rail reaches 1.873 V at ss (CI run of commit 5b2989c).
       The knee at ss and 0 C is 1.895 V.
   * - DR-3
     - A stability bench on 10 pF reads a margin that the 47 pF rail does
       not have, and an AC run at a false operating point still prints a
       margin.
     - false result
     - clampac runs on 47 pF with the loop closed at DC through a large
       inductor, sweeps the bias from the knee current to the 0 dBm
       current and refuses any operating point outside 1.6 V to 1.95 V.
     - clamp_pm row at every corner.
   * - DR-4
     - Nine or ten flip-flops clocked at 4 MHz take 0.7 to 0.8 uA, over
       the sequencer's share.
     - margin
     - A sky130_fd_sc_hd__dlclkp_1 stops the clock to all but the PD
       synchroniser after release.
     - idle bench prints each block's share.
   * - DR-5
     - A plain diode-stack reference drifts -0.25 to -0.3 %/K, so the
       thresholds leave their window at ss, 0 C and at ff, 70 C.
     - blocks
     - The reference is compensated by a weak-inversion pair, never by
       the poly resistor, whose temperature coefficient ngspice drops.
     - pg_rise, pg_fall and pg_hyst rows, 30 samples at every corner, with
       vref_v printed. The crossings with 10 samples are in the crossing record.
   * - DR-6
     - On a rail falling at 0.3 V/us a slow comparator asserts reset 50 to
       80 mV below its static threshold.
     - margin
     - Falling-edge delay held under 0.2 us at ff and 70 C. The pgood
       bench reads the thresholds on 0.3 V/us ramps.
     - pg_fall row. The drop-out run is not built yet.
   * - DR-7
     - At weak RF the switch closes, the rail falls through the falling
       threshold, and a reset released right after closing chatters.
     - blocks defined release
     - RST_N rises only after four more cycles of steady PG with the load
       on.
     - The sequencer's RTL test covers PG falling during the load test.
       The weak-RF run is not built yet.
   * - DR-8
     - The plan left open where the nested pair returns, and returned to
       VSS it never lifts G2 toward VDD.
     - blocks dynamic range
     - M5's drain and D7's gate and drain on G2, both sources on M2's own
       RF pin, D7's n-well on VDD.
     - Netlist of the rectifier core. The sweep and the first circuit
       fault are not built yet.
   * - DR-9
     - At 0 dBm the gates of the bridge and of the nested rectifier see
       2.5 to 3 V across their oxide.
     - reliability
     - A device-voltage budget of 2.0 V across any rectifier oxide at
       0 dBm.
     - The clamp bench prints oxide_max_v, which the project's own row
       ``oxide`` holds to 2.0 V at every corner. It reads 3.40 V at ss in
       the CI run of commit 5b2989c (extracted core), so the row is open
       and the datasheet states the limit of use.
   * - DR-10
     - Bias nodes settle with time constants of 10 us to 1 ms, so a short
       run from typed starts prints a transient.
     - false result
     - The pce deck settles every bias node inside the run and refuses
       pce_pct when VDD drifts more than 0.5 % over its window.
     - ``make offsets``. On commit a9e0654 (schematic) starts 0.2 V apart
       gave 67.1 %, 69.7 % and 67.3 %. With every gate node bled (DR-12)
       all three give 69.16 % on the extracted core, and a 0 V start with
       no settling trips the drift check (bench records, section 3).
   * - DR-11
     - Three long wake runs, 90 pgood runs and the faults add to about
       29 minutes on 8 cores.
     - margin
     - The pgood ramps are fast, one wake run was timed first and the
       faults aim at short benches.
     - CI log lists each bench run's time and names the longest. The CI
       run of commit 5b2989c took 1577 s on 8 cores, its wake runs 1255
       to 1315 s each.

3. Cases of the second reading
==============================

The second reading of the plan added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The gate of M5 is coupled from the opposite pin with its peak held
       near VSS, so at 0 dBm its trough comes while its source is near
       2 V, about 3 V across the oxide, and no row reads oxide_max_v.
     - reliability
     - The M5 and M6 gate swing is divided by a capacitor to VSS.
       oxide_max_v covers M1 to M6 and D1 to D8.
     - Project row ``oxide`` on the clamp bench at every corner, which is
       missed at 3.40 V (CI run of commit 5b2989c, extracted core) and
       listed as open.
   * - SR-2
     - Tens of pF on VMCU share the storage charge when the switch closes,
       VDD falls below the falling threshold and the sequence repeats.
     - blocks wake
     - The switch turns on over about 0.7 us. The pin table and the
       datasheet limit the VMCU capacitance to 0.2 of the storage
       capacitance, which the wake and clamp benches load.
     - wake rows at every corner, with 9.4 pF on VMCU.
   * - SR-3
     - In power-down the clock reaches every flip-flop, and the idle
       current exceeds 1.8 uA in the state meant to save power.
     - blocks idle
     - The clock is also gated while PD is held and the switch is open.
     - The idle bench measures released and powered-down states and
       prints the larger.

4. Findings of the review of commit d901c5b
===========================================

A review of commit d901c5b ran each case below on the schematics. DR-19 to
DR-23 come from the same review of the plan for the drawn core and the model.
The rows and faults named in the last column ran in the CI run of commit
95d3b5a, on the extracted core where the core is in the bench; the other
runs named are in the bench records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The core's bias depended on its history: pce at -20 dBm was refused
       on drift at ss and ff, -22 dBm at tt and the -25 dBm stretch row,
       and ``make offsets`` spread 67.1, 69.7 and 67.3 % at -15 dBm. G5 and
       G6 had no DC path, and the bench's starts were fitted at tt. The
       low-power mode was behind a plain FX bridge at -20 dBm.
     - false result
     - Every gate node has a res_xhigh_po bleed: G1 and G3 to VDD (8 MOhm),
       G2 and G4 to the opposite pin (3 MOhm), G5 and G6 to VSS (2 MOhm). The
       bench starts every corner from the rail that 30 % of the available
       power would give and settles 6000 cycles.
     - ``make offsets``, the pce_m25 row in CI and the pce runs at -20 and
       -22 dBm, all in the bench records beside the plain bridge. The
       low-power aim is missed at ff and listed.
   * - DR-13
     - pg_rise 1.440 V (ss) and pg_fall 1.013 V (ff) at 3 sigma left 10 and
       13 mV of margin.
     - margin
     - One DIV unit against eight REF units on a 1:1 mirror, 2 um bias and
       tail devices, a 12 um diode. 3 sigma of 30 samples: 1.371 V (ss)
       and 1.102 V (ff), 79 and 102 mV of margin.
     - pg_rise, pg_fall and pg_hyst rows in CI; pgood at the crossings with
       10 samples.
   * - DR-14
     - RST_N reached 0.41 V with VDD near 0.7 V, and PGOOD pulsed to
       0.43 V with VDD at 1.06 V, in the wake run at tt.
     - defined reset
     - reset_hold clamps RST_N while PG is low. PG has 18 fF to VSS against
       the next gate's coupling, and the starved pull-down waits for the
       mirror through a filter.
     - Project rows wake_pg_early and wake_rst_early (at most 0.3 of VDD
       once VDD exceeds 0.5 V) at every corner; pg_early_frac in the pgood
       bench.
   * - DR-15
     - The idle bench at ff never released reset: its 0.5 ns step let the
       synchroniser's first stage set and clear on every clock edge.
     - false result
     - trtol=1 with gear at 0.5 ns; halving the step moved no figure by
       more than 0.1 %. The wake and clamp benches run at 40 ps, and a
       20 ps run of each at ff is recorded.
     - idle row at tt and idle_release at ss and ff in CI; the halved-step
       runs in the bench records.
   * - DR-16
     - The clamp drew 14.1 uA at ff, 1.5 V and 70 C.
     - margin
     - Six long sense diodes and a longer shunt: 4.51 uA at ff and 70 C,
       0.65 uA at tt. The 2 uA aim costs the knee at ss and 0 C (the trade
       in the design failures, section 2.5).
     - idle bench prints clamp_ua at every corner; the aim stays listed.
   * - DR-17
     - oxide_max_v 2.69 V at -10 dBm and tt.
     - reliability
     - Three recorded attempts; the rail itself reaches 1.92 to 1.97 V at
       -10 dBm, so RFP peaks near 2.2 V. Best 2.38 V.
     - Project row oxide_m10 on the pce bench at every corner, listed out
       of reach with its attempts.
   * - DR-18
     - The switch bench's leakage in uA (1.55e-05) was refused as a unit
       slip.
     - false result
     - The bench prints leak_na.
     - switch_leak row in CI.
   * - DR-19
     - Faults planted in the core's schematic miss the extracted netlist
       that is simulated.
     - false result
     - Both core faults patch layout/rectifier_core.tcl and rebuild with
       ``make layout``. The capacitor fault sits in
       signoff/rectifier_core.toml with ``fails = "lvs"``; the nested
       rectifiers returned to VSS patch the schematic too, and the patched
       layout matched the patched schematic in LVS.
     - The faults checks of both configurations in CI.
   * - DR-20
     - A weaker nested rectifier may leave the model's dynamic range above
       6 dB. Run at tt: D7 and D8 made low-threshold gave 9.6 dB, the
       nested rectifiers returned to VSS 8.5 dB, against 16.9 dB clean.
     - fault not caught
     - Eight single slips of the nested rectifier and its coupling were run.
       The one kept, D7 and D8 with their n-wells on their own RF pins,
       comes nearest: 6.5 dB at tt, 6.0 dB at ss and 7.7 dB at ff. No slip
       brought the row under 6 dB, so the fault stays in CI as a listed
       miss, and the design was not changed to catch it.
     - The nested_well fault in CI, listed in signoff/pending; every
       candidate in the bench records.
   * - DR-21
     - The model bench at 12 minutes a corner, its fault rerun and the flow
       add about 6,100 CPU-s to CI; the logic bench finds no fit in a fresh
       clone.
     - margin, blocks logic
     - The fit drives the core on one staircase of amplitudes, each phase
       settling from the last, and runs the -15 dBm point with a shorter
       settling that its drift bound still guards: 355 to 380 s a run in
       CI. The whole CI run took 2902 s, over the 30-minute aim, which is
       listed. The logic bench reads the typical
       parameter file that ``make model CORNER=tt`` writes and that is
       committed as generated.
     - The CI log's bench times, with the model bench's run count; the
       logic bench in the fresh clone of CI.
   * - DR-22
     - An oxide fix after drawing invalidates the layout, match, model and
       datasheet.
     - order
     - The three oxide attempts were made on the schematic before the core
       was drawn.
     - oxide_m10 row; the design failures, section 1.10.
   * - DR-23
     - Supply crossings repeat the corners for the benches that make their
       own rail, and ss at 70 C and ff at 0 C were never run.
     - test gap
     - ``make crossings`` runs the temperature crossings with the other
       passive corner for every bench, the supply crossings for the switch,
       and idle at 1.8 V at ss and 0 C. Idle is not run at 1.0 V, where the
       rail is below power-good's falling threshold and reset is held.
     - The crossing records linked from the bench records.

5. Findings of the review of commit 63762f9
===========================================

A review of commit 63762f9 read the landed macro and reran it in a fresh
clone, and a reading of the next work items added DR-29 to DR-33. The table
names the run that covers each finding; a run that has not been made says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - Sign-off cost 15,100 CPU-s; one simulated microsecond of the wake
       deck took 192 s with the transistor sequencer and 39 s without it.
     - blocks landing on a small machine
     - The wake, clamp, weak-RF and drop-out decks run the sequencer's gate
       netlist as logic in Icarus inside ngspice (d_cosim), received and
       driven by kit buffers on the rail (benches/sequencer_logic.spice):
       390 s for the 10 us wake deck at tt. The pce bench settles 2000
       cycles from fitted starts (72 to 89 s a run), the pgood bench carries
       one fast-rise copy (8 s a sample), and the model bench settles each
       amplitude for as long as it needs (230 to 270 s).
     - The CI log's bench times and total: 7730 s on eight cores (commit
       260b1c1, 1400 s whole, over the 20 minutes aimed at) and 9486 s of
       wall time on two (commit d676c2c, 4052 s whole); ``make crosscheck``
       (the bench records, sections 2 and 18). Commit ce3f6bb took 902 s
       on eight cores and 2711 s on two, with its bench runs at 4896 and
       6492 s and no run over 600 s, so ci_time left the pending list.
   * - DR-25
     - At -14 dBm RST_N was released and asserted again five to six times
       in 40 us.
     - function
     - CHECK from the sequencer narrows power-good's hysteresis to a check
       level from the sixth to the tenth clock edge after the switch
       closed; a loaded rail under it drops PG, which resets the sequencer
       with RST_N low. One cycle without the check follows, and reset is
       released on the eleventh edge after closing (the design failures,
       sections 5.8 and 5.9).
     - Rows weak_rf_held and weak_rf_once at every corner, met in the CI
       runs of commits 89934b0 and d676c2c; ``make weak_rf`` (the bench
       records, section 16).
   * - DR-26
     - The circuit fault that must move a figure of the model was not
       caught.
     - fault not caught
     - The clamp's sense output on the middle of its tap resistors
       (tests/faults/clamp_tap.patch) raises the knee by about 0.65 V. The
       model bench prints the model's highest rail at 0 dBm, held by the
       row model_rail to the clamp row's 1.95 V: clean 1.794, 1.843 and
       1.708 V, faulted 2.512, 2.591 and 2.389 V at tt, ss and ff. The
       nested-well fault stays in as a listed miss.
     - The clamp_tap and nested_well faults in CI.
   * - DR-27
     - Oxide stress is set by the single stage's topology.
     - reliability
     - None here. The two-stage mode is not built. The -10 dBm oxide is now
       read in the whole macro from the wake deck.
     - Row oxide_m10 on the wake bench, listed out of reach.
   * - DR-28
     - The low-power mode trails a plain FX bridge at ss and ff.
     - performance
     - M5's gate is bled from G1, so M5 pulls G2 under the opposite pin's
       mean at low power and falls away as D1 lowers G1; C2 grew to
       9 x 9 um and D7 shrank to 8 um, so G2 takes more of the pin swing
       (the design failures, section 1.12). The core is ahead of the plain
       bridge from 0.5 to about 1.4 uW at tt and 1.0 uW at ff, and behind
       above that at every corner, by up to 5.6 points at tt and ss and 11
       at ff; listed as low_power_mode.
     - ``make fx`` (the bench records, section 19); the row gate_below_pin
       and the pce figures g2_below_mv and g4_below_mv.
   * - DR-29
     - No load test of power-good alone can both hold at -14 dBm and meet
       the 8 us wake row.
     - blocks a row
     - The check level sits about 89 mV above the static falling threshold
       at every corner, set by resistor ratios (pgood bench in the CI run
       of commit d676c2c: check_margin_mv of 120.1, 135.6 and 103.2 mV
       against the fast-ramp falling threshold at 3 sigma at tt, ss and ff,
       and 31.6 mV or more of headroom under the rising threshold). The
       load test adds seven cycles, 1.75 us, to the release, which comes at
       7.25 us at ss against the 8 us of the wake row.
     - Rows pg_check_margin, pg_check_headroom, pg_check_delay,
       weak_rf_held, weak_rf_once and wake_release at every corner.
   * - DR-30
     - Co-simulation alone would leave the bench total near 18,000 s.
     - budget
     - The hysteresis fault is aimed at the nominal hysteresis row
       (pg_hyst_nominal), the weak-RF row runs one switch cycle from a
       preset rail, the -10 dBm oxide is read on the wake deck, and the
       pce, pgood and model runs are shorter.
     - The CI log's bench total.
   * - DR-31
     - The two-stage core's upper NMOS share the substrate with VSS.
     - blocks LVS, sensitivity
     - Not built here.
     - None yet.
   * - DR-32
     - Drawing a block hides the faults planted in its schematic.
     - fault not caught
     - No housekeeping block is drawn yet. The new clamp fault is a
       connection slip that the clamp's layout script can carry when it is
       drawn.
     - The faults in CI once the blocks are drawn.
   * - DR-33
     - Co-simulated logic cannot fail the rows on PGOOD and RST_N before
       power-good.
     - false pass
     - Both rows moved to the early deck (benches/early.spice): the
       transistor sequencer, pgood_det, reset_hold and the switch on a rail
       charged from 0 V through 30 kOhm into 47 pF, 38 s a run. Without
       reset_hold RST_N reached 0.52, 0.53 and 0.38 of VDD at tt, ss and ff
       (signoff sim on a copy of the tree), against the row's 0.3.
     - Rows wake_pg_early and wake_rst_early on the early bench.

6. Findings of the review of the low-power mode
===============================================

A reading of the work item on the low-power half of the dual-mode feedback
found DR-34 to DR-38, each checked against a copy of the pce bench on the
schematics of commit 63762f9. The table names the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - The PMOS gates were compared with half the rail, although the bridge
       sets the pins' common mode at 0.5 to 0.8 of VDD.
     - wrong aim
     - The pce bench prints mean(RFN) minus mean(G2) as g2_below_mv and
       mean(RFP) minus mean(G4) as g4_below_mv.
     - Row gate_below_pin at -25 dBm, tt; the sweep record's mode crossing
       at each corner.
   * - DR-35
     - The plain bridge was compared at equal available power behind
       another network, and as a schematic against an extraction.
     - false comparison
     - ``make fx`` runs both bridges as schematics, the plain one behind its
       own network tuned by ``make match BRIDGE=fx``, and compares them at
       equal delivered power, interpolated in dB.
     - ``make fx`` (the bench records, section 19).
   * - DR-36
     - Weaker bleeds bring back history-dependent bias and runs past 600 s.
     - blocks a row, budget
     - Every gate node keeps its bleed. RG5 runs from G1 at 8 MOhm, and the
       pce deck starts G5 and G6 near their level. The model drive's first
       phase settles 2500 cycles, since the 8 MOhm bleeds of G1 and G5 on
       the larger couplings no longer settled in 1500.
     - ``make offsets`` at -15 dBm tt, -25 dBm ss and -20 dBm ff; the CI
       log's run times.
   * - DR-37
     - A guard on PCE alone lets the rail at -13 dBm fall below the
       release rule's margin.
     - blocks a row
     - The high-power mode is held on vout_v and PCE at equal available
       power from -15 to -10 dBm against the sweep of commit 95d3b5a.
     - ``make sweep``; ``make weak_rf_m13`` (the bench records, section 20).
   * - DR-38
     - A larger PMOS gate coupling raises the open oxide figures unseen.
     - hidden regression
     - The sweep's and the clamp bench's oxide figures are set against the
       records of commit 95d3b5a, and a rise goes to the pending rows and
       the datasheet's limits of use.
     - ``make sweep``; the clamp bench in CI.


7. Findings of the review of the two-stage mode
===============================================

A reading of the plan for the two-stage nested mode at commit 031589d, by
calculation only, found DR-39 to DR-45, and the review of that commit's wake
records found DR-46. The table names the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-39
     - The mode as a variable of the sign-off configuration would run every
       row in both modes, judging the mode's rows on the single core and the
       specification's rows on the two-stage one.
     - blocks rows, budget
     - No variable. The mode's rows read decks of their own (pce_2s,
       wake_2s, feed_2s) that include cells/galux_2s.spice or
       cells/rectifier_core_2s.spice and benches/match_2s.spice.
       rectifier_core_2s is a cell with its own layout key, and ``STAGES=2``
       only picks those decks in ``make typ``, ``pce``, ``wake``, ``sweep``
       and ``match``.
     - The CI log lists pce_2s, wake_2s and feed_2s beside the single-stage
       benches, each once a corner.
   * - DR-40
     - The mode's runs could exceed their share of the bench time and the
       600 s a run on two cores.
     - budget
     - One pce_2s and one wake_2s run were timed at tt on the schematic
       before drawing. Sensitivity and PCE are read from the same -16 dBm
       runs, and the analog configuration runs its one row once, at tt.
     - The CI log's bench total and longest run; the two-core run in the
       README.
   * - DR-41
     - 1.0 V across 100 kOhm at -16 dBm at ff needs about 60 % in each
       stage at about 0.5 V and 10 uA.
     - blocks a row
     - Each stage is sized for that point (PMOS at 0.4 um against the ff
       reverse leakage, narrower D1 and D7), and the schematic's ff run
       behind the mode's own network gated the drawing.
     - Row sensitivity_2s at tt, ss and ff on the extraction; the design
       failures, section 1.14, for the schematic attempts.
   * - DR-42
     - Without its own network the first check reads a false figure, and a
       match target writing benches/match.spice would detune the single
       core.
     - false result, blocks rows
     - The mode's network is benches/match_2s.spice, read only by its decks,
       written by ``make match STAGES=2`` (scripts/match.py --bridge 2s),
       tuned on the schematic and again on the extraction.
     - The single-stage rows in the same CI run; the network file's header.
   * - DR-43
     - A wake row holds one figure, and an analog configuration's row needs
       a name, corner and reason.
     - minor
     - wake_2s_release and wake_2s_held are two rows, and
       signoff/rectifier_core_2s.toml holds sensitivity_2s at tt with its
       reason.
     - ``signoff validate`` on both configurations.
   * - DR-44
     - Neither the schematic nor the capacitance extraction carries the well
       diodes, so a forward-biased junction would not show.
     - minor
     - The wake_2s deck prints the lowest reverse bias of the upper stage's
       p-well to deep n-well and deep n-well to substrate junctions
       (wells_min_v) and of the lower stage's n-wells (lower_nwell_v). The
       0 dBm record prints the highest forward bias of the D7 and D8 drains
       in both modes.
     - Row wells_2s; ``make oxide_0dbm``.
   * - DR-45
     - Feed capacitors of 72 fF into 0.10 to 0.14 pF a pin would pass only
       0.34 to 0.42 of the pin swing, leaving the lower stage most of the
       rail and the stress.
     - hidden oxide and sensitivity loss
     - 20 by 20 um feed capacitors, and the upper stage's gate couplings
       taken from RFP and RFN themselves, so the feed capacitors carry only
       the upper bridge's own load.
     - Row feed_2s at ff, the low MIM corner (small-signal share on the
       extraction); pce_2s prints the share under drive (feed_share); row
       oxide_2s at every corner.
   * - DR-46
     - The release at -10 dBm comes 0.75 us inside 8 us at ss, so a clock
       about 13 % slow misses the wake row.
     - margin
     - None to the circuit, since the clock is 4 MHz. The datasheet states
       the release as power-good plus 18 to 19 clock periods and the
       lowest clock at which the wake row holds at ss.
     - The datasheet, section 5, from wake runs at ss with slower clocks.
