# USTRO

USTRO is a 25 Gb/s NRZ transmitter for the electrical side of an optical module. It serialises a
32-bit word at 781.25 MHz onto differential pads that drive an electro-absorption modulator through
the package trace. It is a pre-layout design in hand-written SPICE on the ASAP7 LVT FinFET models,
at 0.7 V (±5%) over -20 to 80 °C, simulated in ngspice. The logic is SystemVerilog, the training
firmware is C, and the lane model is NumPy.

The output stage is a 50 Ω back-terminated CML driver with a capacitive-coupled current amplifier
in parallel (A GaAs PHEMT Laser/Modulator Driver for 24 Gb/s Optical Transmitters, section 3.3).
On each transition its coupling capacitors inject extra current into the pads, which sharpens the
edge, and its boost is set in eight thermometer codes. After reset the logic trims the output
offset, the firmware trains the boost code on the eye monitor, and the logic trims again at the
trained code before it enters mission mode.

```
 host bus ─► ustro_logic ─ d[15:0] 1.5625 Gb/s ─► tree16to4 ─ lane[3:0] 6.25 Gb/s ─► mux4_cml ─► predrv_cml ─► driver_cml ─┬─► padp/padn ─► trace ─► modulator
 firmware    regs, prbs7, ser32to16,    16:8, 8:4, retime ▲            ▲ sel[3:0]      ▲ bal     boost_cc ───┤   150 fF each   5 dB    50 Ω ‖ 100 fF
             trim_loop, seq                               │            │                         trim_dac ───┘                 at 12.5 GHz
   clkword, clk1g56 ◄── div2 ×3 (vddd) ◄── ck0/90/180/270 (rail to rail, 6.25 GHz) ──► ckbuf_cml ×4
   cmp_out to trim_loop ◄── strongarm (own trim, cmp_clk) ◄── chopper (swap, cmp_short) ◄── padp/padn
```

## Results

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives every row of the specification at each
corner, the power by block, the offset draws, the boost per code, the training, the eyes, the
routed logic and the crossed corners. Every device carries its junction areas and a per-fin contact
estimate. This revision's figures come from the clean-clone CI run of commit 79acf50 (its whole
sign-off run, every bench at every corner and variant its rows ask for). The datasheet names the
run behind each of its tables. The table below gives the worst figure of each row over the corners
where it is judged. Rows marked printed are stretch rows, which gate nothing, and rows marked
project are the project's own, beyond the specification.

