#!/bin/sh
# Writes the CPU seconds used so far by the calling ngspice process to cpu_seconds.txt in the
# current folder; benches/fixture.spice calls it through ngspice's shell command.
process=$$
while [ "$process" -gt 1 ] && [ "$(cat /proc/$process/comm)" != ngspice ]; do
  process=$(awk '{ print $4 }' /proc/$process/stat)
done
[ "$process" -gt 1 ] || { echo "cpu_seconds.sh: not called from ngspice" >&2; exit 1; }
awk -v ticks="$(getconf CLK_TCK)" '{ print ($14 + $15) / ticks }' /proc/$process/stat > cpu_seconds.txt
