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
comparator and SR latches have no single DC solution. The whole-macro,
trim, recovery and start-up testbenches start from zero node voltages with
the supplies on (``uic``), which is a power-up. The map-gain, settling and
supply-rejection benches start from an operating point found with settled
levels held (section 1.16).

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
threshold moves against the gate delays over corners. Section 1.22 later
replaced these delays by rppd ramps driven from clk_n.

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

The lead and gap of this generator were later retimed from rppd ramps
(section 1.22); it now has 62 devices and costs about 6 % more
Newton iterations per macro cycle.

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
without the square, and ran through at trtol 7 (0.139 mV rms), so it took
trtol 7 as well, until section 1.26. reltol = 1e-3 was tried and rejected: it halved the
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

1.16 Short benches from settled levels
--------------------------------------

The map-gain, settling and supply-rejection benches spent 20 of their 28 to
36 cycles on start-up from zero node voltages, because the common-mode
loops of both OTAs shrink their error only by about 0.42 a cycle
(residue-stage output common mode -105 mV at cycle 5 and -0.8 mV at cycle
11, map-gain deck at typical, schematic). Each of these benches now holds
the bias rails, the references, the inner nodes of both OTAs and the
summing nodes at the levels of a settled run of the nearest corner with
.ic while ngspice finds the operating point. The settling bench then runs
one cycle before its first judged cycle and the supply-rejection bench
four, because after one cycle under the supply square the first residue at
fast_hot was still 0.28 mV off. The map-gain bench judges its first cycle,
and the phase and levels of the start are given in section 1.25.

Under ``uic`` an .ic on a plate of a kit MIM cap is lost, because the cap
sits behind 55 mOhm on an inner node that starts at zero, and the PSP
devices' inner nodes cannot take an .ic, so vbp and ctrl2 began 0.3 to
0.4 V low and the map gain at fast_hot read 1.9668 against 1.9747. In the
first start, in phi2, holding the OTA outputs as well kept the operating
point from converging at slow_hot, so they were left free.
ngspice ignores an .ic on a missing node without a message, so the tests
resolve every held node against the netlists, and the drawn residue
stage's nodes are written under the names of its flat extraction (x1_n for
x1/n). Against the earlier decks (``signoff sim`` at every corner of their
rows, schematic) the map gain moved by at most 0.000015, the settling
error by at most 0.00023 % and supply rejection by at most 0.0104 mV, and
the Newton iterations of the ten corner runs fell from 1,104,600 to
596,200.

In the sign-off run on the extracted stage, the operating point of the
third supply-rejection mismatch sample did not converge, so that row gave
no value. The supply square then sat at half its amplitude above the
supply at time zero, away from the supply of the held levels, and it now
enters at its first edge. Holding the comparators' latch and SR nodes on a
middle decision was tried and not kept, because it moved the map gain at
slow_hot from 1.9857 to 1.9882 and the settling error there from 0.0173 %
to 0.0236 % (extracted, ``signoff sim``). Section 1.25 gives the cause and
the start that replaced this one.

1.17 Cost of the runs with the logic, and their stops
-----------------------------------------------------

Per clock cycle of the whole macro at typical (iterations 1.05 to 5.05 us
of the macro deck, schematic, one thread, ``rusage``), the decks of the
last revision took 503 accepted timepoints and 2,453 Newton iterations,
88 % of the CPU time in device evaluation. The points sit in two clusters
of serial events, the rising edge (clock generator, latch reset, phi1,
reference selects, about 80 points) and the falling edge (phi1 end, phi2,
CMFB refresh, comparator strobe and regeneration, about 100 points). No
edge was found that moved much faster than its load needs or that could be
merged with another. The remaining points were set by the 1 ns largest
step. The following table gives the settings that were tried on the same
window. The last three rows were run on the drawn stage's extraction, the
others on the schematic.

===========================================  ======  ===========  ==========================
settings (reltol 1e-4 in all)                points  iterations   first five residues
===========================================  ======  ===========  ==========================
gear, xtrtol 7, 1 ns (last revision)         503     2,453        reference
trap, xtrtol 7, 2 ns                         349     1,772        within 3 uV
gear, xtrtol 20, 5 ns                        305     about 1,650  within 11 uV
trap, xtrtol 20, 2 ns                        237     1,274        within 4 uV
trap, xtrtol 20, 5 ns                        212     1,228        within 1 uV
trap, xtrtol 50, 5 ns                        141     about 850    40 uV off, gain 0.0002 low
trap, xmu 0.45, xtrtol 20, 5 ns              209     1,218        11 uV from row 2
trap, xtrtol 7, 2 ns, clock of section 1.22  360     1,851        new circuit
===========================================  ======  ===========  ==========================

Two kinds of 'timestep too small' stop were found with xtrtol 20. With a
largest step of 5 to 10 ns the run stopped on the first step after a clock
edge that followed a long step, with trap and with gear, whether or not the
logic's outputs reached the circuit. Without any XSPICE device, or with the
adc_bridge of clk alone or of the other inputs alone, the same 0.5 us ran
through. In whole runs with trap and a 2 ns step it stopped 3.0 to 4.0 ns
after a falling clk edge at typical (18.3 us), slow_cold (7.5 us) and
fast_hot (17.3 us). There the saved time points show the cause: on the
comparators' strobe delay, a smooth RC ramp, the step grows to 530 ps, and
the next step spans the strobe, the latch's regeneration and the SR latch
at once. The likely mechanism, not confirmed inside ngspice, is that the
latch nodes have almost no conductance in the linearisation over so long a
step, an iterate runs to voltages at which the PSP model overflows, and
every retry at a smaller step starts from that iterate, so the step falls
to delmin with 'cause unrecorded'. Raising the Newton limit of a time point
(itl4 = 200) left the iteration count unchanged, so steps that fail to
converge are rare between stops. A 4 times faster strobe RC took 5 % fewer
iterations. The mixed-signal decks therefore run trap with xtrtol 7 and a 2
ns largest step, which ran the whole macro at all four corners (schematic).
The circuit-level ways to keep the step short before the latch fires (a
faster strobe ramp, or fast gates between the ramp and the latch) change
the comparator's timing and were not made.

