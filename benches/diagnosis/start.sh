#!/bin/sh
# start one assembled run folder in a process group of its own, with signoff's start-up file; its group id goes
# to the folder's pid file, so that the run can be ended alone with kill -- -PGID
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$1" || exit 1
SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/diag/gen/spice}" setsid stdbuf -oL ngspice -b run.sp > run.log 2>&1 < /dev/null &
echo $! > pid
