#!/bin/sh
# ---------------------------------------------------------------------------
# make_cases.sh   Regenerates tone.txt from tone.sp with ngspice
# ---------------------------------------------------------------------------
set -e
cd "$(dirname "$0")"
ngspice -b tone.sp > /dev/null
test -s tone.txt
