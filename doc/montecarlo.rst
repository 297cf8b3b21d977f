Read-path Monte Carlo
=====================

1. Comparison
-------------

The readpath bench was run with 200 fixed-seed mismatch samples at
ss_cold, SPEED=1, and its read margin (sense trip less the discharging
far-column bitline at the output register's sampling edge) is set beside
the model's mean and sigma of the same margin, integrated over its normal
variables at the same corner and supply.  The readpath bench simulates the
schematic slice with estimated wires, while the model takes its parameters
from block simulations around the extracted core.  A sample fails when its
output registers do not hold the read 1 and the held 0.

The following table gives both.

==========================  ============  ============
Figure                      Monte Carlo   Model
==========================  ============  ============
Read margin mean (mV)       560.9         558.5       
Read margin sigma (mV)      9.97          10.88       
Read margin minimum (mV)    533.4         525.9       
Failed reads                0             1.24e-12    
==========================  ============  ============

The model's minimum is its mean less 3 sigma, and its failed reads are
200 times its failure probability per bit read (6.18e-15).

2. Commands
-----------

The record was made by ``make montecarlo``, which ran::

    signoff sim signoff/lavregbank.toml readpath --corner ss_cold --samples 200 --at speed=1 -j 3 --out build/signoff-model/montecarlo
    signoff sim signoff/lavregbank.toml failprob --corner ss_cold --at vdd=1.08 --out build/signoff-model/montecarlo-model
    python3 -m model.montecarlo build/signoff-model/montecarlo/spec/readpath build/signoff-model/montecarlo-model/spec/failprob/ss_cold_vdd_1.08/command.log --out doc/montecarlo.rst --corner ss_cold
