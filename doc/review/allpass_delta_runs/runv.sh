#!/bin/sh
# usage: runv.sh corner vcm...  (term_pad deck, two at a time)
c=$1; shift; n=0; mkdir -p out
for v in "$@"; do
  sed "s#HEADER#${HEADERS:?set HEADERS to a folder of corner headers}/$c.header.spice#; s#VCM#$v#" term_pad.sp > out/term_pad_${c}_$v.sp
  ngspice -b out/term_pad_${c}_$v.sp > out/term_pad_${c}_$v.log 2>&1 &
  n=$((n+1)); if [ $n -ge 2 ]; then wait; n=0; fi
done; wait
