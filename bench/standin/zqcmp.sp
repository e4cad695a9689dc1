* zqcmp stand-in: decides on clk rising, cmp = 1 for pad above vref_zq at swap 0 and below it at swap 1

.subckt zqcmp zqpad vref_zq swap clk cmp vdd vss
Bdiff diff vss V = (v(swap,vss) > {vdd/2} ? -1 : 1) * (v(zqpad,vss) - v(vref_zq,vss)) > 0 ? 1 : 0
Bclk clkn vss V = v(clk,vss) / {vdd}
Aadc [diff clkn] [ddiff dclk] toadc
Aff ddiff dclk NULL NULL q qb ff
Adac [q] [cmpi] todac
Bout cmp vss V = v(cmpi,vss) * {vdd}
Rout cmp vss 1meg
.model toadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model ff d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model todac dac_bridge(out_low=0 out_high=1 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.ends zqcmp
