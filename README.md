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
`.ci/run` in a fresh clone of revision 86288fe, which runs `signoff run` on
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
| held residue change, 37 MHz square on avdd | <= 2 mV rms | 0.349 mV | 0.343 mV | 0.375 mV | 0.379 mV | supply_rejection | extracted stage |
| the same, five mismatch samples at typical | <= 2 mV rms | 0.384 to 0.575 mV | | | | supply_rejection | extracted stage |
| residue stage phase margin | >= 60 deg | 75.3 | 78.2 | 74.0 | 69.5 | stability | schematic |
| residue stage phase margin, closed-loop response | >= 60 deg | 65.5 | 65.3 | 64.1 | 60.2 | stage_loop | extracted stage |
| S/H phase margin | >= 60 deg | 75.1 | 78.2 | 73.2 | 69.3 | stability | schematic |
| worst common-mode loop margin | >= 45 deg | 85.0 | 87.6 | 84.4 | 82.3 | stability | schematic |
| OTA common mode 2 us after a supply ramp | <= 20 mV | 3.5 mV | 3.7 mV | 4.5 mV | 10.0 mV | startup | schematic |
| logic bench failures | 0 | 0 | | | | logic_bench | RTL |
| unknown logic outputs after reset | 0 | 0 | | | | logic_reset | RTL |

The whole macro with its logic, 200 iterations from the synchronised
release (macro bench), gave the following figures, which are fresh draws
of a chaotic path (design notes, section 1.17). The mismatch column gives
the least and the greatest of the five samples at typical.

| row | limit | typical | slow_cold | slow_hot | fast_hot | mismatch | bench |
|---|---|---|---|---|---|---|---|
| good words in 200 iterations | >= 24 | 24 | 24 | 24 | 24 | 24 in each | macro |
| largest held residue | <= 0.49 V | 0.248 V | 0.246 V | 0.246 V | 0.241 V | 0.247 to 0.275 V | macro |
| largest held residue after iteration 20 | <= 0.30 V | 0.248 V | 0.246 V | 0.246 V | 0.241 V | 0.247 to 0.275 V | macro |
| share of the rarest decision | >= 15 % | 25 % | 24.5 % | 25 % | 27 % | 19.5 to 25.5 % | macro |
| power, all supplies, references and bias | <= 3.3 mW at typical | 1.46 mW | 1.15 mW | 1.25 mW | 1.81 mW | 1.41 to 1.64 mW | macro |
| trim gain estimate against one-step gain | <= 0.1 % | 0.0059 % | | | | | trim |

The residue stage alone (`signoff/residue_stage.toml`, extracted) gave the
following figures.

| figure | limit | result |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | 0 errors |
| LVS against circuits/residue_stage.sp | match | match |
| area | | 63,202 um2 (137.5 x 454.7 um) |
| stage settling error at 40 ns, slow_cold | <= 0.05 % | 0.0086 % |
| stage settling error at 40 ns, slow_hot | <= 0.05 % | 0.0250 % |
| stage phase margin from its closed-loop response, worst corner (fast_hot) | >= 60 deg | 60.2 deg |
| planted layout fault (a trim unit on the wrong bit) | caught | caught by LVS |

The trim bench, run on the extracted stage at code 6 before this revision,
estimated G = 1.9864 against a one-step gain of 1.9868 (0.019 %) and chose
code 7, which is committed. The drawn trim step is about 0.006 per code,
against 0.005 in the plan, and is listed in `signoff/pending`.

The block benches were also run outside CI at crossed conditions and in
20-sample mismatch runs (`make -j 3 crossed`, `make offsets`, schematic).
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
here, so the cost of a run is its Newton iterations. The decks with the
logic (macro, trim, recovery) run trap at xtrtol 7 with a 2 ns largest step
and KLU, and the map-gain, settling and supply-rejection decks find their
operating point in phi1 at settled levels (design notes, sections 1.16,
1.17 and 1.25). The following table compares one clock cycle of the whole
macro at typical with the deck and schematic of the last revision, from
`rusage` over iterations 1.05 to 5.05 us of two runs side by side, with two
other simulations on the machine. The plan's bar of half the CPU time per
cycle is not met.

| decks | accepted points a cycle | Newton iterations a cycle | CPU a cycle |
|---|---|---|---|
| last revision (gear, xtrtol 7, 1 ns, schematic) | 503 | 2,453 | 11.6 s |
| this revision (trap, xtrtol 7, 2 ns, extracted stage) | 360 | 1,844 | 9.5 s |

The following table gives each long bench's CPU time in the sign-off run
of revision cf6bf15, whose long benches and circuits are this revision's
(ngspice's own time, one thread each, eight runs sharing the eight cores
for most of the run).

| testbench | clock cycles | CPU time for one run |
|---|---|---|
| macro | 244 | 2,203 to 2,461 s (420,000 to 467,000 Newton iterations) |
| trim | 229 | 2,255 s (450,000) |
| supply_rejection (two runs) | 42 | 651 to 796 s (118,000 to 129,000) |
| map_gain | 9 | 93 to 111 s (16,200 to 18,100) |
| settling | 12 (two 500 ns phases) | 119 to 128 s (19,600 to 21,900) |

The runs that print `rusage` took 31,000 CPU seconds in the sign-off
(macro 21,560, trim 2,260, supply rejection 6,550, map gain and settling
650); the stability, start-up and stage_loop runs and the residue stage's
own settling runs print none. `.ci/run` took 4,904 s (82 minutes) of wall
time on 8 cores, against the plan's 60 minutes, because ten long runs on
eight cores take two rounds of about 2,450 s each.

The sign-off run of this revision (86288fe) took the same Newton
iterations (macro 420,059 to 466,780, map gain 16,377 to 18,310,
supply rejection 117,000 to 130,000 for its two runs), but it shared the
machine with three to four other simulations, so its ngspice times rose
to 3,440 to 3,888 s a macro run and `.ci/run` took 7,066 s (118
minutes), which is no measure of the run's cost.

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
| `make -j 8 crossed` | the block benches, map gain and the whole macro at the seven crossed corners, map gain and settling from each crossing's own start table, figures in build/signoff/crossed/figures.txt |
| `make offsets` | the 20-sample mismatch runs of the comparators, the S/H and the residue stage |
| `make review-runs` | switch on-resistance at slow_cold and recovery from a driven conversion |

## 5. Contents

The following table lists where each part lives.

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, sizes explained beside the devices |
| layout/ | the residue stage's Magic drawing script, the EXTBlock and finger-merging steps, the plot script |
| rtl/ | the logic in SystemVerilog, and its make rules |
| benches/ | ngspice testbenches, one per row group, and their stimuli |
| ataxic_dither/ | the trim procedure, the waveform, offset and closed-loop measurements and the stimulus generator |
| tests/ | tests of the measurements and the trim procedure, logic testbenches |
| signoff/ | sign-off configurations of the macro and the residue stage, locked limits, pending list |
| doc/ | design review record, design notes, layout plot |
