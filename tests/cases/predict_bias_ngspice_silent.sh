#!/bin/sh
# Stand-in ngspice that exits cleanly without printing the Q1 current
echo "Note: Simulation executed from .control section"
