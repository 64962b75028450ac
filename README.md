# ataxic-dither

ataxic-dither is a hard macro on IHP SG13G2 that gives an automotive DC-DC
controller a fresh 8-bit dither word at 1.25 MS/s. The word spreads the
switching clock and flattens its EMI spectrum without the repeating sequence
of an LFSR. The source of the word is a switched-capacitor chaotic carrier
generator: a cyclic 1.5-bit RSD loop whose sample-and-hold input is tied to
its own residue output, so that it iterates the map

    x(n+1) = G x(n) - (G - 1) d(n) Vref,    d(n) in {+1, 0, -1}

at 10 MHz with G just under 2, Vref = 0.5 V differential and decision
thresholds at +-125 mV. Every eight decisions give one digitally corrected
word. In driven mode the macro converts tester inputs as a cyclic ADC, from
which the trim procedure estimates G and picks the gain trim code.

## 1. Block diagram

The loop closes from the residue stage output back to the S/H input through
the input select.

```
 inp/inn --+                                    vrefp/vcm/vrefn     trim[3:0]
           v                                           |                |
        [input select]--+-->[S/H: OTA + Ch]--->[residue stage: OTA, Cs/Cf/trim, switches]--+
           ^   sel      |                                 ^ up/mid/dn (one-hot, phi1)      |
           |            +-->[coarse ADC: 2 comparators at +-Vref/4]--(dec_up, dec_dn)       |
           +--------------------------------------------------------------- residue ------+
 clk --[clock phases: phi1, phi1e, phi2, phi2e, drivers]      iref --[bias]--> biases, vcmi
 dec_up/dec_dn --[logic: sequencer, reseed, correction]--> word[7:0], word_valid, dec[1:0], dec_first, sel
```

## 2. Results

The residue stage is drawn in Magic and checked with the kit's KLayout DRC
deck and signoff's LVS. Its C-only extraction, with the parallel fingers
of each device merged as one finger times m (design notes, section 1.20),
replaces its schematic in every deck. The other blocks are schematics with
estimated wire loads. The figures below were made by one sign-off run,
`.ci/run` in a fresh clone of revision 340a8ce (a second run, of c2227df,
gave the same figures), which runs `signoff run` on
`signoff/ataxic_dither.toml` at the four corners and the five fixed-seed
mismatch samples, and on `signoff/residue_stage.toml`. signoff labels
every macro row "on the schematic", but every deck that instantiates the
residue stage takes its extraction. The stability and start-up benches
drive their own phases and build the OTA loops from ota_core and its
cells, so their figures are schematic; the residue stage's phase margin on
its extraction comes from its closed-loop response (stage_loop). The model
and the logic flow are not built yet, so their rows are open in
`signoff/pending`. That run ended SIGNOFF OPEN for the macro, with only
those five rows failing, and SIGNOFF PASS for the residue stage.

| row | limit | typical | slow_cold | slow_hot | fast_hot | bench | view |
|---|---|---|---|---|---|---|---|
| map gain (trim code 7) | 1.970 to 1.995 | 1.9808 | 1.9819 | 1.9797 | 1.9753 | map_gain | extracted stage |
| residue settling error at 40 ns | <= 0.05 % | not a row | 0.0088 % | 0.0266 % | not a row | settling | extracted stage |
| held residue change, 37 MHz square on avdd | <= 2 mV rms | 0.349 mV | 0.341 mV | 0.370 mV | 0.382 mV | supply_rejection | extracted stage |
| the same, five mismatch samples at typical | <= 2 mV rms | 0.381 to 0.569 mV | | | | supply_rejection | extracted stage |
| residue stage phase margin | >= 60 deg | 75.3 | 78.2 | 74.0 | 69.5 | stability | schematic |
| residue stage phase margin, closed-loop response | >= 60 deg | 65.5 | 65.3 | 64.1 | 60.2 | stage_loop | extracted stage |
| S/H phase margin | >= 60 deg | 75.1 | 78.2 | 73.2 | 69.3 | stability | schematic |
| worst common-mode loop margin | >= 45 deg | 85.0 | 87.6 | 84.4 | 82.3 | stability | schematic |
| OTA common mode 2 us after a supply ramp | <= 20 mV | 3.5 mV | 3.7 mV | 4.5 mV | 10.0 mV | startup | schematic |
| coarse ADC up and down thresholds (project row) | +-125 mV +- 15 mV | +-124.8 mV | +-124.3 mV | +-124.7 mV | +-124.8 mV | coarse_adc_transfer | schematic |
| logic bench failures | 0 | 0 | | | | logic_bench | RTL |
| unknown logic outputs after reset | 0 | 0 | | | | logic_reset | RTL |

