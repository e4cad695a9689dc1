* ser8to4: 8:4 serialiser with the 1 GHz divider
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n
+ q0 q1 q2 q3 clk1g clkw vdd vss
.param fa=0.918e-15 fp=0.122e-6

* static latch, open while en is high
.subckt serlatch d en enb q vdd vss
Ntn d en x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one gate behind it
Ntp d enb x vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nip xb x vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, drives one gate
Nin xb x vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nop q xb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper and one pass gate
Non q xb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nkn q enb x vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nkp q en x vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
.ends serlatch

* static transmission-gate flop on the rising edge of ck, ckb its complement
.subckt serflop d ck ckb q vdd vss nout=1
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one gate behind it
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, drives one gate and the slave
Nmin mb m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nmfp mf mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nmfn mf mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nmkn mf ck m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nmkp mf ckb m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nstn mb ck s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one gate behind it
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nsip q s vdd vdd pmos_lvt l=20n nfin={nout} nf=1 asej={nout*fa} adej={nout*fa} psej={nout*fp} pdej={nout*fp} $ set by the load on q
Nsin q s vss vss nmos_lvt l=20n nfin={nout} nf=1 asej={nout*fa} adej={nout*fa} psej={nout*fp} pdej={nout*fp} $ set by the load on q
Nsfp sf q vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nsfn sf q vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nskn sf ckb s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nskp sf ck s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mf mf vss {cwire}
Cw_s s vss {cwire}
Cw_sf sf vss {cwire}
.ends serflop

* Phase buffers. Every ckbuf output sees the same 4-fin inverter (about
* 2 fF). ph90_n, ph180_n and ph270_n are also the inverted clock of the
* one flop on their phase.
Nph0ap ph0_n ck0 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck0 load, about 2 fF
Nph0an ph0_n ck0 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck0 load, about 2 fF
Nph0bp ph0 ph0_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ three flops and nck0
Nph0bn ph0 ph0_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ three flops and nck0
Nph90ap ph90_n ck90 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck90 load, about 2 fF
Nph90an ph90_n ck90 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck90 load, about 2 fF
Nph90bp ph90 ph90_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
Nph90bn ph90 ph90_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
Nph180ap ph180_n ck180 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck180 load, about 2 fF
Nph180an ph180_n ck180 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck180 load, about 2 fF
Nph180bp ph180 ph180_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
Nph180bn ph180 ph180_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
Nph270ap ph270_n ck270 vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck270 load, about 2 fF
Nph270an ph270_n ck270 vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ ck270 load, about 2 fF
Nph270bp ph270 ph270_n vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
Nph270bn ph270 ph270_n vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ same as the other phases
* inverted clock of the three flops on ph0
Nck0p nck0 ph0 vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 12 fins of pass gates
Nck0n nck0 ph0 vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 12 fins of pass gates

* Divider on ph0 with a synchronous reset. b0 toggles on every edge (clk1g)
* and b1 when b0 rises (clkw), so both rise on the same ck0 edge. Each
* slave's keeper inverter is also the output driver.
* The b0 master holds clk1g as it was at the last falling edge of ph0,
* which is clk1g retimed by ck180, so its two inverters are the half
* select (upper, lower) and are sized for it.
Nx0pa x0 qb0 vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx0pb x0 rst_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx0na x0 qb0 x0_z vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx0nb x0_z rst_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb0mtn x0 nck0 b0m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, 250 ps to settle
Nb0mtp x0 ph0 b0m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, 250 ps to settle
Nlowp lower b0m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: slow, for q3 hold at the shared edge
Nlown lower b0m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: slow, for q3 hold at the shared edge
Nupp upper lower vdd vdd pmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 12 fins of select and pulse gates
Nupn upper lower vss vss nmos_lvt l=20n nfin=3 nf=1 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 12 fins of select and pulse gates
Nb0mkn upper ph0 b0m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb0mkp upper nck0 b0m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb0stn lower ph0 b0s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one inverter behind it
Nb0stp lower nck0 b0s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one inverter behind it
Nqb0p qb0 b0s vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ fanout 4 to the clk1g driver
Nqb0n qb0 b0s vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ fanout 4 to the clk1g driver
Nok1p clk1g qb0 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ logic clock and 10 fins of gates here
Nok1n clk1g qb0 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ logic clock and 10 fins of gates here
Nb0skn clk1g nck0 b0s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb0skp clk1g ph0 b0s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
* b1 toggles when b0 is low: b1 next = rst_n and (b0 xnor b1)
Nxnan xn clk1g clkw vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one gate behind it
Nxnap xn qb0 clkw vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nxnbn xn qb0 qb1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nxnbp xn clk1g qb1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx1pa x1 xn vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx1pb x1 rst_n vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx1na x1 xn x1_z vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nx1nb x1_z rst_n vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb1mtn x1 nck0 b1m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb1mtp x1 ph0 b1m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb1mip b1mb b1m vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb1min b1mb b1m vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nb1mfp b1mf b1mb vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb1mfn b1mf b1mb vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb1mkn b1mf ph0 b1m vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb1mkp b1mf nck0 b1m vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb1stn b1mb ph0 b1s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, as in b0
Nb1stp b1mb nck0 b1s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, as in b0
Nqb1p qb1 b1s vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ as qb0, to keep clkw with clk1g
Nqb1n qb1 b1s vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ as qb0, to keep clkw with clk1g
Nokwp clkw qb1 vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ logic clock, the same as clk1g
Nokwn clkw qb1 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ logic clock, the same as clk1g
Nb1skn clkw nck0 b1s vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper
Nb1skp clkw ph0 b1s vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, keeper

