#!/bin/sh
# Stands in for ngspice in the ngspice runner's test. It prints the measure
# q_leak in two writes with a model warning on standard error between them,
# where ngspice's output, written in 4096-byte blocks, can be cut. With
# TAVEL_SPLIT_ERROR set it also prints an error line on standard error.
printf 'q_leak = 3.2'
printf '\nWarning: Eta0 = -0.0286127 is negative.\n' >&2
printf '34401e-11\n'
if [ -n "$TAVEL_SPLIT_ERROR" ]; then
    printf 'Error: singular matrix\n' >&2
fi
exit 0
