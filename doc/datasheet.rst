.. ---------------------------------------------------------------------------
.. datasheet.rst    lavregbank register file macro datasheet
.. ---------------------------------------------------------------------------

lavregbank 16 x 16 register file
================================

1. Description
--------------

lavregbank is a register file hard macro of 16 words by 16 bits on IHP
SG13G2, with one write port and one read port.  It holds the regulator
set-points and telemetry of the sequencer of a duty-cycled power-management
chip.  Both ports take their inputs at the rising edge of CLK.  A write and
a read to different rows can share a cycle.

The inputs pass through latches that are transparent while CLK is low, so
the next row is decoded before the rising edge and the edge only starts
the read window and the write pulse.  The addresses and data go through a
row of hand-written latches, and RE, WE and SPEED through three latches of
the kit in ``lvr_ctrl``.  One clock driver gives every latch the same clock
pair, and the window edge follows once the latches have closed.  Each latch
takes its pin on a gate, so a pin held high while the periphery is gated
cannot feed its rail.

The read is single-ended.  Each column has an 8T bitcell with a two-device
read stack on its read bitline (RBL), a precharge device with a keeper, and
a skewed inverter as the sense.  The output registers sample the sense
outputs on the rising edge of LCLK, and a replica read bitline decides when
that edge comes.  The replica wordline passes a copy of the decoder's enable
path and runs over a dummy row to the far end of the replica column, where
one of two groups of cell-size read devices discharges the replica bitline.
A copy of the sense inverter detects it, and LCLK rises two gates later.
SPEED=1 selects the short tap (3 stacks of 8 devices, 0.75 of a cell's
read current) for access time.  SPEED=0 selects the long tap (3 stacks of
14, 0.43 of a cell's current), which gives the weakest cell more time and
serves low supply and fast-corner leakage.  The write pulse is timed by
long-channel inverters of its own and closes long before CLK falls.

A staged PMOS header gates the periphery supply VDDP while the array keeps
its data on VDD.  Wordline clamps and output isolation are held by VDD, and
a set-only latch on VDD gives READY once VDDP is up and the replica bitline
is precharged.  The output registers are cleared while the periphery is
reset, so RD is 0 from wake until the first read.

The circuit is hand-written SPICE on sg13_lv devices, for 1.08 to 1.32 V
and -40 to 85 C.  The core (array, replica column, dummy rows and precharge
row) is drawn and extracted, and every figure below says whether it comes
from the extracted core, a schematic or the model.

2. Pins
-------

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 50

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V, always on
   * - CLK
     - in
     - VDDP
     - rising edge takes both ports' inputs
   * - RE, RA[3:0]
     - in
     - VDDP
     - read enable and read row
   * - WE, WA[3:0], WD[15:0]
     - in
     - VDDP
     - write enable, write row and data
   * - SPEED
     - in
     - VDDP
     - 1 short replica tap, 0 long tap
   * - SLEEP
     - in
     - VDD
     - 1 gates the periphery
   * - RD[15:0]
     - out
     - VDD
     - read data, held until the next read, 0 while isolated and from wake
       until the first read
   * - READY
     - out
     - VDD
     - 1 once the periphery is powered and reset

3. Use contract
---------------

The sequencer must keep to the following rules.

- A read and a write in the same cycle target different rows.  A same-row
  collision is unspecified.
- Inputs are stable from t_S before to t_H after the rising CLK edge at
  the pins and may change at any other time.  t_H is 0.09 ns at the fast
  corner, 0.15 ns at tt and 0.25 ns at the slow corners, 0.03 ns below the
  clock-to-Q of the kit's sg13g2_dfrbpq_1 into 5 fF, so a sequencer
  register on the same clock edge needs no hold buffers.  t_H holds with
  CLK driven as in the benches, by a kit sg13g2_buf_2 at VDD from a 50 ps
  source edge.  The latches close on a clock taken from the CLK pin
  through two inverters, so a slower CLK edge needs a longer hold: at the
  fast corner an RE or WE that changes t_H after a slow CLK edge can be
  taken in that cycle.  SPEED changes only in an idle cycle.
- SLEEP rises only within 1 ns after a rising CLK edge at which RE and WE
  were low, so the last access has closed its write pulse and its RD is
  valid.
- SLEEP may fall at any time, but at least t_WU = 8 ns before the rising
  CLK edge that takes the first access.  RE and WE may rise together
  with SLEEP's fall, without sampling READY, and READY is high at least
  0.5 ns before that edge at every corner.  At 50 MHz and SPEED=0 SLEEP is
  released after the falling edge before the first access, because a
  release one whole period earlier makes wake 20 ns plus the access time.
- RE and WE are low at every rising CLK edge while READY is low, other than
  the edge that the release rule allows.
- SLEEP is high while VDD ramps up at power-on and falls only once VDD is
  within its range.  Only SLEEP clears the PWROK latch, so this is what
  resets the periphery at first power-up.

t_S, the shortest CLK high and low times and the shortest period are not
yet given, because no run has been made at those edges.  Every figure below
is taken with a 50 % duty cycle at 100 MHz (SPEED=1) and 50 MHz (SPEED=0),
with the inputs changing t_H after each rising edge.

4. Timing
---------

The figures of this datasheet come from one whole sign-off run of
``signoff run signoff/lavregbank.toml`` on commit f4f4bdb (run B), and
from ``signoff run signoff/core.toml`` in the CI run of the same sources,
unless a section names another run.  Every macro bench of run B simulates
the extracted core (capacitance only) with the periphery as schematic and
the routed ``lvr_ctrl`` with its extracted wire capacitance.  signoff's own
tables label these figures "on the schematic", while its report lists every
block but ``lvr_core`` as simulated without a layout.

Read access is taken from the CLK pin to the latest RD bit of a read of the
farthest row, with rows 1 to 14 preloaded so that half of the columns see
every unselected read stack leaking.  The clock is 100 MHz at SPEED=1 and
50 MHz at SPEED=0.  The following table gives the access time at the five
locked corners (farrow, run B, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 14

   * - Corner
     - Process, supply, temperature
     - SPEED=1 (ns)
     - SPEED=0 (ns)
   * - tt
     - tt, 1.20 V, 27 C
     - 1.25
     - 1.46
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs wires
     - 2.15
     - 2.62
   * - ff_hot
     - ff, 1.32 V, 85 C, bcs wires
     - 0.87
     - 1.00
   * - sf_hot
     - sf, 1.08 V, 85 C
     - 1.62
     - 1.90
   * - fs_hot
     - fs, 1.08 V, 85 C
     - 1.60
     - 1.87

The specification allows 4 ns at SPEED=1 and 9 ns at SPEED=0.  The first
version, whose inputs passed through 27 kit flip-flops behind a routed
clock tree and two delay cells, took 1.87 ns at tt and 3.13 ns at ss_cold
at SPEED=1 (run A of the previous datasheet).  A register file of the
kit's own latches and gates, routed by the stock flow and simulated with
its wire capacitance on the same benches, reads in 1.61 ns at tt (lavregbank
architecture, section 5; that register file is not part of this project and
was not run again here), so the macro is now 0.36 ns faster than it.  farrow also read 32 of 32 bits at
every corner and both settings, and the sense outputs and RD held their
values across the sampling edge and the following idle edge.

.. image:: plots/access.png
   :width: 60%

The read path model predicts the SPEED=1 access time from block simulations
at the same corner, and the ``model`` bench sets it beside a 11 ns
transistor run of the whole macro with the extracted core.  The following
table gives both, and the model's first and last pieces (run B).

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 12 16 14

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Error (%)
     - CLK to replica wordline (ps)
     - LCLK to RD (ps)
   * - tt
     - 1.231
     - 1.248
     - 1.40
     - 522
     - 206
   * - ss_cold
     - 2.087
     - 2.146
     - 2.72
     - 840
     - 351
   * - ff_hot
     - 0.863
     - 0.869
     - 0.65
     - 375
     - 135
   * - sf_hot
     - 1.597
     - 1.611
     - 0.88
     - 660
     - 254
   * - fs_hot
     - 1.565
     - 1.600
     - 2.17
     - 672
     - 259

The specification allows an error of 10 %.  The model's access time is the
sum of four pieces, each from a block simulation at the corner: CLK to the
replica wordline through the clock driver, the latches and the window
pulse, the replica bitline's discharge to the detector trip (integrated
from the replica group's current against voltage and the extracted bitline
capacitance), the detector trip to LCLK, and LCLK to RD.

The latches of ``lvr_ctrl`` are timed by the kit's stock OpenROAD flow at
its slow and fast libraries with a 5 % derate.  The constraints give the
inputs at the pins against the CLK edge, t_S = 0.6 ns before it to t_H
after it, with the clock driver's insertion (0.15 ns slow, 0.05 ns fast)
as a source latency, and require re_l, we_l and speed_l settled 0.10 ns
before the edge.  The following table gives the worst slack after routing
(``flow`` bench, run B).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16

   * - Library
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.077
     - 0.143
   * - fast
     - 0.320
     - 0.073

Detailed routing left 0 violations.  The routed block has three
sg13g2_dllrq_1 and one tie cell and no clock buffer.

The input stage and the write pulse were also run as blocks on the
schematic (``make blocks`` on the sources of commit f4f4bdb).  The following
table gives, at each corner, the hold time of a latch (the earliest change
of its pin after the CLK pin's edge that leaves its output unchanged) for
the hand-written latch row and for the kit latch of RE, WE and SPEED,
against t_H, and the write pulse's end (the far write wordline's fall after
CKE) with the time by which the far cell's flip comes ahead of it.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 18 16

   * - Corner
     - t_H (ns)
     - Latch row hold (ns)
     - Kit latch hold (ns)
     - Write wordline fall (ns)
     - Flip before it (ps)
   * - tt
     - 0.15
     - 0.002
     - 0.042
     - 0.955
     - 513
   * - ss_cold
     - 0.25
     - 0.001
     - 0.080
     - 1.443
     - 722
   * - ff_hot
     - 0.09
     - 0.002
     - 0.027
     - 0.732
     - 420
   * - sf_hot
     - 0.25
     - 0.013
     - 0.062
     - 1.235
     - 675
   * - fs_hot
     - 0.25
     - -0.010
     - 0.048
     - 1.217
     - 655

With RE and WE rising t_H after an idle edge, together with a new row and
new data, no wordline rose above 0.023 V and RD held its word at ff_hot and
ss_cold (holdedge, run B, extracted core).

5. Power
--------

Power is measured at tt with SPEED=1 and 100 MHz, reading and writing in
every cycle, as the VDD charge over six cycles (power bench, run B,
extracted core).  With every written and every read bit toggling in every
cycle and every address bit toggling, the macro takes 0.289 mW, and with
pseudo-random rows and data over four cycles 0.257 mW.  The specification
allows 0.4 mW.  The first version took 0.435 mW with the same data.

``make power-split`` runs the power bench on a copy of the top in which
every block draws VDDP and VDD through a zero-volt source of its own.  The
following table gives each block's share of the worst-data power (make
power-split at tt on the sources of commit f4f4bdb, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14

   * - Block
     - VDDP (mW)
     - VDD (mW)
   * - Clock driver (``lvr_clock``)
     - 0.019
     -
   * - Address and data latches (``lvr_latch``)
     - 0.012
     -
   * - Enable and SPEED latches (``lvr_ctrl``)
     - 0.004
     -
   * - Read and write timing (``lvr_timing``)
     - 0.034
     -
   * - Replica
     - 0.013
     -
   * - Read decoder
     - 0.021
     -
   * - Write decoder
     - 0.019
     -
   * - Write drivers
     - 0.077
     -
   * - Core: precharge row and sense on VDDP, array on VDD
     - 0.044
     - 0.006
   * - Output registers on VDDP, isolation and output on VDD
     - 0.019
     - 0.019
   * - Header and always-on control
     -
     - 0.001

The input stage (clock driver and all latches) takes 0.036 mW, against
0.152 mW for the flip-flops and clock tree of the first version.  The
latchrow block bench (schematic, tt) gives 1.5 uW per hand-written latch
with its data toggling every cycle, against 4.0 uW for one sg13g2_dllrq_1,
so the addresses and data use the hand-written row.

6. Retention
------------

With SLEEP high the header gates VDDP and the array keeps its data on
VDD.  At ff_hot (1.32 V, 85 C), with every input pin held high, the macro
draws 1.10 uA from VDD and its pins together, of which 1.8 nA flows into
the pins (retention bench, run B, extracted core), against the
specification's 6 uA.  The bench starts from an operating point with each
cell's state set and fails if ngspice falls back to a transient operating
point.  VDDP settles at 0.42 V.  The three checked cells held a split of
1.32 V, and the bitcell's hold static noise margin is 399 mV at the worse
of ff_hot and fs_hot (holdsnm bench, schematic).

7. Wake
-------

Wake is taken from SLEEP's fall to the first correct RD of retained
data, with SLEEP released t_WU = 8 ns before the edge that takes the first
read, at each setting with its own clock.  The bench starts asleep with
every input pin high, sleeps and wakes twice, and prints the worse wake.
The following table gives it at every corner (wake bench, run B, extracted
core).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14

   * - Corner
     - SPEED=1 (ns)
     - SPEED=0 (ns)
   * - tt
     - 9.02
     - 9.23
   * - ss_cold
     - 9.90
     - 10.38
   * - ff_hot
     - 8.66
     - 8.79
   * - sf_hot
     - 9.39
     - 9.68
   * - fs_hot
     - 9.37
     - 9.64

The specification allows 20 ns.  READY rose at least 3.61 ns before the
first read edge, no wordline rose above 0.022 V while VDDP ramped, no RD
bit rose between SLEEP's fall and the first read, and every cell kept a
split of at least 1.08 V.  The second sleep lasts 1 us and lets VDDP fall
to 1.10 V at ff_hot, below the VDDP detector's trip.

8. Write margin
---------------

The write margin is the supply less the write wordline voltage at which
the cell flips, driven by its write driver through its bitline load.  At
ss_cold, over 40 fixed-seed mismatch samples, the mean less 3 sigma is
266.0 mV (writemargin bench, run B, schematic), against the
specification's 100 mV.

9. Read failure probability
---------------------------

The model's parameters come from block simulations around the extracted
core at each corner.  The following table gives the trips, the replica
groups' current as a share of a cell's at full bitline voltage, and the
current sigmas from 100 fixed-seed copies of each device group, each
corner at 1.08 V (failprob bench, run B).

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 14 26

   * - Corner
     - Sense / detector trip (mV)
     - Short group
     - Long group
     - Sigma of cell / short / long (%)
   * - tt
     - 582 / 582
     - 0.749
     - 0.426
     - 3.80 / 1.33 / 0.99
   * - ss_cold
     - 564 / 564
     - 0.752
     - 0.428
     - 4.56 / 1.57 / 1.18
   * - ff_hot
     - 596 / 596
     - 0.742
     - 0.422
     - 3.19 / 1.14 / 0.85
   * - sf_hot
     - 625 / 625
     - 0.759
     - 0.432
     - 3.68 / 1.31 / 0.98
   * - fs_hot
     - 552 / 552
     - 0.747
     - 0.425
     - 3.35 / 1.19 / 0.89

The detector is a copy of the sense inverter, so the two trips differ only
by mismatch (sigma 10.9 mV and 7.8 mV at ss_cold).

A read of one bit fails when its discharging read bitline has not reached
the level that the output register resolves by LCLK's rising edge, or a
held bitline has drooped past the sense trip.  The model integrates both
bitlines against the replica with the cell's and the replica group's
current mismatch, the leakage of the 15 unselected cells, the keeper, the
trip mismatch of sense and detector and the wordline skew, each from block
simulations at the corner, and takes the probability by numerical
integration over these normal variables.  The following table gives the
probability per bit read at 1.08 V, with each corner's process and
temperature, and the margin in sigma (failprob bench, run B, model).  A
16-bit word fails at most 16 times as often.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22

   * - Corner
     - SPEED=1
     - SPEED=0
   * - tt
     - 8.4e-21 (9.3 sigma)
     - 7.5e-52 (15.1 sigma)
   * - ss_cold
     - 6.2e-15 (7.7 sigma)
     - 9.4e-17 (8.2 sigma)
   * - ff_hot
     - 2.1e-30 (11.4 sigma)
     - 1.5e-73 (18.1 sigma)
   * - sf_hot
     - 7.1e-21 (9.3 sigma)
     - 5.0e-54 (15.4 sigma)
   * - fs_hot
     - 1.8e-26 (10.6 sigma)
     - 6.6e-64 (16.8 sigma)

The specification's stretch row asks for less than 1e-6 at both settings.
The model's discharge of the long replica group was found 12 to
58 ps slower than its block simulation in the first version, probably from
charge sharing in the 14-device stacks that the DC curves miss, which makes
the SPEED=0 figures optimistic; this was not measured again.  The curve
against supply at ss_cold is drawn below (the worst corner), from ``make
model CORNER=ss TEMP=-40`` at 1.08, 1.20 and 1.32 V on the sources of
commit f4f4bdb (model): 6.2e-15, 1.9e-21 and 5.3e-28 at SPEED=1 and 9.4e-17,
7.0e-57 and 1.3e-78 at SPEED=0.

.. image:: plots/failprob.png
   :width: 60%

A Monte Carlo of 200 fixed-seed samples of the readpath bench at ss_cold,
SPEED=1 (schematic slice, ``make montecarlo`` on the sources of commit
f4f4bdb) read every sample correctly, with a read margin of 560.9 mV mean
and 9.97 mV sigma, against the model's 558.5 mV and 10.88 mV at the same
point (``doc/montecarlo.rst``).

10. Area
--------

The drawn core (the 16 by 16 array, the replica column, the dummy rows
and the precharge row) measures 62.32 by 50.03 um, 3,118 um^2, and passes
the kit's DRC decks and LVS against its schematic (``signoff run
signoff/core.toml`` in the CI run of the sources of commit f4f4bdb).  The
bitcell measures 3.02 by 2.61 um, 7.88 um^2.  The routed ``lvr_ctrl`` has
94.3 um^2 of cells in a core of 179.6 um^2 (the flow of run B).  The rest
of the periphery, the clock driver and the latch row among it, is not
drawn.

