# NVTCAM

NVTCAM is an 8-word by 16-bit nonvolatile ternary CAM macro in IHP SG13G2 for the
packet-classification rules of an industrial Ethernet switch. Every bit is stored in a pair of
magnetic tunnel junctions (MTJs), so the rule table survives power loss, and the array is gated
off behind a thick-oxide footer between bursts of searches. Each cell is the asymmetrical P-N cell
with body-bias feedback ("A High-Speed Robust NVM-TCAM Design Using Body Bias Feedback", section
3.3), carried to the 1.2 V sg13_lv devices. The macro runs from one supply of 1.08 to 1.32 V over
-40 to 105 C.

This is a first cut. Every block exists as transistors and every row of the specification has a
testbench, but several rows are not met yet. The list of what is open is `signoff/pending`, which
CI prints.

## Block diagram

```
 host ── controller (rtl/, SystemVerilog, 100 MHz) ──────────────────────────────┐
           SLEEP ACT SRCH SET CLR SEL[7:0] D1[16:0] D0[16:0]        MATCH[7:0] GOOD │
 ┌──────────────────────────────────── core (spice/) ────────────────────────────┼─┐
 │ core_gate ── timing ── PRE_B EVAL BOOST FBE_IN                                 │ │
 │    │            │                                                             │ │
 │ row_driver ×8  column_driver ×17 ── SL SLB WBL                                  │ │
 │    │ WLN WLP_B WWL WWL_B FBE      │                                            │ │
 │ array: word ×8 = cell ×17 + match_sense, 272 MTJs ── MISS[7:0] ── sleep_switch ─┘ │
 │ supply_monitor ── GOOD          footer (VSSA to VSS), output isolation           │
 └──────────────────────────────────────────────────────────────────────────────────┘
```

| block | file | what it does |
|---|---|---|
| cell | spice/cell.sp | select pair T1 (PMOS, own n-well) and T2 (NMOS), write gate to MID, two-inverter buffer, match-line pull-down, NAND3 feedback on T1's well |
| match_sense | spice/match_sense.sp | match-line precharge and sense inverter |
| column_driver | spice/column_driver.sp | SL = (EVAL + SET) D1, SLB = EVAL D0 + CLR (D1 + D0), WBL = CLR D0 |
| row_driver | spice/row_driver.sp | word-line select, WLN boosted above VDD and WLP_B below ground in the window and the write pulses, write gate, feedback enable |
| core_gate | spice/core_gate.sp | blocks ACT, SRCH, SET and CLR while GOOD is low or RST is high |
| timing | spice/timing.sp | precharge release, evaluation window, boost and feedback enable from SRCH |
| sleep_switch | spice/sleep_switch.sp | thick-oxide footer, its slew-limited gate driver, always-on output isolation |
| supply_monitor | spice/supply_monitor.sp | lowers GOOD below a trip point between 0.85 and 1.0 V |
| word, array, core | spice/word.sp, array.sp, core.sp | hierarchy, written by scripts/gen_hierarchy.py |
| MTJ | va/mtj.va, spice/mtj_bench.sp | Verilog-A bench model: 2 kOhm and 4 kOhm, 70 uA and 40 uA critical currents, 3 ns switching time |
| controller | rtl/ | search, write (clear valid, set data, clear data, set valid), invalidate, init, sleep, wake, abort on GOOD loss |

## Results

Figures from the transistor schematics with estimated wire loads (no layout is extracted yet),
each with the bench and the corner of the run that made it. "By hand" means one run of the
bench's deck at that corner without mismatch, outside sign-off.

| figure | limit | value | bench, corner |
|---|---|---|---|
| sensing margin, both polarities | at least 150 mV | 48 mV (strong polarity alone 146 mV, weak alone 78 mV, 44 mV with VF held) | cell, tt, by hand |
| sensing margin, both polarities | at least 150 mV | 9 mV (strong 126 mV, weak 64 mV) | cell, ss, -40 C, by hand |
| wrong cell decisions | 0 | 0 at tt and fs, 3 at ff, 6 at ss and sf | cell, by hand |
| largest select gate-source voltage | at most 1.65 V | 1.65 V at tt by hand, 1.73 to 1.84 V at ss and ff, 1.32 V | cell, tt by hand, ss and ff in sign-off |
| one-bit miss latency, strong polarity | at most 2 ns | 0.61 ns at -40 C, 0.83 ns at 105 C | word, tt |
| one-bit miss latency, both polarities | at most 2 ns | 0.90 ns at fs, -40 C; at tt the weak-polarity miss at column 15 is not seen | word, every corner |
| match-line droop, 16-bit match (stretch) | at most 100 mV | 0.4 mV over the window | word, tt and ff |
| search energy, every key bit 1 | at most 400 fJ per bit | 324 fJ (41.5 pJ per search over 128 bits) | energy, tt |
| power at 10 million searches per second | at most 1 mW | 0.42 mW (core alone) | energy, tt |
| standby current, array gated off | at most 200 nA | 182 nA (footer 61 nA, footer gate driver 0.1 nA, the rest 121 nA) | standby, ff, 1.32 V, 105 C |
| search errors, write errors, flipped MTJs | 0 | not measured: the run does not finish | macro, tt |
| MTJs flipped by supply loss | 0 | not measured: the run does not finish | powercycle, tt |

The controller's own testbench (Icarus) passes with 0 failures and 0 unknown outputs after reset
(`make rtl-test`). The MTJ model flips after 3.08 ns at a constant current above either critical
current, holds at 60 uA, and holds through twenty 1.5 ns pulses of 150 uA at 50 MHz
(`benches/mtj.sp`, run by `make unit`).

The weak search polarity (key bit 0) is the open design problem. The boosted word lines float
during the window, and the select transistors' channels couple every search-line edge into them,
so the boost depends on the key. The design notes (section Row driver) have the details.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `make test`
builds everything and runs `signoff run` on every configuration in `signoff/`. Only a last line
of SIGNOFF PASS is signed off. While rows stand on `signoff/pending` the run ends SIGNOFF OPEN.

## Use

| command | what it does |
|---|---|
| `make` | compiles the MTJ model with OpenVAF and the controller image for d_cosim |
| `make test` | what CI runs: the build, the generator and controller tests, then sign-off |
| `make demo` | the whole-core bench with its controller at tt |
| `make generate` | rewrites the generated netlists and decks |
| `signoff sim signoff/nvtcam.toml BENCH --corner tt` | one bench at one corner |

Tools used: ngspice 45, OpenVAF, Icarus Verilog 13, Yosys, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3. CI installs `make` and `rsync` from Debian.

`.ci/run` on a clean clone took 45 minutes on 8 cores (2,696 s), of which sign-off took 2,692 s
and ended SIGNOFF OPEN. The macro and powercycle benches used their whole time limit there
without finishing. The plan's budget is 35 minutes, and CI's hard limit is 120 minutes.

## Documents

| file | what it holds |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with their causes and fixes |
