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
chip.  Both ports sample on the rising edge of CLK.  A write and a read to
different rows can share a cycle.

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
serves low supply and fast-corner leakage.

A staged PMOS header gates the periphery supply VDDP while the array keeps
its data on VDD.  Wordline clamps and output isolation are held by VDD, and
a set-only latch on VDD gives READY once VDDP is up and the replica bitline
is precharged.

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
     - rising edge samples both ports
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
     - read data, held until the next read, 0 while isolated
   * - READY
     - out
     - VDD
     - 1 once the periphery is powered and reset

3. Use contract
---------------

The sequencer must keep to the following rules.

- A read and a write in the same cycle target different rows.  A same-row
  collision is unspecified.
- Inputs change after the rising CLK edge, as from registers on the same
  clock.  SPEED changes only in an idle cycle.
- SLEEP rises only within 1 ns after a rising CLK edge at which RE and WE
  were low, so the last access has closed its write window and its RD is
  valid.
- SLEEP may fall at any time, but at least t_WU = 8 ns before the rising
  CLK edge that registers the first access.  RE and WE may rise together
  with SLEEP's fall, without sampling READY, and READY is high at least
  0.5 ns before that edge at every corner.  At 50 MHz and SPEED=0 SLEEP is
  released after the falling edge before the first access, because a
  release one whole period earlier makes wake 20 ns plus the access time.
- RE and WE are low at every rising CLK edge while READY is low, other than
  the edge that the release rule allows.
- SLEEP is high while VDD ramps up at power-on and falls only once VDD is
  within its range.  Only SLEEP clears the PWROK latch, so this is what
  resets the periphery at first power-up.

4. Timing
---------

The figures of this datasheet come from one whole sign-off run of both
configurations, ``signoff run signoff/lavregbank.toml`` and ``signoff run
signoff/core.toml``, on commit b562de4 on 2026-12-26 (run A), unless a
section names another run.  Every macro bench of run A simulates the
extracted core (capacitance only) with the periphery as schematic and the
routed ``lvr_ctrl`` with its extracted wire capacitance.  signoff's own
tables label these figures "on the schematic", while its report lists every
block but ``lvr_core`` as simulated without a layout.

