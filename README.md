# USTRO

USTRO is a 25 Gb/s NRZ transmitter for the electrical side of an optical module. It serialises a
32-bit word at 781.25 MHz onto differential pads that drive an electro-absorption modulator through
the package trace. It is a pre-layout design in hand-written SPICE on the ASAP7 LVT FinFET models,
at 0.7 V (±5%) over -20 to 80 °C, simulated in ngspice.

The output stage is a 50 Ω back-terminated CML driver with a capacitive-coupled current amplifier
in parallel (A GaAs PHEMT Laser/Modulator Driver for 24 Gb/s Optical Transmitters, section 3.3).
On each transition its coupling capacitors inject extra current into the pads, which sharpens the
edge, and its boost is set in eight thermometer codes.

```
 d[15:0] 1.5625 Gb/s ─► tree16to4 ─ lane[3:0] 6.25 Gb/s ─► mux4_cml ─► predrv_cml ─► driver_cml ─┬─► padp/padn ─► trace ─► modulator
 (kit flops on clk1g56)  16:8, 8:4, retime ▲                ▲ sel[3:0]      ▲ bal     boost_cc ───┤   150 fF each   5 dB    50 Ω ‖ 100 fF
                                           │                │                         trim_dac ───┘                 at 12.5 GHz
   clkword, clk1g56 ◄── div2 ×3 ◄── ck0/90/180/270 (rail to rail, 6.25 GHz) ──► ckbuf_cml ×4
```

## Results

The figures below are from one whole sign-off run (`signoff run signoff/ustro.toml`, the
configuration at this commit), read from its benches' logs. They come from transistor-level
schematics with estimated wire loads. Nothing is drawn on ASAP7, so no figure is from an extracted
layout. The channel figures come from the model (`python3 -m ustro.channel`). The lane runs with the
boost code fixed at 7 until boost training exists. Code 7 gave the widest eye at ss and ss_cold in
design runs at codes 3, 5 and 7 (118, 145 and 175 mV at ss).

### Lane bench (schematic, PRBS7, 80 start-up bits, then every settled bit compared)

| Corner | Errors | Bits compared | Eye height (mVppd) | Eye width (UI) | Energy (pJ/bit) | Latency (UI) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 130 | 252.7 | 0.875 | 0.669 | 47 | 261 |
| ss (80 °C) | 0 | 130 | 181.9 | 0.900 | 0.542 | 47 | 256 |
| ss_cold (-20 °C) | 0 | 130 | 197.1 | 0.875 | 0.546 | 47 | 261 |
| ff (-20 °C) | 0 | 130 | 293.7 | 0.875 | 0.778 | 47 | 269 |
| ss, wire loads doubled | 0 | 130 | 180.9 | 0.900 | 0.543 | 47 | 246 |
| ss_cold, wire loads doubled | 0 | 130 | 196.0 | 0.875 | 0.547 | 47 | 258 |

Energy counts every current that the lane draws from vdd over the settled bits, the modulator's
termination and the bias reference included. The bench's phase sources and the kit flops that stand
in for the logic's output register are fed separately and are not counted.

A 130-bit run proves no low error rate, and ngspice adds no device noise in a transient, so the
error count says only that these bits arrived. The eye of the tt run is in
[doc/plots/eye_tt.png](doc/plots/eye_tt.png).

### Driver bench (schematic, 150 fF pads into 50 Ω lines to vdd)

| Figure | ss | ss_cold | Limit |
|---|---|---|---|
| Boost at code 0 (dB) | -0.30 | -0.24 | at most 0 |
| Boost at code 7 (dB) | 4.25 | 4.57 | at least 4 |
| Largest and smallest step (dB) | 0.66 and 0.64 | 0.77 and 0.65 | at most 0.8, at least 0.05 |
| Boost at code 7, wire loads doubled (dB) | 4.24 | 4.56 | at least 4 (printed) |
| Long-run swing at the pads (mVppd) | 349 | 356 | |
| Lowest pad at code 7 (V) | 0.372 | 0.358 | plan 0.33 |
| Lowest pad at code 7, trim at full scale (V) | 0.292 | 0.270 | plan 0.33, open |
| Driver tail above saturation at code 7 (mV) | 29 | 52 | plan 80, open |
| 1010 swing at the driver gates, code 0 and 7 (mVppd) | 563, 562 | 606, 604 | |
| Pad-node capacitance (fF) | 195 | 194 | |

