#!/bin/sh
# Prints the processor time of the ngspice run that calls it (a deck's "shell" line)
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{printf "ngspice cpu: %.2f s\n", ($14 + $15) / tick}' /proc/$pid/stat
    exit 0
  fi
done
echo "ngspice cpu: no ngspice process above $$" >&2
exit 1
