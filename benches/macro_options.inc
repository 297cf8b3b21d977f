* ----------------------------------------------------------------------------
* macro_options.inc    Solver tolerance of the whole-macro benches
* ----------------------------------------------------------------------------
* The whole-macro runs take a relative tolerance of 2e-4 in place of the
* 1e-4 that the block benches keep.  farrow at ss_cold, SPEED=1, took 196 s
* in place of 234 s and gave 2.147 ns of access in place of 2.144 ns.  At
* 5e-4 and above, and with a looser truncation-error tolerance, some runs
* stopped on a time step too small (doc/failures.rst).
.options reltol=2e-4
