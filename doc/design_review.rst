=============================
ataxic-dither design review
=============================

1. Scope
========

The architecture was reviewed before any circuit was drawn, by reviewers who
had only the specification and the plan and worked concrete failing cases
through it. A second reading of the plan against the specification added
three cases on the logic, the supply-rejection bench and reset. A third
reading, after the first whole circuit had run, added eight cases on run
time, chaotic figures, offsets, crossed corners, extraction and the planted
faults (DR-16 to DR-23). A fourth reading, of the revision with the drawn
residue stage and of the plan for the mixed-signal decks, added cases on
the stops of those decks, their cost, a looser reltol, the map gain at a
crossing, decisions that a reseed hides, stale start levels, notes that
cite work no clone holds and the trim target (DR-24 to DR-34). Each case
below held for the plan as it then stood, and the architecture now
carries its fix.

2. Findings
===========

The following table lists every finding with its failing case, its
severity, the fix and the test or run that covers it. A run named in the
last column is a bench of ``signoff/ataxic_dither.toml`` unless stated
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 7 38 7 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - The OTA was budgeted at 90 MHz at slow and -40 C only. With beta
       0.4 and 60 deg of margin the residue error 36 ns into the phase is
       0.1 to 0.3 %, and at 125 C, where a bias mirrored from a fixed
       10 uA loses 1.5 to 1.7 times its gm, about 0.4 %.
     - high
     - Beta times unity-gain frequency of at least 36 MHz with 70 deg of
       margin at ss and 1.08 V, both -40 and 125 C, switch Ron in the loop.
       The slow_hot corner was added.
     - ``settling`` at slow_cold and slow_hot; ``stability`` at every
       corner
   * - DR-02
     - One compensation for both OTAs leaves the S/H, with beta near 0.8,
       at about 46 deg.
     - high
     - Compensation per instance (``ota_residue`` and ``ota_sample_hold``).
     - ``stability`` (sample_hold_pm_deg)
   * - DR-03
     - A residue pushed past a repelling fixed point near +-0.49 V grows
       until the OTA clips and stays there, every decision the same, until
       a reset.
     - high
     - The logic reseeds for one iteration on two successive equal outer
       decisions in autonomous mode and on every entry into autonomous
       mode. The driven range is +-0.25 V.
     - ``recovery`` (a driven conversion at 0.45 V, then autonomous mode,
       back inside +-0.30 V within 30 iterations); ``logic_bench`` cases
       for both triggers and both signs
   * - DR-04
     - At ss, -40 C and 1.08 V a minimum-length gate passing 0.6 V is near
       15 kOhm.
     - high
     - Gates at L = 0.3 um in fingers of 10 um or less, sized for
       1 kOhm or less from 0.35 to 0.85 V. NMOS alone at vcmi and vrefn,
       PMOS alone at vrefp. Switch capacitance counted in the OTA loads.
     - ``switch_ron`` at slow_cold; ``settling`` and ``map_gain``
   * - DR-05
     - Early phases opened the input-side switches of Cs, which stores
       about 10 fF/V of signal-dependent charge and moves G by about
       0.012 between corners.
     - high
     - Switches named by function. The summing-node switches open on
       phi1e and phi2e, before the input, reference and flip switches.
     - ``map_gain`` at every corner; ``model_agreement``
   * - DR-06
     - Half a 0.007 trim step, the estimate error, 0.2 % loop-gain spread
       and 0.2 % S/H gain error put the fast corner at G = 1.968.
     - medium
     - A0 of 72 dB or more at every corner, S/H gain error spread of 0.05 %
       or less, trim step of 0.005 or less, the estimate error counted.
     - ``map_gain`` at every corner
   * - DR-07
     - A 0.5 mV error in a first residue grows by G every iteration and
       flips a decision within about ten iterations. A model level a few
       mV from a threshold fails on the threshold alone.
     - medium
     - ``supply_rejection`` compares only the first held residue of each
       conversion, at levels 30 mV or more from a threshold. The model
       levels stay 20 mV from a threshold, thresholds compared apart.
     - ``tests/test_measure.py``, ``tests/test_benches.py``; the rows
   * - DR-08
     - With a +10 mV offset a 0.5 V driven input sits on the repelling
       point and diverges by the fifth iteration.
     - medium
     - Driven range +-0.25 V, OTA swing +-0.15 V per side.
     - ``trim``, ``supply_rejection``, ``recovery``
   * - DR-09
     - The 100 mVpp square takes avdd to 1.03 V at slow_cold, where a
       device budgeted 50 mV above Vdsat at 1.08 V leaves saturation.
     - medium
     - Headroom budgeted at 1.03 V, the square centred on the corner's
       avdd, bias gates decoupled to their own rail, switch drivers and
       wells on dvdd.
     - ``supply_rejection`` at slow_cold
   * - DR-10
     - Long benches at 8 minutes each put CI near 55 minutes.
     - medium
     - Supply-rejection conversions stop after 2 iterations, model levels
       are one-step block runs, a whole-macro run at reltol = 1e-4 must
       take 6 minutes or less on one core.
     - Run times printed by CI and kept in the README
   * - DR-11
     - 24 good words in 200 iterations need the first strobe by iteration
       16; counted from the start of a run with a long reset, only 23 come.
     - low
     - The 200 iterations are counted from the synchronised release, and
       the first word_valid comes 16 cycles after it at the latest.
     - ``macro`` (good_words); ``logic_bench``
   * - DR-12
     - For G below 2 the invariant density is low near zero and at the
       attractor's edges, so bins near code 128 are 32 to 35 % low.
     - low
     - None in the circuit. The stretch row stays printed as unmet until
       the reshaping FIR exists.
     - ``word_histogram`` stretch row
   * - DR-13
     - The equal-decision reseed acted in driven mode too. At 199.85 mV a
       conversion ends on +1 and the next begins on +1, so every later
       conversion is reseeded into twelve +1 decisions and the trim
       estimate fails on parts whose gain differs from the bench's.
     - high
     - The equal-decision reseed acts in autonomous mode only, and the
       decision history is cleared on every mode change.
     - ``logic_bench`` (back-to-back driven conversions at 199.85 mV)
   * - DR-14
     - Restarted short conversions meet the 37 MHz square at one phase, so
       all eight levels can be sampled where the supply kick has decayed,
       and pooling the held input with the residue lowers the figure
       further.
     - medium
     - The square is delayed by a further eighth of its period at each
       level, and the rms is taken over the first held residues alone.
     - ``supply_rejection``; ``tests/test_benches.py``
   * - DR-15
     - A controller may hold rst_n low with clk stopped and start clk at
       release. The synchroniser ends reset after two edges, so the seed
       is taken while the common-mode feedback has had two cycles.
     - medium
     - The logic holds its internal reset and sel for 32 clock cycles
       after the synchronised release. The macro bench keeps clk stopped
       until release.
     - ``macro``; ``logic_bench`` (32-cycle hold)
   * - DR-16
     - The sign-off run took 33,000 CPU seconds and 7,082 s of the 7,200 s
       CI limit on 8 cores, with schematics alone, because the long
       whole-macro and trim runs started after the short ones. A 2-core
       machine could not finish it.
     - high
     - The locked rows list the whole-macro and trim rows first. The CPU
       time per macro cycle is at most half of the first whole circuit's,
       the short benches start near their settled levels, and ``.ci/run``
       stays under 60 minutes on 8 cores with the drawn stage.
     - The README's run-time table, from the CPU times that every long
       deck prints (``rusage``) and the wall time of ``.ci/run``
   * - DR-17
     - A bar of a tenth of the margin on good_words (24 against 24) allowed
       no change at all, and a 1.2 uV change in a held residue grows past
       0.25 V within 18 iterations, so every cheaper run of the macro draws
       a new chaotic path.
     - high
     - The tenth-of-margin bar holds for the figures that do not follow the
       path. The whole-macro figures are fresh draws that must meet their
       rows, and a change of simulator settings or bench alone must keep
       the first five judged held residues within 0.1 mV.
     - The comparison of both revisions in the design notes, section 1.17
   * - DR-18
     - One mismatch sample held the residue at 0.278 V after iteration 20
       (limit 0.30 V) and one took its rarest decision in 17.5 % of
       iterations (limit 15 %). The S/H had no offset budget, and a
       decision share is one draw with about 3 % sigma.
     - high
     - 3-sigma budgets of +-15 mV for each comparator threshold, +-10 mV
       for the residue stage and +-5 mV for the S/H, each measured in a
       20-sample mismatch run of its block.
     - ``make offsets`` (block mismatch runs, design notes section 2;
       the S/H and residue stage miss their budgets and are listed in
       ``signoff/pending``); the mismatch rows of ``macro``
   * - DR-19
     - A crossed case kept as a corner makes every locked row run there,
       about 1.2 CPU hours more for each such corner.
     - medium
     - A crossed case is kept as a row of the project's own on a short
       bench with ``at`` on a locked corner, or in a small configuration of
       its own for crossed passives.
     - ``make -j 3 crossed`` (design notes, section 3; the clock phases
       meet their budgets after section 1.22, and the OTA cases that miss
       theirs are listed in ``signoff/pending``)
   * - DR-20
     - The trim code was chosen on the schematic, and fast_hot sat 0.0047
       above the bottom of the gain window, about one trim step.
       Extraction adds coupling at the summing nodes, and 2 fF between a
       summing node and the Cf plate moves G by about 0.005.
     - medium
     - After extraction the trim bench runs again at typical, its code is
       committed, and map_gain runs at every corner.
     - ``trim`` and ``map_gain`` on the extracted residue stage
   * - DR-21
     - The stability bench builds the residue loop from ota_core and its
       cells, so it never reaches the drawn stage, and the stage's
       schematic held wire loads inside cells that it shares with the S/H,
       which LVS refuses.
     - medium
     - The drawn stage's schematic has no wire load, the S/H keeps its
       own, and a figure of the project's own gives the extracted stage's
       phase margin from its closed-loop response.
     - The residue stage's LVS and its row stage_stability on the
       stage_loop bench (``signoff/residue_stage.toml``, design notes
       section 1.24; the extracted stage misses the OTA's 70 deg budget,
       listed in ``signoff/pending``)
   * - DR-22
     - A planted comparator fault that moves a threshold by 19 mV is
       absorbed by the redundancy and by a model that fits the same
       threshold, so no row fails.
     - high
     - A row of the project's own holds the model's fitted thresholds to
       +-15 mV at every corner, and the model has no term for memory of an
       earlier value, so a circuit fault that restores such memory shows in
       the residue error.
     - The model bench and its fault entries (not built yet; listed in
       ``signoff/pending``)
   * - DR-23
     - An up reference switch driven by the down select shows only in
       outer-branch decisions, which only the 244-cycle whole-macro run
       sees, while a fault reruns its row at all four corners.
     - medium
     - Circuit faults are chosen among slips that a short bench sees, such
       as a Cs unit left out, which map_gain reads.
     - The fault entries (the layout fault is in
       ``signoff/residue_stage.toml``; the others are listed in
       ``signoff/pending``)
   * - DR-24
     - At ff, 1.32 V and -40 C the whole-macro deck stopped with 'timestep
       too small' 2.96 ns after a falling clk edge, where the strobe fires.
       The step grows along the strobe's RC ramp and the next one spans the
       strobe, the latch's regeneration and the SR latch.
     - high
     - The mixed-signal decks bound the step across every edge cluster with
       breakpoint sources that drive nothing of the macro (step marks, a
       simulator aid), and the whole macro runs at the seven crossings of
       ``make crossed`` as well.
     - The macro rows at the four corners and in the five samples; the
       crossed macro runs (design notes, section 1.26)
   * - DR-25
     - The sign-off held about 35,000 CPU seconds and ``.ci/run`` took
       4,704 to 5,792 s of 7,200 s on 8 cores, before the model's block runs
       and three more faults. No landing could pass on a 2-core machine.
     - high
     - After DR-24 the decks with the logic run at xtrtol 50 with a 5 ns
       largest step and damped trap, and supply_rejection at the configured
       trtol 20, with reltol kept at 1e-4.
     - The README's run-time table and the CI time of each landing (the
       60-minute bar is not met; ``signoff/pending``)
   * - DR-26
     - reltol = 1e-3 in the macro deck halved the iterations but lost an up
       decision at a held residue of 198 mV, and the loop reseeded.
     - medium
     - None to the plan; reltol stays 1e-4 in every deck.
     - The [spice] options of both configurations; the decision_errors and
       reseeds rows
   * - DR-27
     - At ff, 1.08 V and 125 C map_gain read 1.9718 (code 7), 0.0018 inside
       the window, because A0 falls to 62.6 dB there.
     - medium
     - map_gain runs at every crossing of ``make crossed`` from that
       crossing's own start table, and a crossing outside the window is
       listed in ``signoff/pending``. The trim target and step follow DR-33.
     - The crossed map_gain runs (design notes, section 3)
   * - DR-28
     - map_gain started from node levels typed in from earlier runs and
       judged its first conversion. At fast_hot it read 1.9753 from its own
       table, 1.9096 from typical's and 1.7667 from slow_hot's, and no check
       failed when a circuit change left the tables stale.
     - medium
     - ``make start-tables`` reads the tables again from 40-cycle runs of
       the committed circuits at the four corners and the seven crossings
       (ataxic_dither/start_levels.py, which writes the generated
       ataxic_dither/start_levels.toml), and map_gain and settling repeat
       their first conversion or step (DR-34).
     - The rows map_gain_repeat and settling_repeat (design notes,
       section 1.28)
   * - DR-29
     - The design notes and ``signoff/pending`` cited a commit on a branch
       'route' and a branch 'shoff' for the mirrored drawing and an S/H
       core of its own, with figures that no clone of main could
       reproduce.
     - low
     - Both are described in the design notes in enough detail to be done
       again, and no file cites a commit or branch that main does not hold.
     - The design notes, sections 1.20 and 2
   * - DR-30
     - The 60-minute bar did not follow from the cycle budget: at 1,250
       Newton iterations a cycle two rounds of nine macro runs on eight
       cores end near 53 minutes before the build, the tests and the faults,
       which signoff runs last. The budget was also measured over the reset
       hold at typical alone.
     - high
     - The bar counts the slowest whole-macro run of the sign-off, at most
       1,100 iterations a cycle (aim 850), and the 2-core case is stated
       with its CPU time.
     - The README's run-time table (the bar is not met;
       ``signoff/pending``)
   * - DR-31
     - Plain gate delays spread 2.8 times over the corners against a
       non-overlap window of 1 to 2 ns, a sense stage with hysteresis still
       regenerates inside a long step, and comparator_delay drives an ideal
       strobe, so no row could see a change of the strobe.
     - high
     - The clock and the strobe keep their RC ramps and the decks carry the
       step marks. coarse_adc_transfer prints the strobe delay, the
       preamplifier's movement before the strobe and the latch reset margin,
       and its two thresholds have rows of the project's own at +-15 mV.
     - The rows coarse_threshold_up and coarse_threshold_down at the four
       corners; coarse_adc_transfer and clock_timing in ``make crossed``
   * - DR-32
     - Under faster settings a wrong decision was followed by a reseed,
       which puts the seed in place of the bad residue, so every range,
       share and word row still passed.
     - high
     - The macro bench prints reseeds and decision errors (a decision
       against its own held residue more than 20 mV from both thresholds).
     - The rows reseeds and decision_errors, with their mismatch rows, at
       every corner and sample; the crossed macro runs
   * - DR-33
     - At code 7, against typical, slow_cold read +0.0011 in map gain,
       fast_hot -0.0055 and ff, 1.08 V, 125 C -0.0090. A code aimed at
       1.9825 with half a step and the estimate's error could leave the
       window at that crossing, and the trim run gave G at one code only,
       so it could not measure the step.
     - medium
     - The trim procedure aims at the centre of the measured spread (1.98625
       at typical) and takes the step from the one-step slopes at the
       committed code and at the next code, in the same run, from two
       extra conversions.
     - The trim bench and the row trim_code_committed; map_gain at every
       corner and crossing (design notes, section 1.27)
   * - DR-34
     - map_gain's four conversions sat at four levels, so no two could
       agree, and settling's two judged steps have opposite signs. A
       tolerance of a tenth of the margin is negative for a figure outside
       its window, so a failing figure would not have been printed.
     - medium
     - map_gain repeats its first level and settling its first judged step
       at the end, each prints its figure and the repeat's difference, with
       rows of the project's own at 20 uV of held residue and 0.002 % of
       the step.
     - The rows map_gain_repeat (four corners) and settling_repeat
       (slow_cold, slow_hot)

