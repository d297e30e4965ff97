# Design failures

Each entry is a design attempt that missed its target, with the run that showed it, the cause and the fix. Figures are from the schematic transistors unless an entry says otherwise.

## Loop and benches

- **Transient operating point of the whole loop.** The first loop decks failed with "Transient op failed, timestep too small" at every corner (plain ngspice, tt, `loopbench` free-running deck). The ring and the TSPC stages have no stable DC solution that gmin or source stepping can find. The decks now start from `uic` with VCTRL and C1 set by `.ic`, and the first reference cycles are spent settling.
- **Time step of the transistor loop.** With a 3 ps maximum step the whole transistor loop stopped with "timestep too small" after 1.4 to 12 ns (tt, 12.5 ns free-running deck). Leaving blocks out showed the ring with its bias and the pulse generator as the sources, and no option (KLU, gmin, rshunt, pivtol, chgtol, itl4, gear) cured it at 3 ps. It runs clean at 2 ps, which costs about 13 s of CPU for each reference cycle with 346 devices.
- **Loop bench on transistors alone.** At 13 s a cycle the balance search and the 128-cycle step run (about 360 cycles) would take over an hour a corner, against 30 minutes. The loop bench uses the specification's two-run arrangement instead: a settling run with the behavioural ring and dividers fitted at the corner, and ten cycles on transistors alone started at the settling run's balance.
- **Settling run step.** The settling deck stopped at a 4 ps step with the transistor pulse generator in it (tt, trial deck, "timestep too small" at 34.5 ns). Backward-Euler damping (`xmu=0.4`) let the first cells run at 4 ps, with a net trial charge within 4% of a 2 ps run (−97.7 fC against −94.4 fC) at 3.9 s a cycle instead of 6.1 s. With the final ring and bias every trial stalled again at 4 ps (tt, loop bench, 18.6 ns), so the settling run is back at 2 ps with the damping kept, and a run that stalls is repeated at half the step.
- **Injection fit from a geometric settling.** The first fit of the injector took the ratio of successive error steps in two detuned runs as 1 − β. The slow run did not settle geometrically, because a pull-down injector hardly moves an early edge, and the fit returned β = 0.35 on the early side where the corrections showed about 0.12. The fit now samples the correction c(e) = d − Δe at every cycle of both runs and takes the zero and the slope on each side from those samples (tt: zero −5.3 ps against PREF, β 0.23 late and 0.12 early).

## Pulse generator, PFD, charge pump and loop filter

- **Pulse generator, four RVT delay stages.** PULSE peaked at only 0.13 V at tt, because a 12 ps gap was too short for the NAND3. The delay chain was lengthened.
- **Pulse generator, six RVT delay stages.** The pulse was 15.3, 22.8 and 10.6 ps at tt, ss and ff. RVT delays change by 2.2 times between ss and ff (LVT 2.04, SLVT 1.94, SRAM 2.39), and these models are slower hot in every flavour, so temperature does not help. SLVT with four stages at l = 40 nm brought the pulse to 25.1, 34.5 and 19.3 ps. The target of 0.12 to 0.18 of the 6 GHz period is met at tt only; ss (0.207) and ff (0.116) stay open, and no gate-delay fix was found.
- **PREF trim stage.** One fin at l = 40 nm gave a PREF delay of 15.9, 27.0 and 9.6 ps at tt, ss and ff, too sensitive to the corner. At 28 nm it gave 12.8, 21.2 and 7.9 ps, and 32 nm was kept as the balance.
- **Pump mirrors at four fins.** At 20 µA (FAST) and ss the up current fell to 9.8 µA at 0.45 V, because the PMOS diode needed 0.51 V. Twelve fins fixed it. RVT PMOS at twelve fins left 8.5% worst mismatch and SRAM PMOS brought it to 7.3%. About ±6% is the floor set by the output conductance at l = 80 nm.
- **PFD reset path.** A NAND2 and inverter from UP and DN gave a 47 ps overlap at tt (44 ps with four-fin outputs). Taking the reset from a NOR of the set nodes with a three-fin set stack gave 27 ps.
- **Pump dummy loads.** Dummy gate loads on the unused UP and DNB inputs made the operating point singular at ff. They were removed.
- **Loop filter hold switch at 72 fins.** Ron was 712 Ω at 0.45 V at ss and −40 °C, above R1/20. It was raised to 100 fins (513 Ω).
- **Switch leakage.** No NMOS meets both the Ron rule at ss and the leakage budgets at ff. The SLVT switches leak 2.66 µA at ff and 125 °C with 0.45 V across them, so the droop budget holds only if VPRE floats while PD is high. The preset switch leaks 7 nA while tracking at ff and 125 °C, against a 0.6 nA budget. Both stay open with the standby and offset benches.

## Behavioural blocks

- **Behavioural pulse generator.** RC-shaped edges put the injection zero 2.2 ps late of PREF, because an RC pulse is not symmetric. Edges shaped from the REF slope with a tanh brought it to 1.0 ps, the model's own second-order effect.
- **Behavioural injection strength.** An effective width of 24 ps gave β = 0.258 instead of 0.30, because the kick moves the phase during the pulse. 20.1 ps measures 0.299.
- **Behavioural PFD.** Internal nodes named `up` and `dn` were the same nets as the UP and DN ports in ngspice, and the latch also came up set in the operating point, so VCTRL ramped 6 mV in 7 ns. The nodes were renamed and a term holds both states at zero in the operating point.
- **Behavioural output buffer.** An ideal delay line fed by a free-running clock filled the step control with breakpoints and stopped the run at 7.7 ns. It was replaced by an RC and a threshold.
- **Counter window in the behavioural loop.** With RSTN released at 0.9 ns the window held a NODE rise three ring periods before PREF. The release time is now found by a short alignment run.
