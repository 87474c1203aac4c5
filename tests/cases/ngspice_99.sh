#!/bin/sh
echo "******"
echo "** ngspice-99 : Circuit level simulation program"
echo "******"