A third attempt damped trap. With undamped trap the saved points before a
stop alternate in sign by 10 to 50 uV from one point to the next on clk
(50 Ohm into 20 fF), the decisions and the latch nodes, which is trap's
ringing on nodes whose time constant is far below the step. On the drawn
stage, trap with xtrtol 20 and a 5 ns step stopped 3.4 ns after the
falling clk edge at 1.503 us (typical), with the step at 0.26 to 0.49 ns
on the strobe ramp just before. Two more inverters between the strobe
ramp and the strobe gate moved that stop to 2.503 us, at the same place in
the cycle. ngspice's xmu, which blends trap towards backward Euler, let
the same deck run through 5.05 us at 0.45, 0.4 and 0.3, and xmu = 0.45
took 209 points and 1,218 iterations a cycle, half the last revision's,
with the first five judged residues within 11 uV of the trap, xtrtol 7,
2 ns decks. Whole runs at these settings, with the clock generator of
section 1.22 in place, still stopped: at slow_hot 4.0 ns after a falling
clk edge (5.40 us), on the strobe again, and at fast_hot 0.31 ns after one
(10.00 us), where the logic's sel output changes. At xtrtol 7 and 2 ns,
xmu = 0.45 saved nothing (1,850 against 1,851 iterations a cycle). The
decks keep trap, xtrtol 7 and a 2 ns step. They also take KLU, which
saved about 5 % of CPU time at equal iterations (two runs side by side).
The decks that find an operating point keep the default solver, because
with KLU the map-gain deck's operating point at typical failed in gmin
stepping, source stepping and the transient fallback, where the default
solver's converged in dynamic gmin stepping. With the clock
generator of section 1.22 and the extraction of section 1.20 a cycle at
typical took 360 points, 1,844 iterations and 9.5 s of CPU time, against
503 points, 2,453 iterations and 11.6 s for the last revision's deck and
schematic (two runs side by side with two other simulations on the
machine). That is 0.75 of the iterations but 0.82 of the CPU time,
because the extraction's wiring capacitors and its nodes make each
iteration dearer. The bar of half the CPU time per cycle is not met after
these three attempts. What is left is in the
circuits: the clock generator's serial edges take about 130 of the points
of a cycle, and the latch must not fire inside a long step. Section 1.26
replaced these settings.

1.18 Wiring of the drawn residue stage
--------------------------------------

The first layout took every rail to one block of trunks beside the rows.
Its extraction gave a map gain of 1.9252 at typical and a stage settling
error of 4.05 % at slow_cold. The summing nodes, stage-1 outputs and
outputs each carried 200 to 270 fF of wire, with 98 fF between sump and
sumn and 30 fF between ctrl1 and ctrl2, and the CMFB refresh nodes carried
50 to 75 fF against their 50 fF capacitors. During each amplify phase the
output common mode rose by about 100 mV, and the differential output
followed it. The rows were ordered so that each floating node stays within
a few rows, each trunk was placed near the middle of its terminals, and
the two sides of a differential net were given rails of equal extent. The
summing nodes, stage-1 outputs and outputs run between vss rails, and the
CMFB controls get free tracks. The error then stayed at 0.10 % until the
CMFB switches were placed below the capacitors that they serve, which
brought the refresh nodes to 30 to 49 fF. The stage then settled to
0.0091 % at slow_cold and 0.0226 % at slow_hot, and the map gain at code 8
read 1.9732 at typical (extracted).

1.19 Smallest trim unit
-----------------------

The kit's Magic generator clamps cap_cmim to 2 um unless it is called
without its dialog check. At its default 0.2 um inset, a 1.2 um unit's
Vmim area cannot hold a cut, so the top plate would float. The trim units
are drawn with cap_surround 0.03, which leaves 0.39 um of MIM around the
cut (the deck asks for 0.36 um).

1.20 Extracted netlist of the drawn stage
-----------------------------------------

The layout draws every finger and every dummy as a device of its own, so
Magic's netlist of the residue stage holds 374 PSP instances where the
schematic holds about 110. The number of Newton iterations stayed the same
(70,761 against 72,719 in 40 macro cycles at typical, two runs side by
side), but each iteration took about 1.7 times the CPU time, which by the
same counts would have put the sign-off run near its two-hour limit.
layout/merge_fingers.py therefore drops the 74 dummies, whose four
terminals are one net, and merges the parallel fingers of each device into
one instance, and the sign-off configurations take that netlist
(``extracted``). Dropping the dummies alone left the settling error at
slow_hot unchanged (0.0224 % against 0.0225 %). The first merge wrote each
device as the schematic does, with the summed width, junction areas and
perimeters and ng fingers, and that moved the settling error to 0.0384 %
and the map gain at typical from 1.97323 to 1.97333, because PSP does not
take an ng-finger device as the same as its separate fingers. The merge
now writes one finger, with its width and its averaged junction areas and
perimeters, times m. At code 6 and slow_hot the stage settling error then
reads 0.0228 % against 0.0234 % from Magic's finger-by-finger netlist and
0.0173 % from the ng form (``signoff sim`` stage_settling, extracted). After
extraction the trim bench at typical (finger-by-finger netlist) estimated G
= 1.9737 against a one-step 1.9732 at code 8 (0.025 %) and chose code 6,
which is committed. At code 6 the map gain reads 1.9869 at typical, so the
drawn trim step is about 0.0068 in G per code, where the cap array's unit
sizes give 0.00485 and the plan allows 0.005. The procedure still picks the
code from 0.00485, one code off here. Code 6 leaves the four corners
between 1.9817 and 1.9879, inside 1.970 to 1.995 (``signoff sim`` map_gain,
merged extraction).

With the fingers merged times m and the clock generator of section 1.22,
the trim bench at typical and code 6 estimated G = 1.9864 against a
one-step gain of 1.9868 (0.019 %) and chose code 7, which is committed.
At code 7 the map gain reads 1.9808, 1.9819, 1.9797 and 1.9754 at
typical, slow_cold, slow_hot and fast_hot (``signoff sim`` map_gain,
extracted), so the step is about 0.006 per code here, and code 7 is
nearer the 1.9825 target than code 6 by either step.

The C-only extraction of revision acc00ea (section 1.21), whose routes
are this revision's, shows the cause of the step and of an offset of the
drawn stage. Each summing node sees 1.0 to 2.4 fF of wire to its own
side's trim nets (sumn to t0 0.98 fF, t1 1.01 fF, t2 1.96 fF, t3 2.42 fF),
beside 2.35 fF a unit, and up to 2.4 fF to the other side's (sumn to the
p side's t2). The two sides are not wired alike either: outp carries 30 fF
more than outn, x1p 17 fF more than x1n, shp 18 fF more than shn and csp
8.5 fF more than csn, and csn couples 4.1 fF to sump against 1.4 fF from
csp to sumn. Routing the trim and bottom-plate nets clear of the summing
nodes behind a vss shield, with mirrored routes for the two sides, is the
fix.

