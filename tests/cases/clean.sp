resistor divider that runs clean
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.tran 1p 10p
.control
run
echo finished
quit
.endc
.end