* Capture. The eight d latches are open from the rise of upper to the fall
* of clk1g, so they take the word on the falling edge of clk1g and open
* again only once the select has left the lower half, a few gate delays
* after the upper-half latches close. The upper half is passed on to a
* second latch that is open while lower is high, because those q flops
* load after the next capture has begun.
Npsp pulse_n clk1g vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates and an inverter
Npsq pulse_n upper vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates and an inverter
Npsn pulse_n clk1g pulse_z vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates and an inverter
Npso pulse_z upper vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates and an inverter
Npip pulse pulse_n vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates
Npin pulse pulse_n vss vss nmos_lvt l=20n nfin=2 nf=1 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 8 fins of pass gates
Xr0 d0 pulse pulse_n r0 vdd vss serlatch
Xr1 d1 pulse pulse_n r1 vdd vss serlatch
Xr2 d2 pulse pulse_n r2 vdd vss serlatch
Xr3 d3 pulse pulse_n r3 vdd vss serlatch
Xr4 d4 pulse pulse_n r4 vdd vss serlatch
Xr5 d5 pulse pulse_n r5 vdd vss serlatch
Xr6 d6 pulse pulse_n r6 vdd vss serlatch
Xr7 d7 pulse pulse_n r7 vdd vss serlatch
Xu4 r4 lower upper u4 vdd vss serlatch
Xu5 r5 lower upper u5 vdd vss serlatch
Xu6 r6 lower upper u6 vdd vss serlatch
Xu7 r7 lower upper u7 vdd vss serlatch

* Half select. Each q flop loads one phase step before the first window
* that reads it, and its 3-fin slave inverter drives two mux4 data inputs.
* The q0 flop closes only one phase step after the retimed select moves,
* so q0's mux is switched by clk1g itself (low for the lower half). clk1g
* moves 375 ps before and 125 ps after q0's closing edge, plus its own
* delay. The other slots take the retimed select.
Nl0p lower0 clk1g vdd vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 2 fins of q0's mux, light on clk1g
Nl0n lower0 clk1g vss vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 2 fins of q0's mux, light on clk1g
Nm0ln r0 lower0 m0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one flop input
Nm0lp r0 clk1g m0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm0un u4 clk1g m0 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm0up u4 lower0 m0 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm1ln r1 lower m1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one flop input
Nm1lp r1 upper m1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm1un u5 upper m1 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm1up u5 lower m1 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm2ln r2 lower m2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one flop input
Nm2lp r2 upper m2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm2un u6 upper m2 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm2up u6 lower m2 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm3ln r3 lower m3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min, one flop input
Nm3lp r3 upper m3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm3un u7 upper m3 vss nmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Nm3up u7 lower m3 vdd pmos_lvt l=20n nfin=1 nf=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ min
Xq0 m0 ph270 ph270_n q0 vdd vss serflop nout=3
Xq1 m1 ph0 nck0 q1 vdd vss serflop nout=3
Xq2 m2 ph90 ph90_n q2 vdd vss serflop nout=3
Xq3 m3 ph180 ph180_n q3 vdd vss serflop nout=3

* wire load
Cw_ph0_n ph0_n vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph90_n ph90_n vss {cwire}
Cw_ph90 ph90 vss {cwire}
Cw_ph180_n ph180_n vss {cwire}
Cw_ph180 ph180 vss {cwire}
Cw_ph270_n ph270_n vss {cwire}
Cw_ph270 ph270 vss {cwire}
Cw_nck0 nck0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x0_z x0_z vss {cwire}
Cw_b0m b0m vss {cwire}
Cw_lower lower vss {cwire}
Cw_upper upper vss {cwire}
Cw_b0s b0s vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_clk1g clk1g vss {cwire}
Cw_xn xn vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x1_z x1_z vss {cwire}
Cw_b1m b1m vss {cwire}
Cw_b1mb b1mb vss {cwire}
Cw_b1mf b1mf vss {cwire}
Cw_b1s b1s vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_clkw clkw vss {cwire}
Cw_pulse_n pulse_n vss {cwire}
Cw_pulse_z pulse_z vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_u4 u4 vss {cwire}
Cw_u5 u5 vss {cwire}
Cw_u6 u6 vss {cwire}
Cw_u7 u7 vss {cwire}
Cw_lower0 lower0 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
.ends ser8to4
