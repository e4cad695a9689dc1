* DRAM-side bench models (ideal R and C, not scaled with the corners)

* Write termination, 40 ohm to ground with pad and ESD capacitance
.subckt dram_term far vss cload=250f
Rterm far vss 40
Cpad far vss {cload}
.ends dram_term

* Read driver, 40 ohm from the bench source (0 to 400 mV, 30 ps edges)
.subckt dram_drive src far vss
Rdrive src far 40
Cpad far vss 250f
.ends dram_drive
