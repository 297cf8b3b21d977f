.. ---------------------------------------------------------------------------
.. failures.rst    Design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry is a failure seen in a simulation of this project, with its cause
and the fix that was made.

1. Read window never opened
---------------------------

The first cut of ``lvr_timing`` took its clock-edge pulse from a
``sg13g2_dlygate4sd1_1``, which gave a pulse of about 100 ps at tt.  The NOR2
that forms the pulse and the NAND2 latch behind it could not complete a set in
that time, so ``RDEN`` stayed low in a block bench of ``lvr_timing`` at tt (schematic).
That block bench was a working deck and is not kept in the project.  The
pulse delay was changed to ``sg13g2_dlygate4sd3_1``, which
gives about 300 ps, and the LCLK pulse, which had the same form and measured
70 ps, was widened the same way.  At ss_cold the block bench then opened RDEN
0.83 ns after CLK and LCLK was 0.30 ns wide.  The macro runs of farrow now
cover the block.

2. Array without a supply in the macro runs
-------------------------------------------

The first farrow run at tt (``signoff sim`` of farrow, schematic) read zero on
every bit.  A written cell stopped at about 0.66 V on its high node, the level
that the NMOS access device alone gives.  ngspice 45 had rewritten the node
``VDD`` of the core instance as ``{vdd}`` because the deck also defines
``.param vdd`` and the node stood 100 places into a 103-node instance line.
The array's pull-ups were then tied to a floating node.  A standalone run of
the core, with its supply near the start of the line, did not show it.  The
generator now puts ``VDD VDDP VSS`` first in the port list of ``lvr_core``, and
the expanded netlist of the macro run names no ``{vdd}`` node.

3. Benches that ran out of time
-------------------------------

The first farrow deck printed at 10 ps steps (``.tran 10p``), which also caps
the step at 10 ps in ngspice, and woke the macro before the first access.  It
did not finish within signoff's 30 minute limit at tt.  The decks now start
awake, with the PWROK latch set by ``.ic``, leave the step to the truncation
error up to 200 ps, and change their inputs 0.5 ns after each clock edge so
that input and access activity fall in one stretch.  The wake bench keeps its
asleep start because the wake is what it measures.

4. Time step too small in the checkerboard
------------------------------------------

With the solver at ``reltol=1e-3`` the pattern run at tt (``signoff sim`` of
pattern, schematic) stopped with "timestep too small" at 42.27 ns, at the
node ``xdut.xheader.sleep_b``, while farrow at the same setting ran through.
The inverter that drives ``sleep_b`` sits between the steep SLEEP input and
the large gates of the header, and the looser tolerance let the step grow
past an edge there.  The configuration now sets ``reltol=1e-4`` with the KLU
solver, which a 15 ns run of the macro at tt measured about 28 % faster than
the default sparse solver at the same tolerance.

5. Wake read taken at the wrong edge at ss_cold
-----------------------------------------------

The wake run at ss_cold (``signoff sim`` of wake, schematic) printed no
correct first read, while the same deck met the wake row at tt.  The deck
changed SLEEP and RE 0.1 ns after each CLK source edge.  At ss_cold the kit
buffer that drives CLK into the macro delays it by about 0.22 ns, so SLEEP
fell and RE rose at the pins 7 ps before CLK did, and edge 0 registered a
read of the still-gated macro.  The deck now changes SLEEP and RE 0.3 ns after
the source edge, which stands for a sequencer register's clock-to-output
delay, and the power-up deck does the same.

6. Retention run with every cell at its trip point
--------------------------------------------------

The retention run at ff_hot (``signoff run`` of the whole configuration,
schematic) stopped with "timestep too small" at 3.8 ns.  Its operating
point, printed by a copy of the deck, had both nodes of every bitcell at
0.525 V and drew 3.3 mA from VDD: the checkerboard was given by
``.nodeset``, which is only a first guess, and the solver's gmin stepping
settled on the symmetric solution.  The cells then began to fall off it in
the transient.  The deck now holds the checkerboard by ``.ic`` for the
operating point and releases it in the transient, and prints the smallest
split of three cells at the end (project row ``retention_held``).  The copy
of the deck then measured 1.17 uA with VDDP at 0.109 V and 1.32 V across
each of the three cells.

7. Power run without its supply current
---------------------------------------

The power run at tt (``signoff run`` of the whole configuration, schematic)
gave no value: its measure integrates ``i(VVDD)``, but the pin list that the
benches share saves only node voltages, and ngspice then keeps no branch
currents.  The deck now saves ``i(VVDD)`` itself.

