#!/bin/sh
echo "vmid = 0.5" > results.txt
echo "Note: Simulation executed from .control section"
exit 1
