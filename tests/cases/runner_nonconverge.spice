* A deck that cannot converge: two ideal voltage sources in parallel, different values.
.include models.inc
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
op
print v(a)
.endc
.end