8. Power transient run twice
----------------------------

The power run at tt (``signoff sim`` of power, schematic) took twice the
time of its 101 ns transient: its log held two complete runs.  A small RC
deck showed the cause: with a ``.meas`` card beside a control section that
calls ``run``, ngspice in batch mode runs the transient again after the
control section.  The charge is now measured by ``meas`` in a second control
section, with its limits passed by ``.csparam``, and the deck runs once.
The first of the two runs had printed 0.247 mW.

9. Core layout: first DRC runs
------------------------------

The first DRC runs of the drawn core (``signoff run signoff/core.toml
--only drc``) found five kinds of fault, each mended in
``layout/draw_core.py``.  The precharge row was drawn below zero and placed
below zero again, so its contacts lay outside their diffusion; it is now
placed at the origin of its own cell.  452 line ends on contacts broke
M1.c1, V1.c1 and M2.c1, because the kit allows at most two opposite sides of
a cut to be enclosed by less than 0.05 um; every line end now carries a
0.05 um end cap or a taller bar.  The QB gate ended 0.16 um past its
diffusion on the pull-up side (Gat.c) and now ends 0.18 um past it.  Via
landing pads of 0.061 um² broke M1.d and are now 0.21 by 0.44 um.  The
first-gate contact of each replica group stood 0.095 um from the second gate
(Gat.b) and was moved 0.78 um out.

10. Core layout: a short that only the extractor saw
----------------------------------------------------

The first LVS run of the DRC-clean core reported VSS and RRBL shorted.  Two
Via1 cuts on those nets stood 0.22 um apart, which V1.b allows, but the
kit's Magic input rules grow and shrink Via1 by 0.105 um and merge such
a pair.  KLayout's connectivity of the same GDS kept the nets apart, and
moving one cut by 30 nm removed the short.  The replica column's WBL is now
tied to ground by a Metal2 jumper, and the layout has no such pair on
different nets.  The same recipe applies to Via2.

11. Preloads lost on the extracted core
---------------------------------------

The first runs of the core bench on the extracted core stopped with ".ic
syntax error".  An extracted netlist is flat, so a cell's node q is the net
``xcell_r15_c15_q`` and the replica column's inner nets have no names at
all.  signoff maps a schematic path such as ``xcore.xcell_r15_c15.q`` only
where the core sits at the deck's top level; inside the macro
(``xdut.xcore``) it passes the path on unchanged.  The core bench preloads
only named cells (the replica column writes itself), and ``benches/preload.py``
writes the flat names for the macro benches.

12. Fan-out-of-four slowed by unloaded side inverters
-----------------------------------------------------

With two shaping stages whose side inverters drove nothing, ``make tables``
gave 78.4 ps for the FO4 of sg13g2_inv_1 at tt.  An unloaded inverter
switches early and adds Miller charge, so the device's input edge was 84 and
71 ps (20 to 80 %) against 65 and 57 ps at its output.  Each side load now
drives four inputs of its own, the edges settle at 65 and 56 ps and FO4 is
69.9 ps, beside 61.4 ps from the kit's typical Liberty.  The remaining gap
is in the load: a single inverter into a lumped 11.47 fF (four Liberty pin
capacitances) gave 55.0 ps in ngspice against 56.0 ps from the Liberty, in
a side deck that is not kept.

13. Wake released more than t_WU before the read edge
-----------------------------------------------------

The first wake deck released SLEEP exactly 8.0 ns before the read edge at
the sources.  At the pins that was 8.008 ns at tt (``signoff sim`` of wake,
schematic), because the CLK buffer drives the whole clock load and lags the
SLEEP buffer by 0.08 to 0.15 ns.  SLEEP now leaves its source 0.2 ns later,
t_WU at the pins is 7.88 to 7.95 ns, and the project row
``wake_release_lead`` holds the bench to at most 8 ns.

14. Output register missed a nominal read
-----------------------------------------

With the short replica group at 1.5 times a cell's current (3 stacks of 4),
``signoff sim`` of readpath at ss_cold on a working copy printed
``reads_ok = 1``.  SO crossed half supply only 96 ps before LCLK, the
master node had reached 0.72 V, and its hold feedback pulled it back.  The
taps are now sized for the sense and register delay (short group 3 stacks
of 8), and the weakest-cell search of readpath checks the result.

15. Slow path from the detector to LCLK
---------------------------------------

