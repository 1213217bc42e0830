#!/bin/sh
# Stand-in ngspice that fails

echo "Error: unknown subckt: xm1 d g 0 0 sg13_lv_nmos"
exit 1
