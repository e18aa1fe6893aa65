Design failures
===============

Each failure met while building the first lane, with its cause and the fix. The runs named are
schematic runs at the corner given.

Output stage
------------

Driver tail near saturation
   With 480-fin switches the switch Vgs was 0.48 V, the tail sat at its saturation voltage, and the
   long-run amplitude at ss was only 324 mVppd. The switches went to 720 fins, which gives 349 mVppd
   and 29 to 44 mV of tail margin at ss.

Boost enable switch starved its tail
   Enable devices half as wide as the slice tails dropped 0.18 V and left the tails with 0.12 V.
   The enable devices are now twice the tail width.

Boost gain followed temperature
   The pre-driver swing was 12% smaller at 80 °C than at -20 °C because its second-stage tail went
   near triode, and the half-switched boost pairs tracked that swing. The second stage now runs
   6 mA into 50 Ω through a wider pair, and the slices are fully switched (coupling capacitor five
   times the pair's gate capacitance).

Boost steps shrank at the top codes
   The top slices compress as the pads go low. The slice weights were refitted from the measured gain
   per fin at ss and ss_cold, which gives steps of 0.64 to 0.77 dB.

Driver bench stalled on its load lines
   Lossless T lines at default settings doubled their breakpoints during the long runs, and each
   run took over ten minutes. ``rel=10`` on the T lines brought a run to about 4 s.

Driver tail margin below plan
   At code 7 at ss the driver's tail sat 29 mV above its saturation voltage (vdssat 0.176 V at the
   vbn density), against the 80 mV the plan asks. The tail now runs at about 3 µA a fin (2072 fins,
   vdssat 0.119 V) from its own diode, fed by a stacked reference off vbn and a stacked PMOS mirror.
   In design runs of the driver bench the margin at code 7 is 88 mV at ss and 113 mV at ss_cold,
   and the tail stays in saturation at the edges. The driver's own offset term fell from 2.6 to
   2.0 mV at ss in the same runs.

Local tail mirror spread the main current over corners
   The first local mirror (a 2-fin reference off vbn and a 4-fin PMOS mirror) gave 90 mV of tail
   margin at ss in design runs of the driver bench, but the drain voltages of the reference and the
   PMOS follow vdd and temperature. The main current rose 17% from ss to ff, against 8% with the tail
   on vbn, and fell 4% at ss_cold. The ss_cold long-run swing dropped from 356 to 340 mVppd, the top
   boost step there reached 0.79 dB, and the supply rose by 0.21 mA at tt and 0.56 mA at ff.
   Stacking the PMOS pair left 0.13 and 0.39 mA. Stacking the reference as well brought the spread
   to 7.6%, and the tail was sized so that the supply does not rise at any corner.

Top boost step at ss_cold after the tail change
   With the local mirror the main current falls about 2% from ss to ss_cold, where it rose 1% with
   the tail on vbn. The ss_cold long-run swing is 342 mVppd, and the top step reached 0.79 dB in
   design runs of the driver bench. Slice 6 went from 121 to 114 fins, which gives steps of 0.68 to
   0.75 dB at ss_cold and 0.62 to 0.66 dB at ss, with 4.25 dB at code 7 at ss.

Trimmed mission offset above the row at ss
   With every pair device at its worst sign, the trim left 7.2 mV of mission offset at ss, in the
   stepped offset bench and in an operating-point proxy of it (the code that nulls the balanced
   offset, then the mission offset at that code). Three terms that the balanced trim can't see
   added up. The first is the driver pair's term through the tail (2.05 mV). The second is the
   pre-driver pairs (1.5 mV), because the second stage's off side leaked enough that the driver
   gate's high level differed by 23 mV between ones and zeros. The third is a gain difference
   between the DAC and the boost slices in mission (next entry). First-stage loads of 180 Ω and
   1100-fin driver switches lift the tail node and switch the pre-driver fully. Those two changes
   alone gave 4.70 mV in the proxy at ss with a driver term of 1.23 mV, short of the 4 mV we hold
   for the comparator's resolution and the code rounding. Keeping 720-fin switches with the other
   two changes gave 4.25 mV (driver term 2.15 mV), so the larger switches stay.

Boost slices in triode at the low pad, a rest level tried and dropped
   With the slice gates resting at vdd, each slice's common source sits at 0.31 V at ss, so the
   device on the low pad of a long run (0.43 V) is in triode and moves current between the pads as
   they move. In mission the pads therefore answer the DAC with 0.88 and the slices' own mismatch
   with 0.82 of their response with bal high. Resting the slice gates at 0.85 vdd from a divider
   inside boost_cc brought both ratios to about 0.95, and with the 180 Ω loads and 1100-fin switches
   the stepped offset bench left at most 2.3 mV (ss_cold) in design runs. It also raised the lane's
   eye at ss from 311 to 339 mVppd while the model's eye stayed near 284 mVppd, so the model read
   21.4% low at ss_cold (lane bench design runs at wire = 1), past the 20% of the model_agreement
   row. A rest level of 0.9 vdd gave 21.1%. The model carries each edge with the run before it
   only, and the saturated slices remember more of the pattern than that. The slices rest at vdd
   again, and the trim stands on the pre-driver and driver repairs of the entry above; the proxy
   then gives 1.2 mV at ss with the driver pair at the sign that adds and 3.7 mV with it reversed.

Pad low with the trim DAC at full scale
   At code 7 with the DAC at full scale on one pad the lowest pad is 0.29 V at ss and 0.27 V at
   ss_cold, below the plan's 0.33 V, and no sizing reaches it. Without trim the lowest pad is 0.37 V,
   and the DAC's 5.1 mA on 26.7 Ω would take it to about 0.24 V. The bench reads 0.29 V only because
   the DAC, the boost slices and the driver compress at that level. Getting 0.33 V at full scale
   would need the untrimmed low near 0.46 V, which 4 dB of boost on about 347 mVppd rules out. With
   32 LSB of trim (1.4 mA, about 37 mV of pad offset) the design runs give 0.35 V at ss and 0.34 V at
   ss_cold. The offset bench therefore holds the lowest pad at each draw's own trimmed code (rows
   trim_pad_low and trim_tail_margin), and the full-scale figure stays printed by the driver bench.

Boost at code 0 above 0 dB with fast passives (crossed corners)
   In driver bench runs outside CI at crossings of the specification's ranges, boost at code 0 read
   +0.044 dB at ff, 0.665 V, 80 °C and +0.012 dB at ss, 0.665 V, -20 °C, both with resistors and
   capacitors 15% low, against at most 0 dB. With fast passives the pad pole no longer takes the
   1010 amplitude down, and the always-on base slice lifted it above the long-run level. These
   figures were taken before the devices had junctions. The ladder re-centred with them (below)
   holds code 0 at -0.02 dB and -0.24 dB at these two crossings, and both are rows now.

Top boost code under 4 dB with slow transistors and fast passives (crossed corners)
   At ss, 0.665 V, 80 °C with resistors and capacitors 15% low, the driver bench (run outside CI)
   gave 3.968 dB at code 7, against at least 4 dB, before the devices had junctions. The
   re-centred ladder (below) gives 4.006 dB there, and the crossing is a row now.

Boost collapsed when the drains got their junctions and contacts
   The devices had no junction area and no contact estimate, so a drain carried only its gate
   overlap. With both in, the driver bench at ss (schematic, wire loads as estimated) read a pad
   node of 323.7 fF against 199.5 fF, 2.57 dB at code 7 against 4.16 dB, -1.03 dB at code 0, and
   463 mV of 1010 swing at the driver gates against 572 mV. The contacts to the gate add to every
   gate the pre-driver drives, and the pad pole slows by half. The DAC's sign switches went from
   480 to 200 fins (the trim never used more than code 49), which took the pad node to 305 fF. The
   pre-driver's second stage went from 50 Ω and 6 mA to 30 Ω and 10 mA, and its first stage from
   180 Ω and 2 mA to 115 Ω and 3.1 mA. The slices grew about a third, with coupling capacitors of
   0.52 fF a fin (about six times the gate with its contacts) at the same 75 ps time constant.

Slice gain spread over the crossings
   With the parasitics in, one boost step is about a fifth larger at -20 °C than at 80 °C, and the
   code-0 level moves by about 0.5 dB with the passives. At ss with fast passives (hot) the ladder
   must still reach 4 dB, while at ss_cold with fast passives (cold) code 0 must stay under 0 dB
   and each step under 0.8 dB. Design runs of the driver bench at ss, ss_cold, the two crossings with
   passives 15% low and ff at 0.665 V, 80 °C with passives 15% low (schematic) tried these:

   - A coupling time constant 1.5 times longer cut code 7 at ss from 2.90 to 2.45 dB, since in a
     1010 each edge's pulse overlaps the next one of the other sign. Shorter ones (0.7 and 0.5
     times) helped at ss and hurt with fast passives, so the time constant stayed at 75 ps.
   - A swing loop that held the pre-driver's swing at 0.45 vdd whatever the resistors, through a
     twentieth replica of its second stage, evened out the passives but left the temperature
     spread, and moved the weakest point to ss (code 7 3.54 dB) with the strongest at ss_cold with
     fast passives (first step 0.80 dB). It was dropped.
   - Pairs at half the tail's fins switched no more evenly over temperature and lost gain.
   - Three ladders each missed one row. Slices 1.3 times wider with a doubled base reached 3.77 dB
     at code 7 at ss with fast passives. Equal steps and a 40-fin base reached 3.91 dB there and put
     code 0 at +0.032 dB at ss_cold with fast passives. Steps held to 0.8 dB divided by each slice's
     cold-to-hot ratio reached 3.97 dB.

   The ladder that was kept has a 38-fin base and a top slice of 172 fins, because the top slices
   lose headroom at the low pad when hot. Its runs meet every boost row at the five points, with
   little to spare: 4.006 dB at code 7 with ss and fast passives, -0.018 dB at code 0 and a 0.788 dB
   step with ss_cold and fast passives, and a 0.786 dB step at ss_cold.

Top boost step at ss_cold moved by the comparator's trim bank
   The comparator's wider trim changed only the chopper's load on the pads (about 0.05 fF), yet
   the driver bench at ss_cold then read code 6 0.034 dB lower and code 7 0.037 dB higher, so the
   top step went from 0.786 to 0.857 dB against 0.8 dB (CI run of 042a863, schematic). The ladder
   meets every boost row at the five points by hundredths of a dB, so its figures move by as much
   as its margin. A top slice of 166 fins instead of 172 took code 7 at ss with fast passives to
   3.991 dB in a design run. The row stands in signoff/pending with both figures.