That fix was drawn once, in layout/residue_stage.tcl on the redesigned
core of revision acc00ea (section 1.21). That drawing was never merged,
and no revision of main holds it, so it is given here in enough detail to
be drawn again. The summing nodes leave the array on metal5 trunks over a
2.4 um metal4 vss strip, beyond the outermost plate, with the Cs, Cf and
trim trunks outside them and no trunk under a plate. Each side keeps its
trim units in its own half of the trim rows, the negative side drawn as
the mirror image of the positive one, and both sides' trunks and rails
are mirrored about the centre line. The following table compares the two
drawings (extracted, typical unless named; ``signoff sim``, and ``signoff
run`` of signoff/residue_stage.toml, which passed DRC, LVS, the layout
fault and its rows on the mirrored drawing).

==================================  ==================  ==================
figure                              first drawing       mirrored drawing
==================================  ==================  ==================
sumn to t0n, t1n, t2n, t3n          0.99 to 2.42 fF     0.29 to 2.05 fF
summing node to other side's trim   up to 2.44 fF       0.001 fF or less
sump to csn                         4.14 fF             0.21 fF
sump to sumn                        11.9 fF             2.26 fF
largest p/n wire difference         outp, +20.5 %       outp, +2.3 %
map gain step, codes 6, 7, 8        0.0060, 0.0067      0.0055, 0.0051
residue offset without mismatch     0.70 mV             0.067 mV
residue offset, mean +- 3 sigma     11.3 mV             8.26 mV
stage phase margin at fast_hot      60.4 deg            62.0 deg
stage settling error at slow_hot    0.0250 %            0.0108 %
area                                66,008 um2          60,314 um2
==================================  ==================  ==================

The step still misses 0.005. Magic finds 0.14 fF between the plates of
each 1.2 um unit inside the kit's cell, beside its 2.35 fF, and the unit's
own top-plate drop and its neighbours' add about 0.11 fF. Without any
drawn wire the cell's own share would still leave the step near 0.0052,
an estimate that was not run.

1.21 OTA stage-1 stack at 125 C, and with fast resistors when cold
------------------------------------------------------------------

The stage-1 output level is the stage-2 driver's Vgs, and it holds the
load and its cascode. At 125 C each needs about 0.2 V of Vdsat while the
level is 0.29 V (fast_hot) to 0.38 V (slow_hot), so both leave saturation
and A0 falls to 70.0 dB at slow_hot, 65.6 dB at fast_hot and 62.6 dB at
ff, 1.08 V, 125 C against the 72 dB budget (schematic, ota_gain). At -40 C
the load's Vds is the 10 uA rppd drop of the bias block, which bcs
resistors take from 0.177 to 0.146 V, leaving 19 mV of the 50 mV margin at
ss, 1.08 V (ota_headroom, crossed passives). Not mended in this revision.

A redesign of the core was drawn, simulated and taken through the
sign-off run, but it is not in this revision, because that run's
whole-macro deck stopped at fast_hot (below).
Its stage-1 loads are 40/2 um per side (16 times the area at the same W/L),
half on vbn1 and half steered by ctrl1, and the cascode gate comes from a
0.27/0.5 um diode at 10 uA instead of an rppd drop. On the schematic this
gave a margin above Vdsat of 92.9 mV at ss, 1.08 V, -40 C with bcs passives
and 53.4 mV at ff, 1.32 V, -40 C, and a residue-referred offset of 8.41 mV
and an S/H offset of 6.87 mV (worst of mean +- 3 sigma, 20 samples, budgets
10 and 5 mV). A0 stayed short at 125 C: 68.7 dB at slow_hot, 67.5 dB at
fast_hot and 64.1 dB at ff, 1.08 V, 125 C. Raising the stage-1 level
through narrower driver fingers, the fix first proposed here, lowered A0
at every corner (61.4 to 64.1 dB at ff, 1.08 V, 125 C), because the input
pair left saturation and the driver's gm fell, and dropping the stage-1
cascode gave 70.1 dB at typical. At 125 C the tail node is vcmi + Vsg,
about 0.61 V at ff, and after the input pair's 0.21 V the cascode and the
load, at about 0.2 V of Vdsat each, do not fit. A vcmi that follows the
PMOS threshold, so that the tail stays near 0.72 V, is the next fix. With a
quarter of the load steered instead of half, the residue OTA locked at
start-up at slow_cold with its outputs 472 mV high. The worst common-mode
loop margin fell from 82 to 88 deg to 51 to 59 deg (limit 45 deg).

Revision acc00ea took the redesigned core in, with the short benches'
start levels read again from 40-cycle runs from zero on it, and the trim
bench at typical chose code 7 again (estimate 1.9834 against a one-step
gain of 1.9839, 0.024 %). Its sign-off run (``.ci/run`` in a fresh clone,
extracted stage, code 7) gave a map gain of 1.98395, 1.98474, 1.98186
and 1.97998 at typical, slow_cold, slow_hot and fast_hot, a settling error
of 0.0052 % at slow_cold and 0.0169 % at slow_hot, and residue, S/H and
common-mode margins of 75.7, 75.5 and 55.4 deg at typical and 69.8, 69.9
and 57.7 deg at fast_hot (stability, schematic). The stage's closed-loop
margin at fast_hot was 60.44 deg (stage_loop, extracted), and the whole
macro at typical gave 24 good words, a largest residue of 0.245 V, a
rarest decision share of 23 % and 1.48 mW (``signoff sim``). But the
whole-macro deck at fast_hot stopped with 'timestep too small' at 18.803
us, 3 ns after a falling clk edge, where the comparators' strobe fires
(the stop of section 1.17, which trap at xtrtol 7 and a 2 ns step had run
through with the earlier core at every corner). The sign-off run was then
ended by hand, so the other macro runs and the supply-rejection runs of
that revision gave no figure. The deck settings were not changed to get past it in the
time left, and the earlier core stays in this revision. On that revision's
extraction the residue-referred offset read 11.3 mV worst of mean +- 3
sigma (mean 1.34 mV, sigma 3.31 mV, 20 samples, typical), 0.70 mV of it
without mismatch, and the trim step 0.0060 to 0.0067 (map gain 1.98991,
1.98395 and 1.97725 at codes 6, 7 and 8, typical). Both follow from the
drawing's routes, which are common to both cores (section 1.20).

1.22 Clock lead and non-overlap at fast, cold crossings
-------------------------------------------------------

