#!/bin/sh
# Stand-in ngspice whose operating point prints a Q1 current that is not a number
echo "Note: Starting dynamic gmin stepping"
echo "measured = 6.0O7e-06"