Boost rows missed at the other crossings
   ``make crossings`` on 1ce1580 ran the driver bench at seven crossings of the specification's
   ranges (schematic). The largest step passed 0.8 dB at four of them: 1.109 dB at ff, 0.735 V,
   -20 °C with resistors and capacitors 15% high, 0.923 dB at ff, 0.665 V, 80 °C with them high,
   0.829 dB at ss, 0.735 V, -20 °C with them high and 0.804 dB at tt, 0.665 V, 80 °C with them
   high. A project row run on top of one crossing showed one more point: at ss, 0.735 V, 80 °C with
   the passives 15% low code 7 gave 3.989 dB against 4 dB, which is now crossing 8. Of these, the
   specification states boost at the slow corner, so the misses with slow transistors (0.829 dB
   and 3.989 dB) are misses of its rows, and those at ff and tt are printed beside them.

   The spread is the ladder's own. The step at ff, 0.735 V, -20 °C with slow passives is 1.7 times
   the step at ss, 0.735 V, 80 °C with fast passives. Code 7 must reach 4 dB at the second, so its
   seven steps average at least 0.64 dB there, while at the slow-transistor point with the largest
   steps (ss, -20 °C, slow passives) they average 0.78 dB and the top one is 0.83 dB, because the
   top slices are sized for the headroom they lose when hot. Design review DR23 puts the slice-gain
   window left by these rows at about ±3%, and the slow-transistor points alone use all of it.

   Design runs of the driver bench on the cells of 1ce1580 with every slice's coupling capacitor
   at 0.9 and 1.1 times 0.524 fF a fin, at the eight crossings and the four locked corners
   (schematic), moved each figure by a few hundredths of a dB, and in opposite directions with
   fast and slow passives: a larger Cc adds coupling but lengthens the slices' time constant,
   which a 1010 at slow passives loses. At 1.1 times, code 7 went from 3.989 to 4.021 dB at
   crossing 8 and from 4.007 to 4.038 dB at ss with fast passives, the top step at ss_cold from
   0.857 to 0.845 dB and at crossing 3 from 0.829 to 0.822 dB, code 7 at ss from 4.217 to 4.124 dB
   and the largest step at ss_cold with fast passives from 0.788 to 0.794 dB. The coupling
   capacitors are now 1.1 times larger. The top step at ss_cold and at crossing 3 still misses,
   and a top slice small enough to meet them takes code 7 under 4 dB at crossing 8 (entry above).
   A slice bias that follows temperature and the passives is the mend, and is not built.

   ``make crossings`` on a42d3d0, with the larger coupling capacitors, gives a largest step of
   1.102, 0.912 and 0.822 dB at crossings 5, 2 and 3 and 0.795 dB at crossing 7, and 4.02 dB at
   code 7 at crossing 8. Crossing 3 and crossing 8 are rows now (boost_*_high_supply and
   boost_*_high_supply_fast_passives), and the step at crossing 3 stands in signoff/pending.