The early lead was two plain gate delays and spread 2.8 times, from 0.225
ns at ff, 1.32 V and -40 C (budget 0.3 ns) to 0.68 ns at slow_hot. The gap
fell to 0.908 ns there and to 0.978 ns at tt with bcs resistors (budget 1
ns). The gap was timed from the late copy's end, so the largest gap was the
gap plus the lead. Lengthening the lead devices by 1.4 therefore gave a
lead of 0.297 to 0.917 ns but a largest gap of 2.21 ns at slow_hot. The
lead is now an rppd of about 4.3 kOhm into 4 um2 of MOS gate, and the gap
an rppd of about 8.5 kOhm into 17 um2. Both are driven from clk_n and
sensed by 6/12 um inverters. The largest gap is then the gap ramp alone,
and the smallest is that less the lead. Over the four corners and the
seven crossings of ``make crossed``, clock_timing gave a smallest gap of
1.056 ns (tt, bcs), a largest of 1.924 ns (slow_cold) and a lead of 0.339
ns (ff, 1.32 V, -40 C) to 0.593 ns (slow_cold), schematic. The slower gap
ramp costs about 7 % more timepoints. With a 2 ns largest step the bench
takes 311 accepted points and 1,477 Newton iterations per cycle at typical,
against 291 and 1,332. The map-gain deck at typical took 19,251 iterations
against 18,078, and the map gain moved from 1.98689 to 1.98692 (extracted
stage).

1.23 Sensing a slow ramp at mid-rail
------------------------------------

A gap ramp sensed by a balanced 3/6 um inverter spread 1.4 times. At ss,
1.08 V and -40 C the inverter has almost no overdrive at mid-rail, so its
edge into 25 um of phase gates came 607 ps after the ramp's midpoint,
against 227 ps at ff, 1.32 V and -40 C (clock_timing, schematic). Widening
both sense inverters to 6/12 um brought the gap's spread to about 1.3
times. Keeping the old gap ramps, driven from the late taps, with the new
lead gave 0.864 to 1.361 ns and was dropped.

1.24 Phase margin of the drawn residue stage
--------------------------------------------

The stability bench builds the residue loop from ota_core and lumped
capacitors, so it cannot read the extraction. The stage_loop bench holds
the drawn stage in its amplify phase with up selected, drives vrefp and
vrefn in antiphase, loads the stage with the S/H and the coarse ADC, and
fits a two-pole loop to the closed-loop response (ataxic_dither/
closed_loop.py). A plain two-pole fit read 70.7 deg at typical and 64.6
deg at fast_hot on the schematic, 3.4 and 3.1 deg below the margin found
by breaking the loop at the OTA gates in the same deck (74.1 and 67.7 deg,
diagnostic decks, not committed). The reference pins reach the OTA output
directly through Cs and Cf, about 0.06 of the ideal gain at crossover, and
the fit read this as excess phase. The fit now carries that feedthrough
as a capacitive term and ends at three quarters of the -3 dB frequency.
It then reads 73.7 and 67.5 deg on the schematic, against 75.3 and 69.5
deg from the stability bench, whose lumped load and wire estimates account
for the rest (``signoff sim``, schematic).

On the extraction (ng-finger merge of section 1.20) the figure is 67.2,
67.2, 65.7 and 61.9 deg at typical, slow_cold, slow_hot and fast_hot,
against 67.7, 69.0, 66.8 and 62.1 deg from the broken loop (``signoff
sim`` stage_loop, extracted). The extraction therefore costs the loop
about 6 deg at typical and fast_hot. Magic's netlist holds 131 to 147 fF
of wire on the stage-1 outputs and 146 to 176 fF on the outputs, where the
stability bench estimates 10 and 20 fF with 50 fF of route. The stage
meets the 60 deg row with 1.9 deg to spare at fast_hot, but it misses the
OTA's 70 deg budget in the residue stage at every corner. This is not
mended. In the sign-off run of revision cf6bf15 (fingers times m, trim
code 7) the row read 65.5, 65.3, 64.1 and 60.2 deg, so it is met with only
0.2 deg to spare at fast_hot. At code 6
the sign-off run of revision ad0a9e7 read 66.0, 66.2, 64.7 and 61.1 deg.

1.25 Start of the short benches in phi1
---------------------------------------

The short benches found their operating point in phi2, where both
comparators' latches evaluate while their input plates and latch inputs
float, and that state has no single solution. With the extracted stage
(fingers merged) dynamic gmin stepping converged at slow_cold and in two
of the three benches at slow_hot, with both SR latches at half the supply
and the comparators' floating plates at 0.97 V. At fast_hot (map gain,
supply rejection) and at slow_hot (settling) ngspice fell back to its
transient operating point, which drops every held level, and in runs with
KLU as the solver every step failed at typical as well.

The settling error at slow_hot read 0.0768 % against 0.0223 % from a run
of the same deck from zero node voltages with 40 more cycles. The
transient operating point started both OTAs' outputs at 0.13 V, their
stage-1 outputs 40 to 65 mV high and their ctrl2 50 to 58 mV high. At the
first judged sample (290 ns) the output common mode was still 121 mV low
in the residue stage and 147 mV low in the S/H, with ctrl2 5 mV high and
vcmi 27 mV off, and the judged residue was 0.39 mV above the reference.
The common-mode loops shrink such an error by about 0.42 a cycle, so one
cycle before the first judged one could not absorb it. Where gmin stepping
converged, the analog nodes were within 2 mV of the reference and the map
gain at slow_hot agreed with it to 0.00001.

The benches now find their operating point in phi1. clk is high at time
zero and falls at once (the settling bench's PWL likewise, with mid
selected), so every rising edge stays at 50 ns + n x 100 ns. In phi1 both
regenerative latches are reset, the comparators' plates and latch inputs
sit on their references, and the S/H samples with its outputs shorted.
Three kinds of node still have no DC level and are held with .ic: the CMFB
control nodes and refresh plates, the residue stage's summing nodes, and
the SR latches, which are set on a middle decision. The residue stage's
outputs are held as well, through its Cf plates, because with its summing
nodes held the amplifying OTA has no DC feedback and its offset would take
them to a rail in a mismatch sample. The levels are read 2 ns before the
end of the phi1 of edge 39 in 40-cycle runs of the map-gain deck from
zero, one for each corner.

Dynamic gmin stepping then converged in every run of the three benches at
the four corners and in the five supply-rejection samples at typical, in
179 to 314 iterations against 362 to 5,333 before, and the map-gain bench
no longer needs a cycle before its first judged one, which saves about 9 %
of its Newton iterations. These runs took KLU. The following table
compares the figures at trim code 6 with the reference runs from zero (40
more cycles, 8 for supply rejection; extracted stage).

================  =========  ==========  ==========  ===============
figure            corner     this start  reference   tenth of margin
================  =========  ==========  ==========  ===============
map gain          typical    1.98678     1.98681     0.00082
map gain          slow_cold  1.98776     1.98776     0.00072
map gain          slow_hot   1.98549     1.98551     0.00095
map gain          fast_hot   1.98148     1.98152     0.00115
settling error    slow_cold  0.00895 %   0.00905 %   0.0041 %
settling error    slow_hot   0.02233 %   0.02235 %   0.0028 %
supply rejection  typical    0.3775 mV   0.3773 mV   0.16 mV
================  =========  ==========  ==========  ===============

