Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below carries a failing case that can be shown by arithmetic on the plan's own
numbers, and the plan was changed for every one. No limit was eased. The second table holds the
cases from a later reading of the plan and the specification, with what our first simulations
showed of them.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A divider window 2T wide and centred on the target passes the NODE rises at the target
       and at target ± T. DN is set again after each reset and the only balance lies half a ring
       period from the injector's zero, so injection and loop fight.
     - blocker
     - WIN is one ring period wide and opens and closes while NODE is low, retimed by NODE, so
       exactly one NODE rise passes, with T/4 margin at both ends.
     - ``window`` bench (NODE·WIN rises per reference cycle at N = 16 and 24, margin), run at
       every corner in CI, own rows ``window_rises_least``, ``window_rises_most`` and
       ``window_margin``; the ``loop`` bench, whose lock test counts the output edges.
   * - 2
     - Successive approximation at VPRE ends on one side of the target, so at tt and N = 18 the
       ring can be left 1.1% fast, outside the injection range, and acquisition never ends.
     - blocker
     - The neighbour across the target is counted and the nearer band wins. Calibration fails
       when the band cannot bracket the target, and acquisition has a time-out.
     - ``logic`` bench cases ``between_bands`` (the nearer of bands 20 and 21 chosen),
       ``calibration_fails`` (CAL_FAIL, INJ never on) and ``drift_out_of_reach``; the
       acquisition time-out by the drift case; the search's walk in ``tests/logic_reset``.
   * - 3
     - Sixteen binary bands overlap by only 7.5% of the wider band at the top, with no margin at
       the range ends, and cscale alone moves the lowest band by 12% at ff.
     - major
     - 32 bands over about 3.0 to 8.0 GHz typical, 5% margin at each end with the band
       capacitors scaled by cscale, fine range of at least 6.1% at every band and corner.
     - ``ring`` bench rows band_low, band_high and band_overlap at tt, ss and ff; its
       fine_min_pct figure.
   * - 4
     - Acquisition is slew-limited: at ss and N = 16 VCTRL travels 0.11 V on 90 pF at 3.3 µA,
       about 6 µs at the half duty of a slipping PFD.
     - major
     - Nearer-band choice, acquisition with injection off and four times the pump current, lock
       from the divider state over 32 cycles. The worst case re-totals at 3.2 µs.
     - ``model`` bench row ``cold_lock`` at every corner, worst of N = 16 to 24; ``logic``
       bench cold lock at every N. The injection gate had to grow from 8 to 48 cycles, and the
       band search can walk up to three more bands (``doc/failures.md``).
   * - 5
     - 10 mV of droop gives 10.7 ps of drift per cycle and an injected edge 21 to 43 ps off, so
       relock misses the 10 ps criterion.
     - major
     - Droop at most 1.5 mV in 10 µs at ff and 125 °C, about 9 nA on 60 pF, counting the hold,
       preset and bias input leakage. The bias is back within 0.06% three cycles after PD falls.
     - ``model`` bench row ``relock`` at −40 and 125 °C, with the held filter's leakage and the
       bias restart measured in the same run; ``logic`` bench case ``standby_10us``.
   * - 6
     - A 120-cycle loop run cannot settle (τ of 20 to 60 µs), so its spur reads the preset.
     - major
     - The loop bench bisects the VCTRL preset on the transistor loop by the net charge through
       the hold switch to within 1 mV, then applies the phase step and measures, with the
       residual drift printed.
     - ``loop`` bench rows lock_typical, lock_corners, ref_spur and power. The whole transistor
       loop costs about 13 s a reference cycle, so the bench uses the specification's two-run
       arrangement: the search and the step response run with the behavioural ring and dividers
       fitted at the corner, and ten cycles run on transistors alone. The model runs the same
       step, row ``model_agreement``.
   * - 7
     - Mismatch adds a random offset: the worst of 20 seeds gives a spur of −29 to −26 dBc, and
       a 1.7 mV ripple in phase could cross −32 dBc at nominal.
     - major
     - Ripple budget of 1.0 mV; the offset bench prints the spur at its worst seed as a stretch
       row.
     - ``offset`` bench, stretch row ``spur_mismatch``.
   * - 8
     - At ss an NMOS switch with its gate at 0.665 V and its source at 0.45 V has 0.215 V of
       drive, near an RVT threshold.
     - minor
     - SLVT switches with on-resistance below R1/20 across the window at ss.
     - A switch sweep outside CI gave 87, 123 and 292 Ω at 0.20, 0.325 and 0.45 V at ss, and
       513 Ω at 0.45 V at ss and −40 °C, against 550 Ω. The ``loop`` bench runs at ss in CI.
   * - 9
     - Four pump levels for five ratios leave one ratio 9% high in Icp/N.
     - minor
     - ICP has three bits and one level for each ratio.
     - The bias cell decodes one level per ratio; ``tracking`` bench row ``tracking_bw`` at
       every ratio and both window ends.

