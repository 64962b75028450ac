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
estimated wire loads (no block is drawn yet). Each names the run that made
it: "CI" is the `signoff run` of `make check` on this revision, and a bench
name alone is `signoff sim signoff/ataxic_dither.toml BENCH` at the corner
given. The model, the logic flow and the drawn residue stage are not built
yet, so their rows are open in `signoff/pending`.

| row | limit | typical | slow_cold | slow_hot | fast_hot | run |
|---|---|---|---|---|---|---|
| map gain (trim code 8) | 1.970 to 1.995 | 1.9936 | 1.9901 | 1.9896 | 1.9840 | CI |
| residue settling error at 40 ns | <= 0.05 % | 0.0075 % | 0.0120 % | 0.0090 % | not a row | CI (typical: settling) |
| held residue change, 37 MHz square on avdd | <= 2 mV rms | 0.18 mV | 0.50 mV | 0.18 mV | 0.16 mV | supply_rejection |
| the same, five mismatch samples at typical | <= 2 mV rms | 0.19 to 0.43 mV | | | | supply_rejection |
| residue stage phase margin | >= 60 deg | 75.3 | 78.2 | 74.0 | 69.5 | stability |
| S/H phase margin | >= 60 deg | 75.1 | 78.2 | 73.2 | 69.3 | stability |
| worst common-mode loop margin | >= 45 deg | 85.1 | 87.7 | 84.4 | 82.3 | stability |
| OTA common mode 2 us after a supply ramp | <= 20 mV | 3.5 mV | 3.6 mV | 4.5 mV | 10.0 mV | startup |
| logic bench failures | 0 | 0 | | | | logic_bench |
| unknown logic outputs after reset | 0 | 0 | | | | logic_reset |

The whole-macro rows (residue range, decision share, good words, power)
and the trim estimate come from the CI run, in section 2.1.

The following runs cover review findings that no locked row reads.

| run | figure | result |
|---|---|---|
| switch_ron, slow_cold | worst tgate on-resistance, 0.35 to 0.85 V | 822 Ohm (budget 1 kOhm) |
| switch_ron, slow_cold | nswitch at 0.35 V, pswitch at 0.85 V | 499 Ohm, 538 Ohm |
| recovery, typical | largest residue 30 to 60 iterations after leaving driven mode at 0.45 V | not completed in this revision (stopped after 35 CPU minutes to free the machine for CI) |

2.1 Whole macro

WHOLE_MACRO

The following table gives the run time of each long testbench at typical,
on one core of this machine, with other simulations sharing it.

| testbench | clock cycles | CPU time |
|---|---|---|
| map_gain | 28 | 206 s |
| supply_rejection (two runs) | 72 | 566 s |
| settling | 36 (two 500 ns phases) | 507 s |
| macro | 244 | MACRO_TIME |

The plan allows 6 minutes for the whole-macro run. It takes about 12 s of
CPU per clock cycle, nearly all of it in the PSP device evaluations of
about 420 transistors at 300 to 570 timepoints per cycle, so the budget is
missed by a wide margin (design notes, section 1.6).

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