The whole macro with its logic, 200 iterations from the synchronised
release (macro bench), gave the following figures, which are fresh draws
of a chaotic path (design notes, section 1.17). The mismatch column gives
the least and the greatest of the five samples at typical. Reseeds and
decision errors are rows of the project's own (design notes, section
1.26): a wrong outer decision would be followed by a reseed, which hides
it from every other row.

| row | limit | typical | slow_cold | slow_hot | fast_hot | mismatch | bench |
|---|---|---|---|---|---|---|---|
| good words in 200 iterations | >= 24 | 24 | 24 | 24 | 24 | 24 in each | macro |
| largest held residue | <= 0.49 V | 0.244 V | 0.245 V | 0.244 V | 0.245 V | 0.248 to 0.279 V | macro |
| largest held residue after iteration 20 | <= 0.30 V | 0.243 V | 0.245 V | 0.244 V | 0.245 V | 0.248 to 0.279 V | macro |
| share of the rarest decision | >= 15 % | 26.5 % | 23 % | 26 % | 24 % | 18 to 24 % | macro |
| reseeds in the 200 judged iterations (project row) | 0 | 0 | 0 | 0 | 0 | 0 in each | macro |
| decisions against their own held residue, outside 20 mV of a threshold (project row) | 0 errors | 0 | 0 | 0 | 0 | 0 in each | macro |
| power, all supplies, references and bias | <= 3.3 mW at typical | 1.46 mW | 1.15 mW | 1.25 mW | 1.81 mW | 1.41 to 1.64 mW | macro |
| trim gain estimate against one-step gain (code 7) | <= 0.1 % | 0.0021 % | | | | | trim |

The residue stage alone (`signoff/residue_stage.toml`, extracted) gave the
following figures.

| figure | limit | result |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | 0 errors |
| LVS against circuits/residue_stage.sp | match | match |
| area | | 63,202 um2 (137.5 x 454.7 um) |
| stage settling error at 40 ns, slow_cold | <= 0.05 % | 0.0088 % |
| stage settling error at 40 ns, slow_hot | <= 0.05 % | 0.0266 % |
| stage phase margin from its closed-loop response, worst corner (fast_hot) | >= 60 deg | 60.2 deg |
| planted layout fault (a trim unit on the wrong bit) | caught | caught by LVS |