Later cases
-----------

These cases came from a second reading of the plan and the specification. Each held for the plan
as written. The first was checked on the ring bench; the others concern parts that are not built
yet, so their rule is kept here and the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The band is frozen after calibration. A starved ring charges C·VDD from a set current, so
       a band chosen at 0.665 V can sit outside its fine range at 0.735 V, and 165 °C adds more.
       The ring bench measured 240 %/V at tt in the 6 GHz band (5.49, 6.00 and 6.50 GHz at
       0.665, 0.70 and 0.735 V), against fine ranges of 7 to 12%.
     - major
     - Size the fine range, or compensate the bias against supply and temperature, for half a
       band step plus the drift. The ring bench must show that a band chosen at one supply and
       temperature extreme reaches its target at the other.
     - ``drift`` bench rows ``drift_margin`` and ``supply_pushing`` (rows 15 and 23 below).
   * - 11
     - Injection can start two ring periods off. With FAST high the phase error decays slowly,
       the divider state holds still while the error is still 333 ps, injection starts, WIN
       selects the wrong edge and lock is reported.
     - major
     - Detect that PREF and the windowed NODE edge are within a quarter ring period for several
       cycles before INJ rises and before lock is reported, and recompute the acquisition
       budget.
     - ``logic`` bench case ``injection_two_periods_off``: INJ never rises before the phase
       gate, and lock is never reported on the wrong edge.
   * - 12
     - Lock judged from the sampled divider state flickers where the sampling edge meets a state
       change, and stays asserted if the ring or divider stops after lock.
     - major
     - Judge lock by the phase error between PREF and the windowed NODE edge, and require
       DIVCLK to keep counting at the reference rate.
     - The logic judges lock by phase_ok and the DIVCLK rate; ``logic`` bench case
       ``stopped_ring`` (loss of lock and reacquisition). The loop bench judges lock by the
       phase error and the output count.
   * - 13
     - After a long standby VCTRL droops (150 mV after 1 ms), the free-running ring sits near
       another harmonic, and the exit sequence has no way back to lock.
     - major
     - If lock is not confirmed after standby, or is lost later, turn injection off, preset
       VCTRL and rerun acquisition with FAST high. The logic bench gets a 1 ms standby case.
     - ``logic`` bench cases ``standby_1ms`` (11.2 mV of droop, reacquired by itself) and
       ``standby_in_acquisition``.
   * - 14
     - With injection on, a phase step mostly shows β and hardly the pump loop, so a model whose
       pump path is twice too strong still agrees within 20%, and cold lock (injection off, FAST
       high) is never run on transistors.
     - major
     - Add a transistor run of about 60 cycles with INJ low and FAST high after a phase step,
       and report the worse of the two disagreements as step_error_pct.
     - The pump path is compared at block level in the ``model`` bench, a 0.2 T phase step
       held for 60 cycles with FAST high, each way, against the model's pump path (own row
       ``pump_path_agreement``); a 60-cycle run of the whole transistor loop would cost about
       750 s a corner. ``model_agreement`` keeps the injection step.

Review of the first loop
------------------------

