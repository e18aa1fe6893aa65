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

The figures below are from one whole sign-off run of commit 581eea1 (`.ci/run` on a clean clone,
`signoff run signoff/ustro.toml`), read from its benches' logs, except the co-simulation, the
reach, the doubled wire loads and the crossed corners, whose sections name their own runs. The
co-simulation and the reach runs were made by their make targets on commit bcc3cad, which differs
from 581eea1 only in the offset bench's solver retries. The lane, driver, clock and tree figures
come from transistor-level schematics with estimated wire loads. Nothing is drawn on ASAP7, so no
figure is from an extracted layout. Figures marked as the model's come from the NumPy lane model,
which the model and lane benches build at each corner from their own ngspice runs of the output
path. The channel figures come from the channel model (`python3 -m ustro.channel`).

### Lane bench (schematic, PRBS7 at the trained codes, 80 start-up bits, then every settled bit compared)

| Corner | Boost, trim code | Errors | Bits | Eye height (mVppd) | Eye width (UI) | Energy (pJ/bit) | Latency (UI) | vbn, supply drift (%) | Model eye (mVppd) | Model error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, +0 | 0 | 146 | 321.8 | 0.875 | 0.725 | 47 | -0.04, -0.15 | 308.8 | 4.0 | 491 |
| ss (80 °C) | 7, +0 | 0 | 146 | 310.7 | 0.850 | 0.637 | 47 | -0.06, -0.13 | 286.4 | 7.8 | 493 |
| ss_cold (-20 °C) | 7, +0 | 0 | 146 | 347.8 | 0.875 | 0.641 | 47 | -0.05, -0.15 | 288.1 | 17.2 | 507 |
| ff (-20 °C) | 7, +0 | 0 | 146 | 306.7 | 0.900 | 0.798 | 47 | -0.03, -0.10 | 298.2 | 2.8 | 498 |
| ss, wire loads doubled | 7, +0 | 0 | 146 | 310.8 | 0.875 | 0.638 | 47 | -0.06, -0.13 | 285.4 | 8.2 | 436 |
| ss_cold, wire loads doubled | 7, +0 | 0 | 146 | 348.3 | 0.850 | 0.642 | 47 | -0.05, -0.14 | 287.6 | 17.4 | 447 |

The boost and trim codes are the ones that the logic and the firmware chose in the harness on the
model at the same corner (next table). The CML blocks and the bias start from their operating point,
and the bench compares vbn and the supply current over the first compared word and the word one
PRBS7 period later, which carry the same bits. It fails when either moves by more than 1%. Energy
counts every current that the lane draws from vdd and vddd over the compared bits, the modulator's
termination and the bias reference included. The bench's phase sources and the kit flops that stand
in for the logic's output register are fed separately and are not counted. The model column is the
model's eye over exactly the bits that the lane compared, at the same codes and with matched
handovers, and the model error is its distance from the lane's eye.

At tt the CML supply carries 25.7 mA of the 25.9 mA that the lane draws, and the tree and the
dividers on vddd the rest. Within a word vbn moves by about ±1.2 mV with the data at ss, under 1% of
the tail currents. From power-up the bias line settles with a time constant of about 2.6 ns (about
1.3 pF of tail gates on the 50 µA diode). In a run of the earlier lane bench at ss, which ramped one
supply over 100 ps, vbn was still 2% low 8.5 ns after the ramp. The CPU column counts the model
stage and the transistor lane, taken under the whole run's load on 8 cores.

A 146-bit run proves no low error rate, and ngspice adds no device noise in a transient, so the
error count says only that these bits arrived. The eye of the tt run is in
[doc/plots/eye_tt.png](doc/plots/eye_tt.png).

### Model bench (model, training through the harness with the real logic and firmware)

