stale output check: the deck names an output file that it never writes
v1 a 0 dc 1
r1 a 0 1k
.control
op
if 0
  wrdata never_written.dat v(a)
end
wrdata written.dat v(a)
.endc
.end