Built from a kit ``nand2_1`` and ``inv_8``, with a kit ``inv_1`` on TAP,
the path from TAP to LCLK took 214 ps at tt (readpath, schematic): TAP
carried 3.7 um of gate and rose in 100 ps.  A hand-sized NAND2 and driver
and a small TAPB inverter give 120 ps.

16. Weakest-cell search that never bracketed
--------------------------------------------

The first search of readpath weakened the selected cell by its read width.
At ss_cold a width of 0.10 um, below the kit's minimum, still drew 45 % of
the nominal current (25.0 against 55.3 uA), so every width read at SPEED=0.
The search now lowers both read gates of the selected cell by an offset and
bisects it, measuring the current share on a probe copy.

17. readpath run shorter than the read at ss_cold
-------------------------------------------------

The first readpath deck ended before LCLK fell at ss_cold, so its measures
failed.  The run now lasts until 4 ns after the clock edge.

18. Replica group spread over half a cell's
-------------------------------------------

The first mismatch run of groups of 10 to 12 devices (replica_ratio at
ss_cold) gave a spread of up to 0.51 of a cell's.  The groups now have 24
and 42 devices.

19. Long tap short of 1.4 times the swing
-----------------------------------------

The long tap must give at least 1.4 times the short tap's bitline swing at
the sampling edge.  Three attempts were recorded on the schematic slice of
readpath:

- groups of 3 stacks of 8 and 3 of 14 (0.75 and 0.43 of a cell), searched
  at the five corners: 1.004 to 1.032;
- a short group of 3 stacks of 4 (1.5 times a cell) at ss_cold, a working
  copy not kept: the nominal read failed (entry 14);
- the same short group at tt, a working copy not kept, which agreed with
  the bound below.

The cell that only just reads at SPEED=1 still needs 920 to 950 mV of swing
at the sampling edge, for the sense inverter and the register (at ss_cold
1080 mV less the 565 mV trip plus 408 mV).  A nominal cell therefore has
discharged its bitline to about 0 V at the short tap's edge, and the ratio
is bounded by VDDP over that swing: 1.17 at ss_cold, 1.27 at tt and 1.39 at
ff_hot.  Reaching 1.4 needs a faster sense than the present
``lvr_precharge`` gives.  The row ``swing_ratio`` stays in
``signoff/pending`` with its best figure.

20. Retention solved with floating probe nodes
----------------------------------------------

The first retention run on the extracted core (``signoff run`` of the
whole configuration, ff_hot) stopped with "timestep too small" at the
operating point, after "singular matrix: check node
xdut.xcore.xcell_r0_c0.qb".  The deck still probed the cells by their
schematic paths, and ngspice made each unknown name a new floating node.
The deck now names the flat nets of the extracted core.

21. Group strip off the ground rail after a re-sizing
-----------------------------------------------------

After the long group grew to 3 stacks of 14, LVS of the core found one
read device whose source was on no net.  The layout placed the groups from
the generator's sizes, but the ground rail of the dummy band ended 0.65 um
short of the last strip.  The rail is now drawn under every strip of both
groups, whatever their number.

22. Power over its limit on the extracted core
----------------------------------------------

With every row preloaded and every written and read bit toggling, the power
run at tt on the extracted core (``signoff sim`` of power) gave 0.394 mW
with the first cut's output latch and 0.404 mW after the output registers
and the larger replica groups came in, against the specification's 0.4 mW.
A copy of the macro with a zero-volt source in each block's supply (a
working copy, not kept) split the 0.404 mW as follows: input registers
0.116, write drivers 0.090, ``lvr_timing`` 0.052, precharge row 0.043,
output stages on VDD 0.030, the two decoders 0.038, replica 0.013, output
registers 0.015 and the array 0.006.  The extracted write bitlines carry 17
to 23 fF, about 1.5 times the estimate.  Feeding the WBL driver from a small
inverter on D instead of from WBLB raised the power to 0.409 mW, so the
driver's short-circuit current was not the cause.  The write drivers were
halved (NMOS 0.6 um, PMOS 1.0 um) and so was the LCLK driver, which gave
0.395 mW in the same working copy, and farrow at ss_cold on it still read
32 of 32 bits at both settings (2.90 and 3.36 ns).

23. Wake operating point lost at ss_cold
----------------------------------------

