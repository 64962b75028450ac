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
`.ci/run` in a fresh clone of revision ad0a9e7, which runs `signoff run` on
`signoff/ataxic_dither.toml` at the four corners and the five fixed-seed
mismatch samples, and on `signoff/residue_stage.toml`. signoff labels
every macro row "on the schematic", but every deck that instantiates the
residue stage takes its extraction. The stability and start-up benches
drive their own phases and build the OTA loops from ota_core and its
cells, so their figures are schematic; the residue stage's phase margin on
its extraction comes from its closed-loop response (stage_loop). The model
and the logic flow are not built yet, so their rows are open in
`signoff/pending`. That run ended SIGNOFF OPEN for the macro, with only
those five rows failing, and SIGNOFF PASS for the residue stage. The rows
marked as the project's own are not in the specification; they guard the
benches and the trim code (design notes, sections 1.26 to 1.28).

| row | limit | typical | slow_cold | slow_hot | fast_hot | bench | view |
|---|---|---|---|---|---|---|---|
| map gain (trim code 6) | 1.970 to 1.995 | 1.9868 | 1.9878 | 1.9855 | 1.9815 | map_gain | extracted stage |
| map gain, first level repeated last, change of held residue (project row) | +-20 uV | -3.9 uV | +1.5 uV | -1.8 uV | -4.4 uV | map_gain | extracted stage |
| residue settling error at 40 ns | <= 0.05 % | not a row | 0.0091 % | 0.0237 % | not a row | settling | extracted stage |
| settling, first step repeated last, change (project row) | +-0.002 % | not a row | 0.00012 % | 0.00013 % | not a row | settling | extracted stage |
| held residue change, 37 MHz square on avdd | <= 2 mV rms | 0.377 mV | 0.357 mV | 0.377 mV | 0.412 mV | supply_rejection | extracted stage |
| the same, five mismatch samples at typical | <= 2 mV rms | 0.383 to 0.582 mV | | | | supply_rejection | extracted stage |
| residue stage phase margin | >= 60 deg | 75.3 | 78.2 | 74.0 | 69.5 | stability | schematic |
| residue stage phase margin, closed-loop response | >= 60 deg | 66.0 | 66.2 | 64.7 | 61.1 | stage_loop | extracted stage |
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
| largest held residue | <= 0.49 V | 0.246 V | 0.243 V | 0.246 V | 0.243 V | 0.249 to 0.283 V | macro |
| largest held residue after iteration 20 | <= 0.30 V | 0.246 V | 0.243 V | 0.246 V | 0.243 V | 0.249 to 0.283 V | macro |
| share of the rarest decision | >= 15 % | 25.5 % | 25 % | 25.5 % | 24 % | 20 to 22.5 % | macro |
| reseeds in the 200 judged iterations (project row) | 0 | 0 | 0 | 0 | 0 | 0 in each | macro |
| decisions against their own held residue, outside 20 mV of a threshold (project row) | 0 errors | 0 | 0 | 0 | 0 | 0 in each | macro |
| power, all supplies, references and bias | <= 3.3 mW at typical | 1.46 mW | 1.15 mW | 1.25 mW | 1.81 mW | 1.41 to 1.64 mW | macro |
| trim gain estimate against one-step gain (code 6) | <= 0.1 % | 0.026 % | | | | | trim |
| code chosen by the trim bench less the committed code (project row) | 0 | 0 | | | | | trim |

The residue stage alone (`signoff/residue_stage.toml`, extracted) gave the
following figures.

| figure | limit | result |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | 0 errors |
| LVS against circuits/residue_stage.sp | match | match |
| area | | 63,202 um2 (137.5 x 454.7 um) |
| stage settling error at 40 ns, slow_cold | <= 0.05 % | 0.0091 % |
| stage settling error at 40 ns, slow_hot | <= 0.05 % | 0.0237 % |
| stage phase margin from its closed-loop response, worst corner (fast_hot) | >= 60 deg | 61.1 deg |
| planted layout fault (a trim unit on the wrong bit) | caught | caught by LVS |

