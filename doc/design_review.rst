Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each
finding below is a failing case they worked through by hand, with its severity, the fix that the plan
now carries, and the bench figure or run that covers it in this project. A second reading of the plan
added the cases S1 to S4. A figure named here is printed by the bench at every corner of the sign-off
run; where a bench does not yet cover the case in full, the row says so and the gap stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Switching lp moved vref by about 0.1 V. Every 106 pF electrode then recharged through its seal
       for milliseconds, and the slot-to-slot difference drifted by 16 mV to 220 mV.
     - high
     - vref is the same in both modes. MA and MB are four equal fingers and lp keeps finger 0 alone,
       at the same current density, so gm falls fourfold and the 120 kOhm load keeps the gain.
     - ``scan_lp`` switches lp in mid-run, prints ``vref_before_mv`` and ``vref_after_mv``, and is
       held to settle_lp.
   * - R2
     - A deselected device sat in triode and released about 8 fC at select into a floating electrode
       pair, kicking both gates by tens of millivolts.
     - high
     - The next site is pre-selected one slot ahead onto the dummy line, which the first stage
       clamps at the column potential.
     - ``scan`` prints ``kick_pre_mv`` and ``kick_sel_mv`` (common-mode gate step of site 0 at pre
       and at sel) and is held to settle_full at every corner, at the default 1 MOhm seal. Run once
       outside the sign-off at 5 and 10 MOhm (scan, typical, schematic, commit 8740787): 27.0 mV
       and 27.9 mV, against 21.0 mV at 1 MOhm.
   * - R3
     - The ADC's 50 fF shared charge with the 1.5 pF hold capacitor at each swap, leaving 3 % of the
       pixel-to-pixel difference in the sample.
     - high
     - Two more unity Miller followers drive outp and outn from the held capacitors. The read
       switches swap 50 ns before the tracking switch opens, while the capacitor about to be held
       still tracks, so the follower's input is charged from the tracking buffer and not from the
       held capacitor (L6).
     - ``scan`` measures gain at the pins with the ADC model and prints ``xtalk_pct``, the share of
       site 0's step that appears in site 1's next sample.
   * - R4
     - lp quartered the CBIA currents but kept R1 and R2, so the low-power sample clipped.
     - high
     - R1 and R2 become four times larger in lp.
     - ``scan_lp`` prints ``gain_vv`` in low-power mode and is held to settle_lp.
   * - R5
     - A DAC step from the constant-gm core goes as 1/(uR): 16 mV at slow_cold, short of the
       +-300 mV range, and 30 mV at fast_hot.
     - high
     - The DAC unit is a PTAT current on an rhigh matched to the load, so the step is 19.5 mV at
       0 C and 24.5 mV at 70 C.
     - ``trim`` at every corner with +-300 mV cases, split and one-sided.
   * - R6
     - gm-tracking currents move x0.5 to x2.7 over corners; the bleed left saturation at fast_hot and
       lifted the outputs past the CBIA's range.
     - high
     - Regulated column node at about 0.4 V, common-mode loop on the bleeds, every source sized at
       fast_hot for headroom and slow_hot for noise.
     - ``scan`` at every corner, with ``out_a_mv`` and ``out_b_mv`` printed; scan_gain and
       settle_full.
   * - R7
     - The noise budget left out the mirror devices and took gm at typical; the total reached 42 uV to
       46 uV against 45 uV.
     - medium
     - gm near 88 uS at typical, degenerated mirror and bleed, every column device in the budget at
       slow_hot.
     - ``noise`` at every corner, with each device's integrated share in its log.
   * - R8
     - The steering DAC cannot move the common mode, so a trimmed one-sided 300 mV offset left both
       outputs 150 mV off their level.
     - medium
     - The common-mode loop holds (out_a + out_b)/2 within each slot.
     - ``trim`` includes one-sided cases and prints ``cm_after_mv`` for each.
   * - R9
     - A fixed reference shift could neither reach +-300 mV nor judge the design fairly.
     - medium
     - ``trim`` finds per corner the gate offsets that give -300, -150, +150 and +300 mV, split and
       one-sided, and fails if it can't land within 5 mV.
     - ``trim`` itself, printing ``pretrim_mv`` for each case.
   * - R10
     - Right after fast settle gate A was not at its working point, so an immediate calibration
       trimmed a moving offset.
     - high
     - ctrl waits 16 ms with ready low before calibrating. The wait is a parameter, short in ngspice,
       where decks start from the equilibrium.
     - ``trim`` prints ``gate_drift_mv``. The logic bench (row logic_bench) runs ctrl with its
       product defaults and 200 sites, checks 10 us of fast settle, then a wait of at least 16 ms
       with ready low and no trial code, then five calibration frames, and sends a cal edge and an lp
       change during the wait, which must not shorten it. The planted fault ``cal_ends_wait`` ends
       the wait at a cal edge and must fail that row.
   * - R11
     - With 25 ns phases and gaps every clock edge was an SC edge.
     - low
     - SC phases come from falling-edge registers, select, sample and strobe from rising-edge ones.
     - The logic bench checks on every clock that no sel, pre, t0, t1, r0, r1 or strobe edge
       falls on a phi1 or phi2 edge, and that the phases never overlap after fast settle.
   * - R12
     - The gain chain had no loss budget, so the low corner read 84 V/V.
     - medium
     - gm near 88 uS at typical, centred near 105 V/V.
     - ``scan`` gain at every corner (scan_gain).
   * - S1
     - Trim removes the offset but not the gm error of a gate that sits 28 mV off vref, which costs
       about 2 dB of rejection.
     - medium
     - The gate injection offset is counted in the path-match budget.
     - ``reject`` holds site 0 selected at midscale plus half a step, from the operating point with
       the gates at vref. Running it trimmed and from the injection equilibrium is not done yet and is
       listed as pending.
   * - S2
     - A cal edge or an lp change during the settle wait could start calibration on unsettled gates.
     - medium
     - ctrl never shortens the settle wait: a cal edge or an lp change during it only takes effect
       when it ends, in the mode then selected.
     - ctrl is written that way. Its test belongs to the logic bench, which is pending.
   * - S3
     - With the track capacitor's own value at 475 ns as the reference, a slow channel read as
       settled.
     - medium
     - settle_ns is taken on the tracking capacitor from the select edge, against the value reached
       with the clock stopped and the same site, input and code held selected.
     - ``scan`` and ``scan_lp``.
   * - S4
     - With two sites no site is ever idle and each sampling capacitor always serves the same site.
     - medium
     - Three sites in ngspice, with different inputs, so each has an idle slot and each capacitor
       changes site.
     - ``scan`` (PIXELS = 3, steps of 2, -1 and +1 mV) with the gate kick measured at pre and at sel.