| Row | Limit | Worst figure | Met | Source |
|---|---|---|---|---|
| prbs_tt | at most 0 errors | 0 errors (tt) | yes | schematic |
| prbs_bits_tt | at least 127 bits | 146 bits (tt) | yes | schematic |
| prbs_corners | at most 0 errors | 0 errors (every corner) | yes | schematic |
| prbs_bits_corners | at least 127 bits | 146 bits (every corner) | yes | schematic |
| eye_height | at least 140 mVppd | 226.57 mVppd (ss) | yes | schematic |
| eye_width | at least 0.6 UI | 0.775 UI (ss) | yes | schematic |
| energy | at most 1.6 pJ/bit | 0.9539 pJ/bit (tt) | yes | schematic |
| energy_project (project) | at most 0.80 pJ/bit | **0.9539 pJ/bit (tt)** | **no, open** | schematic |
| model_agreement | at most 20% | 2.39% (ss) | yes | model against schematic |
| model_agreement_code7 (project) | at most 20% at code 7 | 2.39% (ss) | yes | model against schematic |
| prbs_errors_wire2 (project) | at most 0 errors, wire = 2 | **10 errors (ss)**, 0 at ss_cold | **no, open** | schematic |
| prbs_bits_wire2 (project) | at least 127 bits, wire = 2 | 146 bits (ss and ss_cold) | yes | schematic |
| eye_height_wire2_project (project) | at least 140 mVppd, wire = 2 | **-58.68 mVppd (ss)**, **122.08 at ss_cold** | **no, open** | schematic |
| eye_height_wire2 | at least 140 mVppd, wire = 2 | **-58.68 mVppd (ss)**, 122.08 at ss_cold | printed, missed | schematic |
| mux_input_errors_wire2 | at most 0 errors, wire = 2 | 0 errors (ss and ss_cold) | yes | schematic |
| mux_input_bits_wire2 | at least 127 bits, wire = 2 | 145 bits (ss and ss_cold) | yes | schematic |
| model_eye_height | at least 140 mVppd | 183.97 mVppd (ss) | yes | model |
| training_time | at most 50,000 word clocks | 34,455 word clocks (every corner) | yes | model with RTL and firmware |
| eye_1e12 | at least 100 mVppd, estimate | 113.23 mVppd (ss) | printed, met | model |
| logic_failures | at most 0 cases | 0 cases | yes | RTL |
| logic_reset_unknowns | at most 0 outputs | 0 outputs | yes | RTL |
| logic_calibration_failure | at least 1 (flag set) | 1 | yes | RTL |
| logic_training_failure | at least 1 (flag set) | 1 | yes | RTL |
| boost_low | at most 0 dB | -0.2798 dB (ss_cold) | yes | schematic, through the 4:1 mux |
| boost_high | at least 4 dB | 4.034 dB (ss) | yes | schematic, through the 4:1 mux |
| boost_step_max | at most 0.8 dB | 0.7684 dB (ss_cold) | yes | schematic |
| boost_step_min | at least 0.05 dB | 0.6587 dB (ss) | yes | schematic |
| burst_level_move | at most 0.1% | **0.3411% (ss_cold)**, 0.09956% at ss | **no, open** | schematic |
| boost_high_wire2 | at least 4 dB, wire = 2 | **1.217 dB (ss)**, **3.856 at ss_cold** | printed, missed | schematic |
| predriver_first_pole (project) | at most 20 ps | 13.09 ps (ss_cold) | yes | schematic |
| predriver_first_pole_wire2 (project) | at most 20 ps, wire = 2 | 19.96 ps (ss_cold) | yes | schematic |
| slice_saturation (project) | at least 0 mV | 19.59 mV (tt) | yes | schematic |
| slice_saturation_wire2 (project) | at least 0 mV, wire = 2 | 93.66 mV (ss_cold) | yes | schematic |
| boost_low_fast_passives | at most 0 dB | -0.0385 dB (ss_cold, passives 15% low) | yes | schematic |
| boost_high_fast_passives | at least 4 dB | **2.202 dB (ss, passives 15% low)**, 4.846 at ss_cold | **no, open** | schematic |
| boost_step_max_fast_passives | at most 0.8 dB | 0.7148 dB (ss_cold, passives 15% low) | yes | schematic |
| boost_step_min_fast_passives | at least 0.05 dB | 0.5628 dB (ss, passives 15% low) | yes | schematic |
| boost_low_ff_hot | at most 0 dB | -0.0693 dB (ff, 0.665 V, 80 °C, passives 15% low) | yes | schematic |
| boost_high_ff_hot | at least 4 dB | 4.751 dB (same) | yes | schematic |
| boost_step_max_ff_hot | at most 0.8 dB | 0.7017 dB (same) | yes | schematic |
| boost_step_min_ff_hot | at least 0.05 dB | 0.6723 dB (same) | yes | schematic |
| boost_low_high_supply | at most 0 dB | -0.2228 dB (ss_cold at 0.735 V) | yes | schematic |
| boost_high_high_supply | at least 4 dB | 5.067 dB (same) | yes | schematic |
| boost_step_max_high_supply | at most 0.8 dB | 0.7741 dB (same) | yes | schematic |
| boost_step_min_high_supply | at least 0.05 dB | 0.7324 dB (same) | yes | schematic |
| boost_low_high_supply_fast_passives | at most 0 dB | -1.095 dB (ss at 0.735 V, passives 15% low) | yes | schematic |
| boost_high_high_supply_fast_passives | at least 4 dB | **3.132 dB (same)** | **no, open** | schematic |
| boost_step_max_high_supply_fast_passives | at most 0.8 dB | 0.6315 dB (same) | yes | schematic |
| boost_step_min_high_supply_fast_passives | at least 0.05 dB | 0.5782 dB (same) | yes | schematic |
| boost_low_ff_slow_passives (project) | at most 0 dB | -0.2647 dB (ff, 0.735 V, -20 °C, passives 15% high) | yes | schematic |
| boost_high_ff_slow_passives (project) | at least 4 dB | 5.087 dB (same) | yes | schematic |
| boost_step_max_ff_slow_passives (project) | at most 0.8 dB | 0.7928 dB (same) | yes | schematic |
| boost_step_min_ff_slow_passives (project) | at least 0.05 dB | 0.7267 dB (same) | yes | schematic |
| offset_after_trim | at most 5 mV | 3.341 mV (ss_cold) | yes | schematic and RTL |
| trim_tail_margin | at least 80 mV | 92.96 mV (ss) | yes | schematic and RTL |
| trim_pad_low | at least 0.33 V | 0.3544 V (ss_cold) | yes | schematic and RTL |
| drain_junction | at least 1 fF | 2.474 fF (ff) | yes | schematic |
| drain_contact | at least 1 fF | 3.210 fF (every corner) | yes | schematic |
| handover_spacing | at most 1.5 ps | 0.001 ps (tt) | yes | schematic |
| handover_spacing_mismatch | at most 1.5 ps | **4.318 ps (ss)** | **no, open** | schematic |
| chopper_straight_gain, chopper_crossed_gain, chopper_shorted_gain_high/low | at least 0.98, at most -0.98, within ±0.02 | 1.000, -1.000, under 2e-7 (every corner) | yes | schematic |
| chopper_swap_settle | at most 640 ps | 137.6 ps (ss) | yes | schematic |
| chopper_swap_settle_wire2 | at most 640 ps, wire = 2 | 217.1 ps (ss) | yes | schematic |
| tree_errors | at most 0 bits | 0 bits (every corner) | yes | schematic |
| tree_bits | at least 80 bits | 80 bits (every corner) | yes | schematic |
| tree_window_before | at least 15 ps | 53.5 ps (ss) | yes | schematic |
| tree_window_after | at least 15 ps | 31.7 ps (ff) | yes | schematic |
| tree hand-off margins beyond each capture cell's push-out point (tree_ser168_setup to tree_clk84_hold) | at least 15 ps | 24.9 ps (8:4 lanes into rank one, hold at ff) | yes | schematic |
| the same with wire = 2 (tree_*_wire2) | at least 15 ps | 19.1 ps (8:4 lanes into rank one, setup at ss) | yes | schematic |
| tree divider releases, raw setup and hold (tree_release*_setup, tree_release*_hold, also with wire = 2) | at least 15 ps | 33.86 ps (first release, hold at ss with wire = 2) | yes | schematic |
| tree_errors_wire2 | at most 0 bits, wire = 2 | 0 bits (ss and ss_cold) | yes | schematic |
| tree_window_before_wire2, tree_window_after_wire2 | at least 15 ps, wire = 2 | 20.4 ps before (ss), 71.5 ps after (ss_cold) | yes | schematic |
| setup_slack_slow | at least 0 ns | 0.0669 ns | yes | routed logic |
| hold_slack_slow | at least 0 ns | 0.0244 ns | yes | routed logic |
| setup_slack_fast | at least 0 ns | 0.149 ns | yes | routed logic |
| hold_slack_fast | at least 0 ns | 0.0096 ns | yes | routed logic |
| route_violations | at most 0 violations | 0 violations | yes | routed logic |
| flow_derate | at least 5% | 5.00% | yes | routed logic |