The first transistor loop was read as a design review: the netlists, ``girth_core``, the
benches, the loop bench script and the lock transient at ss, with the ring rerun at a frozen band
(tt, band 24, VCTRL 0.309 V). Each repair below names the run that shows it. The figures are in
the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 15
     - The ring follows the supply. At a frozen band it ran 5.48, 5.99 and 6.47 GHz at 0.665,
       0.70 and 0.735 V (236 %/V) and 6.22, 5.99 and 5.83 GHz at −40, 25 and 125 °C, a 25%
       span from 0.665 V and 125 °C to 0.735 V and −40 °C against a fine range of about 10%.
       The bias's floor branch referred most of the starving current to VDD through a resistor.
     - blocker
     - The ring current is summed in the VBP diode from sinks that do not follow their drain
       voltage: a PTAT β-multiplier, one long RVT device with its gate at the supply, and the
       VCTRL converter. A threshold-referenced core sets only VPRE and IREF. The ring stages
       use SLVT inverters, which slow with the supply at a fixed current and so cancel the
       small supply-tracking share. The fine range is about 15%, from 0.82 fF binary plates
       over 5.5 fF fixed on every node.
     - ``drift`` bench, own rows ``drift_margin`` (margin_mv ≥ 0) and ``supply_pushing``
       (pushing_pct_per_v ≤ 30) at tt, ss and ff; ``ring`` bench fine range and Kvco.
   * - 16
     - Hold and preset switches sized for Ron below R1/20 became 100-fin SLVT devices that leak
       2.66 µA at ff and 125 °C, and 7 nA from the preset switch while tracking (5.6 ps of static
       offset). The hold switch is in series with a current source, so its Ron never enters the
       loop.
     - major
     - Hold switch of 300 LVT fins, sized for 48.6 mV of CPOUT excursion at the 10 µA FAST
       current at the top of the window (ss, −40 °C). Two RVT preset switches, 24 fins to VCTRL
       and 25 fins to the C1 node, sized for leakage while tracking. VPRE comes from a
       154-fin SLVT follower that floats while PD is high, so the switches hold no voltage in
       standby.
     - ``filter`` bench, own rows ``hold_excursion``, ``preset_time_c1``,
       ``preset_leak_tracking`` and ``preset_time_vctrl`` (unmet, three attempts in
       ``doc/failures.md``); ``standby`` bench droop.
   * - 17
     - The spur row was taken from the settling run, whose ring and dividers are behavioural.
     - major
     - The loop bench refines the balance on the transistors (secant on the per-cycle
       hold-switch charge in 12-cycle trials), starts the ring in the settling run's phase,
       discards cycles until β·e is below 0.4 ps and takes the spur and the power from at least
       eight whole reference cycles with no step. The settling run's spur is printed as
       ``spur_settling_dbc``.
     - ``loop`` bench, rows ``ref_spur`` and ``power``.
   * - 18
     - The schematics were grids of devices joined by labels, written by scripts from private
       size files.
     - major
     - Every ``.sch`` is drawn by hand and is its own source, with wires along the signal
       paths, stacks as stacks, the ring as a ring and the reason for each size beside its
       device. The PFD and counter are drawn from small gate cells named after their block. The
       generators and their make target are gone.
     - ``make netlists`` on every build; a read of each schematic at the next review.
   * - 19
     - The ff band rows had no figure, because the ring bench retried a failed transient with a
       different shunt on VCTRL and the sign-off voids a run with any ngspice error.
     - major
     - Every ring transient starts from a VDD ramp with ``uic``, with no retry. The remaining
       ff stall came from stop times on a 10 fs grid, where ngspice tried a sliver of a step;
       every run now ends through a flat source corner placed off that grid.
     - ``ring`` bench rows ``band_low``, ``band_high`` and ``band_overlap`` at ff.
   * - 20
     - The pulse was 34.5, 25.1 and 19.3 ps and β 0.17, 0.41 and 0.47 at ss, tt and ff, so β fell
       where the pulse was widest and its spread came from the injector's drive.
     - major
     - Both injector pull-downs (node A, and node B a stage later) are starved from VBN, so
       their charge follows the ring's own node charge: an SLVT switch of 20 fins over an RVT
       source of 27 fins at 40 nm on node A, 16 over 23 on node B. pulse_gen sets the pulse
       from a replica of one ring stage on VBN and VBP, loaded with a copy of the band bank
       (BAND0..4); PREF comes from the replica that sets the width. β has one definition in
       both benches: the slope of the per-cycle correction against the timing error, on each
       side of the injector's zero, printed as ``beta_late`` and ``beta_early``. The loop
       bench's fit stays outside 0.25 to 0.5 on the early side at tt (0.524) and the late
       side at ff (0.610), pending as ``injection_beta``; the ring bench's single injections
       are inside at every corner at 4 and 6 GHz (CI run of 7ba877f).
     - ``ring`` bench figures ``pulse_frac``, ``beta_late`` and ``beta_early`` at 4 and 6 GHz at
       tt, ss and ff; ``loop`` bench injection fit with the same definition of β.
   * - 21
     - CI took 44 minutes against its 30-minute aim before the model, logic, offset and standby
       benches existed.
     - major
     - Secant balance search in three to four trials, shorter settling and step runs, and
       cheaper offset and standby benches. Two simulations at a time in the loop bench and one
       in the offset and drift benches, so that the sign-off's eight benches at once do not
       crowd the eight cores; the drift bench at 3 ps and the ring bench's band sweep at 2.5 ps,
       each frequency brought to the 2 ps step by the trapezoidal rule's warp; the offset bench
       at 10 ps at tt and ss, with a 5 ps rerun of a deck that stalls; the settling run's lock
       window 8 cycles after the step; a shorter restart run. ``.ci/run`` prints every bench
       run's wall and CPU time, deck benches included. Then the settling runs at 3 ps, one loop
       simulation at a time except the first transistor trial pair beside the settling step,
       the ring bench's band sweep at 4 ps at 0 °C and above, offset chain decks started from a
       recorded state, and shorter restart, window, filter and standby runs. The loop bench's
       run lines print each run's own CPU, since ngspice's transient time is elapsed time.
     - CI log; ``doc/failures.md``, "Bench run time".
   * - 22
     - ``make lock-typical`` failed in a fresh clone, because the loop bench stopped with
       "timestep too small".
     - major
     - 1 fF wire loads on every bench driver net and every logic input of the core, including
       the counter's STATE outputs, which had none and stalled the transistor run at ff.
     - ``make lock-typical`` in a fresh clone with an empty HOME; ``loop`` bench at every corner.

