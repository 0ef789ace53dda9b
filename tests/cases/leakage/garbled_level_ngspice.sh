#!/bin/sh
# Stands in for ngspice in the leakage check's test. It prints the leakage of
# latch_stored_one.lib's least state whole and Q's level joined to a letter,
# which the check must refuse.
printf 'leakage_nw = 4.3578e-03\nv(q) = 1.8x\n'
exit 0
