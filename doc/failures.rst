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
that time, so ``RDEN`` stayed low in the block bench (``timing.sp`` run at tt,
schematic).  The pulse delay was changed to ``sg13g2_dlygate4sd3_1``, which
gives about 300 ps, and the LCLK pulse, which had the same form and measured
70 ps, was widened the same way.  At ss_cold the block bench then opened RDEN
0.83 ns after CLK and LCLK was 0.30 ns wide.