| Corner | Word clocks to MISSION | Trained code | Scores, codes 0 to 7 (mVppd at 1e-12) | PRBS7 eye, worst handovers (mVppd) | 1e-12 estimate (mVppd) | DAC step (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 34455 | 7 | 131, 150, 169, 186, 204, 224, 244, 254 | 296.9 | 253.9 | 1.175 | 222 |
| ss (80 °C) | 34455 | 7 | 119, 138, 154, 167, 182, 198, 209, 215 | 270.2 | 215.3 | 1.163 | 239 |
| ss_cold (-20 °C) | 34455 | 7 | 124, 143, 154, 164, 175, 188, 203, 215 | 272.0 | 214.6 | 1.186 | 245 |
| ff (-20 °C) | 34455 | 7 | 130, 148, 168, 188, 210, 232, 256, 259 | 296.4 | 258.6 | 1.121 | 222 |

The scores are the statistical eye heights at 1e-12 with the worst handovers, and they are what the
eye monitor returns to the firmware for each code. The PRBS7 eye and the 1e-12 estimate use the
clock case with the largest handover spacing error (worst sign at every corner). The 1e-12 figure is
an estimate that assumes 300 fs rms random jitter on every edge and 2 mV rms noise. Word clocks run
from reset release to MISSION, with votes 8 and the cmp_clk divider at 4. The plant's comparator
offset is 0 mV here, because the comparator nulls its own offset first and the decision count does
not depend on it; the offset bench runs the transistor comparator with its mismatch. The training trace at ss is in
[doc/plots/training_ss.png](doc/plots/training_ss.png) and the bathtub at the trained code in
[doc/plots/bathtub_ss.png](doc/plots/bathtub_ss.png).

### Logic bench (RTL in Verilator and Icarus, no corners)

| Figure | Value |
|---|---|
| Cases and Icarus testbenches passed | 17 of 17 (nominal, worst-sign offsets adding in the swap-low and in the swap-high search, DAC MSB 20% low, noisy comparator at 8 votes, the offset bench's setting of 1 vote at a divider of 2, pad offset beyond the DAC's range, silent monitor, clkword stopping in TRIM and in TRAIN, PRBS7, word order at both clock start parities, score tie, a 16-seed noise sweep, the Icarus reset and trim testbenches) |
| logic.failures | 0 |
| logic.reset_unknown_outputs (Icarus, both clocks stopped during reset) | 0 |
| logic.calibration_failure_flagged (FAIL with cause 2 and trim_fail set) | 1 |
| Word clocks to MISSION, nominal case | 34,453 |
| Worst residual over 16 noise seeds at 8 and at 1 vote (LSB) | 0.89 and 1.89 |
| Seeds ending beyond one LSB at 8 and at 1 vote | 0 and 2 |

The cases' parameters and expected results are in tests/cases/logic. Their plant answers only for the
trim code that was applied during the whole preceding cmp_clk period, and its pad offset moves by 12
LSB or more between boost codes 0 and 7, so a vote on the changing edge or a skipped RETRIM fails a
case.

### Driver bench (schematic, 150 fF pads, the chopper and the comparator's inputs, into 50 Ω lines to vdd)

| Figure | ss | ss_cold | Limit |
|---|---|---|---|
| Boost at code 0 (dB) | -0.23 | -0.25 | at most 0 |
| Boost at code 7 (dB) | 4.16 | 4.59 | at least 4 |
| Largest and smallest step (dB) | 0.64 and 0.59 | 0.72 and 0.67 | at most 0.8, at least 0.05 |
| Boost at code 7, wire loads doubled (dB) | 4.14 | 4.58 | at least 4 (printed) |
| Long-run swing at the pads (mVppd) | 356 | 349 | |
| Lowest pad at code 7 (V) | 0.371 | 0.363 | plan 0.33 |
| Lowest pad at code 7, trim at full scale (V) | 0.290 | 0.274 | plan 0.33, open |
| Driver tail above saturation at code 7 (mV) | 131 | 149 | plan 80 |
| 1010 swing at the driver gates, code 0 and 7 (mVppd) | 572, 568 | 603, 599 | |
| Pad-node capacitance (fF) | 200 | 199 | |

The driver's tail has its own low-density mirror (about 3 µA a fin off a stacked reference from
vbn), so its saturation voltage is near 0.12 V at ss, and its switches are 1100 fins. Full-scale
trim on one pad still takes that pad below the plan's 0.33 V. The offset bench holds the lowest
pad and the tail margin at the codes that the trim actually reaches instead (next section), and
doc/failures.rst gives the reasons. The boost curve at ss is in
[doc/plots/boost_ss.png](doc/plots/boost_ss.png).

### Offset bench (schematic, the trim loop RTL trims the output stage through the chopper and the comparator)

