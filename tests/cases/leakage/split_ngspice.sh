#!/bin/sh
# Stands in for ngspice in the leakage check's test. It prints the leakage of
# latch_stored_one.lib's least state in two writes with a model warning on
# standard error between them, where ngspice's output, written in 4096-byte
# blocks, can be cut; Q at its stored level follows.
printf 'leakage_nw = 4.3'
printf '\nWarning: Eta0 = -0.0286127 is negative.\n' >&2
printf '578e-03\nv(q) = 1.800000e+00\n'
exit 0
