USTRO 25 Gb/s NRZ modulator-driver transmitter
==============================================

USTRO is a 25 Gb/s NRZ transmitter for the electrical side of an optical module. It takes a 32-bit
word on each cycle of its 781.25 MHz word clock and serialises it onto a pair of differential pads
that drive an electro-absorption modulator through the package trace. The output stage is a 50 Ω
back-terminated CML driver with a capacitively coupled current amplifier in parallel (A GaAs PHEMT
Laser/Modulator Driver for 24 Gb/s Optical Transmitters, section 3.3), which injects extra current
into the pads on each transition and so sharpens the edge. Its boost is set in eight codes. A
current DAC trims the output offset through an on-chip chopper and comparator, and firmware trains
the boost code on an eye monitor. The IP is pre-layout. The lane is a transistor-level schematic on
the ASAP7 LVT FinFET predictive models at 0.7 V, simulated in ngspice, and the logic (ustro_logic)
is synthesised and routed in the kit's standard cells.

Block diagram
-------------

::

    host bus ─► ustro_logic ─ d[15:0] ─► tree16to4 ─ l0..l3 ─► mux4_cml ─► predrv_cml ─► driver_cml ─┬─► padp, padn ─► trace ─► modulator
    firmware    regs, prbs7   1.5625     16:8, 8:4   6.25      ▲            ▲ bal         ▲ bal      │   150 fF each     5 dB at    50 Ω ‖ 100 fF
                ser32to16     Gb/s       retime      Gb/s      │ s0..s3                              │                   12.5 GHz   per side
                trim_loop                ▲                     │                         boost_cc ───┤
                seq                      │                ckbuf_cml ×4                   trim_dac ───┤
                                         │                     ▲                                     │
      clkword, clk1g56 ◄── div2 ×3 ──────┘ clk1g56, clk3g125   │                                     │
                              ▲                                │                                     │
                              └──── ck0, ck90, ck180, ck270 ───┘ (rail to rail, 6.25 GHz)            │
                                                                                                     │
      cmp_out ◄── strongarm ◄── chopper ◄────────────────────────────────────────────────────────────┘

      iref ─► bias ─► vbn, to every CML tail
      ustro_logic ─► b0..b6, trim_sign, m0..m6, bal, swap, cmp_short, cmp_clk, cmp_trim_sign, c0..c4 ─► lane

The tree and the dividers sit on their own supply (vddd), so their switching current stays off the
CML supply (vdd), which feeds the rest of the lane.

Clocking and dividers
   Four quadrature phases at 6.25 GHz come into the IP rail to rail. Three div2 stages on vddd
   divide ck0 down to 3.125 GHz (clk3g125, used inside the tree), 1.5625 GHz (clk1g56) and
   781.25 MHz (clkword). rstb holds the chain in reset, and each stage releases synchronously after
   the one before it, so the bit order is fixed from power-up. clk1g56 and clkword are outputs to
   the logic, which therefore has no clock while rstb is low.

16:4 tree
   tree16to4 is CMOS on vddd. It samples d[15:0] on the falling edge of clk1g56, half a cycle after
   the logic launches them. A 16:8 stage of eight ser2 latch-muxes on clk1g56 and an 8:4 stage of
   four ser2 on clk3g125 give four lanes at 6.25 Gb/s, so lane k carries bits k, k+4, k+8 and
   k+12. Each lane is retimed twice, first all four on ck0 and then each on the phase that centres
   it on its 4:1 window. Lanes 2 and 3 pass through one more flop on ck180, which makes ten
   retime flops in all.

4:1 mux and select buffers
   Four ckbuf_cml buffers turn pairs of adjacent phases into the selects s0 to s3. Each select is
   high for 40 ps of the 160 ps period. The buffers are single-level circuits (parallel phase
   inputs against a reference), and their 420 Ω loads give a 0.45 V select swing, which holds the
   unselected branches off. mux4_cml has one shared tail for its four branches, and its lane
   switches take the tree's CMOS levels. The unit interval is set by the instant where one select
   hands over to the next, so the clock blocks are judged on those four handovers.

Pre-driver
   predrv_cml has two stages, the first with 180 Ω loads and the second running 6 mA into 50 Ω. The
   second stage drives the driver's gates and the boost amplifier's coupling capacitors. While bal
   is high the first stage's tail is off, the second stage splits its current evenly, and a PMOS
   switch across its outputs closes, so the driver and the boost slices see equal inputs.

Driver
   driver_cml is an NMOS CML pair with 50 Ω back-termination on each pad and a main current near
   6.5 mA. The switches are 1100 fins, and the tail has its own low-density mirror (about 3 µA a
   fin) fed from vbn through a stacked reference, which keeps it well above saturation at the
   boosted low pad level. bal turns the tail off. The bias cell mirrors the 50 µA reference on
   iref onto vbn, which sets the CML tails of the lane.

Boost
   boost_cc holds seven thermometer slices and an always-on base slice, in parallel with the
   driver on the pads. Each slice is a pair whose gates follow the pre-driver's edges through a
   coupling capacitor and return to vdd through a resistor with a time constant near 90 ps, so the
   slice steers its tail current between the pads only around a transition. The slices are
   weighted from the measured code-0 level for steps of about 0.65 dB. Code n turns on b0 to
   b(n-1).

Trim DAC
   trim_dac is a sign-magnitude current DAC into the pads, with seven binary magnitude bits of
   50 µA (6.35 mA at full scale, about ±146 mV at ff). trim_sign = 1 sinks the current from padp,
   which pulls padp down, and trim_sign = 0 sinks it from padn.

Chopper and comparator
   The chopper is four transmission gates with their decode. It routes the pads to the comparator
   straight, crossed (swap high) or with both inputs on padp (cmp_short high). The comparator is an
   NMOS-input StrongARM on a 2-fin clocked tail, with 5 fF on its integrating nodes and a NOR SR
   latch behind inverters, so cmp_out holds through the reset half. Its offset trim is a
   binary bank of 31 unit fins, steered to one side by cmp_trim_sign. With cmp_clk low it draws
   only leakage, and the chopper and the comparator add about 1.2 fF to each pad in mission.

Logic
   ustro_logic is SystemVerilog. It holds the register block on the host bus, a PRBS7 word source
   (x^7 + x^6 + 1, 32 bits a word), the 32:16 serialiser, the offset trim loop with its majority
   vote and the start-up sequencer. Everything runs on clkword except the serialiser's output
   side, which runs on clk1g56. Each flop resets asynchronously and is released through a two-flop
   synchroniser in its clock domain. The serialiser's half-word select is a toggle launched on
   clkword and sampled on clk1g56, so word bits 0 to 15 always leave first, whatever the parity of
   the first clkword edge.

Firmware
   The training firmware is C and reaches the IP only through reg_read and reg_write. It starts the
   sequencer, sweeps the boost codes during TRAIN and waits for MISSION. Each wait is bounded in
   polls and in word clocks, and a poll counts only when CLKWORD_COUNT moved through it, because a
   bus whose clock has stopped keeps returning its last word.

Lane model
   The NumPy lane model is built at each corner from ngspice runs of the lane's output path
   (tx_output, from the select buffers to the pads) into 50 Ω lines. For each boost code it takes
   the rising and falling steps after a long run and the falling edges that end pulses of 1 to 4
   UI, because a boost slice stays steered by the previous edge for about two UI. It carries these
   transitions to the modulator through the output stage's Norton equivalent and the scikit-rf
   trace, and builds the PRBS7 eye and a statistical eye with 300 fs rms random jitter and 2 mV rms
   noise. In verification the statistical eye height at 1e-12 stands in for the eye monitor.

Ports
-----

Lane (tx_lane)
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 46

   * - Name
     - Direction
     - Type
     - Description
   * - vdd
     - supply
     - 0.7 V
     - CML blocks, bias, trim DAC, chopper and comparator
   * - vddd
     - supply
     - 0.7 V
     - CMOS tree and dividers
   * - vss
     - supply
     - 0 V
     - common ground
   * - iref
     - input
     - 50 µA into the IP
     - bias reference
   * - ck0, ck90, ck180, ck270
     - input
     - CMOS, rail to rail, 6.25 GHz
     - quadrature phases for the dividers, the tree's retime flops and the select buffers
   * - rstb
     - input
     - CMOS
     - module reset, active low, releases the dividers stage by stage
   * - d0 to d15
     - input
     - CMOS, 1.5625 Gb/s
     - data, launched on the rising edge of clk1g56, d0 sent first
   * - clk1g56
     - output
     - CMOS, 1.5625 GHz
     - bit clock to the logic
   * - clkword
     - output
     - CMOS, 781.25 MHz
     - word clock to the logic
   * - b0 to b6
     - input
     - CMOS, thermometer
     - boost code
   * - trim_sign
     - input
     - CMOS
     - trim DAC sign, 1 pulls padp down and 0 pulls padn down
   * - m0 to m6
     - input
     - CMOS, binary
     - trim DAC magnitude, 50 µA a step, m0 the LSB
   * - bal
     - input
     - CMOS
     - holds the driver's inputs equal and turns its tail off during trim
   * - swap
     - input
     - CMOS
     - crosses the chopper, so the comparator sees padn on its plus input
   * - cmp_short
     - input
     - CMOS
     - puts both comparator inputs on padp, to trim the comparator's own offset
   * - cmp_clk
     - input
     - CMOS
     - comparator clock, high to evaluate, held low in mission
   * - cmp_trim_sign
     - input
     - CMOS
     - comparator trim sign, 1 lowers its tendency to answer 1
   * - c0 to c4
     - input
     - CMOS, binary
     - comparator trim magnitude
   * - cmp_out
     - output
     - CMOS
     - comparator decision, held through the reset half, 1 with swap low means padp above padn
   * - padp, padn
     - output
     - CML
     - to the package trace, bit 1 makes padp higher than padn

