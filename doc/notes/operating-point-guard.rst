Operating point of the chain benches
====================================

A failed operating point once gave an ENC of 2240 e (attempt 5 of the ENC
note), and nothing but the ENC tool's gain check would have caught it. A
fixed check of the CSA input against its reference cannot serve instead,
because the input pair's gate current through Rf puts the CSA output 7.8 mV
off at ff and 85 C in a good circuit.

Cause
-----

ngspice falls back on a transient from zero (optran, 10 us by default) when
Newton iteration, gmin stepping and source stepping all fail, and prints
only notes. The reference filter of the bias cell settles in about 3 ms, so
such a start is far from idle. The run ends without an error and every
figure of the bench is printed.

Guard
-----

Every chain bench sources ``benches/fixtures/op_hold.ngs`` before each
transient and ``op_check.ngs`` after it, and ``op_report.ngs`` at the end.
The hold runs ``op`` on the same deck with optran deselected, so an operating
point that the three solvers cannot find fails there. The check compares the
transient's first point with it on the CSA input (in), the CSA output
(csa_out) and both channel outputs. The report prints ``op_step_mv``, the
largest difference over every transient of the deck. ngspice can read a
control script through the ``source`` command, found on the project's source
path, but cannot include a .control block into another, hence the three
scripts.

The figure is withheld, and the row is then not measured, when an operating
point fails (``sim_status``), when a node is missing or when the current plot
is not a transient. A failed ``meas`` or ``let`` keeps its old value in
ngspice, so every value the check uses is cleared before each hold. The
benches with a row are enc_a, enc_b, pulse_a, pulse_b, linearity_a,
linearity_b, function, window, power, baseline, delay, pileup, sar_sampling
and supply. The supply bench has only ac runs, so it gets a transient of two
1 ns steps in each range for its first point.

Check of the guard
------------------

The power deck at tt, range A, negative charge (the guard of commit dcf96d5
on the circuit of commit aab185d, CSA core extracted) was run by hand in a
copy, once as committed and three times with the deck or the fixtures
altered. In the last case the transient's own operating point skipped the
three solvers and came from optran alone.

====================================================== ================ =============
Case                                                   power_mw         op_step_mv
====================================================== ================ =============
as committed                                           3.922            0.00014
op with every solver off                               3.922            withheld
CSA input not saved                                    3.922            withheld
transient started by optran alone, op as committed     2.557            340.8
====================================================== ================ =============

The last case is the failure this guard is for. Its power reads as a pass,
and the step of 341 mV on the chain fails the guard's row. A good circuit
gives steps of under 1 uV, because the transient's own operating point is the
same solution as the op run's.

Planted polarity decode fault
-----------------------------

The planted fault that feeds pp from the pol pin selects both polarity paths
at once. Its circuit has no operating point that Newton iteration, gmin
stepping or source stepping find, on the circuit before the power cut (commit
90d7ce1) as well as after it, so the function bench now stops at the guard's
op with an error (``signoff run`` on commit 9ed72c2). Before the guard,
ngspice fell back on a short transient from zero and the bench printed 0 modes
from a state that was no operating point, which the sign-off counted as the
catch. The sign-off counts an aborted run as no catch, so the fault is listed
in signoff/pending. The guard is kept as it is, because a circuit with no
operating point must not give figures.
