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
     - SL low and SLB high in every written column during a clear
       (SL = (EVAL + SET) D1, SLB = EVAL D0 + CLR (D1 + D0), WBL = CLR D0).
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
     - A supply monitor forces ACT, EVAL, SET, CLR and BOOST low below a trip point between 0.85
       and 1.0 V.
     - ``powercycle`` bench, VDD ramped to zero at 1 V per us during a search train.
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