Logic (ustro_logic)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Name
     - Direction
     - Width
     - Description
   * - clkword
     - input
     - 1
     - word clock from the lane
   * - clk1g56
     - input
     - 1
     - bit clock from the lane, for the serialiser's output side
   * - rstb
     - input
     - 1
     - module reset, asynchronous assertion, released in each clock domain on its second edge
   * - bus_addr
     - input
     - 8
     - host bus byte address
   * - bus_wdata
     - input
     - 32
     - host bus write data
   * - bus_write
     - input
     - 1
     - write strobe, taken on the clkword edge where it is high
   * - bus_read
     - input
     - 1
     - read strobe, read data are registered on the clkword edge where it is high
   * - bus_rdata
     - output
     - 32
     - host bus read data
   * - d
     - output
     - 16
     - to d0 to d15 of the lane, clk1g56 domain
   * - boost
     - output
     - 7
     - to b0 to b6, thermometer code of BOOST
   * - trim_sign
     - output
     - 1
     - to trim_sign
   * - trim_mag
     - output
     - 7
     - to m0 to m6
   * - bal, swap, cmp_short, cmp_clk
     - output
     - 1 each
     - trim controls, to the lane pins of the same names
   * - cmp_trim_sign
     - output
     - 1
     - to cmp_trim_sign
   * - cmp_trim
     - output
     - 5
     - to c0 to c4
   * - cmp_out
     - input
     - 1
     - from the lane. It is sampled without a synchroniser, because the comparator answers within
       half a cmp_clk period of the rise that the logic launched.
   * - mon_start
     - output
     - 1
     - eye monitor start, one word-clock pulse when MONITOR bit 0 is written with 1
   * - mon_done
     - input
     - 1
     - eye monitor done
   * - mon_score
     - input
     - 16
     - eye monitor score in 0.1 mV

The eye monitor is outside the IP. In the product its score is the one that the module's optical
receiver returns.

Registers
---------

The registers are 32 bits wide at byte addresses on the host bus, in the clkword domain. The bus is
ignored until the clkword reset synchroniser releases, so the firmware waits for CLKWORD_COUNT to
move before its first write. Trim codes are {sign, magnitude}, and sign 1 moves toward
trim_sign = 1. TRIM_CONFIG is taken at the start of each trim and holds for the whole run.

.. list-table::
   :header-rows: 1
   :widths: 9 17 7 67

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - CTRL
     - RW
     - [0] start (0), [1] data source, 0 PRBS7 and 1 HOST_WORD (0), [2] train_done (0), [3]
       trim_override (0)
   * - 0x04
     - STATUS
     - RO
     - [2:0] state, [6:4] cause, [8] trim_fail, [9] train_done seen, [10] trim busy
   * - 0x08
     - BOOST
     - RW
     - [2:0] boost code 0 to 7 (0), sent to the lane as a thermometer code
   * - 0x0C
     - TRIM_RESULT
     - RO
     - [7:0] final pad code, [15:8] swap-low trip code, [23:16] swap-high trip code, each {sign,
       magnitude[6:0]}, [29:24] comparator code {sign, magnitude[4:0]}
   * - 0x10
     - TRIM_OVERRIDE
     - RW
     - [7:0] pad code {sign, magnitude} applied in place of the trimmed code while trim_override is
       set (0)
   * - 0x14
     - TRIM_CONFIG
     - RW
     - [7:0] votes (8, 0 acts as 1), [15:8] cmp_clk period in word clocks (4, below 2 acts as 2)
   * - 0x18
     - TIMEOUT_TRIM
     - RW
     - [23:0] word clocks (4096)
   * - 0x1C
     - TIMEOUT_TRAIN
     - RW
     - [23:0] word clocks (45000)
   * - 0x20
     - TIMEOUT_RETRIM
     - RW
     - [23:0] word clocks (4096)
   * - 0x24
     - CLKWORD_COUNT
     - RO
     - [31:0] word clocks since reset release, free-running
   * - 0x28
     - MONITOR
     - RW
     - write [0] = 1 starts the eye monitor, read [0] done and [31:16] score in 0.1 mV
   * - 0x2C
     - HOST_WORD
     - RW
     - [31:0] word sent while the data source is HOST_WORD (0)

.. list-table:: STATUS codes
   :header-rows: 1
   :widths: 30 10 50 10

   * - State
     - Code
     - Cause
     - Code
   * - WAIT_CLOCKS
     - 0
     - none
     - 0
   * - TRIM
     - 1
     - TRIM time-out
     - 1
   * - TRAIN
     - 2
     - TRIM search at a range end
     - 2
   * - RETRIM
     - 3
     - TRAIN time-out
     - 3
   * - MISSION
     - 4
     - RETRIM time-out
     - 4
   * - FAIL
     - 7
     - RETRIM search at a range end
     - 5

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supplies vdd and vddd
     - 0.7 V, ±5% (0.665 to 0.735 V)
   * - Temperature
     - -20 to 80 °C
   * - Bias reference
     - 50 µA into iref
   * - Clock inputs
     - ck0, ck90, ck180 and ck270, quadrature at 6.25 GHz, rail to rail
   * - Data rate
     - 25 Gb/s NRZ, a 40 ps unit interval
   * - Load
     - the modulator, 50 Ω to vdd in parallel with 100 fF on each side, DC-coupled
   * - Trace
     - two uncoupled 50 Ω lines with skin and dielectric loss, 5 dB at 12.5 GHz
   * - Pads
     - 150 fF of pad and ESD capacitance each
   * - Resistors and capacitors
     - ideal, with a ±15% spread over corners (rscale, cscale)
   * - Wire loads
     - 0.15 fF on local nets, 1 fF on the clock-phase nets and on the driver-to-pad route
   * - Mismatch
     - ±20 mV threshold offset on each pair device, applied in the block benches

The driver is DC-coupled into the modulator, so all of its current comes from vdd. The trace, the
pads and the modulator together lose 5.55 dB at 12.5 GHz from a 50 Ω source (channel model),
against the specification's figure of about 7 dB. How far the lane reaches beyond the stated trace
is given under Reach.

Each cell carries an estimated wire load on each of its ports, and the lane adds the route between
blocks, so a net that joins two cells carries more than one estimate. The ``wire`` parameter scales
all of them, and wire = 2 stands in for layout. The mismatch is a delvtrand offset on every
pair device of the pre-driver, the driver, the boost slices, the DAC and its unit sources and the
comparator in the offset bench, and on the select buffers and the mux selects in the clock bench.
Both benches run worst-sign draws and eight seeded draws, and the offset bench's seeded draws are
uniform in ±20 mV. The lane runs with matched devices.

The figures are held at four sign-off corners. They pair slow transistors with slow passives and
fast with fast. The ss and ss_cold corners are also run with wire = 2, whose eye height and
highest boost are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 18 12 12 10

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - rscale
     - cscale
     - wire
   * - tt
     - tt
     - 0.70
     - 25
     - 1.0
     - 1.0
     - 1
   * - ss
     - ss
     - 0.665
     - 80
     - 1.15
     - 1.15
     - 1
   * - ss_cold
     - ss
     - 0.665
     - -20
     - 1.15
     - 1.15
     - 1
   * - ff
     - ff
     - 0.735
     - -20
     - 0.85
     - 0.85
     - 1

Start-up and training
---------------------

While rstb is low the dividers are held, no clock reaches the logic, and the logic flops are in
reset. The CML blocks and the bias run from vdd meanwhile, and the bias line settles with a time
constant of about 2.6 ns (lane bench, schematic). When rstb rises the dividers start one stage after
another, and each clock domain of the logic leaves reset on the second edge of its clock. The
firmware first reads CLKWORD_COUNT until it moves, then sets CTRL start.

The sequencer steps through its states as follows:

WAIT_CLOCKS
   The sequencer waits for start and for its first 16 word clocks.

