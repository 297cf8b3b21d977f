.. ---------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and how each is covered
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reading and calculation, and a
second reading of the plan and the specification added cases S1 to S3.  The
table below keeps each fault with its failing case, its severity, the fix
taken into the design and the test or run that covers it.  Where the part
that a finding concerns is not built yet, the step that brings it is named and
the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Precharge restored a discharged bitline while the output latch was
       still transparent; at ff_hot a restore takes about 45 ps, under the
       LCLK width.
     - fatal
     - ``lvr_timing`` releases precharge from a second delayed copy of TAP,
       after LCLK has fallen.  The read window is set by a pulse from the
       delayed clock edge, never by the clock level.
     - Project row ``so_hold`` (farrow, every corner, both settings):
       SO must hold its read value from LCLK rise to LCLK fall plus 50 ps.
       Also ``farrow_corners`` and ``pattern_typical``.
   * - R2
     - PWROK followed the replica bitline, which falls on every read, so a
       read could reset the periphery and raise CLAMP and ISO.
     - fatal
     - PWROK is a set-only latch on VDD in ``lvr_header``, set by VDDP good,
       RRBL high and the main stage on, and cleared only by SLEEP.
     - Project rows ``ready_held_pattern`` and ``ready_held_power``
       (READY never falls during pattern and power), and ``wake``.
   * - R3
     - Trip points of sg13_lv inverters cannot be placed far apart, so taps
       set by trip points give almost no margin at ss_cold.
     - fatal
     - The detector is a copy of the sense inverter, and the taps are two
       replica discharge groups of cell-size devices (3 stacks of 8 and of
       14) at 0.75 and 0.43 of a cell's read current.
     - Group ratios from the DC bench ``replica_ratio`` at the five
       corners, on the schematic (figures beside the groups in
       ``scripts/gen_core.py``); readpath prints the sense trip at every
       corner; ``farrow_corners`` at all five corners in CI.  The ``model``
       bench prints the sense and detector trips and both groups'
       current ratios at every corner in CI (``doc/datasheet.rst``,
       section 9).
   * - R4
     - The replica had a single read stack, a light wordline and an
       unextracted bitline, so the claimed margin was 2.7 to 3.5 sigma and
       the model would have passed the failure-probability row falsely.
     - serious
     - Replica groups with at most half a cell's sigma (1.5 % and 1.2 %
       against 4.7 % for a cell at ss_cold, project rows
       ``replica_spread_short`` and ``replica_spread_long``), a replica
       wordline through a copy of the decoder's whole enable path over a
       dummy row of 16 read-access gates, and the replica column generated,
       drawn and extracted with the core.
     - ``model_access`` at every corner (the model carries the replica's
       own mismatch, the trip mismatch of sense and detector and the
       wordline skew); ``failprob`` prints the failure probability and the
       margin in sigma at 1.08 V at every corner and both settings; a
       Monte Carlo of 200 fixed-seed readpath samples at ss_cold, SPEED=1,
       beside the model's figure (``doc/montecarlo.rst``).
   * - R5
     - With SLEEP asynchronous the worst release phase made wake about 20 ns.
     - fatal
     - SLEEP is synchronous in the use contract.  READY targets 6 ns.
     - ``wake`` at every corner, releasing 0.3 ns and 1 ns after a CLK
       source edge and printing the worse.
   * - R6
     - A write in the last cycle before SLEEP was clamped before its
       wordline rose.
     - fatal
     - SLEEP rises only after an edge at which RE and WE were low.
     - ``wake`` writes the inverse word to row 14 in the last access before
       sleeping, beside the first wake's read of row 15, and reads row 14
       first after the second wake.
   * - R7
     - The slowest read path (slow, 1.08 V, 85 C) was outside the locked
       corners.
     - serious
     - sf_hot is locked; ss 1.08 V 85 C and three more crossings are runs
       outside CI.
     - ``make corners``: farrow, wake, readpath and holdsnm at ss 1.08 V
       85 C, sf 1.08 V -40 C, ff 1.08 V 85 C and ff 1.32 V -40 C, and
       farrow with ff transistors and wcs wires and with ss transistors and
       bcs wires, recorded in ``doc/corners.rst``.
   * - R8
     - The checkerboard in one run, and CI as planned, took far longer than
       the run limits.
     - serious
     - pattern runs as two halves in parallel.  farrow, pattern and power
       start awake, with the PWROK latch set by ``.ic``; farrow is four
       edges long; the model's whole-macro access run is one read of 11 ns;
       the step is left to the truncation error up to 1 ns, and the
       whole-macro benches take a relative tolerance of 2e-4.
     - The CPU time of a full-macro run and the CI wall time are recorded in
       the README (section Simulation cost).
   * - R9
     - The access budget was about half of what the kit's cells give.
     - serious
     - Budget restated at 2.0 ns (tt) and 3.1 ns (slow).
     - ``access_speed1`` and ``access_speed0`` at every corner.
   * - R10
     - Retention averaged over a short transient misses most of the
       header's off current while VDDP drains over microseconds.
     - serious
     - retention starts from an operating point with the cells held by
       ``.ic``, checks that three cells still hold the checkerboard at the
       end (project row ``retention_held``), and fails if ngspice fell back
       to a transient operating point.
     - ``retention`` at ff_hot with ``benches/oplog.py``.
   * - R11
     - The register and sense power lines were low by 1.5 to 1.7 times.
     - minor
     - Budget restated at 0.34 mW; data registers carry no reset.
     - ``power`` at tt.
   * - S1
     - A routed clock tree delays the registers but not ``lvr_timing``, so a
       window can open on the previous cycle's row.
     - serious
     - First fixed by clocking ``lvr_timing`` from the routed clock leaf
       of ``re_q`` and ``we_q``.  The latched input stage (section 3) has
       no clock tree: ``lvr_clock`` drives every latch, and CKE, the window
       edge, rises after the enable latches have closed.  Every transistor
       bench simulates the routed ``lvr_ctrl`` with its extracted wire
       capacitance (``scripts/routed_netlist.py``).
     - Every macro bench in CI, and the rows of H2 in section 3.
   * - S2
     - VDD rising with SLEEP low could leave PWROK set with no reset, and
       precharge never returning.
     - serious
     - The use contract requires SLEEP high from before VDD rises until VDD
       is valid.  With SLEEP high the PWROK latch is held clear.
     - The header block bench (``benches/header_block.sp``, schematic, run
       by hand at the five corners, outside CI) ramps VDD from 0 with SLEEP
       high; PWROK peaks at 0.10 to 0.16 V while VDD is below 0.65 V and
       then stays at 0 until SLEEP falls.  The macro bench ``powerup`` ramps VDD
       and the driver supply from 0 V in 20 ns with SLEEP high, wakes,
       writes two rows and reads them back; project rows ``powerup_reads``,
       ``powerup_ready_early`` and ``powerup_ready_margin`` at tt.
   * - S3
     - A sequencer that waits for READY before raising RE misses the 20 ns
       wake limit.
     - serious
     - The use contract allows RE to rise with SLEEP's fall, without
       sampling READY, for a read at the next edge.
     - ``wake`` raises RE with SLEEP's fall, and the project row
       ``ready_before_read`` requires READY 0.5 ns before that edge.

