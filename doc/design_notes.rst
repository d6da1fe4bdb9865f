Design notes
============

Each note is a design failure met while the macro was built, with its cause and its fix.

MTJ model
---------

MTJ state on the middle root
   At fs and -40 C the operating point of the cell bench left some MTJs at a resistance of
   3 kOhm. The flip node is a cubic bistable, and the solver settled on its unstable middle
   root. The flip node is now pinned to its start state in every operating point.

Pin not seen during gmin stepping
   The first pin used ``analysis("static")``. Where ngspice needed dynamic gmin stepping for the
   operating point of a column of cells, the pin was not applied and MTJs started at 0.5 or in
   the wrong state. The pin now also holds while ``$abstime`` is zero.

Sensing margin
--------------

The sensing margin is the lowest miss level less the highest match level at INV1's input,
don't-care included, taken where the search line starts to fall. Its ceiling in the weak
polarity is about V_span / 6, and V_span shrinks with the word-line levels, which the 1.65 V gate
limit fixes. You can read each attempt below as one full run of the cell testbench at each of the
five corners, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 30

   * - attempt
     - tt
     - ss
     - ff
     - sf
     - fs
     - what limited it
   * - 1. First landing: word lines kicked by a capacitor and left floating (cell testbench of
       that landing)
     - 48
     - 9
     - 84
     - 63
     - -8
     - The search-line edges coupled into the floating lines, so the key-0 levels moved with
       the key and sat on INV1's trip point. 3 to 6 wrong decisions at ss, sf and ff.
   * - 2. T1 16 um and T2 8 um, a CMOS INV1 of 2 and 0.5 um, the word lines held at 1.58 V by
       stiff sources (a copy of the cell testbench outside the project, run before the supply
       existed)
     - 96
     - 98
     - 86
     - 100
     - 113
     - The key-0 gap of 100 to 120 mV, and INV1's trip point, which moves by about 90 mV
       between sf and fs. 3 key-0 misses read as matches at ss, ff and sf.
   * - 3. T2 in an isolated p-well tied to its source, INV1 with a replica-biased pull-up, the
       feedback enabled after INV1 has decided, the row driver on rails at 1.55 V taken from the
       supply's reservoirs (the project's cell testbench)
     - 142
     - 139
     - 146
     - 125
     - 86
     - At fs the don't-care level with VF held sits close to the trip point, so its feedback
       starts late and the final don't-care level stays high. No wrong decision at any corner.

