* divider for the session's CPU time
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.end
