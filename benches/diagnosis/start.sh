#!/bin/sh
# start one assembled run folder in the background, with signoff's start-up file
cd "$1" || exit 1
SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-/work/diag/build/diag/gen/spice}" nohup stdbuf -oL ngspice -b run.sp > run.log 2>&1 &
echo $! > pid
