#!/bin/sh
# Prints the CPU seconds (user + system) of the ngspice process that runs this script through its
# `shell` command, as `cpu_s = N` in the run's log, from the kernel's count for that process.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm 2>/dev/null)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/"$pid"/stat 2>/dev/null) || exit 1
  [ -n "$pid" ] || exit 1
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds: no ngspice process above this shell" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / hz}' /proc/"$pid"/stat