In sign-off, with 30 mismatch samples at each corner and temperature end, the worst margin
was 78.9 mV, 2 of 296 runs decided a cell wrong (ff and fs, both at -40 C), and 4 runs stopped
in the operating point at -40 C in the row driver's isolation diode. The margin stays below the
specification's 150 mV at every corner, and the row stands on the pending list with its best
figure. The remaining room lies in the rail level (each 30 mV of VNN
span moved the tt margin by about 25 mV in the third attempt's runs) and in the drops on the
search path.

Cell
----

INV1 trip point drifting with temperature
   A first INV1 with a long, narrow NMOS (0.3/1 um) tripped at 0.50 VDD at -40 C and 0.66 VDD
   at 105 C, because the long device slows more with temperature than the short PMOS. Both
   devices now have the minimum length (PMOS 3 um, NMOS 0.5 um), which trips at 0.53 to 0.59
   VDD over the corners.

Weak-polarity levels with one trip point
   With T1 at 8 um and T2 at 4 um the strong polarity sat well below the weak one, and the
   combined margin at tt was 111 mV although each polarity alone had more than 160 mV. T1 was
   narrowed to 4 um and T2 widened to 6 um, which lowers the strong levels and raises the weak
   miss level. The combined margin with ideal boosted gates rose to 165 mV at tt.

T2's body effect in the weak polarity
   In key 0 T2 is a source follower with its source about 1 V above the substrate, so its
   threshold rises by about 0.1 V and the key-0 span shrinks by as much. T2 now sits in an
   isolated p-well tied to B2T, its own source in that polarity, which raised the tt margin
   from about 96 to about 140 mV in runs with stiff word lines. Each cell carries one isolbox,
   which leaks about 22 pA at 1.32 V and 105 C.

INV1's trip point moves with the NMOS-to-PMOS skew
   With T1 at 16 um the gap between the highest match and the lowest miss sat at 0.55 to 0.59
   of VDD - VSSA at every corner, but a CMOS INV1 tripped 80 to 90 mV higher at sf than at fs,
   against a gap of 90 to 120 mV, and no sizing placed it inside the gap at both. INV1's pull-up
   is now a PMOS current source whose gate VBP comes from a replica of INV1 (trip bias block),
   biased at 0.535 VDD by an rhigh divider. The trip point then follows the divider's ratio,
   0.554 to 0.563 VDD over the corners in DC runs.

Replica bias in triode
   The first replica, 1 um of PMOS at 0.5 um against 2 um of NMOS at 0.3 um, pulled VBP down
   to 70 mV, so every INV1 pull-up was fully on and the key-0 don't-care cells read as misses
   at tt. The replica's PMOS now has twice the NMOS's width at a shorter length, which keeps VBP
   near 0.47 V at tt.

Trip bias held while VSSA rises
   VBP carries 3 pF to VDD, because the INV1 edges of a whole window would otherwise couple
   into it. The mirror then holds the pull-up current of the idle state through the window, so
   the trip point rises one for one with VSSA, which reaches 60 to 100 mV during a search.
   The levels move with VSSA by about 0.45 of its rise, so the divider was set 0.04 lower than
   the gap's centre in the VSSA frame.

Feedback enabled before INV1 has decided
   With FBE at the fourth stage of the window chain the NAND saw X1 still high in every cell
   when it was enabled, pulled VF to SL and lowered each weak key-0 miss toward the match
   level. At ss, sf and ff three misses read as matches. FBE_IN is now EVAL delayed by four
   long-channel stages, 0.24 to 0.54 ns after SLB at the cells, so the loop only reinforces a
   decision that INV1 has made.

Row driver
----------

Floating word lines pick up the search-line edges
   The first row driver boosted WLN and WLP_B by a capacitive kick on a line that was left
   floating for the window. In a key-0 search every column's SLB rises while WLN floats, and T2's
   channel couples that edge into the line. With 16 columns in key 0 WLN reached 2.1 to 2.2 V at
   tt, and the weak-polarity levels rose until every cell read a miss. A stronger clamp one
   threshold above VDD held WLN only to 2.0 V. Delaying the kick until the search lines have
   switched lets the pull-up take the coupled charge, which brought WLN to 1.84 V, but the falling
   SL edge at the end of a key-1 window still takes WLP_B to -0.70 V. The boost depends on the key,
   so the word lines are now driven through the window from the shared rails VPP and VNN.

Clamp one threshold above VDD
   A diode-connected PMOS from WLN to VDD limits the line to VDD plus one threshold, which grows
   with the supply. At ss, 1.32 V and -40 C the cell bench measured 1.87 V of gate-source voltage
   on T2, over the 1.65 V limit.

Step to VDD and ground lost on ACT edges
   The first driver on the rails stepped WLN to VDD and WLP_B to ground before switching to
   the rails, with 127 devices. The step pulse was lost in the thick level shifter at ss, and
   most of the VPP charge on each ACT edge was the 144 um pull-up's own channel charge anyway.
   The step was removed, which left 68 devices.

Sensed step breaks the operating points
   Each row edge takes about 1.5 pC from each rail, 12 pC for an ACT edge or an all-word pulse.
   A step sensed rather than timed was tried: a 32 um PMOS from VDD raised WLN once XND's gate
   was low, a 32 um isolated NMOS to VSSA lowered WLP_B once XPU was off, and an inverter on
   each line ended its step before the rail's switch could turn on. In the row-driver
   testbench the charge of an ACT edge fell from 1,519 to 870 fC on VPP and from 1,360 to
   626 fC on VNN at tt, and the rails testbench by hand read 57.9 mV of ripple at tt, -40 C
   (71.9 mV before) and 100.4 mV at ff, -40 C (110.1 mV). The clean-clone sign-off run of
   commit 523d3d3 with that driver then lost its operating point in 86 of the 300 cell runs,
   5 of the 10 word runs and 3 gate-stress runs, and the standby testbench needed a node set.
   The cell run at tt, -40 C, sample 2 and the word run at tt, -40 C of that sign-off run
   converge with the driver before the step and fail with it (by hand). The step was taken out
   again, and the row driver is the one of the landing before.

Shifter nodes coupled past their rails
   The gate edges of the input devices coupled the level shifters' nodes up to 0.33 V past
   VPP and VNN, which put 1.7 to 1.9 V on thin devices. Cross-coupled holders, thick devices
   on the small VPP nodes and a rail level of 1.55 V in place of 1.58 V bring the worst thin
   device to 1.634 to 1.641 V in the row-driver testbench.

Line floating in the break-before-make gap
   With each line's pull-up and pull-down switched in turn, WLN floated for a moment and
   followed WLP_B's edge through the cells down to -0.2 V. The two lines are now sequenced so
   that each swings only while the other is driven, and each carries 380 fF of MIM. 1 pF held
   the kick as well but drew 2.5 pC per row from each rail on every ACT edge, against 1.5 pC
   now. Below 380 fF the worst device passed 1.65 V again.

Row-driver current counted twice
   The row-driver testbench sums the magnitudes of the currents from VDD, VPP and VNN, so the
   leakage from VDD or VPP into VNN is counted twice. At ff, 1.32 V, 105 C it reads 2820 nA,
   while VDD and VPP together deliver 2020 nA against the 2190 nA that the off devices leak at
   full drain bias. The project row bounds the summed figure at 5 uA, well below the 1 mA that a
   forward-biased junction drew in the first landing.

Cell bench with one column of row drivers
   The first cell bench gave each of its eight rows a row driver, so the timing block and eight
   full-size row drivers returned their current through the one-seventeenth footer slice. The
   virtual ground rose by 110 mV and a run took two minutes. In a search every row is driven
   alike, so one row driver now serves both columns' cells with a seventeenth cell of load, and
   the timing block and row driver return through a full footer of their own. A run takes 17 s.

Word-line supply
----------------

Output switches' n-well below VPP
   The VPP pump's output switches had their n-well on whichever flying node was higher. While
   the pump idled, both flying nodes sat at VDD and the well floated below VPP, so the switches'
   drains leaked VPP into it, and the supply's operating point did not converge with the
   reservoirs at their levels. The n-well now sits on VPP.

Rail level against its error budget
   In runs of the reference alone, made while the supply was designed, its untrimmed output
   spread -1.1 to +1.6 % (VPP) and -1.2 to +3.1 % (the VNN span) over the corners and three
   temperatures, the start-up overshoots by about 30 mV,
   and a step from 1.08 to 1.32 V lifts VPP by about 60 mV. At 1.58 V these add up to about
   1.68 V, so the level was set to 1.55 V. The rails testbench at tt, -40 C then read 1.5625 V
   for VPP and 1.5475 V for the span. Its idle current is 37 to 46 uA at tt, but 117 uA at ff
   and 256 uA at ss at 105 C, which is not analysed yet.

Awake operating point
   With the reservoirs at their levels, the supply's operating point in the awake state does not
   converge. By hand at tt, ss, ff, sf and fs on the whole core, and at every corner on the
   supply with its eight row drivers, ngspice fails gmin stepping, source stepping and the
   transient operating point, and with both charge pumps removed it converges at once. The
   solution itself exists: found once with the VPP ring parked and given back to the unchanged
   deck as a node set, it converges at once. Gmin stepping fails where a latch, a comparator or
   a running ring has to flip on the way. With the large early shunts the reference reads a rail
   as short, a ring starts, the VPP comparator's output sits mid-way, and at about 7.7e-9 S
   they must all flip together. The PSP model has no voltage limiting, so one bad Newton step
   runs away, and the transient operating point fails on its first step in every deck here.
   Three circuit attempts were run on the supply deck at the five corners:

   ==============================================================  =================================
   change                                                          corners that converge
   ==============================================================  =================================
   keepers on the pumps' boost, flying and well nodes              sf only
   the same, with every stage of a stopped ring held (NOR, NAND)   tt, ff, sf, fs (ss fails)
   the same, with each stage held by one parallel device           tt, sf, fs
   ==============================================================  =================================

   At ss the last two stall in the VNN clamp's level shifter, which settles half-way (0.29 and
   0.78 V) on its own at ss, -40 C, 1.08 V. None of the changes is taken into the supply. The
   same runs found the VNN pump's well node 0.30 V below VSSA in the operating point, which
   forward-biases three sources, and a row-driver node held only by the leakage of off thick
   devices. The cell, word, energy, macro, wake and update testbenches therefore take the rails
   from the reservoirs alone (subcircuit wl_reservoir, the same one the supply uses).

   The macro, update and wake testbenches now run the real supply. A node set of its awake state did
   not converge at tt: the whole core converges only through dynamic gmin stepping, which
   starts at 1e-3 S and drops a node set after its first step. An ``.ic`` holds its node
   through the stepping and releases it at the first time step, so these testbenches hold 28
   nodes of the supply at their awake values (comparators reading the rails reached, READY and
   its latches set, the rings parked, the clamp off, the pumps idle). With READY held as well
   the operating point converges at tt, ss, ff, sf and fs. At ss the clamp's comparator reads the
   span as over its level and acts from the first time step, as it would on chip.

   The energy testbench held the same supply nodes and READY, but not SUPPLY_OK. With the
   monitor's new detector its operating point failed at tt in the sign-off run of commit
   e663ce8, every node NaN. With SUPPLY_OK held as well, as the macro testbench does, it
   converged by dynamic gmin stepping (by hand at tt).

