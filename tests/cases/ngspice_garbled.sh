#!/bin/sh
echo "** ngspice, version unknown"