Supply rejection read 0.3827 mV at slow_hot and 0.4089 mV at fast_hot,
and 0.387 to 0.588 mV in the five mismatch samples at typical. A
reference run takes 82,000 to 101,000 Newton iterations, four to six
times a short run.

The same start failed at the crossed conditions of section 3. A deck
picks its table by temperature and supply alone, so at ff, 1.08 V, 125 C
it took slow_hot's levels (vbp 0.497 V against 0.594 V), and at ff, 1.32
V, -40 C and ss, 1.32 V, -40 C slow_cold's. With the core of revision
acc00ea the settling bench read 0.057, 0.197 and 0.093 % there (limit
0.05 %), from levels that had not settled, and in the crossed-passives
configuration the residue stage was a schematic, whose net names the
extraction's .ic lines do not reach. Each crossing now has its own table,
read from a 40-cycle run from zero at that crossing, which ``make
crossed`` names with ``--at start_table=N``, and the crossed-passives
configuration takes the extraction. With this revision's core the
settling error at the seven crossings is then 0.0045 to 0.0244 % (ff,
1.08 V, 125 C), extracted stage.

1.26 Latch events inside a long step
------------------------------------

At ff, 1.32 V and -40 C the whole-macro deck of the last revision stopped
with 'timestep too small' at 2.603 us, 2.96 ns after a falling clk edge,
where the comparators' strobe fires. The strobe is timed by an RC ramp (10
kOhm rppd into 16 um2 of gate) that an inverter senses near mid-rail. On
that smooth ramp the step grows, and the next step spans the inverter, the
strobe, the latch's regeneration and the SR latch at once. With trap,
xmu 0.45, xtrtol 50 and a 5 ns largest step, the slow_cold deck stopped
at 1.305 us, 4.59 ns after the second falling edge, which is the strobe
at that corner.

The strobe keeps its ramp. A strobe timed by gates alone would spread
about 2.8 times over the corners (sections 1.12 and 1.22), while at
typical the up preamplifier's signal (1.68 mV at the strobe for 1 mV of
input) still moved by 0.52 mV over the last 0.5 ns before the latch fired,
and at slow_cold it had not settled at all (coarse_adc_transfer, section
3). A strobe that fired earlier at the fast corners would move the
thresholds, and one that fired later at the slow corners would eat the
decision time. A sense stage with hysteresis regenerates on the same
ramp inside the same step. Two more inverters after the ramp only moved
the stop (section 1.17). The decks carry a simulator aid instead
(``benches/include/step_marks.sp``): pulse sources on nodes of their own,
each loaded by a resistor and connected to nothing of the macro, whose
corners are timestep breakpoints. ngspice ends a step on each breakpoint
and starts the next with backward Euler at a tenth of the shorter of the
last step and the breakpoint spacing, so the step cannot grow across a
sensed ramp. The macro, trim and
recovery decks and supply_rejection include the marks, and each deck sets
the start of its first falling clk edge (first_fall).

xtrtol can only be set in the configuration's [spice] options. In an
earlier trial a deck's own ``.option xtrtol=20`` line was not taken (0.97
of the iterations against 0.72 with it in the configuration, first 6.05
us at typical), and every run log here names the value in force
('Override trtol to 50 for xspice'). Other options in a deck do
override the configuration: with ``.option trtol=20`` followed by
``.option trtol=7``, or ``method=gear`` followed by ``method=trap``, a
small RC deck took the counts of the later line alone. The macro, trim
and recovery decks now run trap damped by xmu 0.45, xtrtol 50 and a 5 ns
largest step. The following table gives the marks that were tried, on the
first 8.05 us of the slow_cold macro deck (80 cycles, the first 10 with
the clock stopped; one thread, extracted stage). The windows run from 0.5
to 6.25 ns after each falling clk edge and from 0 to 2.75 ns after each
rising edge, and the strobe window from 2 to 5.75 ns after the falling
edge.

==============================================  ======  ==========  ====================================
marks (breakpoints a cycle)                     points  iterations  whole run
==============================================  ======  ==========  ====================================
0.25 ns apart after both edges (36)             19,376  81,964      through at every corner and crossing
the same without xmu                            19,703  83,314      not run
0.5 ns apart after both edges (20)              15,457  73,759      stopped at ff, 1.32 V, -40 C
0.25 ns apart, strobe window alone (16)         15,078  72,475      stopped at ff, 1.32 V, -40 C
0.5 ns apart after the falling edge alone (12)  13,656  69,435      not run
none                                            708     5,177       stopped at 1.305 us
==============================================  ======  ==========  ====================================

xmu 0.45 saved about 2 % on top of the marks, which already start every
marked step with backward Euler. With marks 0.5 ns apart on both edges,
the whole run at ff, 1.32 V, -40 C stopped at 9.003 us, 3.23 ns after a
falling clk edge, on the strobe again, so the marks stay 0.25 ns apart
over the strobe window. With marks over the strobe window alone the same crossing stopped at
16.65 us, on a rising clk edge, where the clock generator's phi1 ramp is
sensed. The decks therefore keep the first set, marks 0.25 ns apart after
both edges (``benches/include/step_marks.sp``).

The following table gives the whole-macro runs with these settings
(``signoff sim``, one thread each, nine to eleven runs on eight cores,
extracted stage). The last revision's runs took 420,059 to 466,780
iterations, 1,721 to 1,913 a cycle. The mismatch samples are in the
sign-off run of README section 3.

====================  ===========  =========  ========  =======  =====  =======  ======  ========
run                   iterations   a cycle    peak (V)  rarest   words  reseeds  errors  power
====================  ===========  =========  ========  =======  =====  =======  ======  ========
typical               292,610      1,199      0.244     26.5 %   24     0        0       1.464 mW
slow_cold             278,359      1,141      0.245     23.0 %   24     0        0       1.146 mW
slow_hot              265,630      1,089      0.244     26.0 %   24     0        0       1.246 mW
fast_hot              286,698      1,175      0.245     24.0 %   24     0        0       1.815 mW
ff, 1.08 V, 125 C     276,954      1,135      0.244     23.0 %   24     0        0       1.378 mW
ff, 1.32 V, -40 C     305,722      1,253      0.246     24.0 %   24     0        0       1.748 mW
ss, 1.32 V, -40 C     302,839      1,241      0.245     21.5 %   24     0        0       1.572 mW
tt, wcs passives      291,907      1,196      0.247     25.0 %   24     0        0       1.478 mW
tt, bcs passives      281,034      1,152      0.244     22.0 %   24     0        0       1.450 mW
ss, bcs passives      277,732      1,138      0.245     24.5 %   24     0        0       1.128 mW
ff, wcs passives      298,428      1,223      0.243     27.0 %   24     0        0       1.857 mW
====================  ===========  =========  ========  =======  =====  =======  ======  ========