Review of the first landing
---------------------------

A review of the first whole-channel landing read every netlist, deck and the logic, ran a clean
clone's CI and ran cut-down operating points of the channel. Its findings are L1 to L12. Where a row
says open, the gap stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No DC operating point. Every whole-channel deck failed gmin and source stepping at slow_cold
       (the noise deck at typical too), and the transient fallback started the run from a dead
       channel.
     - high
     - ctrl keeps site 0 selected, site 1 pre-selected and both capacitors tracking in reset, and the
       decks hold ctrl's reset levels for the operating point, which d_cosim reads as zeros. The
       stale node sets inside bias and first_stage are gone, every node has 1 TOhm to ground, the
       noise deck closes phi1, and the co-simulated decks start with source stepping.
     - Every whole-channel deck (scan, scan_lp, reject, noise and trim's runs) at every corner, with
       no 'Transient op started' in its log. scan and scan_lp print ``vref_mv`` or
       ``vref_before_mv``, ``out_a_mv`` and ``out_b_mv``.
   * - L2
     - In low-power mode both first-stage outputs fell to about 0 V, because one bleed sized for
       fast_hot could not be driven down to the low-power current.
     - high
     - The bleed is four equal segments per path, and lpb parks three of them at vdda.
     - ``scan_lp`` prints ``out_a_mv``, ``out_b_mv`` and ``settle_ns`` in low-power mode at every
       corner.
   * - L3
     - Noise read 50.5 uV at slow_hot against 45 uV.
     - high
     - Every first-stage and CBIA source reaches the input divided by the site fingers' gm, so the
       fingers are now four times as wide at the same current (gm 1.7 times), with the gate
       reference's replica alike and the CBIA at gain 6. Noise reads 27.6 uV to 35.6 uV over the
       corners (noise, extracted site and first stage, run of commit 40e3b5b; doc/attempts.md).
     - ``noise`` at every corner, printed only when ngspice's total agrees within 2 % with the
       bench's own band integral of the input-referred spectrum, which has tests of known spectra.
   * - L4
     - trim gave no figure at any corner, its slope runs disagreed between the paths, and the
       -300 mV cases compressed.
     - medium
     - The slopes disagreed because ctrl's phase register was never reset in the trim deck, which
       left every SC switch half on; the deck now sees a falling clock edge inside reset. At
       slow_cold the common-mode amplifier's two half pairs clipped and held vbl low, so the mean
       of the outputs sagged and a one-sided -300 mV offset saturated the first stage. Two resistors
       now average the outputs into one pair. Each group of cases is placed by its own short runs
       before its full run, so neighbours in the slot sequence are placed as they run.
     - ``trim`` at every corner: ``residual_mv``, ``pretrim_mv`` and ``cm_after_mv`` for each case.
       ``make range`` sweeps the front end's gate offset at slow_cold, slow_hot and fast_hot, path A
       alone and split, and reaches at least 349 mV of out_a - out_b on every side.
   * - L5
     - The loops deck fed the CBIA and the buffers from fixed sinks and never measured low-power
       mode.
     - medium
     - Every loop is fed from the bias block and has a low-power copy. pm_min_deg is the smallest
       margin over both modes. Each first-stage loop has its own open copy, and a margin read past
       -180 degrees counts as negative.
     - ``loops`` at every corner, one margin per loop and mode.
   * - L6
     - xtalk_pct read 1.4 % at every corner, above the 1 % accuracy of one sample.
     - medium
     - Site 0's step lands in site 2's slot, outside the samples that it is read against. Paired
       runs with and without the step put the path in the readout: the output follower's input
       node shared the previous pixel's held value with the next held capacitor at each swap
       (doc/failures.md). ctrl now swaps the read switches 50 ns before the tracking switch opens,
       so the tracking buffer charges that node. Paired runs then put -0.12 % to 0.08 % of the step
       into site 1's next sample at the four corners, and site 1 no longer has a step of its own,
       whose settling the figure had read as crosstalk. The figure reads 0.11 % to 0.49 %, from
       1.66 % to 2.21 % (scan, extracted site and first stage, clean-clone runs of commits 0547cf9
       and 8fa01ae).
     - ``scan`` prints ``xtalk_pct``.
   * - L7
     - Gain fell 12 % from typical to fast_hot.
     - medium
     - The CBIA reworked for range holds its gain within 2 % of its value, and the wide site
       fingers, near weak inversion, move less with the corner. On the schematic the channel reads
       93.1 V/V (slow_hot) to 105.2 V/V (typical) (scan, schematic, commit 4f997fe).
     - ``scan`` gain at every corner.
   * - L8
     - vref carried 40 pF of MIM, about 26,600 um2.
     - low
     - vref is decoupled by 6,000 um2 of gate capacitance, a PMOS to vdda since vref fell to about
       0.3 V with the wide fingers, which leaves an NMOS gate there near threshold.
     - ``scan`` prints ``vref_mv`` and the gate kicks at every corner.
   * - L9
     - A clean clone's CI took 56 minutes on 8 cores and 360 minutes of CPU.
     - high
     - The benches start at their working point, so ctrl runs without fast settle. reject holds
       site 0 from its first slot. The co-simulated decks clock ctrl from a sine and buffer its
       outputs, which together cut the time points by about a third. The operating point skips the
       steps that fail. trim runs the channel's front end alone on a sine clock, about 25
       CPU-minutes a corner. scan_lp scans two sites, reject settles one period with a 10 ns step,
       trim places to 4 mV. Open: with the drawn blocks extracted, the model and the flow, the
       clean-clone runs of commits cf9601f and 0547cf9 took 28.6 and 32.7 minutes on 8 cores and
       208 and 234 minutes of CPU, against 200; a scan_lp run takes 18 to 21 minutes of ngspice
       analysis time a corner on the loaded machine, and trim 11 to 15 CPU-minutes.
     - The README states the time of the last clean-clone run.
   * - L10
     - At slow_cold the CBIA and the buffers had no room for a trimmed site's signal.
     - high
     - The CBIA's output level has a reference that does not follow vdda. Its output sources have
       their own low-density gate and a triode-replica cascode bias, the steering switches are
       wider, and the shunts run at 6 uA with half-size copies. At gain 6 the chain carries at
       least +-74 mV (make range, schematic, commit 40e3b5b).
     - ``make range``: the chain's differential range at slow_cold, slow_hot and fast_hot in both
       modes.
   * - L11
     - scan_lp raised lp inside the fast settle, before any full-rate calibration.
     - medium
     - lp rises inside the first trimmed full-rate frame and takes effect at its end.
     - ``scan_lp`` prints ``switch_error_ns``, ``vref_before_mv`` and ``vref_after_mv`` across the
       switch, each site's code at full rate and site 0's in low-power mode.
   * - L12
     - After a mode change the DAC reference needs about 1.5 us to 3 us to settle, yet the first
       decision came at once.
     - medium
     - After a change of lp, ctrl runs one dummy frame that decides nothing before calibrating.
     - ctrl. The scan_lp case with site 0 near -0.7 of a step is not built yet.

Review of the drawn-core landings
---------------------------------

A review of the landings that drew the site and the first stage (commit 56c628f) ran a clean
clone's CI, read the extracted site against the kit's Magic extraction rules, and rebuilt trim's
transfer runs at slow_cold on the extracted blocks, once more with the schematic first stage. Its
findings are D1 to D8. D4 to D7 concern the held sample's memory of the previous pixel, settling on
sites whose codes differ, the drawn first stage's one-sided couplings and the departures from the
specification's gain split; they are not taken up yet, and the rows they touch stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A clean clone's ``.ci/run`` of commit 56c628f took 47 minutes on 8 cores and 277 minutes of
       CPU, most of it trim, scan_lp, scan, reject and the drawn first stage's loops deck. A 2-core
       machine would need about 140 minutes against the landing limit of 120, before the model,
       the logic bench and the flow exist.
     - high
     - Both loops decks measure each loop on one chain through S-parameter ports instead of a
       closed and an open copy of it (the drawn first stage's deck fell from 200 s to 565 s a corner
       to 16 s to 36 s, the channel's from about 250 s to 30 s at fast_hot), and every plain deck
       prints its own CPU time. Open: the clean-clone run of commit e15cad0 took 65.8 minutes and
       338 CPU-minutes, most of it scan_lp, trim, reject and scan.
     - The README's CPU table by bench from the clean-clone run; ``ci_time`` in
       ``signoff/pending`` while the budget is missed.
   * - D2
     - trim's transfer probe put +-20 mV on a gate, which asks for about +-330 mV at the first-stage
       output, and fitted path B across a collapse of the first stage (-0.95 mV read where about
       +330 mV was due), so its placement runs could not land cases at typical and slow_cold.
     - high
     - Each path is probed with 3 mV at its own site next to untouched neighbours, which also
       gives the baselines. Six cases (+-300 mV split, on path A alone and on path B alone) run in
       two groups of three with signs alternating along the slots, each path-B case between two of
       the other sign. Each group is placed from the fits and checked at the end of frame 0 of its
       full run; a group that misses is placed again once from what it read. A case must land
       between 300 mV and 315 mV. Offsets are stepped in at 40 ns through a source in series with
       each electrode and held by a current into the gate. The DAC reference runs 8.5/8 of the
       PTAT core, so the DAC reaches 336 mV above code 16 at slow_cold, and trim prints the DAC's
       step and reach at each corner.
     - ``trim`` at every corner: ``pretrim_mv`` and ``residual_mv`` of every case,
       ``dac_step_mv`` and ``dac_range_mv``.
   * - D3
     - The first stage's common-mode loop could not follow the step in mean column current from a
       site with a one-sided path-B offset to one of the other sign: both outputs sat near ground
       for the rest of the slot at slow_cold, on the schematic first stage too.
     - high
     - The loop reads copies of the mirror input devices, ahead of the output pole. Its amplifier
       has twice the tail current, with degeneration that grows sixfold in low-power mode, and its
       sense level sits high enough for vbl to turn the bleed nearly off. The bleeds feed the
       mirror inputs instead of the columns, so a surplus bleed empties a mirror but never lifts
       the column. doc/failures.md has the runs.
     - ``trim``'s one-sided path-B cases between neighbours of the other sign at every corner;
       ``loops`` and the drawn first stage's ``loops`` for the margins.
   * - D8
     - Both 'tool:' rows of the cutoff were true but did not name the kit's part, and the stand-in,
       ``make site_cutoff``, was not run by CI.
     - low
     - The rows say that the kit's Magic extraction rules leave the ndiff and pdiff resist classes
       commented out, so ext2spice fills a shorted dummy's zero-length terminal from its node's
       first class with area (as=3.962p ps=36.2u on capacitor A's node). The same artefact adds
       about 5 fF to capacitor B's node (about 1 % of its cutoff), 11 fF to each gate and 4 fF to
       vref, so it matters on capacitor A alone.
     - ``make test`` runs ``make site_cutoff`` beside the sign-off at the four corners and fails
       outside 255 Hz to 345 Hz; ``.ci/run`` counts it as one check.
   * - D9
     - A site at the far end of the SC phase lines passed path B from 3.2 kHz at slow_hot,
       because its pulses arrived low and slow.
     - high
     - Phase columns 2 um wide under capacitor B.
     - ``cutoff_far`` at every corner.
   * - D10
     - The CBIA's balancing loops had 24 to 30 degrees of margin in common mode; its output
       common-mode loop 39 degrees in low power.
     - high
     - 4 pF on R1's midpoint; a faster pole at cmg.
     - ``loops``, every corner.