Operating points stalled with the junctions in
   At ff and ss_cold some operating points of the output stage (the offset bench's points and the
   driver bench's full-scale trim run) stopped with "trouble with node iref". A shunt of 1e12 Ω on
   every node (rshunt) lets them converge, so every output-stage deck carries it.

Driver bench lost the edges with full-scale trim
   With the doubled wire loads, the full-scale trim run's 1010 no longer crossed zero, because the
   trim current holds the pads' difference about 0.15 V off. The bench now times the edges on the
   difference less its mean over the toggles.

Boost slices' standing current weighed
   At the 1010 bit centres the slices are fully steered (at ss, code 7, 4.61 mA into the low pad and
   0.55 mA into the high pad), so their standing current sets only the rest level in long runs, not
   the lowest pad or the tail margin. A slice that rests near zero would gain at most about 15 mV on
   the low pad, and its gain would then follow gm over temperature, which puts the ±7% slice-gain
   window at risk. It would save about 0.14 pJ/bit. It was weighed in these terms and not built.

Output-stage benches without the lane's route loads (bench)
   The driver and offset benches wired the output stage themselves and left out the route loads
   that the lane puts between its blocks (1 fF on each pad, 0.15 fF on the pre-driver's inputs and
   outputs and on the comparator's inputs). The lane and both benches now instantiate one
   subcircuit, tx_stage. In the driver bench at ss the boost fell by 0.005 to 0.007 dB a code at
   wire = 1 (0.010 to 0.013 dB at wire = 2) and the pad node gained 1.1 fF. The offset bench at
   tt still trims to 4.614 mV.

Long runs and the 1010 read before they settled (bench)
   The driver bench took the long-run amplitude at the last three bits of each 12-bit run and
   counted the 1010 from its seventh bit. After the falling edge the pads settle with a tail of
   about 150 ps at ss_cold (code 7: -190.6 mV nine bits after the edge against -155.3 mV settled,
   decks with 40-bit runs on the cells of 43a03ac, schematic). The 1010 settles far more slowly.
   When it starts, the tail kicks pull the driver's tail gate (a 6-fin diode holding 200 fF) down
   by up to 8 mV and the bias line by about 2 mV, and they recover with a time constant near 1.5
   ns at ss_cold and 1.9 ns with doubled wire loads. At ss_cold the 1010 amplitude at code 0 rose
   from 153 to 174 mV over 200 bits.

   The bench now opens on 16 ones from the operating point, runs 40 zeros after the edge and 242
   bits of 1010, and counts 32 of them, ahead of the last two (no edge follows those, so the pads
   miss the next edge's feedthrough, which first read as a 0.22% move between the halves). For
   every run it prints the moves of the pad levels (as a share of the long-run amplitude) and of
   the supply current over the last three bits of each run, and of the 1010 amplitude between the
   halves of the counted toggles, and it fails over 0.25%. The first runs showed the full-scale
   trim run at ss_cold still moving by 0.22% over its ones, because its operating point had fallen
   back to a transient op. The bench's decks now allow 1000 Newton iterations, which converge it
   with the lowest pad unchanged to 0.1 mV. A driver run now takes about 9 CPU minutes. Settled, the cells of 7d365ee gave code 0 at -0.05 dB and code 7 at 5.69 dB at ss_cold,
   with a largest step of 0.902 dB, and code 0 at +0.37 dB at ss_cold with the passives 15% low
   and +0.115 dB at ff, 0.665 V, 80 °C with them low (design runs of the driver deck with 200
   toggles, schematic). The boost rows were then re-centred (next entry).

   In mission the driver's tail current still follows the transition density with that time
   constant, by about 1% between a long run and a 1010. Four times the local reference current
   cut the 1010's move over 24 bits from 0.54% to 0.13% at ss_cold, but the operating point at
   code 7 then failed on node iref, and it was not taken.

Boost range against temperature and the passives (cells)
   With settled readings, code 7 on a constant slice current spans 4.17 dB at ss with the passives
   15% low to 5.69 dB at ss_cold, and the span from code 0 to code 7 at ss_cold with 0.735 V is
   1.27 times the span at ss with fast passives. Seven steps of at most 0.8 dB can't cover both.
   Design runs of the driver deck (codes 0 and 7, 200 toggles, schematic) put the slice tails on
   a local bias, a 20-fin diode fed from vdd through a resistor, with part of its current
   mirrored from vbn:

   ============================================  ==============  ==============  ==========
   slice bias                                    code 7 ss_cold  code 7 ss fast  span ratio
   ============================================  ==============  ==============  ==========
   constant (vbn)                                5.69 dB         4.17 dB         1.27
   half from 3.3 kΩ, half from 10 fins on vbn    4.85 dB         3.95 dB         1.22
   a quarter from 6.6 kΩ, 15 fins on vbn         4.89 dB         3.89 dB         1.26
   Widlar (40 fins, 550 Ω), 10 fins on vbn       5.39 dB         4.12 dB         1.29
   all from 1.65 kΩ                              4.66 dB         4.03 dB         1.20
   ============================================  ==============  ==============  ==========

   The span ratio is that of ss_cold with 0.735 V over ss with fast passives. The resistor alone
   was taken (1.57 kΩ). Its current rises about a tenth from -20 to 80 °C as the diode's Vgs
   falls, which is less than planned, because at 10 µA a fin the diode sits near its zero
   temperature coefficient. It rises about a quarter with the resistors 15% low.

   On that bias the old weights gave a 0.833 dB top step at ss_cold, and equal 8% weights (89 to
   141 fins) a 0.810 dB first step at ss_cold with 0.735 V and 0.897 dB at ff, 0.665 V, 80 °C with
   fast passives. The weights now grow 10% a slice, from 83 to 156 fins.

   With the bench (signoff sim on these cells, schematic) the locked rows hold: code 0 at -0.455
   and -0.141 dB, code 7 at 4.175 and 4.779 dB, and steps of 0.651 to 0.672 and 0.678 to 0.729 dB
   at ss and ss_cold. At ss_cold with 0.735 V code 7 is 5.251 dB and the largest step 0.781 dB, at
   ss with fast passives code 7 is 4.078 dB, and at ss with 0.735 V and fast passives 4.282 dB.
   Three points still miss. Code 0 is +0.342 dB at ss_cold with the passives 15% low, and at ff,
   0.665 V, 80 °C with them low it is +0.139 dB with a first step of 0.835 dB (driver deck of the
   bench, design run). Code 0 rises about 0.5 dB from slow to fast passives when cold, because the
   driver alone nearly reaches the full 1010 there. The always-on base slice gives about 0.35 dB of
   that. With half its tail code 0 at ss_cold with fast passives came to +0.17 dB, and halving or
   thirding its Rb moved it by 0.03 and 0.06 dB (design runs). Without it, code 7 at ss with fast
   passives falls under 4 dB unless the seven slices grow, which the cold steps can't take. A bias
   whose current falls when the resistors are fast, or a base slice that follows the pad pole,
   would be the next thing to try. These rows stand in signoff/pending.

   With doubled wire loads code 7 at ss is 2.85 dB (the stretch row boost_high_wire2, 2.60 dB in
   the sign-off run of 43a03ac), because the pre-driver's 1010 at the driver's gates falls to 392
   mV there. At ss_cold it is 4.078 dB.

Review reading of the settled bench (bench)
   A reading of the change against the netlists and waveforms behind its figures found the
   output stage's toggle mean written twice, once for the edge timing and once for the settling
   spans. The toggle mean now takes the settling spans' window mean, with the same record check.
   The slice cell's comment had quoted design-run figures for the spread of code 7 (5.25 dB at
   ss_cold with 0.735 V) where the sign-off run of 63b431e prints 5.299 dB, and it quotes the run
   now. The slices' bias comes from vdd through a resistor, so supply ripple reaches the slices'
   current (about 3% for 10 mV). The benches drive an ideal supply, so no figure shows this,
   and it was not simulated.

Figures moved by the slices' own bias
   Against the sign-off run of 43a03ac, the sign-off run of 63b431e (driver, offset) and the lane
   and model reruns on the same cells (schematic and model) moved these figures by more than a
   tenth. At ss_cold the slices draw about 5.4 mA at code 7 where they drew 7.3 mA, and at ff
   more than before, because their bias follows the resistors and the diode's Vgs.

   * The offset after trim went from 6.58 to 5.37 mV at ss_cold and from 6.99 to 8.57 mV at ff
     (5.93 to 5.39 mV at ss, 7.10 to 6.99 mV at tt). The worst-sign draws' mission term includes
     the slices' mismatch, which scales with their current.
   * The lowest pad at the trimmed codes rose from 0.3234 to 0.3492 V at ss_cold, so trim_pad_low
     is met, since less slice current pulls the low pad down at code 7.
   * The model eye at ss_cold fell from 213.46 to 185.81 mV and its agreement with the lane rose
     from 15.58% to 22.25%, while the lane's eye there fell only from 285.30 to 273.65 mV. The model
     eye at ss fell from 149.95 to 140.26 mV, 0.26 mV over its row. Why the model loses more
     than the lane at ss_cold was not isolated. model_agreement stands in signoff/pending.
   * Training picks code 6 at ff (the score falls by 9.2 mV from code 6 to 7) and code 7
     elsewhere.

   The lane's eye at ss moved from 206.12 to 197.46 mVppd and the energy at tt stayed at 1.0252
   pJ/bit.

make wire stopped without its table (bench)
   The first make -j8 wire on a4c05fa stopped after its runs with no table. Its reader wanted both
   a command.log and a deck's run.log in each run's own folder, and the lane and tree benches write
   only the first, so every gather failed. When the reader was fixed to take either, the table
   step still ended the recipe on the offset bench's missing figures at ss and ss_cold with
   wire = 2 before the table was printed. The reader now takes whichever log the bench wrote and
   fails only when neither is there, and the recipe prints the table before it exits with the
   table's status, as make crossings does.

Crossings table read the wrong run folders (bench)
   ``make crossings`` named a crossing's own run folder from its overrides as written
   (temp_80), while signoff names it from the number it read (temp_80.0), so the table failed at
   the first crossing with a temperature override. The folder name now takes each override as a
   number, and its test expects signoff's form. The run folders were then read as they stood.

Contact sum missing at the base slice's enable (cells)
   A test that rebuilds each contact block from its device lines found that the base slice's
   enable device, whose gate sits on vdd, had no drain-to-gate coupling (about 1 fF on its common
   source). It is in now, and the test guards every cell's sums.

Smaller switch pair left code 0 without a window
   The switch pair was cut from 1100 fins toward what the tail margin needs at ss, with the
   pre-driver sized to it and the base slice removed. Code 0 then spread over the corners, because
   a pair at 10 µA a fin needs more gate swing to steer its whole tail, and the pre-driver's swing
   is 15% low with fast passives: at ss with passives 15% low code 0 read -1.16 dB while ff read
   +0.16 dB (650 fins, 35 Ω second stage), and -0.99 against +0.10 dB with a 140 Ω first stage
   and a 600-fin second pair. Seven steps of at most 0.8 dB can't reach 4 dB from -1 dB while
   code 0 stays at or under 0 dB at ff. With 550 fins the tail margin at ss at code 7 was 57 to
   68 mV, under the 80 mV that the trim leaves; 750 and 850 fins on a 2072-fin tail gave 96.5 and
   107.8 mV. More fins and a narrower tail (below) closed the spread to -0.52 at ss with fast
   passives against +0.02 dB at ff with 1050 fins, so the pair stays near its old width (driver
   bench design runs on variants of the cells of this revision, not kept). The pre-driver
   therefore still drives about the old load, and the energy row (0.80 pJ/bit) is not reached; it
   is open in signoff/pending with the figure of the CI run.

Wide driver tail lifted code 0 at the fast corners
   A 4144-fin tail, tried for a lower saturation voltage, lifted code 0 at ff from +0.13 to
   +0.27 dB against 2072 fins (750-fin pair, same design runs). The tail node's charge after each
   crossing flows through the switch that turns on, a little extra current just after every edge,
   which a 1010 sees and a long run does not. The tail went back to 1200 fins at about 5 µA a fin,
   no wider than its margin needs.

Slice gate common mode from a resistor replica
   The first replica of the low pad was a resistor from vdd carrying a copy of the slice current,
   plus a threshold from a diode. Its drop scaled with rscale while the pad's load is half the
   line's unscaled 50 Ω, so the slices' margin at the low pad read +73 mV at ss and -4 mV at ff
   (code 7, driver bench design runs). The gates now rest at the pads' own common mode through a
   10 kΩ tap less 4%, which gave margins within 21 to 76 mV at the corners run.

Longer slice time constant moved the levels after a burst
   Rb at 200 kΩ over the fins (τ about 115 ps) moved the pads' zero level after a 1010 burst by
   0.11 to 0.18% at ss, ss_cold and ss with doubled wire loads, against 0.1% (0.03% with
   142.8 kΩ). Rb stays at 142.8 kΩ over the fins.

Lane at ss with doubled wire loads still shut (open)
   On the re-sized output path the lane at ss with wire = 2 trains code 3 with every model score
   below zero (-152.9 to -125.3 mV) and loses 9 of 146 bits with an eye of -56.76 mVppd, and the
   lane at ss_cold with wire = 2 opens 110.53 mVppd (clean-clone CI run of bb7865e, schematic).
   Three output-stage variants were run at ss with wire = 2 (signoff sim of the lane bench with
   wire = 2 and of the driver bench at ss on copies of a4c05fa, schematic). A stronger pre-driver (first stage
   120 Ω on a 405-fin tail, second stage 30 Ω with an 800-fin pair on a 1210-fin tail, the same
   swings) lifted the 1010 share at the driver gates from 62.7 to 65.2% and code 7 from 3.139 to
   3.238 dB, and the lane read 9 errors and -52.75 mVppd. A switch pair of 850 fins took the pad
   node from 365 to 346 fF and code 7 to 3.335 dB, with 7 errors and -44.41 mVppd, and it left the
   tail margin at ss at 94.8 mV. Both together gave 3.393 dB, 7 errors and -42.16 mVppd. In every
   variant the model's scores stayed below zero (-151.4 to -125.6 mV). make wire on a4c05fa shows
   where more is lost: the 4:1 mux output swing falls from 0.195 to 0.158 V a side at ss with
   wire = 2 (0.259 and 0.258 V before the junctions, make wire on 95657d3), and the tree's lanes
   arrive 20.9 ps ahead of their windows there against 54.0 ps with wire = 1. A faster 4:1 mux
   (loads of 90 Ω on a 308-fin tail, 2.8 mA, the same 0.25 V swing, on a copy of bb1372b) took the
   model's scores at ss with wire = 2 up by about 30 mV (-95.0 mV at code 3) and the lane to 4
   errors with an eye of -24.14 mVppd, the best of the five variants. The same mux with the
   pre-driver's first-stage pair cut from 172 to 120 fins gave 5 errors and -32.13 mVppd. The eye
   there closes in time as much as in height, because the slow mux output turns its ISI into
   edge-timing spread that the limiting stages after it pass on and no boost code removes. The
   rows prbs_errors_wire2 and eye_height_wire2_project stay in signoff/pending.

Slice saturation read at the bit centres only (open)
   slice_saturation takes each slice's Vds less vdssat at the 1010 bit centres, where the low pad
   is settled. The gate kick peaks just after the edge, while the pad is still moving, and the
   driver bench does not sample there, so the rows bound the slices at the centres only. At three
   crossings with slow passives even the centres fall below saturation (make crossings on
   a4c05fa).

Power by block moved with the re-sized output path
   Against the make wire run of bb603c6 at tt (the last per-block table, 26.96 mW in all) the
   lane at tt draws 23.47 mW in the clean-clone CI run of bb7865e (lane bench, schematic, code 7
   in both). Two blocks moved by more than a tenth. The pre-driver fell from 9.40 to 7.60 mW
   (-19%), because its second stage runs 8.6 mA into 38 Ω instead of 10 mA into 30 Ω, now that it
   drives a 1050-fin pair and slices of 628 fins in all instead of 1100 and 832. The boost fell from
   5.59 to 4.16 mW (-26%), because the always-on 38-fin base slice is gone and the seven slices
   carry 628 fins on tails at 5 µA a fin, mirrored from the driver's reference, instead of 794 fins
   on the resistor-fed bias. The driver moved by -5%, the select buffers, the mux, the tree and the
   dividers by under 0.1%.

Boost read on an ideal source instead of the 4:1 mux
   The driver bench fed tx_stage from an ideal 0.25 V source through 125 Ω with 12 ps edges,
   whose 1010 kept 97.18% of its long-run swing at the pre-driver input at ss. Driven by mux4_cml
   through its select buffers, the 1010 there keeps 75.7%, and code 7 read 3.822 dB at ss against
   4 dB (code 0 -0.843 dB), where the ideal source gave 4.313 dB. No row read the boost through the
   mux, so no bench saw it. The driver bench now drives tx_output as tx_lane wires it, from output
   flops on the local phases (design runs of the new bench's pattern decks at ss, codes 0 and 7, on
   the cells of a6fa99d, schematic).

Lead run too short through the mux
   Through the mux the operating point has every select high, because the phases start low, and
   at code 7 at ss the pads moved by 0.26% between the last two spans of the 16-bit lead run
   against the bench's 0.25% (signoff sim at ss of the driver bench through the mux, on the cells
   of a6fa99d). A lane's change also kicks the mux output through the off branch up to 220 ps ahead
   of its window. The lead run is now 32 bits, and levels and the supply are read over one clock period ending six
   bits ahead of the next edge. A supply ramp on the flops, as in the clock bench, left the pads
   at code 7 moving by 0.86 to 1.0% at ss and ss_cold, so the flops' supply is steady from the
   operating point. With the flops in the deck the AC operating point for the pad capacitance
   failed at ss_cold at 0.735 V, so the capacitance comes from a deck of its own on the mux-like
   source.

Code 7 at ss through the mux
   The pre-driver is not limiting at the 1010's amplitude, so the 1010 that reaches the driver
   gates follows the mux's 1010 amplitude more than its share: the faster muxes lowered the swing
   and the boost. Variants at ss, code 7 (design runs of the driver bench's pattern decks through
   the mux, codes 0 and 7, on variants of the cells of a6fa99d, schematic), against 3.822 dB:
   mux loads of 90 Ω on a 308-fin tail 3.600 dB, 100 Ω on 278 fins 3.697 dB, select buffers at
   170 Ω on a 274-fin tail 3.753 dB, select-buffer input devices of 80 fins 3.624 dB, select
   switches of 150 fins 3.719 dB, a pre-driver first stage of 120 Ω on 405 fins 3.760 dB, a
   second-stage tail of 1055 fins 3.994 dB, mux loads of 150 Ω 3.996 dB, 115 Ω on 266 fins
   3.868 dB, 266 fins 3.968 dB, 300 fins 4.033 dB, 340 fins 4.081 dB, and 140 Ω on 300 fins
   4.115 dB. Second-stage loads of 42 Ω gave 4.032 dB but add Miller load to the first stage,
   whose pole is 19.96 ps against 20 at ss_cold with wire = 2, so they were left out. A larger mux
   current moves the handovers more with pair offsets: handover_spacing_mismatch at ss read
   4.318 ps with 300 fins, 4.568 ps with 140 Ω on 300 fins, 4.258 ps with 150 Ω, 4.348 ps with
   140 Ω on 260 fins, and 4.09, 4.168 and 4.283 ps with data switches of 130 fins on 280, 300 and
   330-fin tails (3.917 and 4.019 dB on 280 and 330 fins, the first two read with the supply ramp
   above, not settled, and 3.993 dB on 300), against 3.974 ps (signoff sim of the clock bench at
   ss on each variant). The tail went to 300 fins with the data switches as they were. The
   330-fin tail with 130-fin data switches read about the same boost with 0.035 ps less handover
   error, but its tail node fell to 73 mV at ss against 85 mV.

Boost with fast passives through the mux (open)
   At ss with the resistors and capacitors 15% low, code 7 reads 2.020 dB through the mux
   (code 0 -2.062 dB) where the ideal source gave 4.048 dB. Every CML load is 15% lower while its
   tail holds its current, so every swing is 15% smaller, and the 1010 at the driver gates falls
   from 425 to 264 mVppd at code 0. The mux tail of 300 fins gave 2.202 dB, second-stage loads of
   42 Ω 2.312 dB and a second-stage tail of 1055 fins 2.196 dB (the same design runs at ss with
   rscale = cscale = 0.85). A mend needs tail currents that follow the load resistors, so that
   the swings hold over the passives' spread, which the bias does not do today. The
   boost_high_*fast_passives rows stand in signoff/pending.

Level after a 1010 burst through the mux (open)
   Through the mux the pads' zero level 32 bits after a 1010 burst differs from the level as far
   after a single edge by 0.34% of the long-run amplitude at ss_cold and 0.10% at ss, in the run
   with a full-scale trim at code 7, against burst_level_move's 0.1% (0.066% with the ideal
   source). The slices' gate common mode vcm differs by 10.8 mV between the two spans at ss_cold:
   the slices' coupling capacitors hang on vcm through Rb, so with the 10 kΩ taps it recovers over
   several nanoseconds from what the burst moved, and the mux's partial 1010 moves it further than
   the ideal source did. With the mux tail of 222 fins the figure was 0.461% at ss_cold, with
   300 fins 0.341%, and with taps of 2.5 kΩ (Rlow 30 kΩ) 0.052% at ss_cold and 0.099% at ss, but
   that variant's operating point failed at ss_cold at code 0 (design runs of the driver bench's
   decks through the mux, schematic). A first reading also took the single edge's span up to
   bit 68 while the lanes moved for the edge at bit 72, so the long run of zeros is now 44 bits.
   The row stands in signoff/pending.

