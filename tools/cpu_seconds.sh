#!/bin/sh
# Prints the CPU seconds, user and system, that the ngspice above this shell has used so far.
# ngspice's own rusage reports elapsed time only.

pid=$PPID
while [ "$pid" -gt 1 ]; do
  set -- $(awk '{print $2, $4, $14, $15}' "/proc/$pid/stat")
  if [ "$1" = "(ngspice)" ]; then
    awk -v user_ticks="$3" -v system_ticks="$4" -v tick="$(getconf CLK_TCK)" \
      'BEGIN { printf "cpu_seconds = %.2f\n", (user_ticks + system_ticks) / tick }'
    exit 0
  fi
  pid=$2
done
echo "cpu_seconds: no ngspice process above this shell" >&2
exit 1
