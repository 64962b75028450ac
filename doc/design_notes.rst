==========================
ataxic-dither design notes
==========================

1. Failures met in design
=========================

Each entry gives what failed, its cause and the fix. Figures come from the
schematic at the corner named.

1.1 OTA common-mode feedback
----------------------------

A switched-capacitor CMFB acting on the first stage alone has the wrong sign
through the inverting second stage, so the stage-1 common mode was
undefined. Each OTA now has a second CMFB on the stage-1 loads and the
output CMFB on the stage-2 loads. Bias replicas in 5 um fingers against OTA
devices in 10 um fingers gave a 22 mV gate error and a 24 mV output
common-mode error, so every replica copies finger width, length, current
density and Vds. A 1.3 pF load gate against 54 fF sense caps took about 25
cycles to converge (-114 mV at 3 us): only part of each stage-2 load is now
steered by ctrl2, and the rest follows a one-tenth copy of the drivers'
common-mode current. With sense caps alone between refreshes, a 2 to 7 mV
stage-1 drift became 35 to 50 mV at the output, so two refresh pairs
alternate in stage 1.

1.2 Input-pair tail headroom
----------------------------

At avdd = 1.03 V and -40 C the tail had 32 mV of margin above Vdsat. vcmi
was lowered from 0.26 V to 0.2 V, which leaves 51.5 mV for the worst device
at slow_cold.

1.3 Open-loop OTAs in their idle phase
--------------------------------------

With the summing nodes held at vcmi, each OTA runs open loop for half of
every period (the S/H in phi1, the residue stage in phi2), so its offset
drives the outputs towards a rail and the next active phase starts with a
recovery from saturation. A tgate now shorts each OTA's outputs in its idle
phase, so every active phase starts from zero differential output.

1.4 Whole-macro operating point
-------------------------------

The operating point of the whole macro did not converge (gmin and source
stepping failed, the transient operating point stopped on vrefp): the
comparator and SR latches have no single DC solution. Every macro-level
testbench now starts from zero node voltages with the supplies on
(``uic``), which is a power-up, and each one keeps at least 30 clocked
cycles before its first measurement.

1.5 Settling step beyond the linear swing
-----------------------------------------

The first settling testbench stepped the residue from its reset level to
0.5 V differential (a forced up or dn decision at a 4.5 mV input). That puts
each output 0.25 V from vcm, beyond the OTA's linear swing of 0.15 V per
side, and the stage then remembers the previous cycle: the same input gave
outputs 5 mV apart in successive phases (typical). The residue range is
+-0.25 V on the attractor, so the testbench now moves the residue from
-0.25 V to +0.25 V (a 0.5 V differential step between iterations) and
compares two phases with the same history.

1.6 Simulation time of the whole macro
--------------------------------------

A 38-cycle driven run of the whole macro took 13 minutes at typical, about
0.6 ms of CPU per timepoint and 570 timepoints per cycle. Almost all of it
is device evaluation of the PSP models (matrix load time), and the
timepoints cluster in the first 5 ns after each switching event, where
internal digital nodes move in tens of picoseconds. The plan's 6-minute
budget for 200 iterations needs about five times fewer timepoints or
devices. Sections 1.7 and 1.11 give what has been cut so far, and the
README's table of results gives the run time of each long testbench.

1.7 Common-mode feedback switch count
-------------------------------------

The first OTA had 83 transistors, 64 of them in the switches of its two
dynamic CMFB networks (two alternating refresh pairs each, every switch a
transmission gate). The ctrl-side plates of a refresh pair always switch
together and now share one switch, the stage-1 network (every node below
0.4 V) uses single 1/0.3 um NMOS switches, and the stage-2 network keeps one
refresh pair of 100 fF. One pair in stage 1 as well was tried first: the
common-mode error after start-up rose to 32.7 mV at typical, because a
stage-1 drift while the loop runs on its sense caps alone is amplified at
the output, so stage 1 keeps two pairs. Each OTA now has 43 transistors,
and a 2 us residue-stage transient takes 28 % less CPU time.

1.8 Clock non-overlap over corners
----------------------------------

Gate delay spreads about 2.2 times from fast_hot to the slow corners (FO4
of 46 against 100 ps), so 1 to 2 ns of non-overlap and a 0.3 ns early lead
cannot come from gate delays alone, and an rppd with a MIM cap still spread
1.48 times. The next phase now starts a fixed delay after the other phase's
early copy ends, through an rppd into an NMOS gate capacitance, whose
threshold moves against the gate delays over corners.

1.9 Comparator memory and offset
--------------------------------

The StrongARM nodes first drove the SR latch gates directly, whose
capacitance depends on the stored state, and each decision was biased
against the previous one by about 1 mV at the latch input. Equal buffer
inverters and a NAND SR latch removed it. A plain preamplifier into the
latch put one threshold 22.7 mV off; the preamplifier offset is now stored
on the coupling caps, which took the threshold sigma to about 4 mV. Shorting
the ADC input plates through one tgate_small settled with a time constant
near 1 ns at slow_cold, so three are placed in parallel.

1.10 Logic reset and output delay in simulation
-----------------------------------------------

A reset that is low from time zero gives no edge, so Verilator's two-state
flops and the Icarus image under d_cosim saw no reset while clk was
stopped. The logic testbench skips its first two cycles and asserts later
resets mid-run, and the macro testbenches drive rst_n high for 1 ns before
pulling it low. d_cosim adds a default 1 ns to every output; the model sets
300 ps, about a register's clock-to-output delay.