Lane supply still moving at ss_cold with doubled wire loads
   With the 300-fin mux tail the lane at ss_cold with wire = 2 drew 1.06% more supply current one
   PRBS7 period after its first compared word, against the bench's 1% (0.95% before), and gave no
   figure. The boost slices' current rose from 4.56 to 5.21 mA over the run, as vcm settles (see
   above). The lane bench now compares from bit 112 instead of 80, which reads 0.70% there and
   0.67% at ss_cold (signoff sim of the lane bench at ss_cold on 3b1cb37 with the later start).

Driver runs through the mux crowded make crossings
   Through the 4:1 mux a driver run takes about 11 CPU minutes instead of 3.5, and signoff sim runs
   a run's variants side by side. With all eleven decks of a run at once, make crossings beside a
   sign-off run left the clock, offset and tree runs past their time-outs. With the decks three at
   a time, make -j8 crossings on 511163b still left the lane at crossing 4 past its 40-minute
   time-out, so that run was repeated on its own. make wire and make crossings now run their lane
   runs first, on their own, and the driver bench's time-out is 90 minutes, because make wire runs
   six driver runs with their variants side by side.

Clocking and 4:1
----------------

Mux tail out of saturation at ss_cold
   With 200-fin select and 160-fin data switches the shared tail sat at 0.11 V and the mux drew
   1.74 mA. The switches went to 300 and 240 fins, which keeps the tail node at 0.16 V.

Unselected branches leaking
   With a 0.3 V select swing the off branches still conducted, and the mux swing fell to 0.23 V.
   The buffer loads went to 420 Ω for a 0.45 V select swing.

Handover timing with pair offsets
   With worst-sign offsets of the stated 20 mV on the buffer inputs and the mux selects, adjacent
   handovers at the 4:1 output are 2.66 ps from 40 ps at tt, against a 1.5 ps budget. The select
   edge is only 25 to 30 mV/ps at the crossing because the single-level buffer's tail is in triode
   near the trip point. Twelve variants of loads, reference, tail capacitance and switch sizes were
   run, and the best is the one in the cells. The row stays open in the pending list.

Mux output and select edges slowed by the junctions and contacts
   With the devices' junctions and contact estimates in, each mux output carried about 57 fF of
   drain (four 240-fin data switches) and each select node the 300-fin select gates. The clock
   bench (schematic) gave a mux output swing of 0.198 V at ss against 0.25 V and a handover error
   with pair offsets of 5.9 ps at ss against 3.0 ps before. In the lane bench at ss every training
   score (the model's 1e-12 eye with the worst handovers) was negative, so the firmware kept code 0
   and the lane's eye was 2 mVppd (at code 7 it was 142 mVppd). The select buffers now run 2.2 mA
   into 210 Ω with inputs of 120 fins, and the mux switches have 160 and 200 fins. Design runs of
   the clock bench at ss gave 0.207 V of mux swing and 3.8 ps of handover error, and the lane bench
   at ss trained code 7 and gave 209 mVppd (schematic). A mux at 100 Ω and 2.5 mA lost its tail to
   triode (tail node 0.098 V at ss) and gave less swing, so the load stayed at 125 Ω.

Offset table read wrongly (bench)
   ngspice's ``compose`` read ``0 -0.02`` as one subtraction, so each negative offset shifted the
   later ones. Negative values are now in parentheses, and the deck checks the count of each case.

Clock bench with its lane loads had no operating point (bench)
   With the tree's own output flops and the local buffers in the clock bench, the operating point
   failed at ss_cold because the flops' slave nodes float. A nodeset and a node shunt did not help.
   The flops' and the buffers' supply now ramps from 0 over 100 ps, and the bench prints the bias
   and supply settling, under 0.3% a period at every corner (clean-clone CI run of 87a13f5, clock
   bench).

Handover error grew with the pre-driver as the mux load
   With the pre-driver's input (about 16 fF a side at 12.5 GHz at ss) in place of 6 fF, the handover
   spacing error with worst-sign offsets went from 3.768 to 3.941 ps at ss (signoff sim of the clock
   bench on a9c02e4), and the model eye at ss fell from 140.26 to 138.40 mVppd with the old 20-UI
   model steps (signoff sim of the model bench at ss on ad9a21d with the clock bench of 708b1ce, and
   on a9c02e4, a commit of the clock work that the main history does not carry). The slower 4:1 edge
   is the likely cause, which was not isolated. The row stays open, and the select-buffer trims are
   the mend.

CMOS tree
---------

Tree rows that held the capture cells' own setup
   The tree rows timed each hand-off between crossings at half the supply and held that raw
   separation at 15 ps. Characterised beside the tree deck at ss with wire = 2, with each capture
   cell driven by its own driver in the tree, rank one's ckflop took 86.5 ps of raw setup to push
   its clock-to-q out by 10%, against 83.0 ps in the tree, and rank two, the later hops and the
   clk84 flop came out 8 to 11 ps beyond their push-out points (tree bench on 2405bc5). The ser2
   lanes reached rank one with slow edges and the flops' masters had no keeper. Rank one, rank
   two, the hops and the clk84 flop are now static flops whose master and slave regenerate, the
   8:4 lanes pass a buffer before rank one, and clk84 is taken on the local ck0 a whole period
   after the edge that moves clk3g125. The rows now hold the margin beyond each push-out point.

Push-out fixture counted a start-up edge as a launch (bench)
   With the lane buffer between the 8:4 ser2 and rank one, the characterisation of rank one at ss
   with wire = 2 stopped with "5 data transitions for 3 launches". The ser2 driver's first rising
   edge came half a period before the first launch and put b on q from whatever state the ser2
   had started in, and through the buffer that transition landed after the first launch. The
   first edge now comes a period and a half ahead. The ser2 driver's shortest pulse then left the
   hold sweep at -3.7 ps with the clock-to-q already 9.2% out, short of the hold push-out point,
   so rank one's buffer is launched by a lane flop in the fixture. The buffer sets the edge that
   rank one sees, and the ser2's own slow edge reaches only the buffer.

Eight retime flops could not keep 15 ps margins
   The lane launch edges (ck180 to ck90) span 120 ps and left the first rank a 10 ps slot. Lanes 2
   and 3 now pass through an extra flop on ck180, so the tree has ten retime flops.

Slow retime outputs
   With 2-fin output inverters into 4.65 fF, clock to output was 40 ps at tt. The outputs went to
   4 fins (20 to 35 ps over corners), and the PMOS stacks of the slave to 4 fins, which brings the
   q/qb skew from about 6 ps to 2 ps or less.

Lane run cost in the CMOS cells
   The tree and dividers held about 1000 of the lane's 1490 devices, and every BSIM-CMG device
   costs the same in a transient whatever its fin count. Compact clocked-CMOS and
   transmission-gate cells (div2 28 devices, ser2 20, retime 16) halved the tree bench's CPU with
   every tree row still met at all four corners.

Retime outputs too weak for the mux gates
   Each 4:1 data-switch gate is about 15 fF, and with 4-fin output inverters the gate sagged by
   158 mV at ss_cold when its branch turned on. The outputs went to 10 fins (PMOS) and 12 fins
   (NMOS), which leaves 71 mV of sag.

Retime q/qb skew into 15 fF
   With symmetric 11-fin outputs the skew was 6.3 ps at ss_cold, because each slave gate's PMOS
   opens on the later inverted clock. A 3-fin master inverter on the true side and the asymmetric
   outputs bring it to 1.55 ps.

Tree lost bits after the junction and contact estimates
   With junction areas and the per-fin contact estimate on every device, the dividers and the ser2
   cells became about 1.8 times slower at ss. In design runs there, the second divider took 86 ps
   from the clk3g125 rise to the clk1g56 rise (49 ps before the estimates), and the slow edge of the
   16:8 stage came 48 ps after clk1g56 (27 ps). The 16:8 outputs then reached the 8:4 stage only
   14 ps ahead of the falling clk3g125 edge (79 ps), and its 1-fin a latch needs about 33 ps there.
   Lane 0 lost bit 24 at ss and bit 72 at ss_cold, and the tree bench stopped on the missing lane
   edge. The retime flops were not involved, since the lanes still had about 41 ps to their 4:1
   windows.

   The slave pull-up of div2 went to 4 fins, qb to 4 fins PMOS and 6 NMOS, and q from 8 fins to
   20 PMOS and 12 NMOS. The PMOS-heavy q rises early and falls late. On clk3g125 the rise starts the
   16:8 data through the next divider and the fall samples it at the 8:4 stage, so the skew is setup
   gained. The a latch of ser2 went to 2 fins, which brings its setup at ss to about 25 ps. The 8:4
   setup (tree_ser84_setup_ps) is now 51 ps at ss and 60 ps at ss_cold (80 ps at tt, 56 ps before).
   tree_window_before is 41 ps at ss and tree_window_after 46 ps at ff, as before the fix, because
   the retime flops did not change. The dividers draw 0.058 mW at tt and 0.067 mW at ff, against
   0.046 and 0.053 mW before.

Eight-four stage sampled inside the second divider's half cycle
   The 16:8 stage launched on clk1g56, one clock-to-q of the second divider after clk3g125, and the
   8:4 stage sampled on the falling clk3g125 edge 160 ps after its rise, so the divider, the ser2 and
   the latch's setup shared 160 ps. With every wire load doubled the lane lost 53 of 146 bits at ss
   and 50 at ss_cold in the sign-off run of 708b1ce, and the lane bench's new comparison at the mux
   inputs put 48 of them in the tree at ss (signoff sim of the lane bench on ed5eaf2). The 8:4 stage
   was then moved to clk84, clk3g125 taken again by a retime flop on the local ck270, so it sampled
   280 ps after the clk3g125 rise that moves the 16:8 stage (DR24). clk84 now comes from a ckflop
   (see the note on rank one short of setup below).

Local clock buffers made the lanes late against their windows
   The local buffer's delay (17 ps at tt, 27 ps at ss with wire = 2, design runs of ckbuf_cmos as
   sized in be4546d) adds to every lane's launch. With the old phases (lane k out on ck(k+2)) the
   lanes sat 23 ps before and 89 ps after their windows at tt (design run of the tree bench, commit
   not recorded). Lane k now leaves on ck(k+1), 120 ps ahead of its window, and the tree bench takes
   the 4:1 windows from its own select buffers' handovers.

