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
   so the word lines must stay driven through the window, from boosted rails that are shared by
   the rows and stiff against the coupled charge. This is not built yet.

Clamp one threshold above VDD
   A diode-connected PMOS from WLN to VDD limits the line to VDD plus one threshold, which grows
   with the supply. At ss, 1.32 V and -40 C the cell bench measured 1.87 V of gate-source voltage
   on T2, over the 1.65 V limit.

Cell bench with one column of row drivers
   The first cell bench gave each of its eight rows a row driver, so the timing block and eight
   full-size row drivers returned their current through the one-seventeenth footer slice. The
   virtual ground rose by 110 mV and a run took two minutes. In a search every row is driven
   alike, so one row driver now serves both columns' cells with a seventeenth cell of load, and
   the timing block and row driver return through a full footer of their own. A run takes 17 s.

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

Control-section syntax
   ``>`` in an ngspice control line is an output redirection, so a vector comparison silently
   wrote a file. The benches use ``gt`` and ``lt``. A ``.param`` is not a vector in the control
   section, so the supply is read back from ``v(vdd)``.

Periphery
---------

Supply monitor too slow with an rppd divider
   The first monitor lagged 40 to 70 ns on a 1 V/us ramp, because the divider's own capacitance
   sat on the sense node. A rhigh divider with a MIM capacitor across the upper resistor, and an
   NMOS first stage against a current-limited thick-oxide load, brought the lag to 5 ns at tt.
   At ss and fs it is still 11 to 14 ns against the 10 ns target.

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

Testbench gap on the precharge cycle
   The first controller testbench never searched straight after a write or a reset, so a
   controller with no precharge cycle passed. Command streams that search right after every
   kind of ACT-low period now cover it.

Whole core
----------

Whole-core runs too slow for sign-off
   The macro bench (about 3,500 transistors, 272 MTJs and the controller in d_cosim) advanced
   about 12 ns of simulated time per minute at tt during the writes, so its 1.9 us sequence
   would take over two hours. A smoother MTJ flip (a 100 ps state time constant in place of
   20 ps) removed the sub-picosecond steps at each flip but not the cost of each time point.
   The macro and powercycle benches stop at their 10-minute limit and their rows stay open.

Word bench at the slow corners
   At ss and sf the word bench saw no miss at all within the window, and at tt and ff the
   weak-polarity miss at column 15 was not seen. Only fs gave a latency for both polarities
   (0.90 ns). The cause is not isolated yet beyond the weak-polarity levels above.

Corner crossings, run once
   The cell bench was run once by hand, without mismatch, at ss, 1.08 V, -40 C (margin 9 mV,
   strong polarity 126 mV, weak 64 mV, 6 wrong decisions), ff, 1.32 V, 105 C (84 mV, 3 wrong
   decisions, 1.73 V of gate-source voltage), sf, 1.08 V, 105 C (63 mV, 6 wrong decisions) and
   fs, 1.08 V, -40 C (-8 mV, no wrong decision). Each case is a row of the sign-off
   configuration or stands on the pending list.
