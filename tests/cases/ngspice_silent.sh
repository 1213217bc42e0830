#!/bin/sh
# Stand-in ngspice that writes no data

echo "Circuit: stand-in"
exit 0