The whole sign-off run on a clean clone after the replica timing and the
driver change came in (``.ci/run``) gave no wake value at ss_cold at either
setting: the operating point, solved with VDDP collapsed by ``.ic`` and
every cell preloaded, failed in gmin and source stepping with a singular
matrix at a bitcell pull-up's gate.  The same deck had converged at every
corner before those changes.  Three copies of the deck were run at
ss_cold.  With VDDP started at 0.05 V, dynamic gmin stepping failed again.
With more gmin and source steps, the run was stopped before it finished.
With ``.options rshunt=1e12`` (1 Tohm from every node to ground, about 1 pA
a node) dynamic gmin stepping completed at both settings, and the wake deck
now carries that option.

24. Failure probability of one at ss_cold
-----------------------------------------

The first ``failprob`` runs at ss_cold, ff_hot and sf_hot (``signoff sim``
of failprob at 1.08 V) printed a probability of 1 at ss_cold.  There the
held bitline never reaches the sense trip for any leakage on the model's
grid, since 15 cells leak about 0.05 pA against the keeper.  The search for
the failing leakage then stopped at the low end of the grid and counted
every read as a failure.  A bitline that never reaches its level now puts
the threshold at the top of the grid, so it gives no failure, and every
probability is limited to one.

25. Model's macro run without the macro
---------------------------------------

The first ``model`` run at tt stopped because ngspice could not find
``spice/lavregbank.spice``.  The model's decks run in folders of their own,
and ``benches/macro_pins.inc`` includes the macro by a path from the
project's root.  The model's ``.spiceinit`` now adds the root to ngspice's
source path.

26. Tap-select fault moved the model's error by too little
----------------------------------------------------------

With the tap select swapped in a patched copy, the model's access error at
tt was about 8 %, under the 10 % that ``model_access`` allows, because the
model took the trip-to-LCLK delay from the SPEED=1 read, which under the
fault already carried the long group's slower edge.  This figure is an
estimate from the SPEED=1 and SPEED=0 figures, since the old code was not
run on the patched copy.  Every piece of a tap's replica path (its
wordline and its trip-to-LCLK) now comes from the read that raised that
tap's wordline by name, as the design intends, and the patched copy gives
10.4 % at tt and 14.3 % at ss_cold.

27. Input constraints on the outputs
------------------------------------

In the first flow run of ``lvr_ctrl`` the port patterns ``ra*``, ``wa*``
and ``wd*`` also matched the outputs ``ra_q``, ``wa_q`` and ``wd_q``, so
OpenSTA set input delays on outputs (STA-0440) and timed them wrongly.  The
input buses are now named ``ra[*]``, ``wa[*]`` and ``wd[*]``, and
``flow/timing.tcl`` fails on any warning of ``check_setup``.

28. No single clock leaf for the enables
----------------------------------------

In the first routed flow ``re_q`` and ``we_q`` sat on different clock
leaves, so no one leaf could clock ``lvr_timing``, and
``scripts/routed_netlist.py`` refused to write the netlist.
``flow/pins.tcl`` now keeps their pins side by side on the top edge, and
both registers share one leaf.

29. Port buffers in the routed block
------------------------------------

With the routed ``lvr_ctrl`` in the macro, the power run at tt
(``signoff sim`` of power, extracted core) gave 0.525 mW, because the stock
flow had added 55 port buffers that switch with the data.  The block's
ports are inner nets of the macro, a short way from the pin drivers, the
decoders and the write drivers, so the flow now leaves them unbuffered
(``DONT_BUFFER_PORTS``), which gave 0.485 mW.

30. Power over its limit with the routed clock tree
---------------------------------------------------

Until the routed ``lvr_ctrl`` came in, the 27 clock pins of the input
registers hung on the CLK pin, and the bench's CLK driver, which runs from
its own supply, charged them.  The routed block has a clock tree of five
buffers with about 60 fF of wire inside the macro, so the power run at tt
(``signoff sim`` of power, extracted core, worst data) rose from 0.395 mW to
0.525 mW.  A copy of the macro with a zero-volt source in each block's
supply (a working copy, not kept) split the 0.435 mW of the second attempt
below as follows: input registers and their clock tree 0.152, write
drivers 0.085, ``lvr_timing`` 0.052, precharge row 0.043, decoders 0.039,
output stages on VDD 0.030, output registers 0.015, replica 0.013 and the
array 0.006.  One sg13g2_dfrbpq_1 alone at tt, 100 MHz, took 1.97 uW with
its D input still and 5.0 uW with D toggling every cycle (a deck run by
hand, not kept), so the 27 registers take about 0.12 mW with worst data
before their clock tree.  One write driver with 20 fF on each line took
3.95 uW, against 2.88 uW for charging one line each cycle.