Supply step stalls the simulator
   A step from 1.08 to 1.32 V in 20 ns stopped ngspice in the VNN pump's isolation diode at tt,
   105 C and at ss, -40 C. The rails testbench now ramps the step over 100 ns.

READY set before the rails
   The delay chain that holds READY back while the reference settles was precharged in sleep,
   and the VPP tap's capacitive divider carried its sleep charge past EN. READY rose while VPP
   was still 1.31 V at ff, -40 C. The chain is gated by EN, the VPP divider is resistive, and a
   latch must first see each rail short before it may report it reached.

GOOD before the rails after a wake and at power-up
   READY and its latches sit on VSSA and were cleared only while EN was low. In sleep VSSA
   floats up to VDD with every latch node, READY included, and the core gate reads READY
   against VSS. After a wake the monitor raises SUPPLY_OK, which is EN, about 15 ns after SLEEP
   falls, while the footer's gate takes about 100 ns to pull VSSA down, so GOOD rose 23 ns after
   SLEEP fell with VPP and VNN still at 1.20 V, and every search after the controller's wait was
   answered wrongly (whole core with the controller at tt). At power-up the footer's gate lags
   a fast ramp. With a 10 ns ramp to 1.32 V, VSSA floated up to 0.98 V before the footer
   conducted, READY's low level with it, and GOOD pulsed for 11.1 ns at fs and 8.5 ns at ss
   (power-up testbench). The delay chain came up set as well, because its capacitors held its
   nodes at VSSA, which was the chain's set state, and its pull-ups could not charge them with
   0.3 V across them.

   READY is now pulled down to VSS through its own output stage, so it reads low wherever VSSA
   sits. The delay chain's nodes rest discharged to VSSA in the cleared state and are charged
   by weak PMOS pull-ups, so it comes up cleared whenever its capacitors start without charge
   (OK to OKD 135 ns at tt, within 10 % of the chain before at every corner, by hand). READY's
   latches clear on OKD instead of EN, and READY needs OKD, so neither can be set until the
   chain has run its whole delay with EN high and a ground under it. The power-up testbench
   then read one GOOD edge at every corner for the 10 ns and 2 us ramps and at fs and ss for
   the 10 ns ramp to 1.32 V, with both rails at 1.53 V or more. The rebuilt wake testbench,
   which runs the real supply from the sleep operating point, read 0 wrong responses at tt, ff
   and sf, with GOOD 443 to 942 ns after SLEEP falls. EN to READY in the rails testbench at tt
   moved from 378.2 to 378.8 ns and the standby current at ff from 192.2 to 192.1 nA (by hand).