The logic rows have no corners, and the flow rows are timed at the kit's own slow and fast Liberty
corners, as their names say. The open rows are listed, with their figures, reasons and attempts, in
[signoff/pending](signoff/pending). With every wire load and contact estimate doubled the tree and
the mux inputs carry every bit at ss and ss_cold. The output path keeps every bit at ss_cold with
122.08 mVppd of eye, but at ss its eye is shut, so training ends in FAIL with cause 6 (no open eye)
and the lane bench judges the lane at the firmware's best code. The lane bench tells the two apart
by comparing the bits at the mux inputs with those at the pads. The tree's hand-off rows hold the
margin beyond each capture cell's push-out point, rising and falling data apart.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, which judges
every row of the specification from the project's own benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows listed in
[signoff/pending](signoff/pending) are not met. CI prints that list on every run. The last release
run (`signoff run signoff/ustro.toml --release`, commit 6ff9f92) was made before the devices had
junctions and ended SIGNOFF FAIL, because a release allows no open item. No release run was made
of this design.

### CPU time

The benches' CPU time at one corner, read from their own printout in the clean-clone CI run of
bb7865e, and for the benches that print no CPU figure (driver, clock, chopper) their time in
design runs or their wall time in earlier runs, one ngspice thread each:

| Bench | CPU minutes at one corner | Runs in the sign-off run |
|---|---|---|
| lane | about 6.3 (model stage about 3.3 on four threads side by side, transistor lane 2.7 to 3.2) | 6 (four corners, ss and ss_cold again with wire = 2) |
| lane_code7 | about 6 (the same at boost code 7) | 4 |
| model | about 3.2 on four threads side by side | 4 |
| offset | 5.2 to 5.6 on four threads | 4 |
| driver | about 11 (eleven decks of about one CPU minute each at ss, three at a time, design runs) | 12 (four corners, ss and ss_cold again with wire = 2, and six crossings) |
| tree | 1.5 for the tree deck and 2.5 for the push-out points beside it, three fixtures at a time, at tt | 6 (four corners, ss and ss_cold again with wire = 2) |
| clock | 2.5 to 3 minutes of wall time in earlier runs | 4 |
| chopper, drain | under 1 minute of wall time | 6 and 4 |
| logic | under 1 | 1 |
| flow | about 17 on eight threads | 1 |