Review of the changed plan
--------------------------

The repairs changed the architecture, so the changed parts were worked through again by
arithmetic on the plan's numbers. The plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Half a band step plus the drift is not enough fine range. Calibrated at 0.665 V and
       125 °C and run at 0.735 V and −40 °C, the supply moves the ring 2.1% at 30 %/V,
       temperature another 6.3%, and the nearer band can sit 2.7% from mid-window, so the fine
       range needs about 22% and Kvco about 5.3 GHz/V, which takes the N = 24 bandwidth to about
       2.7 MHz.
     - blocker
     - Fine range of at least one band step plus twice the remaining drift, with the bias
       compensating temperature as well as supply, and Icp re-derived from the measured Kvco
       (pump reference 2.5 µA·N/24). The drift bench checks both directions at every process
       corner.
     - ``drift`` bench and its rows; ``tracking`` bench row ``tracking_bw``.
   * - 24
     - A preset through VCTRL alone charges C1 through R1 (5·R1·C1 is 5.5 µs at ss), so cold
       lock comes to 3.9 to 4.6 µs.
     - major
     - PRESET closes a switch to VCTRL and one to the C1 node, each sized for leakage too, with
       a preset-leakage line in the offset budget.
     - ``filter`` bench rows; ``model`` bench row ``cold_lock``.
   * - 25
     - A replica-width pulse alone moves β the wrong way (0.14 at ss, 0.68 at ff), and a fixed
       replica load gives about 0.11 T at 4 GHz.
     - major
     - The injector is starved from VBN, and the replica stage carries a copy of the band bank,
       so pulse_gen takes VBN, VBP and BAND0..4.
     - ``ring`` bench β and pulse width at every corner, at 4 and 6 GHz.
   * - 26
     - Every standby exit would end in reacquisition (32 in-window cycles end near cycle 35,
       after a 24-cycle timeout), and reacquisition on a band out of reach could loop for ever.
     - blocker
     - Post-standby timeout of 48 cycles, no 8-cycle gate after standby, relock judged by the
       output's criterion, band search again after two failed reacquisitions, then calibration
       failure.
     - ``logic`` bench cases ``standby_10us`` and ``drift_out_of_reach``.
   * - 27
     - A short transistor spur run reads the balance error: 1 mV is 2.3 ps of drift a cycle, and
       a 0.1% error in the behavioural fit is 4 ps.
     - major
     - Secant steps on the transistors to within 0.2 mV, the ring started in the settling run's
       phase, cycles discarded until β·e is below 0.4 ps.
     - ``loop`` bench, row ``ref_spur``.

Review of the corners
---------------------