.. image:: plots/lvr_core.png
   :width: 70%

11. Planted faults
------------------

Four faults are planted as patches applied to a copy of the project.
Each must make sign-off fail on the row given in the following table, and
run B caught each of them.

.. list-table::
   :header-rows: 1
   :widths: 26 40 20

   * - Fault
     - Slip
     - Caught by
   * - ``bitcell_wide_pullup``
     - both bitcell pull-ups drawn 1.50 um wide instead of 0.15 um
     - ``write_margin``
   * - ``replica_tap_select``
     - SPEED and its complement swapped on the two taps of ``lvr_replica``
     - ``model_access_slow``
   * - ``core_layout_missing_rbl_via``
     - the bitcell loses the Via1 from its read stack to RBL
     - LVS of ``lvr_core``
   * - ``ctrl_enable_reset``
     - ``we_l`` loses its asynchronous reset in ``lvr_ctrl``
     - ``logic_reset``

The write margin with wide pull-ups fell to 6.2 mV, and the swapped tap
select moved the model's access error at ss_cold to 19.4 %.
``model_access_slow`` is the locked ``model_access`` row at ss_cold
alone, so that the fault reruns one model bench and not five.

The self-checking logic bench around ``rtl/lvr_ctrl.sv`` and the
behavioural model of the macro found 0 mismatches in directed and
6,000 random cycles, and the reset test in Icarus found 0 unknown outputs
after reset (logic bench, run B).

12. What is not met
-------------------

One row is not met, and it stands in ``signoff/pending`` with its best
figure.

- Swing ratio (project row, the long tap's bitline swing at least 1.4
  times the short tap's): 1.003 to 1.026.  A nominal cell has discharged
  its bitline to 0 V by the SPEED=1 sampling edge, because the cell that
  only just reads at SPEED=1 still needs 800 to 980 mV of swing for the
  sense and register delay.  Three attempts are recorded in
  ``doc/failures.rst`` (entry 19).

The periphery is simulated as schematic with estimated wire loads, since
only the core and ``lvr_ctrl`` are drawn.  The crossing corners of
``doc/corners.rst`` were recorded on the first version and have not been
run on the latched input stage.