The clean-clone CI run of 4a2f2f3, with an empty HOME, took 31.4 minutes on 8 cores (exit 0,
SIGNOFF OPEN, the same seven open misses at the same figures as the run of 79acf50): 26.0 minutes
for the sign-off's rows, with the unit tests beside them (1.8 minutes there), and 5.2 for its
faults. On that machine the transistor lane deck at tt took 185.7 CPU seconds (lane_cpu_seconds).
The clean-clone CI run of 79acf50, with an empty HOME, took 68.2 minutes on 8 cores (exit 0,
SIGNOFF OPEN): 54.8 minutes for the sign-off's rows, with the unit tests beside them, and 12.9 for
its faults. On that machine the transistor lane deck at tt took 359.3 CPU seconds over 258 bits
(226 before the lane bench started comparing at bit 112), and each driver run now takes about 11
CPU minutes through the 4:1 mux against about 3.5 on the ideal source.
The clean-clone CI run of bb7865e, with an empty HOME, took 25.3 minutes on 8 cores (exit 0,
SIGNOFF OPEN): 20.1 minutes for the sign-off's rows, with the unit tests beside them (1.5 minutes
there), and 4.9 for its faults. On that machine the transistor lane deck at tt took 180.8 CPU
seconds (lane_cpu_seconds). Machines differ about threefold in speed, so compare that figure with
the same deck's CPU seconds on another machine before comparing CI times. The clean-clone CI run
of 6e385a0, which changed only make wire's log reader and the documents, took 27.9 minutes (exit 0,
SIGNOFF OPEN, every row figure as in bb7865e) with the lane deck at tt at 194.6 CPU seconds. That of 38f2a1f took 65.9 minutes (exit 0,
SIGNOFF OPEN, the same four open misses) because make crossings and make wire shared the machine
with it, so its time says nothing of CI alone. The clean-clone CI run of 92b212e took 41.2 minutes with the lane deck at 316.7 CPU seconds, that of 2f6c8c4 44.7
minutes at 330, and that of 3f9361f 50.8 minutes at 367.

## Running it

On a fresh machine with ngspice 45, ASAP7 under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with
read_slang, gcc, OpenROAD with the flow scripts under `$FLOW_HOME`, KLayout (its Python module in
`$PYTHON_EXE`) and `signoff` on the path:

```
make lane     # the model stage and the whole transistor lane at tt
make test     # builds the logic harness, then the unit tests of the measurement code (the decks' own measures on stand-in sources too), the model, the channel and the harness
```

