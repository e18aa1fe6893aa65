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

      iref ─► bias ─► vbn, to every CML tail but the boost slices'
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
   four ser2 on clk84 (clk3g125 taken again by a static flop on the local ck0) give four lanes at
   6.25 Gb/s, so lane k carries bits k, k+4, k+8 and k+12. Each lane passes a buffer (databuf) and
   is retimed by rank one (four static flops on the local ck0 through a second buffer) and rank two
   (four static flops on the next local ck0), and each is then handed by 120 ps or a whole period to
   the phase that centres it on its 4:1 window, leaving from an outflop on the local ck(k+1).
   Every phase reaches the tree through one local ckbuf_cmos, so the four phase inputs carry equal
   loads. See `Tree hand-offs, phase
   loads and chopper`_ for the flops on each phase and their margins.

4:1 mux and select buffers
   Four ckbuf_cml buffers turn pairs of adjacent phases into the selects s0 to s3. Each select is
   high for 40 ps of the 160 ps period. The buffers are single-level circuits (parallel phase
   inputs against a reference), and their 210 Ω loads at 2.2 mA give a 0.45 V select swing, which
   holds the unselected branches off. mux4_cml has one shared tail of 2 mA for its four branches,
   with 160-fin data switches and 200-fin select switches, and its data switches take the tree's
   CMOS levels. The unit interval is set by the instant where one select
   hands over to the next, so the clock blocks are judged on those four handovers.

Pre-driver
   predrv_cml has two stages, the first running 3.1 mA into 140 Ω loads and the second 8.6 mA into
   38 Ω. The second stage's 650-fin pair drives the driver's gates and the boost amplifier's
   coupling capacitors with their junctions and contacts, and the first stage's load keeps the pole
   at its output near 12 ps at ss and under 20 ps with doubled wire loads. Both tails take a local
   line (vbp) mirrored from the driver's reference (pref), so their currents are a ratio of fins
   to the driver's. While bal is high the first stage's tail is off, the second stage splits its
   current evenly, and a PMOS switch across its outputs closes, so the driver and the boost slices
   see equal inputs.

Driver
   driver_cml is an NMOS CML pair with 50 Ω back-termination on each pad and a main current near
   6 mA. The switches are 1050 fins, and the 1200-fin tail has its own low-density mirror (about
   5 µA a fin) fed from vbn through a stacked reference, which keeps it well above saturation at
   the boosted low pad level. The reference's PMOS diode is the output stage's own reference
   (pref), from which the pre-driver and the boost slices mirror their tails, and it stays on while
   bal is high. bal turns off only the driver's own tail leg. The bias cell mirrors the 50 µA
   reference on iref onto vbn, which sets every CML tail of the lane directly or through pref. The
   driver, the boost slices, the trim DAC and the pads form one subcircuit (lane/tx_stage.sp),
   which tx_output and the driver and offset benches instantiate.

Boost
   boost_cc holds seven thermometer slices in parallel with the driver on the pads. Each slice is
   a pair whose gates follow the pre-driver's edges through a coupling capacitor (0.576 fF a fin)
   and return to a rest level through a resistor with a time constant near 82 ps, so the slice
   steers its tail current between the pads only around a transition. The rest level (vcm) is the
   pads' own common mode, taken through a 10 kΩ tap from each pad and lowered by 4%, which keeps
   the slice on the boosted low pad in saturation through its kick. The slice tails sit on a line
   (vbs) mirrored from pref at 5 µA a fin, so the boost follows the driver's current over the
   corners. Code 0 is the driver alone, with no standing boost.

   The slices grow by about 10% a slice, and the first two are a little smaller, because with fast
   transistors, cold and slow passives the steps fall with the code. Cc and Rb scale with each
   slice, which holds the time constant. At tt the tails carry about these currents:

   .. list-table::
      :header-rows: 1
      :widths: 20 10 10 10 10 10 10 10

      * - Slice
        - 0
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
      * - Fins
        - 65
        - 71
        - 79
        - 87
        - 96
        - 107
        - 123
      * - Current at tt (mA)
        - 0.65
        - 0.71
        - 0.79
        - 0.87
        - 0.96
        - 1.07
        - 1.23

   Every slice device carries its contact estimates. Code n turns on b0 to b(n-1).

Trim DAC
   trim_dac is a sign-magnitude current DAC into the pads, with seven binary magnitude bits of
   50 µA (6.35 mA at full scale, about ±146 mV at ff). trim_sign = 1 sinks the current from padp,
   which pulls padp down, and trim_sign = 0 sinks it from padn. The sign switches are 200 fins.

Chopper and comparator
   The chopper is four transmission gates with their decode. It routes the pads to the comparator
   straight, crossed (swap high) or with both inputs on padp (cmp_short high). The comparator is an
   NMOS-input StrongARM on a 2-fin clocked tail, with an 11-fin input pair, 5 fF on its
   integrating nodes and a NOR SR latch behind inverters, so cmp_out holds through the reset half.
   Its offset trim is a binary bank of 31 unit fins, steered to one side by cmp_trim_sign, and a
   switched copy of the bank's drain nodes on the dummy node keeps the two sides equally loaded at
   every code. Code 31 reaches 1.5 to 1.8 times the worst-sign offset. With cmp_clk low it draws
   only leakage.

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
   the rising and falling steps after runs of 48 UI, then a seeded random record of 128 bits. Each
   edge of the record that ends a run of 1, 2, 3 or 4 to 7 UI is taken as the plain step plus a
   correction for that run class, and the four corrections are fitted by least squares over the
   record, because in a dense pattern the boost slices and the pre-driver never settle between
   edges. The reader prints how far the low and the high level move over 2 UI, 2 UI short of each
   edge (step_level_move_max_pct), and sets no limit on it. The model carries these transitions to
   the modulator through the output stage's Norton equivalent and the scikit-rf trace, and builds
   the PRBS7 eye and a statistical eye with 300 fs rms random jitter and 2 mV rms noise. In
   verification the statistical eye height at 1e-12 stands in for the eye monitor.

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
     - CMOS, rail to rail, 6.25 GHz, 20 ps edges through 100 Ω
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
     - eye monitor score, two's complement in 0.1 mV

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
       trim_override (0), [4] train_fail, set by the firmware when no boost code opens the eye (0)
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
     - write [0] = 1 starts the eye monitor, read [0] done and [31:16] score, two's complement in
       0.1 mV (a shut eye reads zero or less)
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
   * -
     -
     - TRAIN with no open eye (train_fail)
     - 6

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
     - ck0, ck90, ck180 and ck270, quadrature at 6.25 GHz, rail to rail, each driven with 20 ps edges
       through 100 Ω as the benches drive them; slower edges lower the boost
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
   the best code (the lower one on a tie) and writes it to BOOST. When that score is above zero it
   sets train_done. Otherwise no code opens the eye, so it sets train_fail, and the sequencer goes
   to FAIL with cause 6 and leaves the best code in BOOST for diagnosis.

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
   * - 6
     - no boost code opens the eye, and the sequencer reports FAIL
   * - 7
     - FAIL never comes after train_fail

Electrical characteristics
--------------------------