2. Review of the first cut
--------------------------

The landed first cut was read again, with its netlists, benches and farrow
waveforms at the five locked corners, and with short runs of its own.  The
findings below were fixed in this step, and no requirement was eased.
Figures are from ``signoff sim`` runs of the named bench on the schematic
blocks, with the core extracted where the bench is a macro bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At SPEED=0 and 50 MHz, a release within 1 ns after an edge makes
       wake 20 ns less the release delay plus the access time, over 20 ns
       at every corner.
     - serious
     - SLEEP may fall at any time, at least t_WU = 8 ns before the edge
       that registers the first access (README, use contract).  The wake
       bench releases SLEEP t_WU before the read edge at both settings,
       each at its own clock (10 ns and 20 ns).
     - Locked row ``wake`` and project rows ``ready_before_read`` and
       ``wake_release_lead`` (t_WU at the pins at most 8 ns) at every
       corner and both settings.
   * - F2
     - A chain of standard-cell delays after the detector, not the
       replica, set the read margin, and the replica wordline led a far
       row by about 0.1 ns.
     - serious
     - The replica wordline passes a copy of the decoder's enable
       inverters and a NAND3 with the enable in the same place.  TAP is
       the detector output, and LCLK, two hand-sized gates later, is the
       sampling edge of master-slave output registers, so RD changes once.
       The trip-to-close delay (91 to 238 ps) is written in
       ``lvr_timing``.  The groups are 3 stacks of 8 and 3 of 14 (0.75 and
       0.43 of a cell).  The model adds the trip-to-LCLK delay from its own
       block run at each corner.  The long tap's 1.4 times swing is not met
       (see ``signoff/pending``, row ``swing_ratio``).
     - readpath: ``read_margin``, ``held_margin`` (40 samples at ss_cold
       and fs_hot, nominal elsewhere), ``weakest_read_speed1``,
       ``weakest_read_speed0``, ``weakest_read_ratio``, ``wordline_skew``,
       ``readpath_rd_once``, ``precharge_after_lclk``; replica_ratio:
       group spread at most half a cell's.  SPEED=1 access at ss_cold on
       farrow went from 2.93 to 2.72 ns (schematic).
   * - F3
     - The wake bench could not see a wordline rising while VDDP ramps,
       checked only row 15, and slept too briefly.
     - minor
     - Every row is preloaded, the highest RWL and WWL between SLEEP's fall
       and READY are printed, every cell's split is checked at the end, and
       the second sleep lets VDDP fall below the VDDP detector's trip at
       ff_hot (1 us since the latched input stage, whose periphery leaks
       less).
     - Project rows ``wake_wordlines`` (at most 0.2 V) and ``wake_cells``
       (at least 0.9 V) at every corner and both settings.
   * - F4
     - farrow never set the worst leakage pattern.
     - minor
     - Rows 1 to 14 hold 0x00FF, so columns 0 to 7 have every unselected
       read stack leaking and columns 8 to 15 none, and the run ends with
       an idle edge.
     - farrow at every corner and both settings, project row ``rd_hold``.
   * - F5
     - retention checked three cells 20 ns after the operating point, so
       a cell unstable in DC but slow to flip would pass.
     - minor
     - DC butterfly of the bitcell with the wordlines low, both lobes from
       one cell so that a mismatch sample is one cell.
     - holdsnm, project row ``hold_snm`` (at least 200 mV) at ff_hot and
       fs_hot.
   * - F6
     - CI ran two simulations side by side on eight cores and took
       58 minutes.
     - serious
     - ``make test`` runs every configuration with one simulation on each
       core.
     - CI's printed wall time, recorded in the README.
   * - F7
     - ``make tables`` measured FO4 behind one shaping stage fed by a 50 ps
       edge, 24 % above the kit's Liberty.
     - minor
     - Two FO4 shaping stages, whose side loads drive four inputs of their
       own, and the Liberty figure printed beside the measured one.
     - ``make tables``: 69.9 ps measured, 61.4 ps from the typical Liberty
       for sg13g2_inv_1 at tt (doc/failures.rst, entry 12).
   * - F8
     - The plan had the project measure LU.b and the wide-metal spacing
       itself.
     - plan
     - Dropped.  The kit's main and extra decks run in signoff's drc.
     - drc of ``lvr_core`` in ``signoff/core.toml``.
   * - F9
     - Cells that no ``.ic`` set started at their trip point and fell to 0,
       so the power bench read 0000 from most rows and left out most of the
       read energy.
     - serious
     - Every bench that reads preloads every row.  The power figure comes
       from the worst data: every written and every read bit toggling each
       cycle, with the random traffic printed beside it.
     - Locked row ``power`` at tt (``power.p_total_mw``; random traffic as
       ``power.p_random_mw``).

