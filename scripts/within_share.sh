#!/usr/bin/env bash
# Relative comparison of two figures
set -euo pipefail
[ "$#" -eq 4 ] || { echo "usage: $0 FIGURE REFERENCE SHARE TEXT" >&2; exit 2; }

# Pass when |FIGURE - REFERENCE| <= SHARE |REFERENCE|
awk -v f="$1" -v r="$2" -v s="$3" -v text="$4" 'BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (f !~ number || r !~ number || s !~ number || r + 0 == 0) { print "within_share: cannot compare \"" f "\" with \"" r "\" at " s; exit 1 }
    d = f - r; if (d < 0) d = -d
    a = r; if (a < 0) a = -a
    share = d / a
    printf "%s: differs by %.2f %% (bound %.0f %%)\n", text, 100 * share, 100 * s
    exit share <= s + 0 ? 0 : 1
}'