`make lane` first prints what it is about to run and its expected CPU time. `signoff sim` then runs
the lane bench at tt twice side by side, with the estimated wire loads and with them doubled, each
about 12 CPU minutes (the model stage about 7 on four threads, the transistor lane about 5), so
it takes about 9 minutes on eight free cores. It prints the bench's figures and each row's verdict when both runs end. The exit status is 0
when every lane row at tt is met, and 1 when a row is missed, a figure is missing or a run failed.
`make test` exits 0 when every unit test passes, and non-zero when the harness does not build or a
test fails. Other benches run the same way at any corner, for example `make model CORNER=ss`,
`make driver CORNER=ss`, `make offset CORNER=ss_cold`, `make clock CORNER=ff` or
`make chopper CORNER=ss_cold`, and `make logic` runs the logic bench. Longer runs that CI does not make are targets of their own, each printing its
expected CPU time before it starts: `make cosim` (one continuous co-simulated trim at tt, about
5 CPU minutes), `make reach` (the model's channel sweep at ss, about 10), `make reach-lane` (the
transistor lane at ss on a trace stretched to 7 dB, about 16), `make -j8 wire` (every margin at
wire loads as estimated and doubled at tt, ss and ss_cold, 30 runs of about 260 CPU minutes in all,
about 35 minutes on eight cores, each in its own copy of the tree under build/wire) and `make -j8 crossings` (the driver, clock, tree
and offset benches at the datasheet's eight crossed corners and the lane at the fourth, 33 runs of about 310 CPU minutes in all,
about 45 minutes on eight cores, under build/crossings, tabled in build/crossings/table.rst). Both run
their lane runs first, on their own, because beside the driver runs, each of which runs its
variants side by side, a lane passed its 40-minute time-out. Each exits non-zero when a run fails or
a figure it reports is missing. `make crossings` lists below its table the runs in which signoff
sim exited non-zero, which it also does for a row missed at a crossing. Today make wire stops
non-zero, because the offset bench stops at ss and ss_cold with wire = 2 (offset_wire2_slow in
signoff/pending). At the crossings that vary the passives the clock runs scale only the
resistors, because signoff sim refuses --at cscale for the clock deck (crossings_clock_passives),
and the table says so. make wire still prints its table, with "no figure" where a run gave none,
and lists the misses below it.
`make flow` runs the flow bench: the kit's stock OpenROAD flow on ustro_logic (`flow/run.sh`), about
33 CPU minutes on eight threads and about 10 minutes of wall time on free cores, which prints the slack at the slow and
fast Liberty corners, the routing violations and the derate, and then draws the routed layout to
build/logic_layout.png. It exits non-zero when the flow fails, a report is missing or a line of it
can't be read.
`make signoff` is the whole sign-off run that CI makes, and `make plots` then copies its eyes at tt,
ss and ss_cold, the boost at ss, the training trace and bathtub at ss and the routed logic to
doc/plots and redraws the channel plot.

Python 3.11 with NumPy, SciPy, scikit-rf, Matplotlib and Pillow is needed (requirements.txt);
`make deps` installs them.

## Lane ports (tx_lane)

The pins of tx_lane and the ports of ustro_logic are listed in the datasheet
([doc/datasheet.rst](doc/datasheet.rst), Ports).

The tree and the dividers have their own supply so that their switching current stays off the CML
supply. The lane bench also uses it to start the CML blocks and the bias from their operating point
while the CMOS supply ramps up.

Trim polarity is fixed here for the circuit, the logic and every bench. trim_sign = 1 sinks the DAC
current from padp, so it pulls padp down, and trim_sign = 0 sinks it from padn. cmp_out = 1 with
swap low means padp is above padn, so the trim loop answers cmp_out = 1 by moving the code toward
trim_sign = 1. With swap high the decision is inverted. cmp_trim_sign = 1 lowers the comparator's
tendency to answer 1, so with cmp_short high an answer of 1 moves the comparator's code toward
cmp_trim_sign = 1. The offset bench runs the trim loop RTL on the transistor comparator's
decisions, so a polarity that disagrees anywhere shows up there as a trim that runs away.

## Lane model

The model and lane benches characterise the output path at the corner being judged, through
ngspice on the lane's own tx_output subcircuit (the bias, the four select buffers, the 4:1 mux, the
pre-driver, the driver, the boost slices, the trim DAC and the pads) into 50 Ω lines. For each boost code they take a rising and
a falling step after a long run, and the falling edge that ends a run of 1 to 7 UI, every run length of PRBS7, because
a boost slice is still steered by the previous edge for about two UI and the sum of two plain steps
misses up to 77 mV at the pads at ss. The rising edge after a short run is the mirror image, since
the deck holds no mismatch. The model carries these pad transitions to the modulator through the
output stage's Norton equivalent (its measured pad conductance and capacitance) and the scikit-rf
trace loaded by the modulator, and builds a waveform for any bit sequence by adding at each edge the
transition that matches the run before it, moved by that lane's handover error. The PRBS7 eye is
measured on that waveform with the lane bench's own code. The statistical eye uses the same
transitions, with 300 fs rms random jitter on every edge and 2 mV rms noise. The benches also run
the clock bench's matched and mismatched cases themselves and take the matched handovers for the
comparison with the lane and the worst case for the model's own rows and the training scores.

