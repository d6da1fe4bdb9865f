Design review
=============

The plan was reviewed before design started by reviewers who had no part in it and who were
given only the specification and the plan. They worked concrete cases by hand and reported the
faults that they could show. A second review of the plan followed once design had begun. This
page keeps each fault with its severity, the fix and the run that covers it.

Severity A blocks a row of the specification. Severity B degrades a margin or a budget.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - R1
     - Key 0 (weak polarity) at ss, -40 C, 1.08 V. Both select transistors are source
       followers, the divider sees about 0.28 V and a miss stops close to the don't-care level.
       At each window start MID is low, so the feedback loop begins in the match state.
     - A
     - WLN is bootstrapped above VDD and WLP_B below ground during the window. FBE enables the
       feedback once MID has settled.
     - ``cell`` bench at every corner and both temperature ends, 30 mismatch samples, with the
       margin also printed with VF held at its start value.
   * - R2
     - Key 1 (strong polarity), don't-care against stored 0. The first budget left out the select
       resistance and the driver drops, and the gap fell to 139 to 145 mV.
     - A
     - End-to-end cell voltage budget. The cell bench is a column with its real drivers and a
       one-seventeenth slice of the footer, so one cell sees the drops of a full-array search.
     - ``cell`` bench, every key bit 1, ss at both temperature ends.
   * - R3
     - Clear with both selects on. The transmission gate also feeds the other MTJ's select path,
       and the MTJ that must keep its state sees 25 to 57 uA against a 40 uA critical current.
     - A
     - In a clear the far line of the MTJ that keeps its state is driven so that this MTJ
       carries current in its set direction
       (SL = (EVAL + SET + CLR) D1, SLB = EVAL D0 + CLR D1, WBL = CLR D0).
     - ``macro`` bench writes every MTJ from its opposite state at every corner.
   * - R4
     - Standby at ff, 1.32 V, 105 C. Footer leakage was budgeted at 50 mV drain bias. With the
       full supply across it the leakage is 1.9 to 2.9 times higher.
     - A
     - Every off device is budgeted at Vds = VDD. The footer is sized for 60 mV at the peak
       current and about 120 nA of leakage.
     - ``standby`` bench at ff.
   * - R5
     - The supply falls through 0.8 V during a search train. The inverter-chain window stretches
       past the MTJ switching time while the divider current stays above the critical current.
     - A
     - A supply monitor forces ACT, EVAL, SET, CLR and BOOST low below a trip point between 0.88
       and 0.97 V, highest when cold and slow, where the window is longest.
     - ``powercycle`` bench, VDD ramped from 1.04 V to 0.7 V at 1 V per us during a search train.
   * - R6
     - First search after wake or reset. MID parks at VDD in sleep, the match lines are held low
       and every word misses.
     - A
     - The controller raises ACT for one precharge cycle before the first SRCH after any time
       with ACT low.
     - ``macro`` bench searches in the first allowed cycle after the wake. The controller
       testbench checks the precharge cycle after reset, write, wake and a GOOD loss.
   * - R7
     - Supply cut during a write. The set pulse leaves the word all don't-care, which matches
       every key.
     - B
     - Valid cell in every word, cleared first and set last.
     - ``powercycle`` bench cuts VDD in each pulse of one write.
   * - R8
     - Energy. The first budget implied a 0.57 ns window, and a key-1 cell draws more current
       than assumed.
     - B
     - Energy budgeted with every key bit 1 and a 0.7 ns window at tt.
     - ``energy`` bench, every key bit 1 over data without don't-cares.
   * - R9
     - CPU time of the whole-core run was underestimated.
     - B
     - Sign-off budgeted at about 35 minutes on 8 cores, with the faults aimed at the short
       benches.
     - Wall time of ``make test``, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - S1
     - A rewrite that began with set valid turned an invalid word with all data don't-care
       valid again, and a cut before the next pulse left a rule that matches every key.
     - A
     - A write is clear valid to 0, set data, clear data, set valid. A word never written since
       manufacture is initialised once by set valid and clear valid to 0 (command INIT).
     - Controller testbench (pulse order and data). ``powercycle`` bench starts a round from a
       word left invalid with all data don't-care.
   * - S2
     - A clamp one threshold above VDD gives about 1.86 V of gate-source voltage on slow silicon
       at 1.32 V and -40 C, a crossing that no sign-off corner runs.
     - A
     - Open. The boost must be limited in absolute terms, so that it shrinks as VDD rises. The
       first row driver still clamps one threshold above VDD.
     - Project row ``gate_stress`` on the ``cell`` bench at ss and ff, 1.32 V, both temperature
       ends. It fails (1.73 V at ff, 105 C by hand) and stands on the pending list.
   * - S3
     - A supply dip that blocks one write pulse and recovers before the next lets the controller
       finish the write, so the word becomes valid with all data don't-care.
     - A
     - The controller aborts a command on any GOOD loss, issues no further pulse and answers with
       an error, for searches too.
     - Controller testbench (GOOD lost after pulse 2, a 2 ns glitch before the set-valid pulse).
       ``powercycle`` bench dips VDD during one pulse, but it does not finish yet.
   * - S4
     - Controller flip-flops power up in random states, and with the clock stopped a stray SET
       can persist for microseconds.
     - A
     - Core input RST blocks SET, CLR, SRCH and ACT. The power-on reset holds RST and the
       controller's reset until GOOD is high.
     - ``powercycle`` bench asserts the power-on reset from VDD, but it does not finish yet. The
       controller runs in d_cosim without a supply, so its flip-flops cannot power up in random
       states there.
   * - S5
     - The standby and power rows leave out the controller, which is never gated.
     - A
     - Not fixed yet. The controller's leakage and clock power are open on the pending list.
     - Open.
   * - S6
     - Mismatch can put one cell's INV1 trip point outside the sensing gap while the level margin
       still passes.
     - A
     - The cell bench checks every cell's decision at INV1's output in both polarities.
     - Project row ``cell_decisions`` on the ``cell`` bench, 30 mismatch samples at both
       temperature ends of every corner. It fails at ss, sf and ff and stands on the pending
       list.

