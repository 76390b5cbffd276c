#!/bin/sh
# usage: runw.sh W corner...  (nswitch deck with switch width W, two at a time)
w=$1; shift; n=0; mkdir -p out
for c in "$@"; do
  sed "s#HEADER#${HEADERS:?set HEADERS to a folder of corner headers}/$c.header.spice#; s#WSW#$w#" ${DECK:-nswitch}.sp > out/${DECK:-nswitch}_${w}_$c.sp
  ngspice -b out/${DECK:-nswitch}_${w}_$c.sp > out/${DECK:-nswitch}_${w}_$c.log 2>&1 &
  n=$((n+1)); if [ $n -ge 2 ]; then wait; n=0; fi
done; wait