The operating-point deck, the two step decks (codes 0 to 3 and 4 to 7) and the clock deck run side
by side, each in its own folder with one ngspice thread, so the model stage takes about 4 minutes
where cores are free.

## Logic

ustro_logic runs on clkword, except ser32to16 and the d outputs, which run on clk1g56. Every flop
resets asynchronously and is released through a two-flop synchroniser in its own clock domain, so
the logic leaves reset with both clocks stopped. ser32to16 takes its half-word select from a toggle
launched in the clkword domain and sampled on clk1g56, so bits 0 to 15 always leave first whatever
the parity of the first clkword edge.

The sequencer waits in WAIT_CLOCKS until the firmware sets start, then runs TRIM (bal high, the
three searches of the trim loop), TRAIN (bal low, the firmware sweeps the boost codes), RETRIM (the
searches again at the trained code) and MISSION. TRIM, TRAIN and RETRIM each end in FAIL with a
cause code when they outlast their time-out register or when a search ends at a range end, and
TRAIN also ends there with cause 6 when no boost code opens the eye. The trim
loop first nulls the comparator with cmp_short high, then searches the pad code with swap low and
with swap high, and applies the mean of the two trip codes. A decision is the majority of `votes`
comparator answers, each taken at least a whole cmp_clk period after its trial code was applied.

### Register map

The registers sit on the host bus in the clkword domain. Their map, reset values and the STATUS
codes are in the datasheet ([doc/datasheet.rst](doc/datasheet.rst), Registers).

The eye monitor is a port of the logic (mon_start, mon_done, mon_score). In the product it is the
score that the module's optical receiver returns. In verification it is the lane model's statistical
eye height at 1e-12 for the boost code that BOOST holds.

### Firmware

The firmware (fw/) reaches the IP only through reg_read and reg_write. It sets start, waits for
TRAIN, writes each boost code from 0 to 7, starts the monitor, waits for it to integrate 4096 words,
reads the signed score, keeps the best code (the lower one on a tie) and writes it. When the best
score is above zero it sets train_done and waits for MISSION. When no code opens the eye it sets
train_fail instead, and the sequencer ends in FAIL with cause 6 (TRAIN_NO_EYE). Every wait gives up after 8192 polls or 8192 word clocks. A poll reads its register and
then CLKWORD_COUNT twice, and a value counts only when the clock ran through the poll, because a bus
whose clock has stopped keeps returning its last word. It returns 0 on success, 1 for a dead
clkword, 2 when the sequencer reports FAIL, 3 when TRAIN never comes, 4 for a monitor that never
answers, 5 when MISSION never comes, 6 when no boost code opens the eye and the sequencer reports
FAIL, and 7 when FAIL never comes after that.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, with the reason for each size, and parasitics.inc, the nfet and pfet primitives of which every transistor is an instance, with their junction geometry and per-fin contact estimates |
| lane/ | the levels above the cells: tree16to4, tx_stage (pre-driver, driver, boost slices, trim DAC, pads, chopper and comparator, the one output-stage netlist that the lane and every output-stage bench instantiate), tx_output (bias, select buffers, 4:1 mux and tx_stage, which the driver bench and the lane model load too) and tx_lane |
| channel/ | the generated trace netlist (do not edit, `make channel` writes it) |
| rtl/ | ustro_logic, one SystemVerilog module a file |
| flow/ | the OpenROAD flow script (run.sh), its config.mk and constraints.sdc, the per-corner report step and the layout plot |
| fw/ | the training firmware in C |
| benches/ | the lane and model bench (one script), the driver, offset, clock and tree benches, the drain deck, the logic bench, its Verilator harness and Icarus testbenches, the flow bench, the trim stepper (benches/offset), and the reach and co-simulation benches with their configurations (reach.toml, cosim.toml), which only make targets run |
| ustro/ | the channel, the lane model and its characterisation, the output stage shared by the driver and offset benches, the trim draws and figures, the reach sweep, the wire-load table, the lane bench's supply split, the flow's report reading, the tree's capture pairs with their push-out decks and margins, the measurement code, the harness wrapper and small ngspice helpers |
| tests/ | unit tests, the logic bench's cases (tests/cases/logic), small netlists for the co-simulation's and the supply split's tests (tests/cases/cosim, tests/cases/supply_split) and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design review, design failures and plots |
