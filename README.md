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

The figures below come from transistor-level schematic simulation with
estimated wire loads (no block is drawn yet). They were made by one
sign-off run, `.ci/run` in a fresh clone, which runs `signoff run
signoff/ataxic_dither.toml` at the four corners and the five fixed-seed
mismatch samples. That run was of the revision before this one, whose
supply-rejection deck ran at trtol 20 and stopped on NaN at fast_hot. The
supply-rejection figures below come from `signoff sim` runs of this
revision's deck, which runs at trtol 7 (design notes, section 1.14). The
stability and start-up benches drive their own phases, so the clock
generator does not enter them. The model, the logic flow and the drawn
residue stage are not built yet, so their rows are open in
`signoff/pending`.

| row | limit | typical | slow_cold | slow_hot | fast_hot | bench |
|---|---|---|---|---|---|---|
| map gain (trim code 8) | 1.970 to 1.995 | 1.9793 | 1.9802 | 1.9779 | 1.9747 | map_gain |
| residue settling error at 40 ns | <= 0.05 % | not a row | 0.0011 % | 0.0004 % | not a row | settling |
| held residue change, 37 MHz square on avdd | <= 2 mV rms | 0.180 mV | 0.325 mV | 0.163 mV | 0.139 mV | supply_rejection |
| the same, five mismatch samples at typical | <= 2 mV rms | 0.22 to 0.29 mV | | | | supply_rejection |
| residue stage phase margin | >= 60 deg | 75.3 | 78.2 | 74.0 | 69.5 | stability |
| S/H phase margin | >= 60 deg | 75.1 | 78.2 | 73.2 | 69.3 | stability |
| worst common-mode loop margin | >= 45 deg | 85.1 | 87.7 | 84.4 | 82.3 | stability |
| OTA common mode 2 us after a supply ramp | <= 20 mV | 3.5 mV | 3.7 mV | 4.6 mV | 10.0 mV | startup |
| logic bench failures | 0 | 0 | | | | logic_bench |
| unknown logic outputs after reset | 0 | 0 | | | | logic_reset |

The whole macro with its logic, 200 iterations from the synchronised
release (macro bench), gave the following figures. The mismatch columns
give the least and the greatest of the five samples at typical.

| row | limit | typical | slow_cold | slow_hot | fast_hot | mismatch | bench |
|---|---|---|---|---|---|---|---|
| good words in 200 iterations | >= 24 | 24 | 24 | 24 | 24 | 24 in each | macro |
| largest held residue | <= 0.49 V | 0.239 V | 0.244 V | 0.245 V | 0.246 V | 0.245 to 0.278 V | macro |
| largest held residue after iteration 20 | <= 0.30 V | 0.239 V | 0.244 V | 0.245 V | 0.246 V | 0.243 to 0.278 V | macro |
| share of the rarest decision | >= 15 % | 28.5 % | 27.5 % | 23.5 % | 22.5 % | 17.5 to 27 % | macro |
| power, all supplies, references and bias | <= 3.3 mW at typical | 1.46 mW | 1.15 mW | 1.24 mW | 1.80 mW | | macro |
| trim gain estimate against one-step gain | <= 0.1 % | 0.047 % | | | | | trim |

The trim procedure estimated G = 1.9803 from the 16 conversions against a
one-step gain of 1.9793 in the same run, and chose code 8, which is the
committed code.

The following runs cover review findings that no locked row reads. They
were made on the revision before the OTAs' idle-phase reset (design notes,
section 1.15) and were not repeated on this one.

| run | figure | result |
|---|---|---|
| switch_ron, slow_cold | worst tgate on-resistance, 0.35 to 0.85 V | 822 Ohm (budget 1 kOhm) |
| switch_ron, slow_cold | nswitch at 0.35 V, pswitch at 0.85 V | 499 Ohm, 538 Ohm |
| recovery, typical | residue in driven mode at 0.45 V, then largest residue 30 to 60 iterations after the change to autonomous mode | 0.449 V, then 0.205 V (limit 0.30 V) |

The following table gives the wall time of each long testbench in that
sign-off run, one ngspice thread for each corner, with eight simulations
sharing the machine's eight cores for most of the run. The whole run took
93 minutes.

| testbench | clock cycles | wall time for one corner |
|---|---|---|
| map_gain | 28 | 194 to 225 s |
| settling | 28 (two 500 ns phases) | 227 to 243 s |
| supply_rejection (two runs) | 72 | 589 to 667 s at trtol 20; 766 to 840 s at trtol 7 in the later runs |
| macro | 244 | 2217 to 2475 s (typical 2475 s) |
| trim | 229 | 2452 s |

The plan allows 6 minutes for the whole-macro run on one core. A run took
2,200 to 2,500 s here with eight runs sharing the eight cores, so the
budget is missed by a factor of six to seven. Nearly all of the time is
device evaluation: the kit's PSP model takes about 12 us per transistor and
Newton iteration here (a chain of 200 inverters, 400 transistors, gave 4.8
ms an iteration), and the macro has 413 transistors (169 of them in the
coarse ADC). The decks with the logic run at trtol 7 with a 1 ns largest
step, because looser settings stopped on NaN (design notes, sections 1.6,
1.12 and 1.14).

## 3. Use

Two commands cover normal work. The first runs the whole macro with its
logic at the typical corner and prints its figures; the second runs the
tests and then the sign-off of every configuration in `signoff/`.

    make macro
    make check

`make check` is what CI runs (`.ci/run` installs what it needs first). It
needs the sign-off command `signoff`, which judges every row of the
specification over the corners, and ngspice 45 with d_cosim, Icarus Verilog
and Verilator. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints, and is not a sign-off.

## 4. Contents

The following table lists where each part lives.

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, sizes explained beside the devices |
| rtl/ | the logic in SystemVerilog, and its make rules |
| benches/ | ngspice testbenches, one per row group, and their stimuli |
| ataxic_dither/ | the trim procedure, the waveform measurements and the stimulus generator |
| tests/ | tests of the measurements and the trim procedure, logic testbenches |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review record, design notes |