| Corner | After trim, worst draw (mV) | Before trim, worst draw (mV) | Balanced after trim, worst (mV) | Driver's own term (mV) | Largest trim code | Largest comparator code | trim_fail | Tail margin after trim, code 7 (mV) | Lowest pad after trim, code 7 (V) | Word clocks a trim | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.61 | 32.2 | 1.53 | 0.98 | 39 | 25 | 0 | 184 | 0.390 | 90 | 370 |
| ss (80 °C) | 4.03 | 28.0 | 0.73 | 1.23 | 31 | 23 | 0 | 108 | 0.360 | 90 | 356 |
| ss_cold (-20 °C) | 3.91 | 35.0 | 1.49 | 1.15 | 38 | 27 | 0 | 129 | 0.342 | 90 | 478 |
| ff (-20 °C) | 4.23 | 38.1 | 0.73 | 1.06 | 49 | 29 | 0 | 255 | 0.432 | 90 | 363 |

The bench holds the output stage as the driver bench does (bias, pre-driver, driver, boost slices at
code 7, trim DAC, pads, chopper and comparator, into 50 Ω lines), with delvtrand on every pair
device of the pre-driver, the driver, the boost slices, the DAC (its unit sources too) and the
comparator. It runs four worst-sign draws and eight seeded draws (uniform in ±20 mV, sigma 11.5 mV,
seeds 7101 to 7108). In the worst-sign draws every pair device sits at 20 mV, the boost slices put
the pads apart in one direction or the other, the comparator's offset adds to the pad offset in the
swap-low search or in the swap-high search, the DAC's MSB source is weak and the others strong or
the reverse, and the mission offset is read with the driver pair at both signs, since its tail is
off during trim and the code holds for either. Boost code 7 is used at every corner, because its
standing current moves the pads most.

