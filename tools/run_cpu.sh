#!/bin/sh
# cpu seconds of the ngspice run that calls this by its shell command; ngspice's own rusage gives elapsed time only
caller=$(awk '{print $4}' /proc/$PPID/stat)
awk -v tick="$(getconf CLK_TCK)" '{printf "\n# cpu of this run: %.1f s\n", ($14 + $15) / tick}' /proc/$caller/stat