The loop that first locked at tt, ss and ff on transistors was read as a design review, from
the leaf netlists, ``girth_core``, the loop bench's transistor decks and logs, and the offset,
drift and filter logs of a clean-clone CI run. The transistor waves of the run with no step
were read again at every harmonic of the reference. Two readings of the changed plan followed,
by arithmetic and from the same logs. Rows 28 to 31 are the review's findings and rows 32 to 38
the readings' points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 28
     - The line at 2·fref missed the spur limit while the bench read only fref: 1.84 ps of
       timing residual at 2·fref, −29.2, −30.5 and −31.0 dBc at tt, ss and ff. The pulse
       generator's replica stages switched on both REF edges on the ring's own VBN and VBP, so
       the mean output period ran 163.1 to 169.8 ps next to the REF edges against 166 to 168 ps
       elsewhere.
     - blocker
     - The replica stages hang on VBNR and VBPR, which legs of their own in the bias cell
       mirror from VBP and VBN, with power-down clamps and 50 fF each. The spur row takes the
       largest line at k·fref for k = 1 to 12. The wider pulse on the quiet lines moved the
       injector's zero about 4 ps further from PREF at tt, so PREF's RVT pair was weakened to put the
       zero where the pump balances.
     - ``loop`` bench, row ``ref_spur`` with ``spur_k1_dbc`` to ``spur_k12_dbc`` and
       ``period_spread_ps``; ``ring`` bench ``period_spread_inj_low_ps``.
   * - 29
     - The static offset met its limit with 1.4 ps to spare: 28.61 ps at ss (seed 4,
       0.20 V) against 30 ps, with the pump mirrors in weak inversion (σ(Δi/I) 12%, nominal
       Δi/I 10.3% at 0.20 V).
     - major
     - The worst seed is rerun with mismatch on one device group at a time, and the mirrors'
       saturation margins and output resistance are printed at both window ends. The PFD
       flip-flops, not the mirrors, make seed 4. The attempts at the mirrors, the DN switch
       and the flip-flops are in ``doc/failures.md``; the aim of 20 ps and 3% stays open in
       ``signoff/pending``.
     - ``offset`` bench at every corner, ``worst_<group>_ps``, ``di_sigma_*``,
       ``di_nominal_*``; pending row ``offset_margin``.
   * - 30
     - CI had no room for the model, the flow and the faults: 183 min of CPU, with the loop
       bench at 1650 to 1780 s a corner.
     - major
     - Every transistor trial after the first pair runs on as the lock run. The band sweep
       moves into the model bench with the model. The aims of 1200 s a corner and 150 min
       stand in ``signoff/pending`` until they are met.
     - CI log, bench times; pending rows ``loop_cpu`` and ``ci_cpu_150``.
   * - 31
     - The ring bench's and the loop bench's β disagree, and the model needs one.
     - minor
     - One definition in the model bench, with the loop fit printed beside it.
     - β comes from single injections in the ``model`` and ``loop`` benches, with the
       step fit printed beside it; row ``model_agreement``.
   * - 32
     - A replica leg driven from VCTRL alone would miss the ring's fixed share (N24) and
       bleed (N18), so the pulse width would drift from the ring's over the corners.
     - major
     - The legs mirror VBP and VBN, so they copy the ring's whole current.
     - ``ring`` bench pulse width and β at 4 and 6 GHz; ``restart`` rows.
   * - 33
     - Strong inversion does not fit the pump's headroom (Vdsat about 0.23 V at 125 °C at an
       inversion coefficient of 3), and more current breaks the 2 MHz bandwidth.
     - major
     - Icp stays at 2.5 µA·N/24, and R1 and C1 are unchanged. Mirrors in moderate inversion
       at equal or larger area were tried and recorded.
     - ``offset`` bench margins; ``tracking`` bench row ``tracking_bw``.
   * - 34
     - A 20 ps offset still gives −18.4 to −28.0 dBc of mismatch spur.
     - major
     - The mismatch spur stays a printed stretch row.
     - ``offset`` bench, stretch row ``spur_mismatch``.
   * - 35
     - Seed 4 lies 16.5 ps off the fit of offset against Δi/I, so the mirrors are not what
       makes it the worst.
     - major
     - The group study above: with mismatch on the flip-flops alone seed 4 reads about
       −19 ps at ss against −9 ps nominal.
     - ``offset`` bench, ``worst_<group>_ps``.
   * - 36
     - The loop fit gave β_late 0.610 at ff and β_early 0.524 at tt, and the spur budget fails
       above 0.545 at Δ = 3.5 ps.
     - major
     - Both injectors at 0.75 of their fins, and PREF on the pump's balance, so Δ is near
       zero at 6 GHz.
     - ``loop`` bench ``beta_late`` and ``beta_early``; ``ring`` bench β at 4 and 6 GHz.
   * - 37
     - The loop bench's run lines added up to more than its ``cpu_s``.
     - minor
     - ``cpu_s`` counts the reaped children and was right. The run lines now print each
       run's CPU and elapsed time apart.
     - CI bench times.
   * - 38
     - The replica's plates return to BAND4 through 15.6 kΩ and push about 4.3 fC into it at
       each REF edge.
     - minor
     - The loop bench drives BAND through the logic buffer's 1.34 kΩ. The period spread over
       a reference cycle shows no need for a local copy of BAND.
     - ``loop`` bench ``period_spread_ps``.