Three attempts were made.

- The port buffers were left out (entry 29): 0.525 to 0.485 mW.
- The input hold was set at 0.5 ns after CLK at the pins in the use
  contract, which the benches already keep, so the flow added no hold
  buffers: 0.435 mW (0.367 mW with random traffic).
- The clock tree was built from sg13g2_buf_1 without the dummy load.  The
  longer insertion delay broke the 0.5 ns input hold at the fast corner, and
  the flow added 27 hold buffers again, so the power run was not made.

The clock network alone costs about 0.036 mW, nearly all of the 0.04 mW
that the first cut had left below the limit.  Meeting the row needs fewer
or cheaper input registers than the kit's flip-flop gives, or less write
bitline capacitance, which is a change of the architecture and was not made
in this step.  The row stood unmet in ``signoff/pending`` with 0.435 mW
until the latched input stage replaced the flip-flops and the delay cells
(datasheet, section 5).

31. Tighter floorplan refused by the power grid
-----------------------------------------------

To shorten the clock and data wires of ``lvr_ctrl`` the flow was run with a
core utilisation of 65 %, then 45 % and 40 % (``make routed``, working
copy).  Each stopped at the power grid (PDN-0185): the stock grid's
TopMetal straps need more width than the smaller core had (44.6 and 52.9 um
against 53.6 um).  The utilisation stays at 35 %, and the wire capacitance
of the routed block is what the power figure of entry 30 carries.

32. Enable reset lost in synthesis
----------------------------------

The first synthesis of the latched ``lvr_ctrl`` read the RTL with
``read_slang``, which turned the reset of the ``always_latch`` into logic
in front of a plain latch, so ``rst_n`` never reached RESET_B of the kit
latch and ``re_l`` and ``we_l`` were not held clear while PWROK was low.
``scripts/logic.tcl`` and the stock flow now read the RTL with Yosys' own
Verilog reader, which keeps the reset on the latch, and all three latches
map to sg13g2_dllrq_1.

33. Power grid refused the three-latch block
--------------------------------------------

With only three latches and a tie cell, the stock flow stopped at the
power grid (PDN-0185), because the platform grid's TopMetal1 straps need a
core over 53.6 um wide.  ``flow/pdn.tcl`` keeps the Metal1 cell rails and
narrow TopMetal1 straps with a 2 um core margin, and the block routes with
0 violations.

34. Retention tripled by a floating replica bitline
---------------------------------------------------

The first retention run of the latched input stage (``signoff sim`` of
retention at ff_hot, every input pin high, extracted core) drew 3.81 uA,
and 3.09 uA with the pins low, against 1.15 uA before.  The new periphery
leaks less, so the gated VDDP settled at 0.39 to 0.42 V instead of 0.10 V,
and the replica bitline, which follows VDDP, sat near the NMOS threshold at
the input of the header's ``rrbl_bad`` inverter on VDD, which then
conducted through both devices.  The inverter's pull-down now has a series
NMOS gated by ``sleep_b``, off while asleep, when the set condition is
blocked anyway.  The same run then gave 1.10 uA, of which 1.8 nA flows into
the input pins.

35. Looser solver tolerances stopped the macro runs
---------------------------------------------------

To cut CI time the whole-macro benches were tried with looser tolerances
than the ``reltol=1e-4`` of ``signoff/lavregbank.toml`` and ngspice's
``trtol`` of 7 (farrow decks run by hand, one thread each).

- Relative tolerance: farrow at tt, SPEED=1, took 192 s at 1e-4 and gave
  1.247 ns of access, 134 s and 1.262 ns at 5e-4, and stopped at 32 ns on
  a time step too small at 1e-3.  At ss_cold 5e-4 stopped the same way,
  and 2e-4 saved only 16 % (196 s against 234 s).
- Truncation-error tolerance: ``trtol=20`` with a 1 ns step limit took
  farrow at tt, SPEED=0, from 212 s to 156 s and moved its access from
  1.453 to 1.460 ns, but in the next sign-off run farrow at ss_cold,
  SPEED=0, and wake at sf_hot, SPEED=0, stopped on a time step too small.

Each stop named the header's ``sleep_b``, a static node, 1 to 2 ns after a
read edge.  The macro benches now take a relative tolerance of 2e-4 and
ngspice's own truncation-error tolerance (``benches/macro_options.inc``),
with which a whole sign-off run of the macro stopped nowhere, and the block
benches keep 1e-4.