The peak held residue after iteration 20 equals the peak in every run
but typical (0.243 V). The runs take 0.61 to 0.69 of the last revision's
iterations, but the slowest, at a crossing, takes 1,253 a cycle and the
slowest at a locked corner 1,199, against the bar of 1,100, so the bar is
not met after three attempts (the first, third and fourth rows of the
table above) and stays in ``signoff/pending``. The marks set 36 of the
about 278 points of a cycle, and each starts its next step at a tenth of
the spacing, so the sparser sets saved 10 to 15 % of the iterations of
the 8 us runs. What is left is in the circuit: a strobe and phase starts timed by gates with fast
edges would let the marks go, but gate delays spread 2.8 times over the
corners (sections 1.12 and 1.22).

In the sign-off run of revision 340a8ce (``.ci/run`` in a fresh clone)
the four corners took the same counts as above, the five mismatch
samples 285,800 to 292,416 iterations with no reseed or decision error,
and the trim deck 286,713 against 450,000.

On the same circuit, the settings change alone kept the first five judged
held residues at typical within 42 uV of the last revision's deck (trap,
xtrtol 7, 2 ns; 3 uV on the three seed values, 13 and 42 uV on the next
two, 75 uV on the sixth). Power at typical read 1.464 mW against 1.46 mW,
and the trim estimate's error 0.0021 % against 0.0059 % (a tenth of the
margin is 0.0094 %). The map-gain, settling, stability and start-up decks
did not change, and read as before.

The supply-rejection deck has no XSPICE device, so the configuration's
trtol of 20 reaches it once its own ``.option trtol=7`` line is gone, which
had been kept since the stop at fast_hot of section 1.14. With the marks,
trap damped by xmu 0.45 and a 2 ns largest step its two runs took 79,068
Newton iterations at fast_hot against 118,000 to 129,000. In the
sign-off run it read 0.349 / 0.341 / 0.370 / 0.382 mV at typical /
slow_cold / slow_hot / fast_hot against 0.349 / 0.343 / 0.375 / 0.379 mV,
and 0.381 to 0.569 mV in the five samples against 0.384 to 0.575 mV (a
tenth of the margin is 0.16 mV).

Faster settings can also be wrong without stopping, because a wrong outer
decision in autonomous mode is followed by a reseed, which puts the seed
in place of the bad residue. The macro bench therefore prints reseeds (sel
high in a judged phi1 after it was low) and decision errors (a judged
iteration whose decision disagrees with its own held residue while that
residue lies more than 20 mV from both thresholds), each with a row at
zero at every corner and in the five samples. The logic's reset hold keeps
sel high into the first two judged iterations, so a reseed is counted
only where sel rises inside the window.

1.27 Trim target and the drawn trim step
----------------------------------------

The map gain at code 7 moved one way over the corners and crossings
(extracted stage; the sign-off run of revision 340a8ce and ``make
crossed``). Against typical's 1.98079 it read +0.0011 at slow_cold,
-0.0011 at slow_hot and -0.0055 at fast_hot, and at the crossings from
+0.0015 (ss, 1.32 V, -40 C) to -0.0090 (ff, 1.08 V, 125 C), where A0
falls to 62.6 dB (section 1.21). A code aimed at 1.9825 at typical can
then leave the window at that crossing once half a step and the trim
estimate's error are added. The trim target is therefore the typical gain
that puts the centre of the spread on the window's centre, 1.9825 +
(0.0090 - 0.0015) / 2 = 1.98625 (TARGET_GAIN in ataxic_dither/trim.py).
With half the largest measured step (0.0038) and the estimate's error
(0.1 %, 0.002), typical then lies within 1.98625 +- 0.0058, which gives
at least 1.9715 at ff, 1.08 V, 125 C and at most 1.9936 at ss, 1.32 V,
-40 C.

The procedure took the step from the cap array's unit sizes (0.00485),
while the drawn stage's step is larger (section 1.20), so the trim run now
measures it. After its 16 conversions the trim pins move to the next code
(20 ns into the phi2 after the phi1 that makes the last judged residue,
so the residue stage samples the next input on the new code), and two
more conversions run at -0.0775 and +0.0775 V, the second only until its
first residue is held. The step is the change of the one-step slope over
those two levels from the committed code's conversions at the same levels
to the next code's. That adds 13 cycles to the trim run, whose Newton
iterations at typical rose from 286,713 to 303,079 at code 7, and it took
302,777 at code 6 in the sign-off run of revision ad0a9e7, 3 % more than
the slowest whole-macro run (292,945). It starts in the second round of
the long runs, so it ends the sign-off's simulations (README, section 3).

At code 7 the trim run (``signoff sim`` trim, typical, extracted)
estimated G = 1.9807 against a one-step gain of 1.9806 (0.0021 %),
measured a step of -0.00757 between codes 7 and 8, and chose code 6
(predicted 1.9883). Code 6 is committed. At code 6 the trim run
estimated 1.9861 against a one-step gain of 1.9866 (0.026 %), measured
-0.00596 between codes 6 and 7, and chose code 6 again. The drawn step is
thus 0.0060 and 0.0076 per code on either side of code 7, where all four
trim bits change, against the plan's 0.005 (``signoff/pending``). The following table gives the map gain and
the repeat figure of section 1.28 at code 6 (``signoff sim`` map_gain and
``make crossed``, extracted stage, from the tables of ``make
start-tables`` at code 6).

======================  =========  ==========
condition               map gain   repeat
======================  =========  ==========
typical                 1.98678    -3.9 uV
slow_cold               1.98776    +1.5 uV
slow_hot                1.98548    -1.8 uV
fast_hot                1.98149    -4.4 uV
ff, 1.08 V, 125 C       1.97795    -0.3 uV
ff, 1.32 V, -40 C       1.98651    -6.0 uV
ss, 1.32 V, -40 C       1.98816    -5.3 uV
tt, wcs passives        1.9875     -3.8 uV
tt, bcs passives        1.9858     -2.8 uV
ss, bcs passives        1.9862     +0.3 uV
ff, wcs passives        1.9842     -3.0 uV
======================  =========  ==========

Every condition reads inside 1.970 to 1.995, the lowest with 0.0080 to
spare and the highest with 0.0068. Against typical at code 6 the spread
runs from +0.0014 to -0.0088, so its centre lies 0.0006 above 1.9825. The
settling error at code 6 reads 0.0091 % at slow_cold and 0.0237 % at
slow_hot, and 0.0058 to 0.0224 % (ff, 1.08 V, 125 C) at the crossings,
with repeat figures of 0.00009 to 0.00047 %.

1.28 Start tables read from the circuits, and repeated conversions
------------------------------------------------------------------

