#!/bin/sh
# ------------------------------------------------------------------------------
# ngspice_cpu.sh  --  CPU time of the ngspice process that calls this script
# ------------------------------------------------------------------------------
# A bench deck ends its control section with 'shell sh $ROOT/tools/ngspice_cpu.sh'.
# ngspice's own 'Total analysis time' comes from the wall clock in this build,
# so it grows when runs share the cores; this reads the user and system time
# of the ngspice process from /proc instead. tools/cputime.py tables the line.

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/"$pid"/stat)
done
if [ "$(cat /proc/"$pid"/comm)" != ngspice ]; then
    echo "ngspice_cpu.sh: no ngspice process above this shell" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" \
    '{print "ngspice CPU time (seconds) = " ($14 + $15) / tick}' /proc/"$pid"/stat
