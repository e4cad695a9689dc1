unsolvable deck whose control block still exits 0
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.tran 1p 10p
.control
run
echo finished
quit
.endc
.end
