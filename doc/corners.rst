.. ---------------------------------------------------------------------------
.. corners.rst    Crossing-corner runs outside CI
.. ---------------------------------------------------------------------------

Crossing corners
================

1. Runs
-------

The five locked corners run in CI.  The crossings below run outside CI by
``make corners``, on ``corners/crossing.toml``, which includes the sign-off
configuration and adds these corners.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 16

   * - Corner
     - Process
     - VDD
     - Temperature
     - Wire models
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - sf_cold
     - sf
     - 1.08 V
     - -40 C
     - typical
   * - ff_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs

The record below is from one ``make corners CORES=6`` run on 2026-12-25,
made before the write drivers and the LCLK driver were halved to bring the
power under its limit (``doc/failures.rst``, entry 22).  After that change
only farrow at ss_cold was run again outside CI (32 of 32 bits at both
settings), and the crossings were not repeated.  The runs were
``signoff sim`` of farrow, wake, readpath and holdsnm at the first four
corners with ``--samples 0``, then farrow at ff_wcs and ss_bcs.  The
macro benches simulate the extracted core with the schematic periphery,
and readpath and holdsnm are schematic block benches.  The wire models act
only in the periphery's own wires and in the readpath slice, since the
extracted core carries capacitance alone.

2. Read access and function
---------------------------

farrow read 32 of 32 bits at every crossing and both settings, with
``so_hold`` and ``rd_hold`` at 0.  The access times are given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14

   * - Corner
     - SPEED=1 (ns)
     - SPEED=0 (ns)
   * - ss_hot
     - 2.742
     - 3.122
   * - sf_cold
     - 2.247
     - 2.608
   * - ff_low
     - 1.695
     - 1.904
   * - ff_cold
     - 1.100
     - 1.230
   * - ff_wcs
     - 1.171
     - 1.298
   * - ss_bcs
     - 2.838
     - 3.311

3. Wake
-------

Every wake read returned the retained word, and every cell kept its data
(smallest split 1.08 V, or 1.32 V at ff_cold).  The figures are the worse of
the two wakes of each run.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 14 14

   * - Corner
     - SPEED
     - Wake (ns)
     - READY lead (ns)
     - Wordline max (V)
     - VDDP at the second release (V)
   * - ss_hot
     - 1 / 0
     - 10.70 / 11.09
     - 3.43 / 3.45
     - 0.025
     - 1.02 / 0.99
   * - sf_cold
     - 1 / 0
     - 10.16 / 10.53
     - 4.53
     - 0.041
     - 1.03 / 0.99
   * - ff_low
     - 1 / 0
     - 9.61 / 9.81
     - 4.76 / 4.75
     - 0.020 / 0.019
     - 0.66 / 0.64
   * - ff_cold
     - 1 / 0
     - 8.98 / 9.11
     - 5.92 / 5.91
     - 0.026 / 0.025
     - 1.12 / 1.08

4. Read path and bitcell
------------------------

Every readpath run read both bits, its registers changed once, and
precharge returned at least 82.6 ps after LCLK fell (ff_cold).  The margins
are nominal, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 12 12 12

   * - Corner
     - SPEED
     - Read margin (mV)
     - Held margin (mV)
     - Trip to close (ps)
     - Weakest read (share)
     - Hold SNM (mV)
   * - ss_hot
     - 1 / 0
     - 565 / 578
     - 520 / 517
     - 191 / 219
     - 0.619 / 0.437
     - 448
   * - sf_cold
     - 1 / 0
     - 596 / 607
     - 491 / 487
     - 161 / 188
     - 0.588 / 0.412
     - 469
   * - ff_low
     - 1 / 0
     - 561 / 586
     - 508 / 506
     - 124 / 138
     - 0.578 / 0.444
     - 388
   * - ff_cold
     - 1 / 0
     - 680 / 707
     - 634 / 631
     - 81 / 89
     - 0.581 / 0.445
     - 499

Every project row of these benches was met at the crossings except
``swing_ratio``, which was 1.010 to 1.024 against its 1.4, as at the locked
corners (``signoff/pending``), so ``make corners`` ended with an error.  No
block stopped working or missed a specification row at a crossing, so no
case was added.