3. Review of the landed macro and of the latched input stage
------------------------------------------------------------

The findings below come from a reading of the landed macro and of the plan
of its latched input stage (lavregbank design review, "Review of the landed
macro and of the latched input stage").  Each was fixed with the latched
input stage, and no requirement was eased.  Figures are from ``signoff run`` of
``signoff/lavregbank.toml`` (run B, extracted core, periphery as
schematic) on commit f4f4bdb unless a block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Power at tt, 100 MHz, worst data was 0.435 mW against 0.4 mW, and
       kit latches in place of the flip-flops would save only about
       0.04 mW.
     - serious
     - A row of hand-written latches (``lvr_latch``) on one clock pair from
       ``lvr_clock`` for the address and data, the enables and SPEED in
       three kit latches of ``lvr_ctrl`` on the same clock, and the write
       pulse from long-channel inverters with no kit delay cells.
     - Locked row ``power`` at tt: 0.289 mW with worst data
       (0.257 mW random).  ``make power-split`` gives the split by
       block (datasheet, section 5).  The latchrow bench (schematic, tt)
       gives 46.4 uW for the whole input stage with every D toggling,
       1.5 uW per hand-written latch against 4.0 uW for sg13g2_dllrq_1.
   * - G2
     - The 0.5 ns input hold of the use contract cannot be met by a
       sequencer register of kit flip-flops without hold buffers.
     - serious
     - The latch clock has a small insertion delay (CKL 70 to 164 ps after
       the CLK pin), and t_H is 0.09, 0.15 and 0.25 ns at the fast,
       typical and slow corners, 0.03 ns below the kit flip-flop's
       clock-to-Q.  Every macro bench changes its inputs t_H after each
       edge (``benches/contract.inc``).
     - Every macro bench at every corner.  latchrow (schematic, five
       corners, ``make blocks``): the hold time is at most 0.013 ns after
       the CLK pin for the hand-written row and 0.080 ns for the kit
       latch, against t_H of 0.09 to 0.25 ns.  t_S is not yet published, since no run has
       been made at that edge.
   * - G3
     - The flow required ``lvr_ctrl``'s outputs 1.5 ns after an ideal
       clock edge, so its slack never checked the race between the address
       and the window enable.
     - moderate
     - ``flow/constraint.sdc`` times the latches against the pins'
       t_S and t_H with the clock driver's insertion as a source latency,
       and requires re_l, we_l and speed_l settled before the rising edge
       less the window set-up.
     - Locked flow rows: setup and hold slack 0.077 / 0.143 ns
       slow and 0.320 / 0.073 ns fast, 0 route violations.  The
       crossing corners have not been run on the new input stage, so
       ``doc/corners.rst`` still records the first version.
   * - G4
     - From wake until the first read RD followed a slave powered up at
       random.
     - minor
     - The slave of each output register is set to read 0 while PWROK is
       low, and RD is driven by the isolation NOR on VDD.
     - Project row ``wake_rd_cleared`` (no RD bit high from a SLEEP fall
       to the first read edge) at every corner and both settings.
   * - G5
     - With latches, a write window open until CLK falls lets the next
       cycle's WA and WD reach an open wordline.
     - fatal
     - WPULSE is set by the clock edge and cleared by its own long-channel
       delay, so the write wordline closes long before CLK falls; the read
       window closes at TAP.
     - ``pattern_typical`` and ``farrow_corners``.  writepulse
       (schematic, five corners): the far write wordline falls at most
       1.44 ns after CKE (ss_cold), and the far cell flips at least 420 ps
       before it.  No run with CLK high for only t_CH has been made yet.
   * - H1
     - A latch with its pin on a transmission gate back-powers a gated
       VDDP from any input held high.
     - serious
     - Every input pin drives gates only (clocked-inverter input of
       ``lvr_latch``, the input inverter of the kit latch, one inverter in
       ``lvr_clock``).
     - Locked row ``retention`` at ff_hot with every input pin high and
       the pin current counted: 1.10 uA, of which 1.8 nA into the
       pins.  ``wake`` starts asleep with every input pin high at every
       corner and both settings.
   * - H2
     - With the enables behind the flow's clock tree, WE rising just after
       an idle edge reached we_l while the set pulse was high and opened a
       write at an idle edge.
     - serious
     - RE, WE and SPEED are latched on CKL with no clock tree of their own,
       and CKE, the window edge, rises two gates after CKL, 7 to 12 ps
       after the kit latch has closed.
     - Project rows ``idle_edge_wordlines`` (at most 0.2 V, 0.023 V)
       and ``idle_edge_rd_hold`` (0) at ff_hot and ss_cold: RE and WE
       rise t_H after an idle edge with a new row and data.
   * - H3
     - The long-channel write delay grows 17 to 37 % from ss_cold to the
       hot corners, so a t_CH taken at ss_cold alone can be short.
     - minor
     - The write delay uses L = 0.6 um inverters, whose pulse is widest
       at ss_cold (0.749 ns) and 0.72 ns at sf_hot (writepulse,
       schematic).
     - Not covered yet.  The runs with CLK high for only t_CH, at the
       corner where each window binds, come with the timing contract's
       runs and have not been made.
   * - H4
     - The contract had no minimum period.
     - minor
     - t_CYC per corner and setting goes into the use contract.
     - Not covered yet.  The run at the minimum period comes with the
       timing contract's runs and has not been made.
   * - H5
     - The first access budget put CLK to the window edge at 0.20 ns and
       LCLK to RD at 0.20 ns at tt, where the first version took 0.41 and
       0.30 ns.
     - minor
     - Budget restated at 1.28 ns at tt and 2.19 ns at ss_cold for SPEED=1.
       LCLK drives RD through the slave gate and the isolation NOR alone.
     - Locked rows ``access_speed1`` and ``access_speed0`` at every corner:
       SPEED=1 1.25 ns at tt and 2.15 ns at ss_cold.
   * - H6
     - t_H named no CLK edge; a slower edge delays CKL and needs a longer
       hold at the fast corner.
     - moderate
     - The use contract names the CLK edge for t_H.
     - latchrow, five corners, CLK as named.  No slower-edge run.
