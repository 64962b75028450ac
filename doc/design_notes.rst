==========================
ataxic-dither design notes
==========================

1. Failures met in design
=========================

Each entry gives what failed, its cause and the fix. Figures come from the
schematic at the corner named.

1.1 Open-loop OTAs in their idle phase
--------------------------------------

With the summing nodes held at vcmi, each OTA runs open loop for half of
every period (the S/H in phi1, the residue stage in phi2), so its offset
drives the outputs towards a rail and the next active phase starts with a
recovery from saturation. A tgate now shorts each OTA's outputs in its idle
phase, so every active phase starts from zero differential output.

1.2 Whole-macro operating point
-------------------------------

The operating point of the whole macro did not converge (gmin and source
stepping failed, the transient operating point stopped on vrefp): the
comparator and SR latches have no single DC solution. Every macro-level
testbench now starts from zero node voltages with the supplies on
(``uic``), which is a power-up, and each one keeps at least 30 clocked
cycles before its first measurement.

1.3 Settling step beyond the linear swing
-----------------------------------------

The first settling testbench stepped the residue from its reset level to
0.5 V differential (a forced up or dn decision at a 4.5 mV input). That puts
each output 0.25 V from vcm, beyond the OTA's linear swing of 0.15 V per
side, and the stage then remembers the previous cycle: the same input gave
outputs 5 mV apart in successive phases (typical). The residue range is
+-0.25 V on the attractor, so the testbench now moves the residue from
-0.25 V to +0.25 V (a 0.5 V differential step between iterations) and
compares two phases with the same history.

1.4 Simulation time of the whole macro
--------------------------------------

A 38-cycle driven run of the whole macro took 13 minutes at typical, about
0.6 ms of CPU per timepoint and 570 timepoints per cycle. Almost all of it
is device evaluation of the PSP models (matrix load time), and the
timepoints cluster in the first 5 ns after each switching event, where
internal digital nodes move in tens of picoseconds. The plan's 6-minute
budget for 200 iterations needs about five times fewer timepoints or
devices. See section 2 for the figures of each run.

1.5 Common-mode feedback switch count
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