Read access is taken from the CLK pin to the latest RD bit of a read of the
farthest row, with rows 1 to 14 preloaded so that half of the columns see
every unselected read stack leaking.  The clock is 100 MHz at SPEED=1 and
50 MHz at SPEED=0.  The following table gives the access time at the five
locked corners (farrow, run A, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 14

   * - Corner
     - Process, supply, temperature
     - SPEED=1 (ns)
     - SPEED=0 (ns)
   * - tt
     - tt, 1.20 V, 27 C
     - 1.87
     - 2.08
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs wires
     - 3.13
     - 3.60
   * - ff_hot
     - ff, 1.32 V, 85 C, bcs wires
     - 1.31
     - 1.44
   * - sf_hot
     - sf, 1.08 V, 85 C
     - 2.38
     - 2.67
   * - fs_hot
     - fs, 1.08 V, 85 C
     - 2.41
     - 2.67

The specification allows 4 ns at SPEED=1 and 9 ns at SPEED=0.  The access
time includes the clock tree of the input registers, about 0.2 ns at tt.
farrow also read 32 of 32 bits at every corner and both settings, and the
sense outputs and RD held their values across the sampling edge and the
following idle edge.

.. image:: plots/access.png
   :width: 60%

The read path model predicts the SPEED=1 access time from block simulations
at the same corner, and the ``model`` bench sets it beside a 22.5 ns
transistor run of the whole macro with the extracted core.  The following
table gives both (run A).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 14

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Error (%)
   * - tt
     - 1.855
     - 1.868
     - 0.73
   * - ss_cold
     - 3.072
     - 3.123
     - 1.62
   * - ff_hot
     - 1.309
     - 1.311
     - 0.19
   * - sf_hot
     - 2.369
     - 2.377
     - 0.33
   * - fs_hot
     - 2.369
     - 2.398
     - 1.20

The specification allows an error of 10 %.  The model's access time is the
sum of four pieces, each from a block simulation at the corner: CLK to the
replica wordline, the replica bitline's discharge to the detector trip
(integrated from the replica group's current against voltage and the
extracted bitline capacitance), the detector trip to LCLK, and LCLK to RD.

The input registers of ``lvr_ctrl`` are timed by the kit's stock OpenROAD
flow at its slow and fast libraries with a 5 % derate, a 10 ns clock and
inputs changing between 0.5 ns and 3.0 ns after CLK.  The following table
gives the worst slack after routing (``flow`` bench, run A).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16

   * - Library
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.628
     - 0.110
   * - fast
     - 1.076
     - 0.167

Detailed routing left 0 violations.  The routed block has 27
flip-flops, a clock tree of five buffers and one dummy load, and 25 tie
cells.

5. Power
--------

Power is measured at tt with SPEED=1 and 100 MHz, reading and writing in
every cycle, as the VDD charge over eight cycles (power bench, run A,
extracted core).  With every written and every read bit toggling in every
cycle and every address bit toggling, the macro takes 0.435 mW, and
with pseudo-random rows and data 0.367 mW.  The specification allows
0.4 mW, so the worst-data figure misses its limit (section 12).

A copy of the macro with a zero-volt source in each block's supply split
the worst-data power as follows (a working copy of the power bench at tt,
not kept).

.. list-table::
   :header-rows: 1
   :widths: 40 14

   * - Block
     - Power (mW)
   * - Input registers with their clock tree (``lvr_ctrl``)
     - 0.152
   * - Write drivers
     - 0.085
   * - Read and write timing (``lvr_timing``)
     - 0.052
   * - Precharge row and sense
     - 0.043
   * - Decoders
     - 0.039
   * - Output stages on VDD
     - 0.030
   * - Output registers
     - 0.015
   * - Replica
     - 0.013
   * - Array
     - 0.006

6. Retention
------------

With SLEEP high the header gates VDDP and the array keeps its data on
VDD.  At ff_hot (1.32 V, 85 C) the macro draws 1.15 uA from VDD
(retention bench, run A, extracted core), against the specification's
6 uA.  The bench starts from an operating point with each cell's state set
and fails if ngspice falls back to a transient operating point.  The three
checked cells held a split of 1.32 V, and the bitcell's hold
static noise margin is 399 mV at the worse of ff_hot and fs_hot
(holdsnm bench, schematic).

7. Wake
-------

Wake is taken from SLEEP's fall to the first correct RD of retained
data, with SLEEP released t_WU = 8 ns before the edge that registers the
first read, at each setting with its own clock.  The bench sleeps and wakes
twice and prints the worse wake.  The following table gives it at every
corner (wake bench, run A, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14

   * - Corner
     - SPEED=1 (ns)
     - SPEED=0 (ns)
   * - tt
     - 9.69
     - 9.89
   * - ss_cold
     - 10.95
     - 11.42
   * - ff_hot
     - 9.12
     - 9.25
   * - sf_hot
     - 10.20
     - 10.49
   * - fs_hot
     - 10.22
     - 10.48

The specification allows 20 ns.  READY rose at least 3.64 ns
before the first read edge, no wordline rose above 0.041 V while
VDDP ramped, and every cell kept a split of at least 1.08 V.

8. Write margin
---------------

The write margin is the supply less the write wordline voltage at which
the cell flips, driven by its write driver through its bitline load.  At
ss_cold, over 40 fixed-seed mismatch samples, the mean less 3 sigma is
266.0 mV (writemargin bench, run A, schematic), against the
specification's 100 mV.

9. Read failure probability
---------------------------

The model's parameters come from block simulations around the extracted
core at each corner.  The following table gives the trips, the replica
groups' current as a share of a cell's at full bitline voltage, and the
current sigmas from 100 fixed-seed copies of each device group (model
bench, run A).

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 14 26

   * - Corner
     - Sense / detector trip (mV)
     - Short group
     - Long group
     - Sigma of cell / short / long (%)
   * - tt
     - 648 / 648
     - 0.767
     - 0.438
     - 3.09 / 1.12 / 0.84
   * - ss_cold
     - 564 / 564
     - 0.752
     - 0.428
     - 4.56 / 1.57 / 1.18
   * - ff_hot
     - 729 / 729
     - 0.764
     - 0.436
     - 2.33 / 0.88 / 0.66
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
temperature, and the margin in sigma (failprob bench, run A, model).  A
16-bit word fails at most 16 times as often.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22

   * - Corner
     - SPEED=1
     - SPEED=0
   * - tt
     - 8.2e-23 (9.8 sigma)
     - 8.5e-54 (15.4 sigma)
   * - ss_cold
     - 4.2e-16 (8.0 sigma)
     - 4.6e-39 (13.0 sigma)
   * - ff_hot
     - 1.3e-32 (11.8 sigma)
     - 1.5e-75 (18.4 sigma)
   * - sf_hot
     - 3.4e-22 (9.6 sigma)
     - 2.5e-55 (15.6 sigma)
   * - fs_hot
     - 6.7e-30 (11.3 sigma)
     - 6.6e-68 (17.4 sigma)

The specification's stretch row asks for less than 1e-6 at both settings.
The model's discharge of the long replica group is 12 to 58 ps slower than
its block simulation, probably from charge sharing in the 14-device stacks
that the DC curves miss.  That makes the SPEED=0 sampling edge late in the
model, so the SPEED=0 figures are optimistic.  The SPEED=1 figures and the
access time do not use the long group.
The curve against supply at ss_cold is drawn below (the worst corner), from
the failprob run at 1.08, 1.20 and 1.32 V.

.. image:: plots/failprob.png
   :width: 60%

A Monte Carlo of 200 fixed-seed samples of the readpath bench at ss_cold,
SPEED=1 (schematic slice) read every sample correctly, with a read margin
of 560.7 mV mean and 8.52 mV sigma, against the model's 558.5 mV and
10.88 mV at the same point (``doc/montecarlo.rst``).

10. Area
--------

The drawn core (the 16 by 16 array, the replica column, the dummy rows
and the precharge row) measures 62.32 by 50.03 um, 3,118 um^2, and passes
the kit's DRC decks and LVS against its schematic (``signoff run
signoff/core.toml``, run A).  The bitcell measures 3.02 by 2.61 um,
7.88 um^2.  The routed ``lvr_ctrl`` has 1,555 um^2 of cells in a core of
3,456 um^2 (the flow of run A).  The rest of the periphery is not drawn.

.. image:: plots/lvr_core.png
   :width: 70%

11. Planted faults
------------------

Four faults are planted as patches applied to a copy of the project.
Each must make sign-off fail on the row given in the following table, and
run A caught each of them.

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
     - ``model_access``
   * - ``core_layout_missing_rbl_via``
     - the bitcell loses the Via1 from its read stack to RBL
     - LVS of ``lvr_core``
   * - ``ctrl_enable_reset``
     - ``we_q`` loses its asynchronous reset in ``lvr_ctrl``
     - ``logic_reset``

The swapped tap select moved the model's access error to 13.5 % at
ss_cold and 10.1 % at sf_hot, past the 10 % limit, and to 9.98 % at
fs_hot, 9.6 % at tt and 8.1 % at ff_hot, within it, so the fault is
caught at two of the five corners.

The self-checking logic bench around ``rtl/lvr_ctrl.sv`` and the
behavioural model of the macro found 0 mismatches in directed and
6,000 random cycles, and the reset test in Icarus found
0 unknown outputs after reset (logic bench, run A).

12. What is not met
-------------------

Two rows are not met, and both stand in ``signoff/pending`` with their
best figures.

- Power (specification row, at most 0.4 mW): 0.435 mW with worst data at
  tt.  The routed clock tree of the input registers, which the benches now
  simulate inside the macro, adds about 0.036 mW, and the 27 flip-flops of
  the kit take about 0.12 mW with worst data.  Three attempts are recorded
  in ``doc/failures.rst`` (entry 30).  Meeting the row needs cheaper input
  registers or less write bitline capacitance.
- Swing ratio (project row, the long tap's bitline swing at least 1.4
  times the short tap's): 1.003 to 1.028.  A nominal cell has discharged
  its bitline to 0 V by the SPEED=1 sampling edge, because the cell that
  only just reads at SPEED=1 still needs 920 to 950 mV of swing for the
  sense and register delay.  Three attempts are recorded in
  ``doc/failures.rst`` (entry 19).

The whole sign-off run takes about 60 minutes on eight cores, twice the
specification's aim of 30 minutes.  The periphery is simulated as schematic
with estimated wire loads, since
only the core and ``lvr_ctrl`` are drawn, and the crossing corners of
``doc/corners.rst`` were recorded before the write drivers were halved and
before the routed ``lvr_ctrl`` came in.