The boost curve at ss is in [doc/plots/boost_ss.png](doc/plots/boost_ss.png).

### Clock, tree and channel

| Figure | Value | Source |
|---|---|---|
| 4:1 handovers at tt (ps within the 160 ps period) | 59.6, 99.6, 139.6, 19.6 | clock bench, schematic |
| Worst handover spacing error, matched | 0.002 ps (every corner) | clock bench, schematic |
| Worst handover spacing error, worst-sign and seeded 20 mV pair offsets | 2.98 ps at ss (limit 1.5 ps, open) | clock bench, schematic |
| Adjacent select overlap at tt | 7.5 ps | clock bench, schematic |
| Tree lane bits checked and errors | 80 and 0 at every corner | tree bench, schematic |
| Tree lane margin to its 4:1 window | 37.6 ps or more (limit 15 ps) | tree bench, schematic |
| Trace loss at 12.5 GHz, line alone | 5.00 dB | model |
| Trace loss at 12.5 GHz with pads and modulator | 5.55 dB | model |

The specification puts the loss with pads and modulator at about 7 dB. The project's trace with the
stated 150 fF pads and the 50 Ω and 100 fF modulator gives 5.55 dB from a 50 Ω source, so the lane
sees less loss than the specification's round figure. The channel plot is
[doc/plots/channel_loss.png](doc/plots/channel_loss.png).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, which judges
every row of the specification from the project's own benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows and parts listed
in [signoff/pending](signoff/pending) are not met or not built yet. CI prints that list on every run.

## Running it

On a fresh machine with ngspice 45, ASAP7 under `$PDK_ROOT` and `signoff` on the path:

```
make lane     # the whole transistor lane at tt, PRBS7 through pads, trace and modulator
make test     # the unit tests of the measurement code, the channel and the netlist generator
```

`make lane` prints the figures of the lane bench at tt (errors, bits compared, eye, energy,
latency and CPU time). Other benches run the same way at any corner, for example
`make driver CORNER=ss` or `make clock CORNER=ff`. `make signoff` is the whole sign-off run that CI
makes, and `make plots` then copies its eye at tt and boost at ss to doc/plots and redraws the
channel plot.

Python 3.11 with NumPy, SciPy, scikit-rf and Matplotlib is needed (requirements.txt); `make deps`
installs them.

## Lane ports (tx_lane)

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 0.7 V | one supply for every analog and CMOS block |
| iref | input | 50 µA into the IP | bias reference |
| ck0, ck90, ck180, ck270 | input | rail to rail, 6.25 GHz | quadrature phases |
| rstb | input | CMOS | module reset, releases the dividers stage by stage |
| d[15:0] | input | CMOS, 1.5625 Gb/s | launched on the rising edge of clk1g56, bit 0 is sent first |
| clk1g56, clkword | output | CMOS | 1.5625 GHz and 781.25 MHz to the logic |
| b0 to b6 | input | CMOS, thermometer | boost code |
| trim_sign, m0 to m6 | input | CMOS | trim code, 50 µA a step |
| bal | input | CMOS | holds the driver's inputs equal and turns its tail off during trim |
| padp, padn | output | CML | to the package trace, bit 1 makes padp higher than padn |

Trim polarity is fixed here for the circuit, the logic and every bench. trim_sign = 1 sinks the DAC
current from padp, so it pulls padp down, and trim_sign = 0 sinks it from padn. When the comparator
is added, cmp_out = 1 with swap low will mean padp is above padn, so the trim loop must answer
cmp_out = 1 by moving the code toward trim_sign = 1. The comparator ports (swap, cmp_clk, cmp_out)
join tx_lane with the comparator.

The 32:16 stage in the logic must take its half-word select from a toggle launched in the clkword
domain and sampled on clk1g56, not from reset, so that bits 0 to 15 always leave first whatever the
parity of the first clkword edge.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, first-cut transistors with the reason for each size |
| lane/ | the levels above the cells, tree16to4 and tx_lane |
| channel/ | the generated trace netlist (do not edit, `make channel` writes it) |
| benches/ | the lane, driver and clock benches |
| ustro/ | the channel model, the measurement code and small ngspice helpers |
| tests/ | unit tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