Hand-offs 80 ps apart ran out of time with doubled wire loads
   With rank one on ck270 and the output or hold flops on ck90, a retime flop's clock-to-q of about
   75 ps at ss_cold with wire = 2 left 0.2 ps of setup (design runs of the tree bench, commit not
   recorded). Every hand-off after rank one became 120 ps or a whole period, with one more rank in
   each lane, which then held 13 retime flops and added 4 UI of latency. The lanes now hold four
   ckflops at rank one, retime flops at rank two and in the hops, and outflops at the outputs, with
   clk84 from a ckflop.

First divider's release slipped a cycle
   At ss with wire = 2 the first clk3g125 rise came 224 ps after the local ck0 edge that it should
   follow (tree bench before 91a276f, commit not recorded), so every clock and the whole lane came
   160 ps late. The 1-fin reset output and the 1-fin synchroniser stack of div2 were too slow to
   open the master before the next rise. They went to 3 and 2 fins, and the tree bench's slip count
   reads 0 there.

Rank one short of setup with doubled wire loads
   With clk84 from a retime flop and rank one on the same local ck270 a period later, the lanes
   settled up to about 135 ps after clk84's edge at ss with wire = 2, which left rank one 24.7 ps of
   separation at ss and 36.9 ps at ss_cold, under a retime flop's own setup there, and the tree lost
   20 and 13 of 80 bits (tree bench on 91a276f). Doubling the retime flop's internal devices gained
   a few ps at the slow corners and took the holds at ff to 14.5 ps, so it was reverted. A strong
   single-output flop for clk84 (ckflop) alone gained about 14 ps at rank one and still lost 14 bits
   at ss. Rank one clocked through a second local buffer gives it 80 ps or more there, but the
   buffer's delay comes out of the second rank's 120 ps: as retime flops 11 bits were lost and as
   ckflops 10, now at the second rank with 16.5 ps of separation (tree bench on 5048355). In that
   run ss_cold with wire = 2 lost no bit, but its lanes changed 14.2 ps before their window. The fix
   takes all four lanes from rank one to a rank two on the next local ck270, which leaves 160 ps
   less one buffer and one clock-to-q (55.7 ps of separation at ss with wire = 2, signoff sim of the
   tree bench on 11773af), and the lanes leave one period later. With retime flops at the outputs,
   ss with wire = 2 still lost 4 of 80 bits with every hand-off held, because the lanes changed only
   1.3 to 8.7 ps before their windows (design run of the tree bench at ss before 11773af). The
   outputs are now outflops, a retime flop with a stronger master and slave stage, whose clock-to-q
   is about 20 ps shorter at the slow corners with wire = 2 and 10 ps at ff. The tree keeps all 80
   bits at every locked corner and at ss and ss_cold with wire = 2, and its lanes change at least
   27.0 ps before and 31.2 ps after their windows (signoff sim of the tree bench on 11773af and
   3930ec5).

Tree bench on kit flops (bench)
   Kit flops with their D sources at vdd and their supply at 0 gave no operating point. Every
   source now ramps with the supplies. signoff replaces a deck's copy of a kit cell with the kit's
   extracted netlist, whose pins run vss vdd clk d qn, so flops written in the CDL's pin order sat at
   0.2 to 0.3 V. The bench instantiates the extracted order and carries no copy. A meas that finds
   nothing voids the run, so every crossing is first checked with a min and max over its interval.
   The divider outputs follow the supply ramp and gave a false first rise, so edges are counted
   from 450 ps. With every node saved the measures took 5 CPU minutes, so the deck saves only the
   nets that it measures.

Channel
-------

Skin-effect form
   A series resistance of R_dc + k(1+j)√f gives a large internal inductance at low frequency. The
   line came out near 54 Ω at Nyquist, and the ladder was 0.12 dB off. The conductor term is now
   sqrt(R_dc² + 2j·k²·f), with Z0 taken at Nyquist.

Loss squeezed into a short ladder
   With all the loss in 15 ps of ladder behind the delay line, the pulse response taps were off by
   2.5% of the peak. The branch values are refined against the line's own S21 and S11, which brings
   them under 0.7%.

Lane
----

Eye closed at the slow corners at boost code 3
   The first lane runs used code 3 (about 1.6 dB). The 5.5 dB of the loaded trace left 118 mV of eye
   at ss and 127 mV at ss_cold. Code 5 gave 145 and 157 mV, and code 7 gave 175 and 195 mV, so the
   lane runs at code 7 until training picks the code.

No operating point at ss_cold and ff
   The latch loops of the CMOS tree and dividers give gmin and source stepping nothing to converge
   on (the whole lane deck at a steady supply fails its operating point at ss_cold and ff). The
   tree and the dividers now sit on their own supply, vddd, which ramps up from zero over 100 ps,
   and rstb stays low until 410 ps. The CML supply is steady from the start.

Lane figures taken from an unsettled bias
   The first lane bench ramped one supply under ``uic`` with vbn started at 0.4 V. The ramp dragged
   vbn to 0.31 V at ss, and about 1.3 pF of tail gates on the 50 µA diode brought it back with a
   time constant near 2.6 ns. At the first compared bit (3.2 ns) vbn was still 0.375 V and the
   supply current was still rising from 16.5 to 22.8 mA, so the published 181.9 mVppd at ss came
   from the earliest bits and the energy read about 15% low. The bench now takes the CML blocks and
   the bias from their operating point (the CML supply is steady while vddd ramps), prints vbn and
   the supply current over the first compared word and the word one PRBS7 period later (the same
   bits), fails beyond 1%, and takes energy over the compared bits only. At ss vbn moves 0.08% and
   the supply current 0.16% between those words, and the eye at code 7 reads 305 mVppd (design run).

Faster bias line tried and dropped
   A 1:8 mirror through a PMOS pair into a 40-fin diode would cut the bias time constant to about
   0.3 ns. Its FinFET output conductance left the tail currents -12% to +8% off across the corners
   (operating points with a 3500-fin tail load), so the single 50 µA diode stays. On the settled
   lane at ss vbn moves by about ±1.2 mV within a word with the data and its word means stay within
   0.4 mV, which changes the tail currents by under 1%.

Model steps taken before the supply settled with doubled wire loads
   The lane model's step deck checks that the supply current moves by under 1% over a clock period
   before its first step. With doubled wire loads at ss it moved by 1.16%, and the model stage
   stopped. The deck now waits six clock periods instead of three.

Model steps read before the pads settled (open)
   The step deck runs 20-UI runs and takes the high level over the 2 UI before the fall. At code 7
   at ss_cold the pads still fell by 1.6% over those 2 UI and stood about 3% above their settled
   level (sign-off run of 43a03ac, step deck of the model bench, schematic), so each rising
   transition ends its record short of the level it settles to. Runs of 48 UI settle the levels
   (0.15% over 2 UI at ss_cold), but they lowered the model's eye. On the cells with the slices'
   own bias the model eye at ss_cold went from 185.8 mV with 20-UI runs to 172.9 mV with 48-UI
   runs (design run and the first sign-off run of 63b431e), the model eye at ss fell to 134.8 mV
   against its 140 mV row (signoff sim of the model bench at ss on 63b431e), and the model's
   agreement with the transistor lane at ss_cold went to 26.9% against 20%. With 20-UI runs the
   largest move is 0.92, 1.98, 2.69 and 0.27% at tt, ss, ss_cold and ff (lane and model reruns). The longer record takes in the tail of the driver's tail-gate and bias-line
   recovery (about 1.5 ns, see the driver bench entry above), which the linear model then adds up
   over the pattern. Whether that tail belongs in the model, and in what form, was not settled in
   this work. The runs stay at 20 UI, the reader prints the largest move of the low and the high
   level over 2 UI, 2 UI short of each edge (step_level_move_max_pct, spans that stop short
   because the lanes change ahead of the edge's reference instant), and no limit is set on it.
   It is listed in signoff/pending.

Eye closed with doubled wire loads
   With every wire load and contact estimate doubled, the lane's eye closes at tt (-314 mVppd) and at
   ss (-342 mVppd), and every training score is negative, while the driver bench alone still gives
   4.24 dB at code 7 at tt. The wire = 2 eye rows are printed and gate nothing. The cause was not
   isolated in this work. The 4:1 mux and the select buffers, whose nodes carry the largest
   contact estimates, are the first suspects. It stays open and is listed with the open items.
   In the lane reruns on the cells of 63b431e the eye with doubled loads is open at tt (159.56
   mVppd, code 7, no errors) and at ff (249.18 mVppd, code 6), and still closed at ss and ss_cold
   (-341.89 and -321.43 mVppd).

Boost code picked on unsettled runs
   Code 7 was chosen from the early, unsettled lane runs. On the settled lane at ss codes 3, 5 and 7
   give 230, 276 and 305 mVppd (design runs), so 7 is still the best. The lane now runs at the code
   that training on the model picks.

Lane run too slow
   The first lane run at tt took 18 CPU minutes with Gear integration and a 0.5 ps step. Trapezoidal
   integration with a 2 ps print step, a 1 ps ceiling and KLU gives the same waveform at the
   modulator within 2 mV at about a third of the CPU time.

Tree bench stalled at ff
   The ff run of the tree bench crawled at about a second a step. Floating stack nodes in the off
   latches are the likely cause. ``rshunt=1e12`` on the tree and lane benches lets ff finish in
   minutes.

Gmin warnings read as failures (bench)
   A singular-matrix warning printed during gmin stepping at ss_cold voided a driver run. The log
   check now looks only for errors, fatal messages, aborts and a time step too small, and every
   bench also checks that its transient reached its stop time.

Comparisons inside ngspice scripts (bench)
   In an ngspice control block ``>`` inside ``let`` redirects output, and ``min(a, b)`` gives a
   complex number, so an early tree bench could print zero errors from a failed run. The bench uses
   ``gt`` and ``lt`` with explicit tests, and a missing sample now counts as an error.

Corner parameters set in the clock and tree decks (bench)
   Both decks set ``.param vdd=0.7 rscale=1 cscale=1 wire=1`` after the corner header, and ngspice
   takes the later of two definitions. signoff writes the corner's parameters once more after the
   deck, so the recorded figures did use each corner's supply and spread (the ss handover sits at
   56.813 ps either way), but a deck run on its own would not. The lines are gone, and no deck sets
   a corner parameter.