trim_loop runs as a Verilator program (benches/offset/stepper.cpp, `make stepper`) with one vote
and cmp_clk at the word clock divided by two. At every cmp_clk rise it hands the bench the controls
that it drives (swap, cmp_short, the comparator's code and the pad code), and the bench answers
with one comparator decision: a transient from the pads settled at those controls, with bal high,
through 500 ps of evaluation and the start of the reset half. The RTL makes every decision of all
three searches. The mission offset is then the mean of the long-run one and zero levels at the pads
at the code that the RTL chose, the before-trim figure the same at code 0, and the balanced figure
the pad difference with bal high, each from an operating point. The driver's own term is half the
difference of the mission offset between the driver pair at +20 and -20 mV, with every other device
matched. The last two columns run each draw's trimmed code with a 1010 pattern after long runs, as
the driver bench does. The draws at ss:

| Draw | Before (mV) | Comparator code | Trip codes | Trim code | After (mV) | Balanced (mV) |
|---|---|---|---|---|---|---|
| worst_padn_cmp_adds_high_msb_weak | -27.95 | +23 | -24, -24 | -24 | +3.82 | -0.30 |
| worst_padn_cmp_adds_low_msb_strong | -27.95 | -22 | -31, -30 | -31 | +4.03 | -0.12 |
| worst_padp_cmp_adds_high_msb_strong | +27.97 | -23 | +31, +30 | +31 | -4.03 | +0.12 |
| worst_padp_cmp_adds_low_msb_weak | +27.97 | +23 | +24, +24 | +24 | -3.82 | +0.30 |
| seed7101 | -6.16 | +2 | -5, -7 | -6 | +0.00 | -0.35 |
| seed7102 | -0.55 | -2 | -2, +0 | -1 | +0.62 | -0.10 |
| seed7103 | -6.05 | -4 | -7, -6 | -7 | +1.18 | +0.11 |
| seed7104 | +2.40 | +7 | +4, +1 | +3 | -0.62 | +0.23 |
| seed7105 | -0.29 | -7 | +0, +0 | +0 | -0.29 | -0.40 |
| seed7106 | +5.74 | -2 | +4, +6 | +5 | +0.07 | +0.73 |
| seed7107 | -1.60 | -3 | -5, +1 | -2 | +0.72 | +0.42 |
| seed7108 | +3.08 | -4 | +2, +4 | +3 | -0.18 | +0.43 |

The comparator (cells/strongarm.sp) is an NMOS-input StrongARM on a 2-fin clocked tail with 5 fF on
its integrating nodes and a NOR SR latch behind inverters, so cmp_out holds through the reset half
and the comparator draws only leakage while cmp_clk rests low. Its own trim injects current from a
binary bank of 31 unit fins that share the tail, each unit split between the two inputs so that it
adds no gain, steered to one side by tsign. The chopper (cells/chopper.sp) is four transmission
gates with their decode, and the two add about 1.2 fF to each pad in mission.

The row offset_after_trim holds at every corner, with its worst at the worst-sign draws (near
4 to 4.6 mV), where the driver pair's own term and the small gain difference between the balanced
trim and mission add up. The seeded draws end within about 1.4 mV. No trim failed, and the largest
code used is under half the DAC's range. The comparator's own offset reached codes of up to 29
(about 65 mV) in the worst-sign draws, inside its ±31-step trim. A corner cost 356 to 478 CPU seconds in
the sign-off run (about 22 decision transients a draw at about 1.1 s each, and the headroom run),
against the planned 5 minutes.

### Clock, tree and channel

| Figure | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|
| 4:1 handovers (ps within the 160 ps period) | 59.6, 99.6, 139.6, 19.6 | 61.5, 101.5, 141.5, 21.5 | 61.0, 101.0, 141.0, 21.0 | 57.5, 97.5, 137.5, 17.5 | clock bench, schematic |
| Handover spacing error, matched (ps) | 0.001 | 0.000 | 0.000 | 0.002 | clock bench, schematic |
| Handover spacing error, worst-sign and eight seeded 20 mV pair offsets (ps, limit 1.5) | 2.66 | 2.98 | 2.75 | 2.57 | clock bench, schematic, open |
| Adjacent select overlap (ps) | 7.5 | 8.5 | 9.4 | 7.8 | clock bench, schematic |
| 4:1 mux swing each side, lowest tail node (V) | 0.255, 0.159 | 0.259, 0.125 | 0.272, 0.111 | 0.228, 0.218 | clock bench, schematic |
| Tree lane bits checked and errors | 80, 0 | 80, 0 | 80, 0 | 80, 0 | tree bench, schematic |
| Tree lane margin before and after its 4:1 window (ps, limit 15) | 65.2, 42.5 | 58.0, 49.5 | 59.8, 47.9 | 70.0, 37.6 | tree bench, schematic |
| Trace loss at 12.5 GHz, line alone | 5.00 dB | | | | channel model |
| Trace loss at 12.5 GHz with pads and modulator | 5.55 dB | | | | channel model |

The specification puts the loss with pads and modulator at about 7 dB. The project's trace with the
stated 150 fF pads and the 50 Ω and 100 fF modulator gives 5.55 dB from a 50 Ω source, so the lane
sees less loss than the specification's round figure. The channel plot is
[doc/plots/channel_loss.png](doc/plots/channel_loss.png).

### Trim co-simulation at tt (`make cosim`, schematic)

One whole trim runs continuously, with the trim_loop RTL inside ngspice through d_cosim
(benches/offset_cosim.py, the first worst-sign draw of the offset bench, one vote, cmp_clk at the
word clock divided by two), and the same draw is then trimmed by the stepped bench. In the run at this commit (schematic, tt, draw
worst_padp_cmp_adds_low_msb_weak) the RTL's timing held as the stepped bench assumes: every trial
code was held from its cmp_clk rise to its decision, every counted sample came one cmp_clk period
(2.56 ns) after its code was applied, the pad difference moved by at most 0.025 mV over the 200 ps
before each sample (one DAC step is 1.27 mV), and the comparator resolved within 151 ps of the
clock rise against a 1.28 ns half period. Both trims ended at code +27 after 90 word clocks, with
the comparator at code +25. One decision of 22 went the other way: at trim code +26 in the swap-low
search, within a fraction of a step of the comparator's trip point, the continuous run answered 0
and the stepped bench 1, so the swap-low trip codes read +25 and +26. The make target reports that
as a disagreement and exits 1. The run took 200 CPU seconds for 118.6 ns of transient.

### Channel reach (model and schematic, ss, trained code)

The model bench's PRBS7 eye (worst handovers, trained code 7) was swept over the line's own loss
at ss by `make reach`, with the pads and the modulator unchanged. It falls to 140 mVppd at
8.96 dB of line loss, 9.60 dB with pads and modulator, against the stated 5 dB (5.55 dB loaded). The
specification's "about 7 dB" for pads, line and modulator is a line of 6.27 dB.

| Line loss at 12.5 GHz (dB) | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 | 7.5 | 8.0 | 8.5 | 9.0 |
|---|---|---|---|---|---|---|---|---|---|
| With pads and modulator (dB) | 5.55 | 6.11 | 6.73 | 7.20 | 7.61 | 8.11 | 8.68 | 9.20 | 9.64 |
| Model eye height (mVppd) | 270 | 256 | 240 | 223 | 205 | 188 | 172 | 156 | 138 |

The plot is [doc/plots/reach_ss.png](doc/plots/reach_ss.png). One transistor lane at ss on a line stretched until pads, line and
modulator lose 7.0 dB at 12.5 GHz (a line of 6.27 dB, `make reach-lane`) carried 146 settled PRBS7
bits with no error at the trained code 7, with an eye of 274.6 mVppd and 0.875 UI (schematic), and
the model, trained on the same stretched channel, read 9.3% under it.

### Doubled wire loads (schematic)

Nothing analog is drawn on ASAP7, so every estimated wire load doubled stands in for layout.
`make -j6 wire` ran the lane, driver, clock, tree and offset benches at tt, ss and ss_cold with the
wire loads as estimated and doubled, on the design of commit 95657d3 (the offset runs at ss_cold
again on commit 581eea1, whose decision transients retry other solver settings after a stall).
Each cell gives the figure at wire 1, then at wire 2.

| Margin | Unit | tt, wire 1 → 2 | ss, wire 1 → 2 | ss_cold, wire 1 → 2 |
|---|---|---|---|---|
| 4:1 mux output swing, each side | V | 0.255 → 0.254 | 0.259 → 0.258 | 0.272 → 0.272 |
| 4:1 mux tail node, lowest | V | 0.159 → 0.160 | 0.125 → 0.126 | 0.111 → 0.112 |
| 4:1 handover spacing error, matched | ps | 0.00 → 0.00 | 0.00 → 0.00 | 0.00 → 0.00 |
| 4:1 handover spacing error, with offsets | ps | 2.66 → 2.69 | 2.98 → 3.06 | 2.75 → 2.81 |
| select overlap, least | ps | 7.5 → 7.4 | 8.5 → 8.4 | 9.4 → 9.3 |
| select overlap, most | ps | 7.5 → 7.4 | 8.5 → 8.4 | 9.4 → 9.3 |
| boost at code 0 | dB | -0.08 → -0.09 | -0.23 → -0.24 | -0.25 → -0.26 |
| boost at code 1 | dB | 0.59 → 0.58 | 0.41 → 0.39 | 0.42 → 0.41 |
| boost at code 2 | dB | 1.27 → 1.25 | 1.04 → 1.03 | 1.09 → 1.07 |
| boost at code 3 | dB | 1.95 → 1.93 | 1.68 → 1.66 | 1.76 → 1.75 |
| boost at code 4 | dB | 2.63 → 2.62 | 2.31 → 2.29 | 2.46 → 2.44 |
| boost at code 5 | dB | 3.32 → 3.31 | 2.94 → 2.92 | 3.16 → 3.14 |
| boost at code 6 | dB | 4.01 → 3.99 | 3.57 → 3.55 | 3.88 → 3.86 |
| boost at code 7 | dB | 4.67 → 4.65 | 4.16 → 4.14 | 4.59 → 4.58 |
| lowest pad at code 7 | V | 0.407 → 0.407 | 0.371 → 0.371 | 0.363 → 0.364 |
| lowest pad at code 7, full trim | V | 0.319 → 0.320 | 0.290 → 0.290 | 0.274 → 0.274 |
| driver tail margin at code 7 | mV | 203.7 → 203.7 | 130.7 → 130.8 | 149.3 → 149.4 |
| driver gate 1010 swing at code 7 | mV | 558 → 558 | 568 → 568 | 599 → 599 |
| pad node capacitance | fF | 178 → 180 | 200 → 201 | 198 → 200 |
| tree lane ahead of its 4:1 window | ps | 65.2 → 62.3 | 58.0 → 54.1 | 59.8 → 56.1 |
| tree lane after its 4:1 window | ps | 42.5 → 45.3 | 49.5 → 53.2 | 47.9 → 51.5 |
| lane eye height | mVppd | 322 → 321 | 311 → 311 | 348 → 348 |
| lane eye width | UI | 0.875 → 0.875 | 0.850 → 0.875 | 0.875 → 0.850 |
| lane energy | pJ/bit | 0.725 → 0.727 | 0.637 → 0.638 | 0.641 → 0.642 |
| offset after trim, worst draw | mV | 4.61 → 4.61 | 4.03 → 4.03 | 3.91 → 35.00 |
| driver tail margin after trim, worst draw | mV | 184.5 → 184.4 | 108.4 → 108.5 | 129.2 → 129.2 |

The 4:1 mux barely moves: its swing and tail node hold within a millivolt, and the handover error
with pair offsets grows by 0.03 to 0.08 ps. The output stage holds too (boost drops by 0.01 to
0.02 dB a code, the pad node gains 1 to 2 fF), the tree's windows shift by 3 to 4 ps toward the
later side, and the eye and the energy stay within a few tenths of a percent. The offset is the
exception. At ss_cold with doubled wire loads the comparator's own trim runs out in the two
worst-sign draws with padp above padn, one with each comparator sign (code 31, trim_fail set), so
those draws keep their 35 mV before-trim offset. The comparator's trim bank acts through small
drain nodes that the doubled loads slow, and at wire 1 the same draws already need code 27 of
31. A variant with magnitude and steering switches twice as wide (range ±88 mV or more at
code 31) was characterised in the comparator's design runs and is the mend. It is not built in.

### Crossed corners (schematic, design runs outside CI)

The locked corners hold slow transistors with slow passives and fast with fast. Each block's
shortest bench was also run once, outside CI, at crossings of the specification's ranges (supply
0.665 to 0.735 V, -20 to 80 °C, resistors and capacitors ±15%), with `signoff sim` and `--at`
overrides. The clock and tree benches ran at seven crossings on the blocks as they stand, and the
driver bench at four of them on the final output stage. The offset bench was not run at crossings.

