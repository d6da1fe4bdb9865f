# NVTCAM

NVTCAM is an 8-word by 16-bit nonvolatile ternary CAM macro in IHP SG13G2 for the
packet-classification rules of an industrial Ethernet switch. Every bit is stored in a pair of
magnetic tunnel junctions (MTJs), so the rule table survives power loss, and the array is gated
off behind a thick-oxide footer between bursts of searches. Each cell is the asymmetrical P-N cell
with body-bias feedback ("A High-Speed Robust NVM-TCAM Design Using Body Bias Feedback", section
3.3), carried to the 1.2 V sg13_lv devices. The macro runs from one supply of 1.08 to 1.32 V over
-40 to 105 C.

This is the fourth cut. Every block exists as transistors, the word lines are driven from
regulated rails, the controller loads a whole table in twelve pulses, and the whole core runs
with its controller and its word-line supply in testbenches under 400 ns. At every corner the
table load and its searches come out right, and neither the searches nor a supply loss flip an
MTJ. Several rows are not met yet, and the list of
what is open is `signoff/pending`, which CI prints.

## Block diagram

```
 host ── controller (rtl/, SystemVerilog, 100 MHz) ──────────────────────────────┐
           SLEEP ACT SRCH SET CLR SEL[7:0] D1[16:0] D0[16:0]        MATCH[7:0] GOOD │
 ┌──────────────────────────────────── core (spice/) ────────────────────────────┼─┐
 │ supply_monitor ── SUPPLY_OK ── wordline_supply ── READY, VPP, VNN              │ │
 │ core_gate (GOOD = SUPPLY_OK READY) ── timing ── PRE_B EVAL FBE_IN              │ │
 │    │            │                                                             │ │
 │ row_driver ×8 on VPP/VNN    column_driver ×17 ── SL SLB WBL                    │ │
 │    │ WLN WLP_B WWL WWL_B FBE      │                  trip_bias ── VBP           │ │
 │ array: word ×8 = cell ×17 + match_sense, 272 MTJs ── MISS[7:0] ── sleep_switch ─┘ │
 │ footer (VSSA to VSS), output isolation                                            │
 └──────────────────────────────────────────────────────────────────────────────────┘
```

| block | file | what it does |
|---|---|---|
| cell | spice/cell.sp | select pair T1 (PMOS, own n-well, 16 um) and T2 (NMOS, 8 um, isolated p-well tied to its source), write gate to MID, INV1 with a current-source pull-up from VBP, INV2, match-line pull-down, NAND3 feedback on T1's well |
| trip_bias | spice/trip_bias.sp | replica of INV1 biased at 0.535 VDD, which sets every INV1's trip point |
| match_sense | spice/match_sense.sp | match-line precharge and sense inverter |
| column_driver | spice/column_driver.sp | SL = (EVAL + SET + CLR) D1, SLB = EVAL D0 + CLR D1, WBL = CLR D0; in a clear the MTJ that keeps its state carries current in its set direction; SL, SLB and WBL each drive the current of eight cells |
| row_driver | spice/row_driver.sp | WLN between VPP and ground, WLP_B between VDD and VNN, through level shifters, sequenced so that no line floats; write gate and feedback enable |
| wordline_supply | spice/wordline_supply.sp and spice/wl_*.sp | bandgap reference, VPP and VNN charge pumps with their comparators and 200 pF reservoirs, VNN regulated from both sides, READY low until both rails have been read short and then reached with EN high and VSSA down, then latched until EN falls |
| core_gate | spice/core_gate.sp | GOOD = SUPPLY_OK and READY; blocks ACT, SRCH, SET and CLR while GOOD is low or RST is high |
| timing | spice/timing.sp | precharge release, evaluation window (six gates and an RC stage), feedback enable after INV1 has decided |
| sleep_switch | spice/sleep_switch.sp | thick-oxide footer, its slew-limited gate driver, always-on output isolation |
| supply_monitor | spice/supply_monitor.sp | lowers SUPPLY_OK below a trip point between 0.88 and 0.97 V, highest when cold and slow, where the search window is longest; GOOD falls within 2 ns of the trip on a 1 V/us ramp and within 9 ns of a 3 ns step to 0.7 V with SUPPLY_OK loaded by the core gate alone (block testbench by hand on the committed monitor, every corner at -40 and 105 C). In the core SUPPLY_OK also drives the word-line supply's EN inputs, and with that load the step figure is not met at ss, -40 C |
| word, array, core | spice/word.sp, array.sp, core.sp | hierarchy netlists kept by hand; core.sp holds the search path (core_path) and the core with its supply |
| MTJ | va/mtj.va, spice/mtj_bench.sp | Verilog-A bench model: 2 kOhm and 4 kOhm, 70 uA and 40 uA critical currents, 3 ns switching time |
| controller | rtl/ | search, write (clear valid, set data, clear data, set valid), invalidate, init, table load in twelve pulses, sleep, wake with its wait, abort on GOOD loss; an always-on part of 8 flip-flops answers commands in sleep and drives both footers |