Stale measurements in loops (bench)
   A failed ``meas`` in ngspice keeps its old value. With one lane edge window cut to 2 ps in a copy
   of the tree deck, the run reused the previous bit's edge and printed a plausible margin. Every measurement in the
   clock and tree loops is now set to 1e30 before it is taken and checked after, and a missing one
   stops the run with an ngspice error.

Power by block booked on the supply pins (bench)
   The lane bench booked every block by the current into its vdd pin. The boost slices and the
   trim DAC sink their tails from the pads, whose pull-ups are the driver's back-termination and
   the modulator, so at tt with code 7 the boost line read 0.00 µW while the slices sank 5.5 mA,
   which the driver and termination lines carried instead. Every CML block is now booked by the
   current out of its vss pin, and the termination has no line of its own. At tt the boost line
   reads 3848.79 µW at code 7 and 68.27 µW at code 0 (design run), and the blocks add up to the
   supply within 0.01%.

Handovers read while both selects were low (bench)
   The lane bench took every falling zero crossing of one select less the next as a handover and
   used their median. Each select is high for a quarter of the period, so both are low for half of
   it, and where their low levels rang by a few tens of mV about each other the difference crossed
   zero several times a period. At one crossing of the specification's ranges the bench stopped
   after a complete transistor run with "handover from lane 1 lies 36.2 ps from its nominal
   instant", and that point had no figure. A handover now counts only where the difference falls
   from above a quarter of the select swing to below minus a quarter, and it is timed at the zero
   crossing inside that fall. Each select's levels are its 10th and 90th percentiles over time,
   not over samples, because ngspice crowds its steps at the edges. A select that never leaves one
   level, or a span with more than one handover beyond its whole periods, fails the measure. In
   unit tests, selects that ring by 30 mV about each other while low give the handovers of the
   clean waveform within 0.1 ps.

Lane operating point at ff after the device primitives (bench)
   With every transistor an nfet or pfet primitive the lane bench at ff stopped before its first
   time step: Newton, gmin and source stepping failed under KLU, and so did the transient op, at
   node iref. The DC circuit is the one it was, since the primitives move only capacitors, and the
   old cells' operating point at ff had got through on source stepping alone, with the same failed
   gmin steps at every corner. ngspice's own sparse solver reached it in dynamic gmin stepping, and
   over 2 ns of the tt lane it ran at about the speed of KLU (54 against 47 CPU s). A lane whose
   operating point fails under KLU now runs once more on the sparse solver and says so in a note.
   At ff the lane then carried every bit with the sign-off run's model agreement (2.16%, signoff
   sim of the lane bench on the converted cells).

Figures moved by the junctions and contacts
   Against the release run of 6ff9f92, the sign-off run of 78f99dd (schematic, every device with
   its junctions and contact estimate) moved these by more than a tenth:

   - Eye height at ss from 310.7 to 209.0 mVppd and at tt from 321.8 to 271.0 mVppd, and eye width
     at ss from 0.850 to 0.775 UI. The pad node went from about 200 to 320 fF and the mux output
     and the select edges slowed (see the entries above), which the larger pre-driver, slices,
     select buffers and the smaller mux switches recover only in part.
   - Energy at tt from 0.725 to 1.025 pJ/bit: the pre-driver went from 8 to 13 mA, the select
     buffers from 4.4 to 8.8 mA and the slices from 5 to 7.4 mA at code 7.
   - Handover error with pair offsets at ss from 2.98 to 3.77 ps (5.9 ps before the select buffers
     and the mux were re-centred), because the select edge is slower at the crossing.
   - Tree margin ahead of the window at ss from 58.0 to 40.8 ps, and after the window at ff from
     37.6 to 45.8 ps, because the dividers and latches are slower and their q drivers now skew
     the divided clock's edges (see Tree lost bits after the junction and contact estimates).
   - Model agreement at ss_cold from 17.2 to 13.3% and at tt from 4.1 to 2.4%, since the eyes
     changed with the design; its row holds at every corner.
   - Worst-sign offset after trim from 4.6 mV (tt) to 5.9 to 7.1 mV at every corner, in runs of the
     offset bench on the wider comparator trim. The comparator now nulls itself and the balanced
     residual is under 0.6 mV, so what is left is the output stage's own mission term (DR15), which
     grew with the slices and the pre-driver. It stays open for the trim in mission.
   - The 1e-12 eye estimate at ss from above 200 to 87.9 mVppd (printed, a stretch row), because the
     worst handovers grew with the eye's loss of height.

Figures moved by the larger coupling capacitors
   Between the sign-off runs of 78f99dd and 43a03ac the lane changed in three places: the
   comparator's trim bank (about 0.05 fF on each pad), the base slice's enable coupling (about 1 fF
   on its common source) and the slices' coupling capacitors, 1.1 times larger with the same
   resistors, so their time constant went from 75 to 82 ps. These moved by more than a tenth:

   - The 1e-12 eye estimate at ss from 87.9 to 78.4 mVppd (model, printed, a stretch row). Code 7
     at ss fell from 4.217 to 4.124 dB and the model eye with the worst handovers from 154.2 to
     150.0 mVppd, and the tails of the statistical eye lose more than its centre.
   - Model agreement from 2.40 to 3.24% at tt, from 13.30 to 15.58% at ss_cold and from 3.36 to
     2.27% at ff. The longer time constant leaves each slice steered for longer after an edge, and
     the model carries each edge with the run before it only (see Model eye a quarter under the
     transistor lane), so its error grows where the slices are strongest. The row holds at every
     corner.
   - Training now picks code 7 at ff as well (score slope at the top code 1.77 mV, against -1.01 mV
     before), so it picks the top code at every corner.

Lane model
----------

Model eye a quarter under the transistor lane
   The first model added one rising and one falling step at every edge and read 242.6 and
   229.9 mVppd at tt and ss (code 7, matched handovers) against 319.1 and 305.1 mVppd on the
   settled transistor lane, 24% low. Each boost slice's gates follow the pre-driver through a
   coupling capacitor and return to vdd with a time constant near 90 ps, so an edge one to four
   UI after an opposite edge finds its slices still steered and switches them fully the other way.
   The sum of two plain steps misses this by up to 77 mV at the pads at ss. The error grew with the
   code (13%, 22% and 25% at codes 3, 5 and 7 at ss). The step deck now also measures the edge that
   ends a pulse of 1 to 4 UI, taken against the transitions of the edges before it, and the data
   eye and the statistical eye use the response that matches the run before each edge. The model
   then reads 311.6 and 281.4 mVppd (2.4% and 7.8%), and 15.7% and 1.0% off at ss_cold and ff, in
   the whole sign-off run. Two errors remain open. About 8 to 10 mV a side of level error is left
   after runs of 3 UI or more at ss, and at ss_cold the model spreads lone bits over 76 mV where the
   lane spreads them over 20 mV, because each edge's response depends only on the one run before
   it while the slices remember about two UI.

Model stage over its CPU budget
   The short-pulse patterns roughly tripled the step deck, and the model stage took about 220 CPU
   seconds at one corner against the planned 120. Measuring the pulses in one polarity and
   mirroring them (the deck holds no mismatch, and the two polarities agreed within 0.5 mV) cut the
   step deck's simulated time from 6.4 to 4.0 ns a code. In the whole sign-off run the model bench
   took 164 to 173 CPU seconds and the lane bench 373 to 417, against the planned 120 and 360. The
   clock cases (about 60 CPU seconds) stay at their 0.5 ps step. In the sign-off run of 581eea1,
   with other runs sharing the machine, they took 222 to 245 and 436 to 507. This stays open.

Driver tail and bias line followed the transition density
   The driver's tail gate sat on a 6-fin diode (about 4 kohm) holding about 380 fF, and the shared
   vbn line on a 50 uA diode behind 200 ohm holding about 1.3 pF, so they recovered with 1.5 and 2.6
   ns. Each crossing dips the pair's common source, the tail's overlap carries the dip onto its
   gate, and the tail current followed the pattern. The 20-UI step records ended before the levels
   settled (2.69% over 2 UI at ss_cold), and the pads' zero level 28 bits after a 1010 burst sat
   3.7% (code 7) and 4.2% (code 0) of the long-run amplitude away from the level after a single edge
   at ss_cold (design runs on the cells of 708b1ce). vbn is now driven by an 80-fin diode at 16
   times the reference inside a loop through the master, so it stays within 0.5 mV of its old level
   at every corner with about 110 to 170 ohm, and the tail gate's diode and mirror run at 16 times
   their old current with 100 fF. The burst move reads 0.035% at ss_cold and 0.025% at ss
   (clean-clone CI run of 87a13f5, driver bench). A stiff line without the loop (a plain master, a
   copy and a PMOS mirror) put vbn 10.8 mV high at tt and 7.5 mV low at ss (design runs of the
   tx_output operating point, commit not recorded), because the copy's and the mirror's drains sit
   0.1 to 0.2 V from the diodes they copy, so it was dropped.

Settled step records made the model eye worse
   With 48-UI step records the levels settled (0.019% over 2 UI), but the model eye at ss fell to
   130.9 mVppd (signoff sim of the lane bench at ss on a99c0cf) and the model agreement at ss_cold
   read 27.83% (signoff sim of the lane bench at ss_cold on b39fb1d). Rebuilding the model from
   those records cut to 17, 25 and 33 UI changed its eye by under 1 mV, so the record length was not
   the cause. The 20-UI runs had read their levels while the pads were still moving, and that held
   the older model eye up. Leaving out the short-run edges dropped it to 154.57 mV (model rebuilt
   offline from the ss_cold step records of b39fb1d, design run), so what the model lacked was the
   slices' memory of earlier edges: at ss_cold code 7 a single edge overshoots the settled level by
   53% of the swing 5 UI later and 26% 8 UI later. The step deck now records the edge after every
   PRBS7 run length from one to seven UI, which gives 0.96% at ss_cold (trained code 4) and 8.39% at
   ss (signoff sim on 22671fb). At code 7 the model still reads the ss_cold eye about 20% under the
   lane (218 against 272 mVppd, offline rebuild), because a linear sum of single-edge steps
   overstates the ISI of slices that saturate. That part stays open.

