#!/bin/sh
# every run of this review in order, two ngspice processes at a time, output under out/ (about 4 CPU minutes)
set -e
cd "$(dirname "$0")"
export PDK=ihp-sg13g2
python3 sweeps.py
python3 analysis.py
python3 replica.py
python3 gain.py
python3 cascode_wide.py
python3 c_in2.py
python3 c_in2.py gates
python3 error_threshold2.py 0.030 31 alone
python3 error_threshold2.py 0.1 51 shared
python3 ranges.py  # reads the landed blocks logs under build/base_blocks and build/base_cross