| Crossing (process, supply, temperature, passives) | Clock: spacing error matched, with offsets (ps) | Tree: margins before, after (ps) | Driver: boost at codes 0 and 7 (dB) | Driver: tail margin (mV), lowest pad (V) at code 7 |
|---|---|---|---|---|
| ff, 0.665 V, 80 °C, 0.85 | 0.001, 3.00 | 67.0, 40.7 | **+0.044**, 4.37 | 196, 0.400 |
| ff, 0.665 V, 80 °C, 1.15 | 0.001, 2.76 | 65.6, 42.0 | not run | not run |
| ss, 0.735 V, -20 °C, 1.15 | 0.001, 2.45 | 63.1, 44.5 | -0.246, 4.51 | 208, 0.420 |
| ss, 0.665 V, -20 °C, 0.85 | 0.001, 3.05 | 61.6, 46.1 | **+0.012**, 4.84 | 162, 0.403 |
| ff, 0.735 V, -20 °C, 1.15 | 0.002, 2.38 | 68.8, 38.7 | not run | not run |
| ss, 0.665 V, 80 °C, 0.85 | 0.000, **3.44** | 60.1, 47.5 | not run | not run |
| tt, 0.665 V, 80 °C, 1.15 | 0.000, 2.82 | 62.4, 45.3 | not run | not run |

