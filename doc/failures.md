# Design failures

Each entry is a design attempt that missed its target, with the run that showed it, the cause and the fix. Figures are from the schematic transistors unless an entry says otherwise.

## Loop and benches

- **Transient operating point of the whole loop.** The first loop decks failed with "Transient op failed, timestep too small" at every corner (plain ngspice, tt, `loopbench` free-running deck). The ring and the TSPC stages have no stable DC solution that gmin or source stepping can find. The decks now start from `uic` with VCTRL and C1 set by `.ic`, and the first reference cycles are spent settling.
- **Time step of the transistor loop.** With a 3 ps maximum step the whole transistor loop stopped with "timestep too small" after 1.4 to 12 ns (tt, 12.5 ns free-running deck). Leaving blocks out showed the ring with its bias and the pulse generator as the sources, and no option (KLU, gmin, rshunt, pivtol, chgtol, itl4, gear) cured it at 3 ps. It runs clean at 2 ps, which costs about 13 s of CPU for each reference cycle with 346 devices.
- **Loop bench on transistors alone.** At 13 s a cycle the balance search and the 128-cycle step run (about 360 cycles) would take over an hour a corner, against 30 minutes. The loop bench uses the specification's two-run arrangement instead: a settling run with the behavioural ring and dividers fitted at the corner, and ten cycles on transistors alone started at the settling run's balance.
- **Settling run step.** The settling deck stopped at a 4 ps step with the transistor pulse generator in it (tt, trial deck, "timestep too small" at 34.5 ns). Backward-Euler damping (`xmu=0.4`) let the first cells run at 4 ps, with a net trial charge within 4% of a 2 ps run (−97.7 fC against −94.4 fC) at 3.9 s a cycle instead of 6.1 s. With the final ring and bias every trial stalled again at 4 ps (tt, loop bench, 18.6 ns), so the settling run is back at 2 ps with the damping kept, and a run that stalls is repeated at half the step.
- **Behavioural ring fitted against VBN.** The settling run's ring was fitted to the transistor ring's frequency against VBN, but the transistor ring pulls VBN 2.3 mV below what the bias gives into the behavioural ring's small load. The behavioural ring then ran 1.3% fast at the same VCTRL (6.076 against 6.000 GHz, tt), and the balance search found a VCTRL 18 mV below the transistor ring's 6 GHz point. The bench now corrects f0 with one free-running run of the settling deck.
- **Net charge of short trials.** With four start-up cycles the trial charge was not monotonic in VCTRL far from the balance (+0.7 fC at 285.8 mV, +19.9 fC at 287.8 mV, tt). A rerun at reltol = 1e-4 gave the same values, so the cause is the start-up pull-in and not the solver. Trials now start measuring after six cycles.
- **Repeated time points.** An XSPICE event iteration in the behavioural divider wrote 20 rows at the same time, and the waveform reader refused the file. The reader now keeps the last row of a repeated time and still refuses time that goes backwards.
- **Static offset of the loop at tt.** In the first whole run the settling run balanced with the windowed NODE edge 12.2 ps late of PREF, over the 10 ps lock limit, and its spur read −29.9 dBc (loop bench, tt). The PREF trim stage (one fin at l = 32 nm) gave PREF a 29 ps edge against NODE's 12 ps at the matched gate pair, and UPB reached the pump switch one small inverter after UP. A two-fin trim stage at l = 20 nm and a four-fin UPB inverter cut the pump bench's static offset from 8.2 to 4.0 ps at tt (2.8 ps at ss, 3.5 ps at ff) and put PREF 3.4 ps after the PULSE rise instead of 11.1 ps.
- **Step response stalls after the trim.** In the clean-clone CI run after the PREF and UPB trim, the settling run's 134-cycle step response stopped with "timestep too small" at 480.5 ns with a 2 ps step, at 238.9 ns with 1 ps and again at 0.5 ps, at tt and ff alike (trouble reported on the bench's REF inverter supply). The same times at two corners point at the stimulus, not the loop. The ss corner ran through and locked. Outside CI, 1 fF wire loads on the three nets of the bench's REF driver (the resistor output, the first inverter's output and REF) let the stalled step responses run through at 2 ps at tt and ff, each rerun from the whole run's own deck. The ff transistor run still stalled with them (10.4 ns at 2 ps), and its rerun at 1 ps was not made. With them the tt settling run locked (4.4 ps, spur −47.0 dBc), the tt transistor run counted 24 in every cycle and came back to 9.6 ps after the step (0.61 mW), and the ff settling run locked (0.2 ps, spur −41.4 dBc). This fix is not in the loop bench yet, because it has not been through a whole run, so lock_typical and power stay open.
- **Output count against REF.** The transistor run counted 23 CLKOUT rises in one cycle after the phase step (tt), because a CLKOUT rise falls within a few picoseconds of the REF input edge in this design, so the count between REF edges flips with any phase move. The count is now taken between successive injected NODE edges, which come from the same ring.
- **Injection fit from a geometric settling.** The first fit of the injector took the ratio of successive error steps in two detuned runs as 1 − β. The slow run did not settle geometrically, because a pull-down injector hardly moves an early edge, and the fit returned β = 0.35 on the early side where the corrections showed about 0.12. The fit now samples the correction c(e) = d − Δe at every cycle of both runs and takes the zero and the slope on each side from those samples (tt: zero −5.3 ps against PREF, β 0.23 late and 0.12 early).
- **Transistor run stalls at ff.** With the 1 fF loads on the REF driver nets, the ten-cycle transistor run still stopped with "timestep too small" at ff and 2 ps (10.4 ns in the whole run; 15.3 ns in a 16-cycle deck of the same run here, trouble reported on the REF driver's resistor output). Adding 1 fF to every control net (EN, INJ, FAST, TRACK, PRESET, PD, RSTN, BAND0..4, NSEL0..2, ICP0..2) alone did not cure it (11.9 ns). Adding 1 fF to STATE0..2 and DIVCLK alone did (ff, 16-cycle deck, 2 ps, run through). The counter's STATE outputs leave `girth_core` with no wire load and the bench connected nothing to them, so one-fin inverters drove nets with almost no capacitance. The reported trouble node is only the first node in ngspice's list that fails to converge, so it pointed at the bench stimulus both times. The loop bench now loads every control net and every logic input (STATE0..2, DIVCLK) with 1 fF·cscale·wirescale, and `girth_core` itself still has no load on STATE0..2.
- **Larger step on transistors.** With the cure above, the whole transistor loop stalled at 3 ps at ff (2.55 ns) and at 4 ps at tt (2.57 ns), each on a REF edge. The pulse generator alone, driven by an ideal REF, stalled at 4 ps (tt and ff) and 6 ps (ff), and a chain of its SLVT delay stages with their 0.15 fF local loads stalled at 6 ps at tt, while the same chain with 0.5 fF nodes ran at 10 ps. Gear, xmu = 0.4 and 0.45, trtol 1 and 20, reltol 1e-4 and vntol did not cure it. The step limit therefore sits in the small SLVT nodes of the pulse generator, not in the bench.
- **Accuracy of a larger step.** A 12-cycle transistor trial at the same preset and start (tt) gave −0.210 fC at 2 ps, +0.017 fC at 2.5 ps and +0.202 fC at 3 ps, with settled errors of 2.5, 7.5 and 11.2 ps. At 0.54 fC per mV that is 0.4 mV of balance between 2 and 2.5 ps, against the 0.2 mV that the refinement must reach, because the transistor ring's period moves with the step. Transistor runs stay at 2 ps. A 16-cycle settling trial gave +0.150, +0.116 and +0.058 fC at 2, 2.5 and 3 ps (0.84 fC per mV), and its error sequence turned noisy by ±0.3 ps at 3 ps, so the settling run first took 2.5 ps (0.04 mV and 0.5 ps from 2 ps).
- **Charge dump when the hold switch closes.** With TRACK closed half a cycle after the first injection, CPOUT had floated near VDD and dumped 3.1 fC into C2 (tt, settling trial). That is a 0.6 mV step of VCTRL that relaxes into C1 over about 13 cycles, so it disturbed every trial in the same way. The runs now close the hold switch from the start with CPOUT preset to VCTRL.
- **A PREF before the first windowed edge.** The ring needs about 4.07 ns from EN to the first NODE rise that passes WIN (tt), a little more than one reference cycle, so EN always rose before the previous REF edge and the PFD saw one PREF with no NODE edge, which held UP for a whole cycle. REF now starts with the edge of the first injection, and the reference phase is chosen so that the windowed rise lands at the wanted error (−20.2 ps for −20 ps asked, tt).
- **Injection fit against a nominal drift.** With the drift of each detuned run taken from the preset's Kvco, the late-side slope read 0.28 to 0.32 in the slow run and 0.10 to 0.15 in the fast run at the same errors (tt). That Kvco came from two VCTRL points 0.4 mV apart. The fit now measures the drift of every cycle from the NODE rises between injections (2.42 and −5.80 ps against 2.78 and −5.22 ps nominal), and the preset's Kvco is a line through all its VCTRL points. The two runs then agree within about 0.3 ps of correction, and the fit gives a zero 3.7 ps late of PREF with β 0.115 late and 0.095 early (tt, within 0.1 T of the zero).
- **WIN open after reset at ff.** With RSTN released while the ring was stopped from the start, WIN rose with RSTN at ff (−40 °C) and passed the first NODE rise after EN, 60 ps after it, while at tt the first window came 24 rises later (calibration runs, ring free-running). The counter's dynamic window nodes had never been clocked and sat at their uic value of 0 V. No reference phase can put PREF on a rise 60 ps after EN, and aligning the next window left a DN pulse of about 4 ns with no PREF. The bench now runs the ring for the first 0.8 ns with RSTN low, so every dynamic node is clocked into its reset state before the ring stops, and the first window then comes 4.06 ns after EN at both corners. A counter released with a stopped clock after power-up could open the same spurious window.
- **VCTRL step at the start of every run.** With the hold switch closed from the start, VCTRL rose by about 245 µV in the first 20 ps of every run (tt, settling and transistor trials alike), about 1.2 fC into C2 as the uic start brought TRACK and the pump up. C2 shares it with C1 over about 13 reference cycles, which put a decaying drift of about 0.5 ps a cycle into every trial and into the spur cycles. A VDD ramp did not change it, and starting TRACK at VDD by `.ic` turned it into a 450 µV step down. The bench now measures the step once for each loop in a 0.3 ns run and presets VCTRL and CPOUT lower by it, so that VCTRL and C1 start equal.
- **Band search at ss.** The first signoff run of the new bench at ss stopped in the band search, because band 15 ran near 2.5 GHz and its 2 ns measuring window held only five NODE rises against the eight required. The short band-search runs now need three rises, and the calibration run that becomes the preset still needs eight.
- **Settling run at 2.5 ps.** In the signoff run at ff both first settling trials stopped with "timestep too small" (19.7 and 35.7 ns, cause unrecorded) and were rerun at 1.25 ps. The same two decks run through at 2 ps, with charges within 0.06 fC of the reruns (−0.574 against −0.513 fC, −1.534 against −1.488 fC), so the settling run is back at 2 ps.
- **Lock at ff.** With the settling run and the spur cycles in order (locked_settling 1, spur −47.9 dBc on transistors), the transistor run's error after the 0.2 T phase step was −28.8 ps and came back by only about 2.0 ps a cycle, to −10.6 ps at the tenth cycle against the 10 ps lock limit, so locked read 0 (signoff sim, ff, settling at 2.5 ps). With the settling run at 2 ps it read −11.1 ps (signoff sim, ff, spur −49.0 dBc, 0.81 mW), and an earlier run of the bench before the start-step preset reached −7.0 ps (2.3 ps a cycle). The step delays REF, so NODE is early and the pull-down injector's correction is saturated near 1.3 to 1.5 ps a cycle on that side (fitted β_early 0.065 within 0.1 T at ff, against 0.25 to 0.5 planned), with the residual drift of about 0.7 ps a cycle adding to it. The cause is the injector's weak early side, not the bench.

## Ring, bias and output buffer

- **Light starving.** With VBN near 0.5 V the fine range was 4.7% at ss and 11.6% at ff, because the ring's sensitivity to VBN depends on the corner. Moderate starving (VBN near 0.43 V) gives 7.1 to 12.1% (ring bench, tt, ss, ff).
- **Missing VBP connection.** The first bias left VBP floating and the ring barely ran. The VBP diode was connected.
- **Floating band plates.** A switched-off band capacitor with a floating plate let the frequency drift 3% over many cycles. Plate resistors of 1 MΩ divided by the weight still let switch leakage pull the plates to about 0.4 V (1.5% drift), and 250 kΩ divided by the weight fixed it.
- **Weak bias diodes.** Five-fin diodes gave a 3% frequency drift over 15 cycles after start-up while VBP settled. Fifteen fins settle within 0.1% by the second cycle.
- **Unloaded outputs at ff and −40 °C.** Every step of 1.5 ps or more failed, caused by drivers with almost no load (the dummy tap and the bench's stand-in inverters). The dummy tap now carries 3 fF and every bench stand-in output 0.5 fF.
- **Ring length.** At l = 80 nm band 31 reached only 5.6 GHz at ss. At 60 nm it reaches 7.2 GHz.
- **Band overlap at ss.** R1 = 22 kΩ with a 1.35 fF unit capacitor gave −6.1% overlap at ss, and R1 = 18 kΩ gives 5.1% against 10% (ring bench, ss). The next step, R1 near 14 kΩ and a 1.3 fF unit, would raise the lowest band at ff to about 3.8 GHz and Kvco further. This row stays open.
- **Injection strength at ss.** One injector size gives β = 0.41 at tt, 0.47 at ff and 0.17 at ss against 0.25 to 0.5, a spread of about 2.9 times. An LVT injector or a pulse width that tracks the corner was not tried yet.
- **Operating point at ff and −40 °C.** The kit models reach NaN in the operating point on nodes held only by off devices. A 10 GΩ shunt on every node helps, and the ring bench's own retry with a lower shunt on VCTRL made ff run in plain ngspice. Under the sign-off command any ngspice error voids the run, so the retried points void the ff run and the band rows at ff have no figure yet.
- **Ring bench time.** The ring bench takes 242, 274 and 521 s at tt, ss and ff, because steps of 3 ps and more fail and each device step costs about 3 ms. With the real divider, counter and PFD as loads it takes longer.
All figures are from the schematic transistors in plain ngspice decks in a scratch folder, unless an entry names a bench run.

- **Ring pushing at a fixed current.** Fed from ideal currents into the bias diodes, the first ring (RVT inverter pair 96/64 fins at l=60n, RVT header 192 and footer 128 fins) pushed +116 %/V at tt, 25 C, band 24 and 51 uA in the diode, +123 %/V at ss and 125 C and +64 %/V at ff and -40 C, and slowed 9.6% from -40 to 125 C. The ring was never in the rail-limited regime that gives about -1/VDD: the inverter pair conducts only partly on the slow input ramps and the charge on XP, XN and XE adds a supply-proportional step, so a bias made of VDD-tracking current could only make it worse. More starving, smaller starving devices, larger or shorter inverters and LVT inverters all left +20 to +250 %/V at 6 GHz. An SLVT inverter pair pushes -53 to -115 %/V at a fixed current, nearly independent of temperature, and the bias now adds a small supply-tracking share.
- **LVT inverter pair.** With LVT inverters the ring's own pushing swung with temperature (+83 %/V at -40 C, +6 %/V at 125 C, ss, band 29), so the diagonal extremes (0.735 V and -40 C against 0.665 V and 125 C) differed by 6.2% at ss while the pushing row read only +6 %/V. SLVT inverters fixed it.
- **Threshold-referenced floor from a mirror.** A floor current V/R copied through PMOS and NMOS mirrors into the ring diodes moved 52 to 120 %/V with the supply (tt). The kit's output conductance is about 33 %/V at 10 uA whatever the length from 60 to 250 nm, and at 0.665 V the core's PMOS (VSD 0.12 to 0.17 V) came close to triode. The ring current is now summed in the VBP diode from sinks whose current does not depend on their drain voltage: a PTAT beta multiplier, one long RVT device with its gate at the supply and the VCTRL converter. The threshold-referenced core only sets VPRE and IREF.
- **Supply-tracking device alone.** The gate-at-supply device is CTAT (-22% from -40 to 125 C at every corner), so with the supply-tracking share at about 25% the ring drifted -7% over temperature (tt). A larger PTAT share fixed it.
- **Unsettled frequencies.** The first tuning runs timed NODE from its 4th to 8th rise, about 1 ns after the supply ramp, before the band plates and the bias had settled (up to 6% off at ff and -40 C). The temperature tuning was about 5% off and the drift bench showed it (tt band 24 ran 5.1% faster at 0.665 V and 125 C than at 0.735 V and -40 C). Every bench now times NODE after 2.5 ns (2.0 ns in the ring bench's band sweep, 1.0 ns after a VCTRL step), and the bias was retuned on settled runs.
- **Fine range at the top bands.** Without a fixed capacitor the ring reached 14.6 GHz at ff in band 31, where it no longer tuned: fine range 3.0% and band overlap -45% (ff, light loads). A fixed 5.5 fF on every node brings band 31 to 10.7 GHz at ff (fine range 6.7%) and keeps 6.86 GHz at ss.
- **Trap stalls from the running counter.** With the divider and counter running as loads, band transients at ff and -40 C stopped with "timestep too small" (trouble at vctrl or en_b) at a 2 ps step, 0.9 to 1.8 ns into the run. A 10 GOhm shunt, KLU, gear, xmu and a larger VCTRL capacitor did not help. A 1 ps step or chgtol=1e-17 ran through at two to three times the time. Holding the divider and counter in reset also runs through, moves the ring by 0.016% (ff, band 22) and cuts the time of a run by three, so the ring and drift benches hold RSTN low.
- **Ring bench time.** With one transient for each VCTRL point and the supply ramp, the ring bench took 19 min at ff, and it stopped at the free run because band6 and vbest were first assigned after a transient and vanished with it. Both are now declared before the first run, and the band sweep steps VCTRL from the bottom to the top of the window within one transient.
- **Drawn against simulated ring.** The first drawing put the header and footer at l=60n, while every scratch run had them at 40 nm. A device-by-device comparison of the netlist against the simulated ring found it before any bench ran on it, and the drawing was corrected.
- **4 GHz at ff, hot and low supply.** With a 0.72 fF band unit, band 0 at ff ran above 4.0 GHz at 0.665 V and 125 C, so a band chosen at 0.735 V and -40 C needed VCTRL 0.180 V there (margin -19.9 mV; drift procedure at a 4 GHz target, scratch run). The low bands drift about 10% over temperature because their node is mostly ideal band capacitance, where the bias's PTAT share is not cancelled by the inverters. A 0.82 fF unit gives +42.9 mV at ff, +39.9 mV at tt and +40.3 mV at ss (the last two with 0.72 fF).
- **Free run after the band sweep at tt.** The ring bench at tt (0.82 fF unit) stopped with "timestep too small" (trouble at vpref#branch) 2.72 ns into the free run at 6 GHz, after the whole band sweep had passed, with a 1.5 ps step. The same run alone, after one band run, and at ten nearby VCTRLs ran through, so the stall depends on the run's history and is rare.
- **Temperature target.** At a frozen band and VCTRL at the 6 GHz point, each corner at its own supply, the final ring moves 3.13% (tt), 2.33% (ss) and 3.66% (ff) over -40 to 125 C (drift deck, scratch run), against the 3% target. The curve is bowed (lowest near 25 C), so a larger or smaller PTAT share trades the cold end against the hot end. The drift rows hold with 87 to 90 mV of margin, so the bias was left there.
- **VPRE from the core's follower at ss.** The preset of C1 took 2.00 µs at ss and −40 °C against 1.2 µs (filter bench, ss, d0cc0a5). The 154-fin follower sank only the 33 µA of its 10 kΩ load, and VPRE sat 16 mV higher at ss (0.341 V). A sink alone would not do: from an ideal source the C1 preset took 1.55 µs at 0.341 V, 1.06 µs at 0.325 V and 0.86 µs at 0.315 V (scratch deck, ss, −40 °C), because the RVT preset switch works in weak inversion. VPRE now comes from a supply divider at 0.471 of VDD through a small amplifier, a 160-fin follower that sources and an RVT device that sinks, which gives 0.795 µs for C1 and 0.496 µs for VCTRL at ss and −40 °C (filter bench, ss, 17d3787).
- **First VPRE buffer in standby.** The first buffer met both preset rows, but with PD high VPRE floated to 0.145 V instead of 0.197 V, and the preset switches leaked 0.29 and 0.30 nA, about 2.7 times as much (standby bench, ff, 125 °C, e64e7ec). The follower went back to the core's density and PD now opens the sink device's source rather than pulling its gate.
- **VPRE follower at 154 fins.** The filter bench gave no figure at ff and −40 °C: "timestep too small" 0.52 ns into the supply ramp, on a logic driver node of the bench (bc9049b). 96, 128, 150 and 160 fins ran through the same deck, so the follower has 160 fins.
- **Ring bench at ff, stop-time sliver.** The ring bench stopped at ff with "timestep too small, trouble with node vnsel2#branch" in its injection sweep, after about 1355 s, so the band rows had no figure at ff (signoff sim, ff, d0cc0a5). The control script hands times to ngspice with six significant digits, so every stop time and REF edge lies on a 10 fs grid, and so do the 2 ps steps after them. When the steps met the stop time on that grid, ngspice ended the last step 0.09 fs short and tried the sliver as a step, where the branch current of an ideal gate source cannot converge. Five standalone decks on that grid all stalled, about one run in 200 does, and a corner has about 90 runs. A flat PWL corner 1.005 ps before every stop time, off the grid, ends every run on its stop time (ring bench at tt, ss and ff, 38ad4ae). The earlier stall of the free run at tt (vpref#branch, 2.72 ns) probably had the same cause; it was not rerun.
- **Ring bench run time.** After running the mid-window point only for bands within 15 mV of the best VCTRL for 4 or 6 GHz, dropping the separate free run and starting injections sooner, the bench took 859, 865 and 868 s of CPU at tt, ss and ff (signoff sim, 38ad4ae), against 1057 and 1122 s before at tt and ff, and against an aim of 600 s. The 32 band runs are half of it, mostly the 2 ns of settling after the supply ramp and the 1 ns after the VCTRL step. Several bands in one run would save about 60 ns a corner, but would move the band figures by up to 0.5%, because they include that settling. Not made.
- **Fewer injection points.** Taking every other early or late point out of the fourteen fine points moved beta by 0.01 to 0.03, in one direction on the late side (tt, 6 GHz, late 0.438 to 0.417, offline on the ring bench's tt and ff logs). Not kept.
- **beta_early at 6 GHz on its window edge.** The outermost early injection point lies within 0.1 ps of 0.1 T from the zero, so beta_early_6g takes one of two values as it falls in or out (0.448 or 0.406 at tt, 0.539 or 0.497 at ff). It now runs after its neighbour and sits on the line through them (ring bench, tt and ff, 38ad4ae).
- **Replica lines at the ring's density, no capacitor.** With the four leg devices at 15 fins the period spread with INJ low was 0.075 ps, but the pulse narrowed from 0.158 to 0.124 T at 6 GHz and 0.128 T at 4 GHz, and β went to 0.384/0.526 (ring bench, tt, working tree before cc115fa). The replica's own kick on its lightly loaded lines (23 and 31 mV) sped it up. 45 and 90 fins without a capacitor gave 0.142 and 0.155 T in scratch decks at tt, and 90 fins would cost about 160 µW of bias.
- **Replica lines with too much decoupling.** With 1 pF, VBNR was still at 0.17 V 10 ns after the supply ramp, and 200 fF on 15-fin legs gave no steady pulse at the first edges (scratch, tt). Branch wp-spur13 carries 50 fF on each line, with 30-fin legs.
- **Replica lines with 100 fF and the old width replica.** 30-fin legs with 100 fF each (cc115fa) gave a spread of 0.113 ps and β 0.372/0.590 at 6 GHz (ring bench, tt), but at ss the lines had not settled 2.9 ns after the ramp, so the bench read a 0.164 T pulse against 0.125 T settled. With 50 fF the settled ss pulse was 0.120 T, at its limit, so the width replica's starving devices went from 144/96 to 134/89 fins (ba6cc59).
- **β early after the replica lines.** Taking the kick off the ring's lines brought β late at ff from 0.610 to 0.461 in the loop fit, but raised the early side: 0.597 and 0.593 at tt and ff in the ring bench, and 0.672 and 0.524 in the loop fit (signoff sim ring, scratch loop fit, wp-replica-bias 2ad5ab7). A wider pulse alone (width replica at 126/84 fins, 0.178 T) gave 0.359/0.602 at tt, and a weaker node-B injector with it 0.429/0.574, because the injector's zero moved (scratch ring-bench sweeps, tt, 6 GHz). Both injectors scaled to 0.75 gave 0.295/0.434 in one scratch sweep at tt, not yet run at every corner or at 4 GHz, so `injection_beta` stays open.

## Divider, counter and the drawn gates

- **Net-name clash.** Internal nets `fb` and `FB` are one node in ngspice, which does not tell case apart. The feedback was shorted and the counter stuck. The nets got distinct lower-case names.
- **Operating point at ff and −40 °C.** The counter alone failed with "trouble with node x2.rst", and only `rshunt=1e9` cured it. The window bench ramps VDD from zero instead.
- **"Timestep too small" in the window bench.** It stopped at tt (0.49 ns) and ff (1.78 ns). Tighter chgtol, itl4, gmin, rshunt, KLU and vntol did not help, while `reltol=1e-4` with `chgtol=1e-17` did, at about twice the CPU time.
- **Two NODE rises per cycle at ff.** At N = 16 and 4 GHz the window passed two rises with 0.011 T of margin. Charge sharing in the first stage of the NODE-clocked flip-flops, with the data device next to the dynamic node, pulled `window_x` from 0.74 to 0.33 V when the feedback rose while NODE was low. The NODE-clocked device now sits next to the output in both stacks.
- **Wire loads.** With the 0.15 fF loads at ss and 6.3 GHz, WIN came 33 ps after the NODE fall with 25 ps of setup on the feedback. Retiming from a registered, buffered Q1, with reset to state 1, and LVT in the window flip-flop gave 25 ps and 57 ps.
- **Window bench count.** The bench stored the WIN level instead of the comparison, so `win_rises` read 0.73. It now stores the comparison.
- **Gate cells shared between blocks.** We tried one inverter cell in the netlists of tspc_div2, counter and pfd (netlists edited by hand in `build/`, not committed). ngspice printed "Warning: redefinition of .subckt inv, ignored" once in the window bench and twice in the ring bench at tt. `signoff sim` voided neither run, and the figures did not move (window: one NODE rise per cycle at N = 16 and 24, margin 0.3984 T; ring: 2.3691 to 9.2356 GHz, overlap 44.47 %). ngspice keeps the first definition and drops the others, so a change or a planted fault in one block's copy can be lost without an error. Each block now carries only cells named after it (`pfd_and`, `pfd_flop`, `counter_flop`, `counter_inv`, `counter_nor2`), and no deck defines a subcircuit twice.
- **Wires that cross instead of joining.** Two drafts of the counter ran a wire straight through the middle of another wire that it was meant to join (the q1_b riser through the chain wire, and sel6_b through the drain column of the select gate). xschem joins a wire end that lands on another wire, but two wires that cross are separate nets. A drawing check caught both before netlisting, and the wires were split at the junction. The netlist comparison would also have caught them.
- **Stale number in a reason.** The old reason for the counter's clocked pull-up said that Q of tspc_div2 carries 24 fins of counter gates. With the first flip-flop at 2 fins it carries 28 (four clocked devices in each of six flip-flops), and the drawing says 28.

- **Ratio change into a false cycle.** The counter's twisted ring (q1 from the NOR of the selected q4, q5 and q6) had no way back from a state off its legal cycle, and the sequencer kept div_rstn high through a ratio change. In lock the reference edge sits in the state right after q1 rises (q1..q6 = 100001 at N = 16), and extending the ring to six stages from there, or from 011110, enters a 12-state cycle with three DIVCLK and WIN pulses every 24 NODE rises. The ratio_change bench on the present netlists read 14 periods off 24 at N = 16 and none at N = 18 (tt, NSEL 99.6 ps after the windowed rise), and its sweep of every counter state failed at N = 16 states 0 and 4 and N = 18 state 4 (the same sweep as `make ratio-states` at tt, on the netlists of de2a358). The logic bench around a model with the same ring ended in CAL_FAIL (STATE 7, STATUS 0x04) at 4 of 16 NSEL arrival times, because the band search counted three DIVCLK edges a cycle and walked to band 0. No bench changed NSEL without a reset, and the model's counter counted modulo N. Flip-flops 3 and 5 now take q2(q3 + q5_b) and q4(q3 + q5), found by an exhaustive search of two-literal gates on the stage inputs that keep every legal cycle and lead all 64 states into the selected ratio's cycle. The gates sit in the first stage of a gated flip-flop cell, so the shift path gains no gate delay, and a private inverter gives q3, so the window's q1 keeps its own load. The sequencer also holds div_rstn low for one cycle on every ratio change, and the model's counter is now the same ring. Either repair alone passes the logic bench case, and together they give 0 periods off at tt, ss and ff, with the window margin at 0.3985, 0.3617 and 0.4257 T (signoff sim of 2d51e4f). The chain still counts at 11 GHz at ff and at 7.5 GHz at ss (scratch runs of the ratio_change deck). The sweep of every counter state then leaves no period off 24 in any of the 17 cases at tt, ss or ff (`doc/ratio_states_tt.md`, `_ss.md`, `_ff.md`).
- **Case clash in the gated flip-flop.** The first drawing of the gated cell kept the plain flip-flop's internal nets a, b and c beside its new ports A, B and C, which ngspice would have merged. The netlist showed it before any run, and the internal nets were renamed.

## Pulse generator, PFD, charge pump and loop filter

- **Pulse generator, four RVT delay stages.** PULSE peaked at only 0.13 V at tt, because a 12 ps gap was too short for the NAND3. The delay chain was lengthened.
- **Pulse generator, six RVT delay stages.** The pulse was 15.3, 22.8 and 10.6 ps at tt, ss and ff. RVT delays change by 2.2 times between ss and ff (LVT 2.04, SLVT 1.94, SRAM 2.39), and these models are slower hot in every flavour, so temperature does not help. SLVT with four stages at l = 40 nm brought the pulse to 25.1, 34.5 and 19.3 ps. The target of 0.12 to 0.18 of the 6 GHz period is met at tt only; ss (0.207) and ff (0.116) stay open, and no gate-delay fix was found.
- **PREF trim stage.** One fin at l = 40 nm gave a PREF delay of 15.9, 27.0 and 9.6 ps at tt, ss and ff, too sensitive to the corner. At 28 nm it gave 12.8, 21.2 and 7.9 ps, and 32 nm was kept as the balance.
- **Pump mirrors at four fins.** At 20 µA (FAST) and ss the up current fell to 9.8 µA at 0.45 V, because the PMOS diode needed 0.51 V. Twelve fins fixed it. RVT PMOS at twelve fins left 8.5% worst mismatch and SRAM PMOS brought it to 7.3%. About ±6% is the floor set by the output conductance at l = 80 nm.
- **PFD reset path.** A NAND2 and inverter from UP and DN gave a 47 ps overlap at tt (44 ps with four-fin outputs). Taking the reset from a NOR of the set nodes with a three-fin set stack gave 27 ps.
- **Pump dummy loads.** Dummy gate loads on the unused UP and DNB inputs made the operating point singular at ff. They were removed.
- **Loop filter hold switch at 72 fins.** Ron was 712 Ω at 0.45 V at ss and −40 °C, above R1/20. It was raised to 100 fins (513 Ω).
- **Switch leakage.** No NMOS meets both the Ron rule at ss and the leakage budgets at ff. The SLVT switches leak 2.66 µA at ff and 125 °C with 0.45 V across them, so the droop budget holds only if VPRE floats while PD is high. The preset switch leaks 7 nA while tracking at ff and 125 °C, against a 0.6 nA budget. Both stay open with the standby and offset benches.
All runs below are plain ngspice decks on the schematic transistors of the ring, bias, buffer, divider, counter and PFD, with a local ring variant that carries the injector under test, REF driven through a PWL source, 1 kOhm and two kit inverters, and every transient started from a VDD ramp with `uic`. The 6 GHz points use band 24 at tt, 29 at ss and 15 at ff, the 4 GHz points band 16, 23 and 1, all at VCTRL 0.325 V. Here e is the injected NODE rise against PREF and c the advance of the edges three and four periods later.

- **Replica fed by a sharp edge, sensed by a NAND3.** A replica stage with half the ring's starving devices, a quarter of its inverter pair and half its band bank gave a pulse of 0.130 to 0.164 T over the six points. Its share of T rose with the band code (0.120 T at band 0, 0.179 T at band 31, tt), so the replica carried too much fixed capacitance against its bank, and the corners used different bands for the same frequency. The bank was raised to three quarters of the ring's and the starving devices to 180 and 120 fins, which flattened the share to 0.147 to 0.158 T over bands 0 to 31 at tt.
- **Uniformly scaled replica.** Three quarters of every ring device with 0.6 of the bank did not cut the spread between ss and ff (0.165 against 0.138 T at 4 GHz) and made the band dependence worse (0.135 T at band 0, 0.180 T at band 31). Not kept.
- **Heavier dummy load on the width replica.** A next-stage load of 60/40 fins widened the pulse to 0.180 T at tt and 0.192 T at ss, 4 GHz. The 34/22 load was kept.
- **Single starved pull-down on node A.** A PULSE switch of 64 fins and a VBN current source of 88 fins gave beta 0.60 to 0.71 late and 0.16 to 0.19 early on the injected edge at 6 GHz (0.30 to 0.36 and 0.15 to 0.18 against the free-running edge). The starving works (the late side moved only from 0.30 to 0.39 over tt, ss, ff and 4 GHz, against 0.17 to 0.47 for the first injector), but c(e) has a shoulder on the early side, because the pull-down does no work once node A is low. Stronger injection (72/96 fins: 0.43 late, 0.21 early against the free-running edge) and a wider pulse (0.154 against 0.145 T: early 0.177 against 0.168) kept early near half of late. This injector misses the early side of 0.25 to 0.5.
- **Complementary pull-up on node A.** A VBP-starved PMOS pull-up beside the pull-down (64/96 fins, local inverter on PULSE) moved the restoring zero to 0.28 T before PREF, where the pull-up lobe dominates. Not kept.
- **PREF from REFI through a tap copy.** The injector's zero lay 15 to 28 ps late of PREF and moved by 10 ps between ss and ff, because the tap copy saw a sharp edge while the ring's tap sees node A. Driving the tap copy from the first replica's output, which falls like node A, brought the three corners within 1.3 ps of each other at each frequency.
- **Low-threshold NOR and tap trims for the 4 against 6 GHz offset.** With one injector on node A the zero sat about 6 ps further from PREF at 4 GHz than at 6 GHz. A low-threshold NOR narrowed the pulse to 0.057 T, and a high-threshold first tap inverter moved the offset by about 1 ps. The two-node injector below removed most of this.
- **PREF trim with an ideal capacitor.** A 4 fF load on the tap copy put the zero at +0.4 ps at tt but at -8.2 ps at ss, because the capacitor follows cscale while the ring's tap load is gates. Two extra RVT or SLVT stages (l = 40 nm) left the zero 3.4 and 4.2 ps apart between tt and ss, and a starved first tap stage 2.6 ps apart. The trim is now made by the first tap inverter (2 P, 10 N fins) against a 5-fin PREF output stage, and by the share of the second injector.
- **Wider NOR and high-threshold sense inverters.** Both widened the pulse to 0.18 to 0.26 T and left the zero near +7 ps. Not kept.
- **Second pull-down on node B.** The same starved injector on node B delays B's rise near the balance, which is nearly constant over the window, so the zero moves onto the steep part of node A's correction and both sides restore. With B at half of A (48/64 and 24/32 fins) the injected-edge figures were 0.80 late and 0.41 early at tt, 6 GHz, and with B equal to A (32/44 each) 0.62 and 0.46. Equal strength put the zero 5 to 8 ps late of PREF at every corner, and the trims of PREF that could move it by a constant time (ideal capacitor, extra RVT or SLVT stages, starved first tap stage) all moved it more at ss than at tt. B at 0.83 of A (24/33 and 20/28 fins) keeps the early side at 0.29 or more at 6 GHz and the zero within 1.7 ps of PREF after the tap trim. This is the injector that was kept.
- **Injection sweep placement.** With the first run placed by a rough delay from REF, its point landed 34 ps off at tt and either fell outside the window or at its edge, which moved beta_early at tt from 0.356 to 0.317 between two runs of the same circuit. The sweep now steps 0.02 T on the early side, where c(e) flattens, and 0.03 T on the late side, which gives beta_early 0.327 at tt, 6 GHz.
- **Supply ramp for the whole ring bench.** Ramping every supply from zero in all runs made the free run at 6 GHz miss its seventh NODE rise within 1.3 ns at tt (signoff sim ring, tt), because the bias now starts from zero. The ramp is now selected by a parameter that only the injection sweep sets, so the band sweep and the free run keep their operating point.
- **Both ends of the beta range at 4 GHz.** With the kept design, the ring bench's injection section (coarse search, then fourteen fine points), run on the local ring variant at VCTRL 0.325 V, gives beta_early 0.237 at ff, 4 GHz (band 1), against 0.25, and beta_late 0.526 at ss, 4 GHz (band 23), against 0.5. The ratio of the two (2.22) is above the range's ratio of 2, so no injector scale meets both. The spread follows the pulse width (0.135 T at ff, 0.167 T at ss, 4 GHz), because the replica runs relatively slower against the ring at ss. Moving sample points by 0.01 T also moved these figures by up to 0.03 (0.496 and 0.526 late at ss, 4 GHz, in two placements), so both ends sit on their limits. These two points stay open.
- **Held pump currents from an operating point.** The first held-current deck (bias and charge_pump, switches held by DC levels) failed its operating point at ff and −40 °C ("Transient op failed, timestep too small", plain ngspice, scratch deck). The bench now takes each held current from a 3 ns transient that starts from a VDD ramp with `uic`, one switch state a run, averaged over the last 0.5 ns.
- **Held transients at a 20 ps step.** With a 20 ps maximum step every held transient stopped at 70 ps with "timestep too small, trouble with node pd" (tt, offset bench). A 2 ps maximum step, as in the chain runs, runs through at every corner.
- **Chain step size.** A 10 ps maximum step stopped the chain deck with "timestep too small" (tt). A 3 ps step moved the raw phase error of each cycle by about 1 ps. A 2 ps step put the balance within 0.05 ps of a 0.5 ps run (1.018 against 0.968 ps, tt, 0.20 V) at a third of its time, so the bench runs at 2 ps.
- **Transfer reach check.** The first whole run stopped after every seed because the measured end points of the transfer (+83.3 ps) fell 0.03 ps short of half the output period (tt). The check now accepts the ends within 2% of the period.
- **Pump mirrors at 12 fins for 2.5 µA.** The mirrors sized for 5 µA (12 fins at l = 80 nm) run in weak inversion at 2.5 µA, with gm/I of 30 to 39 /V. The spread of Δi/I over the 20 seeds was 24% and the worst offset 19.3 ps at tt (offset bench, scratch bias at 2.57 µA, pulse_gen behind a port wrapper), and the held-current estimate of σ(Δi/I) at ff is 31%. Larger mirrors were tried next.
- **Equal mirrors at 48 fins.** 48 NMOS and 48 PMOS fins cut the spread of Δi/I to 14.3%, but moved the nominal offset from +1.1 and +4.2 ps to +4.5 and +8.1 ps at 0.20 and 0.45 V (tt), and the worst offset stayed at 18.6 ps. The NMOS source node of the larger mirror leaves a sinking tail of about −21 aC per cycle after the DN switch opens. Sweeping the ratio (nominal balance only, tt) showed that PMOS fins of 1.5 times the NMOS centre the nominal offset, so the mirrors are now 32 NMOS and 48 PMOS fins: −1.9 and +1.5 ps nominal, 16.1% spread and a worst offset of 12.4 ps at tt.
- **Two-fin switches.** Halving the switches to cut the source-node capacitance did not reduce the offset (ss, nominal: window spread 11.0 ps against 9.8 ps with four fins). The switches stay at four fins.
- **Mirror flavours at ss.** RVT and LVT PMOS mirrors gave −10.5 and −11.1 ps at 0.20 V against −8.1 ps for SRAM (ss, nominal, two-fin tap stand-ins), and an LVT NMOS mirror changed nothing, so the flavours stay as they were.
- **Spur at the worst mismatch seed (stretch row spur_mismatch).** Three mirror sizes were run through the whole bench at tt: 12/12 fins gave −18.7 dBc, 48/48 gave −19.0 dBc and 32/48 gave −22.6 dBc, against −32 dBc (offset bench, scratch bias at 2.57 µA). With 32/48 the sign-off runs give −22.6, −18.6 and −22.5 dBc at tt, ss and ff (worst offsets 12.4, 19.6 and 12.6 ps). A regression of Δ on Δi/I over the seeds leaves a spread of 3.1 ps at tt and 4.6 ps at ss from the PFD and pulse generator alone, so the worst of 20 seeds cannot come within 4.2 ps by the pump. The target is out of reach for the pump and is left at its best figure.
- **Tap stand-in edges.** Two-fin stand-in inverters for NODE and WIN gave 10 to 90% edges of 15 to 17 ps at tt, 26 to 31 ps at ss and 9 to 10 ps at ff (offset bench, nominal), against the 12 to 25 ps of a locked ring, whose edges hardly move with the corner. A fixed inverter's edge spreads about 2.2 times from ff to ss, so the stand-ins now take 2, 3 and 1 fins at tt, ss and ff, and the bench prints the NODE edge times it ran with.
- **Hold switch size.** The hold switch has 0.215 V of gate drive at the top of the window at ss and −40 °C, so it conducts in weak inversion there. At 50 mV across it an RVT fin passes 1.3 nA and an LVT fin 34 nA (l = 20 nm), so RVT would need about 7600 fins. LVT at 280 fins let CPOUT rise 65 mV at the 10 µA FAST current (single-device deck, ss, −40 °C) and 300 fins 48.6 mV (filter bench, ss, −40 °C), so the switch is 300 LVT fins. The excursion is steep near the limit (75 mV at 11 µA, single-device deck), because the switch current saturates after a few kT/q. With CPOUT at 0 and VCTRL at 0.45 V the open switch leaks 1.38 µA at ff and 125 °C, so in standby only the stopped pump in series with it limits that path.
- **VCTRL preset time.** With the planned 3 kΩ (24 RVT fins, 2.9 kΩ) VCTRL came within 1% of VPRE 0.79 µs after PRESET from 0.45 V at ss and −40 °C, and 0.31 µs at ss and 125 °C, against 0.1 µs (filter bench, VPRE from a bench source through 100 Ω). VCTRL is tied to the C1 node through R1, so it stays off VPRE by Ron/(Ron + R1) of the C1 error until C1 has settled. The 5·Ron·C2 estimate leaves that out. 96 fins gave 0.46 µs and 240 fins 0.22 µs (ss, −40 °C), with 0.29 and 0.63 nA of preset leakage into VCTRL and C1 while tracking at ff and 125 °C against 0.2 nA. 480 fins on VCTRL with 100 on C1 gave 0.20 µs and 1.37 nA. No size meets both rows, so the switch stays at 24 fins and preset_time_vctrl stays unmet at 0.79 µs. C1 itself settles in 1.12 µs (25 fins), inside its 1.2 µs.
- **Preset through the present bias.** The bias derives VPRE from a 10.7 kΩ and 9.3 kΩ divider, about 5 kΩ of source resistance. With that resistance in place of the bench's 100 Ω the preset took 2.8 µs at ss and 125 °C, and at ss and −40 °C the falling preset had not settled within the 3 µs run (filter bench, scratch copy). VPRE needs a source well below 1 kΩ while PRESET is high.
- **Standby droop with VPRE collapsed.** With PD high the bias pulls VPRE to VSS, so both preset switches hold 0.45 V with their gates at 0. At ff and 125 °C they leak 32 nA (RVT, 24 and 25 fins at l = 20 nm), and the standby bench gives a droop of 541 V/s, 5.4 mV in 10 µs, against 1.5 mV. RVT at l = 40 nm (41 and 43 fins for the same Ron) leaked 21.8 nA and LVT at the fewest fins (7 and 7) 63 nA (filter bench, ff, 125 °C), so no switch size meets the budget while VPRE is held at VSS. With an NMOS on PDB added under the bias divider, so that VPRE floats while PD is high, the standby bench gave 11 V/s, 0.11 mV in 10 µs (scratch copy of the bias, REF held). That change belongs to the bias.
- **Preset leakage while tracking.** The first reading, taken at the VPRE source, gave 0.03 nA at ff and 125 °C. Most of the leakage is gate-induced drain leakage into the bulk at the VCTRL side (about 2.4 pA a fin at 0.45 V), which never reaches VPRE. The bench now reads each switch at its own VCTRL or C1 terminal, which gives 0.116 nA.
- **Filter bench start-up.** The first deck stopped with "timestep too small" during the supply ramp at tt with a 1 ns maximum step. A 100 ps maximum step ran through at every corner. That stall came before the deck took `chgtol=1e-17`: with it, a 1 ns maximum step ran through at tt (−40, 25 and 125 °C), ss and ff (−40 and 125 °C), with the preset times within 0.04 ns and every other figure within 0.03% of a 100 ps step (wp-small-cpu, signoff sim), so the deck runs at 1 ns again. The held instances also read microamperes at first, because C1 started from zero and charged through R1, so every C1 node now starts charged.
- **Standby bench tolerances.** The whole core stopped with "timestep too small" in the first nanoseconds at ff and 125 °C with the default tolerances, with or without the supply ramp, gear, xmu or itl4. reltol = 1e-4 with chgtol = 1e-17 runs through, and 0.8 µs with the reference running takes 7.3 minutes.
- **PREF stops at ff and −40 °C.** With RVT replica stages at l = 60 nm starved from a VBP made by an SLVT diode, the PMOS had only 0.28 V of gate drive at ff and −40 °C. The replica nodes rose at 0.1 to 0.16 V/ns and finished no swing within half a reference period, so PREF rose once and stopped ("0 PREF edges from 7.5 to 11.5 ns", offset bench, ff, ac2b617). The replica stages are now copies of the SLVT ring stage at l = 40 nm, which swing in about 30 ps there (offset bench, ff, d0cc0a5: 15.3 ps).
- **Isolating the replica's bias.** The replica stages kick VBN and VBP on every REF edge, so the ring's period moved from 155.6 to 167.7 ps within one reference cycle (scratch deck, tt, band 24, 0.39 V, INJ low). 50 kΩ and about 100 fF of SLVT MOS capacitor (1700 NMOS and 1950 PMOS fins) on each replica bias line cut that to 162.7 to 163.0 ps and widened the pulse by 4 to 7%. From power-up the replica lines then took about 30 ns to settle, with no PULSE at the first two REF edges at tt, which would cost standby relock cycles and every bench's start. It is not in the product yet.
- **Offset bench at 10 and 20 ps steps at ff.** A chain deck stopped with "timestep too small" at 0.385 ns (10 ps) and 0.372 ns (20 ps) at ff, where the tap copy and PREF stages first switch after the supply ramp. Breakpoints every 5 ps did not move the stop, and a 1 ns supply ramp fixed ff but stopped tt. tt and ss ran at 10 ps, where every seed's offset stayed within 0.04 ps of the 5 ps run (offset bench, ss, db9b32f), but with the VPRE buffer in the bias the whole sign-off run stopped the tt chain deck of seed 4 at 0.434 ns with "timestep too small, trouble with node en" (signoff run, tt, e60f950). The bench is back at 5 ps at every corner (offset bench at tt, ss and ff: 16.93, 28.59 and 15.16 ps, signoff sim, 1b7b399).
- **Pump mirrors in moderate inversion.** The worst seed at ss (seed 4, 0.20 V, −28.63 ps) was rerun with mismatch on one device group at a time: the PFD flip-flops gave −18.97 ps alone against a nominal −8.99 ps, the mirrors −11.49, the switches −11.48, the bias IREF leg −11.21 (its 23 to 34% low pump current moved the offset only 0.8 to 2.6 ps) and the gate pair −9.67 (offset bench of wp-pump-match 869edbf, ss). So the mirrors do not make the worst seed. Mirrors of 24 fins at 240 nm gave a nominal −11.50 / +0.53 ps and seed 4 −29.35 ps, 32 and 48 fins at 160 nm −13.84 / −3.08 ps and −34.19 ps, 16 and 24 fins at 160 nm −11.33 / −0.19 ps and −31.51 ps, and 24 and 36 fins at 160 nm with the changes below a worst of 19.99 ps, no better than the switch alone (scratch chain decks, ss). The longer source-node tails of the larger gates outweigh their matching.
- **Nominal Δi/I within 3%.** Single mirror pairs from 32 fins at 80 nm to 48 fins at 640 nm spread 5.6 to 7.5% (NMOS) and 5.7 to 6.4% (PMOS) over the 0.20 to 0.45 V window at ss and 125 °C, with 0.75 to 1.2 MΩ of output resistance, so UP less DN spreads at least 11% while 3% at both ends needs about 3.3 MΩ a side (scratch). A cascode does not fit the 0.20 V of headroom. Plain two-device mirrors cannot meet this aim.
- **PFD flip-flops at twice the fins.** The worst seed at ss went to −25.38 ps with all flip-flops and the output inverter doubled, and to −16.45 / +20.30 ps at the two window ends with the 6-fin DN switch (scratch, all 20 seeds). It trades one window end against the other.
- **PFD flip-flops sized by their offset per sigma.** A +1σ threshold shift on one device of the UP flip-flop at a time moved the nominal balance by −1.23 ps (NP5), −0.98 (NN2), +0.96 (NP3), +0.89 (NN1), +0.59 (NN5) and −0.37 ps (NN3) at ss and 0.20 V (scratch script on the bench's chain decks). With NP5 at 8 fins, NN2, NN3, NP3 and NN1 doubled, NN5 at 5 and the reset NOR's PMOS at 3 fins, the flip-flops' share of seed 4 at ss fell from −10.0 to −4.9 ps and the worst seed went to 12.60, 24.98 and 11.71 ps at tt, ss and ff against 16.58, 28.57 and 14.84 (signoff sim offset, wp-pfd-match a34cb75 against 110bbe2). But the pump's charge slope at balance fell by 19 to 24% (2.50 to 1.91 µA at ss, 0.20 V), so the offset's σ over the seeds rose at every corner (6.16 to 6.53 ps at ss, 0.20 V), and the nominal offset moved by −1.82 and +2.41 ps at the two window ends at ss. Smaller NN5 or NOR devices put the reset pulse outside 20 to 40 ps at ss or ff. Not kept: it helps the one seed that the flip-flops make and costs loop gain and spread for the rest, and the cause of the slope loss is not understood yet.
- **Source clamps on the pump.** Clamping PSOURCE to PBIAS and NSOURCE to IREF gave a nominal −4.73 ps and seed 4 −13.49 ps at 0.20 V, but +30.32 ps at 0.45 V, because the output PMOS conducts backwards once CPOUT is above PBIAS (scratch, ss).
- **6-fin DN switch.** A 6-fin DN switch and replicas, with a 49-fin PMOS diode, brought the worst seed to 13.73, 18.32 and 10.87 ps and the nominal Δi/I at 0.20 V to 7.6, 8.8 and 8.0% at tt, ss and ff (offset bench, wp-pump-match 8133649), and the mismatch spur to −21.7, −19.2 and −23.7 dBc. In the loop it moved the settled timing error at the balance from +3.45 to +9.25 ps at tt (trials of the loop bench with the replica lines, wp-merge13), and the error in the last transistor cycle to 9.35 ps at tt and 8.16 ps at ss against the 10 ps lock limit (without the replica lines at ss). The nominal offset moved about +6 ps, so the pump stays as it was, and the 20 ps and 3% aims are not met.

## Logic and model

- **Band search, first step on a 16-cycle count.** In the logic's first directed test (Icarus, ideal ring) the search ended with the code and its neighbour on the same side of the target, in the middle of the ladder, because a 16-cycle window resolves only about 6% and a target close to band 16 kept the top bit by mistake. The search now counts one more band towards the target, 68 cycles each, up to three times, before it reports CAL_FAIL. The worst-case search rises from 280 to 484 cycles.
- **Injection gate of 8 cycles.** With the plan's gate of 8 phase_ok cycles before INJ rises, the model's cold lock failed at every ratio (typical parameter set of `tests/cases/model_tt.txt`, `girth.loopmodel`). FAST acquisition is overdamped, so after 8 cycles inside a quarter period the edge still sat near T/4, and injection started 35.6 ps from the injector's zero at 6 GHz, beyond the 33.9 ps that the transistors had been shown to correct, so the model's reach assertion stopped N = 18 to 24. At N = 16 the logic reported lock at 1.6 µs, but the ring was still 0.28% off frequency and the output sat 34 ps early for about 17 µs, so cold lock read 18.4 µs against 4 µs. With a gate of 48 cycles the same set locks in 2.72, 3.47, 3.76, 3.52 and 3.42 µs at N = 16 to 24, with no injection beyond reach, and the gate is now 48.
- **Spur terms, the two terms alone (attempt 1).** The model's two pump terms, Tref·Ileak/I and ton·Δi/I, predict the UP and DN on-time difference at the balance by charge balance, and they miss it by up to 5.505 ps at tt (seed 18, 0.45 V) and 10.99 ps at ss (seed 12, 0.45 V) against 3 ps (`signoff sim` offset runs). The mismatch slope is right (a line through the error against the terms has a slope of 0.01), but a pump pulse of 25 to 45 ps moves far more charge than its DC current over the on-time: each mirror's source node swings to its rail while its switch is on and empties into the output over hundreds of picoseconds afterwards, about 171 aC up and 162 aC down a cycle at tt against 75 aC from the DC currents. The static offset itself also holds the PFD's own delays, which no pump term carries, so the terms are compared with the on-time difference and the offset comparison is printed beside it.
- **Spur terms, measured tail charges (attempt 2).** Each switch's pulse charge was measured on the held pump, apart from the chain, per seed and window end, and (Qtail,up − Qtail,dn)/I was added to the terms. This removed the split between the window ends but left an error proportional to the prediction, 5.09 ps at tt and 8.20 ps at ss (seed 14, 0.20 V; `signoff sim` offset runs), because a picosecond of on-time moves only about 0.6 to 0.7 of I (1.3 µA for UP and 1.9 to 2.1 µA for DN against about 2.4 to 2.6 µA).
- **Spur terms, charge gain (attempt 3).** With the three terms divided by the held pump's charge slope g instead of I, the error fell to 3.22 ps at tt and 4.44 ps at ss (seed 9, 0.45 V; `signoff sim` offset runs). The rest is the UP switch's on-time: UPB's low pulse is longer than UP's high pulse by 0.7 to 0.9 ps for most seeds but 2.0 ps (tt) and 2.8 ps (ss) for seed 9, and the chain reads the on-time on UP. The row's figure stays the two terms of the specification. Reading the UP on-time on UPB is the next step and was not run.
- **Pump path in the NODE-late direction.** With ideal switched currents the model's pump path followed the transistors within 0.81, 0.14 and 1.39% at tt, ss and ff for the loop bench's step direction (NODE early), but missed by 83, 62 and 130% with NODE 0.2 T late, because the 74 ps UP pulses deliver about 0.1 fC a cycle less than Iup times the on-time (scratch runs of `pumpruns.pump_path_comparison`). The model's pump now takes the measured charge per pulse behind the transistor PFD, which gives 1.6 and 5.9% (tt), 1.6 and 6.2% (ss) and 1.6 and 1.7% (ff) in the two directions (scratch runs of the same function), and the model bench runs both directions and judges the worse.
- **Model injector linear to its reach.** On the loop bench's 0.2 T step at tt the model's response missed the transistors' by 20.68% of the step against 20% (`signoff sim` loop, tt). The early-side correction of a single injection peaks at 6.6 ps near −17 ps from the zero and falls to 4.35 ps at −36 ps, while the model's injector was linear out to its reach, so the model corrected 14.8 ps in the second cycle where the transistors corrected about 5.5 ps. The transistors' first error after the step also carries 0.16 of the step already. The model now takes the measured curves, the injected rise's own advance and the lasting correction, which gives 4.53% on the same recorded pair (`loopbench.step_error_pct` on `tests/cases/loop_step_tt.txt`), and the loop bench then read 3.86, 9.93 and 2.16% at tt, ss and ff (`signoff sim` loop runs).
- **Relock at ff and 125 °C.** The model's relock after 10 µs of standby took 795 cycles against 16 at ff and 125 °C, while it took 5 to 7 cycles at ss (−40 and 125 °C), ff (−40 °C) and tt (125 °C) (`signoff sim` model runs at ss and ff, the runs the sign-off adds at those temperatures). After 100 µs in lock the injected edge already sat 7.4 ps early of the injector's zero, because at ff and 125 °C the pump's balance lies that far from the zero (the zero is 2.37 ps after PREF and the pulse only 0.114 of the period). The held VCTRL rose 0.36 mV in standby (−2.05 nA of leakage, mostly the hold switch at 0.20 V), a drift of about 1.15 ps a cycle, so after the exit injection held the edge at −11.8 ps, beyond the 10 ps relock criterion, and the tracking loop took about 795 cycles to bring it inside. The offset between the pump's balance and the injector's zero at every corner and temperature is the cause to mend, not the relock sequence.
- **Cold lock at ss.** The model's cold lock took 5.42 µs at ss and N = 20 against 4 µs, and 4.67, 4.71 and 3.81 µs at N = 18, 22 and 24 (`signoff sim` model run at ss), while tt took at most 3.74 µs and ff 2.83 µs. Acquisition, with FAST high and injection off, took 4.06 µs of it at N = 20. The band search chose band 25, 2.6% below 5 GHz at mid-window, so VCTRL had to move 33 mV, and while it moved the phase slipped by up to 2 ns. The frequency settled within about 0.4 µs, but the overdamped FAST loop then removed the phase error only at the rate of its zero, R1·C1 = 1.1 µs at ss, from 1 ns to the quarter period of 50 ps over 3.4 µs. Releasing the divider on a reference edge at the start of acquisition (attempt, not kept) changed nothing at N = 20 and took N = 16 from 2.18 to 3.01 µs, because the slip comes after the release. A phase alignment once the frequency has settled, or a smaller R1·C1 while FAST is high, is the next step.
- **Bias noise, the jitter row.** The noise budget puts the integrated jitter at 8.60, 8.84 and 6.23 ps at tt, ss and ff against 4 ps (model bench, clean-clone CI run of 8f48e2a), 5.9 to 8.4 ps of it from the bias cell's noise on VBN and VBP. At tt the bias term's power comes 49% from the VBP diode N15, 13% from R4, 10% from N23, 8% from N17 and 7% from N18, and the PTAT loop's positive feedback raises the impedance at VBP from 3.3 to 4.1 kΩ, so it amplifies every source. A design study in a scratch tree, not applied to the product, found that scaling the ring-current part of the bias k times at the same current density (resistors by 1/k) cuts the bias term by √k with VBN and VBP unchanged (7.52 ps at k = 1, 3.79 at 4, 2.24 at 12, tt). At k = 16 (N15, N16, N21 240 fins, N17, N23 64, N24 1024, N19 256, N20, N25 64, N42 32, R3 2.875 kΩ, R4 425 Ω) the estimate was 3.19, 3.62 and 2.55 ps, but the quieter lines let the ring run 1.4% slower at 4 GHz at ss, −40 °C and 0.665 V, which took the 4 GHz margin on the second supply and temperature diagonal to −2.9 mV at tt and −9.7 mV at ss (attempt 1). Moving PTAT share to the supply share (N18 18 fins, R4 485 Ω) gave 3.17, 3.55 and 2.49 ps with margins of +0.5, −0.1 and +29.7 mV (attempt 2), and N18 19 fins with R4 520 Ω gave 3.11, 3.52 and 2.38 ps, margins of +1.9, +5.0 and +32.4 mV, pushing of 16.4, 21.5 and 25.6 %/V, restart errors within 0.0111% and a bias of 0.58 mW at tt (attempt 3, scratch runs of the noise budget, the drift and restart benches and a second-diagonal study script). The base circuit itself misses that 4 GHz diagonal at ss (−9.3 mV), which the drift bench does not yet check. Attempt 3 is not in the product, because the ring, loop, offset, standby and model benches have not run on it, and its noise decks at ff need `itl1=500` to converge.
- **Band search at the bottom of the bank.** At the fast corner band 0 already runs above 4.0 GHz at VPRE, 4.050 GHz at −40 °C and 4.392 GHz at 125 °C, so at N = 16 the last SAR step and the neighbour step both counted above the target, the walk could not go below band 0, and the search ended in CAL_FAIL, although band 0 reaches 4.0 GHz inside the window (0.327 V at −40 °C, 0.237 V at 125 °C). The model missed it because its bias held VPRE at 0.325 V, where band 0 at −40 °C read 3.996 GHz, and its runs at 125 °C held the 6 GHz band by BAND_OVR. With VPRE read from the bias at each corner and temperature (0.3444 V at ff and −40 °C, 0.3482 V at 125 °C) and a cold lock at N = 16 at 125 °C on the bands that its search asked for, the present search failed at both temperatures (`search_failed`, the run's 20 µs bound; the model runs of `signoff sim` model at ff on this revision's parameter files, rerun with the search before the repair). The search now keeps an end band whose count misses the target by at most 12% (7 counts of 64), which gives band 0 locked at 0.327 V in 2.71 µs at −40 °C and at 0.238 V in 3.97 µs at 125 °C (same runs), while a band 16% beyond still ends in CAL_FAIL (logic bench). The ring model also starts only once BAND is known, because it could start on an unknown band for a moment after reset.
- **VPRE read over the supply ramp.** The first reading of VPRE came from a ring run 2.7 ns long and gave 0.117 V at ff and −40 °C and 0.277 V at 125 °C, which the model refused as outside the window (`signoff sim` model at ff). The buffer's gate settles within 20 ns of the supply ramp, so VPRE is now read from the bias alone, with VCTRL on VPRE, between 60 and 80 ns, and a reading that still moves by 0.5 mV fails. It gives 0.3283 V at tt, 0.3140 V at ss, 0.3444 V at ff and −40 °C and 0.3482 V at ff and 125 °C.

## Behavioural blocks

- **Behavioural pulse generator.** RC-shaped edges put the injection zero 2.2 ps late of PREF, because an RC pulse is not symmetric. Edges shaped from the REF slope with a tanh brought it to 1.0 ps, the model's own second-order effect.
- **Behavioural injection strength.** An effective width of 24 ps gave β = 0.258 instead of 0.30, because the kick moves the phase during the pulse. 20.1 ps measures 0.299.
- **Behavioural PFD.** Internal nodes named `up` and `dn` were the same nets as the UP and DN ports in ngspice, and the latch also came up set in the operating point, so VCTRL ramped 6 mV in 7 ns. The nodes were renamed and a term holds both states at zero in the operating point.
- **Behavioural output buffer.** An ideal delay line fed by a free-running clock filled the step control with breakpoints and stopped the run at 7.7 ns. It was replaced by an RC and a threshold.
- **Counter window in the behavioural loop.** With RSTN released at 0.9 ns the window held a NODE rise three ring periods before PREF. The release time is now found by a short alignment run.

## Bench run time

- **Offset bench, maximum step above 2 ps.** With the default charge tolerance the chain deck (seed 0, VCTRL 0.45 V, three cycles) stopped with "timestep too small" at ff at 3, 4, 5, 10 and 20 ps, always within a few picoseconds of a REF edge (1.5, 3.5 or 11.5 ns). At tt it ran at 3 and 5 ps and stopped at 10 and 20 ps. Backward-Euler damping (xmu 0.4, 0.2 and 0), trtol = 1, itl4 = 100, reltol = 1e-4 and gear did not cure it at 5 or 10 ps (ff). A scratch deck of the pulse generator alone, driven straight from ideal sources, stopped the same way at 10 ps, and the node named in the message moved with the order of the deck's lines (EN, then the REF driver, then REFB), so it is only the first node in ngspice's list that fails to converge. The default charge tolerance of 1e-14 C is far above the charge of the pulse generator's 0.15 fF SLVT nodes, so the step control never sees their edges. chgtol = 1e-17 ran at 10, 20 and 50 ps at ff, and chgtol = 1e-16 ran at 10 ps but stopped at 20 ps. The bench now runs at 10 ps with chgtol = 1e-17.
- **Offset bench, first round of a seed as a pair on the nominal balance.** With two cycles 4 ps either side of the nominal shift, 14 of the 40 seed balances at tt needed a second round, and the bench took 398 s of CPU (tt, signoff sim). Placing the pair at a guess from the held pump currents (nominal shift less the pump on-time times the change in (Iup − Idn)/I) left 6 second rounds at tt and 4 at ff, and 359 s at tt.
- **Several seeds in one ngspice run.** Parsing the kit models and setting up the chain takes 0.1 s of CPU a deck (ff, chain deck run to 20 ps), so running the seeds of one level in one ngspice process would save about 10 s a corner. An alter of delvtrand in a paused transient did take effect (the second cycle after the change matched a fresh run of that seed within 0.01 aC at tt), but the first cycle after it was 0.19 aC off, so each seed would still need a settling cycle, and ngspice reports the pause in words that the run check treats as a failure. Not kept.
- **Standby bench, looser tolerances.** With reltol = 1e-3 and chgtol = 1e-16 the core stopped with "timestep too small" at 0.54 ns (ff, 125 °C, trouble reported on a logic driver node). reltol = 1e-3 with chgtol = 1e-17 ran the whole 0.8 µs in 237 s of CPU against 556 s at reltol = 1e-4, with the draw 0.19% higher and the droop the same to five digits.
- **Standby bench, longer maximum step.** With chgtol = 1e-17 at the default reltol, a 400 ps maximum step stopped with "timestep too small" at 22 ns (ff, 125 °C, trouble reported on a logic driver node), so the bench keeps 100 ps. Each REF edge costs about 65 time points either way, so the longer step would have saved under a fifth of the time.
- **Loop bench with looser Newton tolerances.** A 12-cycle transistor trial with `vntol=1e-5 abstol=1e-10` took 127.4 s of CPU against 131.8 s, at 3.19 Newton iterations a time point either way (loop bench trial deck, ss). Device evaluation is 90% of the transient time and every point sits at the 2 ps maximum step, so the tolerances stay at their defaults.
- **Shorter injection fit.** Cutting the two detuned runs from 10 cycles to 9 and 8 moved beta_late at tt from 0.395 to 0.415 and 0.453, because the slow ring is still approaching its equilibrium at the end of the run (offline on the loop bench's tt and ss waveforms). The runs keep 10 cycles.
- **A trial that runs on as the lock run.** The first error of every loop run lands about 6 ps early of the phase it is started for, so a transistor trial needs 6 to 7 cycles to settle below 0.4 ps a cycle (ss). Running the last trial on into the spur cycles would leave 7 settled cycles at ss, one short of the eight the spur needs, and the trials and the lock run cannot share a start phase without moving the trial charge by about 0.3 mV of balance. Not made.
- **Loop bench CPU.** After the cuts the loop bench took 1616, 1610 and 1762 s of CPU (15.5, 15.3 and 15.6 min wall) at tt, ss and ff, against an aim of 1500 s a corner (signoff sim, 3 workers, wp-loop 604eaf4 and 880cdd8). Before them it took 2051 s at tt and 1835 s at ss. What remains is the injection fit (270 to 330 s), two or three transistor trials (320 to 480 s), the lock run (280 to 370 s) and the settling step (290 to 360 s). The lock run at ss keeps exactly the eight settled spur cycles, with no margin.
- **Ring bench band sweep at 3 and 2.5 ps.** At 3 ps, with each frequency brought to the 2 ps step by the trapezoidal rule's warp, the ring bench took 669 and 679 s of CPU at tt and ss against 920 and 896 s (signoff sim, uncommitted copy of 58ef20d), with every band within 0.02% of the 2 ps sweep. At ff, 0.735 V and −40 °C, band 20 stopped at 1.08 ns with "timestep too small, trouble with node vctrl", and band 18 read 3.43 GHz at the bottom of the window against 5.47 GHz; at 2.5 ps band 18 read 5.445 GHz. The waveform of band 18 was right at every step: ngspice's `meas ... rise=1 td=2n` returned 1.676 ns for a rise at 2.003 ns, when that rise fell within one step after td (scratch deck, ff, band 18, 3 ps; at 2 ps it returned 2.002 ns). Every band frequency is now timed over two periods from the second rise after the settling point, and the sweep runs at 2.5 ps, since 3 ps stops at ff. Timing three periods from the second rise needed a period more in each stretch, and at 2.5 ps the bench then took 841, 815 and 845 s of CPU, no less than at 2 ps (signoff sim, uncommitted).
- **Ring bench band sweep above 2.5 ps at −40 °C.** At 4 ps every band of a scan stopped with "timestep too small, trouble with node vctrl" between 0.09 and 1.5 ns (ff, −40 °C, scratch copy of the bench deck, 2.2 ns runs), and at 3 ps band 20 stopped at 1.08 ns. With `set ngdebug` every node reads NaN at the failing step, so vctrl is only the first node listed. The ring with its bias alone still stopped, and without its three output taps it ran through, so the NaN comes from the kit's models in the taps. A 10 fF load on VCTRL let band 20 run at 3 ps but not at 4 ps. rshunt = 1e10, cshunt = 1e-18 and 1e-17, gmin = 1e-9, pivrel = 0.1 with pivtol = 1e-10, xmu = 0.45 and the default solver did not cure it, and chgtol = 1e-17 ran at 4 ps but with 4691 time points for 4.6 ns against 1874 at 2.5 ps. At 25 °C one band of 32 stopped at 5 ps and none at 4 ps, and at 125 °C none stopped at 5 ps. The sweep now runs at 4 ps at 0 °C and above and keeps 2.5 ps below, each frequency brought to the 2 ps step by the warp as before. At tt and ss every band lies within 0.1% of the 2.5 ps sweep, fmin and fmax within 0.04%, and the ring bench's time points fell by 23.5% at tt and 24.5% at ss (wp-ring-cpu d18887b, signoff sim).
- **Ring bench band sweep at 3 ps above 0 °C.** With the warp correction the 3 ps sweep at tt lay further from the 2.5 ps sweep than the 4 ps sweep did: the worst band moved by 0.13% against 0.10%, fmax by −0.08%, overlap by −0.38 points and the VCTRL for 6 GHz by +0.8 mV, and the sweep took 343 s of CPU against 281 s at 4 ps (scratch copy of d82c9c7, tt). Not kept.
- **Ring bench injection 0.8 ns sooner.** Injecting at 2.1 ns instead of 2.9 ns cut the injection time points from 57.5k to 40.7k at ss, but moved beta_late_6g from 0.462 to 0.444, beta_early_6g from 0.264 to 0.293 and pulse_frac_6g from 0.1364 to 0.1330, because the ring at ss still speeds up from 5.978 GHz at 2.1 ns to 6.012 GHz at 2.9 ns (injection sweep alone, scratch copy). Not kept. The injection runs now stop 3.75 periods after their own PREF edge instead of 5.5 periods after the injection time, which cuts only time that no measurement reads.
- **Ring bench injection sweep at 2.5 ps.** At tt beta_late_6g went from 0.438 to 0.458, beta_early_6g from 0.408 to 0.435 and the zero from 4.80 to 5.14 ps, with 42.0k time points against 52.3k (injection sweep alone, scratch copy of d18887b). Not kept.
- **Ring bench saving only the measured vectors.** Saving only the vectors that the bench reads took 24.1 and 20.2 s against 21.5 and 18.2 s for the same band run with everything saved (tt, band 20, 6.6 ns at 2 ps, alternate runs). Not kept.
- **Drift bench at 3 ps.** The drift bench's runs take 3 ps steps with the same warp correction as the loop bench's band search. At tt the bench took 181 s of CPU against 261 s at 2 ps; the margin moved from 85.6 to 85.1 mV at tt, 99.7 to 100.1 at ss and 91.4 to 91.1 at ff, and the pushing from 0.78 to 0.59, 11.07 to 11.03 and 3.94 to 4.14 %/V (signoff sim, uncommitted copy of 58ef20d). Kept.
- **Restart bench length.** The settled frequency is now taken from 20 ns after PD falls instead of 30 ns, and the run ends at 36 ns instead of 46 ns. At tt the bench took 84 and 77 s of CPU at −40 and 125 °C, with errors of 0.0022 and 0.0041% (signoff sim, uncommitted copy of 58ef20d). Kept. Ending the run at 32 ns stopped every one of the six runs at 32 ns with "timestep too small, trouble with node vpref#branch", a stop time that falls on the 2 ps step grid, so the run ends at 36 ns.
- **Restart bench, PD falling at 5 ns.** With PD falling at 5 ns instead of 10 ns the restart came 200 ps earlier at 125 °C and 5 ps earlier at −40 °C, and the error moved from −0.0041 to +0.0026% and from 0.0022 to −0.0045% (tt, scratch copies of the restart deck). Not kept. Instead the run now ends 16 ns after PD falls (26.101 ns, 1 ps off the step grid), and the settled frequency is a least-squares fit to the NODE rises from 12 to 16 ns after the fall, because a first-to-last-rise frequency over 12 to 18 ns moved the ff −40 °C error by 0.0047 points with the end rises' interpolation, while least-squares fits over any stretch from 7 to 26 ns agree within 0.0003 points (offline, on the restart runs of d82c9c7). Newton iterations fell by 31% (tt).
- **Window bench tolerances.** reltol = 1e-3 with chgtol = 1e-17 kept stopped with "timestep too small" on `rstn` at 0.49 ns (tt, scratch deck). trtol = 14, reltol = 2e-4 or chgtol = 3e-17 gave 20 to 23% fewer time points with the margin 0.0001 T larger (6 GHz case, tt, scratch), but each would need its own stall check at every corner, so they were not taken. The bench now judges two reference cycles after the settling cycle instead of four, since its taps are ideal and periodic and the margins of four cycles agreed to 0.0001 T.
- **Drift bench at 6 and 8 ps.** 2.6 ns ring runs at 6 and 8 ps stopped with "timestep too small" within 33 to 204 points (ff, band 16 and 24 at 0.735 V and −40 °C, band 8 at 0.665 V and 125 °C, scratch decks). Shifting the drift bench's settle and measuring windows was not tried: pushing from the same two tt runs over windows moved by 0.2 ns ranged from 0.59 to 0.76 %/V, because the per-period frequency beats with the 3 ps grid by ±0.05%.
- **KLU in the restart and drift decks.** The 26.1 ns restart run took 70.1 s against 66.0 s with the same 37,967 iterations (tt, 125 °C), and a drift ring deck 8.28 s against 8.35 s. Matrix factor and solve are about 4% of the time. Not kept.
- **Sign-off CPU time after the first cuts.** With the drift bench at 3 ps, the restart run 10 ns shorter, two simulations at a time in the loop bench and one in the offset and drift benches, and the offset bench at 10 ps at tt and ss, a whole sign-off run took 1394 s of wall time and 179.4 min of CPU against 180 (signoff run, uncommitted copy of 58ef20d). The loop bench took 1742, 1644 and 1607 s, the ring bench 813, 793 and 835 s and the offset bench 508, 440 and 628 s. So the settling run's lock window now follows the step by 8 cycles instead of 16 (40 cycles after the step, 32 ns less), where its error is already within 2.5 ps of its final value at every corner (−2.5 ps at ss), and the ring bench's band sweep runs at 2.5 ps over two periods. The clean-clone `.ci/run` of 7ba877f then took 177.9 min of CPU and 1414 s of wall time, and two more with the same code, of 39e1ea1 and a795a02, 196.0 and 197.6 min and 1510 and 1578 s, every bench about 10% slower. The CPU time moves with the machine's speed by more than the margin, so `ci_time` stays open.
- **Sign-off CPU time after the second cuts.** With the settling runs at 3 ps, the ring bench's band sweep at 4 ps at 0 °C and above, the offset chain decks from a recorded state, the shorter restart, window, filter and standby runs, and one loop simulation at a time with only the settling step beside the transistor trials, the clean-clone `.ci/run` of da7ad09 took 165.7 min of CPU but 1802 s of sign-off wall time, just over the 30 min aim, because the loop bench then ran its 1666 to 1805 s of CPU one run after another. With the first pair of transistor trials at once beside the settling step, the clean-clone run of 8b540fc took 1667 s and 176.9 min: the loop bench rose to 1832 to 1997 s of CPU, since the three loop corners then ran nine simulations while the ring, window and offset benches were still running. Both aims are met by that run, the CPU aim by 3 min, which is less than the 10% spread of earlier runs of one revision.
- **Window bench at a longer step.** With the maximum step at a thirtieth of the ring period instead of a fiftieth the window bench took 165, 133 and 185 s of CPU at tt, ss and ff against 137, 112 and 162 s, with the same margins (signoff sim), so it stays at a fiftieth.
- **Offset bench at 10 ps.** A chain deck of one seed took 5.6 s of CPU at 10 ps against 7.9 s at 5 ps (tt, alone), while the transfer run over 30 cycles took 74 s either way. With 10 ps at tt and ss and a 5 ps rerun of any deck that stalls, four tt decks of 62 stalled at 0.38 to 0.43 ns and ran again, and the worst offsets stayed at 16.90, 28.61 and 15.16 ps (signoff sim, uncommitted copy of 58ef20d). ff stays at 5 ps. The placement decks still ramp the supply at these steps, and every later chain deck now starts from the placement's recorded state at 40 ps.
- **Offset bench, 0.20 V pair centred on the balance carried from 0.45 V.** Centring every first round at 0.20 V on the balance carried over from the seed's own 0.45 V run moved the worst offset at ff from 15.16 to 14.84 ps (signoff sim, wp-offset-cpu 70a9792). At ff and 0.20 V the charge slope of seed 4 runs from 1.0 to 1.75 aC/ps within 4 ps of its balance, so interpolation across an 8 ps pair moves by up to 0.4 ps with where the pair falls. The held-current pair now stays wherever the carried balance lies 1 ps inside it (14.99 ps, 45ce606).
- **Offset bench, chain decks from a DC operating point.** Starting without a supply ramp failed at ff and −40 °C ("Transient op failed, timestep too small" after gmin and source stepping), and so did nodesets from a ramped run's state at 1.4 ns (scratch deck, seed 1, 0.20 V).
- **Offset bench, recorded state with uic.** Starting from the recorded node voltages with `uic` put about −130 aC into CPOUT within 10 ps and another −17 aC over 2.4 ns (scratch deck, ff, seed 0), because the BSIM-CMG internal drain nodes start at 0 V under `uic` and `.ic` cannot reach them. Pinning the nodes with `.ic` and solving the operating point without `uic` came within 0.45 aC a cycle of a ramped run, and is what the bench does.
- **Offset bench, recorded state with no warm-up cycle.** A mismatched seed started from the nominal state left its first measured cycle up to ±1.9 aC from a ramped deck at ff, and moved its balance by up to 0.77 ps (seed 2, 0.20 V), because its pump and bias nodes start at nominal values. Holding REF high 2 or 4 ns longer made it worse (−3.5 and −5 aC). The warm-up cycle stays.
- **Offset bench, curing the ramp stall.** At 20 ps (tt, seed 2) the ramped deck still stalled with trtol 4, vntol 1e-7, abstol 1e-13, and supply ramps of 0.3 and 1 ns, and at 10 ps at ff with gmin 1e-15, itl4 100 and xmu 0.4. Gear and chgtol 1e-18 ran but cost 23% and 21% more iterations than trap, and breakpoints every 5 ps from 0.2 to 0.6 ns cost about 9%. The recorded state removes the start-up event instead.
- **Offset bench, maximum step above 40 ps.** From the recorded state, 80 ps saved only 3% of the iterations of 40 ps (tt). Kept at 40 ps.
- **Simulations running side by side.** Sixteen copies of a 9.5 ns loop deck on the eight cores took 41 s of CPU each, eight copies 31 s and one alone 28.5 s. The sign-off runs eight benches at once, and the loop bench ran up to three simulations and the offset and drift benches two each, so up to sixteen ran at once. The loop bench alone at tt with one simulation at a time took 1771 s of CPU against 1836 s in CI. The loop bench now runs two at a time, and the offset and drift benches one.
- **Band search at 4 ps.** At 4 ps the band search runs stalled on the EN edges at ff and every band run was repeated at 2 ps. The search runs at 3 ps, with the trapezoidal rule's frequency error (0.07 to 0.12% slow against 2 ps) taken out (loop bench, ff, 880cdd8).
- **Run lines of the loop bench.** The loop bench printed each run's "Transient analysis time" as its CPU. That figure is elapsed time: two copies of one deck pinned to one core each reported 14.0 s against 7.0 s of user CPU. In CI the run lines of the loop bench added up to 2030 to 2160 s a corner while its `cpu_s`, taken from the reaped children, read 1650 to 1780 s, so `cpu_s` was right and the run lines counted the waiting. Each run's CPU is now taken from its own child as it is reaped and written into its log, and the run lines print CPU and elapsed time apart.
- **Settling run at 3 ps.** The settling runs (behavioural ring, pre-warped for its step) now run at 3 ps. A settling trial at ff ran through at 2.5 and 3 ps and moved by 0.028 and 0.042 fC against 2 ps, 0.16 and 0.23 mV of balance at 0.18 fC per mV, inside the settling run's 1 mV. The step run at ff ran through at 3 ps and locked with a last error of 1.25 ps against 2.06 ps at 2 ps, and at tt 1.03 against 1.41 ps. Both scratch decks came from the loop bench at ff of d82c9c7. With it the settling step took 194 s of CPU at tt against 243 s, and the two settling trials 55 s each against 73 s (signoff sim, wp-loop-cpu 113b1b4, tt and ss). Kept.
- **Lock runs as the transistor secant steps.** To save the third transistor trial, every trial after the first pair was run on as the lock run (15 cycles before the step, so that at least eight settled), and kept when the balance lay within 0.2 mV of it. With the settling runs at 3 ps as well, the bench took 1328 s of CPU at tt against 1500 s for d82c9c7. At ss the lock run sat 0.12 mV above the balance, the free-running drift was 4.64 ps a cycle against 4.31 ps, and the error after the phase step came back only to −6.76 ps against −2.44 ps for a lock run at the balance (signoff sim, wp-loop-cpu 113b1b4 against d82c9c7, ss). At ss the early side recovers 1.1 to 2.8 ps a cycle, so a third of a picosecond of drift a cycle moves the tenth error by 4 ps. At ff the first pair already held the balance, so the longer lock run would have cost 36 s more. Reverted: the lock run stays at the balance.
- **Loop bench CPU after the spur measurement.** The settling step with 24 cycles after the step (16 judged) instead of 40 (32 judged) saved 62 to 72 s a corner and read the same error, but it shortens what the lock row holds, so the bench keeps 40 and 32. One injection-fit run alone gave β 0.355/0.344 at ss against 0.388/0.497 from both, and the fast run alone never crosses the injector's zero. Dropping one to three cycles of the fast fit run moved β early at tt from 0.524 to 0.517, 0.509 and 0.498. Transistor trials of 10 and 8 cycles moved the balance by 0.08 to 0.09 and 0.20 to 0.25 mV (tt, ss), against the 0.12 mV that moved the ss post-step error by 4.3 ps. Band search runs of 1 ns read 0.13 to 0.16% high. A fixed shift of the first transistor pair would have saved the third trial at tt and ss (the transistor balance lay 0.95 mV below the settling balance there) but cost one at ff (0.09 to 0.14 mV). All from the loop bench of wp-loop-spur e176749 and main 066d5c0 (signoff sim, offline on their waves). The bench took 1236 to 1399 s alone, against an aim of 1200 s in CI, which is not met.
- **Replica lines and the spur at every harmonic, first clean-clone run.** With VBNR and VBPR and the spur read at every harmonic (branch wp-spur13, 18cfa91), the clean-clone `.ci/run` failed: at tt the transistor balance did not converge in five trials, and at ss the line at fref was −31.72 dBc against −32 (k2 −37.13 dBc, period spread 4.28 ps, last error 6.05 ps). At ff the bench locked with −34.58 dBc at fref, −40.61 dBc at 2·fref and a period spread of 2.45 ps. With INJ low the period spread fell from 12.6 to 0.12, 0.09 and 0.22 ps (ring bench). The product stays at 066d5c0 until the balance and the fref line are mended on that branch.
- **Why the tt balance did not converge and the ss fref line rose.** The replica lines widened the pulse, so the injector's zero moved from 4.8 to 8.6 ps after PREF at tt, 6 GHz (ring bench, CI runs of 8b540fc and 18cfa91), and to 10.6 and 6.8 ps at ss and ff, while the pump balances the loop 2 to 4 ps after PREF. The loop then holds a drift of β·Δ/(1 − β) a cycle, 4.4 ps at ss, which is the fref line. At tt the behavioural settling loop, whose injector takes the loop fit's β_early of 0.672 on that side, balanced 4.5 mV above the transistors (0.3308 against about 0.3264 V). The first transistor pair started there fell out of lock (errors running to −84 and −131 ps in twelve cycles), and the secant from two unlocked trials needed more than five. Both follow from the offset Δ between PREF and the injector's zero, which is mended below.
- **PREF against the injector's zero.** With both injectors at 0.75 of their fins, the ring bench's injection sweep at one band and VCTRL (scratch decks, 6 GHz) put the zero 9.06, 10.98 and 6.99 ps after PREF at tt, ss and ff with PREF's RVT pair at 8 N (Nt1) and 6 P (Nt2). At 4 N and 3 P it read 4.31, 3.83 and 3.68 ps, at 3 N and 3 P 2.28 and 0.98 ps (tt, ss), and at 2 N and 2 P −2.38, −5.78 and −1.38 ps. At 4 GHz 4 N and 3 P read −3.55, −4.15 and −3.28 ps and 3 N and 3 P −5.85, −7.47 and −5.13 ps. 4 N and 3 P is kept, because it lands nearest the pump's balance at 6 GHz and keeps the zero at 4 GHz within 4.2 ps of PREF. With it the loop locked at every corner with the largest harmonic at −51.62, −53.70 and −46.88 dBc and a held drift of 0.17, 0.36 and −0.05 ps a cycle (signoff sim loop, wp-i13 445a1fc).
- **Injector strength on the replica lines.** At 0.75 of both injectors' fins the loop fit gave β late/early 0.257/0.433, 0.291/0.300 and 0.318/0.453 at tt, ss and ff, and the ring bench 0.279/0.440 and 0.261/0.331 at 6 and 4 GHz, tt (signoff sim, wp-i13 445a1fc). At 0.8 the ring bench gave 0.316/0.474 at 6 GHz and 0.289/0.359 at 4 GHz, tt (scratch sweep), which would leave the loop fit's early side at ff within about 0.01 of 0.5, so 0.75 is kept. Its late side at 4 GHz, tt, sits 0.011 above the 0.25 floor.