Logic and model
---------------

The logic, its real-number model and the model bench were built next. Their first runs found the
cases below, each from a run named in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 39
     - After the plan's 8 phase_ok cycles the FAST acquisition, being overdamped, still left the
       edge near T/4 and the ring 0.28% off frequency, so injection started beyond the reach
       that the single injections showed (N = 18 to 24) or the output sat 34 ps early for about
       17 µs after lock (N = 16, cold lock 18.4 µs).
     - blocker
     - The injection gate is 48 phase_ok cycles.
     - ``model`` bench row ``cold_lock``; ``logic`` bench cold lock cases.
   * - 40
     - A 16-cycle first count resolves only about 6%, so a target near band 16 can keep a
       wrong bit, and the code and its neighbour end on the same side of the target.
     - major
     - The search counts one more band towards the target, up to three times, before it
       reports CAL_FAIL. The worst-case search grows from 280 to 484 cycles.
     - ``tests/logic_reset`` search sweep; ``logic`` bench ``between_bands``.
   * - 41
     - The model's injector, linear out to its reach, corrected a 0.2 T step far faster than
       the transistors, whose correction saturates near 6.6 ps a cycle on the early side,
       and the transistors' first error after the step already carries 0.16 of the step.
     - major
     - The model takes the measured single-injection curves, both the injected rise's own
       advance and the lasting correction.
     - ``loop`` bench row ``model_agreement``.
   * - 42
     - With ideal switched currents the model's pump path missed the transistors' by 62 to
       130% when NODE is late, because short UP pulses deliver less than I times their width.
     - major
     - The model's pump takes the measured charge per pulse behind the transistor PFD at
       FAST low and high, and the pump path is compared in both directions.
     - ``model`` bench own row ``pump_path_agreement``.
   * - 43
     - The two spur terms miss the pump's own on-time difference by up to 5.5 ps at tt and
       11.0 ps at ss, because each mirror's source node delivers a tail of charge long after
       its switch opens.
     - major
     - None yet: the row stays unmet with three recorded attempts, the measured tail and
       charge-gain terms printed beside it.
     - ``offset`` bench row ``spur_terms``; ``signoff/pending``.
   * - 44
     - The bias cell's noise on VBN and VBP sets the random jitter at 6 to 8.5 ps, against the
       plan's 0.5 to 2 ps, which left the bias out of the budget.
     - blocker
     - None in the product yet. Scaling the bias's ring-current part 16 times, with part of the
       PTAT share moved to the supply share, estimated 3.11, 3.52 and 2.38 ps in a scratch
       study (``doc/failures.md``), and waits for the other benches to run on it.
     - ``model`` bench row ``jitter``; ``signoff/pending``.
   * - 45
     - NSEL moved to 24 in lock left the unreset counter in a false cycle, three pulses per 24
       rises, and the search ended in CAL_FAIL.
     - serious
     - Self-correcting counter, divider reset on every ratio change.
     - ``ratio_change`` bench; logic case ``ratio_change_to_24``.
   * - 46
     - At ff band 0 runs above 4.0 GHz at VPRE, so N = 16 ends in CAL_FAIL; the model held VPRE
       at 0.325 V and never searched hot.
     - serious
     - End band kept within 12%; model takes measured VPRE, cold lock at 125 °C.
     - ``model`` row ``cold_lock_bank_end``; logic cases ``end_band_*``.
   * - 47
     - The documents overstated the standby exit phase and left out the mismatch sigma, the drift
       margin's 6 GHz condition and the nominal spur's sensitivity.
     - minor
     - README and pending rows say what holds now.
     - README; ``signoff/pending``.