Lone-pulse edges read the top codes low with the slices in saturation
   With the slices resting at the pads' common mode, training at ss on the model picked code 4 and
   the lane ran at 164.35 mVppd, while code 7 gave 219.19 mVppd, and the model read code 7 25.31%
   under the lane at ss and 29.65% under it at ss_cold (sign-off run on the cells of this revision
   before the fix, schematic and model). Output-stage runs of a PRBS7 record at ss (design runs,
   schematic, pads into the bench's 50 ohm lines) located the error at the pads: the model built on
   the lone pulses read the pad eye at 296 mV where the circuit gave 384 mV at code 7, 300 against
   355 mV at code 4 and 260 against 249 mV at code 0. The error sat on the first bit after an edge
   (26 mV on average, none from the third bit on) and grew with the local density of edges, because
   a lone pulse starts from a settled level and in a dense pattern the slices and the pre-driver
   never settle. Corrections that also depend on the run before (measured on pairs of short runs)
   took the error at code 7 only from 33 to 26 mV rms. The step deck now sends a seeded random
   record of 128 bits after the plain fall, and one correction for each run class (1, 2, 3, and 4
   to 7 UI) is fitted by least squares over it. Fitted on a random record, that model read the
   PRBS7 pad eye at 393, 357 and 256 mV for codes 7, 4 and 0 (2.3%, 0.6% and 3.1% off, rms error
   9.5, 7.0 and 6.0 mV). Corrections that also depended on the one or two runs before fitted
   their own record to 3.7 and 1.3 mV rms but read another record's eye 9% and 20% low (fitted on
   PRBS7, read on a random record, code 7), so they were not kept. A model rebuilt from the new step deck at ss then
   read the lane's modulator eye at 218.6 against 219.2 mVppd at code 7 and 160.4 against
   164.4 mVppd at code 4 (offline rebuild on the cells before the first two slices shrank, model
   against schematic), and its scores rose with every code to code 7.

Fitted edge corrections end short of zero (open)
   The least-squares corrections of the short-run edges span 8 UI, and the fit takes them as zero
   beyond that. At ss, code 7, they still read 1 to 7 mV there against peaks of 56 to 94 mV (step
   deck of the design runs before the first two slices shrank), and the model carries each one on
   past its record with the exponential tail that it gives the measured records. The model's eye
   agrees with the lane within 3.1% at every corner with this, so it stays, but a longer fit window
   or a model that stops the correction where the fit did would make the two consistent.

Bias line with no DC path at the Newton start
   The whole lane at ss_cold with the passives 15% low found no operating point at wire 1 and 2.
   The old iref, Rdist and vbn pair had no DC path to ground but a diode that is off at the Newton
   start, so the matrix was singular at vbn. A 30 ps lane deck failed with Rdist at 170 ohm (the
   crossing's value) and passed at 100 and 200 ohm, so the solver stalled and the bias had no second
   state. Every node of the new bias has a device conductance from the start, and the deck runs at
   four crossings at wire 1 and 2 with no solver option changed. The lane bench at that crossing is
   now a run of make crossings.

Logic
-----

Reset test blind to some flops
   The Icarus reset test sees a flop only when its value reaches an output. In mutation runs on
   copies of the RTL, removing the asynchronous reset from the PRBS7 register, the half-word toggle
   or the word register passed it. Synthesis now fails when any flop lacks an asynchronous reset or set (``make synth``).

Shut eye trained to code 0 and reported success
   At ss with wire = 2 every model score was negative (-212.6 mV at code 0 to -163.6 mV at code 7).
   The monitor clamped the scores at zero, and the firmware kept the lower code on a tie, so it
   wrote code 0, the worst, set train_done, and the lane entered mission with no open eye. The score
   is now two's complement, and when no code scores above zero the firmware sets train_fail and the
   sequencer ends in FAIL with cause 6 (TRAIN_NO_EYE). The logic bench's case shut_eye covers it.

Routed logic
------------

Comparator answer on a one-cycle path (flow)
   The first flow run timed cmp_out as an ordinary input with half a word clock of budget, and its
   path through the vote counter, the majority compare and the trim code update missed setup by
   634 ps at the slow corner. The comparator answers a cmp_clk rise that the logic launched, and
   trim_vote samples cmp_out on the edge that raises cmp_clk again, at least two word clocks later.
   The constraints now give that path two cycles for setup and keep its hold check on the
   launching edge.

Trim mean behind the decision (RTL)
   With that fixed, the second run still missed setup by 112 ps at the slow corner, from the swap
   register through the vote counter and the decision into the sign-magnitude mean of the two trip
   codes and on to the pad code. The last decision of a search settles only bit 0 of its code, so
   trim_loop now forms the mean for both values of that bit from registers and lets the decision
   pick one. A Yosys equivalence run (equiv_make, equiv_simple, equiv_induct) on the old and new
   trim_loop proved all 168 matched signal bits equal (ports, registers and same-named wires, the
   mean itself left out because it now differs where it is not used). The setup slack at the slow corner is
   now positive.

ABC ran without a delay target (flow)
   The stock flow takes ABC's delay target from the first ``-period`` in the SDC by text matching,
   and the first constraints gave the periods through Tcl variables, so the target file was
   empty and ABC mapped without one. A config variable with the period came next, which wrote
   the word clock's period twice. The SDC now gives the periods as numbers and reads the word
   period back from the clock. The routed slack, area and power were the same with and without
   the target (flow bench runs at 0.0637 ns of setup slack at the slow corner).

Flow bench over its CPU budget (flow)
   With the stock settings on eight threads the flow took 24 CPU minutes, 14 of them in detailed
   routing and 7 in timing-driven global placement. Without timing-driven placement (setup slack
   stays above 60 ps) and on one thread it took 15 CPU minutes but as many minutes of wall time.
   On four threads it takes about 20 CPU minutes and 8 minutes of wall time, which is what the
   flow bench uses, against the planned 5 CPU minutes. Detailed routing of the 3,900 cells on ASAP7
   took 9 to 14 CPU minutes in each of the four variants that ran to the end (placement density
   0.45 or 0.55, one to eight threads, a tie cell for each flop or one for all). This stays open.

Timing repair stopped on a half adder (flow)
   After the RTL change, repair_timing stopped during clock tree synthesis with ODB-1200
   (InsertBufferBeforeLoads found a half adder's SN output listed as a load). The kit's adder map
   had built the counters from HAxp5 and FAx1 cells. The flow now leaves ADDER_MAP_FILE empty, so
   ABC maps the adders from gates, and the run completes.

Offset trim
-----------

Decision transients too slow (bench)
   The first decision deck simulated a whole cmp_clk period and took 3 CPU seconds, because its
   print step of 2 ps also set ngspice's largest step (1330 time points). Larger steps failed to
   converge at the comparator's clock edge. A decision now gives the comparator 500 ps to evaluate
   (the whole 1.28 ns half period only when it has not resolved there) and ends 150 ps into the
   reset half. It runs at steps up to 4 ps and again at 2 ps after a too-small step. Each decision
   takes about 1.1 CPU seconds, and one corner of the offset bench 410 to 510 CPU seconds in design
   runs, against the planned 5 minutes. The fault check runs a fault's corners one after another,
   so the chopper fault alone took 1177 s of the first CI run with the flow bench. The bench now
   runs four of its twelve independent draws at a time, each ngspice run on one thread, and takes
   the CPU time of each run from its own wait4 rusage. At tt that gave the same figures as the
   release run in 71 s of wall time instead of 307 s (signoff sim, 249 CPU seconds).

Worst-sign draws with the wrong signs (bench)
   In the kit's BSIM-CMG model a positive delvtrand lowers the threshold (+20 mV gives 18% more
   drain current on one fin at 0.4 V of gate drive), where the draws assumed the opposite. The draw
   meant to put padp above padn put it below, the MSB draws were swapped, and the driver pair's sign
   was tied to the wrong pad. It showed in the sign of each draw's before-trim offset in the bench's
   notes. The draws now follow the model's sign, and each worst-sign draw reads
   the mission offset with the driver pair at both signs, because the trim can't see that pair
   (its tail is off while bal is high) and the code holds for either.

Attempts on the offset after trim
   The row offset_after_trim (at most 5 mV over the worst-sign draws) was met at tt before the
   junctions and contacts (4.614 mV, offset bench on the tx_stage subcircuit, commit not recorded)
   and then missed. It stands open after three recorded attempts, each with its own note here:

   1. The pre-driver and driver terms (Trimmed mission offset above the row at ss). First-stage
      loads of 180 Ω, the driver's own tail mirror and 1100-fin driver switches took the worst-sign
      mission offset at ss from 7.2 to 4.70 mV in the operating-point proxy, with the driver pair's
      term at 1.23 mV (design runs, commit not recorded).
   2. The comparator's own range (Comparator trim out of range with the parasitics in). The
      switched copy of the trim bank's drain nodes and an 11-fin input pair ended every
      comparator search by code 18 of 31 with no trim_fail. The offset after trim then read 7.10,
      5.93, 6.58 and 6.99 mV at tt, ss, ss_cold and ff (sign-off run of 43a03ac), every draw with
      its balanced offset nulled within 0.55 mV.
   3. The output stage's bias (Figures moved by the slices' own bias, and DR27). The slices'
      own bias gave 6.99, 5.39, 5.37 and 8.57 mV (sign-off run of 63b431e), and the stiff bias
      line 6.58, 5.35, 5.34 and 8.84 mV (clean-clone CI run of 87a13f5). The clean-clone CI runs
      of e7e5f24 and a74b36b read 6.579, 5.349, 5.343 and 8.843 mV, with every seeded draw at or
      under 1.761 mV.

   What is left is the output stage's own mission term, which the balanced trim can't see, because
   the driver's tail is off while bal is high. The trim in mission (REFINE) is the mend and is not
   built.

Offset after trim over 5 mV at crossed corners
   The offset bench was run once, outside CI, at seven crossings of the specification's ranges. The
   worst-sign draws ended at 6.04 mV (ff, 0.665 V, 80 °C, passives 15% high), 6.82 mV (ff, 0.735 V,
   -20 °C, 15% high), 7.87 mV (ss, 0.665 V, 80 °C, 15% low) and 5.33 mV (tt, 0.665 V, 80 °C, 15%
   high), against at most 5 mV. Every seeded draw stayed at or under 1.84 mV, and the tail margin
   and the lowest pad held at every crossing. At ss, 0.665 V, -20 °C with passives 15% low the two
   worst-sign draws with padp above padn ran the comparator's own trim to code 31, set trim_fail
   and kept 32.8 mV, as with doubled wire loads (entry below). The split of the worst-sign misses
   between the comparator's residual and the driver pair that the trim can't see was not measured.
   These cases are listed with the crossed corners in the datasheet and are not mended.

   With the junctions and contacts in and the comparator's wider trim, ``make crossings`` on
   a42d3d0 left 4.10 to 9.66 mV after trim in the worst-sign draws at the eight crossings, met only
   at ss, 0.665 V, -20 °C with passives 15% low. The worst is 9.66 mV at ff, 0.735 V, -20 °C with
   them 15% high. The comparator's own trim ended at codes 15 to 18 of 31 with no trim_fail, so the
   misses are the output stage's mission term, as at the locked corners (entry Comparator trim out
   of range with the parasitics in). The lowest trimmed pad fell to 0.330 V at ff, 0.665 V, 80 °C
   with slow passives, where no row holds it.