TRIM
   bal goes high, so the driver's tail is off and the pads carry no data. The trim loop nulls the
   comparator with cmp_short high, then runs a successive-approximation search of the pad code
   with swap low and another with swap high and the decision inverted. It applies the mean of the
   two trip codes, which cancels the comparator's residual offset. Each decision is the majority of
   ``votes`` comparator answers, and each answer is taken a whole cmp_clk period after its trial
   code was applied.

TRAIN
   bal goes low and the sequencer waits for train_done. The firmware writes each boost code from 0
   to 7, starts the eye monitor, waits for it to integrate 4096 words and reads the score. It keeps
   the best code (the lower one on a tie), writes it to BOOST and sets train_done.

RETRIM
   bal goes high again and the three searches repeat at the trained code, because the boost
   slices' standing current moves the pad offset with the code.

MISSION
   bal goes low and cmp_clk stays low, so the comparator draws only leakage. The trim and boost
   codes hold, and the lane sends PRBS7 or HOST_WORD as CTRL selects.

TRIM, TRAIN and RETRIM each end in FAIL when they outlast their time-out register, and TRIM and
RETRIM also end there when a search stops at either end of its range. That search sets trim_fail,
and its code is never averaged. STATUS gives the cause, and FAIL holds until the next reset. With
CTRL trim_override set, the searches still run and report in TRIM_RESULT, but the lane gets the
code in TRIM_OVERRIDE. The specification allows 50,000 word clocks from reset to MISSION, trim and
training included.

Each wait of the firmware gives up after 8192 polls or 8192 word clocks. Its result is one of
these codes:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Result
     - Meaning
   * - 0
     - MISSION reached
   * - 1
     - clkword is dead
   * - 2
     - the sequencer reports FAIL
   * - 3
     - TRAIN never comes
   * - 4
     - the eye monitor never answers
   * - 5
     - MISSION never comes

Electrical characteristics
--------------------------

The figures in this section come from the release sign-off run of commit 6ff9f92 (the release
run), read from its benches' logs, unless a figure names another run. Each row of the specification
is listed with its limit and its figure at each corner where the row is judged, and a blank cell is
a corner where it is not judged. Rows marked printed are stretch rows, which the run prints and
which gate nothing. The lane, driver, offset, clock and tree figures are from transistor-level
schematics with estimated wire loads. The model figures are from the NumPy lane model, which the
model and lane benches build at each corner from their own ngspice runs of the output path. The
logic figures are from RTL, and the flow figures from the routed logic. Of the 32 rows that gate,
31 are met in the release run. The missed row is handover_spacing_mismatch, which is open and
listed in signoff/pending.

Lane bench
~~~~~~~~~~

The lane bench runs the whole transistor lane (schematic) on PRBS7 at the trained codes. It
skips 80 start-up bits and then compares every settled bit at the modulator.

.. list-table:: Lane bench rows (release run)
   :header-rows: 1
   :widths: 20 18 8 8 8 8 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Result
     - Source
   * - prbs_tt
     - at most 0 errors
     - 0
     -
     -
     -
     - met
     - schematic, lane bench
   * - prbs_bits_tt
     - at least 127 bits
     - 146
     -
     -
     -
     - met
     - schematic, lane bench
   * - prbs_corners
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic, lane bench
   * - prbs_bits_corners
     - at least 127 bits
     - 146
     - 146
     - 146
     - 146
     - met
     - schematic, lane bench
   * - eye_height
     - at least 140 mVppd
     -
     - 310.74
     - 347.82
     -
     - met
     - schematic, lane bench
   * - eye_width
     - at least 0.6 UI
     -
     - 0.850
     - 0.875
     -
     - met
     - schematic, lane bench
   * - energy
     - at most 1.6 pJ/bit
     - 0.7254
     -
     -
     -
     - met
     - schematic, lane bench
   * - model_agreement
     - at most 20%
     - 4.05
     - 7.84
     - 17.16
     - 2.78
     - met
     - model against schematic, lane bench
   * - eye_height_wire2
     - at least 140 mVppd with wire = 2
     -
     - 310.81
     - 348.34
     -
     - printed
     - schematic, lane bench

.. list-table:: Lane bench at the trained codes (schematic, release run)
   :header-rows: 1
   :widths: 10 12 12 10 16 18 10

   * - Corner
     - Boost, trim code
     - Energy (pJ/bit)
     - Latency (UI)
     - vbn, supply drift (%)
     - Model eye over the same bits (mVppd)
     - CPU (s)
   * - tt
     - 7, +0
     - 0.7254
     - 47
     - -0.045, -0.150
     - 308.79
     - 410
   * - ss
     - 7, +0
     - 0.6366
     - 47
     - -0.061, -0.131
     - 286.37
     - 403
   * - ss_cold
     - 7, +0
     - 0.6411
     - 47
     - -0.051, -0.148
     - 288.15
     - 420
   * - ff
     - 7, +0
     - 0.7977
     - 47
     - -0.027, -0.105
     - 298.18
     - 434

The boost and trim codes are the ones that the logic and the firmware chose in the harness on the
model at the same corner (see `Training`_). The CML blocks and the bias start from their operating
point, and the bench compares vbn and the supply current over the first compared word and the word
one PRBS7 period later, which carry the same bits. It fails when either moves by more than 1%.
Energy counts every current that the lane draws from vdd and vddd over the compared bits, the
modulator's termination and the bias reference included (see `Power by block`_). The bench's phase
sources and the kit flops that stand in for the logic's output register are fed separately and are
not counted. The model column is the model's eye over exactly the bits that the lane compared, at
the same codes and with matched handovers, and model_agreement is its distance from the lane's eye.
The eye heights and widths at every corner are under `Eyes and bathtub`_.

At tt the CML supply carries 25.68 mA of the 25.88 mA that the lane draws over the first compared
word, and the tree and the dividers on vddd carry the rest. The release run did not print the
ripple or the settling of vbn, so the next two figures are from the sign-off run of commit 581eea1.
Within a word vbn moved by about ±1.2 mV with the data at ss, under 1% of the tail currents, and
from power-up the bias line settled with a time constant of about 2.6 ns (about 1.3 pF of tail
gates on the 50 µA diode). In a run of an earlier lane bench at ss, which ramped one supply over
100 ps, vbn was still 2% low 8.5 ns after the ramp. The CPU column counts the model stage and the
transistor lane, taken under the load of the whole release run.

Model bench
~~~~~~~~~~~

The model bench trains the boost code on the model through the harness, with the real logic and
firmware, and then measures the model's eyes at the trained code.

.. list-table:: Model bench rows (release run)
   :header-rows: 1
   :widths: 20 18 8 8 8 8 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Result
     - Source
   * - model_eye_height
     - at least 140 mVppd
     -
     - 270.20
     - 272.00
     -
     - met
     - model, model bench
   * - training_time
     - at most 50,000 word clocks
     - 34,455
     - 34,455
     - 34,455
     - 34,455
     - met
     - model with the logic RTL and firmware, model bench
   * - eye_1e12
     - at least 100 mVppd, estimate
     - 253.90
     - 215.34
     - 214.58
     - 258.64
     - printed
     - model, model bench

.. list-table:: Model bench at the trained code (release run)
   :header-rows: 1
   :widths: 14 30 20 22 14

   * - Corner
     - PRBS7 eye, worst handovers (mVppd, model)
     - Eye width (UI, model)
     - DAC step (mV, schematic)
     - CPU (s)
   * - tt
     - 296.88
     - 0.800
     - 1.175
     - 196
   * - ss
     - 270.20
     - 0.825
     - 1.163
     - 203
   * - ss_cold
     - 272.00
     - 0.775
     - 1.186
     - 221
   * - ff
     - 296.38
     - 0.850
     - 1.121
     - 179

The PRBS7 eye and the 1e-12 estimate use the clock case with the largest handover spacing error
(the worst sign at every corner), which the bench takes from its own run of the clock bench's
mismatch cases. The 1e-12 figure is an estimate that assumes 300 fs rms random jitter on every edge
and 2 mV rms noise. The plant's comparator offset is 0 mV here, because the comparator nulls its own
offset first and the decision count does not depend on it. The offset bench runs the transistor
comparator with its mismatch. The word clocks, the trained codes and the scores are under
`Training`_, and the bathtub is under `Eyes and bathtub`_.

Logic bench
~~~~~~~~~~~

The logic bench runs the RTL in Verilator and Icarus. It has no corners, so each row has one
figure.

.. list-table:: Logic bench rows (RTL, release run)
   :header-rows: 1
   :widths: 26 22 12 10 30

   * - Row
     - Limit
     - Figure
     - Result
     - Source
   * - logic_failures
     - at most 0 cases
     - 0
     - met
     - RTL, logic bench
   * - logic_reset_unknowns
     - at most 0 outputs
     - 0
     - met
     - RTL in Icarus, logic bench
   * - logic_calibration_failure
     - at least 1 (flag)
     - 1
     - met
     - RTL, logic bench