VNN limit cycle
   With slow taps and a strong clamp, VNN cycled between spans of 1.3 and 1.78 V. The
   capacitive divider's ratio was matched to the resistive one and the clamp weakened.

VPP pump stalled at ss
   The thick-oxide gate boost of the charge switches swung only from 0.6 to 1.5 V at ss,
   -40 C, so the pump stalled. Isolated thin NMOS charge switches with a small doubler for
   their gates fixed it.

Testbenches
-----------

Word supply lost in the hierarchy
   In the first core runs every node inside the words sat at ground, although the row drivers
   beside them worked. ngspice loses the connection of a node named like a parameter on an
   instance line of 100 or more nodes, and sign-off defines the parameter ``vdd`` while the word
   and array instances carry over 100 nodes. The supply net of the word, the array and the core
   is now called VPWR.

Levels sampled while the drivers switch
   The cell bench first sampled MID when EVAL fell through VDD/2. By then the EVAL driver and
   the column driver were discharging into the virtual ground, which rose by 110 mV. The levels
   are now sampled when EVAL starts to fall (0.95 VDD).

Operating points that do not converge at -40 C
   The cell testbench's operating point failed at ss and fs, -40 C, with the singular-matrix
   warnings ending in the isolation diode of an isolated well. Loosening abstol to 1e-10 A and
   vntol to 10 uV, in the sign-off configuration's options for every testbench, made it
   converge. Four of the 300 mismatch runs of the cell testbench still stop there at -40 C.

Negative values in compose
   ``compose v values 1 -2`` reads ``1 -2`` as one expression, -1. Every maximum or minimum of
   values that can be negative is now taken by arithmetic on vectors.

Sparse pivots at ss, -40 C
   The macro testbench at ss, -40 C printed nothing within its limit. Over its first 20 ns it
   took the same 854 iterations and 78 time points as at tt, but 216 s of CPU against 30 s,
   161 s of it in factoring. Sparse had taken off-diagonal pivots while gmin stepping at that
   corner and kept them, and the fill-in grew from 40,583 to 203,261 entries. With pivtol 1e-18
   and pivrel 1e-8 it keeps the diagonal (fill-in 32,883 at ss, 25,424 at tt), with the same
   iterations and time points, and the whole run at ss took 846 s. Every whole-core testbench
   uses these thresholds.

Wake testbench started awake
   The first runs of the rebuilt wake testbench reached the awake operating point, because
   d_cosim starts every output at 0, so SLEEP was low through it, and XSPICE solves the first
   operating point before any digital event. SLEEP's output stage is now fed from the larger
   of the controller's output and an analog source held at VDD until 1 ns, by when the
   controller drives SLEEP high itself. The run ends on a copy of DONE delayed by 2 ns, through
   ``stop when``, because a run paused there and resumed stopped at once with a time step too
   small at RST.

Sleep operating point at -40 C
   The wake testbench starts from the core's sleep operating point with its real supply. At tt
   a node set alone failed gmin and source stepping, because VPP floats on its reservoir in
   sleep, and holding VPP at VDD by ``.ic`` converged (its free value is 1.2000 V). At ss and
   fs, -40 C no setting tried converged: node sets, ``.ic`` on VPP, VNN, VSSA and the
   reference's supply, KLU, Sparse's default pivots, more gmin and source steps, a larger
   shunt resistance and a finer transient operating point. Each stops in row driver 0's
   isolation junction. The same models at 27 C converge. The cause is not found, and the wake
   row stands open at those corners.

Powercycle testbench rebuilt
   The first powercycle testbench powered the whole core up from zero and ran seven rounds over
   3 us, so it never finished. It is now two decks of under 400 ns that start awake with the
   table in the MTJs: a ramp at 1 V/us from 1.04 V, 50 mV above the highest trip, to 0.7 V during
   a search train, and a cut in one pulse of a single-word write followed by a search, one run
   per pulse. The four cuts with their checks would take about 560 ns in one run. The ramp
   stopped at tt in the isolation diode as GOOD fell, until breakpoints every 0.5 ns over the
   monitor's trip range kept the steps short there, and its operating point failed at ss,
   -40 C with VDD at 1.04 V, so VDD now starts at the corner's supply and falls to 1.04 V over
   the first 30 ns. Both decks keep the rails on the reservoirs with READY held.

