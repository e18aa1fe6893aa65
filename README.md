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
```

## Results

@RESULTS@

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
about 6 CPU minutes (the model stage about 1.5, the transistor lane about 4.5), so it takes about
8 minutes on two cores. It prints the bench's figures and each row's verdict when both runs end. The exit status is 0
when every lane row at tt is met, and 1 when a row is missed, a figure is missing or a run failed.
`make test` exits 0 when every unit test passes, and non-zero when the harness does not build or a
test fails. Other benches run the same way at any corner, for example `make model CORNER=ss`,
`make driver CORNER=ss` or `make clock CORNER=ff`, and `make logic` runs the logic bench.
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
| padp, padn | output | CML | to the package trace, bit 1 makes padp higher than padn |

The tree and the dividers have their own supply so that their switching current stays off the CML
supply. The lane bench also uses it to start the CML blocks and the bias from their operating point
while the CMOS supply ramps up.

Trim polarity is fixed here for the circuit, the logic and every bench. trim_sign = 1 sinks the DAC
current from padp, so it pulls padp down, and trim_sign = 0 sinks it from padn. cmp_out = 1 with
swap low means padp is above padn, so the trim loop answers cmp_out = 1 by moving the code toward
trim_sign = 1. With swap high the decision is inverted. cmp_trim_sign = 1 lowers the comparator's
tendency to answer 1, so with cmp_short high an answer of 1 moves the comparator's code toward
cmp_trim_sign = 1. The comparator and the chopper (swap, cmp_short, cmp_clk, cmp_out and the
comparator's trim) join tx_lane with the comparator.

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
| lane/ | the levels above the cells, tree16to4 and tx_lane |
| channel/ | the generated trace netlist (do not edit, `make channel` writes it) |
| rtl/ | ustro_logic, one SystemVerilog module a file |
| fw/ | the training firmware in C |
| benches/ | the lane and model bench (one script), the driver, clock and tree benches, the logic bench, its Verilator harness and Icarus testbenches |
| ustro/ | the channel, the lane model and its characterisation, the measurement code, the harness wrapper and small ngspice helpers |
| tests/ | unit tests, the logic bench's cases (tests/cases/logic) and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