.. list-table:: Logic bench (RTL, release run)
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Cases and Icarus testbenches passed
     - 17 of 17 (nominal, worst-sign offsets adding in the swap-low and in the swap-high search, DAC
       MSB 20% low, noisy comparator at 8 votes, the offset bench's setting of 1 vote at a divider
       of 2, pad offset beyond the DAC's range, silent monitor, clkword stopping in TRIM and in
       TRAIN, PRBS7, word order at both clock start parities, score tie, a 16-seed noise sweep, the
       Icarus reset and trim testbenches)
   * - Outputs still unknown after reset (Icarus, both clocks stopped during reset)
     - 0
   * - Calibration failure flagged (FAIL with cause 2 and trim_fail set)
     - 1
   * - Word clocks to MISSION, nominal case
     - 34,453
   * - Worst residual over 16 noise seeds at 8 and at 1 vote (LSB)
     - 0.89 and 1.89
   * - Seeds ending beyond one LSB at 8 and at 1 vote
     - 0 and 2
   * - Seeds without MISSION at 8 and at 1 vote
     - 0 and 0
   * - CPU (s)
     - 4.1

The cases' parameters and expected results are in tests/cases/logic. Their plant answers only for
the trim code that was applied during the whole preceding cmp_clk period, and its pad offset moves
by 12 LSB or more between boost codes 0 and 7, so a vote on the changing edge or a skipped RETRIM
fails a case.

Driver bench
~~~~~~~~~~~~

The driver bench runs the output stage (schematic) with 150 fF pads, the chopper and the
comparator's inputs, into 50 Ω lines to vdd. It runs at ss and ss_cold, and again there with the
wire loads doubled.

.. list-table:: Driver bench rows (schematic, release run)
   :header-rows: 1
   :widths: 20 18 8 8 8 8 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Result
     - Source
   * - boost_low
     - at most 0 dB
     -
     - -0.2289
     - -0.2498
     -
     - met
     - schematic, driver bench
   * - boost_high
     - at least 4 dB
     -
     - 4.162
     - 4.594
     -
     - met
     - schematic, driver bench
   * - boost_step_max
     - at most 0.8 dB
     -
     - 0.6376
     - 0.7239
     -
     - met
     - schematic, driver bench
   * - boost_step_min
     - at least 0.05 dB
     -
     - 0.5947
     - 0.6684
     -
     - met
     - schematic, driver bench
   * - boost_high_wire2
     - at least 4 dB with wire = 2
     -
     - 4.140
     - 4.575
     -
     - printed
     - schematic, driver bench

.. list-table:: Driver bench (schematic, release run)
   :header-rows: 1
   :widths: 46 14 14 26

   * - Figure
     - ss
     - ss_cold
     - Plan
   * - Long-run swing at the pads (mVppd)
     - 355.5
     - 348.7
     -
   * - Lowest pad at code 7 (V)
     - 0.3709
     - 0.3634
     - 0.33
   * - Lowest pad at code 7, trim at full scale (V)
     - 0.2898
     - 0.2738
     - 0.33, open
   * - Driver tail above saturation at code 7 (mV)
     - 130.7
     - 149.3
     - 80
   * - 1010 swing at the driver gates, codes 0 and 7 (mVppd)
     - 571.9, 568.3
     - 603.4, 598.8
     -
   * - Pad-node capacitance (fF)
     - 199.5
     - 198.5
     -

The driver's tail has its own low-density mirror (about 3 µA a fin off a stacked reference from
vbn), so its saturation voltage is near 0.12 V at ss, and its switches are 1100 fins. Full-scale
trim on one pad still takes that pad below the plan's 0.33 V. The offset bench holds the lowest pad
and the tail margin at the codes that the trim actually reaches instead (trim_tail_margin and
trim_pad_low, next), and doc/failures.rst gives the reasons. The boost, the lowest pad and the tail
margin at each code are under `Boost per code`_.

Offset bench
~~~~~~~~~~~~

The offset bench lets the trim_loop RTL trim the output stage (schematic) through the chopper and
the comparator, over worst-sign and seeded mismatch draws.

.. list-table:: Offset bench rows (schematic with the trim_loop RTL, release run)
   :header-rows: 1
   :widths: 20 18 8 8 8 8 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Result
     - Source
   * - offset_after_trim
     - at most 5 mV
     - 4.614
     - 4.033
     - 3.912
     - 4.232
     - met
     - schematic and RTL, offset bench
   * - offset_before_trim
     - none
     - 32.244
     - 27.969
     - 34.998
     - 38.113
     - printed
     - schematic, offset bench
   * - trim_tail_margin
     - at least 80 mV
     -
     - 108.40
     - 129.15
     -
     - met
     - schematic and RTL, offset bench
   * - trim_pad_low
     - at least 0.33 V
     -
     - 0.3597
     - 0.3424
     -
     - met
     - schematic and RTL, offset bench

The other figures of the bench, its draws and the way it works are under `Offset trim draws`_.

Clock, tree and channel
~~~~~~~~~~~~~~~~~~~~~~~

The clock bench runs the four select buffers and the 4:1 mux (schematic), matched and with
worst-sign and eight seeded draws of 20 mV pair offsets. The tree bench runs the dividers and the
16:4 tree (schematic) on PRBS7 words.

.. list-table:: Clock and tree bench rows (schematic, release run)
   :header-rows: 1
   :widths: 20 18 8 8 8 8 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Result
     - Source
   * - handover_spacing
     - at most 1.5 ps
     - 0.001
     - 0.000
     - 0.000
     - 0.002
     - met
     - schematic, clock bench
   * - handover_spacing_mismatch
     - at most 1.5 ps
     - **2.657**
     - **2.979**
     - **2.749**
     - **2.568**
     - **missed at every corner, open**
     - schematic, clock bench
   * - tree_errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic, tree bench
   * - tree_bits
     - at least 80 bits
     - 80
     - 80
     - 80
     - 80
     - met
     - schematic, tree bench
   * - tree_window_before
     - at least 15 ps
     - 65.19
     - 58.04
     - 59.77
     - 70.05
     - met
     - schematic, tree bench
   * - tree_window_after
     - at least 15 ps
     - 42.46
     - 49.51
     - 47.88
     - 37.61
     - met
     - schematic, tree bench

The row handover_spacing_mismatch is missed at every corner, by the most at ss (2.979 ps against
1.5 ps). It is listed in signoff/pending, and doc/failures.rst gives the cause.

.. list-table:: Clock, tree and channel
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Source
   * - 4:1 handovers (ps within the 160 ps period)
     - 59.62, 99.62, 139.62, 19.62
     - 61.54, 101.54, 141.54, 21.54
     - 61.03, 101.03, 141.03, 21.03
     - 57.50, 97.50, 137.50, 17.50
     - schematic, clock bench, release run
   * - Adjacent select overlap (ps)
     - 7.49
     - 8.46
     - 9.39
     - 7.77
     - schematic, clock bench, release run
   * - Select swing, least (V)
     - 0.452
     - 0.456
     - 0.470
     - 0.441
     - schematic, clock bench, release run
   * - 4:1 mux swing each side, lowest tail node (V)
     - 0.255, 0.159
     - 0.259, 0.125
     - 0.272, 0.111
     - 0.228, 0.218
     - schematic, clock bench, release run
   * - Trace loss at 12.5 GHz, line alone (dB)
     - 5.00
     -
     -
     -
     - channel model
   * - Trace loss at 12.5 GHz with pads and modulator (dB)
     - 5.55
     -
     -
     -
     - channel model

The specification puts the loss with pads and modulator at about 7 dB. The project's trace with
the stated 150 fF pads and the 50 Ω and 100 fF modulator gives 5.55 dB from a 50 Ω source
(``python3 -m ustro.channel``), so the lane sees less loss than the specification's round figure.
How far the lane reaches on a longer trace is under `Reach`_, and the channel plot is
plots/channel_loss.png.

Routed logic rows
~~~~~~~~~~~~~~~~~

The six rows of the flow bench (setup_slack_slow, hold_slack_slow, setup_slack_fast,
hold_slack_fast, route_violations and flow_derate) are met in the release run, and their figures
are under `Routed logic`_.

Power by block
--------------

The lane bench books its power by block at tt from 0 V sense sources in each block's supply pin,
over the compared bits of the transistor lane (schematic, release run). The release run has no
lane run at tt with doubled wire loads.