Isolation diode stops the whole-core runs
   The macro testbench with the supply in stopped at ss, -40 C at 351.8 ns with "timestep too
   small" in the p-well to deep n-well diode of row driver 0's isolation box, and an earlier
   deck at tt at 104 ns in the same device. The kit models that diode with 500 kOhm in series
   and no capacitance, so its inner node hangs on picoamperes. A gmin of 1e-11 S stopped at the
   same instant. With a 0.5 ns maximum step in place of 1 ns the run passed at ss (1,263 s of
   CPU, 6,381 time points), but the wake testbench then stopped at ss at 9 ns in the same
   device, where 0.2 ns passed and a 1e12 Ohm rshunt and trapezoidal integration did not. The
   macro, wake and update testbenches now take at most 0.2 ns steps. This avoids the stops
   rather than removes their cause, so another deck or corner can still meet one.

   The same kit device stopped other testbenches in later sign-off runs, each time at a
   different corner. In the run of commit c63f732 the rails testbench stopped at tt and ss,
   -40 C in the VNN pump's isolation box, and in the run of commit e663ce8 at ff, -40 C at
   399 ns (there in the box's reverse-leakage diode), while tt and ss, -40 C then passed by
   hand and in sign-off. In that run the word testbench at sf, -40 C stopped at its first time
   point in a row driver's box after its operating point had failed. The cause is not found
   yet.

Pump restart stops the rails testbench
   With the column driver of commit c63f732 the rails testbench stopped at tt and ss, -40 C, at
   1,359.8 and 1,079.2 ns with "timestep too small" in the p-well diode of the VNN pump's
   isolation box. Both stops lie where the controller hands over from the VPP pump to the VNN
   pump. RUNP had fallen 8 to 10 ns before RUNN rose, the steps had grown to the 1 ns maximum
   in between, and the next step took in the RUNN edge. At tt its Newton iteration diverged
   (VSSA reached -47 kV and VNN -1.2 kV in the iterates) and turned to NaN after 76 iterations.
   ngspice starts each shorter retry from that solution, so 13 retries down to 1e-20 s failed
   after 100 iterations each. The diode is named only because it was the last device to report
   non-convergence before the NaN. It carries its gmin current of 1.5 pA until the stop, and
   one isolbox driven into forward bias and into breakdown at -40 C runs without a stop.

   With the column driver of commit e663ce8 the runs at tt and ss, -40 C passed with 1 ns steps,
   but at tt the same restart took 63 iterations with iterates above 100 V. ff, -40 C stopped at
   399.0 ns in the same way, on a 0.76 ns step that took in the first rise of RUNN in start-up,
   and named dinrevh of the same box. The table counts the Newton iterations of the hardest
   step and of the whole run, on decks without measurements run by hand. The testbench now
   takes at most 0.2 ns steps, with which tt, ss and ff at -40 C complete (sign-off decks by
   hand) and their figures move by at most 2 mV. The other seven corners have not been run
   with the shorter step.

   ============  =========  ==============  ========  ==============  ========
   maximum step  column     tt, hardest     tt, run   ss, hardest     ss, run
                 driver     step                      step
   ============  =========  ==============  ========  ==============  ========
   1 ns          c63f732    stop                      stop
   1 ns          e663ce8    63              57,766    33              80,538
   0.5 ns        c63f732    50              61,180    43              83,445
   0.3 ns        c63f732    17              65,394    16              87,072
   0.2 ns        c63f732    8               70,684    8               89,237
   ============  =========  ==============  ========  ==============  ========


Control-section syntax
   ``>`` in an ngspice control line is an output redirection, so a vector comparison silently
   wrote a file. The benches use ``gt`` and ``lt``. A ``.param`` is not a vector in the control
   section, so the supply is read back from ``v(vdd)``.

Timing
------

Window against latency over the corners
   The window must cover the column drivers' delay and the slowest one-bit miss with 0.3 ns to
   spare at every corner and stay under 1.5 ns. An inverter chain varies 2.2 to 2.5 times from
   ff, -40 C to ss, -40 C, while the delay and latency that it must cover vary about 1.9 times,
   so a chain long enough at ff passed 1.5 ns at ss. An rppd RC stage read by an inverter that
   is skewed toward its NMOS trips near Vtn, which makes it longer at ff than at ss. Six stages
   and that RC stage give 0.81 ns at ff and 1.48 ns at ss in the cell testbench. A stage read
   near VDD - |Vtp| on a rising edge was tried as well and gave less slack at ss, 105 C and ff.
   In sign-off the word testbench reads 0.134 ns of slack at sf, 105 C, 0.19 ns at sf, -40 C
   and 0.25 ns at ff, and 0.30 ns or more elsewhere.

Search energy with the longer window
   The window now covers the latency, so it is 1.0 ns at tt instead of 0.67 ns, and each
   cell's divider current flows 50 % longer. With INV1's reference current in every missing
   cell the energy testbench reads 473 fJ per bit at tt, over the 400 fJ of the specification.

Periphery
---------

Supply monitor too slow with an rppd divider
   The first monitor lagged 40 to 70 ns on a 1 V/us ramp, because the divider's own capacitance
   sat on the sense node. A rhigh divider with a MIM capacitor across the upper resistor, and an
   NMOS first stage against a current-limited thick-oxide load, brought the lag to 5 ns at tt.
   At ss and fs it is still 11 to 14 ns against the 10 ns target.

GOOD too slow for a cut in a write
   In the powercut testbench at tt a cut in the last pulse of a write was never seen by the
   controller, because GOOD reached it 17 ns after the write's last edge. The monitor's own
   figure had hidden the core gate: read at the core gate's output, GOOD fell 25.4 ns (ss) and
   21.4 ns (fs) after VDD crossed the trip on a 1 V/us ramp, and at ss and fs, -40 C it never
   fell on a 3 ns step to 0.7 V, because the gate's thick-oxide stages barely conduct there. The
   two devices that pull GOOD low are now thin oxide (each sits with no voltage across it in
   sleep), the detector's output node lost its feedback capacitor and part of its load, the
   reference capacitor grew so that the reference leads a falling supply, and a 2.8 um MIM from
   the reference to SLEEP cancels its overshoot at wake. In the block testbench GOOD now falls
   within 8.0 ns of the trip on the ramp and within 14.9 ns of the start of the step at every
   corner and both temperature ends. Both blocks draw about 0.9 nA more in sleep at ff,
   1.32 V, 105 C, from the gate current of the thin devices that are on there.

Monitor sleep current
   The monitor's sleep current first read 2 to 200 nA. The reference node discharged through
   2.4 MOhm over microseconds and kept the detector on. A discharge switch on the reference fixed
   it.

SLB pull-up oversized
   The SLB pull-up was first sized for 10 mV at 1.2 mA, which cost 2 pJ per key-0 column in every
   search. In the weak polarity T2 is a source follower whose level follows WLN, and the column
   draws at most 0.8 mA, so the pull-up was cut from 330 um to 112 um.

Controller
----------

Reserved words in Icarus
   ``first_match``, ``before`` and ``program`` are SystemVerilog keywords, and Icarus stopped with
   a syntax error. The instances and variables were renamed.

d_cosim port width
   Icarus passes at most 32 bits per port to ngspice. With one 64-bit output vector the upper
   bits never moved. The wrapper now has four output vectors of 32 bits or fewer.

Table load cut after its first pulse
   The table load sets every valid cell in its first pulse, because a valid cell that was never
   written (both MTJs low) reads like X and a clear alone cannot move it to 0. Between that pulse
   and the clear of every valid cell, every word reads valid with the data it held. A GOOD loss
   there ends the load with no further pulse, and a word that was empty before (all data X)
   then matches every key. The controller testbench keeps the two cases (GOOD lost in the setup
   and in the strobe cycle of pulse 2) as listed misses. No pulse order of set and clear avoids
   the window, since only a set raises the MTJ that a 0 needs. A setting of every valid cell
   once after manufacture, and a load of eleven pulses, would close it and is not built.

Host output held back in d_cosim
   The host script's progress lines reached the log only when ngspice ended, because Icarus
   buffers its output when it writes to a file or a pipe. Each line is now flushed as it is
   written, so ``make demo`` shows the commands as ngspice reaches them.

Struct members in always_comb
   Icarus printed dozens of "sorry" warnings for struct member selects inside ``always_comb`` in
   the main controller's next-state block. That block is written as ``always @*``.

Wake run against an empty stand-in
   The first Icarus run of the wake sequence read two wrong searches, because the core's
   behavioural stand-in starts with every MTJ low and the wake run loads nothing. The testbench
   now writes the pattern file's table into the stand-in before a wake or update run.

Testbench gap on the precharge cycle
   The first controller testbench never searched straight after a write or a reset, so a
   controller with no precharge cycle passed. Command streams that search right after every
   kind of ACT-low period now cover it.

Whole core
----------

Whole-core runs too slow for sign-off
   The first macro bench (about 3,500 transistors, 272 MTJs and the controller in d_cosim)
   advanced about 12 ns of simulated time per minute at tt during the writes, so its 1.9 us
   sequence would take over two hours. The bench now loads the table in twelve pulses and runs
   400 ns, and its simulator settings were chosen on the first 130 ns of a whole-core deck at
   tt that initialises two words (six MTJ flips), against a run with gear, reltol 1e-4, trtol 1
   and a 200 ps maximum step:

   =====================================================  ===========  ================  =========
   settings                                               time points  latest MTJ flip   rails
   =====================================================  ===========  ================  =========
   reltol 1e-4, trtol 1, 200 ps maximum step (reference)  5,866        --                --
   reltol 1e-3, xtrtol 7, 1 ns maximum step               1,411        90 ps             4.7 mV
   the same with chgtol 1e-13 (the benches' setting)      1,065        137 ps            5.6 mV
   the same with vntol 1e-4 and abstol 1e-9 as well       1,066        140 ps            5.7 mV
   the same with reltol 2e-3                              826          109 ps            6.0 mV
   reltol 1e-3, xtrtol 7, 2 ns maximum step               1,396        189 ps            6.2 mV
   =====================================================  ===========  ================  =========

   Every MTJ ended in the same state in every run. The last two columns give the largest shift
   of an MTJ flip and of a rail against the reference. A 2 ns maximum step saves nothing,
   because the clock edges and the pulses set the step. The runs shared the machine with other
   jobs, so their CPU times (1,655 s for the reference, 447 s for the second row) are only a
   guide. ngspice with KLU ran a whole-core deck with d_cosim about 50 times slower than with
   Sparse, so the whole-core benches select Sparse.

Looser tolerances stop in the isolation diode
   With vntol 1e-4 and abstol 1e-9 the full macro bench stopped at 175 ns with "timestep too
   small" in the isolation diode of row driver 0, and the update bench at 86 ns on VSSA, although
   the 130 ns comparison above had passed. The whole-core benches keep the kit's vntol and abstol
   and loosen only reltol and chgtol.

Table load drains the rails' reservoirs
   The first macro run of the table load at tt (by hand from sign-off's deck, reltol 1e-3 and
   xtrtol 7) wrote every MTJ correctly and flipped none in the searches, but answered one key
   wrongly: the key that misses words 1 and 2 by one bit in the weak polarity (key 0 on a stored
   1, at bits 15 and 0) matched words 0 to 3. In the waveforms VPP fell from 1.55 V to 1.49 V by
   50 ns, 1.35 V after the three all-word pulses, 1.29 V after the eight word pulses and 1.19 V
   after the final set of every valid cell and the ACT edge, and VNN rose from -0.35 V to
   -0.04 V. With a word-line span of 1.23 V in place of 1.55 V the weak-polarity miss no
   longer pulls its match line down. Each all-word pulse takes about 12 pC from VPP, against
   the 4.7 pC of the eight lines alone. The bench runs the rails on the reservoirs because the
   supply's awake operating point does not converge, so the pumps' recovery is not in it; the
   rails testbench shows dips of 61 to 110 mV on a single all-word pulse with the pumps running.
   With the real supply in the testbench the same run answered every key right, wrote every
   MTJ and flipped none at tt, ss and ff in the sign-off run of commit 523d3d3, which had the
   stepped row driver. VPP fell to 1.45 V at 87 ns at tt during the all-word pulses and the
   pump brought it back before the searches. With the driver before the step, a run by hand
   at tt on the supply (before the column driver and GOOD changes) read the same: 0 search
   errors, 0 write errors, 0 flipped MTJs, VPP down to 1.40 V. That dip is still far over the 30 mV that the plan
   allows the rails.

All-word clear took both MTJs of the valid cell at 1.08 V
   In sign-off the macro testbench at ss, sf and fs (1.08 V) left word 7's valid cell (low,
   low) after the load, which reads like X, so the empty word matched every key. The landing
   before blamed the first pulse, but the waveforms at ss, -40 C show that pulse raising the
   cell to X in every word. The second pulse, which clears every valid cell at once, drew
   eight cells' clear current from the valid column's WBL driver, sized for one cell. WBL sagged
   to 0.94 V and MID to 0.64 V once the first MTJ had gone low, so the partner MTJ, which must
   keep its state, carried 46 uA against its 40 uA critical current and went low 3.5 ns later.
   The final pulse set the valid cells of words 0 to 6 again and hid the fault there. The WBL
   driver is now 96 um with a two-stage taper, and the rerun at ss, -40 C (stand-in rails)
   wrote every MTJ and left word 7 empty.

Data clears take the partner MTJ at sf
   With the supply in, the macro testbench at sf (1.08 V) left 80 MTJs low that the load had
   to keep high, every one the partner of an MTJ cleared in its word's data pulse. In word 0,
   column 0 (by hand, sf, 1.08 V) the clear of b2 drew 146 uA through T2, and 208 uA once b2
   was low. The write gate's 1 um NMOS, slow at sf, then held MID only at 0.37 V against WBL at
   0.05 V, so b1 carried 48 uA toward SL against its 40 uA critical current and went low 3 ns
   later. On the reservoirs alone VPP had sagged to 1.2 to 1.35 V by then and T2 drew less,
   which hid the fault in the landing before.

   A 3 um write-gate NMOS brought the count to 8 (macro testbench by hand, sf), and the rest
   were the mirror case. In word 5, column 0 the clear of b1 held MID at 0.77 V against WBL at
   1.08 V while b1 drew 250 uA, and b2, with SLB at 1.08 V, carried 45 uA in its clear
   direction. The column driver held the partner's far line at the level that the write gate
   was meant to keep MID at, so any drop across the gate went into the partner. It now drives
   that line the other way: a clear of b2 raises SL, and a clear of b1 keeps SLB low, so the
   partner carries current in its set direction, which cannot move a stored 1. The controller
   never clears both MTJs of a cell in one pulse, and the all-word clear of the valid cells
   keeps b2 in the same way. The write gate is back at 1 um. The rerun at sf (by hand) wrote
   every MTJ, answered every key and flipped none.

Searches wrote every cell before the monitor tripped at ss
   The powercycle testbench at ss, -40 C ended its ramp with 101 MTJs flipped, every one in the
   search that started at 166 ns with VDD at 0.913 V, before the monitor tripped at 0.89 V. The
   key with every bit 1 drives about 130 uA through both MTJs of every cell, against the 70 uA
   critical current, because the word lines stay on their rails while VDD falls. The search-line
   pulse grows as VDD falls, from 1.96 ns at 1.035 V to 2.84 ns at 0.935 V and 3.11 ns at
   0.915 V, and there it outlasts the MTJs' 3 ns switching time. The monitor's trip rose with
   temperature (0.876 V at -40 C and 0.928 V at 105 C at tt, block testbench by DC sweep), so it
   was lowest where the gates are slowest.

   The detector NMOS now runs at a lower current density, just below its
   zero-temperature-coefficient point, so the trip falls slightly with temperature, and the
   divider ratio is 0.83 in place of 0.93. A MIM capacitor from the reference to ground makes
   the capacitive divider match the resistive one, which removed a reference step at wake that
   the larger ratio had grown. Over the corners at -40 and 105 C the trip now spans 0.88 to
   0.97 V, with the highest at ss, -40 C, GOOD falls between 9 ns before and 1.5 ns after the
   DC trip on a 1 V/us ramp and within 8.7 ns of a 3 ns step to 0.7 V, and the monitor draws
   1.5 nA in sleep at ff, 105 C, 0.4 nA more than before (supply_monitor block testbench, with
   SUPPLY_OK loaded by the core gate alone). In the core SUPPLY_OK also drives the word-line
   supply's EN inputs (the dividers' and the VPP pump's switch gates, the control block and the
   clamp), and with that load GOOD falls later and misses 9 ns on the step at ss, -40 C.
   The powercycle testbench at ss, -40 C (by hand) then read a trip at 0.965 V and no flipped
   MTJ.

