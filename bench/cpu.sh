#!/bin/sh
# prints the cpu time of the ngspice run that calls it through `shell`
pid=$PPID
while [ -n "$pid" ] && [ "$pid" -gt 1 ]; do
  name=$(ps -o comm= -p "$pid")
  case "$name" in ngspice*) ps -o times= -p "$pid" | awk '{print "ngspice cpu seconds:", $1}'; exit 0 ;; esac
  pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "ngspice cpu seconds: unknown"
exit 1
