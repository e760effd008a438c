#!/bin/sh
# stands in for ngspice in the interrupt test: it answers -v, and a run
# records its process id and then sleeps until it is killed
if [ "$1" = "-v" ]; then
    echo "ngspice stand-in"
    exit 0
fi
echo $$ >> "$NGSPICE_STAND_IN_PIDS"
exec sleep 600