The row tables of the lane, driver and boost sections, the crossings and the plots come from the
clean-clone CI run of commit 79acf50, the current design, read from its benches' logs. The other
tables name the run that made them. Those that name the clean-clone CI run of bb7865e come from the
design before the mux tail went from 222 to 300 fins and before the driver bench drove the stage
through the 4:1 mux. They were not redrawn from the run of 79acf50. Among them the offset bench's
figures do not depend on the mux, and the clock, tree and model figures moved with it (the clock
bench's handover spacing with offsets from 3.974 to 4.318 ps at ss, for example). Earlier runs are
named where their figures are kept: the first sign-off run of 63b431e (``signoff run`` without
``--release`` in a clean clone, called the sign-off run of 63b431e below), signoff sim of the lane
and model benches on the cells of 63b431e with 20-UI model runs (the lane and model reruns), the
clean-clone CI runs of 87a13f5 and e7e5f24, and the make wire run of bb603c6.

Each row of the specification is listed with its limit and its figure at each corner where the row
is judged, and a blank cell is a corner where it is not judged. Rows marked printed are stretch
rows, which the run prints and which gate nothing. The lane, driver, offset, clock, tree and chopper
figures are from transistor-level schematics with estimated wire loads, junctions and contacts. The
model figures are from the NumPy lane model, which the model and lane benches build at each corner
from their own ngspice runs of the output path. The logic figures are from RTL, and the flow figures
from the routed logic.

The clean-clone CI run of 79acf50 passed 105 of its 112 judged rows. The seven that missed stand in
signoff/pending: handover_spacing_mismatch at every corner, prbs_errors_wire2 at ss,
eye_height_wire2_project at ss and ss_cold, energy_project at tt, burst_level_move at ss_cold, and
boost_high_fast_passives and boost_high_high_supply_fast_passives at ss with the passives 15% low.
The last three read the boost and the level after a burst through the 4:1 mux, which the driver
bench did not do before. The run also missed two stretch rows, which gate nothing: eye_height_wire2
at ss and ss_cold and boost_high_wire2 at ss and ss_cold. Every lane and model row has a value at
every corner, and model_agreement is 0.06% at tt, 2.39% at ss, 0.72% at ss_cold and 1.72% at ff
(lane bench, model against schematic).

Lane bench
~~~~~~~~~~

The lane bench runs the whole transistor lane (schematic) on PRBS7 at the trained codes. It skips
112 start-up bits and then compares every settled bit at the modulator. The lane_code7 bench runs
the same script with the boost held at code 7, whatever training gives.

It also compares the tree's four lanes where the 4:1 takes them, so that the tree is judged apart
from the output path. Each lane is sampled at the centre of its own 4:1 window. The windows start
on the ideal phase grid, late by the select buffers' delay, which the bench reads in the same run
as the median over the compared bits of the instants where each select falls through the next,
counting only falls of their difference from above a quarter of the select swing to below minus a
quarter, and prints as handover0_delay_schematic_ps to handover3_delay_schematic_ps (7.23 ps at tt). The four lanes are then interleaved in 4:1 order and correlated with PRBS7, as at
the modulator.

.. list-table:: Lane bench rows (schematic and model, clean-clone CI run of 79acf50)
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
     - 226.57
     - 282.20
     -
     - met
     - schematic, lane bench
   * - eye_width
     - at least 0.6 UI
     -
     - 0.775
     - 0.825
     -
     - met
     - schematic, lane bench
   * - energy
     - at most 1.6 pJ/bit
     - 0.9539
     -
     -
     -
     - met
     - schematic, lane bench
   * - energy_project
     - at most 0.80 pJ/bit
     - **0.9539**
     -
     -
     -
     - **missed, open**
     - schematic, lane bench
   * - model_agreement
     - at most 20%
     - 0.06
     - 2.39
     - 0.72
     - 1.72
     - met
     - model against schematic, lane bench
   * - model_agreement_code7
     - at most 20% at boost code 7
     - 0.06
     - 2.39
     - 0.72
     - 1.72
     - met
     - model against schematic, lane_code7 bench
   * - prbs_errors_wire2
     - at most 0 errors with wire = 2
     -
     - **10**
     - 0
     -
     - **missed at ss, open**
     - schematic, lane bench
   * - prbs_bits_wire2
     - at least 127 bits with wire = 2
     -
     - 146
     - 146
     -
     - met
     - schematic, lane bench
   * - eye_height_wire2_project
     - at least 140 mVppd with wire = 2
     -
     - **-58.68**
     - **122.08**
     -
     - **missed, open**
     - schematic, lane bench
   * - eye_height_wire2
     - at least 140 mVppd with wire = 2
     -
     - **-58.68**
     - **122.08**
     -
     - printed, missed
     - schematic, lane bench
   * - mux_input_errors_wire2
     - at most 0 errors with wire = 2
     -
     - 0
     - 0
     -
     - met
     - schematic, lane bench
   * - mux_input_bits_wire2
     - at least 127 bits with wire = 2
     -
     - 145
     - 145
     -
     - met
     - schematic, lane bench

The model's eye over the same bits was 221.15 mVppd at ss against the lane's 226.57 mVppd and
280.16 mVppd at ss_cold against 282.20 mVppd. The widest gap is at ss (2.39%). The model trains
code 7 at every corner, so the lane_code7 bench repeats the lane bench's runs and
model_agreement_code7 reads the same figures. That row holds the model at the top code, where the
slices work hardest (see `Model bench`_). At ss and ss_cold with wire = 2 the tree's four lanes
still arrive at the 4:1 inputs without an error (mux_input_errors_wire2, 145 bits, with 1077.9 and
1149.4 mV of opening), so the errors at the pads there come from the output path.

.. list-table:: Lane bench at the trained codes (schematic and model, clean-clone CI run of 79acf50)
   :header-rows: 1
   :widths: 10 12 12 12 14 18 14

   * - Corner
     - Boost, trim code
     - Energy (pJ/bit)
     - Latency to the mux inputs and the pads (UI)
     - vbn, supply drift (%)
     - Model eye over the same bits (mVppd)
     - CPU, model stage and lane (s)
   * - tt
     - 7, +0
     - 0.9539
     - 60, 64
     - 0.000, -0.023
     - 303.61
     - 366.63, 359.3
   * - ss
     - 7, +0
     - 0.8028
     - 60, 64
     - 0.001, 0.068
     - 221.15
     - 359.82, 359.4
   * - ss_cold
     - 7, +0
     - 0.8087
     - 60, 64
     - 0.000, 0.670
     - 280.16
     - 369.93, 374.3
   * - ff
     - 7, +0
     - 1.0670
     - 60, 63
     - -0.000, -0.034
     - 301.15
     - 364.36, 380.9

The boost and trim codes are the ones that the logic and the firmware chose in the harness on the
model at the same corner (see `Training`_). Code 7 is trained at every corner, because the score
rises with every code. The CML blocks and the bias start from their operating point, and the bench
compares vbn and the supply current over the first compared word and the word one PRBS7 period
later, which carry the same bits. It fails when either moves by more than 1%. The supply moved by
0.670% at ss_cold, the most of the four corners. Energy counts every current that the lane draws
from vdd and vddd over the compared bits, the modulator's termination and the bias reference
included (see `Power by block`_). The bench's phase sources and the kit flops that stand in for the
logic's output register are fed separately and are not counted. The model column is the model's eye
over exactly the bits that the lane compared, at the same codes and with matched handovers, and
model_agreement is its distance from the lane's eye. The eye heights and widths at every corner are
under `Eyes and bathtub`_.

At tt the CML supply carries 32.97 mA of the 34.17 mA that the lane draws over the first compared
word, and the tree and the dividers on vddd carry the rest. The bench prints neither the ripple of
vbn within a word nor its settling from power-up. The lane's energy at tt, 0.9539 pJ/bit, meets the
specification's 1.6 pJ/bit but not the project's own row energy_project (0.80 pJ/bit), which stays
open in signoff/pending.

With doubled wire loads (wire = 2) at ss the lane no longer carries the data. Every training score
of the model is negative there (-164.88 mV at code 0 to -137.41 mV at code 3), so the firmware sets
train_fail and leaves the best code, 3, in BOOST. The transistor lane then makes 10 errors in
146 bits, with an eye of -58.68 mVppd. At ss_cold with wire = 2 every score is negative as well
(-58.70 mV at code 0 to -10.30 mV at code 7), so training again ends in train_fail and leaves code
7 in BOOST, but the transistor lane carries all 146 bits with an eye of 122.08 mVppd, under the
140 mVppd of eye_height_wire2_project. The model's eye over the same bits there is 132.72 mVppd.
The supply moved by 0.699% over one PRBS7 period in that run, under the bench's 1%. At tt, where
these rows are not judged, the lane keeps every bit with wire = 2 and opens 198.32 mVppd (make
wire on 0c09c47, see `Doubled wire loads`_). prbs_errors_wire2 and eye_height_wire2_project
are listed in signoff/pending and under `Open items`_, and the stretch row eye_height_wire2 misses
with the same figures.

Model bench
~~~~~~~~~~~

The model bench trains the boost code on the model through the harness, with the real logic and
firmware, and then measures the model's eyes at the trained code. It first characterises the output
path at each code with the step deck (schematic), whose runs are 48 UI long (20 UI in the lane and
model reruns of 63b431e). After the plain fall the deck sends a seeded random record of 128 bits.
The edge after a run of 1, 2, 3 or 4 to 7 UI is the plain transition plus one correction for its
run class, and the four corrections are fitted by least squares over that record. The bench prints
the largest move of the low and the high level over 2 UI, 2 UI short of each edge
(step_level_move_max_pct), and sets no limit on it.

.. list-table:: Model bench rows (model, clean-clone CI run of bb7865e)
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
     - 182.11
     - 254.60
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
     - 212.02
     - 111.10
     - 179.84
     - 243.29
     - printed, met
     - model, model bench

.. list-table:: Model bench at the trained code (model and schematic, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 10 7 17 11 13 11 15 12

   * - Corner
     - Code
     - PRBS7 eye, worst handovers (mVppd, model)
     - Eye width (UI, model)
     - Score slope at the top code (mV, model)
     - DAC step (mV, schematic)
     - Largest step-level move (%, schematic)
     - CPU, model stage (s)
   * - tt
     - 7
     - 278.42
     - 0.800
     - 18.53
     - 1.120
     - 0.032
     - 191.95
   * - ss
     - 7
     - 182.11
     - 0.675
     - 5.13
     - 1.024
     - 0.010
     - 186.37
   * - ss_cold
     - 7
     - 254.60
     - 0.750
     - 12.07
     - 1.074
     - 0.017
     - 192.67
   * - ff
     - 7
     - 290.85
     - 0.850
     - 14.98
     - 1.097
     - 0.068
     - 193.79

In the lane and model reruns of 63b431e the model eye at ss cleared its 140 mVppd row by
0.26 mVppd. With slow passives the pads were still moving when a 20-UI run ended, by up to 2.69%
over 2 UI at ss_cold, so each transition's record ended short of its settled level. Runs of 48 UI
settled the levels, but with the old bias line they took the model eye at ss to 134.8 mVppd
(signoff sim of the model bench at ss on 63b431e) and model_agreement at ss_cold to 26.93% (first
sign-off run of 63b431e), because the longer record took in the driver's bias recovery of about
1.5 ns, which the linear model summed over the pattern. The runs therefore stayed at 20 UI then,
and the move stood in signoff/pending as model_step_levels_unsettled. The stiff bias line (DR27)
removed that recovery, the step deck went to 48 UI, and model_step_levels_unsettled left the open
items. In the clean-clone CI run of bb7865e the largest level move over the last 2 UI is 0.010% at
ss, 0.017% at ss_cold, 0.032% at tt and 0.068% at ff (model bench, schematic).

Before this revision the short-run edges were those that end lone pulses of 1 to 7 UI. With the
slices resting at the pads' common mode (see `Slice bias`_), that model read the lane's code-7 eye
25.31% low at ss and 29.65% low at ss_cold and trained code 4 at ss, because a lone pulse starts
from settled levels, while in a dense pattern neither the slices nor the pre-driver settle between
edges (see the design failures, Lone-pulse edges read the top codes low with the slices in
saturation). With the corrections fitted over the random record the model eye at ss reads
182.11 mVppd, 42.11 mVppd over its row, and the model agrees with the lane within 0.26 to 3.10% at
the trained code, which is code 7 at every corner (lane and lane_code7 benches, model against
schematic). The earlier open item on the model's code-7 gap (model_code7_gap) has left
signoff/pending.

The PRBS7 eye and the 1e-12 estimate use the clock case with the largest handover spacing error
(the worst sign at every corner), which the bench takes from its own run of the clock bench's
mismatch cases. The 1e-12 figure is an estimate that assumes 300 fs rms random jitter on every edge
and 2 mV rms noise. The score slope at the top code (score_slope_top_model_mv) is the score at code
7 less that at code 6. It is positive at every corner (18.53 mV at tt, 5.13 mV at ss, 12.07 mV at
ss_cold and 14.98 mV at ff), so code 7 is trained everywhere and the boost range ends below the
channel's optimum (listed in signoff/pending as boost_range_top_code). The plant's comparator
offset is 0 mV here, because the comparator nulls its own offset first and the decision count does
not depend on it. The offset bench runs the transistor comparator with its mismatch. The scores at
each code are under `Training`_, and the bathtub is under `Eyes and bathtub`_.

Logic bench
~~~~~~~~~~~

The logic bench runs the RTL in Verilator and Icarus. It has no corners, so each row has one
figure.

.. list-table:: Logic bench rows (RTL, clean-clone CI run of bb7865e)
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
   * - logic_training_failure
     - at least 1 (flag)
     - 1
     - met
     - RTL, logic bench

.. list-table:: Logic bench (RTL, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Value
   * - Cases and Icarus testbenches passed
     - 19 of 19 (nominal, worst-sign offsets adding in the swap-low and in the swap-high search, DAC
       MSB 20% low, noisy comparator at 8 votes, the offset bench's setting of 1 vote at a divider
       of 2, pad offset beyond the DAC's range, silent monitor, clkword stopping in TRIM and in
       TRAIN, PRBS7, word order at both clock start parities, score tie, scores of mixed sign, every
       eye shut, a 16-seed noise sweep, the Icarus reset and trim testbenches)
   * - Outputs still unknown after reset (Icarus, both clocks stopped during reset)
     - 0
   * - Calibration failure flagged (FAIL with cause 2 and trim_fail set)
     - 1
   * - Training failure flagged (FAIL with cause 6 and train_fail set)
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
     - 2.65

The cases' parameters and expected results are in tests/cases/logic. Their plant answers only for
the trim code that was applied during the whole preceding cmp_clk period, and its pad offset moves
by 12 LSB or more between boost codes 0 and 7, so a vote on the changing edge or a skipped RETRIM
fails a case.

Driver bench
~~~~~~~~~~~~

The driver bench runs the output path as tx_lane wires it (tx_output, schematic): the bias, the
four select buffers, the 4:1 mux and the output stage with 150 fF pads, the chopper and the
comparator's inputs, into 50 Ω lines to vdd. Each lane of the mux comes from an output flop
clocked through a local phase buffer as in tree16to4 (l0 on ck90, l1 on ck180, l2 on ck270, l3 on
ck0) and fed through a data buffer, and the four phases come from the benches' own sources, 20 ps
edges through 100 Ω. The flops and phase buffers run on their own supply, so the bench's supply
current is the CML supply alone. The bench runs at the four corners, at ss and ss_cold again with
the wire loads doubled, and at six crossings of the specification's ranges (see `Crossed
corners`_).

Each run starts from the operating point with 32 ones, then holds 44 zeros after the edge and ends
with 82 bits of 1010 and 36 zeros. Bit n of the pattern enters the mux on the handover into lane
n mod 4, so during the 1010 every lane holds its level and only the selects move. The long-run
amplitude is read over four bits of each run, one of each lane, ending six bits ahead of the next
edge, because a lane changes up to 220 ps ahead of its window and the off branch's gate kicks the
mux output then. The delay from the pattern to each node is taken from the lone edge after the
lead run, so a path longer than a UI is read right. Of the 1010, the first 48 bits settle the bias
and the driver's tail gate, 32 bits are counted, and the last two are left out, because no edge
follows them. For every run the bench prints how far the pad levels (as a share of the long-run
amplitude) and the supply current moved over those four bits against the four before, and how far
the 1010 amplitude moved between the halves of the counted toggles. It fails when any move exceeds
0.25%, and it prints the largest as settling_move_max_pct. Its decks allow 1000 Newton iterations,
because with a full-scale trim at ss_cold the default fell back to a transient operating point. Its
transients take steps of at most 2 ps. The eleven decks of a run (eight codes, the full-scale
trim, the pre-driver's poles and the pad capacitance) run three at a time, about 11 CPU minutes a
run.

An AC deck at code 7 gives the time constant of each pre-driver stage, the first from the
mux-side input to the first stage's output and the second from there to the driver gates. It
drives the pre-driver from a 0.25 V source through 125 Ω with both sides at the middle of their
swing, because the mux's own crossing point needs its clocks running. The poles are ratios of
pre-driver nodes, so the source drops out. The pad node's capacitance comes from an AC probe on
padp on the same kind of deck with the data held at a one, because an operating point with the
flops' floating slave nodes failed at ss_cold at 0.735 V. At code 7 the bench also prints the
1010's share of the long-run swing at the mux output, the first stage's output and the driver
gates, and the least drain-source voltage less vdssat of each slice's device on the low pad at the
1010 bit centres.

Every boost figure of the runs before 63b431e was read on 12-bit runs and on a 1010 that had not
settled, so the settled figures here are not comparable with those earlier ones.

.. list-table:: Driver bench rows (schematic, clean-clone CI run of 79acf50)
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
     - -0.7087
     - -0.2798
     -
     - met
     - schematic, driver bench
   * - boost_high
     - at least 4 dB
     -
     - 4.034
     - 4.969
     -
     - met
     - schematic, driver bench
   * - boost_step_max
     - at most 0.8 dB
     -
     - 0.692
     - 0.7684
     -
     - met
     - schematic, driver bench
   * - boost_step_min
     - at least 0.05 dB
     -
     - 0.6587
     - 0.7119
     -
     - met
     - schematic, driver bench
   * - burst_level_move
     - at most 0.1%
     -
     - 0.09956
     - **0.3411**
     -
     - **missed at ss_cold, open**
     - schematic, driver bench
   * - predriver_first_pole
     - at most 20 ps
     - 11.66
     - 12.23
     - 13.09
     - 10.8
     - met
     - schematic, driver bench
   * - predriver_first_pole_wire2
     - at most 20 ps with wire = 2
     -
     - 18.62
     - 19.96
     -
     - met
     - schematic, driver bench
   * - slice_saturation
     - at least 0 mV
     - 19.59
     - 38.88
     - 43.55
     - 39.07
     - met
     - schematic, driver bench
   * - slice_saturation_wire2
     - at least 0 mV with wire = 2
     -
     - 103.6
     - 93.66
     -
     - met
     - schematic, driver bench
   * - boost_low_ff_slow_passives
     - at most 0 dB at ff, 0.735 V, -20 °C, passives 1.15
     -
     -
     -
     - -0.2647
     - met
     - schematic, driver bench
   * - boost_high_ff_slow_passives
     - at least 4 dB at ff, 0.735 V, -20 °C, passives 1.15
     -
     -
     -
     - 5.087
     - met
     - schematic, driver bench
   * - boost_step_max_ff_slow_passives
     - at most 0.8 dB at ff, 0.735 V, -20 °C, passives 1.15
     -
     -
     -
     - 0.7928
     - met
     - schematic, driver bench
   * - boost_step_min_ff_slow_passives
     - at least 0.05 dB at ff, 0.735 V, -20 °C, passives 1.15
     -
     -
     -
     - 0.7267
     - met
     - schematic, driver bench
   * - boost_high_wire2
     - at least 4 dB with wire = 2
     -
     - **1.217**
     - **3.856**
     -
     - printed, missed
     - schematic, driver bench

The four boost rows are also judged at six crossings of the specification's ranges, with the same
limits. The boost_*_fast_passives rows run at ss and ss_cold with rscale = cscale = 0.85, the
boost_*_ff_hot rows at ff with vdd 0.665 V, 80 °C and rscale = cscale = 0.85, the
boost_*_high_supply rows at ss_cold with vdd 0.735 V, the boost_*_high_supply_fast_passives rows at
ss with vdd 0.735 V and rscale = cscale = 0.85, and the boost_*_ff_slow_passives rows (listed
above) at ff with vdd 0.735 V, -20 °C and rscale = cscale = 1.15. Twenty-two of the twenty-four
figures are met, the closest to its limit being boost_step_max_ff_slow_passives (0.7928 dB). Code 7
with the passives 15% low at ss reads 2.202 dB (boost_high_fast_passives) and 3.132 dB at 0.735 V
(boost_high_high_supply_fast_passives), both open in signoff/pending, because every CML swing is
15% smaller there. The other crossings' figures are listed under `Crossed corners`_.

At tt and ff, where the boost rows are not judged, code 0 reads -0.07792 and +0.08336 dB and code 7
5.097 and 5.439 dB. With wire = 2 the pad node holds 365.4 fF against 301.3 fF at ss, the 1010 at
the mux output keeps 58.84% of its long-run swing, code 0 falls to -2.674 dB and code 7 reaches
1.217 dB at ss and 3.856 dB at ss_cold, under the 4 dB of the stretch row boost_high_wire2, which is
listed in signoff/pending.

.. list-table:: Driver bench (schematic, clean-clone CI run of 79acf50)
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Plan
   * - Long-run swing at the pads (mVppd)
     - 328.2
     - 326.9
     - 326.2
     - 311.5
     -
   * - Lowest pad at code 7 (V)
     - 0.3986
     - 0.3847
     - 0.3677
     - 0.443
     - 0.33
   * - Lowest pad at code 7, trim at full scale (V)
     - 0.3169
     - 0.3158
     - 0.2954
     - 0.3503
     - 0.33, open
   * - Driver tail above saturation at code 7 (mV)
     - 177.7
     - 106.2
     - 126.1
     - 250.2
     - 80
   * - 1010 swing at the driver gates, codes 0 and 7 (mVppd)
     - 517.5, 504.9
     - 448.8, 433.0
     - 521.1, 504.6
     - 486.9, 479.9
     -
   * - 1010 share of the long-run swing at code 7, at the mux output, the first stage's output and the driver gates (%)
     - 80.13, 80.76, 82.70
     - 71.63, 68.42, 69.31
     - 79.03, 77.73, 78.33
     - 86.88, 88.17, 88.15
     -
   * - Pre-driver time constants, first and second stage (ps)
     - 11.66, 11.83
     - 12.23, 12.69
     - 13.09, 13.73
     - 10.8, 10.55
     - first at most 20
   * - Least slice Vds less vdssat on the low pad at code 7 (mV)
     - 19.59
     - 38.88
     - 43.55
     - 39.07
     - at least 0
   * - Pad-node capacitance (fF)
     - 279.8
     - 301.3
     - 301.2
     - 258.5
     -
   * - Largest settling move (%)
     - 0.04566
     - 0.0511
     - 0.0658
     - 0.0578
     - at most 0.25

Every settling move of the twelve runs of the bench is 0.123% or less, the largest at ss_cold at
0.735 V.

.. list-table:: Largest settling move of each driver run (schematic, clean-clone CI run of 79acf50)
   :header-rows: 1
   :widths: 60 20

   * - Run
     - settling_move_max_pct (%)
   * - tt
     - 0.04566
   * - ss
     - 0.0511
   * - ss_cold
     - 0.0658
   * - ff
     - 0.0578
   * - ss, wire = 2
     - 0.0978
   * - ss_cold, wire = 2
     - 0.07478
   * - ss, passives 0.85
     - 0.07278
   * - ss_cold, passives 0.85
     - 0.08599
   * - ff, 0.665 V, 80 °C, passives 0.85
     - 0.04155
   * - ss_cold, 0.735 V
     - 0.123
   * - ss, 0.735 V, passives 0.85
     - 0.07456
   * - ff, 0.735 V, -20 °C, passives 1.15
     - 0.08493

The switch pair is 1050 fins on a 1200-fin tail at about 5 µA a fin. The tail's gate comes from its
own 56-fin diode, fed from the driver's reference through a stacked PMOS mirror, and the
reference's PMOS diode is exported as pref. The pre-driver and the boost slices mirror their tails
from pref, so every tail of the output stage is a ratio of fins to the driver's. Full-scale trim on
one pad still takes that pad below the plan's 0.33 V at tt, ss and ss_cold. The offset bench holds
the lowest pad and the tail margin at the codes that the trim actually reaches instead
(trim_tail_margin and trim_pad_low, next), and the design failures give the reasons. The pad-node
capacitance carries the devices' junctions and contacts. At ss it reads 301.3 fF, against 325.0 fF
with the 1100-fin pair and the base slice (clean-clone CI run of e7e5f24) and 199.5 fF before the
junctions and contacts (release run of commit 6ff9f92).

The first stage's time constant stays under the 20 ps of predriver_first_pole, with 10.8 to
13.09 ps at the four corners and 18.62 and 19.96 ps at ss and ss_cold with wire = 2 (DR29). At ss
the 1010 keeps 71.63% of the long-run swing at the mux output, 68.42% at the first stage's output
and 69.31% at the driver gates, and 58.84%, 47.18% and 45.78% with wire = 2. The pre-driver does
not limit at the 1010's amplitude, so what reaches the driver gates follows the mux's 1010
amplitude, which the mux tail of 300 fins sets (design failures, Code 7 at ss through the mux).
Every slice device on the low pad stays in saturation at code 7, by 19.59 mV (tt) to 43.55 mV
(ss_cold), and by 93.66 mV or more with wire = 2 (see `Slice bias`_). The boost, the lowest pad and
the tail margin at each code are under `Boost per code`_.

Offset bench
~~~~~~~~~~~~

The offset bench lets the trim_loop RTL trim the output stage (schematic) through the chopper and
the comparator, over worst-sign and seeded mismatch draws.

.. list-table:: Offset bench rows (schematic with the trim_loop RTL, clean-clone CI run of bb7865e)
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
     - 2.461
     - 2.995
     - 3.341
     - 1.850
     - met
     - schematic and RTL, offset bench
   * - offset_before_trim
     - none
     - 41.307
     - 35.581
     - 41.207
     - 46.939
     - printed
     - schematic, offset bench
   * - trim_tail_margin
     - at least 80 mV
     -
     - 92.96
     - 105.65
     -
     - met
     - schematic and RTL, offset bench
   * - trim_pad_low
     - at least 0.33 V
     -
     - 0.3697
     - 0.3544
     -
     - met
     - schematic and RTL, offset bench

The row offset_after_trim, which the earlier design missed at every corner (5.343 to 8.843 mV in
the clean-clone CI run of e7e5f24), is met at every corner and has left signoff/pending. The other
figures of the bench, its draws and the way it works are under `Offset trim draws`_.

Clock, tree and channel
~~~~~~~~~~~~~~~~~~~~~~~

The clock bench runs the four select buffers and the 4:1 mux (schematic), matched and with
worst-sign and eight seeded draws of 20 mV pair offsets. The tree bench runs the dividers and the
16:4 tree (schematic) on PRBS7 words. The drain deck prints the parts of one 100-fin NMOS drain at
half the supply, so the junction and contact estimates that every cell carries are checked
against a floor. The chopper bench reads the comparator's input difference in each chopper
position (see `Tree hand-offs, phase loads and chopper`_).

.. list-table:: Clock, tree, drain and chopper rows (schematic, clean-clone CI run of bb7865e)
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
     - 0.001
     - 0.000
     - 0.001
     - met
     - schematic, clock bench
   * - handover_spacing_mismatch
     - at most 1.5 ps
     - **3.043**
     - **3.974**
     - **3.379**
     - **2.673**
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
     - 71.37
     - 53.987
     - 59.096
     - 82.748
     - met
     - schematic, tree bench
   * - tree_window_after
     - at least 15 ps
     - 40.397
     - 52.507
     - 48.906
     - 31.648
     - met
     - schematic, tree bench
   * - drain_junction
     - at least 1 fF
     - 2.485
     - 2.496
     - 2.496
     - 2.474
     - met
     - drain deck
   * - drain_contact
     - at least 1 fF
     - 3.21
     - 3.21
     - 3.21
     - 3.21
     - met
     - drain deck
   * - chopper_straight_gain
     - at least 0.98 V/V
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - met
     - schematic, chopper bench
   * - chopper_crossed_gain
     - at most -0.98 V/V
     - -1.000
     - -1.000
     - -1.000
     - -1.000
     - met
     - schematic, chopper bench
   * - chopper_shorted_gain_high, chopper_shorted_gain_low
     - within ±0.02 V/V
     - -5.94619e-08
     - 1.00172e-07
     - 1.92745e-07
     - -1.18799e-07
     - met
     - schematic, chopper bench
   * - chopper_swap_settle
     - at most 640 ps
     - 97.4714
     - 137.575
     - 120.2
     - 70.817
     - met
     - schematic, chopper bench
   * - chopper_swap_settle_wire2
     - at most 640 ps with wire = 2
     -
     - 217.139
     - 190.067
     -
     - met
     - schematic, chopper bench

The row handover_spacing_mismatch is missed at every corner, by the most at ss (3.974 ps against
1.5 ps). It is listed in signoff/pending, and the design failures give the cause. At tt the drain
deck gives 1.128 fF of overlap besides the junction and contact parts, 6.823 fF in all, or 68.2 aF
a fin.

.. list-table:: Clock and channel (schematic, clock bench, clean-clone CI run of bb7865e, and channel model)
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Source
   * - 4:1 handovers, matched (ps within the 160 ps period)
     - 67.748, 107.747, 147.748, 27.747
     - 70.472, 110.471, 150.472, 30.471
     - 70.119, 110.119, 150.119, 30.119
     - 64.708, 104.707, 144.708, 24.708
     - schematic, clock bench, clean-clone CI run of bb7865e
   * - Adjacent select overlap (ps)
     - 6.081
     - 7.312
     - 7.816
     - 6.792
     - schematic, clock bench, clean-clone CI run of bb7865e
   * - Select swing, least (V)
     - 0.446
     - 0.445
     - 0.461
     - 0.449
     - schematic, clock bench, clean-clone CI run of bb7865e
   * - 4:1 mux swing each side, lowest tail node (V)
     - 0.222, 0.164
     - 0.195, 0.119
     - 0.220, 0.114
     - 0.216, 0.230
     - schematic, clock bench, clean-clone CI run of bb7865e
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

Tree hand-offs, phase loads and chopper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the sign-off run of 63b431e the tree's hand-offs were rebuilt for doubled wire loads (DR24),
the clock bench came to load its blocks with the lane's next stages (DR17, DR26), and the chopper
got a bench of its own. The tree's flops were then rebuilt again so that each hand-off keeps its
margin beyond the capturing cell's own push-out point (DR30). The tables below and the clock and
chopper figures come from the clean-clone CI run of bb7865e, all schematic. Its tree margins and
raw separations are those of the clean-clone CI run of 70403c0 and the make wire run of bb603c6 to
the 0.1 ps shown, and a tree figure in the text that names no run comes from those two runs.

The 16:8 stage still samples d on the falling edge of clk1g56. The 8:4 stage runs on clk84, which
is clk3g125 taken again by a static flop (staticflop with 24 fins a device, since it drives the four
ser2 clock pins) on the local ck0, a whole period after the edge that moved clk3g125, so the 8:4
samples 320 ps after the clk3g125 rise that moves the 16:8 stage and the second divider's delay
(89 ps at ss with wire = 2) no longer sits inside a part of a cycle. Each 8:4 lane passes a
buffer (databuf), whose sharp edge replaces the ser2 output's 110 ps rise at ss with wire = 2.
Rank one is four static flops on the local ck0 through a second local buffer, a whole period after
clk84's edge, and rank two is four static flops on the next local ck0. A static flop's master and
slave both regenerate, so a late input gives a late bit, never a mid level held for a cycle. Each
lane is then handed on by 120 ps or a whole period to the local phase that centres it on its 4:1
window. A whole-period hop, which holds only the launching flop's clock-to-q, passes a databuf.
Lane k leaves on the local ck(k+1) from an outflop, a flop with matched true and complement
outputs and a short clock-to-q, whose master inverters hold its level while the slave reads it.
The flops on each phase are listed below. The lane bench reads 60 UI from its data sources to the mux inputs and 64 UI to the pads, one
period more than on the first retimed tree (make wire run of bb603c6, lane bench at tt).

.. list-table:: Tree flops on each local phase
   :header-rows: 1
   :widths: 30 70

   * - Clock
     - Flops
   * - local ck0 through the second buffer
     - rank one, four static flops
   * - local ck0
     - the clk84 flop, rank two (four static flops), the two whole-period hops of lane 2, the output
       outflop of lane 3, and the first divider
   * - local ck270
     - the first hops of lanes 0, 1 and 3 and the second hop of lane 1 (four static flops), the
       output outflop of lane 2
   * - local ck180
     - the second hops of lanes 0 and 3 (two static flops), the output outflop of lane 1
   * - local ck90
     - the third hop of lane 3 (a static flop), the output outflop of lane 0

The tree bench (``python3 benches/tree.py``) drives the tree from 16 kit flops on clk1g56 through
the real dividers, loads the lanes with mux4_cml, its bias and the four select buffers, takes the
4:1 windows from those buffers' handovers, and times every data crossing at half the supply from
the clock edges on either side at the cell's clock pin, the raw separations. Beside the tree deck
the bench characterises each capture cell of the tree at the same corner and wire load. The cell
is driven by the cell that drives it in the tree, clocked through its local buffer from a bench
phase and loaded by the cells it drives, and its setup or hold is slid until its clock-to-q grows
by 10%, its push-out point, for rising and falling data apart. Hand-offs whose capture cell has
the same driver, clock path and load share one characterisation. Each hand-off row holds the raw
separation less that point, the worse of the two directions, since a raw separation still holds
the cell's own setup (DR30). The tree bench compares every bit that reaches the 4:1 windows
against the bits sent, and tree_bits counts the bits so compared. The divider releases stay raw
separations, because div2's reset capture is not characterised; that item is open in
signoff/pending.

.. list-table:: Tree hand-off margins beyond the push-out points, setup / hold in ps, the worse of rising and falling data (schematic, tree bench, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Hand-off
     - tt
     - ss
     - ss_cold
     - ff
     - ss, wire = 2
     - ss_cold, wire = 2
   * - clk3g125 into the clk84 flop
     - 91.0 / 50.2
     - 67.0 / 65.7
     - 74.2 / 62.1
     - 107.5 / 37.8
     - 21.1 / 89.1
     - 31.8 / 87.8
   * - Logic's flops into the 16:8
     - 267.3 / 353.2
     - 247.3 / 366.1
     - 253.0 / 363.8
     - 281.1 / 343.9
     - 233.4 / 366.2
     - 240.3 / 364.3
   * - 16:8 outputs into the 8:4
     - 194.2 / 88.5
     - 149.6 / 119.3
     - 164.1 / 110.5
     - 225.0 / 66.3
     - 67.7 / 173.9
     - 87.4 / 162.8
   * - 8:4 lanes into rank one
     - 96.3 / 32.6
     - 72.0 / 43.6
     - 79.6 / 41.3
     - 112.3 / 24.9
     - 19.1 / 69.4
     - 33.0 / 64.7
   * - Rank one into rank two
     - 102.0 / 40.2
     - 80.5 / 53.4
     - 86.9 / 50.9
     - 116.9 / 31.0
     - 40.4 / 78.4
     - 49.6 / 76.5
   * - Later hops into the output flops
     - 74.9 / 35.3
     - 58.1 / 46.8
     - 63.5 / 45.2
     - 86.7 / 26.7
     - 25.8 / 57.3
     - 33.7 / 56.7

Every hand-off keeps 19.1 ps or more beyond its capture cell's push-out point at the four locked
corners and at ss and ss_cold with every wire load doubled, and no bit of the 80 compared is lost.
The least figures are rank one's setup (19.1 ps) and the clk84 flop's setup (21.1 ps) at ss with
wire = 2, and rank one's hold at ff (24.9 ps). The lanes change 20.9 ps or more before their 4:1
windows and 31.6 ps or more after them. The raw separations that the margins are taken from are in
the next table. At the eight crossings of the specification's ranges (make crossings on bb603c6,
not run again on this design) every hand-off keeps 24.8 ps or more beyond its push-out point, the
least rank one's hold at crossing 5, every divider release 48.5 ps or more of raw separation, and
no bit is lost.

.. list-table:: Tree hand-offs, raw separations at half the supply, setup / hold in ps, the worse of rising and falling data (schematic, tree bench, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Hand-off
     - tt
     - ss
     - ss_cold
     - ff
     - ss, wire = 2
     - ss_cold, wire = 2
   * - clk3g125 into the clk84 flop
     - 109.8 / 43.0
     - 92.5 / 57.6
     - 98.1 / 53.8
     - 121.7 / 32.2
     - 58.4 / 83.6
     - 67.1 / 79.3
   * - Logic's flops into the 16:8
     - 285.7 / 351.1
     - 272.7 / 363.9
     - 275.5 / 360.6
     - 294.8 / 342.3
     - 271.6 / 364.4
     - 274.3 / 361.5
   * - 16:8 outputs into the 8:4
     - 209.0 / 84.1
     - 171.3 / 114.2
     - 183.1 / 104.9
     - 235.5 / 63.0
     - 98.4 / 169.1
     - 114.6 / 156.9
   * - 8:4 lanes into rank one
     - 111.1 / 31.7
     - 93.1 / 42.9
     - 97.9 / 40.6
     - 123.5 / 24.1
     - 51.1 / 68.6
     - 60.4 / 64.1
   * - Rank one into rank two
     - 118.2 / 36.9
     - 103.0 / 49.9
     - 107.0 / 46.2
     - 128.6 / 28.0
     - 73.6 / 74.8
     - 79.8 / 70.1
   * - Later hops into the output flops
     - 94.5 / 31.7
     - 85.0 / 42.9
     - 87.5 / 39.8
     - 101.1 / 23.9
     - 64.3 / 62.6
     - 69.3 / 60.9
   * - Lane against its 4:1 window, before / after
     - 71.4 / 40.4
     - 54.0 / 52.5
     - 59.1 / 48.9
     - 82.7 / 31.6
     - 20.9 / 78.5
     - 28.6 / 72.0
   * - Bit errors / bits compared
     - 0 / 80
     - 0 / 80
     - 0 / 80
     - 0 / 80
     - 0 / 80
     - 0 / 80
   * - Tree power / dividers' power (mW)
     - 0.731 / 0.064
     - 0.639 / 0.056
     - 0.622 / 0.054
     - 0.849 / 0.073
     - 0.976 / 0.080
     - 0.958 / 0.079
   * - Tree deck / push-out points, CPU seconds
     - 92 / 151
     - 91 / 146
     - 90 / 148
     - 92 / 177
     - 86 / 140
     - 88 / 147


At ss with wire = 2 the setup push-out points, rising data first, 33.3 and 30.2 ps for
rank one's static flop behind its lane buffer, 37.0 and 33.2 ps for a lane flop after a lane flop
(rank two and the hops), 33.2 and 30.2 ps for a lane flop after a lane flop and a buffer, 50.1 and
39.8 ps for an output flop and 48.6 and 37.4 ps for the clk84 flop. Every hold push-out point lies
between -24.2 and 5.3 ps. On the first
retimed tree rank one's ckflop, fed by the slow ser2 lane, pushed out at 86.5 ps and fell 3.5 ps
short of 15 ps at ss with wire = 2, and rank two, the later hops and the clk84 flop were 8 to 11 ps
short (tree bench, design runs on 2405bc5). The tree with its five clock buffers, seven data
buffers and 22 flops draws 0.731 mW at tt (0.684 mW on the first retimed tree), and the
dividers 0.064 mW.

Each phase pin carries two ckbuf_cml inputs and one ckbuf_cmos input, 23.2 fF at tt (1.85 fF of it
the local buffer), the same on all four phases. The clock bench puts the same buffers on its
phases, clocks the tree's own output flops from them and loads the 4:1 output with predrv_cml,
whose input is 18.0, 16.4 and 14.6 fF a side at 1, 6.25 and 12.5 GHz at ss (20.2, 18.4 and
16.3 fF at tt, and 20.6 fF at 12.5 GHz at ss with wire = 2), from AC runs of predrv_cml alone at
the 4:1 crossing level (design runs on a9c02e4).

.. list-table:: Clock bench with the lane's loads (schematic, clock bench, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - 4:1 handovers, matched (ps within the 160 ps period)
     - 67.748, 107.747, 147.748, 27.747
     - 70.472, 110.471, 150.472, 30.471
     - 70.119, 110.119, 150.119, 30.119
     - 64.708, 104.707, 144.708, 24.708
   * - handover_spacing, matched (ps)
     - 0.001
     - 0.001
     - 0.000
     - 0.001
   * - handover_spacing_mismatch (ps)
     - **3.043**
     - **3.974**
     - **3.379**
     - **2.673**
   * - Phase delay behind its source (ps, all four)
     - 1.984
     - 2.185
     - 2.142
     - 1.780
   * - 4:1 swing each side (V)
     - 0.222
     - 0.195
     - 0.220
     - 0.216

The phases' delays agree exactly at every corner (phase_skew_ps reads 0). With the pre-driver's
input in place of 6 fF the handover error with worst-sign offsets grew by 0.01 to 0.17 ps (clock
bench on a9c02e4 against the sign-off run of 63b431e). The re-sized pre-driver moved it by -0.003
to +0.042 ps against the clean-clone CI run of e7e5f24 (3.017, 3.943, 3.337 and 2.676 ps at tt, ss,
ss_cold and ff), and it stays open. The bench took 150 to 190 CPU seconds a corner on a9c02e4, most
of it the four output flops.

The chopper bench drives two pads 10 mV apart through 25 Ω each and reads the comparator's input
difference in each position, with the idle comparator as the chopper's load. It gives a gain of
1.000 straight, -1.000 crossed and under 2e-7 with both inputs on padp at every locked corner, and
the crossed difference settles to 1% within 97, 138, 120 and 71 ps of a swap at tt, ss, ss_cold and
ff, and within 217 and 190 ps at ss and ss_cold with wire = 2, against the 640 ps that the trim
loop leaves before its next decision.

Bias line and driver tail
~~~~~~~~~~~~~~~~~~~~~~~~~

vbn is driven by an 80-fin diode that carries 16 times the 50 µA reference through a PMOS mirror
from a 6-fin copy, and the 5-fin master's gate sits on vbn inside the same loop, so vbn settles
where the master carries exactly iref. It stays within 0.5 mV of the old level at every corner
(396.5 mV at tt, 424.9 mV at ss) with about 110 to 170 Ω, the line diode's transconductance over
the four corners, where the old line had about 2 kΩ and 1.3 pF. The driver's tail-gate diode and
its mirror run at 16 times their old current with 100 fF, so the tail no longer follows the
transition density. The two cost about 0.85 mW at tt, from tx_output's supply current (23.71 mA
before, 24.92 mA after). These levels, impedances and currents come from design runs of the
tx_output operating point with the lane bench's options on the cells of b39fb1d (schematic). In the
clean-clone CI run of bb7865e vbn reads 396.47 mV at tt and 424.85 mV at ss over the first compared
word (lane bench, schematic).

The driver's tail gate now sits on its own 56-fin diode at the tail's density of about 5 µA a fin.
The diode is fed from the driver's reference, whose PMOS diode is exported as pref. The
pre-driver's tail line (vbp, an 88-fin stacked PMOS leg on pref into a 24-fin diode) and the boost
slices' line (vbs, see `Slice bias`_) are mirrored from the same diode, so their currents are a
ratio of fins to the driver's.

The lane's energy at tt reads 0.9388 pJ/bit at code 7, against 1.0758 pJ/bit in the clean-clone CI
run of e7e5f24. Of the 23.47 mW that the lane draws at tt, the pre-driver takes 7.60 mW, the select
buffers 4.79 mW, the driver 4.76 mW and the boost slices 4.16 mW (lane bench, schematic). The
driver bench's row burst_level_move, the pads' zero level 32 bits after a 1010 burst against
32 bits after a single edge, reads 0.04709% at ss and 0.0661% at ss_cold (limit 0.1%, driver bench,
schematic), against 0.02511% and 0.03499% in the clean-clone CI run of e7e5f24. The lane model's
step deck reads a level move of 0.010% at ss, 0.017% at ss_cold, 0.032% at tt and 0.068% at ff over
its last 2 UI (lane bench, model stage, schematic).

Routed logic rows
~~~~~~~~~~~~~~~~~

The six rows of the flow bench (setup_slack_slow, hold_slack_slow, setup_slack_fast,
hold_slack_fast, route_violations and flow_derate) are met in the clean-clone CI run of bb7865e,
and their figures are under `Routed logic`_.

Power by block
--------------

The lane bench books its power by block at tt over the compared bits of the transistor lane
(schematic, clean-clone CI run of bb7865e, trained code 7, wire = 1). Each CML block is booked from
a 0 V sense source on its vss pin, so its line is the current that its tails sink times vdd. The
tree and the dividers are booked on their vddd pins. The modulator's termination and the bias
reference have no lines of their own. The current through the termination is the current that the
driver, the boost slices and the DAC sink, so it sits inside those three lines, and the 50 µA
reference sits inside the select line. The last two columns give the same bench in the make wire
run of bb603c6 at tt, the last per-block table of the earlier output stage. The clean-clone CI
run of b9b404a drew 26.90 mW in all (1.0758 pJ/bit), and its per-block lines were not kept. It
differs from bb603c6 only in the tree, which draws 58 µW more since the static flops.

.. list-table:: Power by block at tt (schematic, lane bench, code 7, clean-clone CI run of bb7865e against the make wire run of bb603c6)
   :header-rows: 1
   :widths: 16 40 12 10 12 10

   * - Block
     - Contents and supply
     - Power (µW)
     - Share (%)
     - bb603c6 (µW)
     - Change (%)
   * - div2
     - the three dividers, vddd
     - 54.02
     - 0.23
     - 54.02
     - +0.0
   * - tree
     - the 16:4 tree, vddd
     - 735.84
     - 3.14
     - 735.85
     - -0.0
   * - select
     - the bias cell and the four select buffers, vdd
     - 4788.87
     - 20.40
     - 4787.34
     - +0.0
   * - mux
     - the 4:1 mux, vdd
     - 1376.71
     - 5.87
     - 1377.36
     - -0.0
   * - predriver
     - both pre-driver stages and their tail line, vdd
     - 7599.44
     - 32.38
     - 9404.45
     - -19.2
   * - driver
     - the driver pair, its tail, its reference and the pads, vdd
     - 4759.18
     - 20.28
     - 5003.95
     - -4.9
   * - boost
     - the seven boost slices, their tail line (vbs) and rest level (vcm), vdd
     - 4156.99
     - 17.71
     - 5593.41
     - -25.7
   * - trim
     - the trim DAC at code +0, vdd
     - -0.20
     - 0.00
     - -0.23
     -
   * - offset_sense
     - the chopper and the comparator, cmp_clk low, vdd
     - 0.00
     - 0.00
     - 0.00
     -
   * - Sum of the blocks
     -
     - 23470.84
     - 100.00
     - 26956.15
     - -12.9
   * - Drawn from vdd and vddd
     -
     - 23469.25
     -
     - 26956.47
     - -12.9

The sum of the blocks agrees with the supply total within 1.6 µW. At 25 Gb/s the 23469.25 µW drawn
from the supplies is 0.9388 pJ/bit, the energy row of the lane bench, against 0.80 pJ/bit in the
project's row energy_project, which stays open (see `Open items`_). The modulator's termination
carries 4209.82 µW of it (5036.31 µW in bb603c6). The trim and offset_sense lines read within a
microwatt of zero, which is zero within the bench's resolution. The pre-driver still takes the
largest share, because its second stage runs 8.6 mA into 38 Ω to drive the 1050-fin switch pair
and the slices' coupling capacitors with their junctions and contacts. The pre-driver and the
boost moved by more than a tenth, and the design failures give the cause (Power by block moved
with the re-sized output path).

.. list-table:: Drive of the phase inputs at tt (schematic, lane bench, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Charge into ck0, ck90, ck180, ck270 per 6.25 GHz cycle (fC)
     - 15.69, 15.69, 15.69, 15.69
   * - CMOS drive of the four phase inputs, vdd times that charge at 6.25 GHz (µW)
     - 274.50

The bench drives the phase inputs from ramped sources, which take back the charge stored on each
input when it falls, so their own power is far lower than a clock driver's. The table gives what a
CMOS clock driver would spend instead, which is vdd times the charge that enters each pin from the
start of its rising edge to the start of its falling edge. The four phases take the same charge
within 0.01 fC, because each reaches the tree through one local ckbuf_cmos. This drive is outside
the lane's energy figure.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so every estimated wire load doubled stands in for layout.
``make -j8 wire`` ran the lane, driver, clock, tree and offset benches at tt, ss and ss_cold with
the wire loads as estimated and doubled, on commit 0c09c47, whose benches and circuits are those of
the clean-clone CI run of 79acf50: the driver bench drives tx_stage through tx_output's 4:1 mux.
The 30 runs took 258 CPU minutes, 34 minutes on 8 cores. Each cell of the next table gives the
figure at wire 1, then at wire 2, all from those runs (schematic). The offset bench stopped at ss
and ss_cold with wire = 2 with "comparator output changed during the reset half", so those cells
have no figure and the target exits with a failure (offset_wire2_slow under `Open items`_).

.. list-table:: Margins at wire 1 and wire 2 (schematic, make -j8 wire on 0c09c47)
   :header-rows: 1
   :widths: 34 8 19 19 20

   * - Margin
     - Unit
     - tt, wire 1 → 2
     - ss, wire 1 → 2
     - ss_cold, wire 1 → 2
   * - 4:1 mux output swing, each side
     - V
     - 0.257 → 0.224
     - 0.213 → 0.173
     - 0.250 → 0.208
   * - 4:1 mux tail node, lowest
     - V
     - 0.123 → 0.125
     - 0.091 → 0.095
     - 0.085 → 0.088
   * - 4:1 handover spacing error, matched
     - ps
     - 0.00 → 0.00
     - 0.00 → 0.00
     - 0.00 → 0.00
   * - 4:1 handover spacing error, with offsets
     - ps
     - 3.29 → 4.39
     - 4.32 → 6.26
     - 3.47 → 5.04
   * - select overlap, least
     - ps
     - 6.0 → 5.3
     - 7.2 → 7.2
     - 7.7 → 7.6
   * - select overlap, most
     - ps
     - 6.0 → 5.3
     - 7.2 → 7.2
     - 7.7 → 7.6
   * - boost at code 0
     - dB
     - -0.08 → -0.37
     - -0.71 → -2.67
     - -0.28 → -0.78
   * - boost at code 1
     - dB
     - 0.68 → 0.30
     - -0.02 → -2.13
     - 0.49 → -0.11
   * - boost at code 2
     - dB
     - 1.42 → 0.97
     - 0.67 → -1.59
     - 1.25 → 0.56
   * - boost at code 3
     - dB
     - 2.18 → 1.65
     - 1.36 → -1.03
     - 2.02 → 1.24
   * - boost at code 4
     - dB
     - 2.92 → 2.32
     - 2.04 → -0.47
     - 2.78 → 1.91
   * - boost at code 5
     - dB
     - 3.66 → 2.98
     - 2.71 → 0.09
     - 3.52 → 2.56
   * - boost at code 6
     - dB
     - 4.38 → 3.64
     - 3.38 → 0.65
     - 4.23 → 3.19
   * - boost at code 7
     - dB
     - 5.10 → 4.29
     - 4.03 → 1.22
     - 4.97 → 3.86
   * - lowest pad at code 7
     - V
     - 0.399 → 0.412
     - 0.385 → 0.423
     - 0.368 → 0.389
   * - lowest pad at code 7, full trim
     - V
     - 0.317 → 0.327
     - 0.316 → 0.346
     - 0.295 → 0.310
   * - driver tail margin at code 7
     - mV
     - 177.7 → 166.8
     - 106.2 → 90.5
     - 126.1 → 107.8
   * - driver gate 1010 swing at code 7
     - mV
     - 505 → 420
     - 433 → 286
     - 505 → 389
   * - pad node capacitance
     - fF
     - 280 → 344
     - 301 → 365
     - 301 → 365
   * - pre-driver first stage, time constant
     - ps
     - 11.7 → 17.6
     - 12.2 → 18.6
     - 13.1 → 20.0
   * - 1010 share of the long-run swing at the driver gates
     - %
     - 82.7 → 68.8
     - 69.3 → 45.8
     - 78.3 → 60.3
   * - boost slice Vds less vdssat at the low pad, least
     - mV
     - 19.6 → 54.5
     - 38.9 → 103.6
     - 43.5 → 93.7
   * - tree lane ahead of its 4:1 window
     - ps
     - 70.8 → 46.5
     - 53.5 → 20.4
     - 58.6 → 28.1
   * - tree lane after its 4:1 window
     - ps
     - 40.5 → 57.4
     - 52.3 → 78.1
     - 48.7 → 71.5
   * - lane eye height
     - mVppd
     - 304 → 198
     - 227 → -59
     - 282 → 122
   * - lane eye width
     - UI
     - 0.875 → 0.725
     - 0.775 → 0.000
     - 0.825 → 0.550
   * - lane energy
     - pJ/bit
     - 0.954 → 0.968
     - 0.803 → 0.726
     - 0.809 → 0.817
   * - offset after trim, worst draw
     - mV
     - 2.46 → 2.46
     - 3.00 → no figure
     - 3.34 → no figure
   * - driver tail margin after trim, worst draw
     - mV
     - 158.8 → 151.5
     - 93.0 → no figure
     - 105.7 → no figure

At wire 1 the boost, lane eye, energy and handover figures agree with the clean-clone CI run of
79acf50 to the printed digits. Doubling the loads costs the boost 0.29 to 0.81 dB a code at tt and
0.50 to 1.11 dB at ss_cold, and 1.96 to 2.81 dB at ss, by the most at code 7; the pad node gains
64 fF. At ss the pre-driver's first stage slows from 12.2 to 18.6 ps, the 1010 reaches the driver
gates at 45.8% of the long-run swing against 69.3% with wire 1, and the 4:1 mux output swing falls
from 0.213 to 0.173 V a side. The tree's lanes arrive 20.4 ps ahead of their windows there,
against 53.5 ps. The slices stay in saturation, with more margin than at wire 1, because the low
pad sits higher with the smaller swing (0.423 against 0.385 V at ss, code 7).

The lane keeps every bit of 146 at tt and ss_cold with wire = 2, with eyes of 198.32 and
122.08 mVppd. At ss every model score is below zero (-164.88 to -137.41 mV), so the firmware sets
train_fail, leaves code 3 in BOOST, and the lane makes 10 errors in 146 bits with an eye of
-58.68 mVppd. The tree's four lanes still reach the 4:1 inputs without an error in 145 bits at ss
and ss_cold, with 1077.9 and 1149.4 mV of opening, so the loss is in the output path. The
project's rows prbs_errors_wire2 and eye_height_wire2_project and the stretch rows
eye_height_wire2 and boost_high_wire2 at ss stand under `Open items`_, and the design failures
record the variants of the pre-driver, the switch pair and the 4:1 mux that did not open the eye
there.

Reach
-----

The figures in this section come from commit bcc3cad, before the devices had junctions and contact
estimates, and were not run again on this design. The clean-clone CI run of e7e5f24 gives a model
eye of 143.12 mVppd at ss on the stated trace, against 270 mVppd in the sweep below, so the reach
on this design is shorter than the sweep shows.

The model bench's PRBS7 eye (model, worst handovers, trained code 7) was swept over the line's own
loss at ss by ``make reach`` on commit bcc3cad, with the pads and the modulator unchanged. It falls
to 140 mVppd at 8.96 dB of line loss, 9.60 dB with pads and modulator, against the stated 5 dB
(5.55 dB loaded). The specification's "about 7 dB" for pads, line and modulator is a line of
6.27 dB. At the stated trace the sweep's 270 mVppd matched the model bench's 270.20 mVppd at ss in
the release run of commit 6ff9f92.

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

The figures in this section come from the offset bench in the clean-clone CI run of bb7865e at tt,
ss, ss_cold and ff.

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

.. list-table:: Offset bench at each corner (schematic with the trim_loop RTL, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Offset after trim, worst draw (mV)
     - 2.461
     - 2.995
     - 3.341
     - 1.850
   * - Offset before trim, worst draw (mV)
     - 41.307
     - 35.581
     - 41.207
     - 46.939
   * - Pad difference with bal high after trim, worst draw (mV)
     - 0.842
     - 1.020
     - 0.871
     - 0.990
   * - Driver pair's own term (mV)
     - 1.073
     - 1.511
     - 1.210
     - 1.044
   * - Largest trim code
     - 44
     - 35
     - 42
     - 54
   * - Largest trip code
     - 45
     - 37
     - 44
     - 54
   * - Largest comparator code
     - 16
     - 16
     - 18
     - 16
   * - Draws with trim_fail set
     - 0
     - 0
     - 0
     - 0
   * - Driver tail margin after trim, code 7, least (mV)
     - 158.84
     - 92.96
     - 105.65
     - 231.13
   * - Lowest pad after trim, code 7 (V)
     - 0.3854
     - 0.3697
     - 0.3544
     - 0.4203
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
     - 328.3
     - 335.2
     - 313.0
     - 313.5

The draws at ss, from the same run:

.. list-table:: Draws at ss (schematic with the trim_loop RTL, clean-clone CI run of bb7865e)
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
     - +35.58
     - +16
     - +27, +28
     - +28
     - -2.995
     - -0.22
     - 93.0
     - 0.370
   * - worst_padp_cmp_adds_high_msb_strong
     - +35.58
     - -16
     - +35, +34
     - +35
     - -2.630
     - +0.24
     - 93.0
     - 0.370
   * - worst_padn_cmp_adds_low_msb_strong
     - -35.56
     - -15
     - -37, -32
     - -35
     - +2.630
     - -0.24
     - 93.4
     - 0.370
   * - worst_padn_cmp_adds_high_msb_weak
     - -35.56
     - +15
     - -26, -29
     - -28
     - +2.995
     - +0.22
     - 93.3
     - 0.370
   * - seed7101
     - -3.36
     - +7
     - +0, -4
     - -2
     - -1.257
     - -1.02
     - 106.8
     - 0.378
   * - seed7102
     - -3.27
     - +0
     - -4, -2
     - -3
     - +0.141
     - -0.88
     - 105.0
     - 0.378
   * - seed7103
     - -3.62
     - +0
     - -1, -5
     - -3
     - +0.189
     - -0.37
     - 111.6
     - 0.379
   * - seed7104
     - +3.24
     - +1
     - +5, +1
     - +3
     - -0.440
     - +0.42
     - 110.7
     - 0.379
   * - seed7105
     - +3.11
     - +0
     - +5, +0
     - +3
     - -0.292
     - -0.13
     - 117.2
     - 0.380
   * - seed7106
     - +6.39
     - +0
     - +2, +8
     - +5
     - -0.023
     - +0.09
     - 121.0
     - 0.380
   * - seed7107
     - -3.11
     - +0
     - +0, -4
     - -2
     - -0.669
     - -0.85
     - 96.8
     - 0.380
   * - seed7108
     - +5.17
     - -8
     - +2, +6
     - +4
     - +0.474
     - +0.94
     - 113.0
     - 0.380

The row offset_after_trim is met at every corner (1.850 to 3.341 mV), its worst figure always in
the worst-sign draws, where the earlier design ended at 5.343 to 8.843 mV (clean-clone CI run of
e7e5f24). The comparator nulls itself well inside its range (largest code 18 of 31, no trim_fail),
and the pad difference with bal high after trim stays within 1.02 mV at every corner. What is left
in mission is the output stage's own mission term, which the balanced trim cannot see. The driver
pair's own term is 1.044 to 1.511 mV. The seeded draws end within 1.457 mV (seed7104 at tt). No
trim failed, and the largest code used (54 at ff) is 43% of the DAC's range. The trimmed codes of
the worst-sign draws at ss_cold, 32 to 42 in magnitude, leave the lowest pad at 0.3544 V, over the
0.33 V of trim_pad_low, and the tail margin holds (92.96 mV least, at ss). The trim in mission
(REFINE), which was planned as the mend for offset_after_trim, is not built. A corner cost 313.0 to
335.2 CPU seconds, with each draw taking 22 decision transients and 24.2 to 28.7 CPU seconds. A
draw's time includes its headroom run, which uses the driver bench's pattern.

The comparator (cells/strongarm.sp) is an NMOS-input StrongARM on a 2-fin clocked tail with 5 fF
on its integrating nodes and a NOR SR latch behind inverters, so cmp_out holds through the reset
half and the comparator draws only leakage while cmp_clk rests low. Its input pair is 11 fins. Its
own trim injects current from a binary bank of 31 unit fins that share the tail, each unit split
between the two inputs so that it adds no gain, steered to one side by tsign. A switched copy of
the bank's drain nodes hangs on the dummy node, so both integrating nodes gain the same capacitance
at every code. The chopper (cells/chopper.sp) is four transmission gates with their decode.

Trim co-simulation at tt
~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this subsection come from commit bcc3cad, before the devices had junctions and
contact estimates and before the comparator's wider trim, and were not run again on this design.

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
exits 1. The run took 200 CPU seconds for 118.6 ns of transient. In the clean-clone CI run of
e7e5f24 at tt the stepped bench trims the same draw to code +40 (trips +39 and +41, comparator at
+16).

Boost per code
--------------

The driver bench measures the boost at each code as the ratio of the 1010 amplitude to the long-run
amplitude at the pads, with the lowest pad and the driver tail's margin over its saturation voltage
at the 1010 bit centres (schematic, settled runs, clean-clone CI run of 79acf50). The table gives
the paired corners ss and ss_cold, and the crossings are under `Crossed corners`_. The step of a
code is its boost less that of the code below, from the printed boosts.

.. list-table:: Boost per code (schematic, driver bench, clean-clone CI run of 79acf50)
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
     - -0.7087
     -
     - -0.2798
     -
     - 0.506
     - 0.5005
     - 118.6
     - 140.4
   * - 1
     - -0.01667
     - 0.692
     - 0.4886
     - 0.768
     - 0.4922
     - 0.4855
     - 117.8
     - 139.4
   * - 2
     - 0.6701
     - 0.687
     - 1.251
     - 0.762
     - 0.4773
     - 0.4694
     - 116.8
     - 138.3
   * - 3
     - 1.361
     - 0.691
     - 2.018
     - 0.767
     - 0.4611
     - 0.4517
     - 115.6
     - 136.9
   * - 4
     - 2.043
     - 0.682
     - 2.779
     - 0.761
     - 0.4438
     - 0.4327
     - 114.1
     - 135.1
   * - 5
     - 2.715
     - 0.672
     - 3.519
     - 0.740
     - 0.4254
     - 0.4125
     - 112.2
     - 133
   * - 6
     - 3.375
     - 0.660
     - 4.23
     - 0.711
     - 0.4059
     - 0.3913
     - 109.7
     - 130.2
   * - 7
     - 4.034
     - 0.659
     - 4.969
     - 0.739
     - 0.3847
     - 0.3677
     - 106.2
     - 126.1


Boost rises by 0.659 to 0.692 dB a code at ss and by 0.711 to 0.768 dB at ss_cold, the largest step
at ss_cold under the 0.8 dB of boost_step_max. At both corners the first step is the largest. From
code 0 to code 7 the lowest pad falls by 0.121 V at ss and 0.133 V at ss_cold, and the tail margin
loses 12.4 and 14.3 mV. Code 0 is the driver alone behind the 4:1 mux and sits 0.28 to 0.71 dB below
the long-run level at the paired corners, because the mux and the pre-driver pass only part of the
1010.

.. image:: plots/boost_ss.png
   :alt: Boost at the pads against code at ss, driver bench

The boost plot is the driver bench's at ss in the clean-clone CI run of 79acf50 (``make plots``,
schematic).

Slice bias
~~~~~~~~~~

The slice tails sit on vbs, a 40-fin diode fed by an 80-fin PMOS leg on the driver's reference
(pref), so each slice's current is a ratio of fins to the driver's tail and follows it over the
corners. Each slice's tail and enable switch have twice the pair's fins. The seven slices are 65,
71, 79, 87, 96, 107 and 123 fins, about 0.65 to 1.23 mA at tt, and there is no base slice.

The slice gates rest at vcm, taken from the pads through a 10 kΩ tap on each and lowered by 4% by
120 kΩ to vss. The pads' common mode is the low pad plus half the swing and follows the driver's
and the slices' currents, the termination and the supply, so the slice device on the low pad stays
in saturation through its gate kick. The row slice_saturation holds the least drain-source voltage
less vdssat of those devices at code 7, and slice_saturation_wire2 the same with wire = 2. The top
slice has the least margin in every run. At the crossing of fast transistors at 0.735 V and -20 °C
with the passives 15% high, every slice falls under its saturation voltage, by up to 12.89 mV,
where no row judges the margin, while the boost rows there are met.

.. list-table:: Least Vds less vdssat of a slice device on the low pad, code 7 (schematic, driver bench, clean-clone CI run of 79acf50)
   :header-rows: 1
   :widths: 60 20

   * - Run
     - Margin (mV)
   * - tt
     - 19.59
   * - ss
     - 38.88
   * - ss_cold
     - 43.55
   * - ff
     - 39.07
   * - ss, wire = 2
     - 103.6
   * - ss_cold, wire = 2
     - 93.66
   * - ss, passives 0.85
     - 113.0
   * - ss_cold, passives 0.85
     - 95.59
   * - ff, 0.665 V, 80 °C, passives 0.85
     - 23.13
   * - ss_cold, 0.735 V
     - 37.72
   * - ss, 0.735 V, passives 0.85
     - 91.21
   * - ff, 0.735 V, -20 °C, passives 1.15
     - -12.89

The slice gates earlier rested at vdd, and the slice tails sat on a diode fed from vdd through
1.57 kΩ. Resting at vdd left the top slice in triode at the boosted low pad, which compressed the
top codes and misled the model's ranking of them (DR31), and the resistor's current rose with fast
passives, which with the always-on base slice lifted code 0 over 0 dB at the crossings with fast
passives (DR28).

Training
--------

The model bench trains the boost code through the harness, with the logic RTL and the firmware
running against the model at the corner. The eye monitor's score for each code is the model's
statistical eye height at 1e-12 with the worst handovers, an estimate that assumes 300 fs rms
random jitter on every edge and 2 mV rms noise. The firmware keeps the code with the best score.

.. list-table:: Training (model with the logic RTL and firmware, model bench, clean-clone CI run of bb7865e)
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
     - 80.924
     - 21.748
     - 65.587
     - 98.999
   * - Score at code 1 (mVppd at 1e-12)
     - 99.198
     - 37.618
     - 82.439
     - 117.84
   * - Score at code 2 (mVppd at 1e-12)
     - 118.76
     - 53.787
     - 99.392
     - 136.14
   * - Score at code 3 (mVppd at 1e-12)
     - 139.77
     - 70.148
     - 117.11
     - 156.36
   * - Score at code 4 (mVppd at 1e-12)
     - 160.74
     - 86.395
     - 134.67
     - 178.76
   * - Score at code 5 (mVppd at 1e-12)
     - 176.74
     - 97.318
     - 152.81
     - 203.05
   * - Score at code 6 (mVppd at 1e-12)
     - 193.49
     - 105.97
     - 167.77
     - 228.32
   * - Score at code 7 (mVppd at 1e-12)
     - 212.02
     - 111.11
     - 179.85
     - 243.3
   * - Score slope at the top code, code 7 less code 6 (mV)
     - 18.533
     - 5.1313
     - 12.073
     - 14.977

Word clocks run from reset release to MISSION, with votes at 8 and the cmp_clk divider at 4, and
include both trims and the training. The score rises with every code at every corner, so code 7 is
trained everywhere. From code 6 to code 7 it still gains 18.53 mV at tt, 5.13 mV at ss, 12.07 mV at
ss_cold and 14.98 mV at ff, so the boost range ends below the channel's optimum (listed in
signoff/pending as boost_range_top_code). With the slices resting at vdd the model trained code 4
at ss_cold and code 5 at ff (clean-clone CI run of e7e5f24). At code 7 the score at ss reaches
111.11 mVppd, over the 100 mVppd of the stretch row eye_1e12. The trim codes are +0 because the
model's output stage carries no mismatch, and the offset bench trims the transistor stage with its
mismatch. The logic bench's nominal case reaches MISSION in 34,453 word clocks on its own plant.

.. image:: plots/training_ss.png
   :alt: Eye monitor score against boost code at ss, with the trained code marked (model)

The training plot is the model bench's at ss in the clean-clone CI run of bb7865e (``make plots``,
model).

Eyes and bathtub
----------------

The lane bench compares the transistor lane's output at the modulator with the bits sent, and
measures the eye over the settled bits (schematic, clean-clone CI run of bb7865e).

.. list-table:: Eyes of the transistor lane at the trained code (schematic, lane bench, clean-clone CI run of bb7865e)
   :header-rows: 1
   :widths: 20 12 22 22 24

   * - Corner
     - Code
     - Eye height (mVppd)
     - Eye width (UI)
     - Bits compared, errors
   * - tt
     - 7
     - 298.30
     - 0.850
     - 146, 0
   * - ss
     - 7
     - 219.10
     - 0.750
     - 146, 0
   * - ss_cold
     - 7
     - 278.28
     - 0.800
     - 146, 0
   * - ff
     - 7
     - 304.67
     - 0.900
     - 146, 0

.. image:: plots/eye_ss.png
   :alt: Eye of the transistor lane at ss, boost code 7 (schematic, lane bench)

.. image:: plots/eye_ss_cold.png
   :alt: Eye of the transistor lane at ss_cold, boost code 7 (schematic, lane bench)

.. image:: plots/eye_tt.png
   :alt: Eye of the transistor lane at tt, boost code 7 (schematic, lane bench)

The eye and bathtub plots come from the lane and model benches in the clean-clone CI run of
bb7865e (``make plots``), as does the routed logic's picture below. The eyes are the schematic's at
the trained code 7, and the bathtub is the model's.

Each run of the transistor lane compares 146 settled bits, one PRBS7 period and 19 bits more. A run
this short proves no low error rate, and ngspice adds no device noise in a transient, so the error
count says only that these bits arrived. The low error rate is estimated on the model instead. Its
statistical eye at the trained code, with the worst handovers, 300 fs rms random jitter on every
edge and 2 mV rms noise assumed, opens 212.02 mVppd at 1e-12 at tt, 111.10 mVppd at ss,
179.84 mVppd at ss_cold and 243.29 mVppd at ff (eye_1e12, model bench, clean-clone CI run of
bb7865e), so it meets the stretch row's 100 mVppd at every corner, by the least at ss, where the
clean-clone CI run of e7e5f24 read 72.901 mVppd. This is an estimate from the model and its assumed
jitter and noise, not a measured error rate. The bathtub at ss shows the model's error ratio
against the sampling phase.

.. image:: plots/bathtub_ss.png
   :alt: Bathtub of the model's statistical eye at ss, code 7, worst handovers (model estimate)

Routed logic
------------

ustro_logic goes through the kit's stock OpenROAD flow by one script (``flow/run.sh`` with
``flow/config.mk`` and ``flow/constraints.sdc``) on the ASAP7 LVT cells, with synthesis reading the
SystemVerilog through read_slang. The routed block is timed at the slow (SS, 0.63 V, 100 °C) and fast
(FF, 0.77 V, 0 °C) Liberty corners of the library together, with extracted parasitics and 5%
derates on cell and net delays, early and late. The figures below are from the flow bench of the
clean-clone CI run of commit e7e5f24 (routed logic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Routed logic
   * - Worst setup slack, slow corner
     - at least 0
     - 66.9 ps
   * - Worst hold slack, slow corner
     - at least 0
     - 24.4 ps
   * - Worst setup slack, fast corner
     - at least 0
     - 149.0 ps
   * - Worst hold slack, fast corner
     - at least 0
     - 9.6 ps
   * - Detailed-routing violations
     - 0
     - 0
   * - Derate, early and late
     - at least 5%
     - 5.00%
   * - Standard-cell area, utilisation
     -
     - 469.4 µm², 48.3% of a 972 µm² core (1254 µm² die)
   * - Power at the word clock, slow and fast corner
     -
     - 987 µW, 1490 µW
   * - CPU time of the flow bench
     -
     - 32.2 CPU minutes (1934.7 s)

The power is OpenSTA's estimate with its default switching activity, not a simulated activity. The
finish stage's cell report counts 448 flops (every one with an asynchronous reset, so each is the
kit's DFFASRHQNx1 with its set input tied off by one of 450 tie cells), 1909 multi-input logic
cells, 171 buffers, 245 inverters, 448 timing-repair buffers, 35 clock buffers and 21 clock
inverters.

Both clocks come from the lane's divider chain. clkword is 781.25 MHz (1280 ps) and clk1g56
1.5625 GHz (640 ps). clkword follows the clk1g56 rising edge by the third divider's delay, which the
constraints give as a source latency of 20 to 80 ps, widened with the junctions and contacts in,
so ser32to16's word-to-bit crossing is timed as a synchronous path and no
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

The locked corners pair slow transistors with slow passives and fast with fast. ``make crossings``
runs the driver, clock, tree and offset benches at eight crossings of the specification's ranges,
and the whole lane at the fourth. The table below is the one that the target generated on commit
8666563, whose circuits and benches are those of this revision (schematic, make -j8 crossings,
exit 0, 44 minutes and about 310 CPU minutes on 8 cores); the run on 511163b gave the same table.
The passives column gives rscale and
cscale together. The clock runs at crossings 2 and 4 to 8 leave cscale at the base corner's value,
because signoff sim refuses it for that deck (crossings_clock_passives under `Open items`_).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - Passives (scale)
     - Clock: spacing error, matched (ps)
     - Clock: spacing error, with offsets (ps)
     - Tree: margin before (ps)
     - Tree: margin after (ps)
     - Driver: boost at code 0 (dB)
     - Driver: boost at code 7 (dB)
     - Driver: largest step (dB)
     - Driver: smallest step (dB)
     - Driver: tail margin at code 7 (mV)
     - Driver: lowest pad at code 7 (V)
     - Driver: pre-driver first pole (ps)
     - Driver: slice Vds less vdssat at the low pad (mV)
     - Offset: after trim, worst draw (mV)
     - Offset: before trim (mV)
     - Offset: largest comparator code
     - Offset: trim tail margin (mV)
     - Offset: lowest trimmed pad (V)
     - Lane: errors at the pads
     - Lane: bits at the pads
     - Lane: errors at the mux inputs
     - Lane: bits at the mux inputs
     - Lane: eye height (mV)
   * - 1
     - ff
     - 0.665
     - 80
     - 0.85
     - 0.002
     - 3.74
     - 75.2
     - 37.5
     - -0.069
     - 4.75
     - 0.702
     - 0.672
     - 172.7
     - 0.392
     - 9.9
     - 23.1
     - 2.58
     - 39.2
     - 17
     - 157.9
     - 0.383
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 2
     - ff
     - 0.665
     - 80
     - 1.15
     - 0.002
     - 3.60
     - 76.2
     - 36.7
     - -0.354
     - 4.67
     - 0.753
     - 0.684
     - 149.9
     - 0.349
     - 13.5
     - -26.0
     - 2.61
     - 43.2
     - 16
     - 132.4
     - 0.337
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 3
     - ss
     - 0.735
     - -20
     - 1.15
     - 0.001
     - 3.07
     - 65.9
     - 43.9
     - -0.223
     - 5.07
     - 0.774
     - 0.732
     - 178.9
     - 0.411
     - 13.2
     - 37.7
     - 2.58
     - 42.9
     - 16
     - 157.1
     - 0.395
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 4
     - ss
     - 0.665
     - -20
     - 0.85
     - 0.001
     - 3.87
     - 58.5
     - 49.3
     - -0.039
     - 4.85
     - 0.715
     - 0.688
     - 136.7
     - 0.412
     - 9.3
     - 95.6
     - 2.81
     - 36.8
     - 18
     - 121.2
     - 0.400
     - 0
     - 146
     - 0
     - 145
     - 244.7
   * - 5
     - ff
     - 0.735
     - -20
     - 1.15
     - 0.001
     - 2.72
     - 83.7
     - 30.8
     - -0.265
     - 5.09
     - 0.793
     - 0.727
     - 227.4
     - 0.402
     - 15.3
     - -12.9
     - 2.36
     - 53.5
     - 16
     - 205.5
     - 0.376
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 6
     - ss
     - 0.665
     - 80
     - 0.85
     - 0.001
     - 5.22
     - 53.6
     - 53.3
     - -1.898
     - 2.20
     - 0.617
     - 0.563
     - 116.2
     - 0.447
     - 8.8
     - 113.0
     - 7.78
     - 37.6
     - 17
     - 110.9
     - 0.410
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 7
     - tt
     - 0.665
     - 80
     - 1.15
     - 0.002
     - 3.93
     - 65.7
     - 44.0
     - -0.404
     - 4.56
     - 0.740
     - 0.674
     - 131.2
     - 0.360
     - 12.9
     - -3.2
     - 2.50
     - 39.2
     - 16
     - 114.7
     - 0.353
     - not run
     - not run
     - not run
     - not run
     - not run
   * - 8
     - ss
     - 0.735
     - 80
     - 0.85
     - 0.001
     - 4.38
     - 60.5
     - 48.2
     - -1.095
     - 3.13
     - 0.631
     - 0.578
     - 168.6
     - 0.483
     - 8.8
     - 91.2
     - 7.10
     - 37.4
     - 15
     - 161.4
     - 0.455
     - not run
     - not run
     - not run
     - not run
     - not run

In 18 of the 33 runs signoff sim exited 1 (every clock run, the driver runs at crossings 2 to 8,
the offset runs at crossings 6 and 8 and the lane at crossing 4). It does so for a missed row of
the specification as well as for a failed run, and every figure above was printed, so no run
stopped short. A run also judges the rows whose own overrides it crosses, so the driver runs
judged the wire = 2 rows at their crossings too.

The driver bench reads the boost through the 4:1 mux. Code 0 stays at or under 0 dB and every step
between 0.05 and 0.8 dB at all eight crossings, with the least room at crossing 5 (largest step
0.793 dB) and crossing 4 (code 0 at -0.039 dB). The lane at crossing 4 carries every bit at the
pads and at the mux inputs with an eye of 244.7 mVppd, and draws 0.8375 pJ/bit. The tree keeps
30.8 ps or more on either side of its windows. These misses stand:

- With the passives 15% low at ss (crossings 6 and 8) code 7 reaches only 2.20 and 3.13 dB, against
  4 dB. Every CML swing is 15% smaller there, and the rows boost_high_fast_passives and
  boost_high_high_supply_fast_passives stand in signoff/pending.
- The offset after trim is 7.78 mV at crossing 6 and 7.10 mV at crossing 8, ss at 80 °C with fast
  passives, against 5 mV (2.36 to 2.81 mV at the other six). The balanced trim cannot see the
  output stage's mission term, which is largest there, and the trim in mission (REFINE) is the
  planned mend.
- The handover spacing with offsets is 2.72 to 5.22 ps, over 1.5 ps at every crossing, as at the
  locked corners.
- With slow passives and fast or typical transistors (crossings 2, 5 and 7) the slice on the low
  pad leaves saturation at code 7, by 26.0, 12.9 and 3.2 mV. The termination is 15% high there, so
  the low pad falls further than the rest level follows. No row judges the slices at these
  crossings (slice_saturation_slow_passives in signoff/pending).
- The level after a 1010 burst moves by 0.70% at crossing 3, 0.47% at crossing 5 and 0.23% at
  crossing 4, printed against burst_level_move, which is judged at ss and ss_cold and stands in
  signoff/pending.
- With wire = 2 the pre-driver's first pole reads 20.26, 20.15 and 22.87 ps at crossings 2, 3 and 5,
  and code 7 reads -1.34 to 3.86 dB at the crossings, printed against the limits of the wire = 2
  rows, which are judged only at ss and ss_cold.

The sign-off judges the four boost rows of the driver bench at six crossings where the paired
corners would hide a miss (schematic, settled runs, through the 4:1 mux, clean-clone CI run of
79acf50). They are the fast_passives rows (first two lines), the ff_hot rows (crossing 1), the
high_supply rows, the high_supply_fast_passives rows (crossing 8) and the ff_slow_passives rows
(crossing 5).

.. list-table:: Boost at six crossings (schematic, driver bench, clean-clone CI run of 79acf50)
   :header-rows: 1
   :widths: 30 12 12 14 12 14

   * - Point (rows)
     - Code 0 (dB)
     - Code 7 (dB)
     - Largest step (dB)
     - Smallest step (dB)
     - Slice Vds less vdssat (mV)
   * - ss, 80 °C, passives 0.85 (fast_passives)
     - -1.898
     - **2.202**
     - 0.6174
     - 0.5628
     - 113.0
   * - ss_cold, -20 °C, passives 0.85 (fast_passives)
     - -0.03851
     - 4.846
     - 0.7148
     - 0.6876
     - 95.59
   * - ff, 0.665 V, 80 °C, passives 0.85 (ff_hot)
     - -0.0693
     - 4.751
     - 0.7017
     - 0.6723
     - 23.13
   * - ss_cold at 0.735 V (high_supply)
     - -0.2228
     - 5.067
     - 0.7741
     - 0.7324
     - 37.72
   * - ss, 0.735 V, 80 °C, passives 0.85 (high_supply_fast_passives)
     - -1.095
     - **3.132**
     - 0.6315
     - 0.5782
     - 91.21
   * - ff, 0.735 V, -20 °C, passives 1.15 (ff_slow_passives)
     - -0.2647
     - 5.087
     - 0.7928
     - 0.7267
     - -12.89

Twenty-two of the twenty-four figures meet their rows. With the passives 15% low at ss every CML
swing is 15% smaller while the tails hold their currents, so the 1010 at the driver gates falls from
448.8 to 277.0 mVppd at code 0 and code 7 reaches only 2.202 and 3.132 dB (design failures, Boost
with fast passives through the mux). The least room among the rows met is the largest step at the
ff_slow_passives point (0.7928 dB) and code 0 at ss_cold with fast passives (-0.03851 dB).

Coupling capacitor of the boost slices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driver bench design runs outside CI took the cells of commit 1ce1580 (Cc at 0.524 fF a fin, slice
tails on vbn) and scaled every slice's coupling capacitor by 0.9, 1.0 and 1.1 (schematic). They
used the driver bench of that time, with 12-bit runs and an unsettled 1010, so their figures are
not comparable with those of the sign-off run of 63b431e. The 1.0 figures at
crossings 1 to 7 are from make crossings on 1ce1580, and the others from the design runs. Each
cell gives the figure at the scales 0.9, 1.0 and 1.1 in that order, and the paired corners carry
their own passives (ss and ss_cold 1.15, ff 0.85).

.. list-table:: Boost against the coupling capacitor's scale (schematic, 12-bit driver bench, cells of 1ce1580)
   :header-rows: 1
   :widths: 14 26 20 20 20

   * - Point
     - Process, supply, temperature, passives
     - Boost at code 0 (dB)
     - Boost at code 7 (dB)
     - Largest step (dB)
   * - ss
     - ss, 0.665 V, 80 °C, 1.15
     - -0.763, -0.780, -0.797
     - 4.291, 4.217, 4.124
     - 0.734, 0.726, 0.715
   * - ss_cold
     - ss, 0.665 V, -20 °C, 1.15
     - -0.515, -0.534, -0.552
     - 5.053, 4.931, 4.792
     - 0.867, 0.857, 0.845
   * - tt
     - tt, 0.70 V, 25 °C, 1.0
     - -0.352, -0.368, -0.383
     - 5.248, 5.227, 5.185
     - 0.813, 0.811, 0.806
   * - ff
     - ff, 0.735 V, -20 °C, 0.85
     - -0.072, -0.088, -0.102
     - 5.604, 5.635, 5.646
     - 0.831, 0.836, 0.838
   * - crossing 1
     - ff, 0.665 V, 80 °C, 0.85
     - -0.223, -0.236, -0.247
     - 4.936, 4.983, 5.013
     - 0.761, 0.769, 0.775
   * - crossing 2
     - ff, 0.665 V, 80 °C, 1.15
     - -0.654, -0.676, -0.699
     - 5.454, 5.365, 5.254
     - 0.930, 0.923, 0.912
   * - crossing 3
     - ss, 0.735 V, -20 °C, 1.15
     - -0.551, -0.571, -0.590
     - 5.020, 4.908, 4.779
     - 0.835, 0.829, 0.822
   * - crossing 4
     - ss, 0.665 V, -20 °C, 0.85
     - -0.007, -0.018, -0.027
     - 5.296, 5.333, 5.351
     - 0.779, 0.788, 0.794
   * - crossing 5
     - ff, 0.735 V, -20 °C, 1.15
     - -0.795, -0.819, -0.842
     - 5.707, 5.579, 5.433
     - 1.112, 1.109, 1.102
   * - crossing 6
     - ss, 0.665 V, 80 °C, 0.85
     - -0.555, -0.569, -0.580
     - 3.959, 4.007, 4.038
     - 0.660, 0.666, 0.669
   * - crossing 7
     - tt, 0.665 V, 80 °C, 1.15
     - -0.689, -0.709, -0.728
     - 4.888, 4.807, 4.706
     - 0.810, 0.804, 0.795
   * - crossing 8
     - ss, 0.735 V, 80 °C, 0.85
     - -0.502, -0.515, -0.526
     - 3.942, 3.989, 4.021
     - 0.642, 0.651, 0.658

A 10% change of Cc moves code 0 by 0.009 to 0.024 dB and the largest step by at most 0.012 dB,
and code 7 by up to 0.15 dB. With fast passives a larger Cc raises code 7, and with slow passives
it lowers it, because the longer time constant overlaps the next 1010 edge, so Cc is no lever on
the spread between them. The design took 1.1 (0.576 fF a fin, which the present slices keep),
which lifted code 7 at crossing 8 over 4 dB (4.021 dB) and trimmed the cold steps with slow
passives, while the step at ss_cold and at crossing 3 still missed (0.845 and 0.822 dB). At tt and
ff the step also exceeded 0.8 dB (0.806 and 0.838 dB at 1.1), and those are printed figures, since
boost is stated at the slow corner. On a constant slice current the step spread by about a fifth
from hot to cold and with the passives, which is more than the window that the step and code-7
rows leave. The design review puts that window near ±3% of slice gain (DR23). This spread led to
the local slice bias (see `Slice bias`_).

Open items
----------

These are not met, not judged on this design or not built. Each stays printed by the sign-off run,
listed in signoff/pending or listed in the design failures, with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - Handover spacing with pair offsets (handover_spacing_mismatch, at most 1.5 ps)
     - Open, in signoff/pending. 3.286 ps at tt, 4.318 ps at ss, 3.473 ps at ss_cold and 2.772 ps at
       ff at the 4:1 output with worst-sign 20 mV offsets on the select buffers and the mux selects
       (clock bench, schematic, clean-clone CI run of 79acf50), against 3.043 to 3.974 ps with the
       222-fin mux tail. A calibration that trims each select buffer is the planned mend.
   * - The lane at ss with wire = 2 (prbs_errors_wire2, at most 0 errors, and eye_height_wire2_project, at least 140 mVppd)
     - Open, in signoff/pending. At ss with wire = 2 every model score is below zero, so the firmware
       sets train_fail and leaves code 3, and the transistor lane makes 10 errors in 146 bits with an
       eye of -58.68 mVppd. At ss_cold with wire = 2 the lane trains code 7, carries every bit and
       opens 122.08 mVppd, under the 140 mVppd of the row (lane bench, schematic, clean-clone CI run
       of 79acf50). The tree's lanes reach the 4:1 inputs with no error at both points, so the loss
       is in the output path. The stretch row eye_height_wire2 misses with the same figures.
   * - Top boost code with doubled wire loads (boost_high_wire2, stretch, at least 4 dB)
     - Printed, missed at ss with 1.217 dB and at ss_cold with 3.856 dB (driver bench through the
       4:1 mux, schematic, clean-clone CI run of 79acf50). The 1010 at the mux output keeps 58.84% of
       its long-run swing at ss with wire = 2, and code 0 is -2.674 dB there. It stands in
       signoff/pending as the project's item boost_high_wire2_slow.
   * - Boost with the passives 15% low at ss (boost_high_fast_passives, boost_high_high_supply_fast_passives, at least 4 dB)
     - Open, in signoff/pending. Code 7 reads 2.202 dB at 0.665 V and 3.132 dB at 0.735 V through
       the 4:1 mux (driver bench, schematic, clean-clone CI run of 79acf50). Every CML swing is 15%
       smaller there while the tails hold their currents. Four recorded variants reached at most
       2.312 dB, and tail currents that follow the load resistors are the mend.
   * - Level after a 1010 burst (burst_level_move, at most 0.1%)
     - Open, in signoff/pending. 0.3411% at ss_cold and 0.09956% at ss, in the run with a
       full-scale trim at code 7 (driver bench through the 4:1 mux, schematic, clean-clone CI run
       of 79acf50). The slices' gate common mode recovers over nanoseconds through its 10 kΩ taps.
       Three recorded variants did not mend it at both corners.
   * - Energy of the re-sized output path (energy_project, at most 0.80 pJ/bit)
     - Open, in signoff/pending. 0.9539 pJ/bit at tt at code 7 (lane bench, schematic, clean-clone
       CI run of 79acf50), of which the 300-fin mux tail takes 1.72 mW against 1.38 mW with 222
       fins. The switch pair stays at 1050 fins, because smaller pairs left code 0 without a window
       between ss with fast passives and ff or the tail margin under 80 mV (design failures, Smaller
       switch pair left code 0 without a window), so the pre-driver still drives about the old load.
   * - Best boost code at the top of the range (boost_range_top_code)
     - Open, in signoff/pending as the project's own item. Training keeps code 7 at every corner,
       and the score still rises from code 6 to code 7 by 18.33 mV at tt (model, clean-clone CI run
       of 79acf50), so the boost range ends below the best code. Code 0 at 0 dB or less at ff and
       seven steps of at most 0.8 dB leave code 7 at 5.10 dB at tt.
   * - Clock bench at the crossings that vary the passives (crossings_clock_passives)
     - Open, in signoff/pending, with a tool reason: signoff sim refuses --at cscale for the clock
       deck, whose own text names no capacitor although its cells' capacitors scale with cscale.
       The clock runs of make crossings at crossings 2 and 4 to 8 scale only the resistors.
   * - Offset bench at ss and ss_cold with wire = 2 (offset_wire2_slow)
     - Open, in signoff/pending. The bench stopped with "comparator output changed during the reset
       half" (make wire on bb603c6, and at ss on b9b404a), so those two points had no offset
       figures. The offset bench runs to its end at every locked corner with wire = 1.
   * - Divider releases beyond div2's own failure point (tree_release_margin)
     - Open, in signoff/pending as the project's own item. The release rows still hold raw
       separations at half the supply, 33.9 ps or more (first release's hold at ss with wire = 2,
       tree bench, schematic, clean-clone CI run of 70403c0), because div2's reset capture has no
       push-out characterisation yet.
   * - Offset after trim (offset_after_trim, at most 5 mV)
     - Closed. 2.461 mV at tt, 2.995 mV at ss, 3.341 mV at ss_cold and 1.850 mV at ff in the
       worst-sign draws (offset bench, schematic, clean-clone CI run of bb7865e), against 6.579,
       5.349, 5.343 and 8.843 mV on the earlier output stage (clean-clone CI run of e7e5f24). The
       trim in mission (REFINE) is still to be built, since the balanced trim cannot see the
       mission term.
   * - Boost at the crossings (boost_low_fast_passives, boost_low_ff_hot, boost_step_max_ff_hot)
     - Closed. -0.03851 dB at ss_cold with the passives 15% low, -0.0693 dB and 0.7017 dB at ff,
       0.665 V and 80 °C with them low (driver bench through the 4:1 mux, schematic, clean-clone CI
       run of 79acf50), against +0.4043, +0.1929 and 0.8284 dB with the always-on base slice and the
       resistor-fed slice bias (clean-clone CI run of e7e5f24, on an ideal source).
   * - The model at code 7 (model_code7_gap)
     - Closed. With edges after lone pulses the model read code 7 25 to 30% under the lane at ss and
       ss_cold and trained lower codes. Its short-run edges are now fitted over a seeded random
       record, and model_agreement_code7 reads 0.06, 2.39, 0.72 and 1.72% at tt, ss, ss_cold and ff
       (lane_code7 bench, model against schematic, clean-clone CI run of 79acf50).
   * - Faults predrv_load_slip and boost_slice_crossed
     - Closed. Both are caught in the clean-clone CI run of bb7865e, predrv_load_slip by
       model_eye_height (37.478 mVppd at ss) and boost_slice_crossed by boost_step_min
       (-0.8576 dB at ss_cold).
   * - Estimated eye at 1e-12 (eye_1e12, stretch, at least 100 mVppd)
     - Met at every corner, by the least at ss with 113.23 mVppd (model, clean-clone CI run of
       79acf50), where the earlier output stage read 72.901 mVppd.
   * - Crossed corners
     - ``make crossings`` on 511163b misses the offset after trim at crossings 6 and 8 (7.78 and
       7.10 mV, ss at 80 °C with fast passives), code 7 at the same crossings (2.20 and 3.13 dB) and
       the handover spacing with offsets at every crossing (2.72 to 5.22 ps). The lane at crossing 4
       carries every bit (see `Crossed corners`_).
   * - Slices at the crossings with slow passives (slice_saturation_slow_passives)
     - Open, in signoff/pending as the project's own item. The slice on the low pad leaves
       saturation at code 7 by 26.0, 12.9 and 3.2 mV at crossings 2, 5 and 7 (driver bench through
       the 4:1 mux, schematic, make crossings on 511163b), where no row judges it.
   * - Continuous and stepped trim at tt
     - ``make cosim`` was last run on commit bcc3cad, before the junctions and contacts, and not
       run again.
   * - Bench cost
     - The offset bench took 313.0 to 335.2 CPU seconds a corner, the flow bench 1033.1 CPU
       seconds on eight threads and the model stage 186.4 to 193.8 CPU seconds in the model bench
       (clean-clone CI run of bb7865e, on a machine about 1.75 times as fast as that of the CI run
       of 92b212e, going by the transistor lane deck at tt). The clean-clone CI run of 4a2f2f3 took
       31.4 minutes on 8 cores, with the transistor lane deck at tt at 185.7 CPU seconds, against
       the 30 that the specification aims at (that of 79acf50 took 68.2 minutes with the deck at
       359.3 CPU seconds, on a slower or busier machine); each driver run through the 4:1 mux takes about 11
       CPU minutes, three times the ideal source's.
   * - IBIS-AMI view
     - Follows later.

Release state
-------------

No release run (``signoff run signoff/ustro.toml --release``) was made of this design, so it is
not signed off. The first whole sign-off run on commit 63b431e, without ``--release`` in a clean
clone, ended SIGNOFF FAIL, and its CI run exited with status 1. The model stage's level
check, since removed, stopped the lane and model benches at ss, and the fault check was stopped
before it ended:

- The lock check passed, 2 of 2.
- The specification check passed 38 of 50 items in 2304 s and ended in error. Seven rows gave no
  value at ss, because the level check stopped the lane and model benches there: prbs_corners,
  prbs_bits_corners, eye_height, eye_width, model_agreement, model_eye_height and training_time.
  Five rows missed and stood open on the pending list: handover_spacing_mismatch (3.768 ps at ss),
  offset_after_trim (8.57 mV at ff), boost_low_fast_passives (0.3425 dB at ss_cold with the
  passives 15% low), boost_low_ff_hot (0.1394 dB) and boost_step_max_ff_hot (0.8354 dB).
- The fault check was cut short, because its boost_slice_crossed and chopper_cross_on_padp runs
  were stopped before they ended, so it gives no verdict on those faults. Of its other items,
  logic_swap_not_inverted and flow_derate_left_out were caught, by logic_failures (14 cases) and
  flow_derate (0%), and predrv_load_slip failed, because model_eye_height had no value at ss
  without the fault.
- The verdict line read ``SIGNOFF FAIL ustro (not signed off): 1 passed; failed: spec, faults; not
  applicable: logic, liberty, arcs, reference, rebuilt, goals``.

The level check was then removed, and the lane and model benches were rerun at every corner with
signoff sim on the cells of 63b431e with 20-UI model runs. Those reruns gave every lane and model
row a value. Their figures stand in this datasheet only where no later run repeats them (the lane
at tt and ff with wire = 2). They are runs of single benches, so they gave no verdict.

After those runs, what stood open in signoff/pending was handover_spacing_mismatch,
offset_after_trim, the fault chopper_cross_on_padp, boost_low_fast_passives, boost_low_ff_hot,
boost_step_max_ff_hot, model_step_levels_unsettled and model_agreement. The handover and offset
rows gave their figures from the sign-off runs of 43a03ac and 63b431e, the boost rows from runs on
the cells of 63b431e, model_agreement from the lane and model reruns and
model_step_levels_unsettled from the sign-off run of 43a03ac and the first sign-off run of 63b431e,
and the fault gave its reason.

The clean-clone CI run of 87a13f5 later ended SIGNOFF OPEN. Its specification check passed 88 of
97 items, its nine misses all on the pending list, and its fault check passed 5 of 5. In that run
model_agreement was met at every corner, and model_step_levels_unsettled, model_agreement and the
fault chopper_cross_on_padp had left signoff/pending. Without
``--release`` a failure that stands on the pending list leaves the verdict at SIGNOFF OPEN, and a
release run allows no open item.

The clean-clone CI run of e7e5f24 ended ``SIGNOFF FAIL ustro (not signed
off): 1 passed; failed: faults; open: spec``. Its specification check passed 94 of 99 items, and
its five misses (handover_spacing_mismatch, offset_after_trim, boost_low_fast_passives,
boost_low_ff_hot and boost_step_max_ff_hot) all stand on the pending list. Its fault check passed 4
of 5. The fault chopper_cross_on_padp failed, because the chopper bench's settling check stopped
every run with the fault in. That check now judges the crossed difference against the pad
difference.

The clean-clone CI run of a74b36b ended ``SIGNOFF OPEN ustro (not signed
off): 2 passed; open: spec`` and exited with status 0 after 49.5 minutes on 8 cores. Its
specification check passed 94 of 99 items in 2215 s, with the same five misses, all on the
pending list, and every row figure as in the run of e7e5f24 except the tree's, which moved by
0.12 ps at most with the tree bench at 2 ps steps. Its fault check passed 5 of 5 in 671 s, and
chopper_cross_on_padp was caught by chopper_crossed_gain.

The clean-clone CI run of 2f6c8c4 ended ``SIGNOFF OPEN ustro (not signed
off): 2 passed; open: spec`` and exited with status 0 after 44.7 minutes on 8 cores. Its
specification check passed 94 of 99 items in 1940 s, with the same five misses, all on the
pending list. With the clock bench at 1 ps and the tree, model step and offset headroom runs at
3 ps ceilings, the model's eye rows moved by up to 0.8 mV, the tree's margins by up to 0.26 ps
and the trim tail margin by 0.3 mV against the run of e7e5f24, and no row changed its verdict.
Its fault check passed 5 of 5 in 705 s.

The clean-clone CI run of bb7865e, with the 222-fin mux tail and the driver bench on an ideal
source, ended ``SIGNOFF OPEN ustro (not signed off): 2 passed; open: spec`` and exited with status 0
after 25.3 minutes on 8 cores, with an empty HOME. Its specification check passed 108 of 112 items in 1208 s. Its four misses
(handover_spacing_mismatch, prbs_errors_wire2, eye_height_wire2_project and energy_project) all
stand on the pending list. Its fault check passed 5 of 5 in 293 s.

The clean-clone CI run of 79acf50, the current design, ended ``SIGNOFF OPEN ustro (not signed
off): 2 passed; open: spec`` and exited with status 0 after 68.2 minutes on 8 cores, with an empty
HOME. Its specification check passed 105 of 112 items in 3288 s. Its seven misses
(handover_spacing_mismatch, prbs_errors_wire2, eye_height_wire2_project, energy_project,
burst_level_move, boost_high_fast_passives and boost_high_high_supply_fast_passives) all stand on
the pending list. Its fault check passed 5 of 5 in 775 s. The driver bench's time-out went from 30
to 90 minutes after that run, for make wire and make crossings, which run their driver runs two at
a time, each with its variants side by side.

The clean-clone CI run of 4a2f2f3, whose circuits and benches are those of 79acf50 with that
time-out, ended ``SIGNOFF OPEN ustro (not signed off): 2 passed; open: spec`` and exited with
status 0 after 31.4 minutes on 8 cores, with an empty HOME. Its specification check passed 105 of
112 items in 1558 s, with the same seven misses at the same figures, and its fault check passed 5
of 5 in 312 s.

Views and sources
-----------------

An IBIS-AMI view of the lane will follow later. The figures in this datasheet come from schematic
simulation in ngspice with estimated wire loads and junction areas, from the NumPy lane model, from
the channel model of the trace, and from the routed logic of the kit's stock OpenROAD flow. Every
transistor is an instance of one NMOS or PMOS primitive (cells/parasitics.inc), which carries its
own junctions and a per-fin estimate of its contacts and local interconnect taken from the kit's
extracted INVx1_ASAP7_75t_L. The cells were converted to the primitives from hand-written contact
sums on every net, and the conversion was checked on its own against a sign-off run of b9b404a on
the same machine: every row figure that both runs gave agreed within 0.5% (boost within 0.0001 dB,
model agreement at tt 2.19 against 2.18%), and the tree, clock, chopper and drain rows were the
same to every printed digit (sign-off run of f21dc8d, and signoff sim of the driver, offset, lane
and model benches on 729fcf7 and of the lane at ff on 6098cc7, schematic). The lane at ff needed the sparse solver for its
operating point (Design failures, Lane operating point at ff after the device primitives). No
analog layout is drawn on ASAP7, so no figure
is from an extracted layout. Each figure names the bench or run it comes from and whether it is the
model's or the schematic's.