The trim bench, run on the extracted stage at code 6 before this revision,
estimated G = 1.9864 against a one-step gain of 1.9868 (0.019 %) and chose
code 7, which is committed. At code 7 the sign-off run estimated 1.9807
against 1.9806 and kept code 7. The drawn trim step is about 0.006 per
code, against 0.005 in the plan, and is listed in `signoff/pending`.
Recovery from a driven conversion at 0.45 V (`make review-runs`, typical,
`signoff sim` of revision 340a8ce's decks) held at most 0.450 V while
driven and 0.241 V from 30 iterations after the return to autonomous
mode.

The whole macro and map_gain also ran at the seven crossings of `make
crossed` (design notes, sections 1.26 and 3). The macro ran through at
every crossing with 24 good words, no reseed and no decision error,
peaks of 0.243 to 0.247 V and rarest decisions of 21.5 to 27 %. The map
gain read 1.9718 (ff, 1.08 V, 125 C) to 1.9823 (ss, 1.32 V, -40 C), inside
1.970 to 1.995 at every crossing.

The block benches were also run outside CI at crossed conditions and in
20-sample mismatch runs (`make crossed`, `make offsets`, schematic).
The tgate, comparator, coarse ADC, clock phases (after the change of
design notes section 1.22), start-up and settling met their budgets at
every crossing, the settling bench from each crossing's own start table
(design notes, section 1.25), and both comparator thresholds met their
offset budget (11.4 and 10.9 mV worst of mean +- 3 sigma, budget 15 mV).
The following table gives what missed a block budget. Each case is
listed in `signoff/pending` and explained in the design notes, sections
1.21, 1.24 and 2.

| block | figure | budget | result |
|---|---|---|---|
| S/H | offset, worst of mean +- 3 sigma | 5 mV | 15.1 mV |
| residue stage | residue-referred offset, the same | 10 mV | 24.0 mV |
| OTA | A0 | >= 72 dB | 62.6 dB at ff, 1.08 V, 125 C; 65.6 dB at fast_hot |
| OTA | margin above Vdsat at -40 C | >= 50 mV | 19 mV at ss, 1.08 V with bcs passives |
| residue stage, extracted | phase margin in the residue loop | >= 70 deg | 60.2 to 65.5 deg |

A redesigned OTA core, with 40/2 um stage-1 loads and a Vdsat-tracking
cascode bias, meets the headroom budget at every crossing and the
residue-referred offset budget on the schematic. It was taken through a
sign-off run (revision acc00ea), but that run's whole-macro deck stopped
with 'timestep too small' at fast_hot, so it is not in this revision
(design notes, section 1.21).

## 3. Run time

The kit's PSP model takes about 12 us per transistor and Newton iteration
here, so the cost of a run is its Newton iterations, which do not depend
on the machine's load. The decks with the logic (macro, trim, recovery)
run trap damped by xmu 0.45 at xtrtol 50 with a 5 ns largest step and
KLU, and supply_rejection runs the same trap at the configured trtol of 20
with a 2 ns largest step. Each of these decks includes
`benches/include/step_marks.sp`, a simulator aid that is not part of the
macro: pulse sources on nodes of their own whose corners are timestep
breakpoints every 0.25 ns after each clk edge, so that no step spans a
latch's regeneration (design notes, section 1.26). The map-gain, settling
and supply-rejection decks find their operating point in phi1 at settled
levels (design notes, sections 1.16 and 1.25). reltol is 1e-4 in every
deck.

The following table compares the slowest whole-macro run of the sign-off
before and after these settings (the sign-off runs of revisions 86288fe
and 340a8ce, 244 cycles each, extracted stage).

| decks | slowest macro run | Newton iterations a cycle |
|---|---|---|
| trap, xtrtol 7, 2 ns (revision 86288fe) | 466,780 | 1,913 |
| damped trap, xtrtol 50, 5 ns, step marks (this revision) | 292,610 (typical) | 1,199 |

The bar of 1,100 iterations a cycle is not met and is listed in
`signoff/pending`; the seven crossings took 1,135 to 1,253 a cycle. The
following table gives each long bench's CPU time in the sign-off run of
revision c2227df (`.ci/run` in a fresh clone with an empty HOME, on an
otherwise idle machine; ngspice's own time, one thread each, eight runs
sharing the eight cores for most of the run). Its decks and circuits are
those of revision 340a8ce, and every run took the same Newton iterations
and gave the same figures.

| testbench | clock cycles | CPU time for one run |
|---|---|---|
| macro | 244 | 1,281 to 1,426 s (265,630 to 292,610 Newton iterations) |
| trim | 229 | 1,327 s (286,713) |
| supply_rejection (two runs) | 42 | 370 to 406 s (72,184 to 79,068) |
| map_gain | 9 | 82 to 99 s (16,377 to 18,310) |
| settling | 12 (two 500 ns phases) | 96 to 113 s (19,745 to 22,172) |

The runs that print `rusage` took 17,970 CPU seconds (macro 12,400, trim
1,330, supply rejection 3,480, map gain and settling 570, the residue
stage's own settling and stage_loop runs 200), against 31,000 in the
sign-off run of revision cf6bf15. The stability, start-up and
coarse_adc_transfer runs print none; from their files' times they took
about 880 s more, so the sign-off holds about 18,900 CPU seconds of
ngspice. No [[fault]] of the macro's configuration exists yet, and the
residue stage's layout fault took 13 s after its other checks.

`.ci/run` took 2,844 s (47 minutes) of wall time on 8 cores, of which
2,672 s in the macro's rows: ten long runs on eight cores take two rounds
of about 1,400 s. The run of revision 340a8ce took 3,540 s (59 minutes),
with the same iterations but 1,606 to 1,839 s a macro run, on a machine
that one other simulation shared for the first 8 minutes. A machine of
this kind with 2 cores would need at least about 9,450 s (2.6 hours) for
the same ngspice time, beyond CI's 2-hour limit.

## 4. Use

Two commands cover normal work. The first runs the whole macro with its
logic at the typical corner and prints its figures; the second runs the
tests and then the sign-off of every configuration in `signoff/`.

    make macro
    make check

`make check` is what CI runs (`.ci/run` installs what it needs first). It
needs the sign-off command `signoff`, which judges every row of the
specification over the corners, and ngspice 45 with d_cosim, Icarus
Verilog, Verilator, Magic and KLayout. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, which CI prints, and is not a
sign-off.

The following make targets serve the layout and the runs outside CI.

| target | what it does |
|---|---|
| `make layout` | draws the residue stage into build/layout/residue_stage.gds, extracts it and merges its fingers (part of `make build`) |
| `make layout-picture` | remakes doc/residue_stage_layout.png |
| `make -j 8 start-tables` | reads the short benches' start levels again from 40-cycle runs of the committed circuits at the four corners and the seven crossings, and rewrites ataxic_dither/start_levels.toml and the .ic includes in benches/include |
| `make -j 8 crossed` | the block benches, map gain and the whole macro at the seven crossed corners, map gain and settling from each crossing's own start table, figures in build/signoff/crossed/figures.txt |
| `make offsets` | the 20-sample mismatch runs of the comparators, the S/H and the residue stage |
| `make review-runs` | switch on-resistance at slow_cold and recovery from a driven conversion |

After any change of a circuit, the drawn stage or the trim code, run
`make -j 8 start-tables` and commit the table and the includes with the
change. map_gain and settling judge their first conversion from those
levels, and their repeat rows (map_gain_repeat, settling_repeat) fail when
the start has not settled. After a change that moves the map gain, run the
trim bench at typical (`signoff sim signoff/ataxic_dither.toml trim
--corner typical`) and commit the code that it prints in
`benches/trim_code.sp`; the row trim_code_committed fails until the two
agree.

## 5. Contents

The following table lists where each part lives.

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, sizes explained beside the devices |
| layout/ | the residue stage's Magic drawing script, the EXTBlock and finger-merging steps, the plot script |
| rtl/ | the logic in SystemVerilog, and its make rules |
| benches/ | ngspice testbenches, one per row group, and their stimuli |
| ataxic_dither/ | the trim procedure, the waveform, offset and closed-loop measurements, the start-level reader with its generated table, and the stimulus generator |
| tests/ | tests of the measurements and the trim procedure, logic testbenches |
| signoff/ | sign-off configurations of the macro and the residue stage, locked limits, pending list |
| doc/ | design review record, design notes, layout plot |