Continuous and stepped trims one decision apart
   In ``make cosim`` at tt (first worst-sign draw) the continuous co-simulation and the stepped
   bench chose the same final code (+27), but at trim code +26 in the swap-low search, within a
   fraction of a DAC step of the comparator's trip point, the continuous run answered 0 and the
   stepped run 1, so the swap-low trip codes differ by one. The continuous run carries the
   comparator's and the pads' state from one decision to the next, and the stepped bench starts
   each decision from settled pads. The pads had settled to 0.025 mV and the comparator resolved
   within 151 ps, so the difference comes from state carried over from the previous decision near
   the trip point, which was not isolated further. The mean of the two trip codes moves by half a
   step at most from this. It is open, and the make target reports it.

Comparator trim step coarser than planned
   The comparator's own trim steps are about 2.5 to 3 mV near code 0 rather than 2.2 mV, because
   the trim bank's current rises with the input difference, and the steps vary from about 2.5 to
   4.7 mV along the code (design runs of the comparator alone, trip points by bisection of single
   decisions). A 13-fin input pair came closer to 2.2 mV but ended the ff worst-sign search at
   code 31, which sets trim_fail. A variant with magnitude and steering switches twice as wide was
   characterised later in the same design runs (range ±88 to ±143 mV at code 31) and not taken,
   because the offset bench and the lane were closed on the first sizing. In the offset bench the
   comparator's worst-sign offset takes codes up to 29 of 31 (ff).

Comparator trim out of range with doubled wire loads
   In ``make wire`` at ss_cold with every wire load doubled, the two worst-sign draws with padp
   above padn (one with each comparator sign) ended their comparator search at code 31, set
   trim_fail and kept their 35 mV before-trim offset. At wire 1 the same draws need code 27.
   The trim bank's current reaches the integrating nodes through drain nodes whose capacitance
   the doubled loads raise, so each code removes less offset. The variant with magnitude and
   steering switches twice as wide (entry above) is the mend. It is open, because the
   lock holds the offset row at wire 1 only and the lane and the offset bench were closed on the
   first sizing.

Comparator trim out of range with the parasitics in
   With junction areas and contact estimates in every cell, the offset bench at ff ran the
   comparator's own trim to code 31 in all four worst-sign draws. Each set trim_fail, so the pad
   searches never ran, and 46.9 mV was left after trim. Before the parasitics the largest
   comparator codes were 25, 23, 27 and 29 at tt, ss, ss_cold and ff. In design runs of the
   comparator behind the chopper (trip points by bisection of single decisions), code 31 reached
   0.92 to 1.08 times the worst-sign offset of about 48 mV. A unit that is switched in hangs its
   drain node on the side it steers to, and that node's junctions and contacts slow that side
   against the unit's own current. The steps therefore shrank along the code, code 0 sat 1.05 mV
   from the null at ff, and codes 0 and +1 were 0.3 mV apart. The dummy node on the other side
   now carries a copy of the bank's drain nodes, switched by the same bits, so every code adds the
   same capacitance to both integrating nodes, and the input pair went from 12 to 11 fins.

   In the same design runs code 0 sits within 0.02 mV of the null, the steps near code 0 are 3.1
   to 4.3 mV, and code 31 reaches 1.55 to 1.81 times the worst-sign offset over the four corners
   (1.52 at ss_cold with wire = 2, 1.54 at ss_cold with the passives 15% low). An input 0.5 mV
   either side of the trip point still resolves within half a cmp_clk period (rising answers in
   180 to 390 ps), the kickback at the comparator's inputs settles to within 2 µV of the pad
   difference before the next rising edge, and each pad sees 2.75 fF through the chopper at tt
   (2.80 fF before). An 8-fin pair without the copy reached 1.47 times at ss_cold, but with steps
   of up to 4.8 mV near code 0, and switches twice as wide or 10 fF integrating capacitors gained at
   most 0.16.

   In the offset bench the largest comparator code is now 16, 16, 18 and 16 of 31 at tt, ss,
   ss_cold and ff, with no trim_fail. The offset after trim is 7.10, 5.93, 6.58 and 6.99 mV. The
   draws that set these figures null their balanced offset within 0.55 mV, so what is left is the
   output stage's own mission term (see Trimmed mission offset above the row at ss). At ff the two
   worst-sign draws with the MSB source strong stop at pad code 63 on the DAC's major carry with
   7.6 mV balanced and 1.3 mV in mission. At ss_cold the lowest pad at the worst-sign draws' codes
   (±44 to ±57) is 0.324 V against 0.33 V. These stay open. ``make wire`` was not run.

Mission operating points from a transient op (bench)
   Once the pad searches ran at trimmed codes, some of the offset bench's operating points failed
   Newton, gmin and source stepping and came from ngspice's fallback transient op, which stops
   before the output stage's bias has settled. At ff that left both pads tens of mV low and read
   12.0 and 16.4 mV after trim for two draws whose converged figures are 1.3 and 7.0 mV. At
   ss_cold the comparator's sign runs and many decisions started from it too. The same decks
   converge directly without the comparator, whose tail and bank nodes sit between leakages while
   it idles. The bench now puts 1 GΩ on every node in place of 1 TΩ and gives its operating points
   1000 Newton iterations, a decision that still falls back is run again with the next solver
   settings, and any other deck that falls back fails the bench. No run at the four corners falls
   back now, and 1 GΩ moved the lowest pad at ss_cold by about 1 mV.

A step ceiling that ngspice never read (bench)
   The lane bench's deck asked for a 1 ps ceiling through ``.options maxstep=1p``, and its comment
   said the lane ran at 1 ps steps within 2 mV of a 0.5 ps run. ngspice has no such option, so
   the ceiling was the 2 ps print step all along. A run with the option at 2 ps printed exactly the
   same figures at ss and at ss with wire = 2 (signoff sim of the lane bench on the cells of
   e7e5f24). The ceiling is now the fourth argument of ``.tran``, at the 2 ps that every lane figure
   so far was made with, and the comment says so.

Mux inputs sampled at the opening of their windows (bench)
   The lane bench took each lane at the centre of its window on the ideal phase grid and left out
   the select buffers' delay, so it sampled near the opening of the real 4:1 window. The tree's
   lanes settle tens of ps before that, so no count changed, but a late lane would have been read
   as good. The bench now measures each handover's delay from the selects in the same run (7.0 ps
   at tt, signoff sim of the lane bench on the cells of 18f3040) and samples the centre of the
   delayed windows. The measurement has its own tests.

Chopper bench with no check on its operating point (bench)
   The deck measurement tests found that with a position's net missing the chopper deck printed an
   empty gain and ran on. The gains are now taken from differences set to 1e30 first and checked,
   and a pad difference under 1 µV stops the deck.

Chopper settling judged against a difference that a fault takes to zero (bench)
   The first settling check of the chopper bench judged the crossed difference's last move against
   the difference itself. With the planted fault that puts both comparator inputs on padp, that
   difference is zero, so every fault run stopped with an error, chopper_crossed_gain had no value,
   and the fault check failed in the clean-clone CI run of e7e5f24. The move is now judged against
   the pad difference, and the CI run of a74b36b caught the fault. The same bench showed the
   supply current still moving by 9 times its value at 1 ns with wire = 2 at ss (signoff sim of the
   chopper bench on the cells of a10f61e), so it now runs 2 ns
   and takes its final spans at 1.6 to 2.0 ns.

Characterisation shared between benches, tried and dropped (bench)
   To cut CI time the model and lane benches at one corner were made to share one characterisation
   through a store keyed on the decks' text. It gave the same figures at tt in a design run, but
   the tool notes say that benches share no results and write no cache, so it was removed before
   any CI run. The model stage instead runs its four decks side by side, and the model's clock
   deck runs only the matched and worst-sign cases.


CI near 50 minutes (flow, bench)
   The clean-clone CI runs of a74b36b and 1442ae3 took 49.5 and 54.5 minutes on 8 cores: 36.9 and
   39.0 for the rows, whose benches keep every core busy, and 11.2 and 13.9 for the faults, which
   wait on the flow fault's whole OpenROAD run. Detailed routing is most of that run. At 30%
   utilisation and 0.45 placement density it left 763 violations after its first iteration
   against 771 and took the same CPU, and the global router's layer adjustment at 0.5 instead of
   the kit's 0.25 gave the same routes, so both were dropped (flow runs on the RTL of 64b39ea).
   Eight threads instead of four cut global and detailed routing from 8.0 to 5.7 minutes of wall
   time with the same slacks, which is what the flow fault gains once the other faults end. The
   rows' CPU came down where a finer step bought nothing: the clock bench at 1 ps instead of
   0.5 ps (every figure within 0.025 ps), the tree bench at a 3 ps ceiling (margins within
   0.18 ps; at 4 ps the tt run stopped on a time step too small) and the model's step decks at
   3 ps (the model's eye 0.2 to 1.3 mV lower, no trained code changed; the deck also ran at the
   fourth crossed corner and with the pre-driver fault). The unit tests now run beside the
   sign-off run instead of before it. The CI run of 3f9361f with these took 50.8 minutes (37.8 for
   the rows, 12.3 for the faults) on a machine that ran the same transistor lane deck at tt in 367
   CPU seconds against 309 in the run of a74b36b. The offset bench's mission run, which gives only
   the headroom, then went to 3 ps (tail margin within 0.7 mV, lowest pad within 0.1 mV), and the
   model's statistical eye to a transform length with small prime factors instead of the next
   power of two (scores within 0.001 mV, a third less CPU). The driver bench stays at 2 ps: at
   3 ps its boost moved by up to 0.031 dB, as much as the thinnest boost margins (signoff sim of
   the driver bench on the cells of 3f9361f). The clean-clone CI run of 2f6c8c4 took 44.7 minutes:
   32.3 for the rows and 11.8 for the faults, of which the flow fault still took the whole time.

make wire read the driver's crossing runs (bench)
   make wire on bb603c6 stopped in its table: the driver at tt with wire = 1 printed
   pad_node_cap_schematic_ff twice (282.3 and 280.2 fF). signoff sim also runs the at variants of
   a bench's rows, and the driver's crossing rows put five folders under the run, which the rule
   read with a wildcard. Each wire run now reads only its own folder (corner_wire_N.0), as make
   crossings does; the table was rebuilt from the same 30 runs.

Clock bench refused at crossings with varied passives (tool)
   make crossings on bb603c6 has no clock figures at crossings 2 and 4 to 8: signoff sim stops with
   "the deck of bench clock never uses {cscale}". The deck's own text names rscale but no
   capacitor, while the cells that it includes scale theirs with cscale, so the check reads too
   little. The same refusal came on b9b404a. No stand-in capacitor goes into the deck to pass it.
   The clock runs at those crossings now scale the resistors alone and leave cscale at the base
   corner's value, as the crossings table says below it, and the item is open in signoff/pending
   with a tool: reason.

Offset bench at the slow corners with doubled wire loads (bench)
   make wire on bb603c6 has no offset figures at ss and ss_cold with wire = 2: the bench stops with
   "comparator output changed during the reset half". A signoff sim of the offset bench at ss with
   wire = 2 on b9b404a stopped the same way, so the primitive conversion did not bring it. It is open in signoff/pending; the
   comparator's reset with doubled wire loads is not yet examined.
