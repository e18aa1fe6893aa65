Design review
=============

This table keeps the faults found in the lane plan before design work, each worked through as a
concrete failing case (DR1 to DR9), the cases of a second reading of the plan (R1 to R3), the
faults found when the plan was revised after the first lane (DR10 to DR13), and the findings of a
review of the built lane (DR14 to DR19), of the plan for calibration in mission (DR20 to DR23), and
of the lane with every wire load doubled (DR24 to DR28), of the retimed tree and the output
path at doubled wire loads (DR29 to DR32), and of the boost through the 4:1 mux (DR33).
The calibration plan was worked through case by case by a reading that had no part in writing it,
which also gave the second case under DR16. Each row gives the failing case, its severity, the fix,
and the test or run that covers it. Where that part is not built yet, the row says so and names
the part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 10 mA of main current the boosted low pad at ss falls to about 0.20 V, so the tail and
       the on switch leave saturation exactly at the 1010 bit centres.
     - serious
     - The driver is sized at its boosted peak (main current near 6.5 mA), so the lowest pad stays at
       0.33 V or more at code 7 at ss, trim current included.
     - ``driver`` bench at ss and ss_cold: lowest pad and tail margin at every code, and at code 7
       with the trim DAC at full scale. The first cut keeps the pad at 0.37 V at code 7 at ss but
       left the tail only 29 mV above saturation. The tail now has its own low-density mirror
       (margin 131 mV at ss in the driver bench). ``offset`` bench at ss and ss_cold: each draw's
       trimmed code at code 7, rows trim_tail_margin and trim_pad_low. Full-scale trim still takes
       the pad to 0.29 V at ss in the driver bench, which stays a printed design figure.
   * - DR2
     - With bal high and the tail on, the trim nulls the driver pair's balanced offset, which mission
       mode never sees, and leaves about 77 mV at the modulator.
     - serious
     - bal turns the driver's tail off, and the row is judged on the mission offset.
     - ``offset`` bench at every corner (``make offset``): the balanced and the mission offset
       after trim for every draw, row offset_after_trim on the mission figure.
   * - DR3
     - The DAC range left out the comparator's own offset, so one chopped search clamps at ff.
     - serious
     - Seven magnitude bits of 50 µA (6.35 mA, about ±146 mV at ff). A clamped search sets trim_fail
       and is never averaged.
     - ``logic`` bench (``make logic``), cases worst_sign_low and worst_sign_high (pad and comparator
       offsets adding in either search must reach MISSION within one LSB) and pad_out_of_range (FAIL
       with cause 2 and trim_fail set, row logic_calibration_failure). ``offset`` bench at every
       corner: four worst-sign draws in which the comparator's offset adds to the pad offset in one
       search or the other, with both trip codes, the comparator's code and the trim_fail count
       printed.
   * - DR4
     - Code 0 was counted as 0 dB. At ss the pad pole and drain capacitance put it near -0.3 to
       -0.85 dB, which leaves the slice gain a window of about ±7%.
     - serious
     - Slices weighted from the measured code-0 level, drain capacitance kept off the pad node.
     - ``driver`` bench at ss and ss_cold: boost at all eight codes and the pad-node capacitance.
   * - DR5
     - An offset trim run as the logic runs it costs about 24 CPU minutes a draw.
     - serious
     - Votes and the cmp_clk divider are registers. The transistor bench runs one vote at the word
       clock, and the before-trim figure comes from an operating point.
     - Votes and divider are registers (TRIM_CONFIG). ``logic`` bench case offset_bench_setting runs
       one vote at a divider of two. The ``offset`` bench steps the trim (one short comparator
       transient per decision) and prints CPU seconds per draw (30 to 45 s) and per corner.
   * - DR6
     - Forty bits of start-up is shorter than the lane's latency, so start-up bits would be counted.
     - moderate
     - 80 bits of start-up, latency found by correlation with PRBS7, only settled bits counted. Kit
       flops from the CDL netlist.
     - ``lane`` bench prints latency, bits compared and CPU time. ``tests/test_measure.py`` cuts a run
       20 bits short and expects fewer than 127 bits.
   * - DR7
     - A 2 mA pre-driver last stage into the driver gates and the coupling capacitors passes only a
       third of the swing to a 1010 bit centre at ss.
     - moderate
     - The pre-driver's last stage runs about 4 mA into about 75 Ω, and the driver is a third
       smaller.
     - ``driver`` bench at ss and ss_cold: 1010 amplitude at the driver gates at codes 0 and 7
       (563 and 562 mVppd at ss). The pre-driver needed 8.3 mA rather than 5 mA to get there.
   * - DR8
     - The logic supervises the clock it runs on, so a synchronous reset never acts and a dead clock
       hangs the firmware.
     - moderate
     - Asynchronous reset with synchronised release in each domain, a free-running clkword counter,
       and firmware waits bounded in polls.
     - ``logic`` bench: the Icarus reset test with both clocks stopped during reset
       (row logic_reset_unknowns), and cases clock_stops_in_trim and clock_stops_in_training, where
       the firmware reports a dead clkword within its poll bound.
   * - DR9
     - A 40 ± 1.5 ps select-width figure rejects a working clock buffer, because adjacent selects
       overlap by a few ps while the handovers stay on time.
     - moderate
     - The clock blocks are judged on the four handover crossings of adjacent selects.
     - ``clock`` bench (``make clock``), row handover_spacing: four handover instants and the
       overlap at every corner.
   * - R1
     - Only the offset bench applies the stated ±20 mV per pair device. At worst signs a handover can
       move by about 2.3 ps, against a 1.5 ps budget, and the lane and the model never see it.
     - serious
     - The clock buffers and the mux selects are characterised with worst-sign and seeded offsets.
     - ``clock`` bench, row handover_spacing_mismatch, at every corner. It is missed today
       (2.66 ps at tt) and stands in the pending list. The ``model`` and ``lane`` benches run the
       same clock cases at their corner, and the model's own eye rows and training scores use the
       case with the largest handover spacing error.
   * - R2
     - The port table did not say which pad trim_sign = 1 pulls down, so the circuit and the logic
       could take opposite signs and every trim would end at the range limit.
     - serious
     - Both polarities are defined in the port table of the lane (README). The offset bench feeds
       the transistor comparator's decisions, through the chopper, to the trim loop RTL.
     - ``offset`` bench: trim_loop (Verilator) makes every decision of all three searches from the
       transistor comparator, and every draw must end with a small mission offset and no
       trim_fail. ``make cosim`` runs one whole trim continuously at tt with the RTL inside ngspice.
   * - R3
     - Nothing ties the 32:16 half-word order to the phase of clkword, so a word could leave as bits
       16 to 31 and then 0 to 15.
     - moderate
     - The half select comes from a toggle launched in the clkword domain and sampled on clk1g56,
       not from reset. The logic bench runs with both clock start parities.
     - ``logic`` bench, cases word_order_parity0 and word_order_parity1 (Verilator) and the Icarus
       reset testbench's word-order checks at both parities.
   * - DR10
     - At ff with a 20 mV pad offset and a 60 mV comparator offset, the two chopped trip codes lie
       near +82 and -34. With the MSB source 20% low the mean code leaves 7.6 mV.
     - serious
     - The chopper gets a third position with both comparator inputs on one pad, and the comparator
       is nulled by its own trim (sign and five bits) before the two pad searches.
     - ``logic`` bench case dac_msb_low (MSB 20% low, residual within one LSB). ``offset`` bench
       worst-sign draws with the MSB source weak and the others strong, and the reverse, at every
       corner.
   * - DR11
     - With cmp_clk equal to the word clock, every vote judges the code before the one just applied,
       so a trip at 40 ends at 64.
     - serious
     - The cmp_clk divider is two at least. A trial code is applied on one cmp_clk edge and voted a
       whole period later.
     - ``logic`` bench: the plant answers only for the code applied during the whole preceding
       cmp_clk period, so every case checks it, and offset_bench_setting runs one vote at a divider
       of two. The Icarus trim testbench checks that each decision takes votes + 1 periods. The
       ``offset`` bench runs the RTL's own timing, and ``make cosim`` shows at tt that every
       counted sample comes one cmp_clk period after its code, with the pads settled to 0.02 mV.
   * - DR12
     - The plant's pad offset did not depend on the boost code and its comparator was noiseless, so
       a skipped RETRIM or a vote that keeps only the last answer would pass.
     - serious
     - The plant's pad offset moves with the boost code (ten LSB or more from code 0 to 7), and one
       case gives the comparator seeded noise of about one LSB rms.
     - ``logic`` bench case noisy_votes8 (final code must follow the trained code after RETRIM) and
       the noise sweep over 16 seeds at eight votes, which prints the one-vote figure beside it.
   * - DR13
     - With the driver pair at +20 and -20 mV, the tail node sits 40 mV lower in one state, and the
       tail current difference moves the mission mean. The trim can't see it, because the tail is
       off during trim.
     - serious
     - Keep the driver's term small by design (the tail well above saturation), measure it at ss with
       the pair at its worst sign, and carry it in the offset budget.
     - ``offset`` bench at every corner: two operating points with the driver pair at ±20 mV
       (driver_term), and every worst-sign draw is read with the driver pair at both signs, since
       the trim can't see it. The tail's own mirror and 1100-fin switches keep the term at
       1.0 to 1.2 mV (1.23 mV at ss).
   * - DR14
     - No device has junction or contact capacitance, which the specification asks for. The kit's
       model cards and our instances leave ASEJ, ADEJ, PSEJ and PDEJ at zero, so every drain carries
       only its gate overlap (about 0.011 fF a fin). With a conservative 0.025 fF a fin added to
       each pad (54 fF), code 7 at ss reads 3.968 dB, under the 4 dB row, and code 0 reads
       -0.50 dB.
     - serious
     - Every instance carries junction areas and perimeters from its fins and a stated geometry,
       and each cell adds a per-fin contact estimate taken from the kit's extracted standard cells.
       Drain fins on the pads are cut where they buy nothing.
     - ``drain`` bench (benches/drain.sp): an AC run of a 100-fin NMOS drain prints its junction,
       overlap and contact parts, and a project row fails when the junction part is missing.
       ``driver`` bench: the pad-node capacitance from an AC run of the output stage. Every row of
       the whole sign-off run of commit 43a03ac runs with the parasitics in.
   * - DR15
     - The worst-sign draws end with balanced residuals under 0.85 mV, but their mission offsets are
       3.8 to 4.6 mV at the locked corners (4.61 mV at tt against the 5 mV row) and 5.3 to 7.9 mV
       at four crossings. In mission the slice on the low pad is in triode and the DAC switch has
       less drain voltage, so the pads answer the DAC with 0.88 and the slice mismatch with 0.82 of
       their balanced response, and the driver pair adds about 1 mV.
     - serious
     - The balanced trim stays as specified. REFINE then corrects the pad code with the driver
       running a DC-balanced pattern, sensed through an RC filter on the pads.
     - Not built yet. REFINE and the pad tap's sense_rc will cover it, with the ``offset`` bench's
       refined draws printing the balanced-only and the refined mission offset of every draw at the
       locked corners and at the crossings with the largest misses.
   * - DR16
     - The largest comparator code in CI is 25, 23, 27 and 29 of 31 at tt, ss, ss_cold and ff. At
       ss, 0.665 V and -20 °C with the passives 15% low, and at ss_cold with doubled wire loads, two
       worst-sign draws reach code 31, set trim_fail and keep 33 to 35 mV, so the lane goes to FAIL.
       The trim's weight follows the integrating capacitors and the bank's drain nodes, which DR14
       loads further. In the second case the calibration plan puts the comparator on the 4:1 tap
       near 0.53 V of common mode, where neither its offset nor the trim's reach is known.
     - serious
     - The comparator's trim reaches 1.3 times its worst-sign offset at every CI corner and
       crossing, at wire = 2 and at each tap's common mode, with a weight set by a ratio of like
       parts or a wider range.
     - The comparator's trim bank now has a switched copy of its drain nodes on the other side, so
       its weight is a ratio of fins, and an 11-fin input pair. The ``offset`` bench prints the
       largest comparator code (cmp_code_max): 16, 16, 18 and 16 of 31 at tt, ss, ss_cold and ff in
       signoff sim runs of commit 964c950, with no trim_fail. Design runs of the comparator alone
       reach 1.52 times the worst-sign offset at ss_cold with doubled wire loads and 1.54 times with
       passives 15% low. The 4:1 tap's common mode and the crossing rows come with REFINE and are
       not built yet.
   * - DR17
     - In the lane ck0 also clocks the dividers and five retime flops, and ck180 clocks three, so
       ck0 carries about 175 fins against 129 on ck90 behind the bench's 100 Ω. ck0 then lags by
       0.3 to 0.5 ps and two handovers move by 0.2 to 0.5 ps. The clock bench loads every phase
       alike, so its matched spacing error reads zero.
     - moderate
     - The clock pins of the tree and the dividers take their phases through local buffers, and the
       clock bench loads each phase as the lane does.
     - Four ckbuf_cmos cells inside tree16to4, one a phase, drive every clock pin of the tree and
       the dividers, so each phase pin carries two ckbuf_cml inputs and one ckbuf_cmos input
       (23.2 fF at tt, the same on all four). The ``clock`` bench puts the same buffers on its
       phases, clocks the tree's own output flops from them and prints the four matched handover
       instants and each phase's delay, equal to 0.001 ps at every corner (signoff sim of the
       clock bench on a9c02e4). With the old hook-up, ck0 came 0.48 ps late and the matched error
       read 0.41 ps in a one-case design run at tt on the clock deck of d7b76bc.
   * - DR18
     - At ss, 0.665 V and 80 °C with the passives 15% low, code 7 gives 3.97 dB, and at two
       crossings code 0 rises above 0 dB, because every time constant in boost_cc and the
       pre-driver moves with R and C together. Training picks code 7 at every corner while the score
       still rises from 6 to 7, so the optimum lies past the top code and the reach is spent there.
     - moderate, serious with DR14
     - The ladder is re-centred over the crossings with DR14's loads in place, with a smaller or
       tracking base slice and a longer coupling time constant or larger top slices.
     - ``driver`` bench project rows boost_low, boost_high, boost_step_max and boost_step_min at
       five crossings through ``at`` overrides: ss with resistors and capacitors 15% low, ss_cold
       with both 15% low, ff at 0.665 V and 80 °C with both 15% low, ss_cold at 0.735 V, and ss at
       0.735 V with both 15% low. The ``model`` bench prints the slope of the training score at the
       top code. ``make crossings`` runs each block's shortest bench at eight crossings, and its run
       on a42d3d0 (before the changes below) is tabled in the datasheet. The driver bench now reads
       settled runs and prints its settling, the slice tails sit on their own resistor-fed bias, and
       the ladder grows 10% a slice. In the sign-off run of 63b431e the locked rows hold at ss and
       ss_cold (largest step 0.754 dB), and so do the rows at ss_cold with 0.735 V (0.781 dB) and at
       ss with fast passives (code 7 at 4.078 dB). Code 0 at ss_cold with fast passives (+0.342 dB)
       and at ff, 0.665 V, 80 °C with them (+0.139 dB, first step 0.835 dB) still miss and stand in
       signoff/pending. Training picks code 6 at ff and code 7 elsewhere, and the score still rises
       at the top code at tt (6.5 mV, lane and model reruns).
   * - DR19
     - The lane bench splits power by supply pin, and the boost slices sink their tail current from
       the pads, whose pull-ups sit in the driver and the modulator. At ss the table books 0.05 µW
       to boost while the slices draw several mA at code 7.
     - moderate
     - Each block is booked by the current that its tails sink.
     - ``lane`` bench power by block: each CML block is booked by the current its tails sink,
       through a sense source on its vss pin, at the trained code in the sign-off run of commit
       43a03ac. A design run of the lane bench at tt with ``--boost-code 0`` on commit 31033e3,
       before the ladder was re-centred, booked 68 µW to boost against 3849 µW at code 7, which is
       the slices' 5.40 mA times vdd.
   * - DR20
     - One step of select trim k widens lane k by one unit and narrows both neighbours by half a
       unit, so every null depends on every trim. From one handover 1.5 ps late, nulling 1100, 0110
       and 1010 in turn with trims 0, 1 and 2 cycles forever with 0.75 ps left. Every other
       assignment of one trim to each null cycles or runs to a range end.
     - serious
     - The knob of each null is a pair of trims stepped together (0 and 1 for 1100, 1 and 2 for
       0110, 0 and 2 for 1010, trim 3 held at zero), which moves that null alone. WIDTH runs two
       passes, and a search that ends at a range end sets width_fail and leaves the trims at zero.
     - Not built yet. The WIDTH calibration with paired trims will cover it, with a ``logic`` bench
       case whose plant maps the trims to handovers by the half-step rule and must end within
       0.5 ps inside its time-out, from one handover 1.5 ps late and from the clock bench's
       worst-sign case. A short deck will print how far each handover moves for one step of one
       trim.
   * - DR21
     - With τ near 10 ns and one vote at a cmp_clk divider of two, each decision comes 2.56 ns after
       its trial code, when the tap has covered 23% of the step. At ss the worst-sign draw's two
       searches end at +64 and 0, and their mean leaves 9.2 mV. The stepped bench starts every
       decision from an operating point and the plant has no lag, so neither shows it.
     - serious
     - Every decision, TRIM and RETRIM included, waits SENSE_SETTLE word clocks, at least six τ
       with R and C both 15% high. The plant lags with τ, and the stepped benches carry the
       filter's state from one decision to the next.
     - Not built yet. SENSE_SETTLE will cover it, with a ``logic`` bench case on a lagging plant
       that must end more than 4 LSB from the null with SENSE_SETTLE at zero, and within one LSB
       in the nominal case.
   * - DR22
     - A filtered decision simulated from its start until the tap settles is about 87 ns, and at
       1.7 CPU seconds a ns that is about 5 CPU hours a corner for REFINE over twelve draws and
       about 11 for WIDTH over nine cases, where the plan counted minutes.
     - serious
     - A stepped decision starts mid-run with the filter at its mean over whole pattern periods at
       the trial code, then simulates one or two pattern periods and the decision. One continuous
       TRIM, REFINE and WIDTH pass at tt checks the shortcut, and the crossings run the worst-sign
       cases alone.
     - Not built yet. The stepped filtered decisions will cover it, with each bench printing
       simulated ns and CPU seconds a decision, and a make target that runs the continuous pass at
       tt and compares its trip codes with the stepped ones.
   * - DR23
     - At ss the pad node holds the pad's 172.5 fF, 24 fF of gate overlap, about 50 fF of sidewall
       junction at BSIM-CMG's default, about 70 fF of contacts and about 40 fF in the slices, about
       360 fF where the budget said 240 fF. By DR4's figures that moves code 0 by about another
       1 dB, and seven steps of at most 0.8 dB then leave the slice gain about ±3%.
     - moderate
     - The budget row gives the whole sum, the pads carry fewer drain fins, and the base slice is
       sized for the figure that the AC run prints.
     - ``driver`` bench: an AC run of the output stage prints the pad node's capacitance, 301.3 fF at
       ss and 365.4 fF at ss with wire = 2, and 258.5 fF at ff, with the 1050-fin switch pair and no
       base slice (clean-clone CI run of bb7865e, schematic). Code 0 spans -0.634 dB (ss) to
       +0.025 dB (ff, printed) and code 7 4.048 dB (ss with passives 15% low) to 5.406 dB (ff), and
       every step of the boost rows lies within 0.640 to 0.797 dB at ss, ss_cold and the six
       crossings that rows hold (same run).
   * - DR24
     - With every wire load and contact estimate doubled (wire = 2) the lane loses 53 of 146 bits at
       ss and 50 at ss_cold, while it keeps every bit at tt and ff. The 16:8 stage launches on
       clk1g56, which leaves the second divider one clock-to-q after clk3g125 (86 ps at ss, about
       102 ps at wire = 2, design runs of the tree deck at ss, commit not recorded), and the 8:4
       stage samples on the falling clk3g125 edge 160 ps after its rise. Rank one has the same shape
       inside one ck0 period.
     - serious
     - No hand-off of the tree holds a divider delay inside a half cycle, and the clock pins of the
       tree and the dividers take their phases through local buffers (DR17).
     - The 8:4 stage runs on clk84, clk3g125 taken again by a ckflop on the local ck270, and samples
       280 ps after the clk3g125 rise that moves the 16:8 stage. Rank one is four ckflops a whole
       period after clk84's edge, every later hand-off is 120 ps or a whole period, and each phase
       reaches the tree and the dividers through one local buffer. Rank two takes all four lanes on
       the next local ck270, and the lanes leave from outflops, whose clock-to-q is about 20 ps
       shorter than a retime flop's at the slow corners. The ``tree`` bench launches its data from kit
       flops on clk1g56 through the real dividers, prints the setup and hold of every hand-off and
       divider release and the release slips, and keeps every one at 20.1 ps or more at the four
       locked corners and at ss and ss_cold with wire = 2, with no bit lost and the lanes at least
       27.0 ps before and 31.2 ps after their 4:1 windows (signoff sim of the tree bench on 11773af
       and 3930ec5). The ``lane`` bench compares the bits at the mux inputs as well as at the pads:
       0 of 145 wrong at every corner and at ss and ss_cold with wire = 2 (signoff sim of the lane
       bench on 3930ec5). These figures are raw separations at half the supply. The tree bench now
       holds each hand-off's margin beyond its capture cell's push-out point instead, and that
       margin is short of 15 ps for rank one, rank two, the later hops and the clk84 flop at ss with
       wire = 2 (tree bench on 2405bc5, open items in signoff/pending).
   * - DR25
     - At ss with wire = 2 every model score is negative (-212.6 mV at code 0 to -163.6 mV at
       code 7). The monitor clamped them to zero and the firmware kept the lower code on a tie, so
       it wrote code 0, the worst, set train_done, and the lane entered mission with no open eye and
       no failure.
     - serious
     - The monitor's score is two's complement in 0.1 mV and the model passes it with its sign. When
       no code scores above zero the firmware sets CTRL train_fail instead of train_done, and the
       sequencer goes from TRAIN to FAIL with cause 6 (TRAIN_NO_EYE), leaving the best code in
       BOOST. The lane and model benches report training_no_eye_model and still run the transistor
       lane at that code.
     - ``logic`` bench case shut_eye (the scores of the failing case, FAIL with cause 6 and
       train_done low) and mixed_signs (one open code among shut ones, one at exactly zero and one
       at -1.2 mV, which an unsigned reading would rank first, trains code 4), and the Icarus trim
       testbench's no_eye case. In the clean-clone CI run of 87a13f5 the lane bench at ss with
       wire = 2 read model scores from -219.5 to -161.0 mV and printed training_no_eye_model = 1.
   * - DR26
     - The tree bench loaded each lane with 4 fF, where the mux's data gates with their contacts
       are about 14 fF. The clock bench and the model's clock deck loaded the mux output with 6 fF,
       where the pre-driver's input is about 15 fF a side, and the phase nets carried none of the
       tree's and the dividers' pins.
     - serious
     - Each bench instantiates the next stage's cell, or its input stage, and the phases carry the
       lane's loads.
     - The ``tree`` bench loads its lanes with mux4_cml, its bias and the four ckbuf_cml on the
       phases, and takes the 4:1 windows from their handovers. Its data come from kit flops on
       clk1g56 through the real dividers. The ``clock`` bench and the model's clock deck load the
       mux with predrv_cml (16.4 fF a side at 6.25 GHz at ss) and the phases with the local buffers
       and the tree's output flops. The whole output stage behind the pre-driver moved the
       handovers by 0.02 ps in design runs of the clock deck at tt (matched case, commit not
       recorded), so the bench keeps the pre-driver alone. With these loads the matched spacing
       error stays at 0.007 ps or less and the one with worst-sign offsets reads 3.94 ps at ss
       (clean-clone CI run of 87a13f5), against 3.77 ps with 6 fF on the 4:1 output
       (sign-off run of 63b431e). It stays open.
   * - DR27
     - The driver's 6-fin tail-gate diode (about 4 kΩ) holds Ctgate (200 fF) and the tail's gate
       and contacts (about 180 fF), so τ is about 1.5 ns and the tail current follows the
       transition density. The step deck's 20-UI records ended before the levels settled (2.69%
       over 2 UI at ss_cold), and model_agreement read 22.25% at ss_cold against 20%. The shared vbn
       line (50 µA into about 1.3 pF, 2.6 ns) has the same form.
     - serious
     - vbn is driven by an 80-fin diode at 16 times the reference inside a loop through the master
       (110 to 170 Ω, within 0.5 mV of its old level), and the tail gate's diode and mirror run at
       16 times their old current with 100 fF. The cost is about 0.85 mW at tt.
     - ``driver`` bench row burst_level_move (the pads' zero level 32 bits after a 1010 burst
       against 32 bits after a single edge, at most 0.1%): 0.035% at ss_cold and 0.025% at ss
       (driver bench on the cells of a99c0cf). The step deck runs 48-UI records and prints
       step_level_move_max_pct, 0.019% at ss and ss_cold. With the edges after runs of one to seven
       UI the model agreement reads 0.96% at ss_cold, 8.39% at ss and 6.33% at tt (signoff sim of the
       lane bench on 22671fb and ed3e514). At code 7 at ss_cold the model still reads about 20%
       under the lane, which stays open.
   * - DR28
     - At ss with wire = 2 the pad node goes from 325 to 401 fF and code 7 from 4.18 to 2.85 dB
       (driver bench of the sign-off run of 63b431e), and the 1010 swing at the driver gates from
       485 to 392 mV (run not recorded). The model of the output path alone then scores every code
       below zero. The 1100-fin switch pair loads both the pre-driver (9.40 mW at tt, 37% of the
       lane, lane bench of the lane and model reruns of 63b431e) and the pads, the slices' bias runs
       from vdd through a resistor, and the always-on base slice lifts code 0 by about 0.35 dB.
     - serious
     - Once REFINE trims the mission offset, the switch pair shrinks toward the fins its boosted
       low level needs, the pre-driver is sized to that load, the slices are mirrored from the
       driver's own reference, and the base slice is switched off at code 0 or removed.
     - Built in part. The switch pair is 1050 fins on a 1200-fin tail, the pre-driver's second
       stage drives it from a 650-fin pair at 8.6 mA, the pre-driver's and the slices' tails are
       mirrored from the driver's reference (pref), and the base slice is gone. At tt the lane draws
       23.47 mW (0.9388 pJ/bit at code 7) against 26.96 mW, the pre-driver 7.60 against 9.40 mW and
       the boost 4.16 against 5.59 mW (lane bench, clean-clone CI run of bb7865e, against the make
       wire run of bb603c6, schematic). boost_low_fast_passives, boost_low_ff_hot and
       boost_step_max_ff_hot are met (-0.090, -0.143 and 0.716 dB), and so are the new rows at ff
       with slow passives (largest step 0.797 dB). Still open in signoff/pending: the energy row
       (0.80 pJ/bit), the lane at ss with wire = 2 (9 of 146 bits wrong, eye -56.76 mVppd),
       its eye at ss_cold with wire = 2 (110.53 mVppd against 140) and boost_high_wire2 at ss
       (3.139 dB), because a pair of 550 to 850 fins left code 0 without a window between ss with
       fast passives and ff (design failures, Smaller switch pair left code 0 without a window).
   * - DR29
     - In the clean-clone CI run of b9b404a at ss with wire = 2 the lane loses 7 of 146 bits with an
       eye of -35.99 mVppd, while the mux inputs carry every bit. The driver bench at ss, code 7,
       reads 476.8 mVppd of 1010 swing at the driver gates at wire = 1 and 380.4 at wire = 2, and
       boost 4.211 against 2.877 dB. The first stage's 115 Ω × 1.15 load drives the 1000-fin
       second-stage pair, whose contacts and Miller overlap add about 54 fF a side for each unit of
       wire, so its pole goes from about 20 to 28 ps against a 40 ps unit interval.
     - serious
     - The first stage's load near 80 Ω with its tail raised to keep its swing, then the smaller
       switch pair of DR28, which shrinks the second stage and unloads this node.
     - The first stage runs 140 Ω into the 650-fin second-stage pair. Rows predriver_first_pole and
       predriver_first_pole_wire2 (at most 20 ps, from an AC run at the crossing point, code 7) read
       10.8 to 13.09 ps at the four corners and 18.62 and 19.96 ps at ss and ss_cold with wire = 2.
       The ``driver`` bench prints the 1010 share of the long-run swing at the mux-side input, the
       first stage's output and the driver gates: 97.2, 84.1 and 75.9% at ss, and 95.3, 70.6 and
       62.7% at ss with wire = 2 (clean-clone CI run of bb7865e, schematic). With wire = 2 the lane
       still loses 9 of 146 bits at ss, which stays open with DR28.
   * - DR30
     - The tree rows timed each hand-off from the data's crossing at half the supply to the
       sampling clock's, so every figure still held the capture cell's own setup time. At ss with
       wire = 2 every capture cell, fed by its driver in the tree and clocked through a ckbuf_cmos,
       took a wrong or mid-level bit at 23 to 60 ps of that raw separation, above the 15 ps that
       the rows held, and rank one read 80.1 ps and the clk84 flop 31.6 ps in the CI run of
       b9b404a, each short of its 10% push-out point. tree_bits printed the length of the bench's
       own bit vector, so it could not fail.
     - serious
     - Each hand-off row holds the margin beyond its capture cell's push-out point, rising and
       falling data apart. The 8:4 lanes are buffered before rank one, rank one and the clk84 flop
       are static flops whose master and slave regenerate, and clk84 samples a whole period after
       clk3g125. tree_bits counts the bits that the compare loop compared.
     - The ``tree`` bench characterises every capture cell beside the tree deck, driven by its own
       driver, clocked through its local buffer and loaded by the cells it drives, and its rows
       hold each hand-off's margin beyond the 10% push-out point, rising and falling data apart.
       On the old flops rank one read -3.50 ps at ss with wire = 2 (tree bench on 2405bc5). With
       the static flops, the lane buffers and clk84 on the local ck0 the least margins are 19.1 ps
       (rank one's setup) and 21.1 ps (the clk84 flop) at ss with wire = 2, and 25.0 ps (rank
       one's hold) at ff, with no bit lost (signoff sim of the tree bench on 5d78f5f at ss and
       ss_cold with both wire loads, and on 5c84931 at tt and ff). tree_bits counts the bits
       that the compare loop compared. The divider releases stay raw separations (open item
       tree_release_margin).
   * - DR31
     - The slice gates rest at vdd through Rb while the low pad at code 7 at ss sits at 0.372 V, so
       the top slice sees 74 mV of drain-source voltage against 186 mV of saturation voltage at its
       gate kick and its current follows the pad. The boost compresses at the top codes, and the
       model, which sums single-edge steps, misranks them: at ss_cold in the CI run of b9b404a
       training picks code 4 and the lane runs at 200.2 mVppd, where code 7 would give about 272.
     - serious
     - The slice gates rest at a common mode that keeps each slice in saturation down to the
       boosted low pad, and model agreement is judged at code 7 as well as at the trained code.
     - The slice gates rest at the pads' own common mode, taken through 10 kΩ taps, and rows
       slice_saturation and slice_saturation_wire2 hold each slice's Vds less vdssat at the low pad
       at code 7 at zero or more: 21.95 mV (tt) to 40.35 mV (ff), and 64.2 mV at ss_cold with
       wire = 2. The model still read code 7 25 to 30% under the lane at ss and ss_cold with its
       edges after lone pulses, because in a dense pattern nothing settles between edges, so its
       short-run edges are now fitted over a seeded random record (design failures, Lone-pulse edges
       read the top codes low with the slices in saturation). Row model_agreement_code7 (bench
       lane_code7) reads 0.71, 0.31, 0.26 and 3.10% at tt, ss, ss_cold and ff, training picks code 7
       at every corner, and the lane's eye at ss is 219.10 mVppd (clean-clone CI run of bb7865e,
       model against schematic). model_code7_gap has left signoff/pending.
   * - DR32
     - Each select is high for a quarter of the period, so while two selects are both low their
       levels ring about each other and s_k − s_k+1 crosses zero several times a period. At one
       crossing of the specification's ranges the median of all falling crossings landed 36 ps from
       the handover, and the lane bench stopped after a complete transistor run with no figure.
     - moderate
     - A handover is taken only where the two selects pass each other between their high and low
       levels (time-weighted 10th and 90th percentiles), falling from above a quarter of the swing
       to below minus a quarter, one crossing per such fall.
     - Unit tests in tests/test_measure.py: selects that ring by ±30 mV about each other while low
       give the clean waveform's handover within 0.1 ps (the old measure put it 31.1 ps off), and
       so do uneven ngspice-like time steps with 22 mV of ringing on each select; a stuck select
       fails. The lane at the crossing that stopped was not run again in this revision.
   * - DR33
     - The driver bench fed tx_stage from an ideal source. Through mux4_cml code 7 reads 3.82 dB at
       ss.
     - moderate
     - The bench drives tx_output from output flops. The mux tail has 300 fins.
     - Boost rows, driver bench, schematic.
