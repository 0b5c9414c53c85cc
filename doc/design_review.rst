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
     - clamp row at every corner, idle row at tt. The crossing with low
       resistors is not run yet.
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
       vref_v printed. The crossings are not run yet.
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
       ``oxide`` holds to 2.0 V at every corner. It reads 2.89 V at ss in
       the CI run of commit b76a64f (schematic), so the row is open and the
       datasheet states the limit of use.
   * - DR-10
     - Bias nodes settle with time constants of 10 us to 1 ms, so a short
       run from typed starts prints a transient.
     - false result
     - The pce deck settles every bias node inside the run and refuses
       pce_pct when VDD drifts more than 0.5 % over its window.
     - ``make offsets``. On commit a9e0654 (schematic) starts 0.2 V apart
       gave 67.1 %, 69.7 % and 67.3 %, which misses 1 %, so the case is
       open. The far start trips
       the drift check. The result is in the bench records.
   * - DR-11
     - Three long wake runs, 90 pgood runs and the faults add to about
       29 minutes on 8 cores.
     - margin
     - The pgood ramps are fast, one wake run was timed first and the
       faults aim at short benches.
     - CI log lists each bench run's time. The CI run of commit
       b76a64f took about 17 minutes on 8 cores.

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
       missed at 2.89 V (CI run of commit b76a64f, schematic) and listed as
       open.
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