Two things fail there. Boost at code 0 turns positive when the passives are 15% low (+0.044 dB at
ff, 0.665 V, 80 °C and +0.012 dB at ss, 0.665 V, -20 °C, against at most 0 dB), because the pad pole
is then fast enough that the always-on base slice lifts code 0 above the long-run level. The
handover error with pair offsets, already open at every locked corner, reaches 3.44 ps at ss,
0.665 V, 80 °C with resistors 15% low, because the select buffers' swing follows their load
resistors while their tail current is fixed. Both stay listed here, in doc/failures.rst and (the
handover error) in signoff/pending. The tree bench holds every row at every crossing, and the boost
steps, the top code and the tail margin hold at the driver crossings that ran.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, which judges
every row of the specification from the project's own benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows and parts listed
in [signoff/pending](signoff/pending) are not met or not built yet. CI prints that list on every run.

## Running it

On a fresh machine with ngspice 45, ASAP7 under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with
read_slang, gcc and `signoff` on the path:

```
make lane     # the model stage and the whole transistor lane at tt
make test     # builds the logic harness, then the unit tests of the measurement code, the model, the channel and the harness
```

`make lane` first prints what it is about to run and its expected CPU time. `signoff sim` then runs
the lane bench at tt twice side by side, with the estimated wire loads and with them doubled, each
about 7 CPU minutes (the model stage about 3, the transistor lane about 4), so it takes about
8 minutes on two cores. It prints the bench's figures and each row's verdict when both runs end. The exit status is 0
when every lane row at tt is met, and 1 when a row is missed, a figure is missing or a run failed.
`make test` exits 0 when every unit test passes, and non-zero when the harness does not build or a
test fails. Other benches run the same way at any corner, for example `make model CORNER=ss`,
`make driver CORNER=ss`, `make offset CORNER=ss_cold` or `make clock CORNER=ff`, and `make logic`
runs the logic bench. Longer runs that CI does not make are targets of their own, each printing its
expected CPU time before it starts: `make cosim` (one continuous co-simulated trim at tt, about
5 CPU minutes), `make reach` (the model's channel sweep at ss, about 4), `make reach-lane` (the
transistor lane at ss on a trace stretched to 7 dB, about 9) and `make -j8 wire` (every margin at
wire loads as estimated and doubled at tt, ss and ss_cold, 30 runs of about 110 CPU minutes in all,
each in its own copy of the tree under build/wire). Each exits non-zero when a run fails or a
figure it reports is missing.
`make signoff` is the whole sign-off run that CI makes, and `make plots` then copies its eye at tt,
boost at ss, training trace and bathtub at ss to doc/plots and redraws the channel plot.

