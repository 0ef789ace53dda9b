#!/bin/sh
# Stands in for ngspice in the setup check's test. It prints Q's end level of
# the run at the setup value in two writes with a model warning on standard
# error between them, where ngspice's output, written in 4096-byte blocks,
# can be cut; the run short of the setup ends low.
printf 'end_value = 1'
printf '\nWarning: Eta0 = -0.0286127 is negative.\n' >&2
printf '.790000e+00\nend_short = 2.100000e-03\n'
exit 0