The trim procedure aims at 1.98625 at typical, the gain that puts the
centre of the map gain's spread over the corners and crossings on the
window's centre, and takes the gain step from the one-step slopes at the
committed code and the next one in the same trim run (design notes,
section 1.27). At code 7 the trim bench (`signoff sim`, typical) measured
a step of -0.0076 and chose code 6, which is committed. At code 6 the
sign-off run estimated 1.9861 against a one-step gain of 1.9866, measured
a step of -0.0060 and kept code 6. The drawn trim step is thus 0.0060 to
0.0076 per code, against 0.005 in the plan, and is listed in
`signoff/pending`. Recovery from a driven conversion at 0.45 V (`make
review-runs`, typical, `signoff sim` of revision 340a8ce's decks, code 7)
held at most 0.450 V while driven and 0.241 V from 30 iterations after the
return to autonomous mode.

The whole macro and map_gain also ran at the seven crossings of `make
crossed` (design notes, sections 1.26, 1.27 and 3). The macro, at code 7
in revision 340a8ce, ran through at every crossing with 24 good words, no
reseed and no decision error, peaks of 0.243 to 0.247 V and rarest
decisions of 21.5 to 27 %. At code 6 the map gain read 1.9780 (ff, 1.08 V,
125 C) to 1.9882 (ss, 1.32 V, -40 C), inside 1.970 to 1.995 at every
crossing, and its repeat figure -6.0 to +0.3 uV.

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
| residue stage, extracted | phase margin in the residue loop | >= 70 deg | 61.1 to 66.2 deg |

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
and ad0a9e7, 244 cycles each, extracted stage).

| decks | slowest macro run | Newton iterations a cycle |
|---|---|---|
| trap, xtrtol 7, 2 ns (revision 86288fe) | 466,780 | 1,913 |
| damped trap, xtrtol 50, 5 ns, step marks (this revision) | 292,945 (typical) | 1,201 |

The bar of 1,100 iterations a cycle is not met and is listed in
`signoff/pending`; the seven crossings took 1,135 to 1,253 a cycle at code
7. The following table gives each long bench's CPU time in the sign-off
run of revision ad0a9e7 (`.ci/run` in a fresh clone with an empty HOME,
on an otherwise idle machine; ngspice's own time, one thread each, eight
runs sharing the eight cores for most of the run).

| testbench | clock cycles | CPU time for one run |
|---|---|---|
| macro | 244 | 1,301 to 1,505 s (265,738 to 292,945 Newton iterations) |
| trim | 242 | 1,548 s (302,777) |
| supply_rejection (two runs) | 42 | 426 to 471 s (72,132 to 79,157) |
| map_gain | 12 | 138 to 163 s (24,051 to 26,794) |
| settling | 13 (two 500 ns phases) | 163 to 187 s (27,593 to 31,077) |

The trim run is now the longest of the sign-off: its 13 extra cycles
measure the gain step at a second code (design notes, section 1.27). The
map_gain and settling runs grew by their repeated conversions (section
1.28). The runs that print `rusage` took 19,530 CPU seconds (macro
12,670, trim 1,550, supply rejection 4,080, map gain and settling 950, the
residue stage's own settling and stage_loop runs 280). The stability,
start-up and coarse_adc_transfer runs print none; from their files' times
they took about 1,060 s more, so the sign-off holds about 20,600 CPU
seconds of ngspice, against 18,900 in the run of revision c2227df. The
repeats and the second trim code add about 66,000 Newton iterations; the
rest of the difference is slower iterations in this run (the
supply-rejection runs took the same iterations in 426 to 471 s against
370 to 406 s). No
[[fault]] of the macro's configuration exists yet, and the residue stage's
layout fault took 12 s after its other checks.

`.ci/run` took 3,144 s (52 minutes) of wall time on 8 cores, of which
2,927 s in the macro's rows: nine macro runs and the trim run on eight
cores take two rounds, and the trim run, which starts in the second,
ends last. The run of revision c2227df took 2,844 s. A machine of this
kind with 2 cores would need at least about 10,300 s (2.9 hours) for the
same ngspice time, beyond CI's 2-hour limit.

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