.. list-table:: Power by block at tt (schematic, lane bench, release run)
   :header-rows: 1
   :widths: 20 50 15 15

   * - Block
     - Contents and supply
     - Power (µW)
     - Share (%)
   * - div2
     - the three dividers, vddd
     - 24.75
     - 0.14
   * - tree
     - the 16:4 tree, vddd
     - 118.14
     - 0.65
   * - select
     - the bias cell and the four select buffers, vdd
     - 2089.51
     - 11.52
   * - mux
     - the 4:1 mux, vdd
     - 1436.54
     - 7.92
   * - predriver
     - both pre-driver stages, vdd
     - 5761.23
     - 31.77
   * - driver
     - the driver pair, its tail and its 50 Ω back-termination, vdd
     - 4412.92
     - 24.33
   * - boost
     - the boost slices' own vdd pin (gate bias resistors and enables)
     - 0.00
     - 0.00
   * - trim
     - the trim DAC's own vdd pin (its sign inverter)
     - 0.02
     - 0.00
   * - offset_sense
     - the chopper and the comparator, cmp_clk low, vdd
     - 0.00
     - 0.00
   * - termination
     - the modulator's 50 Ω termination to vdd (the bench's load)
     - 4257.24
     - 23.47
   * - reference
     - the 50 µA into iref (the bench's reference)
     - 35.00
     - 0.19
   * - Sum of the blocks
     -
     - 18135.35
     - 100.00
   * - Drawn from vdd and vddd
     -
     - 18135.35
     -

At 25 Gb/s the 18135.35 µW drawn from the supplies is 0.7254 pJ/bit, the energy row of the lane
bench. Blocks are booked by the supply pin that they draw from. The boost slices and the trim DAC
sink their tail currents from the pads, so those currents come through the driver's back-termination
and the modulator's termination and show in the driver and termination rows, while the boost row
reads about zero. The termination and the reference rows are the bench's load and bias reference,
which the energy row counts too.

.. list-table:: Drive of the phase inputs at tt (schematic, lane bench, release run)
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Charge into ck0, ck90, ck180, ck270 per 6.25 GHz cycle (fC)
     - 7.35, 5.37, 6.15, 5.38
   * - CMOS drive of the four phase inputs, vdd times that charge at 6.25 GHz (µW)
     - 106.10

The bench drives the phase inputs from ramped sources, which take back the charge stored on each
input when it falls, so their own power is far lower than a clock driver's. The table gives what a
CMOS clock driver would spend instead, which is vdd times the charge that enters each pin from the
start of its rising edge to the start of its falling edge. ck0 takes the most because it also
clocks the first divider and the tree's first retime rank. This drive is outside the lane's energy
figure.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so every estimated wire load doubled stands in for layout.
``make -j6 wire`` ran the lane, driver, clock, tree and offset benches at tt, ss and ss_cold with
the wire loads as estimated and doubled, on the design of commit 95657d3 (the offset runs at
ss_cold again on commit 581eea1, whose decision transients retry other solver settings after a
stall). Each cell of the next table gives the figure at wire 1, then at wire 2, all from those
runs.

.. list-table:: Margins at wire 1 and wire 2 (schematic, make -j6 wire)
   :header-rows: 1
   :widths: 34 8 19 19 20

   * - Margin
     - Unit
     - tt, wire 1 → 2
     - ss, wire 1 → 2
     - ss_cold, wire 1 → 2
   * - 4:1 mux output swing, each side
     - V
     - 0.255 → 0.254
     - 0.259 → 0.258
     - 0.272 → 0.272
   * - 4:1 mux tail node, lowest
     - V
     - 0.159 → 0.160
     - 0.125 → 0.126
     - 0.111 → 0.112
   * - 4:1 handover spacing error, matched
     - ps
     - 0.00 → 0.00
     - 0.00 → 0.00
     - 0.00 → 0.00
   * - 4:1 handover spacing error, with offsets
     - ps
     - 2.66 → 2.69
     - 2.98 → 3.06
     - 2.75 → 2.81
   * - select overlap, least
     - ps
     - 7.5 → 7.4
     - 8.5 → 8.4
     - 9.4 → 9.3
   * - select overlap, most
     - ps
     - 7.5 → 7.4
     - 8.5 → 8.4
     - 9.4 → 9.3
   * - boost at code 0
     - dB
     - -0.08 → -0.09
     - -0.23 → -0.24
     - -0.25 → -0.26
   * - boost at code 1
     - dB
     - 0.59 → 0.58
     - 0.41 → 0.39
     - 0.42 → 0.41
   * - boost at code 2
     - dB
     - 1.27 → 1.25
     - 1.04 → 1.03
     - 1.09 → 1.07
   * - boost at code 3
     - dB
     - 1.95 → 1.93
     - 1.68 → 1.66
     - 1.76 → 1.75
   * - boost at code 4
     - dB
     - 2.63 → 2.62
     - 2.31 → 2.29
     - 2.46 → 2.44
   * - boost at code 5
     - dB
     - 3.32 → 3.31
     - 2.94 → 2.92
     - 3.16 → 3.14
   * - boost at code 6
     - dB
     - 4.01 → 3.99
     - 3.57 → 3.55
     - 3.88 → 3.86
   * - boost at code 7
     - dB
     - 4.67 → 4.65
     - 4.16 → 4.14
     - 4.59 → 4.58
   * - lowest pad at code 7
     - V
     - 0.407 → 0.407
     - 0.371 → 0.371
     - 0.363 → 0.364
   * - lowest pad at code 7, full trim
     - V
     - 0.319 → 0.320
     - 0.290 → 0.290
     - 0.274 → 0.274
   * - driver tail margin at code 7
     - mV
     - 203.7 → 203.7
     - 130.7 → 130.8
     - 149.3 → 149.4
   * - driver gate 1010 swing at code 7
     - mV
     - 558 → 558
     - 568 → 568
     - 599 → 599
   * - pad node capacitance
     - fF
     - 178 → 180
     - 200 → 201
     - 198 → 200
   * - tree lane ahead of its 4:1 window
     - ps
     - 65.2 → 62.3
     - 58.0 → 54.1
     - 59.8 → 56.1
   * - tree lane after its 4:1 window
     - ps
     - 42.5 → 45.3
     - 49.5 → 53.2
     - 47.9 → 51.5
   * - lane eye height
     - mVppd
     - 322 → 321
     - 311 → 311
     - 348 → 348
   * - lane eye width
     - UI
     - 0.875 → 0.875
     - 0.850 → 0.875
     - 0.875 → 0.850
   * - lane energy
     - pJ/bit
     - 0.725 → 0.727
     - 0.637 → 0.638
     - 0.641 → 0.642
   * - offset after trim, worst draw
     - mV
     - 4.61 → 4.61
     - 4.03 → 4.03
     - 3.91 → 35.00
   * - driver tail margin after trim, worst draw
     - mV
     - 184.5 → 184.4
     - 108.4 → 108.5
     - 129.2 → 129.2


The 4:1 mux barely moves. Its swing and tail node hold within a millivolt, and the handover error
with pair offsets grows by 0.03 to 0.08 ps. The output stage holds too (boost drops by 0.01 to
0.02 dB a code, and the pad node gains 1 to 2 fF), the tree's windows shift by 3 to 4 ps toward the
later side, and the eye and the energy stay within a few tenths of a percent. The offset is the
exception. At ss_cold with doubled wire loads the comparator's own trim runs out in the two
worst-sign draws with padp above padn, one with each comparator sign (code 31, trim_fail set), so
those draws keep their 35 mV before-trim offset. The comparator's trim bank acts through small
drain nodes that the doubled loads slow, and at wire 1 the same draws already need code 27 of 31.
A variant with magnitude and steering switches twice as wide (range ±88 mV or more at code 31) was
characterised in the comparator's design runs and is the mend. It is not built in.

The release run repeats the lane and driver benches at ss and ss_cold with wire = 2, which the
rows eye_height_wire2 and boost_high_wire2 print. It runs neither the offset bench nor any bench at
tt with doubled loads.

.. list-table:: Lane and driver at wire 1 and wire 2 (release run)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss, wire 1 → 2
     - ss_cold, wire 1 → 2
     - Source
   * - Lane errors and bits compared
     - 0, 146 → 0, 146
     - 0, 146 → 0, 146
     - schematic, lane bench
   * - Lane eye height (mVppd)
     - 310.74 → 310.81
     - 347.82 → 348.34
     - schematic, lane bench
   * - Lane eye width (UI)
     - 0.850 → 0.875
     - 0.875 → 0.850
     - schematic, lane bench
   * - Lane energy (pJ/bit)
     - 0.6366 → 0.6377
     - 0.6411 → 0.6422
     - schematic, lane bench
   * - Model eye over the lane's bits (mVppd)
     - 286.37 → 285.35
     - 288.15 → 287.57
     - model, lane bench
   * - Model error against the lane (%)
     - 7.84 → 8.19
     - 17.16 → 17.45
     - model, lane bench
   * - Model PRBS7 eye, worst handovers (mVppd)
     - 270.20 → 268.44
     - 272.00 → 269.77
     - model, lane bench's model stage
   * - CMOS drive of the phase inputs (µW)
     - 91.89 → 129.58
     - 91.71 → 129.40
     - schematic, lane bench
   * - Boost at code 0 (dB)
     - -0.2289 → -0.2434
     - -0.2498 → -0.2618
     - schematic, driver bench
   * - Boost at code 7 (dB)
     - 4.162 → 4.140
     - 4.594 → 4.575
     - schematic, driver bench
   * - Largest and smallest boost step (dB)
     - 0.6376, 0.5947 → 0.6363, 0.5942
     - 0.7239, 0.6684 → 0.7226, 0.6676
     - schematic, driver bench
   * - Lowest pad at code 7 (V)
     - 0.3709 → 0.3712
     - 0.3634 → 0.3636
     - schematic, driver bench
   * - Pad-node capacitance (fF)
     - 199.5 → 201.2
     - 198.5 → 200.3
     - schematic, driver bench

The release run agrees with the make wire runs above to their rounding, the one-step moves of the
eye width at ss and ss_cold included. The phase inputs take about 40% more charge with the doubled
wire loads on the clock-phase nets, which a CMOS clock driver would have to supply.

Reach
-----

The model bench's PRBS7 eye (model, worst handovers, trained code 7) was swept over the line's own
loss at ss by ``make reach`` on commit bcc3cad, with the pads and the modulator unchanged. It falls
to 140 mVppd at 8.96 dB of line loss, 9.60 dB with pads and modulator, against the stated 5 dB
(5.55 dB loaded). The specification's "about 7 dB" for pads, line and modulator is a line of
6.27 dB. At the stated trace the sweep's 270 mVppd matches the model bench's 270.20 mVppd at ss in
the release run.

.. list-table:: Model eye against line loss at ss (model, make reach on commit bcc3cad)
   :header-rows: 1
   :widths: 30 40 30

   * - Line loss at 12.5 GHz (dB)
     - With pads and modulator (dB)
     - Model eye height (mVppd)
   * - 5.0
     - 5.55
     - 270
   * - 5.5
     - 6.11
     - 256
   * - 6.0
     - 6.73
     - 240
   * - 6.5
     - 7.20
     - 223
   * - 7.0
     - 7.61
     - 205
   * - 7.5
     - 8.11
     - 188
   * - 8.0
     - 8.68
     - 172
   * - 8.5
     - 9.20
     - 156
   * - 9.0
     - 9.64
     - 138

.. image:: plots/reach_ss.png
   :alt: Model eye height at ss against line loss, with the 140 mVppd limit and the reach

One transistor lane at ss on a line stretched until pads, line and modulator lose 7.0 dB at
12.5 GHz (a line of 6.27 dB, ``make reach-lane`` on commit bcc3cad) carried 146 settled PRBS7 bits
with no error at the trained code 7, with an eye of 274.6 mVppd and 0.875 UI (schematic). The
model, trained on the same stretched channel, read 9.3% under it.

Offset trim draws
-----------------

The offset bench holds the output stage as the driver bench does (bias, pre-driver, driver, boost
slices at code 7, trim DAC, pads, chopper and comparator, into 50 Ω lines), with delvtrand on every
pair device of the pre-driver, the driver, the boost slices, the DAC (its unit sources too) and the
comparator. It runs four worst-sign draws and eight seeded draws (uniform in ±20 mV, sigma
11.5 mV, seeds 7101 to 7108). In the worst-sign draws every pair device sits at 20 mV, the boost
slices put the pads apart in one direction or the other, the comparator's offset adds to the pad
offset in the swap-low search or in the swap-high search, and the DAC's MSB source is weak and the
others strong or the reverse. The mission offset is read with the driver pair at both signs,
because its tail is off during trim and the code holds for either. Boost code 7 is used at every
corner, because its standing current moves the pads most.

trim_loop runs as a Verilator program (benches/offset/stepper.cpp, ``make stepper``) with one vote
and cmp_clk at the word clock divided by two. At every cmp_clk rise it hands the bench the controls
that it drives (swap, cmp_short, the comparator's code and the pad code), and the bench answers
with one comparator decision. That decision is a transient from the pads settled at those
controls, with bal high, through 500 ps of evaluation and the start of the reset half. The RTL
makes every decision of all three searches. The mission offset is then the mean of the long-run one
and zero levels at the pads at the code that the RTL chose, the before-trim figure the same at
code 0, and the balanced figure the pad difference with bal high, each from an operating point.
The driver's own term is half the difference of the mission offset between the driver pair at +20
and -20 mV, with every other device matched. The tail margin and the lowest pad run each draw's
trimmed code with a 1010 pattern after long runs, as the driver bench does, and the rows
trim_tail_margin and trim_pad_low take the least over the draws.

.. list-table:: Offset bench at each corner (schematic with the trim_loop RTL, release run)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Offset after trim, worst draw (mV)
     - 4.614
     - 4.033
     - 3.912
     - 4.232
   * - Offset before trim, worst draw (mV)
     - 32.244
     - 27.969
     - 34.998
     - 38.113
   * - Pad difference with bal high after trim, worst draw (mV)
     - 1.532
     - 0.728
     - 1.493
     - 0.731
   * - Driver pair's own term (mV)
     - 0.979
     - 1.229
     - 1.148
     - 1.064
   * - Largest trim code
     - 39
     - 31
     - 38
     - 49
   * - Largest trip code
     - 41
     - 31
     - 39
     - 52
   * - Largest comparator code
     - 25
     - 23
     - 27
     - 29
   * - Draws with trim_fail set
     - 0
     - 0
     - 0
     - 0
   * - Driver tail margin after trim, code 7, least (mV)
     - 184.47
     - 108.40
     - 129.15
     - 255.44
   * - Lowest pad after trim, code 7 (V)
     - 0.3895
     - 0.3597
     - 0.3424
     - 0.4317
   * - Word clocks a trim
     - 90
     - 90
     - 90
     - 90
   * - Draws
     - 12
     - 12
     - 12
     - 12
   * - CPU (s)
     - 304
     - 266
     - 406
     - 307


The draws at ss, from the release run:

.. list-table:: Draws at ss (schematic with the trim_loop RTL, release run)
   :header-rows: 1
   :widths: 30 8 9 9 7 8 9 10 10

   * - Draw
     - Before (mV)
     - Comparator code
     - Trip codes
     - Trim code
     - After (mV)
     - Balanced (mV)
     - Tail margin (mV)
     - Lowest pad (V)
   * - worst_padp_cmp_adds_low_msb_weak
     - +27.97
     - +23
     - +24, +24
     - +24
     - -3.82
     - +0.30
     - 109.8
     - 0.362
   * - worst_padp_cmp_adds_high_msb_strong
     - +27.97
     - -23
     - +31, +30
     - +31
     - -4.03
     - +0.12
     - 109.7
     - 0.362
   * - worst_padn_cmp_adds_low_msb_strong
     - -27.95
     - -22
     - -31, -30
     - -31
     - +4.03
     - -0.12
     - 108.4
     - 0.360
   * - worst_padn_cmp_adds_high_msb_weak
     - -27.95
     - +23
     - -24, -24
     - -24
     - +3.82
     - -0.30
     - 108.5
     - 0.360
   * - seed7101
     - -6.16
     - +2
     - -5, -7
     - -6
     - +0.00
     - -0.35
     - 123.9
     - 0.367
   * - seed7102
     - -0.55
     - -2
     - -2, +0
     - -1
     - +0.62
     - -0.10
     - 123.6
     - 0.369
   * - seed7103
     - -6.05
     - -4
     - -7, -6
     - -7
     - +1.18
     - +0.11
     - 130.0
     - 0.365
   * - seed7104
     - +2.40
     - +7
     - +4, +1
     - +3
     - -0.62
     - +0.23
     - 128.1
     - 0.368
   * - seed7105
     - -0.29
     - -7
     - +0, +0
     - +0
     - -0.29
     - -0.40
     - 135.0
     - 0.371
   * - seed7106
     - +5.74
     - -2
     - +4, +6
     - +5
     - +0.07
     - +0.73
     - 137.3
     - 0.369
   * - seed7107
     - -1.60
     - -3
     - -5, +1
     - -2
     - +0.72
     - +0.43
     - 118.4
     - 0.369
   * - seed7108
     - +3.08
     - -4
     - +2, +4
     - +3
     - -0.18
     - +0.43
     - 131.2
     - 0.370

The row offset_after_trim holds at every corner, with its worst at the worst-sign draws (3.76 to
4.61 mV over the corners), where the driver pair's own term and the small gain difference between
the balanced trim and mission add up. The seeded draws end within 1.67 mV (seed7104 at ss_cold).
No trim failed, and the largest code used (49 at ff) is under half the DAC's range. The
comparator's own offset reached codes of up to 29 in the worst-sign draws at ff, inside its
±31-step trim. A corner cost 266 to 406 CPU seconds in the release run, against the planned
5 minutes. Each draw took 22 decision transients and 16 to 37 CPU seconds, and the headroom runs
come on top.

The comparator (cells/strongarm.sp) is an NMOS-input StrongARM on a 2-fin clocked tail with 5 fF
on its integrating nodes and a NOR SR latch behind inverters, so cmp_out holds through the reset
half and the comparator draws only leakage while cmp_clk rests low. Its own trim injects current
from a binary bank of 31 unit fins that share the tail, each unit split between the two inputs so
that it adds no gain, steered to one side by tsign. The chopper (cells/chopper.sp) is four
transmission gates with their decode, and the two add about 1.2 fF to each pad in mission.

Trim co-simulation at tt
~~~~~~~~~~~~~~~~~~~~~~~~

One whole trim runs continuously, with the trim_loop RTL inside ngspice through d_cosim
(benches/offset_cosim.py, the first worst-sign draw of the offset bench, one vote, cmp_clk at the
word clock divided by two), and the same draw is then trimmed by the stepped bench. In the
``make cosim`` run on commit bcc3cad (schematic, tt, draw worst_padp_cmp_adds_low_msb_weak) the
RTL's timing held as the stepped bench assumes. Every trial code was held from its cmp_clk rise to
its decision, and every counted sample came one cmp_clk period (2.56 ns) after its code was
applied. The pad difference moved by at most 0.025 mV over the 200 ps before each sample (one DAC
step is 1.27 mV), and the comparator resolved within 151 ps of the clock rise against a 1.28 ns
half period. Both trims ended at code +27 after 90 word clocks, with the comparator at code +25.
One decision of 22 went the other way. At trim code +26 in the swap-low search, within a fraction
of a step of the comparator's trip point, the continuous run answered 0 and the stepped bench 1,
so the swap-low trip codes read +25 and +26. The make target reports that as a disagreement and
exits 1. The run took 200 CPU seconds for 118.6 ns of transient. In the release run the stepped
bench trims the same draw at tt to the same code +27 (trips +26 and +28, comparator at +25).

Boost per code
--------------

The driver bench measures the boost at each code as the ratio of the 1010 amplitude to the
long-run amplitude at the pads, with the lowest pad and the driver tail's margin over its
saturation voltage at the 1010 bit centres (schematic, release run). It runs at ss and ss_cold
only, and the boost at tt is in the wire-load table from the make wire runs. The step of a code is
its boost less that of the code below, from the printed boosts.

.. list-table:: Boost per code (schematic, driver bench, release run)
   :header-rows: 1
   :widths: 8 12 12 12 12 11 11 11 11

   * - Code
     - Boost at ss (dB)
     - Step at ss (dB)
     - Boost at ss_cold (dB)
     - Step at ss_cold (dB)
     - Lowest pad at ss (V)
     - Lowest pad at ss_cold (V)
     - Tail margin at ss (mV)
     - Tail margin at ss_cold (mV)
   * - 0
     - -0.229
     -
     - -0.250
     -
     - 0.4882
     - 0.4924
     - 149.2
     - 163.5
   * - 1
     - 0.409
     - 0.638
     - 0.419
     - 0.668
     - 0.4747
     - 0.4784
     - 148.1
     - 162.7
   * - 2
     - 1.044
     - 0.635
     - 1.089
     - 0.670
     - 0.4603
     - 0.4633
     - 146.8
     - 161.8
   * - 3
     - 1.678
     - 0.634
     - 1.765
     - 0.676
     - 0.4449
     - 0.4468
     - 145.2
     - 160.7
   * - 4
     - 2.314
     - 0.636
     - 2.456
     - 0.691
     - 0.4282
     - 0.4287
     - 143.0
     - 159.2
   * - 5
     - 2.942
     - 0.628
     - 3.156
     - 0.700
     - 0.4105
     - 0.4090
     - 140.1
     - 157.1
   * - 6
     - 3.567
     - 0.625
     - 3.880
     - 0.724
     - 0.3911
     - 0.3869
     - 136.1
     - 154.0
   * - 7
     - 4.162
     - 0.595
     - 4.594
     - 0.714
     - 0.3709
     - 0.3634
     - 130.7
     - 149.3

Boost rises by 0.59 to 0.64 dB a code at ss and by 0.67 to 0.72 dB at ss_cold. From code 0 to
code 7 the lowest pad falls by 0.12 V at ss and 0.13 V at ss_cold, and the tail margin loses about
18 mV and 14 mV.

.. image:: plots/boost_ss.png
   :alt: Boost at the pads against code at ss, driver bench

Training
--------

The model bench trains the boost code through the harness, with the logic RTL and the firmware
running against the model at the corner. The eye monitor's score for each code is the model's
statistical eye height at 1e-12 with the worst handovers, an estimate that assumes 300 fs rms
random jitter on every edge and 2 mV rms noise. The firmware keeps the code with the best score.

.. list-table:: Training (model with the logic RTL and firmware, model bench, release run)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Word clocks from reset release to MISSION
     - 34,455
     - 34,455
     - 34,455
     - 34,455
   * - Trained boost code
     - 7
     - 7
     - 7
     - 7
   * - Trained trim code
     - +0
     - +0
     - +0
     - +0
   * - Score at code 0 (mVppd at 1e-12)
     - 130.54
     - 119.08
     - 124.24
     - 129.56
   * - Score at code 1 (mVppd at 1e-12)
     - 149.90
     - 138.28
     - 142.69
     - 148.07
   * - Score at code 2 (mVppd at 1e-12)
     - 168.60
     - 153.83
     - 154.19
     - 167.76
   * - Score at code 3 (mVppd at 1e-12)
     - 185.80
     - 167.39
     - 164.19
     - 188.16
   * - Score at code 4 (mVppd at 1e-12)
     - 203.95
     - 181.87
     - 175.33
     - 209.56
   * - Score at code 5 (mVppd at 1e-12)
     - 223.61
     - 197.96
     - 188.28
     - 232.32
   * - Score at code 6 (mVppd at 1e-12)
     - 243.54
     - 208.97
     - 203.11
     - 256.31
   * - Score at code 7 (mVppd at 1e-12)
     - 253.91
     - 215.34
     - 214.58
     - 258.64

Word clocks run from reset release to MISSION, with votes at 8 and the cmp_clk divider at 4, and
include both trims and the training. The score rises with every code at every corner, so code 7 is
trained everywhere. The trim codes are +0 because the model's output stage carries no mismatch,
and the offset bench trims the transistor stage with its mismatch. The logic bench's nominal case
reaches MISSION in 34,453 word clocks on its own plant.

.. image:: plots/training_ss.png
   :alt: Eye monitor score against boost code at ss, with the trained code marked (model)

Eyes and bathtub
----------------

The lane bench compares the transistor lane's output at the modulator with the bits sent, and
measures the eye over the settled bits (schematic, release run).

.. list-table:: Eyes of the transistor lane at code 7 (schematic, lane bench, release run)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Eye height (mVppd)
     - Eye width (UI)
     - Bits compared, errors
   * - tt
     - 321.83
     - 0.875
     - 146, 0
   * - ss
     - 310.74
     - 0.850
     - 146, 0
   * - ss_cold
     - 347.82
     - 0.875
     - 146, 0
   * - ff
     - 306.70
     - 0.900
     - 146, 0

.. image:: plots/eye_ss.png
   :alt: Eye of the transistor lane at ss, boost code 7 (schematic, lane bench)

.. image:: plots/eye_ss_cold.png
   :alt: Eye of the transistor lane at ss_cold, boost code 7 (schematic, lane bench)

.. image:: plots/eye_tt.png
   :alt: Eye of the transistor lane at tt, boost code 7 (schematic, lane bench)

Each run of the transistor lane compares 146 settled bits, one PRBS7 period and 19 bits more. A run
this short proves no low error rate, and ngspice adds no device noise in a transient, so the error
count says only that these bits arrived. The low error rate is estimated on the model instead. Its
statistical eye at the trained code, with the worst handovers, 300 fs rms random jitter on every
edge and 2 mV rms noise assumed, opens 215.34 mVppd at 1e-12 at ss (eye_1e12, model bench). This
is an estimate from the model and its assumed jitter and noise, not a measured error rate. The
bathtub at ss shows the model's error ratio against the sampling phase.

.. image:: plots/bathtub_ss.png
   :alt: Bathtub of the model's statistical eye at ss, code 7, worst handovers (model estimate)

Routed logic
------------

ustro_logic goes through the kit's stock OpenROAD flow by one script (``flow/run.sh`` with
``flow/config.mk`` and ``flow/constraints.sdc``) on the ASAP7 LVT cells, with synthesis reading the
SystemVerilog through read_slang. The routed block is timed at the slow (SS, 0.63 V, 100 °C) and fast
(FF, 0.77 V, 0 °C) Liberty corners of the library together, with extracted parasitics and 5%
derates on cell and net delays, early and late. The figures below are from the flow bench of the
release run (routed logic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Routed logic
   * - Worst setup slack, slow corner
     - at least 0
     - 63.7 ps
   * - Worst hold slack, slow corner
     - at least 0
     - 25.3 ps
   * - Worst setup slack, fast corner
     - at least 0
     - 148.0 ps
   * - Worst hold slack, fast corner
     - at least 0
     - 12.2 ps
   * - Detailed-routing violations
     - 0
     - 0
   * - Derate, early and late
     - at least 5%
     - 5.00%
   * - Standard-cell area, utilisation
     -
     - 460.1 µm², 48.1% of a 957 µm² core (1239 µm² die)
   * - Power at the word clock, slow and fast corner
     -
     - 1040 µW, 1570 µW
   * - CPU time of the flow bench
     -
     - 20.8 CPU minutes (1248 s)

The power is OpenSTA's estimate with its default switching activity, not a simulated activity. The
block holds 447 flops (every one with an asynchronous reset, so each is the kit's DFFASRHQNx1 with
its set input tied off by one of 449 tie cells), 1850 other logic cells, 380 timing-repair buffers
(mostly hold buffers on the host-bus inputs), 41 clock buffers and 13 clock inverters.

Both clocks come from the lane's divider chain. clkword is 781.25 MHz (1280 ps) and clk1g56
1.5625 GHz (640 ps). clkword follows the clk1g56 rising edge by the third divider's delay, which the
constraints give as a source latency of 20 to 60 ps (the tree bench gives 24 to 28 ps a stage at ff
and 39 to 49 ps at ss), so ser32to16's word-to-bit crossing is timed as a synchronous path and no
exception covers it. The port budgets are:

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Ports
     - Clock
     - Budget
   * - d[15:0]
     - clk1g56, falling edge
     - 60 ps of setup and 40 ps of hold at the 16:4 tree's ser2 latches, which take d on the falling
       edge of clk1g56 at the port
   * - bus_addr, bus_wdata, bus_write, bus_read, mon_done, mon_score
     - clkword
     - half a period each side, outputs of the host held for 100 ps
   * - cmp_out
     - clkword
     - half a period, sampled two word clocks after the cmp_clk rise that it answers
   * - bus_rdata, boost, trim and comparator controls, mon_start
     - clkword
     - half a period, 2 fF load (6 fF on the boost and trim bits)
   * - rstb
     - asynchronous
     - reaches only the two reset synchronisers, bounded at one word period, no hold check

.. image:: plots/logic_layout.png
   :width: 60%

The picture shows the routing layers M2 to M7 of the final GDS (``make plots``, drawn with the
klayout module, the cells' own M1 left out). No GDS is kept in the repository.

Crossed corners
---------------

The locked corners pair slow transistors with slow passives and fast with fast. Each block's
shortest bench was also run once, outside CI, at seven crossings of the specification's ranges
(supply 0.665 to 0.735 V, -20 to 80 °C, resistors and capacitors ±15%), with ``signoff sim`` and
``--at`` overrides (schematic). The clock and tree runs at every crossing and the driver runs at
crossings 1, 3 and 4 are the design runs recorded with commit 2357c42. The driver runs at crossings
2, 5, 6 and 7 and the offset runs at all seven were made on 2357c42. The cells and the lane netlists
of 2357c42 are those of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 10 12 12 14 14

   * - #
     - Process, supply, temperature, passives
     - Clock: spacing error matched, with offsets (ps)
     - Tree: margins before, after (ps)
     - Driver: boost at codes 0 and 7 (dB)
     - Driver: tail margin (mV), lowest pad (V) at code 7
     - Offset: after trim, worst draw, and before (mV)
     - Offset: trim tail margin (mV), lowest pad (V)
   * - 1
     - ff, 0.665 V, 80 °C, 0.85
     - 0.001, 3.00
     - 67.0, 40.7
     - **+0.044**, 4.37
     - 196, 0.400
     - 4.72, 29.8
     - 177.9, 0.388
   * - 2
     - ff, 0.665 V, 80 °C, 1.15
     - 0.001, 2.76
     - 65.6, 42.0
     - -0.134, 4.58
     - 175, 0.362
     - **6.04**, 28.2
     - 155.4, 0.344
   * - 3
     - ss, 0.735 V, -20 °C, 1.15
     - 0.001, 2.45
     - 63.1, 44.5
     - -0.246, 4.51
     - 208, 0.420
     - 4.36, 34.2
     - 187.9, 0.398
   * - 4
     - ss, 0.665 V, -20 °C, 0.85
     - 0.001, 3.05
     - 61.6, 46.1
     - **+0.012**, 4.84
     - 162, 0.403
     - **32.8**, 32.8 (trim_fail in 2 draws)
     - 141.7, 0.389
   * - 5
     - ff, 0.735 V, -20 °C, 1.15
     - 0.002, 2.38
     - 68.8, 38.7
     - -0.296, 4.64
     - 254, 0.416
     - **6.82**, 37.7
     - 232.1, 0.390
   * - 6
     - ss, 0.665 V, 80 °C, 0.85
     - 0.000, **3.44**
     - 60.1, 47.5
     - -0.116, **3.97**
     - 144, 0.414
     - **7.87**, 34.1
     - 123.1, 0.404
   * - 7
     - tt, 0.665 V, 80 °C, 1.15
     - 0.000, 2.82
     - 62.4, 45.3
     - -0.181, 4.37
     - 156, 0.365
     - **5.33**, 28.0
     - 135.4, 0.349

Figures in bold miss a row of the specification. They are listed here and in the design failures,
and none of them is mended:

- Boost at code 0 turns positive when the passives are 15% low (crossings 1 and 4), against at most
  0 dB, because the pad pole is then fast enough that the always-on base slice lifts code 0 above
  the long-run level.
- Boost at code 7 is 3.97 dB at crossing 6 (3.95 dB with doubled wire loads), against at least 4 dB.
- The handover error with pair offsets, open at every locked corner, reaches 3.44 ps at crossing 6.
- The offset after trim misses 5 mV in worst-sign draws at crossings 2, 5, 6 and 7 (5.3 to 7.9 mV).
  Every seeded draw stays at or under 1.84 mV.
- At crossing 4 the comparator's own trim runs out (code 31) in the two worst-sign draws with padp
  above padn, which sets trim_fail and leaves 32.8 mV, as with doubled wire loads at ss_cold.

The tree bench holds every row at every crossing, and the boost steps, the tail margin, the trim
tail margin and the lowest trimmed pad hold at every crossing that ran.

Open items
----------

These are not met or not built. Each stays printed by the sign-off run or listed in the design
failures, with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - Handover spacing with pair offsets (specification row handover_spacing_mismatch, at most 1.5 ps)
     - Open, in signoff/pending. 2.66 ps at tt, 2.98 ps at ss, 2.75 ps at ss_cold and 2.57 ps at ff at the 4:1 output with worst-sign 20 mV offsets on the
       select buffers and the mux selects (clock bench, schematic, release run). The select edge
       is only 25 to 30 mV/ps at the crossing, and twelve recorded buffer and mux variants did not
       reach the budget. It reaches 3.44 ps at one crossed corner.
   * - Crossed corners (outside the locked corners)
     - Boost at code 0 above 0 dB with fast passives, boost at code 7 at 3.97 dB at one crossing,
       offset after trim of 5.3 to 7.9 mV in worst-sign draws at four crossings and a comparator
       trim that runs out at one (see Crossed corners). Listed, not mended.
   * - Offset trim with doubled wire loads at ss_cold
     - The comparator's own trim runs out (code 31, trim_fail, 35 mV) in two worst-sign draws
       (make wire). A comparator variant with trim switches twice as wide was characterised and
       is not built in.
   * - Continuous and stepped trim at tt
     - ``make cosim`` chose the same final code (+27) as the stepped offset bench, but one of 22
       decisions differed near the trip point, so the target exits 1.
   * - Comparator trim step
     - About 2.5 to 4.7 mV a step along the code, against 2.2 mV planned.
   * - Bench cost
     - The offset bench takes 266 to 406 CPU seconds a corner and the flow bench 21 CPU minutes (release run), against about
       5 minutes each planned. Since the release run the offset bench runs four draws at a time,
       which cuts its wall time to about a quarter and leaves its figures as they were.
   * - IBIS-AMI view
     - Follows later.

Release state
-------------

``signoff run signoff/ustro.toml --release`` was run once, on commit 6ff9f92, and ended
SIGNOFF FAIL (exit 1), so this release is not signed off. The lock check passed (2 of 2), and the
fault check passed, with all five planted faults caught (boost_slice_crossed, logic_swap_not_inverted,
predrv_load_slip, chopper_cross_on_padp and flow_derate_left_out, 1211 s). The specification check
passed 31 of 32 items in 987 s. The one that failed is handover_spacing_mismatch, at 2.98 ps against
1.5 ps at ss, which stands in signoff/pending. A release run allows no open item, so that row alone
decides the verdict. Without ``--release`` a failure that stands on the pending list leaves the
verdict at SIGNOFF OPEN. Every figure in this datasheet that names the release run comes from that
run.

Views and sources
-----------------

An IBIS-AMI view of the lane will follow later. The figures in this datasheet come from schematic
simulation in ngspice with estimated wire loads and junction areas, from the NumPy lane model, from
the channel model of the trace, and from the routed logic of the kit's stock OpenROAD flow. No
analog layout is drawn on ASAP7, so no figure is from an extracted layout. Each figure names the
bench or run it comes from and whether it is the model's or the schematic's.