Review of the first landing and of the revised plan
---------------------------------------------------

The first-cut core was read as a designer reads it at a design review, and three studies were
run on copies of it: the cell testbench with stiff word lines at every corner, the cost of the
whole-core deck, and a reading of every block and testbench. The plan was then revised and read
again by one reviewer who had no part in it. R rows come from the landing, F rows from the
revised plan. "Open" means that the fix is not built yet or that the covering row still fails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - id
     - failing case
     - sev.
     - fix
     - covered by, status
   * - R10
     - Floating word lines kicked by a capacitor pick up the search-line edges through the
       select channels. With every key bit 0, WLN reached 2.1 V and every key-0 level sat on
       INV1's trip point.
     - A
     - Word lines are driven in every state from the shared regulated rails VPP and VNN
       (``wordline_supply``, ``row_driver``).
     - ``rails`` testbench with every key bit 0, every key bit 1 and alternating keys (9 to
       26 mV); ``cell`` testbench at every corner. Fixed for the search trains.
   * - R11
     - At the 1.65 V gate limit the MTJs see at most 3.2 V - VDD - Vtn - \|Vtp\| in key 0, so
       the key-0 gap is bound near V_span / 6.
     - A
     - Three recorded attempts (Design notes, section Sensing margin). The third puts T2 in an
       isolated p-well tied to its own source, which removes its body effect in key 0.
     - ``sensing_margin`` row, 30 samples at every corner. Open, on the pending list with its
       best figure.
   * - R12
     - The first WLN clamp had its n-well on WLN, which forward-biased its source by the full
       supply whenever the row was off (1.07 mA per row at tt).
     - A
     - The row driver was rebuilt on the rails. Every PMOS whose drain reaches VPP sits in an
       n-well on VPP, and every n+ diffusion on VNN sits in an isolated p-well on VNN.
     - Project row ``row_driver_current`` on the ``row_driver`` testbench at ff, 1.32 V,
       105 C.
   * - R13
     - Gate stress was counted on T1 and T2 only, while the row driver's WLP_B pull-up saw 1.9
       to 2.1 V.
     - A
     - Every lv device on VPP, VNN, WLN or WLP_B stays within 1.65 V, or is thick oxide. The
       rails sit at 1.55 V from VSS and from VDD, which leaves 100 mV for their error and for
       the edges that couple into the level shifters.
     - Project rows ``gate_stress`` (select pairs, ``cell``) and ``row_driver_stress`` (every
       row-driver device in every state), both met. ``rails_device_stress`` (the supply) is open
       at 1.716 V.
   * - R14
     - The decision count compared INV1's output with VDD/2 at one instant and read 0 errors
       while every key-0 miss kept its match line high.
     - A
     - Each cell's decision is read at its MATCH output, through the output isolation, late in
       the search.
     - Project row ``cell_decisions``, 30 samples at every corner and both temperature ends.
       0 errors without mismatch; open with 2 of 296 mismatch runs wrong.
   * - R15
     - The window closed 20 ps before the sense output of a one-bit miss at tt.
     - A
     - The window is six gate stages and an rppd RC stage read by an NMOS-skewed inverter,
       which varies less over the corners than a gate chain.
     - Project row ``window_slack`` on the ``word`` testbench, at least 0.3 ns at every corner
       and both temperature ends. Open at sf (0.134 ns) and ff (0.25 ns).
   * - R16
     - The whole-core testbench slept for one clock, so the first search after a real wake never
       ran, and the controller's wake wait was shorter than the footer's ramp at ss.
     - A
     - The controller waits 26 cycles (260 ns against the 208 ns ramp at ss) and for GOOD after
       a wake, and can leave reset asleep. The ``wake`` testbench starts from the sleep
       operating point and searches in the first allowed cycle.
     - Project row ``wake_errors`` at every corner: 0 at tt, ff and fs; open at ss and sf, whose
       runs did not finish.
   * - R17
     - The standby and power rows leave out the controller.
     - A
     - The controller is split into a main part behind its own footer (``ctrl_sleep``) and an
       always-on part of 8 flip-flops that answers commands in sleep.
     - Controller testbench. The standby and power rows do not count the controller yet
       (``controller_power`` on the pending list).
   * - R18
     - A whole-core time point costs about 175 ms and XSPICE forces trtol to 1, so no whole-core
       run with the controller finishes.
     - A
     - Gear with reltol 1e-3, xtrtol 7 and Sparse, compared with a tight run over a write
       (Design notes). The macro testbench loads the table and searches in 400 ns, the wake
       testbench runs 325 ns and the update testbench 225 ns.
     - The macro run takes about 17 CPU-minutes at tt, over the 10 planned. The powercycle
       testbench is not rebuilt yet. Both stand open on the pending list.
   * - R19
     - The column's virtual ground rose by 200 mV at tt against the 60 mV that the footer was
       sized for.
     - B
     - The transient peak comes from the drivers' edges. INV1's trip now follows VSSA in the
       window, so the level that matters is the divider's share of VDD - VSSA.
     - ``cell`` testbench prints ``vssa_peak_mv``, ``sl_drop_mv`` and ``slb_rise_mv``. Open as a
       budget item.
   * - R20
     - INV1's trip point sat within 20 mV of the highest match level at ss and ff and below it
       at fs.
     - A
     - INV1's pull-up is a current source mirrored from a replica biased at 0.535 VDD
       (``trip_bias``), so its trip no longer moves with the NMOS-to-PMOS skew.
     - Project row ``cell_decisions`` (above).
   * - R21
     - A regulated search-line supply of 0.95 to 1.05 V reached at most 110 mV with ideal
       sources.
     - B
     - Not adopted.
     - None.
   * - F1
     - In sleep the WLP_B stages sit between VDD and VNN outside the footer and leak about
       230 nA at ff.
     - A
     - VNN returns to VSSA in sleep, and every WLN stage's ground is VSSA.
     - ``standby`` testbench.
   * - F2
     - A pump-only VNN loop cannot follow VDD from 1.08 V up to 1.32 V, which leaves 1.84 V on
       every T1.
     - A
     - VNN is regulated from both sides.
     - ``rails`` testbench, supply step from 1.08 to 1.32 V while awake.
   * - F3
     - Raising ACT swings eight WLN lines at once and would drop VPP below its READY window,
       cutting the first search after a write.
     - A
     - READY is latched until EN falls; the reservoirs take the edge.
     - ``rails`` testbench with ACT edges and all-word write pulses. READY holds; the rails
       move 56 to 110 mV, which stands open in ``rails_stability``.
   * - F4
     - The whole-core sequence as first planned is over 1.5 us.
     - A
     - Load and searches in one run, wake and searches in another, each from the state a
       start-up leaves. The powercycle testbench is not rebuilt yet.
     - ``macro``, ``wake`` and ``update`` testbenches; ``power_loss`` open.
   * - F5
     - A GOOD dip during a load's clear-data pulse, followed by the final set-every-valid, leaves
       a word valid with all data don't-care.
     - A
     - Twelve-pulse table load with an abort on any GOOD loss. A loss in pulse 2 still leaves
       every word valid with its old data, because pulse 1 has set every valid cell.
     - Controller testbench: a GOOD loss in each pulse of a load. The two pulse-2 cases stand
       as listed misses (``load_cut_in_pulse_2``).
   * - F6
     - 50 mV below 1.65 V must also hold the reference's spread and the comparators' offset.
     - B
     - The rail target follows from the measured error budget (Design notes, section Word-line
       supply).
     - ``rails`` testbench at every corner; ``rails_device_stress``.
   * - F7
     - GOOD had nowhere to act, the monitor no READY input, and SEL was one-hot in a load.
     - B
     - ``core_gate`` makes GOOD from SUPPLY_OK and READY and gates ACT, SRCH, SET and CLR.
       The table load selects every word in its all-word pulses, and the controller's
       always-on part answers commands in sleep.
     - Controller testbench; ``macro`` and ``wake`` testbenches.
   * - F8
     - The margin table was taken with 1.65 V word lines.
     - B
     - The cell testbench runs on the real rails.
     - ``cell`` testbench.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - id
     - failing case
     - sev.
     - fix
     - covered by
   * - L1
     - Six figures held under fewer conditions than they stated (standby, EN to READY, the
       monitor's step, latency and slack, the power-up ramp, supply loss).
     - B
     - Each names its conditions and where it is not met.
     - README, ``signoff/pending``.
   * - L2
     - After a wake and at a fast power-up GOOD rose before the rails were ready, because
       READY floated up with VSSA.
     - A
     - READY pulled down to VSS, gated and cleared by a delay chain that comes up cleared.
     - ``wake`` and ``powerup`` testbenches.
