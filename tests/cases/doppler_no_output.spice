* Transient whose wrdata names a node that does not exist, so no file is written
i1 0 a sin(0 1m 5k)
r1 a 0 1k

.control
tran 2u 1m
wrdata missing.txt v(b)
.endc
.end
