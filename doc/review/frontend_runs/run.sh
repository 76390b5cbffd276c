#!/bin/sh
# usage: run.sh deck.sp corner...   (two ngspice processes at a time, output under out/)
deck=$1; shift
headers=${HEADERS:-/tmp/plan/h}
export PDK=ihp-sg13g2
mkdir -p out
name=$(basename $deck .sp)
n=0
for c in "$@"; do
  sed "s#HEADER#$headers/$c.spice#; s#OUT#out/${name}_$c#g" $deck > out/${name}_$c.sp
  ngspice -b out/${name}_$c.sp > out/${name}_$c.log 2>&1 &
  n=$((n+1)); if [ $n -ge 2 ]; then wait; n=0; fi
done
wait