The short benches start from node levels that had been typed into the
stimulus generator from earlier runs, so every circuit change could leave
them stale with nothing to show it. From a stale table the figure is
simply wrong: map_gain at fast_hot read 1.9096 from typical's table
(``--at start_table=0``) against 1.9753 from its own. The tables are now
read from the committed circuits by ``make start-tables``, which runs
benches/start_levels.sp (the map-gain circuit from zero node voltages, sel
high and the pins at vcm) for 40 cycles at the four corners and the seven
crossings, and ataxic_dither/start_levels.py writes the levels 2 ns before
the end of the phi1 of edge 39 into the generated
ataxic_dither/start_levels.toml, from which ataxic_dither.stimuli writes
the .ic includes. At code 7 the new tables moved no level by more than
20 uV from the typed ones. The 11 runs take about 270 s of one core each.

map_gain now repeats its first level, and settling its first judged step,
at the end of the run, and each prints the difference of the repeat from
the first (held residue in uV, and the early residue as a share of the
0.5 V step), with rows of the project's own at 20 uV and 0.002 % at the
corners where its own row is judged. Both repeats must have the first
conversion's history, which took two attempts each.

- map_gain with the repeat straight after the fourth level read 12.9 uV
  at slow_cold, because the S/H then held the 0.178 V residue of the 0.09
  V level before sampling, where the first conversion follows the start's
  zero. A zero-level conversion now comes before the repeat, as the start
  holds the S/H sampling zero.
- With that, the repeat read -3.5, 1.4, -3.9 and -2.5 uV at typical,
  slow_cold, slow_hot and fast_hot. Its residue was still held with the
  pins standing still, where the first residue is held while sel and the
  pins move on to the second level, so they now move to the second level
  again while the repeat's residue is held, and the run stops before that
  conversion. With the regenerated tables as well, the figures moved by
  at most 2.8 uV.
- settling's repeat read -0.0022 % at slow_hot and -0.0054 % at slow_cold
  (limit 0.002 %). The stretched phases read 27 uV low at slow_cold as
  well, and so did every phase during which the next phase's input stayed
  put. The input source steps 10 ns into the phi1 before the phase that
  samples it, and the step reaches the amplifying stage through the open
  sampling switches. The repeat is now followed by one more input step, as
  the first judged step is, and comes four phases after the last stretched
  one.

At code 7 the repeats then read -2.7, 2.1, -1.1 and -3.3 uV at typical,
slow_cold, slow_hot and fast_hot, and 0.00025 % and 0.00006 % at
slow_cold and slow_hot, against -15,130 uV from typical's table at
fast_hot (``signoff sim``, extracted stage). The settling error at
slow_cold moved from 0.0088 to 0.0087 % with the regenerated table. The
extra cycles raise map_gain's Newton iterations from 16,400 to 18,300 a
run to 24,000 to 26,800 and settling's from 19,700 and 22,200 to 27,700
and 31,100.

2. Block offsets
================

The offsets were measured in mismatch runs of 20 fixed-seed samples at
typical (``make offsets``, schematic). The thresholds come from
coarse_adc_transfer, driven through 500 Ohm per side, so kickback is
included. The S/H and residue-stage offsets are the means of eight held
readings at alternating inputs, so the gain error cancels. The following
table gives each against its 3-sigma budget.

==========================  ========  ========  ======================  ======
figure                      mean      sigma     worst of mean +- 3 sd   budget
==========================  ========  ========  ======================  ======
up threshold error          -0.20 mV  3.73 mV   11.4 mV                 15 mV
down threshold error        +0.48 mV  3.47 mV   10.9 mV                 15 mV
S/H held offset             +0.39 mV  4.90 mV   15.1 mV                 5 mV
residue-referred offset     -0.56 mV  7.83 mV   24.0 mV                 10 mV
==========================  ========  ========  ======================  ======

The comparators meet their budget. The S/H and the residue stage miss
theirs by about 3 and 2.4 times. The cause is the OTA core's own input
offset, 3.77 mV sigma in a DC run of the core (20 samples), which neither
stage cancels, times about 1.3 in the S/H and 2.1 in the residue stage.
Most of it comes from the 10/0.5 um stage-1 loads: at L = 2 um the same
run gave 1.28 mV. Not mended in this revision. The redesigned core of
section 1.21, with 40/2 um loads, gave 0.94 mV sigma in the same kind of
DC run and the figures given there, but the S/H's sigma came out about 2.1
times the core's instead of 1.3, which points to a second source of about
1.5 mV sigma in the S/H outside the core, not yet isolated. Offset
cancellation in the S/H's idle phase would cover it whatever it is.

That excess was then traced on the redesigned core, and it has no source
outside the core. The S/H's noise gain is 1.91, not 1.3: the input pair's
gate capacitance and the summing-node wiring add about 0.35 pF to the
0.39 pF of Ch, so beta is about 0.52, where architecture section 4 and
the comment of ota_miller_sample_hold assume 0.8. The offset was split by
device group in copies of the sample_hold_offset deck at typical, with
the residue stage and coarse ADC replaced by capacitors (schematic, plain
ngspice). Mismatch was kept in one group at a time through the kit's
mm_ok, in a copy of the mismatch cards where mm_ok = 0 divides the spread
by 1e20 instead of skipping the draw, so that each group keeps the
sample's random numbers; the groups add up to the full deck within
0.02 mV in three samples. Mismatch outside the S/H moved the held offset
by under 0.01 mV, the gates, resets and both CMFB networks by under 0.001
mV, the hold and Miller caps by 0.009 mV rms and the summing-node switches
by 0.108 mV rms. Each core gate was then moved by 2 mV without mismatch,
and the following table gives each sensitivity times the kit's threshold
spread for that device.

=======================  ==============  ============  =========
group                    held mV per mV  device sigma  S/H sigma
=======================  ==============  ============  =========
input pair               1.906           0.35 mV       0.94 mV
fixed loads, 20/2 um     1.233           0.62 mV       1.08 mV
steered loads, 20/2 um   1.195           0.62 mV       1.04 mV
stage-1 cascodes         0.076           1.74 mV       0.19 mV
stage-2 drivers          0.083           0.78 mV       0.09 mV
stage-2 loads            0.024           0.35 mV       0.02 mV
=======================  ==============  ============  =========