Python 3.11 with NumPy, SciPy, scikit-rf, Matplotlib and Pillow is needed (requirements.txt);
`make deps` installs them.

## Lane ports (tx_lane)

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 0.7 V | the CML blocks, the bias and the trim DAC |
| vddd | supply | 0.7 V | the CMOS tree and the dividers |
| iref | input | 50 µA into the IP | bias reference |
| ck0, ck90, ck180, ck270 | input | rail to rail, 6.25 GHz | quadrature phases |
| rstb | input | CMOS | module reset, releases the dividers stage by stage |
| d[15:0] | input | CMOS, 1.5625 Gb/s | launched on the rising edge of clk1g56, bit 0 is sent first |
| clk1g56, clkword | output | CMOS | 1.5625 GHz and 781.25 MHz to the logic |
| b0 to b6 | input | CMOS, thermometer | boost code |
| trim_sign, m0 to m6 | input | CMOS | trim code, 50 µA a step |
| bal | input | CMOS | holds the driver's inputs equal and turns its tail off during trim |
| swap | input | CMOS | crosses the chopper, so the comparator sees padn on its plus input |
| cmp_short | input | CMOS | puts both comparator inputs on padp, to trim the comparator's own offset |
| cmp_clk | input | CMOS | comparator clock, high to evaluate; held low in mission, where the comparator draws nothing |
| cmp_trim_sign, c0 to c4 | input | CMOS | the comparator's own trim, about 2.2 mV a step |
| cmp_out | output | CMOS | comparator decision from its SR latch, held through the reset half |
| padp, padn | output | CML | to the package trace, bit 1 makes padp higher than padn |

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
a falling step after a long run, and the falling edge that ends a pulse of 1, 2, 3 and 4 UI, because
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

## Logic

ustro_logic runs on clkword, except ser32to16 and the d outputs, which run on clk1g56. Every flop
resets asynchronously and is released through a two-flop synchroniser in its own clock domain, so
the logic leaves reset with both clocks stopped. ser32to16 takes its half-word select from a toggle
launched in the clkword domain and sampled on clk1g56, so bits 0 to 15 always leave first whatever
the parity of the first clkword edge.

The sequencer waits in WAIT_CLOCKS until the firmware sets start, then runs TRIM (bal high, the
three searches of the trim loop), TRAIN (bal low, the firmware sweeps the boost codes), RETRIM (the
searches again at the trained code) and MISSION. TRIM, TRAIN and RETRIM each end in FAIL with a
cause code when they outlast their time-out register or when a search ends at a range end. The trim
loop first nulls the comparator with cmp_short high, then searches the pad code with swap low and
with swap high, and applies the mean of the two trip codes. A decision is the majority of `votes`
comparator answers, each taken at least a whole cmp_clk period after its trial code was applied.

### Register map