Macro testbench over its CPU budget
   The load and five searches take 5,451 time points (about 0.19 s each) and 1,029 s of CPU at
   tt, against 600 s planned. The twelve write pulses take about 300 time points each, set by the
   MTJ flips and the row drivers' edges, and the 1 ns maximum step and the clock edges add about
   16 time points per 5 ns of quiet time.

Word bench at the slow corners
   At ss and sf the first word bench saw no miss at all within the window, and at tt and ff
   the weak-polarity miss at column 15 was not seen, because the key-0 levels sat on INV1's
   trip point. With the rails and the rebuilt decision path every one-bit miss is seen. The
   bench now starts awake and runs only its three searches, 65 ns in all.

Word testbench's operating point
   In the sign-off run of commit c63f732 the word testbench found no operating point at ss,
   105 C and fs, -40 C. Every node read NaN after gmin and source stepping had failed, and the
   same deck with Sparse failed too. A node set of VSSA near ground and GOOD at VDD let the
   failing deck converge by source stepping, but in the run of commit e663ce8 the same node set
   failed at sf, -40 C. On that deck a node set of VSSA alone converged by gmin stepping, while
   VSSA with GOOD, VSSA with GOOD and VBP, and no node set failed. With VSSA alone the
   testbench converged at all eleven runs of its rows by hand (latency 0.29 to 0.77 ns). The
   node set only guides the first iteration, so the searches start from the same state, but
   the outcome moves with small netlist changes, and another change can meet the fault again.