The stage-1 loads give 70 % of the variance of the 1.78 mV total. A
larger pair would raise the noise gain as much as it lowers its own
spread, and a larger Ch would load the residue stage. On top of the
redesigned core of revision acc00ea, the S/H then got a core of its own,
which no revision of main holds either. It is a copy of that revision's
ota_core for ota_sample_hold alone, with the fixed half of each stage-1
load as two 40/2 um devices in series, the steered half one 25/3 um
device, and 110 fF stage-1 CMFB caps in its ota_cmfb_low. ota_core and the
residue stage are unchanged. In 20 samples at typical (``signoff sim``
sample_hold_offset, seed 1, schematic) the S/H read 4.71 mV worst of mean
+- 3 sigma (mean 0.19 mV, sigma 1.51 mV), within the 5 mV budget, with an
S/H phase margin of 68.3 to 75.3 deg over the four corners, a start-up
error of 5.4 mV at slow_cold and an S/H A0 of 77.3 dB at typical and
68.5 dB at fast_hot. Single 40/4 um loads made the held value jump by up
to 43 mV between cycles; a 40/4 um fixed half drew more than the 2 um vbn1
replica, so ctrl1 sat 36 mV under vbn1; stacking both halves made ctrl1
drive four times the gate and the held value wander by 7.8 mV; 50 fF CMFB
caps left 45.1 deg of common-mode margin at slow_cold; and a 30/3 um
steered half put ctrl1 12 mV under vbn1 and the start-up error at 23.9 mV
(limit 20 mV). This S/H core comes into the macro with the redesigned
core, and its settling, map gain and start levels have not been run yet.

3. Crossed corners
==================

Each block's shortest bench ran once at ff, 1.08 V, 125 C; ff, 1.32 V,
-40 C; ss, 1.32 V, -40 C; tt with wcs and with bcs passives; ss (1.08 V,
-40 C) with bcs passives; and ff (1.32 V, 125 C) with wcs passives (``make
-j 3 crossed``, schematic; the passives corners are in
``benches/crossed/crossed_passives.toml``). Under ``--at`` the corner
parameter vdd_digital does not follow vdd, so the supply crossings set
both. The tgate, comparator, coarse ADC, clock phases, start-up and
settling met their budgets at every crossing, the clock phases after the
change of section 1.22, when clock_timing was run again alone, and the
settling bench after each crossing got its own start table (section 1.25;
0.0045 to 0.0244 %, limit 0.05 %). The following table gives the figures
that missed a block budget.

=============  ======================  =========  =============================================
block          figure                  budget     failing cases
=============  ======================  =========  =============================================
OTA            A0                      >= 72 dB   62.6 dB (ff, 1.08 V, 125 C), 66.4 dB (ff, wcs)
OTA            residue phase margin    >= 70 deg  69.1 deg (ff, 1.08 V, 125 C)
OTA            margin above Vdsat      >= 50 mV   37 mV (ff, 1.32 V, -40 C), 19 mV (ss, bcs)
=============  ======================  =========  =============================================

The locked rows at these cases were not run, and no locked row of the
stability bench (60 deg) fails. The OTA also misses its A0 budget at the
locked slow_hot (70.0 dB) and fast_hot (65.6 dB). These cases are listed in
``signoff/pending`` until section 1.21 is mended.


The whole macro and map_gain joined ``make crossed`` with the step marks of
section 1.26 (``make -j 8 crossed``, extracted stage, code 7; map_gain
from each crossing's own start table). The macro ran through at every
crossing with 24 good words and no reseed or decision error (the table of
section 1.26). The following table gives the map gain at each crossing.

======================  =========
crossing                map gain
======================  =========
ff, 1.08 V, 125 C       1.9718
ff, 1.32 V, -40 C       1.9804
ss, 1.32 V, -40 C       1.9823
tt, wcs passives        1.9816
tt, bcs passives        1.9797
ss, bcs passives        1.9801
ff, wcs passives        1.9783
======================  =========

Every crossing reads inside 1.970 to 1.995, ff, 1.08 V, 125 C with 0.0018
to spare, where A0 falls to 62.6 dB (section 1.21).

coarse_adc_transfer now also prints the strobe delay (phi2 to strobe_n at
half the supply), the up preamplifier's signal at the strobe and its
change over the 0.5 ns before it (1 mV above the threshold, taken from
its output when the offset was stored), and the time from the latch's
reset to the next phi1. clock_timing gives the non-overlap and the lead.
The following table gives both benches at the four corners and the seven
crossings (``signoff sim``, schematic). The two thresholds have rows of
the project's own at +-15 mV at the four corners.

==================  ==========  =======  ============  ===========  ===========  ===========  =====
condition           thresholds  strobe   preamplifier  change in    latch reset  non-overlap  lead
                    (mV)        delay    at strobe     last 0.5 ns  to phi1      (ns)         (ns)
==================  ==========  =======  ============  ===========  ===========  ===========  =====
typical             +-124.8     1.94 ns  1.68 mV       -0.52 mV     0.84 ns      1.15-1.60    0.40
slow_cold           +-124.3     2.55 ns  -0.18 mV      +1.89 mV     0.89 ns      1.32-1.92    0.51
slow_hot            +-124.7     2.27 ns  1.27 mV       -0.22 mV     0.76 ns      1.29-1.87    0.47
fast_hot            +-124.8     1.68 ns  1.22 mV       -0.53 mV     0.84 ns      1.10-1.51    0.35
ff, 1.08 V, 125 C   +-124.8     1.78 ns  1.42 mV       -0.49 mV     0.74 ns      1.09-1.59    0.38
ff, 1.32 V, -40 C   +-125.0     1.69 ns  1.62 mV       -0.22 mV     0.85 ns      1.07-1.44    0.34
ss, 1.32 V, -40 C   +-124.8     2.07 ns  1.71 mV       -0.69 mV     0.93 ns      1.19-1.68    0.42
tt, wcs passives    +-124.8     2.09 ns  1.64 mV       -0.47 mV     0.94 ns      1.25-1.73    0.43
tt, bcs passives    +-124.8     1.78 ns  1.58 mV       -0.67 mV     0.73 ns      1.06-1.48    0.37
ss, bcs passives    +-124.5     2.22 ns  -0.45 mV      +2.93 mV     0.68 ns      1.13-1.68    0.43
ff, wcs passives    +-124.9     1.98 ns  1.37 mV       -0.63 mV     1.06 ns      1.33-1.78    0.41
==================  ==========  =======  ============  ===========  ===========  ===========  =====

At ss, 1.08 V and -40 C the preamplifier has not settled when the strobe
fires. The phi2 step of its summing nodes first drives its output about
20 mV the wrong way (seen at typical), and at the strobe it is still
recovering, 0.18 and 0.45 mV on the wrong side and rising by 1.9 and 2.9
mV over the last 0.5 ns, so the latch decides on what the preamplifier
reaches during its regeneration. The thresholds still lie within 0.7 mV of
+-125 mV there and every 1 mV decision of the bench is right, so no budget
is missed, but the strobe leaves no settling margin at those two
conditions. A longer strobe ramp would add margin at the cost of decision
time (4.48 ns at slow_cold, budget 5 ns), and was not made.