Byte addresses, 32-bit registers, on the host bus in the clkword domain. A write takes effect on the
clkword edge where bus_write is high, and read data are registered on the edge where bus_read is
high. The bus is ignored until the clkword reset synchroniser releases, so the firmware waits for
CLKWORD_COUNT to move before its first write.

| Address | Name | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] start (0), [1] data source: 0 PRBS7, 1 HOST_WORD (0), [2] train_done (0), [3] trim_override (0) |
| 0x04 | STATUS | RO | [2:0] state, [6:4] cause, [8] trim_fail, [9] train_done seen, [10] trim busy |
| 0x08 | BOOST | RW | [2:0] boost code 0 to 7 (0), sent as a thermometer code |
| 0x0C | TRIM_RESULT | RO | [7:0] final pad code, [15:8] swap-low trip code, [23:16] swap-high trip code (each {sign, magnitude[6:0]}), [29:24] comparator code {sign, magnitude[4:0]} |
| 0x10 | TRIM_OVERRIDE | RW | [7:0] pad code {sign, magnitude} applied while trim_override is set (0) |
| 0x14 | TRIM_CONFIG | RW | [7:0] votes (8, 0 acts as 1), [15:8] cmp_clk divider in word clocks (4, below 2 acts as 2) |
| 0x18 | TIMEOUT_TRIM | RW | [23:0] word clocks (4096) |
| 0x1C | TIMEOUT_TRAIN | RW | [23:0] word clocks (45000) |
| 0x20 | TIMEOUT_RETRIM | RW | [23:0] word clocks (4096) |
| 0x24 | CLKWORD_COUNT | RO | [31:0] word clocks since reset release, free-running |
| 0x28 | MONITOR | RW | write [0] = 1 starts the eye monitor; read [0] done, [31:16] score in 0.1 mV |
| 0x2C | HOST_WORD | RW | [31:0] word sent while the data source is HOST_WORD (0) |

| State | Code | | Cause | Code |
|---|---|---|---|---|
| WAIT_CLOCKS | 0 | | none | 0 |
| TRIM | 1 | | TRIM time-out | 1 |
| TRAIN | 2 | | TRIM search at a range end | 2 |
| RETRIM | 3 | | TRAIN time-out | 3 |
| MISSION | 4 | | RETRIM time-out | 4 |
| FAIL | 7 | | RETRIM search at a range end | 5 |

The eye monitor is a port of the logic (mon_start, mon_done, mon_score). In the product it is the
score that the module's optical receiver returns. In verification it is the lane model's statistical
eye height at 1e-12 for the boost code that BOOST holds.

### Firmware

The firmware (fw/) reaches the IP only through reg_read and reg_write. It sets start, waits for
TRAIN, writes each boost code from 0 to 7, starts the monitor, waits for it to integrate 4096 words,
reads the score, keeps the best code (the lower one on a tie), writes it, sets train_done and waits
for MISSION. Every wait gives up after 8192 polls or 8192 word clocks. A poll reads its register and
then CLKWORD_COUNT twice, and a value counts only when the clock ran through the poll, because a bus
whose clock has stopped keeps returning its last word. It returns 0 on success, 1 for a dead
clkword, 2 when the sequencer reports FAIL, 3 when TRAIN never comes, 4 for a monitor that never
answers and 5 when MISSION never comes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, first-cut transistors with the reason for each size |
| lane/ | the levels above the cells: tree16to4, tx_output (bias, select buffers, 4:1 mux, output stage, chopper and comparator, also characterised by the lane model) and tx_lane |
| channel/ | the generated trace netlist (do not edit, `make channel` writes it) |
| rtl/ | ustro_logic, one SystemVerilog module a file |
| fw/ | the training firmware in C |
| benches/ | the lane and model bench (one script), the driver, offset, clock and tree benches, the logic bench, its Verilator harness and Icarus testbenches, the trim stepper (benches/offset), and the reach and co-simulation benches with their configurations (reach.toml, cosim.toml), which only make targets run |
| ustro/ | the channel, the lane model and its characterisation, the output stage shared by the driver and offset benches, the trim draws and figures, the reach sweep, the wire-load table, the measurement code, the harness wrapper and small ngspice helpers |
| tests/ | unit tests, the logic bench's cases (tests/cases/logic), small netlists for the co-simulation's tests (tests/cases/cosim) and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