Standby current over its limit
   The standby testbench now starts from the sleep operating point of the whole core and reads
   215 nA at ff, 1.32 V, 105 C, of which the footer takes 61 nA. The first landing read 182 nA
   after a 4 us drift. The rest has grown with the row drivers' large devices, the isolated
   wells and the supply, and it is not broken down by block yet.

Rails runs over their limit on a busy machine
   A clean-clone CI run of commit 1795ccf failed because 8 of the 10 rails runs had not
   finished within their 15-minute limit while other simulations shared the machine. In the
   later clean runs, with nothing else running, the longest took 12.2 minutes. The limit is
   now 30 minutes. The runs themselves are no faster, so the rails testbench stays the largest
   share of the sign-off time.

Sign-off run over 30 minutes
   The clean-clone CI run of commit 0cfbba9 took 83 minutes on 8 cores, with nothing else
   running. The time between each run's deck and its last output line, summed over each
   testbench's runs, was:

   ===========  ====  ============  ==============
   testbench    runs  sum (min)     longest (min)
   ===========  ====  ============  ==============
   rails        10    145.6         18.2
   macro        5     109.1         23.5
   powerup      12    95.5          10.4
   cell         310   86.7          0.5
   wake         5     76.8          27.3
   powercycle   5     35.5          8.0
   word         11    32.2          3.5
   powercut     4     21.2          6.0
   energy       1     13.7          13.7
   update       1     12.2          12.2
   standby      1     2.8           2.8
   row_driver   11    2.1           0.2
   ===========  ====  ============  ==============

   The sum is 633 minutes, so 8 cores need at least 79 minutes. The macro and wake runs take at
   most 0.2 ns steps because of the isolation-diode stops, and the wake runs simulate the
   supply's whole restart (up to 1035 ns at sf). The rails runs simulate 2.2 us of start-up,
   search trains and write pulses, and the power-up runs up to 4 us at 0.2 ns steps. Each run
   took about twice as long with eight sharing the machine as it did alone. Reaching 30 minutes
   needs the rails, macro, power-up and wake runs at about a third of their time.

Wrong decisions undercounted
   The cell testbench counted 2 wrong decisions in 296 mismatch runs in the landing before. Its
   compose lines listed the measured values as ``$&a $&b``, and ngspice reads a negative value
   after another as a subtraction, so a MATCH level of -4.7e-11 V merged two cells into one
   value. Every measured value in a compose line is now in parentheses. The next sign-off run
   counted 21 wrong runs of 297, 19 of them at fs, -40 C.

Corner crossings, run once
   With the first landing's word lines the cell bench was run once by hand, without mismatch,
   at ss, 1.08 V, -40 C (margin 9 mV, strong polarity 126 mV, weak 64 mV, 6 wrong decisions),
   ff, 1.32 V, 105 C (84 mV, 3 wrong decisions, 1.73 V of gate-source voltage), sf, 1.08 V,
   105 C (63 mV, 6 wrong decisions) and fs, 1.08 V, -40 C (-8 mV, no wrong decision). The
   crossings have not been run again on the present design; with it the cell bench at ss,
   1.32 V, -40 C gave 124 to 126 mV and no wrong decision in runs with stiff 1.58 V word lines
   outside the project.