The rails sit 1.55 V above VSS (VPP) and 1.55 V below VDD (VNN), which leaves 100 mV of the
process's 1.65 V for the reference's untrimmed spread, the pumps' ripple and the edges that
couple into the row drivers' level shifters.

## Results

Figures from the transistor schematics with estimated wire loads (no layout is extracted yet),
each with the testbench and the corners of the run that made it. Unless a row says otherwise,
the figure comes from the clean-clone sign-off run described below (`signoff run`, every
corner, both temperature ends where the row asks for them, 30 mismatch samples on the cell
rows). "By hand" means one run of the testbench's deck without mismatch, outside sign-off.

| figure | limit | value | testbench, corners |
|---|---|---|---|
| sensing margin, both polarities | at least 150 mV | 79.7 mV over 298 mismatch runs (fs, -40 C; 2 runs found no operating point at -40 C); without mismatch 85 mV at fs, -40 C | cell, every corner |
| wrong decisions at MATCH | 0 | 0 in the 60 mismatch runs at tt that the row judges; in the margin row's runs 21 of 30 at fs, -40 C decide wrong, with 1 or 2 cells each | cell, every corner |
| largest gate-source voltage of the select pairs | at most 1.65 V | 1.550 to 1.566 V | cell, every corner |
| largest voltage on a row-driver device | at most 1.65 V | 1.616 to 1.641 V | row_driver, every corner |
| row-driver supply current, worst state | at most 5000 nA | 2820 nA (2020 nA from VDD and VPP, against 2190 nA of off current) | row_driver, ff, 1.32 V, 105 C |
| one-bit miss latency, both polarities and end columns | at most 2 ns | 0.29 ns (ff, -40 C) to 0.77 ns (ss, 105 C) with VPP and the VNN span at 1.55 V and the word testbench's key and stored pattern. Lower rails within the regulated band and other keys and stored patterns read slower | word, every corner |
| window slack over the one-bit misses of the word testbench | at least 0.3 ns | 0.184 ns at sf, 105 C, 0.237 ns at sf, -40 C, 0.270 and 0.274 ns at ff, 0.34 to 0.55 ns elsewhere (rails at 1.55 V, the word testbench's pattern). Lower rails and other patterns leave less slack | word, every corner |
| match-line droop, 16-bit match (stretch) | at most 100 mV | 0.385 mV at ff, 105 C | word, every corner |
| EN to READY | at most 1000 ns | 180 ns (ff, -40 C) to 890 ns (ss, 105 C), with EN raised from a separate source 250 ns after the supply has settled. In the core EN is SUPPLY_OK, which the monitor raises part-way up a power-up ramp, and from such a ramp the start-up is slower and exceeds 1000 ns at ss | rails, every corner |
| GOOD's rising edges through a power-up ramp, and the lower rail at that edge | exactly 1, at least 1.52 V | 1 at every corner for the 10 ns and 2 us ramps and at fs and ss for a 10 ns ramp to 1.32 V, rails 1.530 (sf, 2 us) to 1.578 V (ff) | powerup, every corner |
| rail ripple over search trains, ACT edges and write pulses | at most 60 mV | 60.7 (ss, 105 C) to 109.9 mV (ff, -40 C), set by the write pulse and the ACT edges; search trains at most 26 mV | rails, every corner |
| largest voltage on a thin supply device | at most 1.65 V | 1.552 to 1.720 V, over 1.65 V at ff (both temperature ends) and tt, -40 C | rails, every corner |
| search energy, every key bit 1 | at most 400 fJ per bit | 472.1 fJ for the search path, 484.5 fJ with the word-line supply and the monitor | energy, tt |
| power at 10 million searches per second | at most 1 mW | 0.757 mW with the word-line supply's idle current and regulation | energy, tt |
| standby current, array gated off | at most 200 nA | 192.1 nA for the core and its supply alone (search path 83.2, word-line supply 95.1, row drivers 12.6, monitor 0.9, isolation 0.2, footer's gate driver 0.1 nA). With the controller's always-on part the macro misses 200 nA | standby, ff, 1.32 V, 105 C |
| table load and searches: search errors, write errors, flipped MTJs | 0 | 0, 0, 0 at every corner | macro, every corner |
| wrong responses after a wake from the settled sleep state | 0 | 0 at tt, ff and sf, with GOOD 443 (ff) to 942 ns (sf) after SLEEP falls and VPP at 1.458 (sf) to 1.508 V (tt) at the first search, pulled down by the ACT edge; no value at ss and fs, whose sleep operating point does not converge at -40 C | wake, every corner |
| single-word write and invalidate: search errors, MTJs off the new table | 0 | 0 and 0 | update, tt |
| MTJs flipped by supply loss | 0 | 0 at every corner for a 1 V/us ramp through the monitor's trip during a search train, with the monitor tripping at 0.917 (fs) to 0.965 V (ss). 0 flipped, 0 bad words, 0 wrong searches and every cut seen for a 3 ns drop to 0.7 V in each pulse of a single-word write at tt. A supply that drops within a few ns to 0.7 V and stays there while a search with every key bit 1 is under way flips MTJs at ss, -40 C, because the evaluation window stretches far past the MTJs' 3 ns switching time before GOOD falls | powercycle every corner, powercut tt |

The supply's start-up is shown for three power-up profiles. The rails testbench raises VDD
from 0 V to the corner's supply in 50 ns, with the footer on, and raises EN from a separate
source 250 ns after the supply has settled. The power-up testbench ramps VDD from 0 V in 10 ns
and in 2 us, with SUPPLY_OK driving EN as in the core, and counts GOOD's rising edges. At every
corner, and at fs and ss with the 10 ns ramp to 1.32 V as well, GOOD rose exactly once, with both rails at 1.53 V or more, 495 to 1273 ns after SUPPLY_OK (1273 ns at ss
with the 10 ns ramp, over the 1000 ns that EN to READY may take). Other ramps are not shown.

The macro, update and energy testbenches run the word-line supply with its pumps. They hold 29
of its nodes and the monitor's output at their awake values through the operating point, which
does not converge otherwise (Design notes, section Awake operating point). The wake testbench
runs the supply from the core's sleep operating point, with only VPP held through it and nothing
held after it. The cell, word, powercycle and powercut testbenches take the rails from the
supply's reservoirs, charged to their levels. The rails testbench shows the supply's start-up
and regulation.

The whole-core testbenches run with reltol 1e-3, xtrtol 7, Sparse with pivtol 1e-18 and pivrel
1e-8, and at most 0.2 ns steps (Design notes, sections Whole-core runs too slow for sign-off,
Sparse pivots at ss, -40 C and Isolation diode stops the whole-core runs).

The controller's own testbench (Icarus) passes with 0 failures and 0 unknown outputs after reset
(`make rtl-test`). It keeps two listed misses, a GOOD loss in the second pulse of a table load,
which leaves every word valid with its old data (Design notes, section Table load cut after its
first pulse). The MTJ model flips after 3.08 ns at a constant current above either critical
current, holds at 60 uA, and holds through twenty 1.5 ns pulses of 150 uA at 50 MHz
(`benches/mtj.sp`, run by `make unit`).

## Testbenches

Every testbench is a plain ngspice deck in `benches/`, run by sign-off at the corners its rows
ask for. The whole-core decks are generated from the pattern files in `tests/cases/` by
`scripts/gen_macro.py` and `scripts/gen_powercycle.py`, and run the controller's image through
d_cosim.

| testbench | what it runs |
|---|---|
| cell | one column of eight cells with their MTJs and match-line sense, its column driver, a row driver on the rails, the timing block, the trip bias and a footer slice, searched in both polarities |
| word | the core's search path, awake, three searches with one-bit misses at both end columns in both polarities |
| row_driver | one row driver with a row's gate load: off, a set, a clear, searches with key 0 and key 1, sleep |
| rails | the word-line supply with its eight row drivers and their select pairs: start-up, search trains, ACT edges, an all-word write pulse, a supply step from 1.08 to 1.32 V |
| energy | the search path with every key bit 1 over data without don't-cares |
| standby | the whole core asleep, from its sleep operating point |
| macro | the search path, the word-line supply and the controller: a table load from the opposite state of every MTJ, then five keys |
| update | the same: a single-word write, an invalidate and three keys |
| wake | the core with its word-line supply and monitor from the settled sleep state, woken by the controller, which searches in the first cycle it allows; the run ends 2 ns after the host's last response |
| powercycle | a supply ramp at 1 V/us from 1.04 V to 0.7 V through the monitor's trip during a search train with every key bit 1 |
| powercut | a supply cut in one pulse of a single-word write, then a search; one run per pulse |
| powerup | the word-line supply with the monitor, core gate, footer, trip bias, timing block and eight row drivers with their line loads, through a supply ramp from 0 V in 10 ns or 2 us |
| mtj | the MTJ model alone (`make unit`) |

## Controller commands

You drive the macro through a valid and ready command port at 100 MHz. Each command gets one
response with hit, the lowest matching word, the raw match vector and an error flag.

| opcode | command | what the controller does |
|---|---|---|
| 0 | search | key and care mask; two cycles, three after any time with ACT low |
| 1 | write | one word: clear valid, set data, clear data, set valid |
| 2 | invalidate | clears the word's valid cell |
| 3 | init | sets and clears one word's valid cell, for a word never written |
| 4 | sleep | turns off the core's and the controller's footers |
| 5 | wake | waits 26 cycles and for GOOD, then raises ACT |
| 6 | load | one word of a table load, addresses 0 to 7 in order |
| 7 | load empty | a word of a table load left invalid |

A table load takes 24 cycles for its twelve pulses when you offer the eight commands back to
back. A command in sleep other than wake, any command while GOOD is low, and a load command out
of order get an error response. A GOOD loss during a command ends it with no further pulse and
an error response. A GOOD loss in the second pulse of a load leaves every word valid with its
old data, which `signoff/pending` lists.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `make test`
builds everything and runs `signoff run` on every configuration in `signoff/`. Only a last line
of SIGNOFF PASS is signed off. While rows stand on `signoff/pending` the run ends SIGNOFF OPEN.

The clean-clone CI run of commit 0cfbba9 took 83 minutes of wall time on 8 cores (`make test`
4947 s) and ended SIGNOFF OPEN: every row that failed stands on `signoff/pending`. The results
table above comes from that run. The run is over the 30 minutes aimed at, and the design notes
(section Sign-off run over 30 minutes) say where the time goes.

## Use

| command | what it does |
|---|---|
| `make` | compiles the MTJ model with OpenVAF and the controller image for d_cosim |
| `make test` | what CI runs: the build, the generator and controller tests, then sign-off |
| `make demo` | the macro testbench at tt, about 20 to 25 minutes on one core; it prints each command the host completes, with the simulated time, and ends with the figures |
| `make generate` | rewrites the generated testbench decks (macro, wake, update, powercycle) and their start states |
| `signoff sim signoff/nvtcam.toml BENCH --corner tt --samples 0` | one testbench at one corner |

Tools used: ngspice 45, OpenVAF, Icarus Verilog 13, Yosys, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3. CI installs `make` and `rsync` from Debian.

## Documents

| file | what it holds |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with their causes and fixes |