1.11 Simulator settings for the long runs
-----------------------------------------

A transient with tstep = 50 ps took 3.5 minutes where 0.5 ns took 46 s,
because the largest step defaults to tstep, so every long deck sets the
largest step apart. trtol = 20 (default 7) cut the timepoints by about a
quarter; on the settling bench at typical the settled residue moved by
1.2 uV and the error from 0.0075 % to 0.0074 %. The transistor output
buffers of the logic's word and decision outputs (48 devices) were removed
from the macro testbenches, because only sel reaches the analog blocks.

1.12 Clock generator simulation cost
------------------------------------

The first clock-phase generator (124 transistors, RC delay lines through
logic thresholds, three-high stacks and pass gates) needed about 475
timepoints and 1.8 s of CPU per cycle on its own, and a full sign-off run
with it was projected at over two hours on this machine. It was replaced by
a tapped-delay generator of 58 transistors: each phase ends on its own tap
of the clk delay chain (the early copies on clk itself, the late copies one
lead later) and starts once the other phase's late tap has fallen through
an 8 kOhm rppd into a PMOS gate capacitance. A plain inverter chain spread
about 2.1 times over the corners; an NMOS capacitor sensed near the top of
its ramp widened the spread, and a PMOS capacitor sensed near Vtn narrowed
it to 1.05 to 1.35 ns. Alone it takes 332 timepoints and 0.47 s per cycle.
Its non-overlap does not wait for the other phase to fall, so it rests on
matched delays, with 26 to 48 ps of margin to the 1 to 2 ns window.

1.13 Trim estimate bias
-----------------------

The first trim run at typical estimated G = 1.9775 from its 16 conversions,
0.60 % below the one-step gain of 1.9894 measured in the same run (limit
0.1 %), and a second, with the logic's decks at trtol 20, gave 1.13 %. The
same procedure recovers the gain to 0.02 % on ideal maps with offsets and a
reference error. Fitting the held values of the second run showed that the
first step of each conversion carried millivolts of error that followed the
value held before it, in both the S/H and the residue stage (section 1.15).
The fit then reconstructs each level from a first residue that it does not
model. With the idle-phase fix of section 1.15, the held values of the trim
run follow x(n+1) = G x(n) - R d(n) to 2 uV rms (G = 1.97933, R = 0.49052
V), and the estimate is 1.9803 against a one-step gain of 1.9793 (0.048 %),
with code 8 chosen again.

1.14 Truncation tolerance in the decks with the logic
-----------------------------------------------------

The whole-macro, trim and recovery decks ran at trtol = 1, not 20, because
ngspice lowers trtol to 1 in any circuit with XSPICE devices unless xtrtol
is set, and the logic enters through d_cosim and its bridges. That alone
cost about 2.2 times the Newton iterations of trtol = 20 (78,700 against
35,500 in the first 3 us of the macro at typical, both run with the logic's
image missing, so that its outputs stood still). With xtrtol = 20, steps of
2 ns or 5 ns across the phase edges ended in NaN and 'timestep too small'
at various points of the run (reltol 1e-4 and 1e-3, trtol 20 to 200, and
with a larger rshunt, KLU or trap as well), about 3 ns after a falling clk
edge, when the comparators fire, or on a rising edge. A 1 ns largest step
ran the whole 200 iterations at typical, but stopped 3.5 us into the run at
fast_hot, where xtrtol = 7 and 10 both ran 8 us through. These decks
therefore take xtrtol = 7, ngspice's own default trtol, and a 1 ns largest
step. The cause of the NaN was not found. In runs with chgtol = 1e-12,
which stopped sooner, replacing the MOS gate capacitors or the rppd
resistors with ideal parts, or the logic with a sel source, did not remove
it. The supply-rejection deck, which has no XSPICE device, stopped the
same way at fast_hot at trtol 20 with a 1 ns step, 3.1 us into its run
without the square, and ran through at trtol 7 (0.139 mV rms), so it takes
trtol 7 as well. reltol = 1e-3 was tried and rejected: it halved the
iterations again but gave a wrong outer decision 51 mV inside the threshold
in a 200-iteration run. The likely cause, not confirmed, is the charge
error that a loose current tolerance leaves on the comparators' floating
38 fF input nodes.

1.15 Memory of the last output in both OTAs
-------------------------------------------

In the trim run at typical, the value that the S/H took from the input
pins was 0.998 of the pin level plus 1.84 % of the value that it had held
before (fit to the 16 conversions, 7 uV rms left). The residue stage showed
the same on its first residue, 1.1 % of its own last output. Inside the
loop both terms add to the map gain, so the one-step gain read 1.994 at
code 8 while the first step of a conversion carried millivolts of error
from the conversion before. The cause is the stage-1 outputs of each OTA:
only the outputs were shorted in the idle phase, so the stage-1 outputs kept
a state set by the last output through the Miller caps, and the summing
nodes sampled it through the input pair's capacitance. A small gate across
the stage-1 outputs in the idle phase (phi1 for the S/H, phi2 for the
residue stage) removed both terms (0.00000 of the last value in each, 2 uV
rms left in the trim run at typical), and the map gain at code 8 and typical
fell from 1.9941 to 1.9793.
